import os

import pytest

from tools.run_times import bench_times, main, run_seconds


def make_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_sums_runs_and_picks_the_longest_in_both_orders(tmp_path):
    make_run(tmp_path / "converter_ramp" / "a", 600)
    make_run(tmp_path / "converter_ramp" / "b", 1200)
    make_run(tmp_path / "bias_startup" / "a", 30)
    make_run(tmp_path / "bias_startup" / "b", 10)
    table = bench_times(tmp_path)
    assert table["converter_ramp"] == (2, 1800, 1200)
    assert table["bias_startup"] == (2, 40, 30)


def test_run_without_log_is_left_out(tmp_path):
    make_run(tmp_path / "opamp_loop" / "a", 45)
    (tmp_path / "opamp_loop" / "a" / "run.log").unlink()
    assert run_seconds(tmp_path / "opamp_loop" / "a") is None
    assert bench_times(tmp_path) == {}


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times(tmp_path / "spec")


def test_table_gives_wall_minutes(tmp_path, capsys):
    make_run(tmp_path / "converter_ramp" / "a", 600)
    make_run(tmp_path / "converter_ramp" / "b", 1200)
    main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Bench | Runs | Wall minutes, summed | Longest run, minutes |"
    assert "CPU" not in lines[0]
    assert lines[2] == "| converter_ramp | 2 | 30.0 | 20.0 |"
