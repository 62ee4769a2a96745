import pathlib
import shutil

import pytest

import merge_fingers

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "merge"


def merged(tmp_path, monkeypatch, extracted_text=None):
    for name in ("leaf.spice", "schematic.spice", "extracted.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    if extracted_text is not None:
        (tmp_path / "extracted.spice").write_text(extracted_text)
    monkeypatch.chdir(tmp_path)
    status = merge_fingers.main(["merge_fingers.py", "extracted.spice", "schematic.spice", "pair", "out.spice"])
    if status:
        return status, {}
    devices = {}
    for line in (tmp_path / "out.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv" in line:
            devices[words[0]] = (words[1:5], merge_fingers.parameters(words[6:]))
    return status, devices


def test_fingers_merge_with_the_schematic_orientation(tmp_path, monkeypatch):
    status, devices = merged(tmp_path, monkeypatch)
    assert status == 0
    nets, values = devices["Xxleft_xm1"]
    assert nets == ["y", "a", "tail", "tail"]
    assert merge_fingers.number(values["w"]) == pytest.approx(4e-6)
    assert values["ng"] == "2"
    # one finger has drain and source the other way round, so each side takes 0.3p + 0.5p
    assert merge_fingers.number(values["ad"]) == pytest.approx(0.8e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(0.8e-12)
    nets, values = devices["Xxright_xm1"]
    assert merge_fingers.number(values["ad"]) == pytest.approx(0.6e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(1.0e-12)


def test_separate_instances_stay_separate(tmp_path, monkeypatch):
    status, devices = merged(tmp_path, monkeypatch)
    for side in ("left", "right"):
        for name in ("xm2a", "xm2b"):
            assert merge_fingers.number(devices[f"Xx{side}_{name}"][1]["w"]) == pytest.approx(2e-6)
    assert len(devices) == 6


def test_dummies_go_and_passives_stay(tmp_path, monkeypatch):
    merged(tmp_path, monkeypatch)
    text = (tmp_path / "out.spice").read_text()
    assert "tail tail tail tail" not in text
    assert "X9 y a vss rppd" in text and "C0 y z 1.5e-15" in text and "C1 a vss 2f" in text


def test_width_that_differs_fails(tmp_path, monkeypatch):
    text = (CASES / "extracted.spice").read_text().replace(
        "X5 z b tail tail sg13_lv_pmos ad=0.3p pd=2.6u as=0.5p ps=3.4u w=2u", "X5 z b tail tail sg13_lv_pmos ad=0.3p pd=2.6u as=0.5p ps=3.4u w=1u")
    assert merged(tmp_path, monkeypatch, text)[0] == 1


def test_finger_with_no_schematic_device_fails(tmp_path, monkeypatch):
    text = (CASES / "extracted.spice").read_text().replace("X6 z b vss vss", "X6 z a vss vss")
    assert merged(tmp_path, monkeypatch, text)[0] == 1


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    text = (CASES / "extracted.spice").read_text().replace("w=2u l=0.13u", "w=two l=0.13u", 1)
    assert merged(tmp_path, monkeypatch, text)[0] == 1
    (tmp_path / "extracted.spice").unlink()
    monkeypatch.chdir(tmp_path)
    assert merge_fingers.main(["merge_fingers.py", "extracted.spice", "schematic.spice", "pair", "out.spice"]) == 1


def test_small_coupling_goes_to_ground_at_both_ends(tmp_path, monkeypatch):
    text = (CASES / "extracted.spice").read_text().replace("C0 y z 1.5e-15", "C0 y z 0.4e-15\nC2 y z 3f")
    assert merged(tmp_path, monkeypatch, text)[0] == 0
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert "C0a y vss 0.4e-15" in lines and "C0b z vss 0.4e-15" in lines
    assert "C2 y z 3f" in lines and "C1 a vss 2f" in lines
    assert not any(line.startswith("C0 ") for line in lines)
