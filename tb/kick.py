"""Kick bench: how far below ground the latch pushes the floating buses at the start of a read (DR-26, DR-30).

Two decks of the same die: the whole macro running, and a baseline with the latch held in reset whose fl_drv
takes the running deck's decisions through kit buffers (DR-32), so the two differ only in the latch.
"""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import die  # noqa: E402
import latch  # noqa: E402
import spice  # noqa: E402

PERIOD = 100e-9
START = 20e-9
HIGH = 50e-9
EDGE = 0.15e-9
CYCLES = 3
STOP = START + CYCLES * PERIOD
# the last clk rise and the low phase before it
LAST_RISE = START + (CYCLES - 1) * PERIOD
SIG_CELL = "@n.xtop." + die.CELL_SIGNATURE[len("@n."):]
# the selected pair's flush device on each bus
FLUSH = {"v1": "@n.xtop.xarray.xa0.xmf.nsg13_hv_nmos[vth]", "v2": "@n.xtop.xarray.xb0.xmf.nsg13_hv_nmos[vth]"}
NODES = ["clk", "xtop.clkd", "xtop.fl", "xtop.v1", "xtop.v2", "xtop.outp", "xtop.outn", "xtop.ch0"]
# the waveforms by name: the nodes above without xtop., then the tail and the two thresholds
NAMES = [node.split(".")[-1] for node in NODES] + ["tail", "vth_v1", "vth_v2"]


class KickFailed(ValueError):
    pass


def base_top(text):
    """sawgrass_top's text as sawgrass_base: xcmp's clock on a port 'hold', fl_drv's decision inputs on ports dp, dn.

    Only those three lines change, so the instance order, and with it the mismatch draw, stays sawgrass_top's."""
    for pattern, new in ((r"(?m)^\.subckt sawgrass_top (.*\bresp vdd vss)[ \t]*$", r".subckt sawgrass_base \1 hold dp dn"),
                         (r"(?m)^xcmp v1 v2 clkd ", "xcmp v1 v2 hold "),
                         (r"(?m)^xfl clk outp outn fl vdd vss fl_drv[ \t]*$", "xfl clk dp dn fl vdd vss fl_drv")):
        text, count = re.subn(pattern, new, text)
        if count != 1:
            raise KickFailed(f"sawgrass_top: '{pattern}' matched {count} times, not once")
    return text


def tail_node(netlist, instance="xtop.xcmp"):
    """The latch's tail: xlatch.tail in the schematic, xlatch_tail in the extracted core."""
    body = re.search(r"(?ims)^\s*\.subckt\s+cmp_core\b(.*?)^\s*\.ends", netlist)
    if not body or re.search(r"(?im)^\s*xlatch\s.*\bsa_latch\s*$", body.group(1)):
        return f"{instance}.xlatch.tail"
    if re.search(r"(?i)\bxlatch_tail\b", body.group(1)):
        return f"{instance}.xlatch_tail"
    raise KickFailed("the extracted cmp_core has no node xlatch_tail")


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points) + ")"


def clock(vdd):
    # high from the start through the first high phase, as tb/flush.sp
    points = [(0, vdd)]
    for n in range(CYCLES):
        rise = START + n * PERIOD
        if n:
            points += [(rise, 0), (rise + EDGE, vdd)]
        points += [(rise + HIGH, vdd), (rise + HIGH + EDGE, 0)]
    return pwl(points)


def replay(edges, vdd):
    """PWL of a decision output: each (time, rising) edge at VDD/2 with EDGE of ramp about it, from low."""
    points, level = [(0, 0)], 0
    for moment, rising in edges:
        if rising == bool(level):
            raise KickFailed(f"replay: two {'rises' if rising else 'falls'} in a row at {moment:.4e}")
        if moment - EDGE / 2 <= points[-1][0]:
            raise KickFailed(f"replay: edges out of order at {moment:.4e}")
        new = vdd if rising else 0
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, new)]
        level = new
    return pwl(points)


def deck(name, vdd, tail, baseline=None):
    """The macro driven as the logic drives it; with baseline = (outp edges, outn edges), the held-latch copy."""
    lines = [spice.head(["cmp_core", "puf_array", "sawgrass_top"])]
    pins = "xtop clk " + " ".join(f"en{k}" for k in range(die.PAIRS)) + " chr_en test t0 t1 t2 t3 t4 t5 resp vdd 0"
    if baseline is None:
        lines.append(pins + " sawgrass_top")
    else:
        text = (spice.ROOT / "analog" / "sawgrass_top.spice").read_text()
        lines += [base_top(text), pins + " hold dp dn sawgrass_base"]
    lines += [f'.include "{spice.KIT_STDCELLS}"',
              f"vdd vdd 0 {vdd}",
              f"vdig vdig 0 {vdd}",
              # the logic's timing (tb/linefire.sp, tb/chip.py): ch_en = sel & clk on the macro's clock net, so
              # ch0 rises a gate after clk as in silicon and the kick is seen against the line's own rise
              "* clock through a kit buffer onto the pin and the gating cells",
              f"vclk sclk 0 {clock(vdd)}",
              "xbclk clk sclk vdig 0 sg13g2_buf_4",
              "* sel & clk, test & clk: kit and2 cells as the flow builds them; pair 0 read every cycle",
              "xand0 en0 sel0 clk vdig 0 sg13g2_and2_1"]
    lines += [f"xand{k} en{k} 0 clk vdig 0 sg13g2_and2_1" for k in range(1, die.PAIRS)]
    lines += ["xandr chr_en 0 clk vdig 0 sg13g2_and2_1",
              "xbsel sel0 vdig vdig 0 sg13g2_buf_1",
              "xbtest test 0 vdig 0 sg13g2_buf_1"]
    lines += [f"xbt{bit} t{bit} 0 vdig 0 sg13g2_buf_1" for bit in range(5)]
    lines += ["xbt5 t5 vdig vdig 0 sg13g2_buf_1",
              "xbresp resp_out resp vdig 0 sg13g2_buf_1"]
    if baseline is not None:
        outp, outn = baseline
        lines += ["* the latch held in reset",
                  "xbhold hold vdig vdig 0 sg13g2_buf_1",
                  "* fl_drv's decision inputs: the running deck's output edges, replayed; the buffers set fl",
                  "* a buffer's delay later than the latch did, tens of ns before the clk rise that the kick follows",
                  f"vdp sdp 0 {replay(outp, vdd)}",
                  "xbdp dp sdp vdig 0 sg13g2_buf_1",
                  f"vdn sdn 0 {replay(outn, vdd)}",
                  "xbdn dn sdn vdig 0 sg13g2_buf_1"]
    lines += ["* a defined start: clk high, fl held high for the operating point only",
              f".ic v(xtop.fl)={vdd}"]
    vectors = [f"v({node})" for node in NODES + [tail]] + [FLUSH["v1"], FLUSH["v2"]]
    control = ["set noaskquit", "save " + " ".join(vectors),
               f"let sig = {latch.signature('xtop.xcmp')} * 1000", "echo sig_cmp = $&sig",
               f"let sig = {SIG_CELL} * 1000", "echo sig_cell = $&sig",
               f"tran 0.05n {STOP:.4e} 0 0.1n",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}.txt " + " ".join(vectors)]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def read_waves(text, names=NAMES):
    """(time, {name: wave}) from wrdata's text: a header, then rows of time and one number a name."""
    columns = len(names)
    rows = text.strip().splitlines()
    if len(rows) < 3:
        raise KickFailed("waveform: no data")
    if len(rows[0].split()) != columns + 1:
        raise KickFailed(f"waveform: header has {len(rows[0].split())} columns, not {columns + 1}")
    times, waves = [], [[] for _ in range(columns)]
    for row in rows[1:]:
        words = row.split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise KickFailed(f"waveform: garbled row '{row.strip()}'") from None
        if len(numbers) != columns + 1:
            raise KickFailed(f"waveform: row of {len(numbers)} numbers, not {columns + 1}")
        if times and numbers[0] < times[-1]:
            raise KickFailed(f"waveform: time goes back at {numbers[0]:.4e}")
        times.append(numbers[0])
        for column, value in zip(waves, numbers[1:]):
            column.append(value)
    return times, dict(zip(names, waves))


def crossings(times, wave, level):
    """Every (time, rising) where wave passes level, linearly interpolated."""
    found = []
    for k in range(1, len(times)):
        a, b = wave[k - 1] - level, wave[k] - level
        if (a < 0 <= b) or (a >= 0 > b):
            at = times[k - 1] + (times[k] - times[k - 1]) * a / (a - b)
            found.append((at, b >= 0))
    return found


def cross(times, wave, level, rising, after, what):
    """First crossing of level in the given direction after a time; failing if there is none."""
    for at, up in crossings(times, wave, level):
        if up == rising and at > after:
            return at
    raise KickFailed(f"{what}: no {'rise' if rising else 'fall'} through {level:.4g} after {after:.4e}")


def at(times, wave, when):
    if not times[0] <= when <= times[-1]:
        raise KickFailed(f"{when:.4e} lies outside the run")
    for k in range(1, len(times)):
        if times[k] >= when:
            span = times[k] - times[k - 1]
            share = (when - times[k - 1]) / span if span > 0 else 1
            return wave[k - 1] + share * (wave[k] - wave[k - 1])
    return wave[-1]


def lowest(times, wave, start, end):
    """Minimum of wave over [start, end], its ends interpolated."""
    if not start < end:
        raise KickFailed(f"minimum over an empty span {start:.4e} to {end:.4e}")
    inside = [value for moment, value in zip(times, wave) if start < moment < end]
    return min(inside + [at(times, wave, start), at(times, wave, end)])


def window(times, clk, vdd):
    """The last clk rise at VDD/2 and the sampling edge after it (clk falling through 0.9 VDD)."""
    rise = cross(times, clk, vdd / 2, True, LAST_RISE - 5e-9, "clk")
    return rise, cross(times, clk, die.SAMPLE * vdd, False, rise, "clk")


def minima(times, waves, vdd):
    """Each bus's minimum from clk's rise to the sampling edge."""
    rise, sample = window(times, waves["clk"], vdd)
    return lowest(times, waves["v1"], rise, sample), lowest(times, waves["v2"], rise, sample)


def latch_adds(running, base):
    """The larger over the buses of (baseline minimum - running minimum): how far below the baseline the latch takes a bus."""
    if len(running) != 2 or len(base) != 2:
        raise KickFailed("latch_adds: not two buses in each deck")
    return max(b - r for r, b in zip(running, base))


def decisions(times, waves, vdd):
    """Edges of outp and outn at VDD/2, and each low phase's single decision: one output rises, then falls."""
    outp, outn = crossings(times, waves["outp"], vdd / 2), crossings(times, waves["outn"], vdd / 2)
    for n in range(CYCLES):
        fall = START + n * PERIOD + HIGH
        rises = [moment for moment, up in outp + outn if up and fall < moment < fall + PERIOD - HIGH]
        if len(rises) != 1:
            raise KickFailed(f"low phase {n}: {len(rises)} outputs rose, not one")
    for name, edges in (("outp", outp), ("outn", outn)):
        if edges and edges[-1][1]:
            raise KickFailed(f"{name} is still high at the end of the run")
    return outp, outn


def timing(times, waves, vdd):
    """Tail above each bus as fl passes each flush device's threshold, ch0 to 90 %, and the low phase's budget."""
    clk, clkd, fl, outp, outn, tail = (waves[name] for name in ("clk", "clkd", "fl", "outp", "outn", "tail"))
    rise, _ = window(times, clk, vdd)
    found = {}
    for name in ("v1", "v2"):
        bus, vth = waves[name], waves[f"vth_{name}"]
        # the device's own threshold (the kit's vth operating parameter, with this die's mismatch) 1 ns before
        # clk's rise, fl high and the bus held at ground
        level = at(times, vth, rise - 1e-9)
        moment = cross(times, fl, level, False, rise - 2e-9, "fl")
        found[f"vth_{name}_mv"] = 1000 * level
        found[f"tail_{name}_mv"] = 1000 * (at(times, tail, moment) - at(times, bus, moment))
        found[f"fl_{name}_ns"] = 1e9 * (moment - rise)
    found["ch90_ns"] = 1e9 * (cross(times, waves["ch0"], 0.9 * vdd, True, rise, "ch0") - rise)
    # the low phase before the last rise: decision (first output at VDD/2), then clkd's rise, the reset
    fall = cross(times, clk, vdd / 2, False, LAST_RISE - PERIOD + HIGH - 5e-9, "clk")
    upper = [max(p, n) for p, n in zip(outp, outn)]
    decision = cross(times, upper, vdd / 2, True, fall, "outputs")
    reset = cross(times, clkd, vdd / 2, True, decision, "clkd")
    found["decide_ns"] = 1e9 * (decision - fall)
    found["reset_ns"] = 1e9 * (reset - decision)
    found["low_spare_ns"] = 1e9 * (rise - reset)
    return found


def simulate(name, vdd, tail, baseline=None):
    began = time.monotonic()
    found, _ = spice.run(name, deck(name, vdd, tail, baseline), title=f"kick, {name}")
    print(f"{name}_s = {time.monotonic() - began:.1f}", flush=True)
    signature = spice.need(found, "sig_cmp", "sig_cell", where=name)
    path = spice.folder() / f"{name}.txt"
    if not path.exists():
        raise KickFailed(f"{name}: ngspice wrote no {path.name}")
    return read_waves(path.read_text()), signature


def main():
    vdd = spice.conditions()["vdd"]
    tail = tail_node(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (times, waves), signature = simulate("kick_run", vdd, tail)
    running = minima(times, waves, vdd)
    figures = timing(times, waves, vdd)
    edges = decisions(times, waves, vdd)
    (base_times, base_waves), base_signature = simulate("kick_base", vdd, tail, baseline=edges)
    base = minima(base_times, base_waves, vdd)
    print(f"sig_cmp = {signature[0]:.6f}")
    print(f"sig_cell = {signature[1]:.6f}")
    print(f"base_sig_cmp = {base_signature[0]:.6f}")
    print(f"base_sig_cell = {base_signature[1]:.6f}")
    if any(abs(a - b) > 1e-9 for a, b in zip(signature, base_signature)):
        raise KickFailed("the running and baseline decks drew different dies")
    print(f"v1_min_mv = {1000 * running[0]:.2f}")
    print(f"v2_min_mv = {1000 * running[1]:.2f}")
    print(f"base_v1_min_mv = {1000 * base[0]:.2f}")
    print(f"base_v2_min_mv = {1000 * base[1]:.2f}")
    for name in ("vth_v1_mv", "vth_v2_mv", "fl_v1_ns", "fl_v2_ns", "tail_v1_mv", "tail_v2_mv",
                 "ch90_ns", "decide_ns", "reset_ns", "low_spare_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"latch_adds_mv = {1000 * latch_adds(running, base):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, latch.MeasureFailed, KickFailed) as failure:
        print(f"kick: {failure}", file=sys.stderr)
        sys.exit(1)
