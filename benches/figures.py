"""Figures of the slice benches from the waveforms that their decks write.

Run after a deck, in the project root, with SIGNOFF_DIR naming the run folder:
    python3 benches/figures.py notch
"""

import math
import os
import sys

import numpy as np

import tone

SOURCE_OHMS = 50.0
CLOCK_HZ = 20e6
OUTPUTS = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]

# windows of the LO-running benches: the LO starts at 2 us (1 us in the steering runs), and each
# window opens 50 ns after the LO starts or the tone flips; the decks stop at the last window's end
NOTCH_WINDOWS = ((2.05e-6, 2.15e-6), (2.2e-6, 2.3e-6))
STEER_WINDOWS = ((1.05e-6, 1.15e-6), (1.2e-6, 1.3e-6))
# element 2's LO lags of the steer and steer500 decks: 115 is near the shallowest (review R26)
STEER_LAGS = (45, 90, 115, 135)
SLICE_WINDOW = (2.05e-6, 2.25e-6)
RIPPLE_WINDOW = (2.05e-6, 3.05e-6)
POWER_WINDOW = (2.05e-6, 2.1e-6)


def iq_amplitude(columns, frequency, start, stop, others):
    """Peak amplitude of the I/Q pair at one frequency: the rms of the I and Q differential tones."""
    time = columns["time"]
    in_phase = tone.tone(time, columns["v(out_ip)"] - columns["v(out_in)"], frequency, start, stop, others)
    quadrature = tone.tone(time, columns["v(out_qp)"] - columns["v(out_qn)"], frequency, start, stop, others)
    return math.sqrt((abs(in_phase) ** 2 + abs(quadrature) ** 2) / 2)


def reflection_db(columns, frequency, start, stop, others, port=1):
    """Active S11 of a port from its pin voltage and the current into the pin."""
    time = columns["time"]
    voltage = tone.tone(time, columns[f"v(rf{port})"], frequency, start, stop, others)
    current = tone.tone(time, columns[f"i(visense{port})"], frequency, start, stop, others)
    if abs(current) == 0:
        raise tone.MeasurementError("no current into the port")
    impedance = voltage / current
    return tone.db20(abs((impedance - SOURCE_OHMS) / (impedance + SOURCE_OHMS))), impedance


def require_ready(columns, vddd, start):
    ready = columns["v(ready)"][columns["time"] >= start]
    if len(ready) == 0 or ready.min() < vddd / 2:
        raise tone.MeasurementError("READY is not high over the window")


def notch(folder, vddd):
    """End-fire window, then broadside after element 2 flips to in phase at 2.15 us."""
    lo_hz, rf_hz, dbm = 500e6, 510e6, -40.0
    endfire_window, broadside_window = NOTCH_WINDOWS
    others = [lo_hz, CLOCK_HZ]
    names = ["time", *OUTPUTS, "v(rf1)", "i(visense1)", "v(ready)"]
    columns = tone.read_wrdata(os.path.join(folder, "notch.txt"), names)
    require_ready(columns, vddd, endfire_window[0])
    available = tone.dbm_to_available_peak(dbm, SOURCE_OHMS)
    baseband_hz = rf_hz - lo_hz
    endfire_out = iq_amplitude(columns, baseband_hz, *endfire_window, others)
    broadside_out = iq_amplitude(columns, baseband_hz, *broadside_window, others)
    s11_db, impedance = reflection_db(columns, rf_hz, *endfire_window, others)
    print(f"zin_re_ohm = {impedance.real:.3f}")
    print(f"zin_im_ohm = {impedance.imag:.3f}")
    return {
        "notch.gain_db": tone.db20(endfire_out / available),
        "notch.s11_db": s11_db,
        "notch.depth_db": tone.db20(endfire_out / broadside_out),
    }


def steer(folder, lo_hz, lags):
    """Element 2's LO late by each lag: the peak state (element 2's tone 180 - lag ahead of
    element 1's), then the null state (lag behind) after a flip at 1.15 us. Depth is peak
    over null output, gain is the peak output over the available voltage, and S11 is the worse
    port's in the peak state, since a lag loads the two ports unequally. With no lag the peak
    state is end-fire and the null broadside."""
    rf_hz = lo_hz + 10e6
    peak_window, null_window = STEER_WINDOWS
    others = [lo_hz]
    available = tone.dbm_to_available_peak(-40.0, SOURCE_OHMS)
    runs = {"depth_db": [], "gain_db": [], "s11_db": []}
    for lag in lags:
        columns = tone.read_wrdata(os.path.join(folder, f"steer_{lag}.txt"),
                                   ["time", *OUTPUTS, "v(rf1)", "i(visense1)", "v(rf2)", "i(visense2)"])
        peak_out = iq_amplitude(columns, rf_hz - lo_hz, *peak_window, others)
        null_out = iq_amplitude(columns, rf_hz - lo_hz, *null_window, others)
        ports = [reflection_db(columns, rf_hz, *peak_window, others, port) for port in (1, 2)]
        run = {"depth_db": tone.db20(peak_out / null_out), "gain_db": tone.db20(peak_out / available),
               "s11_db": max(s11_db for s11_db, _ in ports)}
        for name, value in run.items():
            print(f"lag_{lag}_{name} = {value:.4f}")
            runs[name].append(value)
        for port, (s11_db, impedance) in zip((1, 2), ports):
            print(f"lag_{lag}_port{port}_s11_db = {s11_db:.4f}")
            print(f"lag_{lag}_port{port}_zin_re_ohm = {impedance.real:.2f}")
            print(f"lag_{lag}_port{port}_zin_im_ohm = {impedance.imag:.2f}")
    return {"depth_db": min(runs["depth_db"]), "gain_db": min(runs["gain_db"]), "s11_db": max(runs["s11_db"])}


def swept_lo_hz():
    """LO frequency of a run that signoff sweeps with --at lo_freq=..."""
    text = os.environ.get("SIGNOFF_LO_FREQ")
    if text is None:
        raise tone.MeasurementError("no SIGNOFF_LO_FREQ; run the bench with --at lo_freq=...")
    try:
        return float(text)
    except ValueError:
        raise tone.MeasurementError(f"SIGNOFF_LO_FREQ is not a number: {text[:40]}")


def named(bench, figures):
    return {f"{bench}.{name}": value for name, value in figures.items()}


def slice_function(folder, vddd):
    lo_hz, tone_hz, blocker_hz = 500e6, 510e6, 505e6
    tone_dbm, blocker_dbm = -50.0, -30.0
    start, stop = SLICE_WINDOW
    others = [lo_hz, CLOCK_HZ, tone_hz - lo_hz, blocker_hz - lo_hz]
    columns = tone.read_wrdata(os.path.join(folder, "function.txt"), ["time", *OUTPUTS, "v(ready)"])
    require_ready(columns, vddd, start)
    tone_gain = iq_amplitude(columns, tone_hz - lo_hz, start, stop, others) / tone.dbm_to_available_peak(tone_dbm)
    blocker_gain = iq_amplitude(columns, blocker_hz - lo_hz, start, stop, others) / tone.dbm_to_available_peak(blocker_dbm)
    gain_db = tone.db20(tone_gain)
    rejection_db = tone.db20(tone_gain / blocker_gain)
    print(f"gain_db = {gain_db:.3f}")
    print(f"rejection_db = {rejection_db:.3f}")
    return {"slice.function_db": min(gain_db, rejection_db)}


def ripple(folder, vddd):
    """Differential output ripple, and the output common-mode ripple that the supplies leave."""
    lo_hz, ripple_hz = 1e9, 1e6
    start, stop = RIPPLE_WINDOW
    others = [lo_hz, CLOCK_HZ]
    columns = tone.read_wrdata(os.path.join(folder, "ripple.txt"), ["time", *OUTPUTS, "v(ready)"])
    require_ready(columns, vddd, start)
    time = columns["time"]

    def amplitude(trace):
        return abs(tone.tone(time, trace, ripple_hz, start, stop, others))

    differential = [columns["v(out_ip)"] - columns["v(out_in)"], columns["v(out_qp)"] - columns["v(out_qn)"]]
    common = [(columns["v(out_ip)"] + columns["v(out_in)"]) / 2, (columns["v(out_qp)"] + columns["v(out_qn)"]) / 2]
    return {"ripple.output_uv": 1e6 * max(amplitude(trace) for trace in differential),
            "ripple.common_mode_mv": 1e3 * max(amplitude(trace) for trace in common)}


def power(folder, vddd):
    lo_hz = 1e9
    start, stop = POWER_WINDOW
    columns = tone.read_wrdata(os.path.join(folder, "power.txt"),
                               ["time", "i(vsupply_a)", "i(vsupply_d)", "v(vdda)", "v(vddd)"])
    time = columns["time"]
    total = -(columns["i(vsupply_a)"] * columns["v(vdda)"] + columns["i(vsupply_d)"] * columns["v(vddd)"])
    return {"power.total_mw": 1e3 * tone.mean(time, total, start, stop, [lo_hz, CLOCK_HZ])}


NOISE_GROUPS = [("source", "onoise_rsrc"), ("switch", "onoise_rsw"), ("feedback", ".xnet_"),
                ("ota", ".xota_"), ("ota", ".xxota_"), ("bias", ".xbias.")]


def core_resistor_groups(path):
    """Groups of the extracted core's resistors, which Magic numbers without their block: one with
    a node inside an OTA (xota_...) belongs to the OTA, any other to the feedback network. Keys are
    parts of the noise names (.xcore.x13.). No file, as in a run without the drawn core, gives none."""
    groups = {}
    if not os.path.isfile(path):
        return groups
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = len(words) > 1 and words[1] == "core"
            elif keyword.startswith(".ends"):
                inside = False
            elif inside and keyword.startswith("x") and "rppd" in words:
                nodes = words[1:words.index("rppd")]
                block = "ota" if any(node.startswith("xota_") for node in nodes) else "feedback"
                groups[f".xcore.{keyword}."] = block
    return groups


def noise_parts(path):
    """Output noise densities of an ngspice 'print all' of the noise1 plot, one entry per device.
    A name that extends another by '_' or ' ' is a part of that device's total and is left out."""
    if not os.path.isfile(path):
        raise tone.MeasurementError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, value = line.rpartition("=")
            if not equals:
                raise tone.MeasurementError(f"{path}:{number}: no '=' in {line.strip()[:60]}")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise tone.MeasurementError(f"{path}:{number}: not a number: {value.strip()[:40]}")
    if "onoise_spectrum" not in values:
        raise tone.MeasurementError(f"{path}: no onoise_spectrum")
    names = sorted(name for name in values if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = [name for index, name in enumerate(names)
              if not any(name.startswith(other) and name[len(other)] in "_ " for other in names[:index])]
    return values["onoise_spectrum"], {name: values[name] for name in totals}


def noise(folder, vddd):
    """Shares of the output noise power by group, which must add up to the total."""
    total, parts = noise_parts(os.path.join(folder, "noise_parts.txt"))
    keys = [(key, group) for key, group in core_resistor_groups(os.path.join(folder, "cells.spice")).items()]
    keys += [(key, group) for group, key in NOISE_GROUPS]
    power = {group: 0.0 for group, _ in NOISE_GROUPS}
    power["other"] = 0.0
    for name, density in parts.items():
        group = next((group for key, group in keys if key in name), "other")
        power[group] += density ** 2
    if abs(sum(power.values()) / total ** 2 - 1) > 0.01:
        raise tone.MeasurementError(f"device noise adds up to {sum(power.values()):.4g}, total {total ** 2:.4g} V^2/Hz")
    return {f"noise.{group}_pct": 100 * value / total ** 2 for group, value in power.items()}


def rising_edge(time, values, level, after=0.0):
    above = (values >= level) & (time >= after)
    below = (values < level) & (time >= after)
    if not below.any():
        raise tone.MeasurementError("signal is high from the start")
    first_low = np.argmax(below)
    rising = np.nonzero(above[first_low:])[0]
    if len(rising) == 0:
        raise tone.MeasurementError("signal never rises")
    return float(time[first_low + rising[0]])


def settled_after(time, traces, start, reference_time, tolerance, period, step):
    """First time from start on after which every period average of every trace stays within
    tolerance of its own average at reference_time."""
    if reference_time + period > time[-1]:
        raise tone.MeasurementError("the run ends before the reference window")
    settle = start
    for trace in traces:
        final = tone.mean(time, trace, reference_time, reference_time + period)
        points, means = tone.running_mean(time, trace, period, step, start, reference_time)
        outside = np.abs(means - final) > tolerance * abs(final)
        if outside.any():
            settle = max(settle, float(points[np.nonzero(outside)[0][-1]]) + step)
    return settle


WAKEUP_RELEASE = 50e-9
WAKEUP_REFERENCE = 4e-6
WAKEUP_TOLERANCE = 0.01
WAKEUP_STEP = 10e-9


def wakeup(folder, vddd):
    release = WAKEUP_RELEASE
    columns = tone.read_wrdata(os.path.join(folder, "wakeup.txt"),
                               ["time", *OUTPUTS, "v(ready)", "bias_i"])
    time = columns["time"]
    ready = rising_edge(time, columns["v(ready)"], vddd / 2, after=release)
    common_i = (columns["v(out_ip)"] + columns["v(out_in)"]) / 2
    common_q = (columns["v(out_qp)"] + columns["v(out_qn)"]) / 2
    traces = [columns["bias_i"], common_i, common_q]
    settle = settled_after(time, traces, ready, ready + WAKEUP_REFERENCE, WAKEUP_TOLERANCE, 1 / CLOCK_HZ, WAKEUP_STEP)
    return {"wakeup.time_us": 1e6 * (settle - release)}


TIASTART_RUNS = [f"{rail}_{lo}" for rail in ("high", "low") for lo in ("static", "running")]
TIASTART_EDGE_RUNS = ["edge_high_static", "edge_low_static"]
TIASTART_GROUPS = {"single": "s", "joined": "a"}
TIASTART_RELEASE = 620e-9
TIASTART_WINDOW = 20e-9
TIASTART_STEP = 2e-9


def tiastart(folder, vddd):
    """Outputs and BF start at a rail. In the plain runs the hold is already released at time
    zero; in the edge runs the OTAs are enabled with the hold closed and the hold opens at
    620 ns. The output common mode of each TIA and its slice's vcm are averaged over 20 ns,
    eight LO periods, which takes out the LO's kicks; the figure is the end of the last window
    after the release that lies outside 1% of vcm, less the release time, worst over the cases."""
    worst = 0.0
    for run in TIASTART_RUNS + TIASTART_EDGE_RUNS:
        release = TIASTART_RELEASE if run in TIASTART_EDGE_RUNS else 0.0
        names = ["time"]
        for prefix in TIASTART_GROUPS.values():
            names += [f"v({prefix}_out_{pin})" for pin in ("ip", "in", "qp", "qn")] + [f"{prefix}_vcm"]
        columns = tone.read_wrdata(os.path.join(folder, f"tiastart_{run}.txt"), names)
        time = columns["time"]
        for group, prefix in TIASTART_GROUPS.items():
            _, vcm = tone.running_mean(time, columns[f"{prefix}_vcm"], TIASTART_WINDOW, TIASTART_STEP, release)
            last_end = release
            for side in ("i", "q"):
                common = (columns[f"v({prefix}_out_{side}p)"] + columns[f"v({prefix}_out_{side}n)"]) / 2
                points, means = tone.running_mean(time, common, TIASTART_WINDOW, TIASTART_STEP, release)
                outside = np.abs(means - vcm) > 0.01 * vcm
                if outside[-1]:
                    raise tone.MeasurementError(f"{group} {run}: output common mode has not settled by the end of the run")
                if outside.any():
                    last_end = max(last_end, float(points[np.nonzero(outside)[0][-1]]) + TIASTART_WINDOW)
            print(f"{group}_{run}_us = {1e6 * (last_end - release):.4f}")
            worst = max(worst, last_end - release)
    return {"tiastart.settle_us": 1e6 * worst}


def handoff(folder, vddd):
    """Two joined slices with a 10 MHz test current into the I pair of their BF nodes. Slice a
    serves them while slice b wakes with OTA_EN low, then hands them to b."""
    test_hz = 10e6
    others = [CLOCK_HZ]
    asleep, waking, after = (2.0e-6, 2.5e-6), (2.5e-6, 4.5e-6), (6.4e-6, 6.9e-6)
    columns = tone.read_wrdata(os.path.join(folder, "handoff.txt"),
                               ["time", "v(a_out_ip)", "v(a_out_in)", "v(b_out_ip)", "v(b_out_in)",
                                "v(a_ready)", "v(b_ready)"])
    time = columns["time"]
    a_ready = columns["v(a_ready)"][(time >= asleep[0]) & (time <= waking[1])]
    if a_ready.min() < vddd / 2:
        raise tone.MeasurementError("slice a is not ready while it serves")
    b_ready = rising_edge(time, columns["v(b_ready)"], vddd / 2, after=4.7e-6)
    if b_ready + 1 / CLOCK_HZ > after[0]:
        raise tone.MeasurementError(f"slice b is ready only at {b_ready:.4g} s")
    a_out = columns["v(a_out_ip)"] - columns["v(a_out_in)"]
    b_out = columns["v(b_out_ip)"] - columns["v(b_out_in)"]
    served = abs(tone.tone(time, a_out, test_hz, *asleep, others))
    while_waking = abs(tone.tone(time, a_out, test_hz, *waking, others))
    handed = abs(tone.tone(time, b_out, test_hz, *after, others))
    common = (columns["v(b_out_ip)"] + columns["v(b_out_in)"]) / 2
    at_ready = tone.mean(time, common, b_ready, b_ready + 1 / CLOCK_HZ)
    final = tone.mean(time, common, *after, others)
    return {
        "handoff.wake_change_db": tone.db20(while_waking / served),
        "handoff.gain_change_db": tone.db20(handed / served),
        "handoff.ready_cm_mv": 1e3 * abs(at_ready - final),
    }


# the drawn LO path: both elements on one 1 GHz LO, four periods after three to settle
LO_PHASES = (0, 90, 180, 270)
LODUTY_HZ = 1e9
LODUTY_START = 4e-9
LODUTY_PERIODS = 4


def rising_crossings(time, values, level, start, stop):
    """Interpolated times at which the signal rises through level between start and stop."""
    inside = (time >= start) & (time <= stop)
    time, values = time[inside], values[inside]
    up = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    return time[up] + (level - values[up]) * (time[up + 1] - time[up]) / (values[up + 1] - values[up])


def loduty(folder, vddd):
    """Duty of every gate at the level half-way between VCM and VDDD, and the delay of element
    2's gate behind element 1's of the same phase."""
    gates = {(element, phase): f"v(xcore.g{element}_{phase})" for element in (1, 2) for phase in LO_PHASES}
    columns = tone.read_wrdata(os.path.join(folder, "loduty.txt"), ["time", *gates.values(), "v(vcm)", "v(vddd)"])
    time = columns["time"]
    period = 1 / LODUTY_HZ
    stop = LODUTY_START + LODUTY_PERIODS * period
    level = (float(np.mean(columns["v(vcm)"])) + float(np.mean(columns["v(vddd)"]))) / 2
    duty = {key: tone.gate_duty(time, columns[name], level, LODUTY_START, period, LODUTY_PERIODS)
            for key, name in gates.items()}
    skew = []
    for phase in LO_PHASES:
        first = rising_crossings(time, columns[gates[(1, phase)]], level, LODUTY_START, stop)
        second = rising_crossings(time, columns[gates[(2, phase)]], level, LODUTY_START, stop)
        if len(first) != LODUTY_PERIODS or len(second) != LODUTY_PERIODS:
            raise tone.MeasurementError(f"phase {phase}: {len(first)} and {len(second)} rising edges, "
                                        f"expected {LODUTY_PERIODS}")
        # an edge that falls just inside the window on one element and just outside on the other
        # pairs with the next period's, so each difference is taken within half a period
        skew.append(float(np.mean(np.mod(second - first + period / 2, period) - period / 2)))
    figures = {f"loduty.duty_{element}_{phase}": value for (element, phase), value in duty.items()}
    figures["loduty.duty_error_pct"] = 100 * max(abs(value - 0.25) for value in duty.values())
    figures["loduty.skew_ps"] = 1e12 * max(skew, key=abs)
    return figures


BENCHES = {"steer": lambda folder, vddd: named("steer", steer(folder, 400e6, STEER_LAGS)),
           "steer500": lambda folder, vddd: named("steer500", steer(folder, 500e6, STEER_LAGS)),
           "endfire1g": lambda folder, vddd: named("endfire1g", steer(folder, 1e9, (0,))),
           "endfire400": lambda folder, vddd: named("endfire400", steer(folder, 400e6, (0,))),
           "endfire_lo": lambda folder, vddd: named("endfire_lo", steer(folder, swept_lo_hz(), (0,))),
           "noise": noise,
           "handoff": handoff, "notch": notch, "slice": slice_function, "ripple": ripple, "power": power,
           "wakeup": wakeup, "tiastart": tiastart, "loduty": loduty}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2")))
    try:
        figures = BENCHES[argv[1]](folder, vddd)
    except tone.MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{name} is not finite", file=sys.stderr)
            return 1
        print(f"{name.split('.', 1)[1]} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
