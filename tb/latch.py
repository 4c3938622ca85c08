"""Latch threshold and trim search on cmp_core, for the trim, enrol and chip benches.

The threshold is the V1 - V2 at which the decision flips. Each decision is one short transient from the
reset state (clock high, then one falling edge); a bisection in ngspice's own control language finds
the flip, so one process measures many codes, common modes and conditions on one mismatch draw.
Each transient stops once either output passes DECIDED of the supply (a settled, regenerated answer),
so a decision costs its own settling time, not the whole window; one whose output has not passed that
level within WINDOW of clkd's fall fails the run.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BITS = 6
CODES = 2 ** BITS
SPAN = 0.12
ROUNDS = 13
# the decision window, from clkd's fall (half the supply) to an output passing DECIDED: the 50 ns low
# phase less clk_dly's delay (clkd falls once the lines have, up to 6.1 ns after the clock pin with the
# logic 1 ns late in the line-fire deck, 7 ns allowed), FL's own rise after the decision (0.48 to
# 0.96 ns, 1 ns allowed) and the flush (the flush row's 5 ns), so FL has risen and the buses are
# flushed before the next rising edge. A trial a few uV from the threshold regenerates for 20 ns or
# more; one still open at the window's end would be open in operation too
WINDOW = 37e-9
# clkd falls before LEAD in every bench (clk falls at 0.45 ns, clk_dly takes under 7 ns); each
# transient runs to LEAD + WINDOW, and a clkd that falls later than LEAD fails the decision
LEAD = 10e-9
STEP = "60p"
# 300 ps gave every decision of the 20 and 60 ps runs (docs/failures.md, "A 60 ps decision step, then
# 300 ps"); two decks of about 250 in a sign-off run stopped at it with 'timestep too small' on the
# latch's dp node as it fired, so a deck that stops so is run again at 60 ps
LONGEST = "300p"
FALLBACK = "60p"
# ngspice starts each decision's operating point from the last decision's end, so a deck can fail an
# operating point that converges from a fresh start (slow die 7 at -25 C and 1.32 V, 1.25 mV from its
# threshold after a decided trial); such a deck is run once more with gmin at GMIN
OP_FAILED = re.compile(r"operating point could not be simulated|transient op failed", re.I)
GMIN = "1e-11"
# a run stops once one output passes 0.8 of the supply; the answer counts only when the
# outputs then differ by more than UNDECIDED (0.86 V or more at 1.08 V when settled)
DECIDED = 0.8
UNDECIDED = 0.5
LINE = re.compile(r"^\s*(trial|sar)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


class MeasureFailed(ValueError):
    pass


def signature(instance="xcore"):
    """Drawn threshold shift of cmp_core's input device on inp, the die signature of the latch.

    In the schematic that device is xlatch.xm1; an extracted cmp_core is flat, with its devices
    numbered by the extraction, so the device is found by its gate on inp."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() if os.environ.get("SIGNOFF_NETLIST") else ""
    body = re.search(r"(?ims)^\s*\.subckt\s+cmp_core\b(.*?)^\s*\.ends", netlist)
    # the schematic (signoff's --schematic) holds cmp_core as its two blocks
    if not body or re.search(r"(?im)^\s*xlatch\s.*\bsa_latch\s*$", body.group(1)):
        return f"@n.{instance}.xlatch.xm1.nsg13_lv_pmos[delvto]"
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[2] == "inp" and words[5] == "sg13_lv_pmos":
            return f"@n.{instance}.{words[0].lower()}.nsg13_lv_pmos[delvto]"
    raise MeasureFailed("the extracted cmp_core has no sg13_lv_pmos with its gate on inp")


def threshold(trials):
    """Flip point from (difference, decision) pairs: midway between the highest low and lowest high."""
    if not trials:
        raise MeasureFailed("no decisions")
    low = [difference for difference, decision in trials if not decision]
    high = [difference for difference, decision in trials if decision]
    if not low or not high:
        raise MeasureFailed("the decision never flipped inside the span")
    if max(low) >= min(high):
        raise MeasureFailed(f"decisions are not monotonic: low at {max(low)}, high at {min(high)}")
    return (max(low) + min(high)) / 2


def sar_code(decisions):
    """Code kept by a search from the top bit: a high decision (threshold below zero) keeps the bit."""
    if len(decisions) != BITS:
        raise MeasureFailed(f"{len(decisions)} search decisions, not {BITS}")
    code = 0
    for bit, decision in zip(range(BITS - 1, -1, -1), decisions):
        if decision:
            code |= 1 << bit
    return code


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureFailed("nothing to compare")
    return max(values, key=abs)


def spread(values):
    """Largest relative departure of any value from the middle of the range, (max - min) / (max + min)."""
    if not values:
        raise MeasureFailed("nothing to compare")
    top, bottom = max(values), min(values)
    if top <= 0 or bottom <= 0:
        raise MeasureFailed(f"steps must be positive: {bottom} to {top}")
    return (top - bottom) / (top + bottom)


def parse(text):
    """Decisions by measurement name from the ngspice log: {name: [(difference, decision)]} and search bits."""
    trials, searches = {}, {}
    for kind, name, first, second in LINE.findall(text):
        try:
            first, second = float(first), float(second)
        except ValueError:
            raise MeasureFailed(f"garbled line: {kind} {name} {first} {second}") from None
        if abs(second) < UNDECIDED:
            raise MeasureFailed(f"{kind} {name}: the latch had not decided within the window from clkd's fall ({second} V)")
        if kind == "trial":
            trials.setdefault(name, []).append((first, second > 0))
        else:
            searches.setdefault(name, []).append(second > 0)
    return trials, searches


def bench(supply, vcm, bus_kohm=40):
    """cmp_core first (its mismatch draws match sawgrass_top's), then the bench around it."""
    blocks = ["cmp_core", "sr_latch", "clk_dly"]
    length = bus_kohm / 40 * 80
    lines = [spice.head(blocks),
             "xcore inp inn clkd t0 t1 t2 t3 t4 t5 th outp outn vdd vss cmp_core",
             "xsr outp outn resp respb vdd vss sr_latch",
             "vvss vss 0 0",
             f"vsup vdd 0 dc {supply}",
             "* bus: cell output impedance, the array's side of the bus, and a gate that opens at the",
             "* falling clock as ch does, so the latch decides on floating buses. With the latch in reset",
             "* the array's bus is 30.7 fF at 0.4 V (cells off, 1 uA for 2 ns, tt); this input is 30.4 fF",
             f"vinp srcp 0 dc {vcm}",
             f"vinn srcn 0 dc {vcm}",
             f"xrp srcp bp vss rppd w=0.5u l={length:.1f}u",
             f"xrn srcn bn vss rppd w=0.5u l={length:.1f}u",
             "xgpn bp clk inp vss sg13_lv_nmos w=0.3u l=0.13u",
             "xgpp bp clkb inp vdd sg13_lv_pmos w=0.3u l=0.13u",
             "xgnn bn clk inn vss sg13_lv_nmos w=0.3u l=0.13u",
             "xgnp bn clkb inn vdd sg13_lv_pmos w=0.3u l=0.13u",
             "xcp inp vss cap_cmim w=3.35u l=3.35u",
             "xcn inn vss cap_cmim w=3.35u l=3.35u",
             "* clock through two inverters",
             "vclk clkin 0 pwl(0 1.08 0.3n 1.08 0.45n 0)",
             "xrc clkin clka vss rppd w=0.5u l=2u",
             "xpc1 clkb clka vdd vdd sg13_lv_pmos w=1u l=0.13u",
             "xnc1 clkb clka vss vss sg13_lv_nmos w=0.5u l=0.13u",
             "xpc2 clk clkb vdd vdd sg13_lv_pmos w=2u l=0.13u",
             "xnc2 clk clkb vss vss sg13_lv_nmos w=1u l=0.13u"]
    for name in [f"t{bit}" for bit in range(BITS)] + ["th"]:
        lines += [f"v{name} {name}src 0 dc 0", f"xr{name} {name}src {name} vss rppd w=0.5u l=2u"]
    # the latch's clock through clk_dly, as in sawgrass_top: it fires once the lines it watches have
    # fallen; the bus gates above, on clk, stand for the selected ch, the other lines are low. Last, so
    # the bench's own gates, resistors and capacitors keep their draws whatever clk_dly holds
    # fl low: this latch resets at clk's rise, where the circuit's resets once FL holds the buses, so it
    # decides from a start that the circuit never gives (signoff/pending, bench_start)
    lines.append("xdly clk clkd clk " + " ".join(["vss"] * 31) + " vss vdd vss vdd vss clk_dly")
    return "\n".join(lines) + "\n"


class Script:
    """The control section: conditions, searches and bisections, in order."""

    def __init__(self, supply, window=WINDOW):
        self.supply = supply
        self.window = window
        self.lines = ["set noaskquit"] + self.stops(supply) + [f"let sig = {signature()} * 1000",
                                                              "echo sig_cmp = $&sig"]

    @staticmethod
    def stops(supply):
        """Saved outputs and clock, and the breakpoints that end a transient once the latch has decided."""
        level = DECIDED * supply
        return ["save v(outp) v(outn) v(clkd)", f"stop when v(outp) > {level:.4f}", f"stop when v(outn) > {level:.4f}"]

    def condition(self, supply, temp):
        if supply != self.supply:
            self.lines += ["delete all"] + self.stops(supply)
        self.supply = supply
        self.lines += [f"option temp={temp}", f"alter vsup dc = {supply}"]

    def code(self, code, th=False):
        """code None is the one the last search kept."""
        for bit in range(BITS):
            if code is None:
                self.lines += [f"let level = kept{bit} * {self.supply}", f"alter vt{bit} dc = $&level"]
            else:
                self.lines.append(f"alter vt{bit} dc = {self.supply if code >> bit & 1 else 0}")
        self.lines.append(f"alter vth dc = {self.supply if th else 0}")

    def inputs(self, vcm, difference):
        """difference is a vector name of the control language."""
        self.lines += [f"let vp = {vcm} + {difference} / 2", f"let vn = {vcm} - {difference} / 2",
                       "alter vinp dc = $&vp", "alter vinn dc = $&vn"]

    def transient(self):
        """One decision's transient; afterwards tclkd is clkd's fall and decision the outputs' difference at
        the end, set to 0 (undecided) unless an output passed DECIDED within the window from clkd's fall."""
        self.lines += [f"tran {STEP} {LEAD + self.window:.4e} 0 {LONGEST}", "let last = length(time) - 1",
                       f"meas tran tclkd when v(clkd)={self.supply / 2:.4f} fall=1",
                       "let decision = v(outp)[last] - v(outn)[last]",
                       f"if v(outp)[last] < {DECIDED * self.supply:.4f} and v(outn)[last] < {DECIDED * self.supply:.4f}",
                       "let decision = 0", "end",
                       f"if time[last] - tclkd > {self.window:.4e} or tclkd > {LEAD:.4e}", "let decision = 0", "end"]

    def decide(self):
        self.transient()
        self.lines += ["set verdict = $&decision", "destroy all", "let decision = $verdict"]

    def threshold(self, name, code, vcm, th=False, centre=0.0, span=SPAN, rounds=ROUNDS):
        self.code(code, th)
        self.lines += [f"let low = {centre - span / 2}", f"let high = {centre + span / 2}", "let round = 0",
                       f"while round < {rounds}", "let middle = (low + high) / 2"]
        self.inputs(vcm, "middle")
        self.decide()
        self.lines += [f"echo trial {name} $&middle $&decision",
                       "if decision > 0", "let high = middle", "else", "let low = middle", "end",
                       "let round = round + 1", "end"]

    def search(self, name, vcm):
        """6-bit search from the top bit with th on, inputs shorted at vcm, as the trim logic runs it."""
        self.inputs(vcm, "0")
        self.lines.append(f"alter vth dc = {self.supply}")
        self.lines += [f"let kept{bit} = 0" for bit in range(BITS)]
        for bit in range(BITS - 1, -1, -1):
            for other in range(BITS):
                value = f"{self.supply}" if other == bit else f"kept{other} * {self.supply}" if other > bit else "0"
                self.lines += [f"let level = {value}", f"alter vt{other} dc = $&level"]
            self.decide()
            self.lines += [f"echo sar {name} {bit} $&decision", "if decision > 0", f"let kept{bit} = 1", "end"]

    def text(self):
        return ".control\n" + "\n".join(self.lines) + "\n.endc\n"


def run(name, supply, vcm, script):
    """One deck of decisions: (values, trials, searches)."""
    found, text = run_text(name, supply, vcm, script)
    trials, searches = parse(text)
    return found, trials, searches


def run_text(name, supply, vcm, script):
    """One deck of decisions: (values, log text). A deck whose operating point fails is run once more with
    gmin at GMIN; one that stops with 'timestep too small' otherwise, at FALLBACK, the step whose decisions
    the 300 ps ones reproduced. A second failure fails the run."""
    body = bench(supply, vcm) + script.text()
    try:
        found, text = spice.run(name, body)
    except spice.SimulationFailed as failure:
        where = os.environ.get("SIGNOFF_DIR")
        log = Path(where, f"{name}.log") if where else None
        said = str(failure) + "\n" + (log.read_text(errors="replace") if log and log.exists() else "")
        if OP_FAILED.search(said):
            print(f"{name}: an operating point failed; run again with gmin at {GMIN}")
            found, text = spice.run(name + "_gmin", body.replace(".control\n", f".option gmin={GMIN}\n.control\n", 1))
        elif "timestep too small" in said.lower():
            print(f"{name}: 'timestep too small' at a {LONGEST} step; run again at {FALLBACK}")
            found, text = spice.run(name + "_fine", re.sub(rf"(?m)^(tran {STEP} \S+ 0) {LONGEST}$", rf"\1 {FALLBACK}", body))
        else:
            raise
    return found, text


def main(argv):
    """Step over supply, temperature and common mode on one die (signoff's header and seed), one process.

    Arguments are conditions as vdd,temp; the default is the 3 x 3 grid."""
    grid = [tuple(float(part) for part in item.split(",")) for item in argv] or \
        [(supply, temp) for supply in (1.08, 1.2, 1.32) for temp in (-25, 27, 85)]
    modes = (0.1, 0.2, 0.3, 0.4)
    script = Script(1.2)
    names = []
    for supply, temp in grid:
        script.condition(supply, temp)
        for vcm in modes:
            tag = f"{supply}_{temp}_{vcm}".replace("-", "m")
            for code in (0, CODES - 1):
                script.threshold(f"c{code}_{tag}", code, vcm, span=0.24, rounds=10)
            names.append((supply, temp, vcm, tag))
    found, trials, _ = run("grid", 1.2, 0.25, script)
    steps = {}
    for supply, temp, vcm, tag in names:
        bottom, top = threshold(trials.get(f"c0_{tag}", [])), threshold(trials.get(f"c{CODES - 1}_{tag}", []))
        steps[(supply, temp, vcm)] = (top - bottom) / (CODES - 1)
        print(f"{supply} V {temp} C vcm {vcm}: step {steps[(supply, temp, vcm)] * 1e3:.4f} mV, "
              f"raw {(top + bottom) / 2 * 1e3:.3f} mV")
    print(f"f_all = {spread(list(steps.values())):.4f}")
    for supply, temp in grid:
        print(f"f_vcm at {supply} V {temp} C = {spread([steps[(supply, temp, vcm)] for vcm in modes]):.4f}")
    print(f"sig_cmp = {found.get('sig_cmp', float('nan'))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationFailed, MeasureFailed) as failure:
        print(f"latch: {failure}", file=sys.stderr)
        sys.exit(1)
