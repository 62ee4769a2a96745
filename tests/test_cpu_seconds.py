import pathlib
import re
import subprocess


SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "tools" / "cpu_seconds.sh"

DECK = """cpu seconds
r1 a 0 1k
v1 a 0 sin(0 1 1meg)
.tran 1n 200u
.control
run
shell sh {script}
.endc
.end
"""


def test_prints_the_cpu_time_of_ngspice(tmp_path):
    (tmp_path / "run.sp").write_text(DECK.format(script=SCRIPT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    found = re.findall(r"ngspice cpu seconds: ([0-9.]+)", result.stdout + result.stderr)
    assert len(found) == 1
    assert 0.0 < float(found[0]) < 300


def test_fails_outside_ngspice():
    result = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ngspice cpu seconds" not in result.stdout
