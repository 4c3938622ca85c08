"""DAC linearity: the latch's threshold at every code of the trim DAC, at the die's replica level.

The level is the one the array gives at the run's condition (die.replica_levels, the same die); th is off.
A first deck finds codes 0 and 63, a second bisects each code about the straight line between them.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import die  # noqa: E402
import latch  # noqa: E402
import spice  # noqa: E402

# seven rounds over 6 mV resolve 47 uV, under a twentieth of a step
SPAN = 6e-3
ROUNDS = 7


def linearity(levels):
    """Step, DNL and INL (in steps, end-point line) of the thresholds at codes 0..63 in order."""
    if len(levels) != latch.CODES:
        raise latch.MeasureFailed(f"{len(levels)} thresholds, not {latch.CODES}")
    step = (levels[-1] - levels[0]) / (latch.CODES - 1)
    if not step > 0:
        raise latch.MeasureFailed(f"the threshold does not rise with the code: step {step}")
    dnl = [(upper - lower) / step - 1 for lower, upper in zip(levels, levels[1:])]
    inl = [(level - (levels[0] + code * step)) / step for code, level in enumerate(levels)]
    return step, dnl, inl


def main():
    run = spice.conditions()
    here = (run["vdd"], run["temp"])
    level, = die.replica_levels([here])

    script = latch.Script(here[0])
    script.condition(*here)
    script.threshold("end_0", 0, level, span=0.2, rounds=10)
    script.threshold(f"end_{latch.CODES - 1}", latch.CODES - 1, level, span=0.2, rounds=10)
    found, trials, _ = latch.run("ends", here[0], level, script)
    bottom, top = (latch.threshold(trials.get(f"end_{code}", [])) for code in (0, latch.CODES - 1))

    script = latch.Script(here[0])
    script.condition(*here)
    for code in range(latch.CODES):
        script.threshold(f"code_{code}", code, level, centre=bottom + (top - bottom) * code / (latch.CODES - 1),
                         span=SPAN, rounds=ROUNDS)
    found, trials, _ = latch.run("codes", here[0], level, script)
    levels = [latch.threshold(trials.get(f"code_{code}", [])) for code in range(latch.CODES)]
    step, dnl, inl = linearity(levels)

    for code, value in enumerate(levels):
        print(f"threshold {code} {value * 1e3:.4f}")
    print(f"level_mv = {level * 1e3:.2f}")
    print(f"step_mv = {step * 1e3:.5f}")
    print(f"dnl_max = {max(dnl, key=abs):.4f}")
    print(f"inl_max = {max(inl, key=abs):.4f}")
    print(f"monotonic = {int(min(dnl) > -1)}")
    print(f"sig_cmp = {found.get('sig_cmp', float('nan')):.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, latch.MeasureFailed, die.DieFailed) as failure:
        print(f"dac: {failure}", file=sys.stderr)
        sys.exit(1)
