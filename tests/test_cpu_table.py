import cpu_table


def log(path, *seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("Total analysis time (seconds) = 1\n"
                    + "".join(f"ngspice cpu seconds: {value}\n" for value in seconds))


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    log(folder / "run.log", seconds)


def rows(text):
    return text.split("   * - ")[1:]


def test_corners_samples_and_model_decks(tmp_path, capsys):
    spec = tmp_path / "spec"
    deck_run(spec / "notch" / "typical", 90)
    deck_run(spec / "notch" / "typical_sample_1", 110)
    deck_run(spec / "notch" / "fast_hot", 40)
    model = spec / "model" / "slow_cold"
    model.mkdir(parents=True)
    # a process prints its CPU time after each analysis, so its last line counts
    for deck, values in (("loop", (3,)), ("steer90", (40, 70))):
        (model / f"{deck}.sp").write_text("deck\n")
        log(model / f"{deck}.log", *values)
    (spec / "sequencer" / "typical").mkdir(parents=True)
    assert cpu_table.main(["cpu_table.py", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    table = {row.split("\n")[0]: [cell.strip("- ") for cell in row.split("\n")[1:] if cell.strip()] for row in rows(text)}
    assert table["notch"] == ["2", "200", "0", "", "1", "40", "240"]
    assert table["model"] == ["0", "", "1", "73", "0", "", "73"]
    assert table["sequencer"][-1].startswith("not an ngspice deck")
    assert table["all benches"] == ["2", "200", "1", "73", "1", "40", "313"]


def test_log_without_cpu_time_fails(tmp_path):
    run = tmp_path / "spec" / "model" / "typical"
    run.mkdir(parents=True)
    (run / "loop.sp").write_text("deck\n")
    (run / "loop.log").write_text("Total analysis time (seconds) = 12\n")
    assert cpu_table.main(["cpu_table.py", str(tmp_path)]) == 1


def test_unknown_corner_fails(tmp_path):
    deck_run(tmp_path / "spec" / "notch" / "nocorner", 5)
    assert cpu_table.main(["cpu_table.py", str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert cpu_table.main(["cpu_table.py", str(tmp_path / "none")]) == 1
