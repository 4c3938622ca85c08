import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_enrol_record  # noqa: E402

FIGURES = {"dies": 2, "flips_total": 1, "dies_with_flips": 1, "flips_max": 1, "masked_mean_pct": 18.75,
           "masked_max_pct": 21.88, "dies_over_25pct": 0, "dies_masked_whole": 0, "code_min": 29, "code_max": 31}


def log(dies=2, drop=None):
    lines = ["model parameters at 1.2 V, 27 C: step_mv 1.3"]
    for die in range(dies):
        flipped = "0" * 31 + ("1" if die == 1 else "0")
        lines.append(f"die {die} code {29 + 2 * die} masked {5 + 2 * die} flips {1 if die == 1 else 0} mask {'0' * 32} flipped {flipped}")
    lines += [f"{name} = {value}" for name, value in FIGURES.items() if name != drop]
    return "\n".join(lines) + "\n"


def test_known_corner():
    figures, parameters, dies = model_enrol_record.read_corner(log())
    assert figures["flips_total"] == "1"
    assert parameters == ["1.2 V, 27 C: step_mv 1.3"]
    assert dies[1][:4] == (1, 31, 7, 1)
    assert dies[1][4].endswith("1")


def test_missing_figure_or_die_fails():
    with pytest.raises(model_enrol_record.RecordFailed):
        model_enrol_record.read_corner(log(drop="masked_mean_pct"))
    with pytest.raises(model_enrol_record.RecordFailed):
        model_enrol_record.read_corner(log(dies=1))


def test_failed_corner_is_recorded_and_fails(tmp_path, capsys):
    for corner in ("tt", "slow"):
        folder = tmp_path / corner / "spec" / "hd" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log() if corner == "tt" else "model_enrol: ngspice failed\n")
    with pytest.raises(SystemExit) as stop:
        model_enrol_record.main([str(tmp_path)])
    assert "slow" in str(stop.value) and "fast" in str(stop.value)
    out = capsys.readouterr().out
    assert "## slow: failed" in out and "## fast: failed" in out and "| tt | 2 | 1 |" in out
