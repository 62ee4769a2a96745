"""Model bench: block runs at the corner fit the slice model, which is then compared with the
transistors on the end-fire gain at 500 MHz and on the notch steered by 90 and 135 degrees at
400 MHz.

Run by signoff as a command bench, in the project root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDDD set; everything is written in SIGNOFF_DIR.
"""

import contextlib
import io
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

import figures
import tone

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = ["model/bosun_notch_pkg.sv", "rtl/sequencer.sv", "model/settling.sv",
                 "model/bosun_notch_slice.sv", "model/bosun_notch_array.sv", "tb/model_tb.sv"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# fit ranges
LOOP_BAND_HZ = (1e5, 1e8)
PAIR_CM_BAND_HZ = (3e8, 1.2e9)
SWITCH_HZ = 1e6
DUTY_RUNS = {"400e6": 400e6, "1e9": 1e9}
DUTY_PERIODS = 4

# the steered notch against the transistors: element 2's LO late by each lag at 400 MHz
STEER_LO_HZ = 400e6
STEER_LAGS = (90, 135)

BOTH_ENABLED_MESSAGE = "slices of a joined group have OTA_EN high"


class BenchError(Exception):
    pass


# block measurements

def read_ac(path, count, rows=3):
    """Frequency and complex columns of an AC wrdata file written with wr_singlescale."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if data.shape[1] != 1 + 2 * count or data.shape[0] < rows:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {1 + 2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: value that is not finite")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def loop_quantities(inject_bf, inject_out):
    """OTA gain, feedback impedance and node admittance of one side, from the differential
    input and output of a current into the BF pair and of one into the outputs. Each side obeys
    2 I = vb Y + (vb + vo) / Zf, because the feedback crosses to the other side's output."""
    bf_1, out_1 = inject_bf
    bf_2, out_2 = inject_out
    gain = out_1 / bf_1
    product = -(bf_2 + out_2) / bf_2
    feedback = bf_1 * product + bf_1 + out_1
    return gain, feedback, product / feedback


def band(frequency, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three points between {low:g} and {high:g} Hz")
    return inside


def fit_ota(frequency, gain, low, high):
    """Gain and two real poles: 1/A = c0 + c1 s + c2 s^2, by least squares weighted to equal
    relative error."""
    inside = band(frequency, low, high)
    # frequency scaled to the band's top keeps the three columns alike in size
    top = 2 * math.pi * high
    omega = 2 * math.pi * frequency[inside] / top
    inverse = 1 / gain[inside]
    weight = np.abs(gain[inside])
    rows = np.vstack([np.column_stack([np.ones_like(omega), np.zeros_like(omega), -omega ** 2]),
                      np.column_stack([np.zeros_like(omega), omega, np.zeros_like(omega)])])
    values = np.concatenate([inverse.real, inverse.imag])
    weights = np.concatenate([weight, weight])
    c0, c1, c2 = np.linalg.lstsq(rows * weights[:, None], values * weights, rcond=None)[0]
    c1, c2 = c1 / top, c2 / top ** 2
    if c0 <= 0 or c1 <= 0 or c2 <= 0:
        raise BenchError(f"OTA fit is not a stable two-pole response (c0 {c0:g}, c1 {c1:g}, c2 {c2:g})")
    discriminant = c1 * c1 - 4 * c0 * c2
    if discriminant < 0:
        raise BenchError("OTA fit has complex poles")
    roots = [(c1 - math.sqrt(discriminant)) / (2 * c2), (c1 + math.sqrt(discriminant)) / (2 * c2)]
    return 1 / c0, roots[0] / (2 * math.pi), roots[1] / (2 * math.pi)


def fit_admittance(frequency, admittance, low, high):
    """Conductance and capacitance of Y = G + j w C, by least squares."""
    inside = band(frequency, low, high)
    omega = 2 * math.pi * frequency[inside]
    conductance = float(np.mean(admittance[inside].real))
    capacitance = float(np.dot(omega, admittance[inside].imag) / np.dot(omega, omega))
    return conductance, capacitance


# runs

def write_spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise BenchError(f"kit model {kit / name} is missing")
        lines.append(f"osdi {kit / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            raise BenchError(f"{name} names no file ({path})")
    (folder / "corner.spice").write_text(f".include {header}\n.include {netlist}\n")
    link = folder / "root"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT)
    write_spiceinit(folder)
    for deck in DECKS.glob("*.sp"):
        shutil.copy(deck, folder / deck.name)


def simulate(folder, deck, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    with open(folder / f"{deck}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{deck}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck}.sp (exit {result.returncode}), see {deck}.log")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"{deck}.sp wrote no {', '.join(missing)}")


def fit(folder, vddd):
    frequency, columns = read_ac(folder / "loop_bf.txt", 4)
    inject_bf = (columns[0] - columns[1], columns[2] - columns[3])
    _, columns = read_ac(folder / "loop_out.txt", 4)
    inject_out = (columns[0] - columns[1], columns[2] - columns[3])
    _, columns = read_ac(folder / "loop_cm.txt", 4)
    pair_cm = (columns[0] + columns[1]) / 2

    gain, feedback, node = loop_quantities(inject_bf, inject_out)
    ota_gain, pole1, pole2 = fit_ota(frequency, gain, *LOOP_BAND_HZ)
    feedback_siemens, feedback_farads = fit_admittance(frequency, 1 / feedback, *LOOP_BAND_HZ)
    bf_siemens, bf_farads = fit_admittance(frequency, node, *LOOP_BAND_HZ)
    cm_siemens, cm_farads = fit_admittance(frequency, 1 / pair_cm, *PAIR_CM_BAND_HZ)

    switch_frequency, columns = read_ac(folder / "switch.txt", 2, rows=1)
    if not math.isclose(switch_frequency[0], SWITCH_HZ, rel_tol=1e-6):
        raise BenchError(f"switch.txt is at {switch_frequency[0]:g} Hz")
    switch_ohms = float((columns[0][0] - columns[1][0]).real)

    gates = [f"v(xdut.xcore.g{element}_{phase})" for element in (1, 2) for phase in (0, 90, 180, 270)]
    duty = []
    for name, lo_hz in DUTY_RUNS.items():
        waves = tone.read_wrdata(folder / f"duty_{name}.txt", ["time", *gates, "v(xdut.vcm)"])
        period = 1 / lo_hz
        start = 1e-9 + 3 * period
        # half-way between the switch's source level and the full gate drive
        level = (float(np.mean(waves["v(xdut.vcm)"])) + vddd) / 2
        duty.append(float(np.mean([tone.gate_duty(waves["time"], waves[gate], level, start, period, DUTY_PERIODS)
                                   for gate in gates])))

    return {
        "switch_ohms": switch_ohms,
        "duty_low": duty[0],
        "duty_high": duty[1],
        "duty_low_hz": DUTY_RUNS["400e6"],
        "duty_high_hz": DUTY_RUNS["1e9"],
        "ota_gain": ota_gain,
        "ota_pole1_hz": pole1,
        "ota_pole2_hz": pole2,
        "feedback_ohms": 1 / feedback_siemens,
        "feedback_farads": feedback_farads,
        "bf_farads": bf_farads,
        "bf_siemens": bf_siemens,
        "pair_cm_farads": cm_farads,
        "pair_cm_siemens": cm_siemens,
    }


def build_model(folder):
    build = folder / "model_build"
    shutil.rmtree(build, ignore_errors=True)
    # the model's loops over the harmonics run as loops: unrolled, its solve takes Verilator
    # longer than ten minutes to compile
    command = ["verilator", "--binary", "--timing", "--build-jobs", "4", "--unroll-count", "4", "-Wall",
               "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL", "--top-module", "model_tb", "-Mdir", str(build),
               *[str(ROOT / name) for name in MODEL_SOURCES]]
    with open(folder / "model_build.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (build / "Vmodel_tb").is_file():
        raise BenchError("the model did not build, see model_build.log")
    return build / "Vmodel_tb"


def run_model(folder, binary, *arguments):
    result = subprocess.run([str(binary), f"+params={folder / 'model_params.txt'}", *arguments],
                            cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def model_figures(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"model printed {line.strip()}")
    return values


def reference(folder, deck, lo_hz, lags):
    """Transistor figures of each lag from one run of a deck of the steering runs."""
    simulate(folder, deck, [f"steer_{lag}.txt" for lag in lags])
    quiet = io.StringIO()
    with contextlib.redirect_stdout(quiet):
        return {lag: figures.steer(str(folder), lo_hz, [lag]) for lag in lags}


def steered_errors(model, references):
    """Absolute difference of the model's steered depth from the transistors' at each lag, and
    the largest of them."""
    errors = {}
    for lag, figures_at_lag in references.items():
        name = f"steer_{lag}_depth_db"
        if name not in model:
            raise BenchError(f"the model printed no {name}, see model.log")
        errors[lag] = abs(model[name] - figures_at_lag["depth_db"])
    if not errors:
        raise BenchError("no steered reference")
    return errors, max(errors.values())


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise BenchError("SIGNOFF_DIR names no folder")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    prepare(folder)

    for deck, outputs in (("loop", ["loop_bf.txt", "loop_out.txt", "loop_cm.txt"]),
                          ("switch", ["switch.txt"]),
                          ("duty", [f"duty_{name}.txt" for name in DUTY_RUNS])):
        simulate(folder, deck, outputs)
    params = fit(folder, vddd)
    (folder / "model_params.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))

    binary = build_model(folder)
    code, text = run_model(folder, binary, f"+sweep={folder / 'angle_sweep.txt'}")
    (folder / "model.log").write_text(text)
    if code != 0:
        raise BenchError("the model stopped, see model.log")
    model = model_figures(text)
    steered_names = [f"steer_{lag}_{figure}_db" for lag in STEER_LAGS for figure in ("depth", "s11")]
    for name in ("gain_db", "s11_db", *steered_names, "joined_endfire_gain_db", "handoff_change_db"):
        if name not in model:
            raise BenchError(f"the model printed no {name}, see model.log")

    code, text = run_model(folder, binary, "+both_enabled")
    (folder / "model_both_enabled.log").write_text(text)
    if code == 0 or BOTH_ENABLED_MESSAGE not in text:
        raise BenchError("the model went on with two slices enabled, see model_both_enabled.log")

    endfire = reference(folder, "endfire", 500e6, (0,))[0]
    steered = reference(folder, "steer400", STEER_LO_HZ, STEER_LAGS)
    errors, steered_error = steered_errors(model, steered)

    for name, value in params.items():
        print(f"fit_{name} = {value:.6g}")
    print(f"model_gain_db = {model['gain_db']:.4f}")
    print(f"reference_gain_db = {endfire['gain_db']:.4f}")
    print(f"model_s11_db = {model['s11_db']:.4f}")
    print(f"reference_s11_db = {endfire['s11_db']:.4f}")
    for lag in STEER_LAGS:
        print(f"model_steered_depth_{lag}_db = {model[f'steer_{lag}_depth_db']:.4f}")
        print(f"reference_steered_depth_{lag}_db = {steered[lag]['depth_db']:.4f}")
        print(f"model_steered_s11_{lag}_db = {model[f'steer_{lag}_s11_db']:.4f}")
        print(f"reference_steered_s11_{lag}_db = {steered[lag]['s11_db']:.4f}")
        print(f"steered_error_{lag}_db = {errors[lag]:.4f}")
    print(f"joined_endfire_gain_db = {model['joined_endfire_gain_db']:.4f}")
    print(f"handoff_change_db = {model['handoff_change_db']:.4f}")
    print(f"gain_error_db = {abs(model['gain_db'] - endfire['gain_db']):.4f}")
    print(f"steered_error_db = {steered_error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tone.MeasurementError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
