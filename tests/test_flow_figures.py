import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

# benches/figures.py already holds the module name figures
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)


def test_worst_setup_at_slow_and_hold_at_fast():
    result = flow_figures.figures(CASES / "slacks_slow_setup.txt", CASES / "route.json")
    assert result["setup_slack_ns"] == pytest.approx(1.25)
    assert result["hold_slack_ns"] == pytest.approx(0.14)


def test_worst_setup_at_fast_and_hold_at_slow():
    result = flow_figures.figures(CASES / "slacks_fast_setup.txt", CASES / "route.json")
    assert result["setup_slack_ns"] == pytest.approx(0.8)
    assert result["hold_slack_ns"] == pytest.approx(-0.06)


def test_route_count_is_the_last_pass():
    assert flow_figures.route_violations(CASES / "route.json") == 3


def test_three_lines_printed(capsys):
    status = flow_figures.main([str(CASES / "slacks_fast_setup.txt"), str(CASES / "route.json")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.8000",
        "hold_slack_ns = -0.0600",
        "route_violations = 3",
    ]


@pytest.mark.parametrize("slacks, route", [
    ("missing.txt", "route.json"),
    ("slacks_slow_setup.txt", "missing.json"),
    ("slacks_unit.txt", "route.json"),
    ("slacks_no_fast_hold.txt", "route.json"),
    ("slacks_slow_setup.txt", "route_no_count.json"),
])
def test_bad_input_fails_and_prints_no_figure(capsys, slacks, route):
    status = flow_figures.main([str(CASES / slacks), str(CASES / route)])
    captured = capsys.readouterr()
    assert status != 0
    assert captured.out == ""
    assert "flow figures:" in captured.err


def test_empty_and_repeated_slacks_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(flow_figures.FigureError):
        flow_figures.worst_slacks(empty)
    repeated = tmp_path / "repeated.txt"
    repeated.write_text((CASES / "slacks_slow_setup.txt").read_text() + "setup slow 9.0000\n")
    with pytest.raises(flow_figures.FigureError, match="twice"):
        flow_figures.worst_slacks(repeated)


@pytest.mark.parametrize("text", ["{\"detailedroute__route__drc_errors\": \"0\"}",
                                  "{\"detailedroute__route__drc_errors\": -1}",
                                  "{\"detailedroute__route__drc_errors\": 0"])
def test_garbled_route_count_fails(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(path)
