import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import drift_table  # noqa: E402


def log(folder, drop=None, worst=7):
    lines = []
    for k in range(32):
        late = 10.0 + (1.5 if k == worst else 0.5)
        lines += [f"dv50_{k} = 10.0", f"dv1u_{k} = {late}"]
        if drop != k:
            lines += [f"chfl_ns_{k} = {-1.1 + k * 0.001}", f"busmin_mv_{k} = {-124.0 - k * 0.1}"]
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_table_known_values(tmp_path, capsys):
    log(tmp_path / "slow_sample_1", worst=7)
    log(tmp_path / "slow_sample_2", worst=30)
    drift_table.main(str(tmp_path / "*" / "run.log"))
    text = capsys.readouterr().out
    assert "| slow_sample_1 | 32 | 10.00 | 0.00 | 1.50 | 7 | -1.100 to -1.069 | -127.1 |" in text
    assert "| slow_sample_2 | 32 | 10.00 | 0.00 | 1.50 | 30 |" in text
    assert "No time constants are fitted" in text


def test_table_missing_start_fails(tmp_path):
    log(tmp_path / "slow_sample_1", drop=5)
    with pytest.raises(SystemExit):
        drift_table.main(str(tmp_path / "*" / "run.log"))
