"""Run times read from a sign-off folder's command files and logs."""

import os

import pytest

from benches import run_times


def tool_run(folder, name, start, end):
    command, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    command.parent.mkdir(parents=True, exist_ok=True)
    command.write_text("ngspice -b run.sp")
    log.write_text("done")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_starts_and_lengths_of_known_runs(tmp_path):
    tool_run(tmp_path, "spec/calibration/tt/command", 1000.0, 1300.0)
    tool_run(tmp_path, "spec/whole/ff_cold/command", 1780.0, 3280.0)
    found = {name: (start, seconds) for name, start, seconds in run_times.runs(tmp_path)}
    assert found == {"spec/calibration/tt/command": (0.0, 300.0), "spec/whole/ff_cold/command": (780.0, 1500.0)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_puts_the_longest_first_and_spans_every_run(tmp_path, order):
    runs = [("spec/rn_ac/tt/run", 0.0, 60.0), ("spec/whole/ff_cold/command", 780.0, 1500.0)]
    text = run_times.table([runs[index] for index in order]).split("\n")
    assert text[1].startswith("spec/whole/ff_cold/command")
    assert text[1].split()[-2:] == ["13.0", "25.0"]
    assert text[-1] == "2 runs over 38.0 minutes"


def test_command_without_its_log_fails(tmp_path):
    tool_run(tmp_path, "spec/quiet/tt/run", 0.0, 10.0)
    (tmp_path / "spec/quiet/tt/run.log").unlink()
    with pytest.raises(FileNotFoundError, match="no run.log"):
        run_times.runs(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path, capsys):
    with pytest.raises(FileNotFoundError, match="holds no run"):
        run_times.runs(tmp_path)
    assert run_times.main([str(tmp_path / "absent")]) == 1
    assert "not a folder" in capsys.readouterr().err
