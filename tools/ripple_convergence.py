"""Ripple bench's options against ngspice's own tolerances on each corner's worst sample.

    python3 tools/ripple_convergence.py RUNS OUT [--lo 400e6,500e6,1e9] [--jobs N]

RUNS is the ripple folder that `signoff sim signoff/bosun_notch.toml ripple` wrote (its
spec/ripple). Each corner's worst run is copied into OUT, which must stand at the same depth
below the project, with the deck's options replaced by ngspice's own, and run once at each LO
frequency. The table gives the bench's figure, the converged ones and the CPU time of each run.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
OPTIONS = re.compile(r"^\.option .*$", re.MULTILINE)
CONVERGED = ".option klu method=trap reltol=1e-3"
LO = re.compile(r"\blo_freq=1e9\b")
FIGURE = re.compile(r"^output_uv = ([-+0-9.eE]+)$", re.MULTILINE)
BOUND_UV = 25.0


class ConvergenceError(Exception):
    pass


def figure(folder):
    """The ripple figure of one run folder, from the bench's own post script."""
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "figures.py"), "ripple"],
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    found = FIGURE.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        raise ConvergenceError(f"{folder}: no ripple figure ({result.stderr.strip()})")
    return float(found[0])


def corner_of(name, corners):
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if len(matches) != 1:
        raise ConvergenceError(f"run folder {name} names no corner")
    return matches[0]


def worst_runs(runs, corners):
    worst = {}
    for folder in sorted(path for path in runs.iterdir() if (path / "run.sp").is_file()):
        corner = corner_of(folder.name, corners)
        value = figure(folder)
        if corner not in worst or value > worst[corner][1]:
            worst[corner] = (folder, value)
    missing = [corner for corner in corners if corner not in worst]
    if missing:
        raise ConvergenceError(f"no ripple run at {', '.join(missing)}")
    return worst


def prepare(source, target, lo_hz):
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target, symlinks=True)
    deck = (target / "run.sp").read_text()
    if len(OPTIONS.findall(deck)) != 1 or len(LO.findall(deck)) != 1:
        raise ConvergenceError(f"{source}: expected one options line and one lo_freq=1e9")
    deck = OPTIONS.sub(CONVERGED, deck)
    deck = LO.sub(f"lo_freq={lo_hz:g}", deck)
    (target / "run.sp").write_text(deck)
    for name in ("ripple.txt", "run.log"):
        (target / name).unlink(missing_ok=True)


def cpu_seconds(log):
    found = re.findall(r"^ngspice cpu seconds: ([0-9.]+)$", log.read_text(errors="replace"), re.MULTILINE)
    return float(found[-1]) if found else float("nan")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--lo", default="1e9")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", default="typical,slow_cold,fast_hot")
    args = parser.parse_args(argv[1:])
    runs, out = args.runs.resolve(), args.out.resolve()
    if len(runs.relative_to(ROOT).parts) != len(out.relative_to(ROOT).parts):
        raise ConvergenceError("OUT must stand at the depth of RUNS, for the deck's relative paths")
    userinit = runs.parents[1] / "spice"
    if not (userinit / ".spiceinit").is_file():
        raise ConvergenceError(f"no signoff start-up file in {userinit}")

    corners = args.corners.split(",")
    worst = worst_runs(runs, corners)
    jobs = []
    for corner in corners:
        for lo_hz in (float(value) for value in args.lo.split(",")):
            target = out / f"{worst[corner][0].name}_lo{lo_hz / 1e6:g}"
            prepare(worst[corner][0], target, lo_hz)
            jobs.append((corner, lo_hz, target))

    pending, running, results = list(jobs), [], {}
    while pending or running:
        while pending and len(running) < args.jobs:
            corner, lo_hz, target = pending.pop(0)
            log = open(target / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                                       env={**os.environ, "SPICE_USERINIT_DIR": str(userinit)})
            running.append((process, log, corner, lo_hz, target))
        time.sleep(5)
        for item in list(running):
            process, log, corner, lo_hz, target = item
            if process.poll() is None:
                continue
            log.close()
            running.remove(item)
            if process.returncode != 0:
                raise ConvergenceError(f"{target}: ngspice exited {process.returncode}")
            results[(corner, lo_hz)] = (figure(target), cpu_seconds(target / "run.log"))

    print("corner,run,lo_hz,bench_uv,converged_uv,difference_uv,converged_cpu_s")
    failed = False
    for corner, lo_hz, target in jobs:
        bench = worst[corner][1]
        converged, cpu = results[(corner, lo_hz)]
        difference = bench - converged if lo_hz == 1e9 else float("nan")
        failed |= lo_hz == 1e9 and abs(difference) > BOUND_UV
        print(f"{corner},{worst[corner][0].name},{lo_hz:g},{bench:.1f},{converged:.1f},{difference:.1f},{cpu:.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except ConvergenceError as error:
        print(f"ripple_convergence: {error}", file=sys.stderr)
        sys.exit(2)
