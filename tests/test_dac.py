import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tools"))
import dac  # noqa: E402
import dac_table  # noqa: E402
import latch  # noqa: E402


def ramp(step=1.25e-3, offset=-40e-3, bump=None):
    levels = [offset + step * code for code in range(64)]
    if bump:
        code, size = bump
        levels[code] += size
    return levels


def test_a_straight_ramp_has_no_error():
    step, dnl, inl = dac.linearity(ramp())
    assert step == pytest.approx(1.25e-3)
    assert max(map(abs, dnl)) < 1e-9 and max(map(abs, inl)) < 1e-9


def test_a_code_half_a_step_high():
    step, dnl, inl = dac.linearity(ramp(bump=(20, 0.625e-3)))
    assert dnl[19] == pytest.approx(0.5) and dnl[20] == pytest.approx(-0.5)
    assert inl[20] == pytest.approx(0.5)


def test_a_falling_or_short_sweep_fails():
    with pytest.raises(latch.MeasureFailed):
        dac.linearity(list(reversed(ramp())))
    with pytest.raises(latch.MeasureFailed):
        dac.linearity(ramp()[:63])


def log(levels, level=400.0):
    return "".join(f"threshold {code} {value * 1e3:.4f}\n" for code, value in enumerate(levels)) + f"level_mv = {level}\n"


def test_record_reads_a_run_and_finds_a_missing_code():
    levels = ramp(bump=(40, -1.6e-3))
    read, level = dac_table.read_run(log(levels))
    assert level == 400.0
    step, dnl, _ = dac_table.linearity(read)
    assert min(dnl) < -1
    with pytest.raises(ValueError):
        dac_table.read_run(log(levels).replace("threshold 7 ", "threshold 8 "))
    with pytest.raises(ValueError):
        dac_table.read_run(log(levels).replace("level_mv", "level"))
