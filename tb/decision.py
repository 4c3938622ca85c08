"""Decision bench: how long cmp_core takes to decide 2 mV from its threshold, at the array's level.

On the die of the run's seed, the replica level that the array gives at the run's supply and temperature
(die.replica_levels, the same die), the threshold at the mid code (32, th off) by bisection at that level,
then one decision OFFSET above it and one below. Each is timed from clkd's fall through half the supply
to the first output crossing half the supply, so the figure holds whatever drives clkd. decide_ns is the
larger. A decision whose output has not passed latch.DECIDED of the supply within WINDOW of clkd's fall
fails the run, as one on the wrong side of the threshold does.
"""

import re
import sys

import die
import latch
import spice

CODE = latch.CODES // 2
OFFSET = 2e-3
# a measuring window, not the operating one (latch.WINDOW): the bisection's last trials sit a few uV
# from the threshold, and a slow core must still give a figure for the row to judge
WINDOW = 200e-9
# 12 rounds over 64 mV resolve 16 uV, under a hundredth of OFFSET
SPAN = 0.064
ROUNDS = 12
TIMED = re.compile(r"^\s*timed\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


class Script(latch.Script):
    def timed(self, name, vcm, difference):
        """A decision at the vector difference, with the time from clkd's fall to the first output at half
        the supply (tout, 1 s if neither got there); prints timed NAME difference decision tout tclkd."""
        half = self.supply / 2
        self.inputs(vcm, difference)
        self.transient()
        self.lines += ["let tout = 1"]
        for output in ("outp", "outn"):
            self.lines += [f"if vecmax(v({output})) > {half:.4f}",
                           f"meas tran t{output} when v({output})={half:.4f} rise=1 from=$&tclkd",
                           f"if t{output} - tclkd < tout", f"let tout = t{output} - tclkd", "end", "end"]
        self.lines += [f"echo timed {name} $&{difference} $&decision $&tout $&tclkd",
                       "destroy all"]


def main():
    run = spice.conditions()
    here = (run["vdd"], run["temp"])
    level, = die.replica_levels([here])

    script = Script(here[0], window=WINDOW)
    script.condition(*here)
    script.threshold("mid", CODE, level, span=SPAN, rounds=ROUNDS)
    # low and high are the bisection's last bracket
    script.lines += ["let thr = (low + high) / 2", f"let above = thr + {OFFSET}", f"let below = thr - {OFFSET}"]
    script.timed("above", level, "above")
    script.timed("below", level, "below")

    found, text = latch.run_text("decision", here[0], level, script)
    trials, _ = latch.parse(text)
    threshold = latch.threshold(trials.get("mid", []))
    signature, = spice.need(found, "sig_cmp", where="decision")
    times = {}
    for name, difference, decision, tout, tclkd in TIMED.findall(text):
        difference, decision, tout = float(difference), float(decision), float(tout)
        if abs(decision) < latch.UNDECIDED:
            raise latch.MeasureFailed(f"{name}: no decision within {WINDOW * 1e9:g} ns of clkd's fall ({decision} V)")
        if (decision > 0) != (name == "above"):
            raise latch.MeasureFailed(f"{name}: decided {'high' if decision > 0 else 'low'} at {difference * 1e3:.4f} mV, "
                                      f"threshold {threshold * 1e3:.4f} mV")
        if tout >= WINDOW:
            raise latch.MeasureFailed(f"{name}: no output crossed half the supply after clkd fell")
        times[name] = tout
        print(f"{name}: {difference * 1e3:.4f} mV, clkd falls at {float(tclkd) * 1e9:.3f} ns, output at half the supply "
              f"{tout * 1e9:.3f} ns later")
    if sorted(times) != ["above", "below"]:
        raise latch.MeasureFailed(f"timed decisions missing: {sorted(times)}")
    print(f"decide_ns = {max(times.values()) * 1e9:.3f}")
    print(f"decide_above_ns = {times['above'] * 1e9:.3f}")
    print(f"decide_below_ns = {times['below'] * 1e9:.3f}")
    print(f"thr_mv = {threshold * 1e3:.4f}")
    print(f"level_mv = {level * 1e3:.2f}")
    print(f"sig_cmp = {signature:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, latch.MeasureFailed, die.DieFailed) as failure:
        print(f"decision: {failure}", file=sys.stderr)
        sys.exit(1)
