"""Noise bench: the comparator's input-referred noise as a transient estimate (DR-14).

cmp_core decides at the input level that the array gives at the run's condition, its inputs on the
buses (a capacitance charged while the clock is high, noiselessly, and floating while the latch
decides), its clock through kit inverters. Each device of the input pair and of the cross-coupled
pairs gets a seeded trrandom voltage source that drives a noise current from its drain to its
source, sized from that device's .noise density at a point of the integration (sigma =
sqrt(S / (2 dt))) and following its drain current as shot noise does (see MODES for why not a
source in series with the gate); a seeded source on each bus adds the bus's charging noise, one draw
a decision. Decisions around the noiseless threshold, placed by two staircases, give sigma from the
fraction of ones (probit fit). The .noise figure beside it is sqrt(S_in / (2 T)) / k: the
input-referred density at the first point over the window T from the clock edge to the regeneration,
divided by the gain k of the floating buses (the pair's channel charge shares a difference set on
them). Both are estimates: ngspice has no periodic noise analysis.

Points of the integration, from noiseless decisions at the level:
- input pair: midway between the clock edge and the regeneration (|dp - dn| = SPLIT);
- cross-coupled pairs: at CROSS_POINT of that window, where they conduct but have not decided.

Bus charging noise is a physical estimate, not a simulation: a cell charges its bus in subthreshold
through two diode-connected devices in series, which leaves m * kT / (2 C) on the bus at the sampling
edge, m = (1 + kappa^2) / (1 + kappa) (the soft-reset result for one device is kT / (2 C)).

estimate() serves the enrol bench: the .noise figure at each of its conditions, scaled by one short
transient estimate at the enrolment condition, plus the buses. On the extracted core a decision
costs 1.5 to 2.5 s of one loaded core: 28 decisions (about +-30 % on sigma) keep one die's noise near
80 s; the bench's 2 x 28 near 2 minutes a corner (about +-20 %).
"""

import math
import os
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import latch  # noqa: E402
import spice  # noqa: E402

# the pairs' common mode where the architecture gives it ("Input level"); other conditions take
# their process's level at 27 C and 1.2 V. One place, to be replaced by the array's own figure.
LEVELS = {("ss", 1.08, -25): 0.13, ("ss", 1.2, 27): 0.29, ("tt", 1.2, 27): 0.44,
          ("ff", 1.2, 27): 0.59, ("ff", 1.32, 85): 0.80}

C_BUS = 22e-15
KAPPA = 0.7
G_BUS = 1e-3
HOLD = 1e-3
CODE = 32
# one grid for every source, PAIR_SAMPLES steps of the integration window, NOISE_STEP at least:
# breakpoints of two grids a hair apart stop the run (timestep too small)
NOISE_STEP = 50e-12
PAIR_SAMPLES = 20
SPOT = 100e6
SPLIT = 0.1
PROBE = 8e-3
CROSS_POINT = 0.75
# clock source falls from 0.3 ns to 0.45 ns; device noise starts just before, off the edges
FALL = (0.3e-9, 0.45e-9)
NOISE_START = FALL[0] - 0.37 * NOISE_STEP
BUS_START = 0.05e-9
WINDOW = (0.1e-9, 0.2e-9)
SETTLE = 40e-9
TSTEP = "10p"
RELTOL = 1e-3
LONGEST = 0.6e-9
COARSE_LONGEST = 0.2e-9
# the probes give levels and a window, to a few per cent at this step
WAVES_LONGEST = 0.5e-9
# where each group's noise enters: "drain", a current from drain to source whose density follows the
# drain current (shot-like, exact in weak inversion); "gate", a voltage in series with the gate. The
# gate form misleads here: the bus floats while the latch decides, so a gate source drives the gate
# capacitance and moves the bus (the pair's gates are about as large as the bus), and its current
# noise scales with gm(t)^2 where the device's scales with gm(t) (the cross pairs' gm spans 100x
# over the window)
MODES = {"pair": "drain", "cross": "drain"}
# the drain current below which a device's noise no longer falls (an idle device's, negligible)
FLOOR = 1e-9
# a drain-mode device below this current at its point gets shot noise, exact in weak inversion
IDLE = 10e-9
CHARGE = 1.602176634e-19
# staircases of the decisions: start, first step and smallest step in units of the guess of sigma
# (the .noise figure times GUESS); STAIR_RATIO 9 settles them at 10 % and 90 % ones
STAIRS = (1.3, 0.3, 0.08)
STAIR_RATIO = 9
GUESS = 1.0
# noiseless bisection: span and rounds (0.375 mV over 24 mV; the staircases find the rest)
BISECT = (0.024, 6)
DECISIONS = 28
CALIBRATION = 28
BOLTZMANN = 1.380649e-23
MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)
TRIAL = re.compile(r"^\s*noisy\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
POINT = re.compile(r"^\s*(dens|gain)\s+(\d+)\s+(\S+)\s+(.*?)\s*$", re.M)


class NoiseFailed(ValueError):
    pass


def input_level(process, vdd, temp):
    """The array's common mode at this condition (architecture table)."""
    key = (process, round(vdd, 3), round(temp))
    if key in LEVELS:
        return LEVELS[key]
    home = (process, 1.2, 27)
    if home not in LEVELS:
        raise NoiseFailed(f"no input level for process {process}")
    return LEVELS[home]


def bus_sigma(temp, capacitance=C_BUS, kappa=KAPPA):
    """rms charging noise of one bus at the sampling edge (estimate, see the module's text)."""
    factor = (1 + kappa ** 2) / (1 + kappa)
    return math.sqrt(factor * BOLTZMANN * (temp + 273.15) / (2 * capacitance))


# --- probit fit ---------------------------------------------------------------------------------

def _log_cdf(z):
    """log Phi(z), accurate in both tails."""
    if z > -30:
        return math.log(0.5 * math.erfc(-z / math.sqrt(2)))
    return -z * z / 2 - math.log(-z * math.sqrt(2 * math.pi))


def _golden(function, low, high, rounds=80):
    """Maximum of a unimodal function on [low, high]: (argument, value)."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = function(a), function(b)
    for _ in range(rounds):
        if fa < fb:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = function(b)
        else:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = function(a)
    return (a, fa) if fa > fb else (b, fb)


def probit(trials, extra=None):
    """(mu, sigma, se of sigma) of P(one) = Phi((x - mu) / sqrt(sigma^2 + extra)), maximum likelihood
    over (x, one) pairs; extra is a known variance of each trial (0 unless given), e.g. a noise added
    on purpose. The standard error is that of the profile likelihood's curvature."""
    trials = list(trials)
    extra = [0.0] * len(trials) if extra is None else list(extra)
    if len(trials) < 8 or len(extra) != len(trials):
        raise NoiseFailed(f"{len(trials)} decisions: too few for a fit")
    for x, one in trials:
        if not isinstance(one, bool) or not math.isfinite(x):
            raise NoiseFailed(f"garbled decision: {x} {one}")
    ones = [x for x, one in trials if one]
    zeros = [x for x, one in trials if not one]
    if not ones or not zeros:
        raise NoiseFailed("every decision went one way: no spread to fit")
    if max(zeros) < min(ones) and not any(extra):
        raise NoiseFailed("the decisions do not overlap: sigma is below the spacing of the offsets")
    centre = statistics.fmean(x for x, _ in trials)
    scale = statistics.pstdev(x for x, _ in trials) or abs(centre) or 1.0
    data = [((x - centre) / scale, one, v / scale ** 2) for (x, one), v in zip(trials, extra)]

    def likelihood(mu, sigma):
        total = 0.0
        for x, one, v in data:
            z = (x - mu) / math.sqrt(sigma * sigma + v)
            total += _log_cdf(z if one else -z)
        return total

    def best_mu(sigma, mu=0.0):
        """Newton on mu: the likelihood is concave in it."""
        for _ in range(50):
            grad = curve = 0.0
            for x, one, v in data:
                width = math.sqrt(sigma * sigma + v)
                z = (x - mu) / width * (1 if one else -1)
                ratio = math.exp(-z * z / 2 - _log_cdf(z)) / math.sqrt(2 * math.pi)
                grad -= (1 if one else -1) * ratio / width
                curve -= ratio * (z + ratio) / width ** 2
            if curve >= 0:
                break
            move = -grad / curve
            mu += max(-1.0, min(1.0, move))
            if abs(move) < 1e-12:
                break
        return mu

    def profile(log_sigma):
        sigma = math.exp(log_sigma)
        return likelihood(best_mu(sigma), sigma)

    bounds = (math.log(1e-3), math.log(1e2))
    log_sigma, _ = _golden(profile, *bounds, rounds=50)
    if not bounds[0] + 0.1 < log_sigma < bounds[1] - 0.1:
        raise NoiseFailed("the fit found no sigma inside its range: the decisions barely overlap or barely move")
    sigma = math.exp(log_sigma)
    mu = best_mu(sigma)
    step = 0.02 * sigma
    curvature = (profile(math.log(sigma + step)) - 2 * profile(log_sigma) + profile(math.log(sigma - step))) / step ** 2
    if not curvature < 0:
        raise NoiseFailed("the fit has no curvature at its sigma")
    return centre + mu * scale, sigma * scale, scale / math.sqrt(-curvature)


# --- netlist ------------------------------------------------------------------------------------

def _cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    cards = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def subckts(text):
    """{name: (ports, body cards)} of every subcircuit in the text."""
    found, current = {}, None
    for card in _cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current:
            found[current][1].append(card)
    return found


def devices(body):
    """MOS instances of a body: [(name, first channel node, gate, second channel node, model, card index)].

    An extraction may write either channel node first."""
    found = []
    for index, card in enumerate(body):
        words = card.split()
        if words[0][0].lower() == "x" and len(words) > 5 and MOS.match(words[5]):
            found.append((words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower(), index))
    return found


def roles(mos, rails=("vdd", "vss")):
    """The input pair and the cross-coupled devices, each as (name, drain, gate, source, model, card
    index, position of the drain on its card): the pair's devices share their source (the tail); a
    cross-coupled device's drain is its partner's gate. Dummies, capacitors and rails drop out."""
    live = [each for each in mos if each[2] not in rails and each[1] != each[3]]
    pair = [each for each in live if each[2] in ("inp", "inn")]
    shared = set.intersection(*[{each[1], each[3]} for each in pair]) if pair else set()
    if len(shared) != 1:
        raise NoiseFailed(f"the input devices share {sorted(shared)} where one tail is expected")
    tail = shared.pop()
    found = [(name, b if a == tail else a, gate, tail, model, index, 3 if a == tail else 1)
             for name, a, gate, b, model, index in pair]
    for name, a, gate, b, model, index in live:
        if gate in ("inp", "inn"):
            continue
        partners = {other[2] for other in live if other[0] != name and other[2] != gate and
                    gate in (other[1], other[3]) and other[2] in (a, b)}
        if len(partners) == 1:
            drain = partners.pop()
            found.append((name, drain, gate, b if a == drain else a, model, index, 1 if a == drain else 3))
        elif partners:
            raise NoiseFailed(f"{name}: both channel nodes are gates of its partners")
    return found


class Core:
    """cmp_core with a noise source at each dominant device, holds and monitors, from the netlist.

    Dominant devices: those gated by inp or inn (input pair) and every cross-coupled pair (the gate of
    each is the drain of the other). Nothing depends on their sizes."""

    def __init__(self, text, modes=None):
        modes = modes or MODES
        cells = subckts(text)
        if "cmp_core" not in cells:
            raise NoiseFailed("no cmp_core subcircuit")
        holder = None
        for name, (ports, body) in cells.items():
            if any(gate in ("inp", "inn") and gate in ports for _, _, gate, _, _, _ in devices(body)):
                holder = name
        if holder is None:
            raise NoiseFailed("no device gated by inp or inn")
        ports, body = cells[holder]
        mos = devices(body)
        found = roles(mos, rails=[port for port in ports if port in ("vdd", "vss")] or ("vdd", "vss"))
        self.pair = [each for each in found if each[2] in ("inp", "inn")]
        self.cross = [each for each in found if each[2] not in ("inp", "inn")]
        if len(self.pair) < 2 or len(self.cross) < 2:
            raise NoiseFailed(f"{holder}: {len(self.pair)} input devices and {len(self.cross)} cross-coupled devices")
        self.noisy = [each[0] for each in self.pair + self.cross]
        pair_drains = sorted({each[1] for each in self.pair})
        cross_drains = sorted({each[1] for each in self.cross} - set(pair_drains))
        if len(pair_drains) != 2 or len(cross_drains) != 2:
            raise NoiseFailed(f"{holder}: drains {pair_drains} and {cross_drains}, not two each")
        self.held = {node: "hpq" for node in pair_drains} | {node: "hd" for node in cross_drains}
        self.drain = {each[0]: each[1] for each in self.pair + self.cross}
        self.group = {each[0]: "pair" for each in self.pair} | {each[0]: "cross" for each in self.cross}
        self.extra = [f"nz_{name}" for name in self.noisy] + ["hen", "hpq", "hd"] + \
            [f"m_{node}" for node in self.held] + ["msplit"]

        self.mode = {name: modes[self.group[name]] for name in self.noisy}
        lines = list(body)
        for name, drain, gate, source, model, index, position in self.pair + self.cross:
            words = lines[index].split()
            if self.mode[name] == "gate":
                words[2] = f"g_{name}"
                lines.append(f"e_{name} g_{name} {gate} nz_{name} 0 1")
            else:
                # channel noise from drain to source, its density following the drain current (sensed
                # apart from it, and smooth through zero: a sqrt of the current through itself stopped
                # the operating point of an idle latch)
                words[position] = f"d_{name}"
                lines += [f"vsn_{name} {drain} d_{name} 0",
                          f"bn_{name} {drain} {source} i = v(nz_{name}) * pwr(i(vsn_{name}) * i(vsn_{name}) + {FLOOR ** 2:.1e}, 0.25)"]
            lines[index] = " ".join(words)
        for node, level in self.held.items():
            lines += [f"bh_{node} {node} 0 i = v(hen) * (v({node}) - v({level}))", f"bm_{node} m_{node} 0 v = v({node})"]
        lines.append(f"bsplit msplit 0 v = abs(v({cross_drains[0]}) - v({cross_drains[1]}))")
        text_out = [f".subckt {holder}_noisy {' '.join(ports + self.extra)}"] + lines + [f".ends {holder}_noisy"]
        self.model = {each[0]: each[4] for each in mos}

        if holder == "cmp_core":
            self.path = "xcore."
        else:
            top_ports, top_body = cells["cmp_core"]
            instances = [card for card in top_body if card.split()[-1].lower() == holder]
            if len(instances) != 1:
                raise NoiseFailed(f"cmp_core holds {len(instances)} instances of {holder}")
            words = instances[0].split()
            self.path = f"xcore.{words[0].lower()}."
            top_lines = []
            for card in top_body:
                if card is instances[0]:
                    card = " ".join(words[:-1] + self.extra + [f"{holder}_noisy"])
                top_lines.append(card)
            text_out += [f".subckt cmp_core_noisy {' '.join(top_ports + self.extra)}"] + top_lines + [".ends cmp_core_noisy"]
        self.text = "\n".join(text_out) + "\n"

    def vector(self, name):
        """Device name as ngspice lists it in noise and @ vectors."""
        return f"n.{self.path}{name}.n{self.model[name]}"


def netlist_text():
    """signoff's netlist and the project's schematics of cmp_core and its cells that it lacks."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise spice.SimulationFailed("SIGNOFF_NETLIST is not set: run this bench through signoff")
    text = Path(netlist).read_text()
    return "\n".join([text] + [path.read_text() for path in spice.sources(["cmp_core"], text)])


# --- decks --------------------------------------------------------------------------------------

def noise_step(window):
    """The trrandom step for a decision whose window is known."""
    return NOISE_STEP * max(1, round(window / PAIR_SAMPLES / NOISE_STEP))


# a noiseless deck needs no fine steps
COARSE = 1e-9


def circuit(core, supply, level, code=CODE, step=COARSE):
    lines = [spice.head(["cmp_core", "sr_latch"]), core.text,
             "* cmp_core first: its mismatch draws match sawgrass_top's",
             "xcore inp inn clk t0 t1 t2 t3 t4 t5 th outp outn vdd vss " + " ".join(core.extra) + " cmp_core_noisy",
             "xsr outp outn resp respb vdd vss sr_latch",
             "vvss vss 0 0",
             f"vsup vdd 0 dc {supply}",
             "* buses: a capacitance charged while the clock is high (noiseless), floating while the latch decides;",
             "* the charging noise is one held draw a bus a decision",
             f"vinp lp 0 dc {level} ac 1",
             f"vinn ln 0 dc {level}",
             f"vbrp brp 0 dc 0 trrandom(2 1u {BUS_START:.4e} 1 0)",
             f"vbrn brn 0 dc 0 trrandom(2 1u {BUS_START * 1.3:.4e} 1 0)",
             "vbus bsig 0 dc 0",
             "vbusen busen 0 dc 0",
             "bbp lpz 0 v = v(lp) + v(brp) * v(bsig)",
             "bbn lnz 0 v = v(ln) + v(brn) * v(bsig)",
             f"bcp lpz inp i = (v(lpz) - v(inp)) * {G_BUS} * (v(clk) / v(vdd) + v(busen))",
             f"bcn lnz inn i = (v(lnz) - v(inn)) * {G_BUS} * (v(clk) / v(vdd) + v(busen))",
             f"cbp inp 0 {C_BUS}",
             f"cbn inn 0 {C_BUS}",
             "* clock through kit inverters; mode 0 holds it low for the operating points",
             f"vshape shape 0 pwl(0 1 {FALL[0]:.4e} 1 {FALL[1]:.4e} 0)",
             "vmode mode 0 dc 1",
             "bclk clksrc 0 v = v(vdd) * v(shape) * v(mode)",
             "xi1 clkb clksrc vdd vss sg13g2_inv_1",
             "xi2 clk clkb vdd vss sg13g2_inv_4",
             "* holds of the integration nodes, off in transients",
             "vhen hen 0 dc 0", "vhpq hpq 0 dc 0", "vhd hd 0 dc 0"]
    for bit in range(latch.BITS):
        lines.append(f"vt{bit} t{bit} 0 dc {supply if code >> bit & 1 else 0}")
    lines.append("vth th 0 dc 0")
    lines.append("* device noise: a unit trrandom times a scale, one a device; a transient starts from the")
    lines.append("* last run's draws, so a window keeps them off its operating point (they set the idle tail);")
    lines.append("* the .noise runs open it with wop")
    lines += [f"vwin win 0 pwl(0 0 {WINDOW[0]:.4e} 0 {WINDOW[1]:.4e} 1)", "vwop wop 0 dc 0"]
    for name in core.noisy:
        lines += [f"vr_{name} r_{name} 0 dc 0 ac 1 trrandom(2 {step:.4e} {NOISE_START:.4e} 1 0)",
                  f"vs_{name} s_{name} 0 dc 0",
                  f"bz_{name} nz_{name} 0 v = v(r_{name}) * v(s_{name}) * (v(win) + v(wop))"]
    lines += [f'.include "{spice.KIT_STDCELLS}"', f".option reltol={RELTOL}"]
    return "\n".join(lines) + "\n"


class Script(latch.Script):
    """Decisions with the noise sources of Core; the bisection and inputs are latch.Script's."""

    def __init__(self, core, supply, step=COARSE):
        super().__init__(supply)
        # noisy decks step as far as their noise grid (200 ps moved no threshold and cost a fifth more);
        # the noiseless ones, with no grid to hold them, 0.6 ns moved a threshold by 4 mV
        self.core, self.longest = core, COARSE_LONGEST if step >= COARSE else min(step, LONGEST)

    def decide(self):
        self.lines += [f"tran {TSTEP} {SETTLE:.4e} 0 {self.longest:.4e}", "let last = length(time) - 1",
                       "let decision = v(outp)[last] - v(outn)[last]",
                       "set verdict = $&decision", "destroy all", "let decision = $verdict"]

    def scales(self, sigmas, bus=0.0):
        self.lines += [f"alter vs_{name} dc = {sigmas.get(name, 0.0):.6e}" for name in self.core.noisy]
        self.lines.append(f"alter vbus dc = {bus:.6e}")

    def noisy(self, name, level, guess, count):
        """count decisions around the last bisection's threshold, by two interleaved staircases that
        settle where one answer in ten is a one and where nine in ten are (about 1.3 sigma either
        side, where a decision tells most about sigma), whatever the guess."""
        start, step, floor = (value * guess for value in STAIRS)
        self.lines += ["let centre = (low + high) / 2", f"let sup = {start:.6e}", f"let sdn = {-start:.6e}",
                       f"let sdu = {step:.6e}", f"let sdd = {step:.6e}", "let slu = 2", "let sld = 2"]
        for index in range(count):
            upper = index % 2 == 0
            offset, size, last = ("sup", "sdu", "slu") if upper else ("sdn", "sdd", "sld")
            self.lines.append(f"let middle = centre + {offset}")
            self.inputs(level, "middle")
            self.decide()
            self.lines.append(f"echo noisy {name} $&middle $&decision")
            # a reversal halves the step; the upper staircase steps down by one, up by nine
            down, up = ("1", str(STAIR_RATIO)) if upper else (str(STAIR_RATIO), "1")
            self.lines += ["if decision > 0", f"if {last} < 0.5", f"let {size} = {size} / 2", "end",
                           f"let {last} = 1", f"let {offset} = {offset} - {down} * {size}", "else",
                           f"if {last} > 0.5", f"if {last} < 1.5", f"let {size} = {size} / 2", "end", "end",
                           f"let {last} = 0", f"let {offset} = {offset} + {up} * {size}", "end",
                           f"if {size} < {floor:.6e}", f"let {size} = {floor:.6e}", "end"]

    def waves(self, index, level, name, both=True):
        """Noiseless decisions at the level, the buses PROBE apart one way (and with both, the other),
        written to files: the clock edge, the regeneration and the buses' gain are read from them."""
        columns = ["v(clk)", "v(inp)", "v(inn)", "v(msplit)"] + [f"v(m_{node})" for node in self.core.held]
        self.lines += ["set wr_singlescale", "set wr_vecnames"]
        for sign, tag in ((-1, "lo"), (1, "hi")) if both else ((1, "hi"),):
            self.lines += [f"alter vinp dc = {level + sign * PROBE / 2:.6f}", f"alter vinn dc = {level - sign * PROBE / 2:.6f}",
                           f"save {' '.join(columns)}", f"tran {TSTEP} {SETTLE:.4e} 0 {WAVES_LONGEST:.4e}",
                           f"wrdata {name}_{index}_{tag}.dat {' '.join(columns)}", "destroy all", "delete all"]
            self.lines += self.stops(self.supply)

    def point(self, index, at, devices=True):
        """Densities at the integration points: the nodes held at the levels of the noiseless decision
        (at, from shape()), the clock low, the buses held; each device's only with devices."""
        core = self.core
        self.lines += ["delete all", "alter vmode dc = 0", "alter vbusen dc = 1", f"alter vhen dc = {HOLD}",
                       "alter vwop dc = 1"]
        self.lines += [f"alter vs_{name} dc = 1" for name in core.noisy]
        pair_nodes = [node for node, group in core.held.items() if group == "hpq"]
        for tag, members in (("a", [each[0] for each in core.pair]), ("b", [each[0] for each in core.cross]))[:2 if devices else 1]:
            members = members if devices else []
            self.lines += [f"alter vinp dc = {at[tag + 'bus']:.6f}", f"alter vinn dc = {at[tag + 'bus']:.6f}",
                           f"alter vhpq dc = {at[tag + 'hpq']:.6f}", f"alter vhd dc = {at[tag + 'hd']:.6f}", "op"]
            for name in members:
                self.lines += [f"let gm = @{core.vector(name)}[gm]", f"let id = @{core.vector(name)}[ids]",
                               f"echo gain {index} {name} $&gm $&id"]
            self.lines.append("destroy all")
            for name in members:
                self.lines += [f"noise v(m_{core.drain[name]}) vr_{name} lin 1 {SPOT:.4e} {SPOT:.4e} 1", "setplot noise1",
                               f"let dev = onoise_{core.vector(name)}", "let tot = onoise_spectrum",
                               "let inp = inoise_spectrum", f"echo dens {index} {name} $&dev $&tot $&inp", "destroy all"]
            if tag == "a":
                nodes = ", ".join(f"m_{node}" for node in pair_nodes)
                self.lines += [f"noise v({nodes}) vinp lin 1 {SPOT:.4e} {SPOT:.4e}", "setplot noise1",
                               "let inp = inoise_spectrum", f"echo dens {index} input 1 1 $&inp", "destroy all"]
        self.lines += ["alter vmode dc = 1", "alter vbusen dc = 0", "alter vhen dc = 0", "alter vwop dc = 0"]
        self.lines += self.stops(self.supply)
        self.lines += [f"alter vs_{name} dc = 0" for name in core.noisy]


def read_wave(path):
    """{vector name: [values]} of a wrdata file with one scale and the vectors' names."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError:
        raise NoiseFailed(f"no waveform {path}") from None
    if len(rows) < 3:
        raise NoiseFailed(f"{path}: no waveform")
    names = [name.lower() for name in rows[0]]
    try:
        values = [[float(word) for word in row] for row in rows[1:]]
    except ValueError:
        raise NoiseFailed(f"{path}: garbled waveform") from None
    if any(len(row) != len(names) for row in values):
        raise NoiseFailed(f"{path}: rows of unequal length")
    return {name: [row[column] for row in values] for column, name in enumerate(names)}


def crossing(times, values, level, rising):
    """First time the values cross the level in the given direction, or None."""
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            return times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
    return None


def sample(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise NoiseFailed(f"no sample at {at:.4e} s (waveform ends at {times[-1]:.4e} s)")
    for k in range(1, len(times)):
        if times[k] >= at:
            span = times[k] - times[k - 1]
            return values[k] if span <= 0 else values[k - 1] + (values[k] - values[k - 1]) * (at - times[k - 1]) / span
    return values[-1]


def shape(core, low, high, supply, gain=None):
    """Clock edge, window, the buses' gain and the levels of the integration points from the
    noiseless decisions (waves). The window is the faster decision's: the one farther from the
    threshold, so a die whose threshold sits near a probe still has one. Without low, the gain is
    the one given (another condition's)."""
    waves = [wave for wave in (low, high) if wave is not None]
    edges, decided = [], []
    for wave in waves:
        for key in ("time", "v(clk)", "v(inp)", "v(inn)", "v(msplit)"):
            if key not in wave:
                raise NoiseFailed(f"waveform without {key}")
        edge = crossing(wave["time"], wave["v(clk)"], supply / 2, rising=False)
        if edge is None:
            raise NoiseFailed("the clock never fell")
        edges.append(edge)
        end = crossing(wave["time"], wave["v(msplit)"], SPLIT, rising=True)
        if end is not None:
            decided.append(end - edge)
    if not decided:
        raise NoiseFailed(f"the latch did not regenerate within {SETTLE * 1e9:g} ns on either side of the level")
    span = min(decided)
    edge = max(edges)
    point = {"te": edge, "ts": edge + span}

    def level(wave, nodes, at):
        return statistics.fmean(sample(wave["time"], wave[f"v({node})"], at) for node in nodes)

    pair_nodes = ["m_" + node for node, group in core.held.items() if group == "hpq"]
    cross_nodes = ["m_" + node for node, group in core.held.items() if group == "hd"]
    for tag, fraction in (("a", 0.5), ("b", CROSS_POINT)):
        at = edge + fraction * span
        for key, nodes in (("bus", ["inp", "inn"]), ("hpq", pair_nodes), ("hd", cross_nodes)):
            point[tag + key] = statistics.fmean(level(wave, nodes, at) for wave in waves)
    if low is None:
        if gain is None:
            raise NoiseFailed("one probe and no gain of the buses")
        point["kbus"] = gain
        return point
    at = edge + 0.5 * span
    differences = [sample(wave["time"], wave["v(inp)"], at) - sample(wave["time"], wave["v(inn)"], at) for wave in (low, high)]
    point["kbus"] = (differences[1] - differences[0]) / (2 * PROBE)
    return point


def parse_points(text, count):
    """Densities {condition: {device: S}} (and the input's) and {condition: {device: (gm, ids)}}."""
    gains, densities = {}, {}
    for kind, index, key, rest in POINT.findall(text):
        index = int(index)
        try:
            numbers = [float(word) for word in rest.split()]
        except ValueError:
            raise NoiseFailed(f"garbled line: {kind} {index} {key} {rest}") from None
        if kind == "gain":
            if len(numbers) != 2:
                raise NoiseFailed(f"garbled line: {kind} {index} {key} {rest}")
            gains.setdefault(index, {})[key] = tuple(numbers)
        else:
            if len(numbers) != 3 or numbers[1] <= 0 or numbers[2] <= 0:
                raise NoiseFailed(f"garbled density: {index} {key} {rest}")
            dev, total, referred = numbers
            # the device's own output density over the gain from its source
            densities.setdefault(index, {})[key] = (referred if key == "input" else dev * referred / total) ** 2
    for index in range(count):
        if index not in densities:
            raise NoiseFailed(f"condition {index}: no densities")
    return gains, densities


def window(points, index):
    """Clock edge at the latch and the time from it to the regeneration."""
    edge, span = points[index]["te"], points[index]["ts"] - points[index]["te"]
    if not span > 0:
        raise NoiseFailed(f"condition {index}: no integration window ({span})")
    return edge, span


def figure(points, densities, index):
    """The latch's .noise figure at one condition, referred to the buses before the edge (divided by
    the buses' gain)."""
    _, span = window(points, index)
    gain = points[index]["kbus"]
    if not 0.05 < gain < 1.5:
        raise NoiseFailed(f"condition {index}: the buses pass {gain} of a difference to the latch")
    if "input" not in densities.get(index, {}):
        raise NoiseFailed(f"condition {index}: no input density")
    return math.sqrt(densities[index]["input"] / (2 * span)) / gain


def sizing(core, points, densities, index, step):
    """Per-device sigma of the noise sources and the latch's .noise figure at one condition."""
    found = densities.get(index, {})
    missing = [name for name in core.noisy if name not in found]
    if missing:
        raise NoiseFailed(f"condition {index}: no density for {', '.join(missing)}")
    sigmas = {name: math.sqrt(density(core, name, points[index], found) / (2 * step)) for name in core.noisy}
    return sigmas, figure(points, densities, index)


def idle(core, name, point):
    """A drain-mode device that barely conducts at its point: its .noise density there says nothing of
    the weak inversion it will regenerate in."""
    _, ids = point.get(f"gm_{name}", (0.0, 0.0))
    return core.mode[name] == "drain" and abs(ids) < IDLE


def density(core, name, point, found):
    """The density that sizes a device's source: .noise's, or shot noise (2 q per ampere of the
    source's current scale) for an idle device."""
    return 2 * CHARGE if idle(core, name, point) else found[name]


def parse_trials(text):
    """{name: [(difference, one)]} and the number of decisions still open after SETTLE (metastable near
    the threshold: each counts by the sign its outputs had reached)."""
    trials, slow = {}, 0
    for name, first, second in TRIAL.findall(text):
        try:
            first, second = float(first), float(second)
        except ValueError:
            raise NoiseFailed(f"garbled line: noisy {name} {first} {second}") from None
        if not math.isfinite(first) or not math.isfinite(second) or second == 0:
            raise NoiseFailed(f"garbled line: noisy {name} {first} {second}")
        slow += abs(second) < latch.UNDECIDED
        trials.setdefault(name, []).append((first, second > 0))
    return trials, slow


def point_run(core, name, conditions, code=CODE, full=None, bisect=None):
    """Noiseless decisions, then the densities at each (vdd, temp, level), on the coarse grid: two
    processes. Conditions in full (all by default) get both probes and every device's density, the
    others one probe (the buses' gain of the first full one) and the input's density; bisect names
    a condition whose noiseless threshold is found too (to 0.375 mV: the staircases find the rest).
    Returns the signature, {condition: point} (shape()), densities and the threshold."""
    full = range(len(conditions)) if full is None else full
    if not full:
        raise NoiseFailed("no condition to size the sources at")
    script = Script(core, conditions[0][0])
    for index, (vdd, temp, level) in enumerate(conditions):
        script.condition(vdd, temp)
        script.waves(index, level, name, index in full)
        if index == bisect:
            script.threshold("quiet", code, level, centre=0.0, span=BISECT[0], rounds=BISECT[1])
    deck = circuit(core, conditions[0][0], conditions[0][2], code)
    found, text = spice.run(f"{name}_waves", deck + script.text())
    quiet = latch.threshold(latch.parse(text)[0].get("quiet", [])) if bisect is not None else None
    where = spice.folder()
    points = {}
    for index in sorted(range(len(conditions)), key=lambda each: each not in full):
        low = read_wave(where / f"{name}_{index}_lo.dat") if index in full else None
        gain = points[min(full)]["kbus"] if index not in full else None
        points[index] = shape(core, low, read_wave(where / f"{name}_{index}_hi.dat"), conditions[index][0], gain)
    script = Script(core, conditions[0][0])
    for index, (vdd, temp, level) in enumerate(conditions):
        script.condition(vdd, temp)
        script.point(index, points[index], index in full)
    _, text = spice.run(name, deck + script.text())
    gains, densities = parse_points(text, len(conditions))
    for index in points:
        points[index].update({f"gm_{key}": value for key, value in gains.get(index, {}).items()})
    return found, points, densities, quiet


def noisy_run(core, name, condition, code, step, sets, centre):
    """The noiseless threshold, then noisy decisions around it at one (vdd, temp, level), on the grid of
    the noise sources; sets are (name, gate sigmas, bus sigma, guess, count); centre is the noiseless
    threshold (point_run's). Returns the signature and {set name: [(difference, one)]}."""
    vdd, temp, level = condition
    script = Script(core, vdd, step)
    script.condition(vdd, temp)
    script.code(code)
    script.lines += [f"let low = {centre:.7e}", f"let high = {centre:.7e}"]
    for tag, sigmas, bus, guess, count in sets:
        script.scales(sigmas, bus)
        script.noisy(tag, level, guess, count)
    found, text = spice.run(name, circuit(core, vdd, level, code, step) + script.text())
    trials, slow = parse_trials(text)
    if slow:
        print(f"noise: {slow} decisions still open after {SETTLE * 1e9:g} ns (metastable), each counted by its sign")
    for tag, _, _, _, count in sets:
        if len(trials.get(tag, [])) != count:
            raise NoiseFailed(f"{tag}: {len(trials.get(tag, []))} decisions of {count}")
    return found, trials


def estimate(conditions, levels, code=CODE, calibrate=0, decisions=CALIBRATION, signature=None, name="noise"):
    """Input-referred rms noise (latch plus buses) at each (vdd, temp), with each pair level given.

    The latch part is the .noise figure at each condition scaled by one transient estimate at the
    condition calibrate (the transient over the .noise figure there; the other conditions take its
    buses' gain, 0.52 to 0.59 over the corners); the buses' part is the charging estimate at each
    temperature. Both are estimates. With signature given, the die must match."""
    core = Core(netlist_text())
    points_at = [(vdd, temp, level) for (vdd, temp), level in zip(conditions, levels)]
    if len(points_at) != len(conditions):
        raise NoiseFailed(f"{len(levels)} levels for {len(conditions)} conditions")
    found, points, densities, quiet = point_run(core, f"{name}_point", points_at, code, (calibrate,), calibrate)
    drawn = found.get("sig_cmp")
    if signature is not None and (drawn is None or abs(drawn - signature) > 1e-9):
        raise NoiseFailed(f"the noise deck drew another die: signature {drawn} against {signature}")
    dotnoise = [figure(points, densities, index) for index in range(len(points_at))]
    buses = [bus_sigma(temp) for _, temp, _ in points_at]
    step = noise_step(window(points, calibrate)[1])
    sigmas, _ = sizing(core, points, densities, calibrate, step)
    guess = GUESS * dotnoise[calibrate]
    trials = noisy_run(core, name, points_at[calibrate], code, step, [("latch", sigmas, 0.0, guess, decisions)], quiet)[1]["latch"]
    try:
        _, transient, error = probit(trials)
    except NoiseFailed as failure:
        # rare with the staircases (noise far below the guess): once more at half the guess
        print(f"noise: {failure}; {decisions} more decisions at half the guess")
        trials += noisy_run(core, f"{name}_more", points_at[calibrate], code, step,
                            [("latch", sigmas, 0.0, guess / 2, decisions)], quiet)[1]["latch"]
        _, transient, error = probit(trials)
        decisions *= 2
    ratio = transient / dotnoise[calibrate]
    print(f"noise: latch {transient * 1e6:.1f} +- {error * 1e6:.1f} uV rms by {decisions} decisions at "
          f"{conditions[calibrate][0]} V, {conditions[calibrate][1]} C against {dotnoise[calibrate] * 1e6:.1f} uV by .noise: "
          f"every condition's .noise figure times {ratio:.3f}, buses added (estimates)")
    totals = []
    for index, (vdd, temp, level) in enumerate(points_at):
        latch_part = ratio * dotnoise[index]
        totals.append(math.sqrt(latch_part ** 2 + 2 * buses[index] ** 2))
        print(f"noise: {vdd} V {temp} C level {level * 1e3:.0f} mV: latch {latch_part * 1e6:.1f}, "
              f"buses {math.sqrt(2) * buses[index] * 1e6:.1f}, total {totals[-1] * 1e6:.1f} uV rms")
    return totals


def describe(core, name, point, found, temp):
    """The device's drain current density, gm, and the gamma that they imply, at its point."""
    gm, ids = point.get(f"gm_{name}", (float("nan"), float("nan")))
    if idle(core, name, point):
        return f"{name} ({core.group[name]}, {core.mode[name]}) idle at its point ({ids * 1e9:.3f} nA): shot noise"
    current = found[name] * abs(ids) if core.mode[name] == "drain" else found[name] * gm * gm
    gamma = current / (4 * BOLTZMANN * (temp + 273.15) * gm) if gm > 0 else float("nan")
    return (f"{name} ({core.group[name]}, {core.mode[name]}) {math.sqrt(current) * 1e12:.3f} pA/rtHz at "
            f"{SPOT / 1e6:g} MHz, gm {gm * 1e6:.2f} uS, ids {ids * 1e6:.2f} uA, gamma {gamma:.2f}")


def main(argv):
    """The bench at signoff's condition: optional level=V and decisions=N (each of two sets)."""
    options = dict(item.split("=", 1) for item in argv)
    where = spice.conditions()
    level = float(options["level"]) if "level" in options else input_level(where["process"], where["vdd"], where["temp"])
    count = int(options.get("decisions", DECISIONS))
    core = Core(netlist_text())
    print("noise: estimates, both: transient decisions with device noise sources sized from .noise, and the "
          ".noise figure; ngspice has no periodic noise analysis")
    print(f"noise devices: {' '.join(core.noisy)}")

    condition = (where["vdd"], where["temp"], level)
    found, points, densities, quiet = point_run(core, "noise_point", [condition], bisect=0)
    span = window(points, 0)[1]
    step = noise_step(span)
    sigmas, dotnoise = sizing(core, points, densities, 0, step)
    bus = bus_sigma(where["temp"])
    for name in core.noisy:
        print("noise: " + describe(core, name, points[0], densities[0], where["temp"]) +
              f", source sigma {sigmas[name]:.4g} a {step * 1e12:.0f} ps step")
    dotnoise_all = math.sqrt(dotnoise ** 2 + 2 * bus ** 2)
    found, trials = noisy_run(core, "noise", condition, CODE, step,
                              [("latch", sigmas, 0.0, GUESS * dotnoise, count),
                               ("all", sigmas, bus, GUESS * dotnoise_all, count)], quiet)
    # both sets inform the latch's sigma: the buses' variance is known and added in the second
    _, joint, joint_se = probit(trials["latch"] + trials["all"],
                                [0.0] * len(trials["latch"]) + [2 * bus ** 2] * len(trials["all"]))
    spread = math.sqrt(joint ** 2 + 2 * bus ** 2)
    figures = {
        "level_mv": level * 1e3, "bus_level_mv": points[0]["abus"] * 1e3, "bus_gain": points[0]["kbus"],
        "window_ps": span * 1e12, "noise_step_ps": step * 1e12, "threshold_mv": quiet * 1e3,
        "noise_uv": spread * 1e6, "noise_se_uv": joint * joint_se / spread * 1e6,
        "noise_latch_uv": joint * 1e6, "noise_latch_se_uv": joint_se * 1e6,
        "noise_bus_uv": math.sqrt(2) * bus * 1e6,
        "noise_dotnoise_uv": dotnoise_all * 1e6, "noise_dotnoise_latch_uv": dotnoise * 1e6,
        "latch_ratio": joint / dotnoise}
    for tag in ("latch", "all"):
        try:
            mu, sigma, se = probit(trials[tag])
        except NoiseFailed as failure:
            print(f"noise: the {tag} set alone gives no fit ({failure}); the joint fit stands")
            continue
        figures[f"set_{tag}_uv"], figures[f"set_{tag}_se_uv"] = sigma * 1e6, se * 1e6
        figures[f"set_{tag}_shift_uv"] = (mu - quiet) * 1e6
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    print(f"sig_cmp = {found.get('sig_cmp', float('nan'))}")
    print("noise: noise_uv, noise_latch_uv, noise_dotnoise_uv and the set figures are estimates; "
          "noise_bus_uv is the charging estimate of the two buses (physics, not a simulation), added to the "
          "second set's decisions as held sources; noise_uv and noise_latch_uv fit both sets (probit)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationFailed, latch.MeasureFailed, NoiseFailed) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        sys.exit(1)
