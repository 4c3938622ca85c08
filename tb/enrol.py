"""Enrol bench: trim and enrol one die at 27 C and 1.2 V, then read it over the supply and temperature grid.

The trim is the search through the die's own test path (tb/search.py), the code the chip picks.
Pair differences come from the array deck, thresholds from cmp_core at each pair's own common mode, and
the noise is a seeded draw sized by tb/noise.py at each condition and the pairs' mean level there (latch
and buses, an estimate: see that file).
"""

import random
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import die  # noqa: E402
import latch  # noqa: E402
import noise  # noqa: E402
import search  # noqa: E402
import spice  # noqa: E402

GRID = die.GRID
ENROL = GRID.index((1.2, 27))
NOMINAL_STEP = 1.25e-3


def decide(difference, level, noise, draw):
    return difference + draw.gauss(0.0, noise) > level


def judge(reads, levels, noises, code, seed):
    """Mask, references and flips from the pair differences and thresholds of every condition.

    levels[c][k] is {code: threshold} for pair k at condition c. A code +- 7 outside 0..63 masks the die.
    """
    draw = random.Random(f"enrol-{seed}")
    if code - die.MARGIN < 0 or code + die.MARGIN > latch.CODES - 1:
        return [True] * die.PAIRS, [None] * die.PAIRS, [0] * die.PAIRS
    masked, reference = [], []
    for k, (dv, _) in enumerate(reads[ENROL]):
        high = decide(dv, levels[ENROL][k][code + die.MARGIN], noises[ENROL], draw)
        low = decide(dv, levels[ENROL][k][code - die.MARGIN], noises[ENROL], draw)
        masked.append(high != low)
        reference.append(high)
    flipped = [0] * die.PAIRS
    for condition in range(len(GRID)):
        for k, (dv, _) in enumerate(reads[condition]):
            answer = decide(dv, levels[condition][k][code], noises[condition], draw)
            if not masked[k] and answer != reference[k]:
                flipped[k] = 1
    return masked, reference, flipped


def main():
    seed = spice.conditions()["seed"]
    # the trim bench reads the same die's deck for its levels
    reads, replicas, signature_cell = die.read_array(GRID, name="array", once=True)
    replica = replicas[ENROL]

    # the code that the chip's own test path gives; the trim bench reads the same die's search
    code, _, signature_cmp = search.run_once(1.2, 27)

    # code +- 7 matters at enrolment alone; the other conditions read at the code
    codes = sorted({max(0, min(latch.CODES - 1, code + shift)) for shift in (-die.MARGIN, 0, die.MARGIN)})
    script = latch.Script(1.2)
    names, modes = {}, {}
    for condition, (vdd, temp) in enumerate(GRID):
        script.condition(vdd, temp)
        # the pairs' mean level alone: two levels doubled the bench's cost. Six rounds over 12 mV
        # resolve 0.19 mV as seven over 24 did: the thresholds of tt die 1 sat within 0.7 mV of
        # their centres at every condition, the far codes' within 3.4 mV in the chip bench's reference
        modes[condition] = [statistics.fmean(cm for _, cm in reads[condition])]
        names[condition] = die.thresholds(script, f"g{condition}", codes if condition == ENROL else [code], modes[condition],
                                          centre=lambda each: (each - code) * NOMINAL_STEP, span=0.012, rounds=6)
    found, trials, _ = latch.run("levels", 1.2, replica, script)
    if abs(spice.need(found, "sig_cmp", where="levels")[0] - signature_cmp) > 1e-9:
        raise search.SearchFailed("the search and the thresholds drew different latches")
    levels = {condition: [{each: die.threshold_at(trials, names[condition], each, modes[condition], cm)
                           for each in (codes if condition == ENROL else [code])}
                          for _, cm in reads[condition]] for condition in range(len(GRID))}
    noises = noise.estimate(GRID, [statistics.fmean(cm for _, cm in reads[index]) for index in range(len(GRID))],
                            code=code, calibrate=ENROL, signature=signature_cmp)

    masked, _, flipped = judge(reads, levels, noises, code, seed)
    differences = [dv for dv, _ in reads[ENROL]]
    print(f"code = {code}")
    print(f"flips = {sum(flipped)}")
    print(f"masked_pct = {100.0 * sum(masked) / die.PAIRS:.4f}")
    print(f"pair_sigma_mv = {statistics.pstdev(differences) * 1e3:.4f}")
    print(f"pair_mean_mv = {statistics.fmean(differences) * 1e3:.4f}")
    print(f"replica_mv = {replica * 1e3:.3f}")
    print(f"pair_cm_mv = {statistics.fmean(cm for _, cm in reads[ENROL]) * 1e3:.3f}")
    print(f"noise_max_uv = {max(noises) * 1e6:.2f}")
    print(f"sig_cmp = {signature_cmp:.6f}")
    print(f"sig_cell = {signature_cell:.6f}")
    print("mask " + "".join("1" if each else "0" for each in masked))
    print("flipped " + "".join(str(each) for each in flipped))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, latch.MeasureFailed, die.DieFailed, noise.NoiseFailed, search.SearchFailed) as failure:
        print(f"enrol: {failure}", file=sys.stderr)
        sys.exit(1)
