import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bench_cost  # noqa: E402


def make_run(root, bench, name, start, end):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    for file, when in (("command.log.cmd", start), ("command.log", end)):
        path = folder / file
        path.write_text("x")
        os.utime(path, (when, when))


def test_sums_each_bench_in_core_minutes(tmp_path):
    make_run(tmp_path, "trim", "tt_1", 1000, 1060)
    make_run(tmp_path, "trim", "tt_2", 2000, 2180)
    make_run(tmp_path, "chip", "tt_1", 0, 600)
    found = bench_cost.benches(tmp_path)
    assert found["trim"] == [60, 180]
    assert found["chip"] == [600]
    text = bench_cost.table([tmp_path])
    assert "| trim | 2 | 4.0 | 3.0 |" in text
    assert "| all | | | 14.0 | |" in text


def test_empty_run_folder_and_missing_spec_fail(tmp_path):
    (tmp_path / "spec" / "trim" / "tt_1").mkdir(parents=True)
    with pytest.raises(SystemExit):
        bench_cost.benches(tmp_path)
    with pytest.raises(SystemExit):
        bench_cost.benches(tmp_path / "nothing")


TIME_REPORT = """\tCommand being timed: "bash .ci/run"
\tUser time (seconds): 40000.50
\tSystem time (seconds): 800.10
\tPercent of CPU this job got: 690%
\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:38:20
"""


def test_whole_run_from_the_time_report():
    cpu, wall = bench_cost.whole_run(TIME_REPORT)
    assert cpu == pytest.approx(680.01, abs=0.01)
    assert wall == pytest.approx(98.33, abs=0.01)
    assert bench_cost.whole_run(TIME_REPORT.replace("1:38:20", "12:05.5"))[1] == pytest.approx(12.09, abs=0.01)


def test_time_report_without_a_line_fails():
    with pytest.raises(SystemExit):
        bench_cost.whole_run(TIME_REPORT.replace("System time", "Sys time"))
