"""Datasheet curves from the run folders of 'make datasheet-curves'.

    python3 tools/datasheet_plots.py endfire build/signoff/datasheet_endfire doc/endfire_lo_range.png
    python3 tools/datasheet_plots.py wakeup build/signoff/datasheet_wakeup doc/wakeup.png
    python3 tools/datasheet_plots.py angle build/signoff/datasheet_model doc/model_angle.png
    python3 tools/datasheet_plots.py steered build/signoff/datasheet_model doc/steered_notch.png

Each writes the PNG and, next to it, a CSV of the numbers behind it.
"""

import contextlib
import csv
import io
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import figures
import tone

TYPICAL_VDDD = 1.2
SIZE_INCHES, DPI = (6.4, 4.0), 100
LO_FOLDER = re.compile(r"typical_lo_freq_([0-9.eE+-]+)")


def endfire_points(run_folder):
    """Gain, S11 and depth of each endfire_lo run, in order of LO frequency."""
    bench = pathlib.Path(run_folder) / "spec" / "endfire_lo"
    if not bench.is_dir():
        raise tone.MeasurementError(f"{bench}: no such folder")
    points = []
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        match = LO_FOLDER.fullmatch(folder.name)
        if not match:
            raise tone.MeasurementError(f"{folder}: not a typical run swept by lo_freq")
        try:
            lo_hz = float(match.group(1))
        except ValueError:
            raise tone.MeasurementError(f"{folder}: no LO frequency in the name")

        # steer prints each lag's figures, which the post logs already hold
        with contextlib.redirect_stdout(io.StringIO()):
            figures_at_lo = figures.steer(str(folder), lo_hz, (0,))
        points.append({"lo_mhz": lo_hz / 1e6, **figures_at_lo})
    if len(points) < 2:
        raise tone.MeasurementError(f"{bench}: {len(points)} LO points, a curve needs two or more")
    return sorted(points, key=lambda point: point["lo_mhz"])


def wakeup_curves(run_folder):
    """Clock-period means of the bias current and output common modes from PD release on, their
    final values, the READY rise, the time from which all three stay within 1% of final, and the
    wakeup figure, the later of the two."""
    path = pathlib.Path(run_folder) / "spec" / "wakeup" / "typical" / "wakeup.txt"
    columns = tone.read_wrdata(str(path), ["time", *figures.OUTPUTS, "v(ready)", "bias_i"])
    time = columns["time"]
    release = figures.WAKEUP_RELEASE
    period = 1 / figures.CLOCK_HZ
    ready = figures.rising_edge(time, columns["v(ready)"], TYPICAL_VDDD / 2, after=release)
    reference = ready + figures.WAKEUP_REFERENCE
    traces = {
        "bias_ua": 1e6 * columns["bias_i"],
        "common_i_v": (columns["v(out_ip)"] + columns["v(out_in)"]) / 2,
        "common_q_v": (columns["v(out_qp)"] + columns["v(out_qn)"]) / 2,
    }
    settle = figures.settled_after(time, list(traces.values()), release, reference, figures.WAKEUP_TOLERANCE,
                                   period, figures.WAKEUP_STEP)
    curves, finals = {}, {}
    for name, trace in traces.items():
        finals[name] = tone.mean(time, trace, reference, reference + period)
        points, curves[name] = tone.running_mean(time, trace, period, figures.WAKEUP_STEP, release,
                                                 time[-1] - period)
    curves["ready_v"] = np.interp(points, time, columns["v(ready)"])
    return {"time_us": 1e6 * (points - release), "curves": curves, "finals": finals,
            "ready_us": 1e6 * (ready - release), "settled_us": 1e6 * (settle - release),
            "wakeup_us": 1e6 * (max(ready, settle) - release)}


ANGLE_COLUMNS = ["angle_deg", "single_db", "joined_db", "steered_db"]
# depth shown below the end-fire gain; the model's nulls are exact and read as -inf
ANGLE_FLOOR_DB = 60


def angle_sweep(run_folder):
    """The model bench's sweep of the angle of incidence at typical, with the transistors' steered
    peak and null from the same run."""
    folder = pathlib.Path(run_folder) / "spec" / "model" / "typical"
    path = folder / "angle_sweep.txt"
    if not path.is_file():
        raise tone.MeasurementError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if lines[0].split() != ANGLE_COLUMNS:
        raise tone.MeasurementError(f"{path}: header {lines[0]!r}, expected {' '.join(ANGLE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise tone.MeasurementError(f"{path}:{number}: not a number: {line.strip()[:60]}")
        if len(values) != len(ANGLE_COLUMNS) or np.isnan(values).any() or not np.isfinite(values[0]):
            raise tone.MeasurementError(f"{path}:{number}: garbled row {line.strip()[:60]}")
        rows.append(values)
    if len(rows) < 3:
        raise tone.MeasurementError(f"{path}: {len(rows)} angles")
    data = np.array(rows)
    sweep = {name: data[:, index] for index, name in enumerate(ANGLE_COLUMNS)}
    if np.any(np.diff(sweep["angle_deg"]) <= 0):
        raise tone.MeasurementError(f"{path}: angles not in rising order")
    with contextlib.redirect_stdout(io.StringIO()):
        steered = figures.steer(str(folder), 400e6, (90,))
    return sweep, steered


def floored(values, top):
    return np.maximum(values, top - ANGLE_FLOOR_DB)


def finish_angle(figure, axes, top, png):
    axes.set_xlabel("angle of incidence (deg), 0 is broadside")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_xlim(-90, 90)
    axes.set_xticks(range(-90, 91, 30))
    axes.set_ylim(top - ANGLE_FLOOR_DB, top + 5)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize="small")
    save(figure, png)


def plot_angle(sweep, png):
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    angle = sweep["angle_deg"]
    top = max(np.max(sweep["single_db"]), np.max(sweep["joined_db"]))
    axes.plot(angle, floored(sweep["single_db"], top), color="tab:blue", label="one slice, two elements")
    axes.plot(angle, floored(sweep["joined_db"], top), "--", color="tab:orange",
              label="two joined slices, four elements")
    finish_angle(figure, axes, top, png)


def plot_steered(sweep, steered, png):
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    angle = sweep["angle_deg"]
    top = np.max(sweep["single_db"])
    axes.plot(angle, floored(sweep["single_db"], top), color="tab:gray", linewidth=1, label="model, LOs aligned, 500 MHz")
    axes.plot(angle, floored(sweep["steered_db"], top), color="tab:blue", label="model, element 2's LO 90 deg late, 400 MHz")
    null_db = steered["gain_db"] - steered["depth_db"]
    axes.plot([30, -30], [steered["gain_db"], null_db], "o", color="tab:red",
              label="transistors, peak and null at 400 MHz")
    finish_angle(figure, axes, top, png)


def check_finite(values, what):
    if not np.all(np.isfinite(np.asarray(values, dtype=float))):
        raise tone.MeasurementError(f"{what} is not finite")


def new_figure():
    return plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI, gridspec_kw={"height_ratios": [3, 2]})


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def widen(axes, values, span_db):
    """Shows at least span_db, so that changes of a few tenths of a decibel, as the solver's
    tolerances make, do not fill the axis."""
    low, high = min(values), max(values)
    half = max(span_db, 2 * (high - low)) / 2
    middle = (low + high) / 2
    axes.set_ylim(middle - half, middle + half)


def plot_endfire(points, png):
    for point in points:
        check_finite(list(point.values()), f"the figures at {point['lo_mhz']:g} MHz")
    lo = [point["lo_mhz"] for point in points]
    figure, (top, bottom) = new_figure()
    gain = [point["gain_db"] for point in points]
    top.plot(lo, gain, "o-", color="tab:blue")
    top.set_ylabel("end-fire gain (dB)", color="tab:blue")
    widen(top, gain, 4)
    top.grid(alpha=0.3)
    reflection = top.twinx()
    s11 = [point["s11_db"] for point in points]
    reflection.plot(lo, s11, "s-", color="tab:orange")
    reflection.set_ylabel("end-fire S11 (dB)", color="tab:orange")
    widen(reflection, s11, 8)
    bottom.plot(lo, [point["depth_db"] for point in points], "^-", color="tab:green")
    bottom.set_ylabel("notch depth (dB)\nno mismatch")
    bottom.set_xlabel("LO frequency (MHz), RF at LO + 10 MHz, -40 dBm per port")
    bottom.grid(alpha=0.3)
    save(figure, png)


def plot_wakeup(wake, png):
    time = wake["time_us"]
    curves, finals = wake["curves"], wake["finals"]
    for name, curve in curves.items():
        check_finite(curve, name)
    figure, (top, bottom) = new_figure()
    styles = {"common_i_v": ("output CM, I", "tab:blue", "-"), "common_q_v": ("output CM, Q", "tab:orange", "--"),
              "bias_ua": ("bias current", "tab:red", "-")}

    for name in ("common_i_v", "common_q_v"):
        label, color, line = styles[name]
        top.plot(time, curves[name], line, color=color, label=label)
    top.plot(time, curves["ready_v"], color="black", linewidth=1, label="READY")
    top.set_ylabel("voltage (V)")
    top.set_ylim(-0.05, 1.3)
    current = top.twinx()
    label, color, line = styles["bias_ua"]
    current.plot(time, curves["bias_ua"], line, color=color, label=label)
    current.set_ylabel("bias current (uA)", color=color)
    current.set_ylim(0, 1.6 * finals["bias_ua"])
    handles = top.get_legend_handles_labels()[0] + current.get_legend_handles_labels()[0]
    top.legend(handles=handles, loc="center right", fontsize="small")

    percent = figures.WAKEUP_TOLERANCE * 100
    for name in ("bias_ua", "common_i_v", "common_q_v"):
        label, color, line = styles[name]
        bottom.plot(time, 100 * (curves[name] / finals[name] - 1), line, color=color, label=label)
    bottom.axhspan(-percent, percent, color="tab:green", alpha=0.15, label="1% of final")
    bottom.set_ylim(-5 * percent, 5 * percent)
    bottom.set_ylabel("from final (%)")
    bottom.set_xlabel("time from PD release (us), clock-period means")
    bottom.legend(loc="upper right", fontsize="small", ncol=2)

    for axes in (top, bottom):
        axes.axvline(wake["settled_us"], color="tab:green", linestyle=":", linewidth=1)
        axes.axvline(wake["ready_us"], color="black", linestyle=":", linewidth=1)
        axes.set_xlim(0, time[-1])
        axes.grid(alpha=0.3)
    bottom.annotate(f"within 1% {wake['settled_us']:.2f} us", (wake["settled_us"], 3.5 * percent),
                    fontsize="small", xytext=(3, 0), textcoords="offset points")
    bottom.annotate(f"READY {wake['ready_us']:.2f} us", (wake["ready_us"], -4.5 * percent), fontsize="small",
                    xytext=(3, 0), textcoords="offset points")
    save(figure, png)


def write_csv(path, generator_line, names, rows, notes=()):
    with open(path, "w", newline="") as handle:
        handle.write(generator_line + "\n")
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(names)
        writer.writerows(rows)


def endfire(run_folder, png, generator_line):
    points = endfire_points(run_folder)
    plot_endfire(points, png)
    names = ["lo_mhz", "gain_db", "s11_db", "depth_db"]
    rows = [[f"{point['lo_mhz']:g}", *(f"{point[name]:.3f}" for name in names[1:])] for point in points]
    write_csv(png.with_suffix(".csv"), generator_line, names, rows)
    for row in rows:
        print(", ".join(f"{name} = {value}" for name, value in zip(names, row)))


def wakeup(run_folder, png, generator_line):
    wake = wakeup_curves(run_folder)
    plot_wakeup(wake, png)
    curves, finals = wake["curves"], wake["finals"]
    names = ["time_us", "bias_ua", "common_i_v", "common_q_v", "ready_v"]
    rows = [[f"{time:.3f}", *(f"{curves[name][index]:.5g}" for name in names[1:])]
            for index, time in enumerate(wake["time_us"])]
    notes = [f"ready_us = {wake['ready_us']:.4f}", f"settled_us = {wake['settled_us']:.4f}",
             f"wakeup_us = {wake['wakeup_us']:.4f}",
             *(f"final_{name} = {value:.5g}" for name, value in finals.items())]
    write_csv(png.with_suffix(".csv"), generator_line, names, rows, notes)
    for note in notes:
        print(note)


def angle(run_folder, png, generator_line):
    sweep, _ = angle_sweep(run_folder)
    plot_angle(sweep, png)
    names = ANGLE_COLUMNS[:3]
    rows = [[f"{value:g}" for value in row] for row in zip(*(sweep[name] for name in names))]
    write_csv(png.with_suffix(".csv"), generator_line, names, rows, ["model at typical, 500 MHz LO, RF at LO + 10 MHz"])


def steered(run_folder, png, generator_line):
    sweep, transistors = angle_sweep(run_folder)
    plot_steered(sweep, transistors, png)
    names = ["angle_deg", "single_db", "steered_db"]
    rows = [[f"{value:g}" for value in row] for row in zip(*(sweep[name] for name in names))]
    notes = ["model at typical, element 2's LO 90 degrees late at 400 MHz, LOs aligned at 500 MHz",
             f"transistors at 400 MHz LO: peak_db = {transistors['gain_db']:.3f}, "
             f"depth_db = {transistors['depth_db']:.3f}"]
    write_csv(png.with_suffix(".csv"), generator_line, names, rows, notes)
    for note in notes:
        print(note)


PLOTS = {"endfire": endfire, "wakeup": wakeup, "angle": angle, "steered": steered}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(f"usage: datasheet_plots.py {'|'.join(PLOTS)} RUN_FOLDER PNG", file=sys.stderr)
        return 2
    plot, run_folder, png = argv[1], argv[2], pathlib.Path(argv[3])
    if png.suffix != ".png":
        print(f"{png}: not a .png name", file=sys.stderr)
        return 2
    generator_line = f"# written by tools/datasheet_plots.py {plot} from {run_folder}"
    try:
        PLOTS[plot](run_folder, png, generator_line)
    except tone.MeasurementError as error:
        print(f"{plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
