import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import die  # noqa: E402
import enrol  # noqa: E402


def reads_text(conditions, skip=None, garble=None):
    lines = []
    for index in range(conditions):
        for pair in range(die.PAIRS):
            if (index, pair) == skip:
                continue
            dv = "x1.5" if (index, pair) == garble else f"{(pair - 16) * 1e-3:.6e}"
            lines.append(f"read {index} {pair} {dv} {0.2 + index * 0.01:.6e}")
        lines.append(f"replica {index} {0.25 + index * 0.01:.6e}")
    return "\n".join(lines) + "\n"


def test_reads_known_values():
    reads, replicas = die.parse_reads(reads_text(2), [(1.2, 27), (1.08, -25)])
    assert reads[0][0] == pytest.approx((-16e-3, 0.2))
    assert reads[1][31] == pytest.approx((15e-3, 0.21))
    assert replicas == pytest.approx({0: 0.25, 1: 0.26})


def test_reads_missing_pair_fails():
    with pytest.raises(die.DieFailed, match="not read"):
        die.parse_reads(reads_text(2, skip=(1, 7)), [(1.2, 27), (1.08, -25)])


def test_reads_garbled_fails():
    text = reads_text(1, garble=(0, 3)).replace("read 0 3 x1.5", "read 0 3 1.5x")
    with pytest.raises(die.DieFailed):
        die.parse_reads(text, [(1.2, 27)])


def test_reads_missing_replica_fails():
    text = "\n".join(line for line in reads_text(1).split("\n") if not line.startswith("replica"))
    with pytest.raises(die.DieFailed, match="replica"):
        die.parse_reads(text, [(1.2, 27)])


def test_interpolate_line_and_ends():
    points = [(0.1, 1.0), (0.3, 3.0)]
    assert die.interpolate(points, 0.2) == pytest.approx(2.0)
    assert die.interpolate(list(reversed(points)), 0.25) == pytest.approx(2.5)
    assert die.interpolate(points, 0.0) == pytest.approx(1.0)
    assert die.interpolate(points, 0.5) == pytest.approx(3.0)
    with pytest.raises(die.DieFailed):
        die.interpolate([], 0.2)


def grid_levels(code, step, offset=0.0):
    """Threshold of each code at every condition and pair: rises with the code."""
    codes = {code - die.MARGIN, code, code + die.MARGIN}
    return {condition: [{each: offset + (each - code) * step for each in codes} for _ in range(die.PAIRS)]
            for condition in range(len(enrol.GRID))}


def test_judge_masks_pairs_inside_the_window():
    step, code = 1.25e-3, 32
    differences = [(-20e-3 + k * 1.3e-3, 0.2) for k in range(die.PAIRS)]
    reads = {condition: differences for condition in range(len(enrol.GRID))}
    masked, reference, flipped = enrol.judge(reads, grid_levels(code, step), [0.0] * len(enrol.GRID), code, seed=1)
    window = die.MARGIN * step
    assert masked == [abs(dv) < window for dv, _ in differences]
    assert [ref for ref, mask in zip(reference, masked) if not mask] == [dv > 0 for (dv, _), mask in zip(differences, masked) if not mask]
    assert sum(flipped) == 0


def test_judge_counts_a_flip_once_and_only_unmasked():
    step, code = 1.25e-3, 32
    base = [(20e-3 if k % 2 else -20e-3, 0.2) for k in range(die.PAIRS)]
    reads = {condition: list(base) for condition in range(len(enrol.GRID))}
    cold = enrol.GRID.index((1.08, -25))
    hot = enrol.GRID.index((1.32, 85))
    reads[cold][3] = (-20e-3, 0.2)
    reads[hot][3] = (-20e-3, 0.2)
    reads[hot][4] = (20e-3, 0.2)
    masked, _, flipped = enrol.judge(reads, grid_levels(code, step), [0.0] * len(enrol.GRID), code, seed=1)
    assert not any(masked)
    assert flipped[3] == 1 and flipped[4] == 1 and sum(flipped) == 2


def test_judge_threshold_sign_matters():
    step, code = 1.25e-3, 32
    reads = {condition: [(5e-3, 0.2)] * die.PAIRS for condition in range(len(enrol.GRID))}
    levels = grid_levels(code, step, offset=6e-3)
    _, reference, _ = enrol.judge(reads, levels, [0.0] * len(enrol.GRID), code, seed=1)
    assert not any(reference)
    levels = grid_levels(code, step, offset=-6e-3)
    masked, reference, _ = enrol.judge(reads, levels, [0.0] * len(enrol.GRID), code, seed=1)
    assert all(reference) and not any(masked)


def test_judge_code_at_a_rail_masks_the_die():
    code = 3
    reads = {condition: [(10e-3, 0.2)] * die.PAIRS for condition in range(len(enrol.GRID))}
    masked, _, flipped = enrol.judge(reads, {}, [0.0] * len(enrol.GRID), code, seed=1)
    assert all(masked) and sum(flipped) == 0


def test_judge_noise_is_seeded():
    step, code = 1.25e-3, 32
    reads = {condition: [(9e-3, 0.2)] * die.PAIRS for condition in range(len(enrol.GRID))}
    noises = [1e-3] * len(enrol.GRID)
    first = enrol.judge(reads, grid_levels(code, step), noises, code, seed=5)
    again = enrol.judge(reads, grid_levels(code, step), noises, code, seed=5)
    assert first == again
    assert random.Random("x").random() == random.Random("x").random()


def mode_text(conditions, skip=None):
    lines = [f"test {index} {1e-5 * (index + 1):.6e} {-2e-4 * (index + 1):.6e} {3e-4:.6e}"
             for index in range(conditions) if index != skip]
    return "\n".join(lines) + "\n"


def test_test_mode_levels_known_values(capsys):
    conditions = [(1.2, 27), (1.32, 85)]
    levels = die.parse_test(mode_text(2), conditions)
    assert levels[1] == pytest.approx((2e-5, -4e-4, 3e-4))
    die.print_test(levels, conditions)
    out = capsys.readouterr().out
    assert "test_dv_mv = 0.0200" in out and "v1_vrep_mv = -0.4000" in out and "v2_vrep_mv = 0.3000" in out


def test_test_mode_levels_missing_or_garbled_fail():
    with pytest.raises(die.DieFailed, match="missing"):
        die.parse_test(mode_text(3, skip=1), [(1.2, 27)] * 3)
    with pytest.raises(die.DieFailed, match="garbled"):
        die.parse_test("test 0 1e-5 x 2e-5\n", [(1.2, 27)])


def test_reads_unflushed_cycle_fails():
    text = reads_text(2) + "unflushed 1 15\n"
    with pytest.raises(die.DieFailed, match="no flush after cycle 15"):
        die.parse_reads(text, [(1.2, 27), (1.08, -25)])
