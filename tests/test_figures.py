import math
import pathlib
import shutil

import numpy as np
import pytest

import figures
import tone

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VDDD = 1.2


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def outputs(time, amplitude_i, amplitude_q, frequency, common=0.3):
    phase = 2 * math.pi * frequency * time
    return {
        "v(out_ip)": common + amplitude_i / 2 * np.cos(phase),
        "v(out_in)": common - amplitude_i / 2 * np.cos(phase),
        "v(out_qp)": common + amplitude_q / 2 * np.sin(phase),
        "v(out_qn)": common - amplitude_q / 2 * np.sin(phase),
    }


def notch_file(path, endfire, broadside, impedance, ready=VDDD):
    (start, flip), (_, stop) = figures.NOTCH_WINDOWS
    time = np.linspace(start - 10e-9, stop, 52001)
    amplitude = np.where(time < flip, endfire, broadside)
    current = 1e-4 * np.cos(2 * math.pi * 510e6 * time + 0.3)
    voltage = np.real(impedance * 1e-4 * np.exp(1j * (2 * math.pi * 510e6 * time + 0.3)))
    phase = 2 * math.pi * 10e6 * time
    columns = {"time": time,
               "v(out_ip)": 0.3 + amplitude / 2 * np.cos(phase), "v(out_in)": 0.3 - amplitude / 2 * np.cos(phase),
               "v(out_qp)": 0.3 + amplitude / 2 * np.sin(phase), "v(out_qn)": 0.3 - amplitude / 2 * np.sin(phase),
               "v(rf1)": voltage, "i(visense1)": current, "v(ready)": np.full_like(time, ready)}
    write(path, columns)


def test_notch_figures(tmp_path):
    available = tone.dbm_to_available_peak(-40)
    notch_file(tmp_path / "notch.txt", 20 * available, 0.5 * available, 40 + 10j)
    result = figures.notch(str(tmp_path), VDDD)
    s11 = abs((40 + 10j - 50) / (40 + 10j + 50))
    assert result["notch.gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert result["notch.depth_db"] == pytest.approx(20 * math.log10(40), abs=0.01)
    assert result["notch.s11_db"] == pytest.approx(20 * math.log10(s11), abs=0.05)


def test_notch_depth_sign(tmp_path):
    available = tone.dbm_to_available_peak(-40)
    notch_file(tmp_path / "notch.txt", 0.5 * available, 20 * available, 40 + 10j)
    assert figures.notch(str(tmp_path), VDDD)["notch.depth_db"] == pytest.approx(-20 * math.log10(40), abs=0.01)


def test_notch_needs_ready(tmp_path):
    available = tone.dbm_to_available_peak(-40)
    notch_file(tmp_path / "notch.txt", 20 * available, available, 40 + 10j, ready=0.0)
    with pytest.raises(tone.MeasurementError):
        figures.notch(str(tmp_path), VDDD)


def test_notch_missing_run_fails(tmp_path):
    with pytest.raises(tone.MeasurementError):
        figures.notch(str(tmp_path), VDDD)


def function_file(path, tone_gain, blocker_gain):
    start, stop = figures.SLICE_WINDOW
    time = np.linspace(start - 10e-9, stop, 42001)
    tone_out = tone_gain * tone.dbm_to_available_peak(-50)
    blocker_out = blocker_gain * tone.dbm_to_available_peak(-30)
    tone_part = outputs(time, tone_out, tone_out, 10e6, common=0.15)
    blocker_part = outputs(time, blocker_out, blocker_out, 5e6, common=0.15)
    columns = {"time": time}
    for name in tone_part:
        columns[name] = tone_part[name] + blocker_part[name]
    columns["v(ready)"] = np.full_like(time, VDDD)
    write(path, columns)


@pytest.mark.parametrize("tone_gain, blocker_gain, expected", [
    (20.0, 0.5, 20 * math.log10(20)),
    (30.0, 3.0, 20.0),
])
def test_function_takes_the_lesser(tmp_path, tone_gain, blocker_gain, expected):
    function_file(tmp_path / "function.txt", tone_gain, blocker_gain)
    result = figures.slice_function(str(tmp_path), VDDD)
    assert result["slice.function_db"] == pytest.approx(expected, abs=0.01)


def ripple_file(path, ripple_i, ripple_q, common_i=0.0, common_q=0.0):
    start, stop = figures.RIPPLE_WINDOW
    time = np.linspace(start - 10e-9, stop, 20001)
    phase = 2 * math.pi * 1e6 * time
    columns = {"time": time, **outputs(time, ripple_i, ripple_q, 1e6)}
    for name, common in (("v(out_ip)", common_i), ("v(out_in)", common_i), ("v(out_qp)", common_q), ("v(out_qn)", common_q)):
        columns[name] = columns[name] + common * np.sin(phase)
    columns["v(ready)"] = np.full_like(time, VDDD)
    write(path, columns)


@pytest.mark.parametrize("ripple_i, ripple_q", [(150e-6, 40e-6), (40e-6, 150e-6)])
def test_ripple_takes_the_larger(tmp_path, ripple_i, ripple_q):
    ripple_file(tmp_path / "ripple.txt", ripple_i, ripple_q)
    assert figures.ripple(str(tmp_path), VDDD)["ripple.output_uv"] == pytest.approx(150, abs=0.5)


@pytest.mark.parametrize("common_i, common_q", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_ripple_common_mode_takes_the_larger(tmp_path, common_i, common_q):
    ripple_file(tmp_path / "ripple.txt", 100e-6, 100e-6, common_i, common_q)
    result = figures.ripple(str(tmp_path), VDDD)
    assert result["ripple.common_mode_mv"] == pytest.approx(3.0, abs=0.01)
    assert result["ripple.output_uv"] == pytest.approx(100, abs=0.5)


def test_power_of_both_supplies(tmp_path):
    start, stop = figures.POWER_WINDOW
    time = np.linspace(start - 10e-9, stop, 11001)
    wobble = np.sin(2 * math.pi * 1e9 * time)
    columns = {"time": time, "i(vsupply_a)": -5e-3 + 1e-3 * wobble, "i(vsupply_d)": -1e-3 + 0 * time,
               "v(vdda)": 1.2 + 0 * time, "v(vddd)": 1.1 + 0 * time}
    write(tmp_path / "power.txt", columns)
    assert figures.power(str(tmp_path), VDDD)["power.total_mw"] == pytest.approx(7.1, abs=0.01)


def test_command_line_fails_on_missing_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["figures.py", "ripple"]) == 1
    assert figures.main(["figures.py", "nobench"]) == 2


def wakeup_file(path, ready_at, bias_tau, common_tau):
    time = np.linspace(0, 6e-6, 60001)
    ready = np.where(time >= ready_at, VDDD, 0.0)
    bias = 25e-6 * (1 - np.exp(-np.maximum(time - 0.15e-6, 0) / bias_tau))
    common = 0.3 - 0.1 * np.exp(-np.maximum(time - 0.8e-6, 0) / common_tau)
    columns = {"time": time, "v(out_ip)": common, "v(out_in)": common, "v(out_qp)": common,
               "v(out_qn)": common, "v(ready)": ready, "bias_i": bias}
    write(path, columns)


def test_wakeup_is_ready_when_settled_before(tmp_path):
    wakeup_file(tmp_path / "wakeup.txt", 1.6e-6, 50e-9, 50e-9)
    assert figures.wakeup(str(tmp_path), VDDD)["wakeup.time_us"] == pytest.approx(1.55, abs=0.001)


@pytest.mark.parametrize("bias_tau, common_tau, late", [
    (0.5e-6, 50e-9, 0.15e-6 + 0.5e-6 * math.log(100)),
    (50e-9, 0.3e-6, 0.8e-6 + 0.3e-6 * math.log(0.1 / 0.003)),
])
def test_wakeup_waits_for_the_later_quantity(tmp_path, bias_tau, common_tau, late):
    wakeup_file(tmp_path / "wakeup.txt", 1.6e-6, bias_tau, common_tau)
    result = figures.wakeup(str(tmp_path), VDDD)["wakeup.time_us"]
    # the period average lags the waveform by up to one clock period
    assert late - 50e-9 - 60e-9 < result * 1e-6 + 50e-9 <= late + 10e-9


def test_wakeup_without_ready_fails(tmp_path):
    wakeup_file(tmp_path / "wakeup.txt", 9e-6, 50e-9, 50e-9)
    with pytest.raises(tone.MeasurementError):
        figures.wakeup(str(tmp_path), VDDD)


def tiastart_files(folder, slow_case, slow_tau, ripple=0.0):
    for run in figures.TIASTART_RUNS + figures.TIASTART_EDGE_RUNS:
        release = figures.TIASTART_RELEASE if run in figures.TIASTART_EDGE_RUNS else 0.0
        time = np.linspace(0, release + 0.5e-6, 20001)
        after = np.maximum(time - release, 0)
        columns = {"time": time}
        for group, prefix in figures.TIASTART_GROUPS.items():
            tau = slow_tau if f"{group}_{run}" == slow_case else 20e-9
            # before the release the hold keeps the outputs anywhere, here at the rail
            common = np.where(time < release, 1.2, 0.3 + 0.9 * np.exp(-after / tau))
            common = common + ripple * np.sin(2 * math.pi * 500e6 * time)
            columns.update({f"v({prefix}_out_ip)": common, f"v({prefix}_out_in)": common,
                            f"v({prefix}_out_qp)": 0.3 + 0 * time, f"v({prefix}_out_qn)": 0.3 + 0 * time,
                            f"{prefix}_vcm": 0.3 + 0 * time})
        write(folder / f"tiastart_{run}.txt", columns)


def window_settle(tau, width=20e-9, level=0.003, amplitude=0.9):
    return tau * math.log(amplitude * tau * (1 - math.exp(-width / tau)) / (width * level)) + width


@pytest.mark.parametrize("slow_case", ["single_high_static", "joined_low_running", "joined_edge_low_static"])
def test_tiastart_takes_the_slowest_case(tmp_path, slow_case):
    tiastart_files(tmp_path, slow_case, 60e-9)
    result = figures.tiastart(str(tmp_path), VDDD)["tiastart.settle_us"]
    assert result == pytest.approx(1e6 * window_settle(60e-9), abs=0.003)


def test_tiastart_ignores_lo_ripple(tmp_path):
    tiastart_files(tmp_path, "single_low_running", 60e-9, ripple=0.02)
    result = figures.tiastart(str(tmp_path), VDDD)["tiastart.settle_us"]
    assert result == pytest.approx(1e6 * window_settle(60e-9), abs=0.003)


def test_tiastart_unsettled_fails(tmp_path):
    tiastart_files(tmp_path, "joined_high_running", 2e-6)
    with pytest.raises(tone.MeasurementError):
        figures.tiastart(str(tmp_path), VDDD)


def test_running_mean():
    time = np.linspace(0, 100e-9, 10001)
    points, means = tone.running_mean(time, 2 + np.sin(2 * math.pi * 100e6 * time), 10e-9, 5e-9)
    assert np.allclose(means, 2, atol=1e-6)
    assert points[0] == 0 and abs(points[-1] - 90e-9) < 1e-15
    with pytest.raises(tone.MeasurementError):
        tone.running_mean(time, time, 200e-9, 5e-9)


def handoff_file(path, served, while_waking, handed, ready_b=6.25e-6, common_step=0.0):
    time = np.linspace(1.85e-6, 6.9e-6, 101001)
    wave = np.cos(2 * math.pi * 10e6 * time)
    a_amplitude = np.where(time < 2.5e-6, served, while_waking) * (time < 4.6e-6)
    b_amplitude = handed * (time > 4.8e-6)
    b_common = 0.3 + common_step * (time < ready_b + 25e-9)
    columns = {"time": time,
               "v(a_out_ip)": 0.3 + a_amplitude / 2 * wave, "v(a_out_in)": 0.3 - a_amplitude / 2 * wave,
               "v(b_out_ip)": b_common + b_amplitude / 2 * wave, "v(b_out_in)": b_common - b_amplitude / 2 * wave,
               "v(a_ready)": np.where(time < 4.6e-6, VDDD, 0.0),
               "v(b_ready)": np.where((time > 4.1e-6) & (time < 4.8e-6) | (time > ready_b), VDDD, 0.0)}
    write(path, columns)


@pytest.mark.parametrize("served, while_waking, handed", [(0.02, 0.01, 0.04), (0.04, 0.08, 0.01)])
def test_handoff_ratios(tmp_path, served, while_waking, handed):
    handoff_file(tmp_path / "handoff.txt", served, while_waking, handed)
    result = figures.handoff(str(tmp_path), VDDD)
    assert result["handoff.wake_change_db"] == pytest.approx(20 * math.log10(while_waking / served), abs=0.01)
    assert result["handoff.gain_change_db"] == pytest.approx(20 * math.log10(handed / served), abs=0.01)
    assert result["handoff.ready_cm_mv"] == pytest.approx(0, abs=0.01)


def test_handoff_common_mode_at_ready(tmp_path):
    handoff_file(tmp_path / "handoff.txt", 0.02, 0.02, 0.02, common_step=0.004)
    assert figures.handoff(str(tmp_path), VDDD)["handoff.ready_cm_mv"] == pytest.approx(2.0, abs=0.05)


def test_handoff_late_ready_fails(tmp_path):
    handoff_file(tmp_path / "handoff.txt", 0.02, 0.02, 0.02, ready_b=6.8e-6)
    with pytest.raises(tone.MeasurementError):
        figures.handoff(str(tmp_path), VDDD)


def steer_file(path, lo_hz, peak, null, impedance, impedance_2=None):
    rf_hz = lo_hz + 10e6
    (start, flip), (_, stop) = figures.STEER_WINDOWS
    time = np.linspace(start - 10e-9, stop, 52001)
    amplitude = np.where(time < flip, peak, null)
    phase = 2 * math.pi * 10e6 * time
    columns = {"time": time,
               "v(out_ip)": 0.3 + amplitude / 2 * np.cos(phase), "v(out_in)": 0.3 - amplitude / 2 * np.cos(phase),
               "v(out_qp)": 0.3 + amplitude / 2 * np.sin(phase), "v(out_qn)": 0.3 - amplitude / 2 * np.sin(phase)}
    for port, port_impedance, shift in ((1, impedance, 0.7), (2, impedance_2 or impedance, 2.1)):
        carrier = np.exp(1j * (2 * math.pi * rf_hz * time - shift))
        columns[f"v(rf{port})"] = np.real(port_impedance * 1e-4 * carrier)
        columns[f"i(visense{port})"] = np.real(1e-4 * carrier)
    write(path, columns)


def s11_db(impedance):
    return 20 * math.log10(abs((impedance - 50) / (impedance + 50)))


@pytest.mark.parametrize("lo_hz", [400e6, 1e9])
def test_steer_figures(tmp_path, lo_hz):
    available = tone.dbm_to_available_peak(-40)
    steer_file(tmp_path / "steer_0.txt", lo_hz, 20 * available, 0.5 * available, 40 + 10j)
    result = figures.steer(str(tmp_path), lo_hz, (0,))
    assert result["gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert result["depth_db"] == pytest.approx(20 * math.log10(40), abs=0.01)
    assert result["s11_db"] == pytest.approx(s11_db(40 + 10j), abs=0.05)


STEER_CASES = {"shallow": (10.0, 80 + 5j), "deep": (30.0, 45 + 2j), "middle": (20.0, 50 + 1j),
               "near": (15.0, 52 + 1j)}


@pytest.mark.parametrize("order", [("shallow", "deep", "middle", "near"), ("deep", "middle", "near", "shallow"),
                                   ("middle", "shallow", "near", "deep")])
def test_steer_takes_the_worst_lag(tmp_path, order):
    available = tone.dbm_to_available_peak(-40)
    for lag, case in zip(figures.STEER_LAGS, order):
        depth, impedance = STEER_CASES[case]
        steer_file(tmp_path / f"steer_{lag}.txt", 400e6, 10 * available, 10 * available / depth, impedance)
    result = figures.steer(str(tmp_path), 400e6, figures.STEER_LAGS)
    assert result["depth_db"] == pytest.approx(20, abs=0.01)
    assert result["s11_db"] == pytest.approx(s11_db(80 + 5j), abs=0.05)


@pytest.mark.parametrize("port_1, port_2", [(80 + 5j, 45 + 2j), (45 + 2j, 80 + 5j)])
def test_steer_takes_the_worse_port(tmp_path, port_1, port_2):
    available = tone.dbm_to_available_peak(-40)
    steer_file(tmp_path / "steer_90.txt", 400e6, 10 * available, available, port_1, port_2)
    result = figures.steer(str(tmp_path), 400e6, (90,))
    assert result["s11_db"] == pytest.approx(s11_db(80 + 5j), abs=0.05)


def test_steer_benches_run_four_lags(tmp_path):
    assert figures.STEER_LAGS == (45, 90, 115, 135)
    available = tone.dbm_to_available_peak(-40)
    for lag, depth in zip(figures.STEER_LAGS, (30.0, 20.0, 10.0, 15.0)):
        steer_file(tmp_path / f"steer_{lag}.txt", 500e6, 10 * available, 10 * available / depth, 50)
    result = figures.BENCHES["steer500"](str(tmp_path), 1.2)
    assert result["steer500.depth_db"] == pytest.approx(20, abs=0.01)


def test_steer_depth_sign(tmp_path):
    available = tone.dbm_to_available_peak(-40)
    steer_file(tmp_path / "steer_0.txt", 500e6, 0.5 * available, 20 * available, 50)
    assert figures.steer(str(tmp_path), 500e6, (0,))["depth_db"] == pytest.approx(-20 * math.log10(40), abs=0.01)


def test_steer_missing_lag_fails(tmp_path):
    available = tone.dbm_to_available_peak(-40)
    for lag in (45, 90):
        steer_file(tmp_path / f"steer_{lag}.txt", 400e6, 10 * available, available, 50)
    with pytest.raises(tone.MeasurementError):
        figures.BENCHES["steer"](str(tmp_path), 1.2)


def noise_parts_file(path, densities, extra=""):
    total = math.sqrt(sum(value ** 2 for value in densities.values()))
    with open(path, "w") as handle:
        handle.write(f"frequency = 1.0e+07\nonoise_spectrum = {total:.10e}\n")
        for name, value in densities.items():
            handle.write(f"{name} = {value:.10e}\n")
            handle.write(f"{name}_flicker = {value / 3:.10e}\n")
            handle.write(f"{name}_body thermal noise = {value / 2:.10e}\n")
        handle.write(extra)


@pytest.mark.parametrize("ota, source", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_noise_shares(tmp_path, ota, source):
    densities = {"onoise_rsrc1_ip": source, "onoise_rsw1_ip": 1e-9,
                 "onoise_n.xs.xcore.xota_i.xm1a.nsg13_lv_pmos": ota,
                 "onoise_n.xs.xcore.xnet_i.xrf1.nr1": 1e-9}
    noise_parts_file(tmp_path / "noise_parts.txt", densities)
    result = figures.noise(str(tmp_path), VDDD)
    total = ota ** 2 + source ** 2 + 2e-18
    assert result["noise.ota_pct"] == pytest.approx(100 * ota ** 2 / total, rel=1e-6)
    assert result["noise.source_pct"] == pytest.approx(100 * source ** 2 / total, rel=1e-6)
    assert result["noise.switch_pct"] == pytest.approx(100e-18 / total, rel=1e-6)
    assert result["noise.feedback_pct"] == pytest.approx(100e-18 / total, rel=1e-6)
    assert result["noise.other_pct"] == 0


@pytest.mark.parametrize("ota, feedback", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_noise_shares_extracted_core(tmp_path, ota, feedback):
    shutil.copy(CASES / "noise" / "cells.spice", tmp_path / "cells.spice")
    densities = {"onoise_rsrc1_ip": 1e-9,
                 "onoise_n.xs.xcore.xxota_i_xm1a.nsg13_lv_pmos": ota,
                 "onoise_n.xs.xcore.x13.nr1": 2e-9,
                 "onoise_n.xs.xcore.x130.nr1": feedback,
                 "onoise_n.xs.xcore.x7.nr1": feedback}
    noise_parts_file(tmp_path / "noise_parts.txt", densities)
    result = figures.noise(str(tmp_path), VDDD)
    total = 1e-18 + ota ** 2 + 4e-18 + 2 * feedback ** 2
    assert result["noise.ota_pct"] == pytest.approx(100 * (ota ** 2 + 4e-18) / total, rel=1e-6)
    assert result["noise.feedback_pct"] == pytest.approx(100 * 2 * feedback ** 2 / total, rel=1e-6)
    assert result["noise.source_pct"] == pytest.approx(100e-18 / total, rel=1e-6)
    assert result["noise.other_pct"] == 0


def test_noise_parts_must_add_up(tmp_path):
    noise_parts_file(tmp_path / "noise_parts.txt", {"onoise_rsrc1_ip": 1e-9},
                     extra="onoise_rsw1_ip = 2.0e-9\n")
    with pytest.raises(tone.MeasurementError):
        figures.noise(str(tmp_path), VDDD)


def test_noise_garbled_or_missing_fails(tmp_path):
    with pytest.raises(tone.MeasurementError):
        figures.noise(str(tmp_path), VDDD)
    noise_parts_file(tmp_path / "noise_parts.txt", {"onoise_rsrc1_ip": 1e-9}, extra="onoise_rsw1_ip = nan-ish\n")
    with pytest.raises(tone.MeasurementError):
        figures.noise(str(tmp_path), VDDD)


def gate_wave(time, duty, delay, phase, level_low=0.3, level_high=VDDD, edge=30e-12):
    period = 1 / figures.LODUTY_HZ
    start = phase / 360 * period + delay
    position = np.mod(time - start, period)
    rise = np.clip(position / edge, 0, 1)
    fall = np.clip((duty * period + edge - position) / edge, 0, 1)
    return level_low + (level_high - level_low) * np.minimum(rise, fall)


def loduty_file(path, duties, delays):
    time = np.linspace(0, 8e-9, 80001)
    columns = {"time": time}
    for element in (1, 2):
        for phase in figures.LO_PHASES:
            key = (element, phase)
            columns[f"v(xcore.g{element}_{phase})"] = gate_wave(time, duties.get(key, 0.25), delays.get(key, 0.0), phase)
    columns["v(vcm)"] = np.full_like(time, 0.3)
    columns["v(vddd)"] = np.full_like(time, VDDD)
    write(path, columns)


def test_loduty_known_duty_and_skew(tmp_path):
    loduty_file(tmp_path / "loduty.txt", {(2, 90): 0.27}, {(2, 180): 4e-12})
    result = figures.loduty(str(tmp_path), VDDD)
    assert result["loduty.duty_2_90"] == pytest.approx(0.27, abs=1e-3)
    assert result["loduty.duty_1_0"] == pytest.approx(0.25, abs=1e-3)
    assert result["loduty.duty_error_pct"] == pytest.approx(2.0, abs=0.1)
    assert result["loduty.skew_ps"] == pytest.approx(4.0, abs=0.2)


@pytest.mark.parametrize("first, second", [(0.22, 0.265), (0.265, 0.22)])
def test_loduty_takes_the_worst_gate(tmp_path, first, second):
    loduty_file(tmp_path / "loduty.txt", {(1, 0): first, (2, 270): second}, {})
    assert figures.loduty(str(tmp_path), VDDD)["loduty.duty_error_pct"] == pytest.approx(3.0, abs=0.1)


@pytest.mark.parametrize("late, early", [(3e-12, -6e-12), (6e-12, -3e-12)])
def test_loduty_skew_keeps_its_sign(tmp_path, late, early):
    loduty_file(tmp_path / "loduty.txt", {}, {(2, 0): late, (2, 90): early})
    expected = 1e12 * max(late, early, key=abs)
    assert figures.loduty(str(tmp_path), VDDD)["loduty.skew_ps"] == pytest.approx(expected, abs=0.2)


def test_loduty_skew_across_the_window_edge(tmp_path):
    # element 1's 0 degree gate crosses the level 1 ps before each period's start and element
    # 2's 1 ps after it, so the window opens between them
    loduty_file(tmp_path / "loduty.txt", {}, {(1, 0): -16e-12, (2, 0): -14e-12})
    assert figures.loduty(str(tmp_path), VDDD)["loduty.skew_ps"] == pytest.approx(2.0, abs=0.2)


def test_loduty_missing_gate_fails(tmp_path):
    loduty_file(tmp_path / "loduty.txt", {}, {})
    text = (tmp_path / "loduty.txt").read_text().replace("v(xcore.g2_180)", "v(xcore.g2_18)")
    (tmp_path / "loduty.txt").write_text(text)
    with pytest.raises(tone.MeasurementError):
        figures.loduty(str(tmp_path), VDDD)
    with pytest.raises(tone.MeasurementError):
        figures.loduty(str(tmp_path / "absent"), VDDD)
