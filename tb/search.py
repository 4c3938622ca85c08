"""The trim search through the die's own test path, as the trim logic runs it.

The deck holds the whole of sawgrass_top, so a seed draws the die of the whole-circuit transient, and runs
it in test mode: every CH low, chr_en = test & clk formed by a kit and2 cell as the flow builds it, the
replica charging both buses through the test gates for the 50 ns evaluation, the gates opening as CHR
falls, and the latch firing through clk_dly. Each trial is one read cycle from a flushed start; the code
bits come through kit resistors, th is on throughout. The search keeps a bit when the latch answers 1
(the threshold lies below the buses' difference), as trim_fsm does.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import latch  # noqa: E402
import spice  # noqa: E402
from die import SAMPLE  # noqa: E402

PAIRS = 32
# the read starts 2 ns after the operating point: fl's initial condition holds the buses flushed till then
START = 2e-9
HIGH = 50e-9
EDGE = 150e-12
TRIAL = re.compile(r"^\s*path\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


class SearchFailed(ValueError):
    pass


def deck(supply, temp=None):
    """Whole die in test mode at (supply, temp); the run's own temperature when temp is None."""
    header = spice.head(["cmp_core", "puf_array", "sawgrass_top"], vdd=supply, temp=temp)
    lines = [header,
             "xtop clk " + " ".join("lo" for _ in range(PAIRS)) +
             " chr_en test t0 t1 t2 t3 t4 t5 resp vdd 0 sawgrass_top",
             f'.include "{spice.KIT_STDCELLS}"',
             f"vdd vdd 0 {supply}",
             "* clock through a kit resistor and a stdcell buffer, one read cycle from a flushed start",
             f"vclk sclk 0 pwl(0 0 {START:.4e} 0 {START + EDGE:.4e} {supply} {START + HIGH:.4e} {supply} "
             f"{START + HIGH + EDGE:.4e} 0)",
             "xrclk sclk clkr 0 rppd w=0.5u l=2u",
             "xbclk clk clkr vdd 0 sg13g2_buf_4",
             "* test mode: challenges low, test high, chr_en = test & clk",
             "xblo lo 0 vdd 0 sg13g2_buf_1",
             "xbtest test vdd vdd 0 sg13g2_buf_1",
             "xgchr chr_en test clk vdd 0 sg13g2_and2_1",
             "* resp loaded by the logic's input",
             "xbresp resp_d resp vdd 0 sg13g2_buf_1",
             "* fl held high for the operating point, as after a decision: the buses start flushed",
             f".ic v(xtop.fl)={supply}"]
    for bit in range(latch.BITS):
        lines += [f"vt{bit} t{bit}src 0 dc 0", f"xrt{bit} t{bit}src t{bit} 0 rppd w=0.5u l=2u"]
    return "\n".join(lines) + "\n"


def control(supply):
    """Six trials from the top bit; each prints its code, its answer and the buses at the sampling edge."""
    level = latch.DECIDED * supply
    fall = START + HIGH
    end = fall + latch.LEAD + latch.WINDOW
    lines = ["set noaskquit", "save v(xtop.outp) v(xtop.outn) v(xtop.v1) v(xtop.v2) v(clk) v(xtop.clkd)",
             f"let sig = {latch.signature('xtop.xcmp')} * 1000", "echo sig_cmp = $&sig"]
    # the latch answers from its operating point before the read: a stop counts after the falling edge
    lines += [f"stop when v(xtop.outp) > {level:.4f} when time > {fall + EDGE:.4e}",
              f"stop when v(xtop.outn) > {level:.4f} when time > {fall + EDGE:.4e}"]
    lines += [f"let kept{bit} = 0" for bit in range(latch.BITS)]
    for bit in range(latch.BITS - 1, -1, -1):
        for other in range(latch.BITS):
            value = f"{supply}" if other == bit else f"kept{other} * {supply}" if other > bit else "0"
            lines += [f"let level = {value}", f"alter vt{other} dc = $&level"]
        lines += [f"tran 0.1n {end:.4e} 0 0.3n",
                  "let last = length(time) - 1",
                  "let decision = v(xtop.outp)[last] - v(xtop.outn)[last]",
                  "let finish = time[last]",
                  f"meas tran fire when v(xtop.clkd)={supply / 2:.4g} fall=1 td={fall:.4e}",
                  f"meas tran edge when v(clk)={SAMPLE * supply:.4g} fall=1",
                  "meas tran bus1 find v(xtop.v1) at=edge", "meas tran bus2 find v(xtop.v2) at=edge",
                  "let middle = (bus1 + bus2) / 2", "let apart = bus1 - bus2",
                  f"echo path {bit} $&decision $&middle $&apart",
                  f"if finish - fire > {latch.WINDOW:.4e}", f"echo undecided {bit}", "end",
                  "if decision > 0", f"let kept{bit} = 1", "end",
                  "destroy all"]
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def parse(text):
    """(code, [(bit, decision, level, V1 - V2)]) of the six trials; a missing, repeated or open one fails."""
    if re.search(r"(?m)^\s*undecided\b", text):
        raise SearchFailed("a trial had not decided within the window")
    trials = {}
    for bit, decision, level, apart in TRIAL.findall(text):
        try:
            values = (float(decision), float(level), float(apart))
        except ValueError:
            raise SearchFailed(f"garbled trial of bit {bit}: {decision} {level} {apart}") from None
        if int(bit) in trials:
            raise SearchFailed(f"bit {bit} tried twice")
        if abs(values[0]) < latch.UNDECIDED:
            raise SearchFailed(f"bit {bit}: the outputs differ by {values[0]:.3f} V only")
        trials[int(bit)] = values
    if sorted(trials) != list(range(latch.BITS)):
        raise SearchFailed(f"{latch.BITS - len(trials)} of {latch.BITS} trials missing")
    order = list(range(latch.BITS - 1, -1, -1))
    code = latch.sar_code([trials[bit][0] > 0 for bit in order])
    return code, [(bit, *trials[bit]) for bit in order]


def result(found, text, name):
    signature, = spice.need(found, "sig_cmp", where=name)
    code, trials = parse(text)
    return code, trials, signature


def run_once(supply, temp=None, name="path"):
    """Code that the die's own test path gives at (supply, temp), its trials and the latch's signature.

    The enrolment, trim and chip benches read the same dies, the trim bench each at nine conditions in
    run folders of their own, and each needs the same search at 27 C and 1.2 V, so the deck runs once in
    a sign-off and the other runs read its log (spice.run_once)."""
    # the header's reltol 1e-4, the whole-circuit transient's: at 1e-3 fast die 1 sat on a code boundary
    # and took 25 where the transient takes 26 (docs/failures.md)
    found, text = spice.run_once(name, deck(supply, temp) + control(supply), title="trim search through the test path")
    return result(found, text, name)
