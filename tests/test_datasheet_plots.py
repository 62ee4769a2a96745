import math
import pathlib
import shutil

import numpy as np
import pytest

import datasheet_plots
import figures
import tone

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "datasheet"

AVAILABLE = tone.dbm_to_available_peak(-40)


def write(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def s11_db(impedance):
    return 20 * math.log10(abs((impedance - 50) / (impedance + 50)))


def endfire_run(run_folder, lo_hz, gain, depth, impedance):
    rf_hz = lo_hz + 10e6
    (start, flip), (_, stop) = figures.STEER_WINDOWS
    time = np.linspace(start - 10e-9, stop, 52001)
    amplitude = np.where(time < flip, gain * AVAILABLE, gain * AVAILABLE / depth)
    phase = 2 * math.pi * 10e6 * time
    carrier = np.exp(1j * (2 * math.pi * rf_hz * time + 0.4))
    columns = {"time": time,
               "v(out_ip)": 0.3 + amplitude / 2 * np.cos(phase), "v(out_in)": 0.3 - amplitude / 2 * np.cos(phase),
               "v(out_qp)": 0.3 + amplitude / 2 * np.sin(phase), "v(out_qn)": 0.3 - amplitude / 2 * np.sin(phase),
               "v(rf1)": np.real(impedance * 1e-4 * carrier), "i(visense1)": np.real(1e-4 * carrier),
               "v(rf2)": np.real(impedance * 1e-4 * carrier), "i(visense2)": np.real(1e-4 * carrier)}
    folder = pathlib.Path(run_folder) / "spec" / "endfire_lo" / f"typical_lo_freq_{lo_hz:.1f}"
    write(folder / "steer_0.txt", columns)
    return folder


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_endfire_points_in_lo_order(tmp_path):
    endfire_run(tmp_path, 1e9, 20.0, 40.0, 40 + 10j)
    endfire_run(tmp_path, 400e6, 10.0, 100.0, 70 - 5j)
    points = datasheet_plots.endfire_points(tmp_path)
    assert [point["lo_mhz"] for point in points] == [400, 1000]
    assert points[0]["gain_db"] == pytest.approx(20, abs=0.01)
    assert points[0]["depth_db"] == pytest.approx(40, abs=0.01)
    assert points[0]["s11_db"] == pytest.approx(s11_db(70 - 5j), abs=0.05)
    assert points[1]["gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert points[1]["depth_db"] == pytest.approx(20 * math.log10(40), abs=0.01)
    assert points[1]["s11_db"] == pytest.approx(s11_db(40 + 10j), abs=0.05)


def test_endfire_depth_sign(tmp_path):
    endfire_run(tmp_path, 500e6, 10.0, 0.1, 50)
    endfire_run(tmp_path, 600e6, 10.0, 10.0, 50)
    depths = [point["depth_db"] for point in datasheet_plots.endfire_points(tmp_path)]
    assert depths == pytest.approx([-20, 20], abs=0.01)


def test_endfire_plot_and_table(tmp_path):
    runs = tmp_path / "runs"
    for lo_hz in (400e6, 700e6, 1e9):
        endfire_run(runs, lo_hz, 18.0, 300.0, 45 + 3j)
    png = tmp_path / "endfire.png"
    assert datasheet_plots.main(["datasheet_plots.py", "endfire", str(runs), str(png)]) == 0
    assert png_size(png) == (640, 400)
    lines = png.with_suffix(".csv").read_text().splitlines()
    assert lines[0] == f"# written by tools/datasheet_plots.py endfire from {runs}"
    assert lines[1] == "lo_mhz,gain_db,s11_db,depth_db"
    assert [line.split(",")[0] for line in lines[2:]] == ["400", "700", "1000"]
    assert float(lines[3].split(",")[1]) == pytest.approx(20 * math.log10(18), abs=0.01)


def broken_endfire_runs(run_folder, fault):
    if fault == "no runs":
        return
    endfire_run(run_folder, 400e6, 10.0, 100.0, 50)
    if fault == "one point":
        return
    bench = pathlib.Path(run_folder) / "spec" / "endfire_lo"
    if fault == "unswept run":
        (bench / "typical").mkdir()
    elif fault == "no waveform":
        (bench / "typical_lo_freq_500000000.0").mkdir()
    elif fault == "not finite":
        folder = bench / "typical_lo_freq_500000000.0"
        folder.mkdir()
        shutil.copy(CASES / "steer_nan.txt", folder / "steer_0.txt")


@pytest.mark.parametrize("fault", ["no runs", "one point", "unswept run", "no waveform", "not finite"])
def test_endfire_fails_without_a_good_curve(tmp_path, fault):
    runs = tmp_path / "runs"
    broken_endfire_runs(runs, fault)
    png = tmp_path / "endfire.png"
    assert datasheet_plots.main(["datasheet_plots.py", "endfire", str(runs), str(png)]) == 1
    assert not png.exists() and not png.with_suffix(".csv").exists()


def test_swept_lo_hz(monkeypatch):
    monkeypatch.setenv("SIGNOFF_LO_FREQ", "7e+08")
    assert figures.swept_lo_hz() == 700e6
    monkeypatch.setenv("SIGNOFF_LO_FREQ", "700 MHz")
    with pytest.raises(tone.MeasurementError):
        figures.swept_lo_hz()
    monkeypatch.delenv("SIGNOFF_LO_FREQ")
    with pytest.raises(tone.MeasurementError):
        figures.swept_lo_hz()


def test_endfire_lo_post(tmp_path, monkeypatch, capsys):
    folder = endfire_run(tmp_path, 700e6, 20.0, 40.0, 40 + 10j)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_LO_FREQ", "7e+08")
    assert figures.main(["figures.py", "endfire_lo"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(20), abs=0.01)
    monkeypatch.delenv("SIGNOFF_LO_FREQ")
    assert figures.main(["figures.py", "endfire_lo"]) == 1


def wakeup_run(run_folder, ready_at, bias_tau, common_tau):
    time = np.linspace(0, 6e-6, 60001)
    bias = 25e-6 * (1 - np.exp(-np.maximum(time - 0.15e-6, 0) / bias_tau))
    settling = np.exp(-np.maximum(time - 0.8e-6, 0) / common_tau)
    kick = 0.004 * np.sin(2 * math.pi * figures.CLOCK_HZ * time)
    columns = {"time": time,
               "v(out_ip)": 0.3 - 0.1 * settling + kick, "v(out_in)": 0.3 - 0.1 * settling - kick,
               "v(out_qp)": 0.32 - 0.1 * settling, "v(out_qn)": 0.32 - 0.1 * settling,
               "v(ready)": 1.2 * np.clip((time - ready_at) / 100e-9 + 0.5, 0, 1), "bias_i": bias}
    folder = pathlib.Path(run_folder) / "spec" / "wakeup" / "typical"
    write(folder / "wakeup.txt", columns)
    return folder


def test_wakeup_curves(tmp_path):
    folder = wakeup_run(tmp_path, 1.6e-6, 50e-9, 50e-9)
    wake = datasheet_plots.wakeup_curves(tmp_path)
    assert wake["ready_us"] == pytest.approx(1.55, abs=0.001)
    in_band = 0.8e-6 + 50e-9 * math.log(0.1 / 0.003) - figures.WAKEUP_RELEASE
    assert in_band - 60e-9 < wake["settled_us"] * 1e-6 <= in_band + 10e-9
    assert wake["wakeup_us"] == pytest.approx(figures.wakeup(str(folder), 1.2)["wakeup.time_us"], abs=1e-9)
    assert wake["finals"]["bias_ua"] == pytest.approx(25, abs=0.01)
    assert wake["finals"]["common_i_v"] == pytest.approx(0.3, abs=1e-4)
    assert wake["finals"]["common_q_v"] == pytest.approx(0.32, abs=1e-4)
    curves = wake["curves"]
    assert wake["time_us"][0] == 0
    assert np.all(np.diff(wake["time_us"]) == pytest.approx(0.01))
    assert len(wake["time_us"]) == len(curves["bias_ua"]) == len(curves["ready_v"])
    assert curves["bias_ua"][0] < 0.01 and curves["bias_ua"][-1] == pytest.approx(25, abs=0.01)
    assert curves["common_i_v"][-1] == pytest.approx(0.3, abs=1e-4)
    assert curves["ready_v"][0] == 0 and curves["ready_v"][-1] == 1.2


@pytest.mark.parametrize("bias_tau, common_tau, late", [
    (0.5e-6, 50e-9, 0.15e-6 + 0.5e-6 * math.log(100)),
    (50e-9, 0.3e-6, 0.8e-6 + 0.3e-6 * math.log(0.1 / 0.003)),
])
def test_wakeup_settles_with_the_later_quantity(tmp_path, bias_tau, common_tau, late):
    folder = wakeup_run(tmp_path, 1.6e-6, bias_tau, common_tau)
    wake = datasheet_plots.wakeup_curves(tmp_path)
    settled = wake["settled_us"] * 1e-6 + figures.WAKEUP_RELEASE
    # the clock-period mean lags the waveform by up to one period
    assert late - 60e-9 < settled <= late + 10e-9
    assert wake["wakeup_us"] == pytest.approx(wake["settled_us"], abs=1e-9)
    assert wake["wakeup_us"] == pytest.approx(figures.wakeup(str(folder), 1.2)["wakeup.time_us"], abs=1e-9)


def test_wakeup_plot_and_table(tmp_path):
    runs = tmp_path / "runs"
    wakeup_run(runs, 1.6e-6, 50e-9, 0.3e-6)
    png = tmp_path / "wakeup.png"
    assert datasheet_plots.main(["datasheet_plots.py", "wakeup", str(runs), str(png)]) == 0
    assert png_size(png) == (640, 400)
    lines = png.with_suffix(".csv").read_text().splitlines()
    assert lines[0] == f"# written by tools/datasheet_plots.py wakeup from {runs}"
    assert lines[1] == "# ready_us = 1.5500"
    header = lines.index("time_us,bias_ua,common_i_v,common_q_v,ready_v")
    assert lines[header + 1].startswith("0.000,")


@pytest.mark.parametrize("fault", ["no run", "short row", "never ready"])
def test_wakeup_fails_without_a_good_run(tmp_path, fault):
    runs = tmp_path / "runs"
    if fault == "short row":
        folder = runs / "spec" / "wakeup" / "typical"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "wakeup_short_row.txt", folder / "wakeup.txt")
    elif fault == "never ready":
        wakeup_run(runs, 9e-6, 50e-9, 50e-9)
    png = tmp_path / "wakeup.png"
    assert datasheet_plots.main(["datasheet_plots.py", "wakeup", str(runs), str(png)]) == 1
    assert not png.exists() and not png.with_suffix(".csv").exists()


def model_run(run_folder, sweep_text, gain=20.0, depth=10.0):
    folder = pathlib.Path(run_folder) / "spec" / "model" / "typical"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "angle_sweep.txt").write_text(sweep_text)
    rf_hz = 410e6
    (start, flip), (_, stop) = figures.STEER_WINDOWS
    time = np.linspace(start - 10e-9, stop, 52001)
    amplitude = np.where(time < flip, gain * AVAILABLE, gain * AVAILABLE / depth)
    phase = 2 * math.pi * 10e6 * time
    carrier = np.exp(1j * 2 * math.pi * rf_hz * time)
    write(folder / "steer_90.txt",
          {"time": time,
           "v(out_ip)": 0.3 + amplitude / 2 * np.cos(phase), "v(out_in)": 0.3 - amplitude / 2 * np.cos(phase),
           "v(out_qp)": 0.3 + amplitude / 2 * np.sin(phase), "v(out_qn)": 0.3 - amplitude / 2 * np.sin(phase),
           "v(rf1)": np.real(50 * 1e-4 * carrier), "i(visense1)": np.real(1e-4 * carrier),
           "v(rf2)": np.real(50 * 1e-4 * carrier), "i(visense2)": np.real(1e-4 * carrier)})
    return folder


SWEEP = "angle_deg single_db joined_db steered_db\n-90 26 31 23\n0 -inf -inf 23\n30 23 -inf 26\n90 26 31 23\n"


def test_angle_sweep_reads_model_and_transistors(tmp_path):
    model_run(tmp_path, SWEEP, gain=20.0, depth=10.0)
    sweep, steered = datasheet_plots.angle_sweep(tmp_path)
    assert list(sweep["angle_deg"]) == [-90, 0, 30, 90]
    assert sweep["joined_db"][0] == 31 and sweep["steered_db"][2] == 26
    assert np.isneginf(sweep["single_db"][1])
    assert steered["gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert steered["depth_db"] == pytest.approx(20, abs=0.01)


def test_angle_and_steered_plots(tmp_path):
    model_run(tmp_path, SWEEP)
    for plot in ("angle", "steered"):
        png = tmp_path / f"{plot}.png"
        assert datasheet_plots.main(["datasheet_plots.py", plot, str(tmp_path), str(png)]) == 0
        assert png_size(png) == (640, 400)
        assert png.with_suffix(".csv").read_text().startswith("# written by tools/datasheet_plots.py")


@pytest.mark.parametrize("text", [
    "angle single joined steered\n-90 1 2 3\n0 1 2 3\n90 1 2 3\n",
    "angle_deg single_db joined_db steered_db\n-90 1 2 3\n0 1 x 3\n90 1 2 3\n",
    "angle_deg single_db joined_db steered_db\n-90 1 2 3\n0 1 2\n90 1 2 3\n",
    "angle_deg single_db joined_db steered_db\n90 1 2 3\n0 1 2 3\n-90 1 2 3\n",
    "angle_deg single_db joined_db steered_db\n-90 1 2 3\n0 1 nan 3\n90 1 2 3\n",
])
def test_angle_sweep_garbled(tmp_path, text):
    model_run(tmp_path, text)
    png = tmp_path / "angle.png"
    assert datasheet_plots.main(["datasheet_plots.py", "angle", str(tmp_path), str(png)]) == 1
    assert not png.exists()


def test_angle_sweep_missing(tmp_path):
    with pytest.raises(tone.MeasurementError):
        datasheet_plots.angle_sweep(tmp_path)
