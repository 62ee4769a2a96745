import math

import numpy as np
import pytest

import figures
import ripple_convergence

DECK = "title\n.param x=1\nxfixture a b slice_fixture\n+ lo_freq=1e9\n.option klu method=trap chgtol=1e-12\n.end\n"


def run_folder(path, ripple_uv):
    path.mkdir(parents=True)
    (path / "run.sp").write_text(DECK)
    start, stop = figures.RIPPLE_WINDOW
    time = np.linspace(start - 10e-9, stop, 20001)
    phase = 2 * math.pi * 1e6 * time
    columns = {"time": time,
               "v(out_ip)": 0.3 + ripple_uv * 1e-6 / 2 * np.sin(phase), "v(out_in)": 0.3 - ripple_uv * 1e-6 / 2 * np.sin(phase),
               "v(out_qp)": 0.3 + 0 * time, "v(out_qn)": 0.3 + 0 * time,
               "v(ready)": np.full_like(time, 1.2)}
    with open(path / "ripple.txt", "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("first, second", [(40.0, 90.0), (90.0, 40.0)])
def test_worst_run_of_each_corner(tmp_path, first, second):
    run_folder(tmp_path / "typical_s1", first)
    run_folder(tmp_path / "typical_s2", second)
    run_folder(tmp_path / "slow_cold", 10.0)
    worst = ripple_convergence.worst_runs(tmp_path, ["typical", "slow_cold"])
    folder, value = worst["typical"]
    assert value == pytest.approx(90.0, abs=0.5)
    assert folder.name == ("typical_s2" if second > first else "typical_s1")
    assert worst["slow_cold"][1] == pytest.approx(10.0, abs=0.5)


def test_missing_corner_fails(tmp_path):
    run_folder(tmp_path / "typical", 40.0)
    with pytest.raises(ripple_convergence.ConvergenceError):
        ripple_convergence.worst_runs(tmp_path, ["typical", "fast_hot"])


def test_garbled_run_fails(tmp_path):
    run_folder(tmp_path / "typical", 40.0)
    (tmp_path / "typical" / "ripple.txt").write_text("time v(out_ip)\n1 2 3\n")
    with pytest.raises(ripple_convergence.ConvergenceError):
        ripple_convergence.worst_runs(tmp_path, ["typical"])


def test_copy_takes_converged_options_and_the_lo(tmp_path):
    run_folder(tmp_path / "runs" / "slow_cold", 40.0)
    ripple_convergence.prepare(tmp_path / "runs" / "slow_cold", tmp_path / "out" / "slow_cold", 4e8)
    deck = (tmp_path / "out" / "slow_cold" / "run.sp").read_text()
    assert ".option klu method=trap reltol=1e-3\n" in deck
    assert "chgtol" not in deck
    assert "lo_freq=4e+08" in deck and "lo_freq=1e9" not in deck
    assert not (tmp_path / "out" / "slow_cold" / "ripple.txt").exists()
