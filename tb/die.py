"""One die's pair differences and latch thresholds, from the prefix decks of sawgrass_top.

The array deck instantiates cmp_core, puf_array, the 33 challenge drivers and the flush driver in the
order of sawgrass_top, so a seed draws the same die here as in the whole circuit. The latch is held in
reset and loads the buses. Each pair is read in its own cycle and V1 - V2 is taken at the sampling edge,
as the clock starts to fall (SAMPLE).
The last cycle runs in test mode and gives the replica level and each bus against it.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import latch  # noqa: E402
import spice  # noqa: E402

PAIRS = 32
# supply and temperature of the enrolment's reads, the trim row's read conditions too
GRID = [(vdd, temp) for vdd in (1.08, 1.2, 1.32) for temp in (-25, 27, 85)]
# one cycle in test mode: a second moved the level by under 20 uV
REPLICA_CYCLES = 1
# 50 ns of evaluation as in operation; the latch is held in reset as the buses' load. fl_drv gets a
# decision replayed through kit buffers (DECIDE), so FL is set, held by its own latch and cleared by
# clk's rise as in the circuit, and the low phase is cut to 10 ns (the buses are below 10 mV within 1 ns
# of FL rising at every corner, flush bench).
# Deciding in the deck cost five times the run time (up to 35 ns a decision at fast, 85 C, with a 0.5 ns
# step); the flush after the real decision is shown by the flush bench and the whole-circuit transient
PERIOD = 60e-9
HIGH = 50e-9
START = 20e-9
EDGE = 0.15e-9
MARGIN = 7
# the replayed decision: up 2 ns after the clock's fall, down 5 ns after it, once FL has risen (as the
# latch's outputs fall when its reset follows FL); FL then holds itself until clk's rise
DECIDE = (2e-9, 5e-9)
# sel changes this long after the clock's fall, as the logic's registers do
SEL_DELAY = 0.2e-9
# V1 - V2 is taken as the clock starts to fall (90 % of the supply), before the latch's tail conducts: from
# there on its kickback moves the buses, which the latch decks already see through the bus impedance
SAMPLE = 0.9
CELL_SIGNATURE = "@n.xarray.xa0.xm1.nsg13_lv_nmos[delvto]"
READ = re.compile(r"^\s*read\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.M)
REPLICA = re.compile(r"^\s*replica\s+(\d+)\s+(\S+)\s*$", re.M)
TEST = re.compile(r"^\s*test\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
UNFLUSHED = re.compile(r"^\s*unflushed\s+(\d+)\s+(\d+)\s*$", re.M)
START_LINE = re.compile(r"^\s*start\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


class DieFailed(ValueError):
    pass


def _pulses(cycles, level="{vdd}", start_high=False):
    """PWL points of a clock high for HIGH in each listed cycle, optionally high for the first EDGE too."""
    points = [f"0 {level}", f"{EDGE:.4e} 0"] if start_high else ["0 0"]
    for cycle in cycles:
        rise = START + cycle * PERIOD
        points += [f"{rise:.4e} 0", f"{rise + EDGE:.4e} {level}", f"{rise + HIGH:.4e} {level}", f"{rise + HIGH + EDGE:.4e} 0"]
    return "pwl(" + " ".join(points) + ")"


def _selects(k, level="{vdd}"):
    """PWL points of pair k's sel: set SEL_DELAY after the clock's fall before its read, cleared after the next."""
    on = max(START + k * PERIOD - (PERIOD - HIGH), EDGE) + SEL_DELAY
    off = START + k * PERIOD + HIGH + SEL_DELAY
    return f"pwl(0 0 {on:.4e} 0 {on + EDGE:.4e} {level} {off:.4e} {level} {off + EDGE:.4e} 0)"


def _decisions(falls, level="{vdd}"):
    """PWL points of the replayed decision: a pulse DECIDE after each listed clock fall."""
    points = ["0 0"]
    for fall in falls:
        up, down = fall + DECIDE[0], fall + DECIDE[1]
        points += [f"{up:.4e} 0", f"{up + EDGE:.4e} {level}", f"{down:.4e} {level}", f"{down + EDGE:.4e} 0"]
    return "pwl(" + " ".join(points) + ")"


def array_deck(conditions, pairs=PAIRS, starts=False):
    """Deck body reading the first `pairs` pairs once at each (vdd, temp) in turn, on one mismatch draw.

    After the pairs, a cycle in test mode takes the replica level on both buses, V1 - V2 and each
    bus against vrep at the sampling edge. With starts, each read's start too: the delay from the
    selected CH's half rise to FL's fall (VDD/2) and each bus's least level in the 10 ns after clk's rise."""
    vdd = conditions[0][0]
    # the header at the first condition, whatever the run's: every condition sets its own supply and
    # temperature, and benches of other conditions then run the same deck for the same die
    lines = [spice.head(["cmp_core", "puf_array", "ch_drv", "fl_drv"], vdd=vdd, temp=conditions[0][1]),
             "* prefix of sawgrass_top",
             "xcmp v1 v2 clkl lo lo lo lo lo lo test outp outn vdd 0 cmp_core",
             "xarray " + " ".join(f"ch{k}" for k in range(PAIRS)) + " chr chr_en tgb fl test v1 v2 vdd 0 puf_array"]
    lines += [f"xch{k} en{k} ch{k} vdd 0 ch_drv" for k in range(PAIRS)]
    lines += ["xchr chr_en chr vdd 0 ch_drv", "xfl clk decided lo fl vdd 0 fl_drv",
              "* supplies", f".param vread={vdd}", "vdd vdd 0 {vread}", "vdig vdig 0 {vread}",
              "* drive through kit buffers", "xblo lo 0 vdig 0 sg13g2_buf_1", "xbclkl clkl vdig vdig 0 sg13g2_buf_1",
              "* fl_drv's decision input: a decision in each low phase, as outp (outn held low)",
              "xbdecided decided sdecided vdig 0 sg13g2_buf_1",
              "xbclk clk sclk vdig 0 sg13g2_buf_1", "xbtest test stest vdig 0 sg13g2_buf_1"]
    first = START + pairs * PERIOD - (PERIOD - HIGH) / 2
    # a select line's driver is a 2 kohm poly resistor. kit and2 cells on the clock net with a port's buffer
    # each, as the chip bench forms ch_en = sel & clk, put CH's rise 0.16-0.19 ns later against FL's fall
    # and FL's kick at -140 mV against -176 mV (tt), as in the running circuit, but cost 2.7 times the
    # run time (hand runs, 2026-12-25), which the enrolment pays at nine conditions a die (pending, running_fl)
    lines += [f"xren{k} sen{k} en{k} 0 rppd w=0.5u l=4u" for k in range(PAIRS)]
    lines += ["xbchr chr_en schr vdig 0 sg13g2_buf_1"]
    # the clock starts high: with it low the operating point fails at slow (latch - fl - buses loop)
    lines += ["vclk sclk 0 " + _pulses(range(pairs + REPLICA_CYCLES), "{vread}", start_high=True),
              f"vtest stest 0 pwl(0 0 {first:.4e} 0 {first + EDGE:.4e} {{vread}})",
              "vdecided sdecided 0 " + _decisions([EDGE] + [START + k * PERIOD + HIGH for k in range(pairs + REPLICA_CYCLES)], "{vread}")]
    lines += ["vchr schr 0 " + _pulses(range(pairs, pairs + REPLICA_CYCLES), "{vread}")]
    lines += [f"ven{k} sen{k} 0 " + (_pulses([k], "{vread}") if k < pairs else "0") for k in range(PAIRS)]
    lines += [f'.include "{spice.KIT_STDCELLS}"']
    stop = START + (pairs + REPLICA_CYCLES) * PERIOD
    # reltol 1e-3 and a 1 ns cap. against the running circuit (die 1) the largest gap of V1 - V2 was 0.10 mV
    # at tt and 0.10-0.13 mV at slow at 1e-3 with a 1 ns or 0.4 ns cap, 0.004 mV (tt) and 0.13 mV (slow) at
    # 1e-4 and 0.4 ns, always on the pairs near 100 mV, a scatter of about 0.1 % between time steps. at
    # fast die 1 a 0.4 ns cap brought the reads to within 0.03 mV of the transient's, against 0.09 mV at
    # 1 ns, for 1.35 times the run time, and 1e-4 moved them by under 0.01 mV for 1.6 times (hand runs,
    # 2026-12-25); the enrolment reads this deck at nine conditions a die (pending, ci_cost).
    # KLU gave the same reads to 1 uV in four fifths of the time
    lines += [".option reltol=1e-3 klu"]
    saved = "v(v1) v(v2) v(clk) v(fl) v(xarray.vrep)" + ("".join(f" v(ch{k})" for k in range(pairs)) if starts else "")
    control = ["set noaskquit", f"save {saved}", f"let sig = {CELL_SIGNATURE} * 1000", "echo sig_cell = $&sig"]
    for index, (supply, temp) in enumerate(conditions):
        control += [f"alterparam vread = {supply}", "reset", f"option temp={temp}",
                    f"tran 0.05n {stop:.4e} 0 1n"]
        for k in range(pairs):
            control += [f"meas tran te{k} when v(clk)={SAMPLE * supply:.4g} fall=1 from={START + k * PERIOD:.4e}",
                        f"meas tran va{k} find v(v1) at=te{k}", f"meas tran vb{k} find v(v2) at=te{k}",
                        f"let dv = va{k} - vb{k}", f"let cm = (va{k} + vb{k}) / 2",
                        f"echo read {index} {k} $&dv $&cm"]
            if starts:
                rise = START + k * PERIOD
                control += [f"meas tran tc{k} when v(ch{k})={supply / 2:.4g} rise=1",
                            f"meas tran tf{k} when v(fl)={supply / 2:.4g} fall=1 from={rise - 1e-9:.4e}",
                            f"meas tran na{k} min v(v1) from={rise:.4e} to={rise + 10e-9:.4e}",
                            f"meas tran nb{k} min v(v2) from={rise:.4e} to={rise + 10e-9:.4e}",
                            f"let dl = tf{k} - tc{k}", f"echo start {index} {k} $&dl $&na{k} $&nb{k}"]
        # a cycle without a flush would leave the next read on charged buses
        for k in range(pairs + REPLICA_CYCLES):
            fall = START + k * PERIOD + HIGH
            control += [f"meas tran fm{k} max v(fl) from={fall:.4e} to={fall + PERIOD - HIGH - 0.5e-9:.4e}",
                        f"if fm{k} < {supply / 2}", f"echo unflushed {index} {k}", "end"]
        last = pairs + REPLICA_CYCLES - 1
        control += [f"meas tran tr when v(clk)={SAMPLE * supply:.4g} fall=1 from={START + last * PERIOD:.4e}",
                    "meas tran ra find v(v1) at=tr", "meas tran rb find v(v2) at=tr", "let level = (ra + rb) / 2",
                    "meas tran rr find v(xarray.vrep) at=tr", "let d12 = ra - rb", "let d1r = ra - rr", "let d2r = rb - rr",
                    f"echo replica {index} $&level", f"echo test {index} $&d12 $&d1r $&d2r", f"let sig = {CELL_SIGNATURE} * 1000", f"echo signature {index} $&sig",
                    "destroy all"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def parse_reads(text, conditions):
    """{condition index: [(dv, cm)] * PAIRS} and {condition index: replica level}; every read must be there once.

    A cycle whose flush never rose fails the die."""
    for index, cycle in UNFLUSHED.findall(text):
        raise DieFailed(f"condition {conditions[int(index)]}: no flush after cycle {cycle}")
    found = {}
    for index, pair, dv, cm in READ.findall(text):
        try:
            value = (float(dv), float(cm))
        except ValueError:
            raise DieFailed(f"garbled read of pair {pair}: {dv} {cm}") from None
        slot = found.setdefault(int(index), {})
        if int(pair) in slot:
            raise DieFailed(f"pair {pair} read twice at condition {index}")
        slot[int(pair)] = value
    reads = {}
    for index in range(len(conditions)):
        slot = found.get(index, {})
        if sorted(slot) != list(range(PAIRS)):
            raise DieFailed(f"condition {conditions[index]}: {PAIRS - len(slot)} pairs not read")
        reads[index] = [slot[k] for k in range(PAIRS)]
    return reads, parse_replicas(text, conditions)


def parse_replicas(text, conditions):
    """{condition index: replica level}; every condition must have one."""
    replicas = {}
    for index, level in REPLICA.findall(text):
        try:
            replicas[int(index)] = float(level)
        except ValueError:
            raise DieFailed(f"garbled replica level at condition {index}: {level}") from None
    if sorted(replicas) != list(range(len(conditions))):
        raise DieFailed("a replica level is missing")
    return replicas


def parse_test(text, conditions):
    """{condition index: (V1 - V2, V1 - vrep, V2 - vrep)} at the last sampling edge in test mode."""
    found = {}
    for index, *values in TEST.findall(text):
        try:
            triple = tuple(float(value) for value in values)
        except ValueError:
            raise DieFailed(f"garbled test-mode levels at condition {index}: {' '.join(values)}") from None
        if int(index) in found:
            raise DieFailed(f"test-mode levels twice at condition {index}")
        found[int(index)] = triple
    if sorted(found) != list(range(len(conditions))):
        raise DieFailed("test-mode levels are missing")
    return found


def print_test(levels, conditions):
    """Each condition on a line of its own, then the largest of each figure in mV (sign kept)."""
    for index, (supply, temp) in enumerate(conditions):
        dv, one, two = (1e3 * value for value in levels[index])
        print(f"test mode at {supply:g} V, {temp:g} C: v1-v2 {dv:.4f} mV, v1-vrep {one:.4f} mV, v2-vrep {two:.4f} mV")
    for position, figure in enumerate(("test_dv_mv", "v1_vrep_mv", "v2_vrep_mv")):
        worst = max((levels[index][position] for index in levels), key=abs)
        print(f"{figure} = {1e3 * worst:.4f}")


def parse_starts(text, conditions):
    """{condition index: [(CH-to-FL delay, least V1, least V2)] * PAIRS}; every pair once, else a failure."""
    found = {}
    for index, pair, *values in START_LINE.findall(text):
        try:
            triple = tuple(float(value) for value in values)
        except ValueError:
            raise DieFailed(f"garbled start of pair {pair}: {' '.join(values)}") from None
        slot = found.setdefault(int(index), {})
        if int(pair) in slot:
            raise DieFailed(f"start of pair {pair} twice at condition {index}")
        slot[int(pair)] = triple
    starts = {}
    for index in range(len(conditions)):
        slot = found.get(index, {})
        if sorted(slot) != list(range(PAIRS)):
            raise DieFailed(f"condition {conditions[index]}: {PAIRS - len(slot)} starts missing")
        starts[index] = [slot[k] for k in range(PAIRS)]
    return starts


def read_array(conditions, name="array", starts=False, once=False):
    """Pair differences and common modes, replica levels and the array's signature; with starts, also
    each read's start (parse_starts) as a fourth item. With once, a deck already run in this sign-off
    for the same die is read from its log (spice.run_once).

    Prints the test-mode levels (V1 - V2 and each bus against vrep) of every condition."""
    found, text = (spice.run_once if once else spice.run)(name, array_deck(conditions, starts=starts))
    signature, = spice.need(found, "sig_cell", where=name)
    drawn = set(re.findall(r"(?m)^\s*signature\s+\d+\s+(\S+)\s*$", text))
    if len(drawn) != 1 or abs(float(drawn.pop()) - signature) > 1e-9:
        raise DieFailed(f"{name}: the mismatch draw changed between conditions")
    reads, replicas = parse_reads(text, conditions)
    print_test(parse_test(text, conditions), conditions)
    if starts:
        return reads, replicas, signature, parse_starts(text, conditions)
    return reads, replicas, signature


def replica_levels(conditions, name="replica", once=False):
    """The die's replica level at each (vdd, temp): both buses in test mode at the sampling edge.

    The array deck with no pair read, so its test-mode cycle alone; with once, read from the log of a
    run of this sign-off that ran the same deck for the same die (spice.run_once)."""
    found, text = (spice.run_once if once else spice.run)(name, array_deck(conditions, pairs=0))
    for index, cycle in UNFLUSHED.findall(text):
        raise DieFailed(f"condition {conditions[int(index)]}: no flush after cycle {cycle}")
    levels = parse_replicas(text, conditions)
    return [levels[index] for index in range(len(conditions))]


def interpolate(points, x):
    """Piecewise-linear value at x of [(x, y)] points, held flat beyond the ends."""
    if not points:
        raise DieFailed("no points to interpolate")
    points = sorted(points)
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0) if x1 > x0 else y1
    return points[-1][1]


def modes(reads):
    """The lowest and highest of the pairs' common modes; the threshold is taken as linear between them."""
    values = [cm for _, cm in reads]
    low, high = min(values), max(values)
    return [low, high] if high - low > 1e-3 else [low]


def thresholds(script, tag, codes, common_modes, centre=0.0, span=0.024, rounds=8):
    """Queue threshold bisections of each code at each common mode; names tag_code_index.

    Eight rounds over 24 mV resolve 94 uV, a thirteenth of a step."""
    names = {}
    for code in codes:
        for index, vcm in enumerate(common_modes):
            name = f"{tag}_{code}_{index}"
            script.threshold(name, code, vcm, centre=centre(code) if callable(centre) else centre, span=span, rounds=rounds)
            names[(code, index)] = name
    return names


def threshold_at(trials, names, code, common_modes, vcm):
    points = [(mode, latch.threshold(trials.get(names[(code, index)], []))) for index, mode in enumerate(common_modes)]
    return interpolate(points, vcm)
