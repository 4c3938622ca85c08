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
