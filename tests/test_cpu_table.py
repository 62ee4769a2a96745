import cpu_table


def log(path, *seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"Total analysis time (seconds) = {value}\n" for value in seconds))


def test_deck_and_model_benches(tmp_path, capsys):
    spec = tmp_path / "spec"
    for sample, value in (("typical", 90), ("typical_sample_1", 110)):
        (spec / "notch" / sample).mkdir(parents=True)
        (spec / "notch" / sample / "run.sp").write_text("deck\n")
        log(spec / "notch" / sample / "run.log", value)
    (spec / "notch" / "slow_cold").mkdir()
    model = spec / "model" / "typical"
    model.mkdir(parents=True)
    for deck, values in (("loop", (3,)), ("steer90", (40, 30))):
        (model / f"{deck}.sp").write_text("deck\n")
        log(model / f"{deck}.log", *values)
    (spec / "sequencer" / "typical").mkdir(parents=True)
    assert cpu_table.main(["cpu_table.py", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "   * - model\n     - 1\n     - 73\n     - 73\n" in text
    assert "   * - notch\n     - 2\n     - 100\n     - 200\n" in text
    assert "   * - sequencer\n     - 1\n     - not an ngspice deck" in text


def test_log_without_time_fails(tmp_path):
    run = tmp_path / "spec" / "model" / "typical"
    run.mkdir(parents=True)
    (run / "loop.sp").write_text("deck\n")
    (run / "loop.log").write_text("no time here\n")
    assert cpu_table.main(["cpu_table.py", str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert cpu_table.main(["cpu_table.py", str(tmp_path / "none")]) == 1
