"""Running circuit against the array deck: one die, all 32 pairs, at the run's corner (DR-26, DR-31).

The running deck is sawgrass_top with its latch running, one pair a cycle as the chip reads them: a 100 ns
clock with 50 ns of evaluation through a kit buffer, ch_en = sel & clk from kit and2 cells on the clock
net, each through the buffer the flow puts on a port (as tb/chip.py), sel from PWL sources through kit
buffers, set 0.2 ns after the clock's fall as the logic does. It prints each pair's V1 - V2 at the sampling
edge (clk falling through SAMPLE of the supply), the delay from the selected CH's half rise to FL's fall
(VDD/2) and each bus's least level in the 10 ns after clk's rise. The array deck (die.read_array, latch held
in reset, the deck enrolment and the chip bench's reference use) gives the same at the same condition.

Figures: dv_gap_mv, the largest |running - array| V1 - V2 over the pairs; fl_gap_ns, |running - array| of
the CH-to-FL delay, each the mean over the 32 reads (ch_fl_running_ns, ch_fl_array_ns); beside it the
largest gap of one read (fl_pair_gap_ns, fl_pair), which holds the time step's scatter.
"""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import die  # noqa: E402
import spice  # noqa: E402

PERIOD = 100e-9
HIGH = 50e-9
# the clock high until FIRST falls, a low phase in which the latch decides and flushes, then the reads
FIRST = 20e-9
EDGE = 0.15e-9
SIG_CELL = "@n.xtop." + die.CELL_SIGNATURE[len("@n."):]
LINE = re.compile(r"^\s*run\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
UNFLUSHED = re.compile(r"^\s*unflushed\s+(\d+)\s*$", re.M)


class RunningFailed(ValueError):
    pass


def rise(k):
    return FIRST + (PERIOD - HIGH) + k * PERIOD


def running_deck(vdd, pairs=die.PAIRS):
    """The whole circuit reading pairs 0 .. pairs - 1, one a cycle."""
    lines = [spice.head(["cmp_core", "puf_array", "sawgrass_top"]),
             "xtop clk " + " ".join(f"ch_en{k}" for k in range(die.PAIRS)) +
             " chr_en test t0 t1 t2 t3 t4 t5 resp vdd 0 sawgrass_top",
             f'.include "{spice.KIT_STDCELLS}"',
             f"vdd vdd 0 {vdd}", f"vdig vdig 0 {vdd}",
             "* clock through a kit buffer; it starts high",
             "xbclk clk sclk vdig 0 sg13g2_buf_1"]
    points = [f"0 {vdd}", f"{FIRST:.4e} {vdd}", f"{FIRST + EDGE:.4e} 0"]
    for k in range(pairs):
        points += [f"{rise(k):.4e} 0", f"{rise(k) + EDGE:.4e} {vdd}", f"{rise(k) + HIGH:.4e} {vdd}",
                   f"{rise(k) + HIGH + EDGE:.4e} 0"]
    lines += ["vclk sclk 0 pwl(" + " ".join(points) + ")",
              "* fl held high for the operating point only: a defined start with clk high",
              f".ic v(xtop.fl)={vdd}",
              "* sel & clk and test & clk: kit and2 cells on the clock net, each through a port's buffer"]
    lines += [f"xa_ch_en{k} ch_en{k}_and sel{k} clk vdig 0 sg13g2_and2_1" for k in range(die.PAIRS)]
    lines += ["xa_chr_en chr_en_and test clk vdig 0 sg13g2_and2_1"]
    lines += [f"xb_ch_en{k} ch_en{k} ch_en{k}_and vdig 0 sg13g2_buf_1" for k in range(die.PAIRS)]
    lines += ["xb_chr_en chr_en chr_en_and vdig 0 sg13g2_buf_1",
              "* sel, test and the code (32, th off) through kit buffers; resp loaded by a buffer",
              "xb_test test 0 vdig 0 sg13g2_buf_1"]
    lines += [f"xb_t{bit} t{bit} {'vdig' if bit == 5 else 0} vdig 0 sg13g2_buf_1" for bit in range(6)]
    lines += ["xbresp resp_d resp vdig 0 sg13g2_buf_1"]
    lines += [f"xb_sel{k} sel{k} ssel{k} vdig 0 sg13g2_buf_1" for k in range(die.PAIRS)]
    for k in range(die.PAIRS):
        if k < pairs:
            on, off = rise(k) - (PERIOD - HIGH) + die.SEL_DELAY, rise(k) + HIGH + die.SEL_DELAY
            lines.append(f"vsel{k} ssel{k} 0 pwl(0 0 {on:.4e} 0 {on + EDGE:.4e} {vdd} {off:.4e} {vdd} {off + EDGE:.4e} 0)")
        else:
            lines.append(f"vsel{k} ssel{k} 0 0")
    stop = rise(pairs - 1) + HIGH + 5e-9
    half = vdd / 2
    # reltol is the header's 1e-4 and the cap 0.4 ns, as the whole-circuit transient (tb/chip.py); no KLU
    control = ["set noaskquit",
               "save v(clk) v(xtop.v1) v(xtop.v2) v(xtop.fl) " + " ".join(f"v(xtop.ch{k})" for k in range(pairs)),
               f"let sig = {SIG_CELL} * 1000", "echo sig_cell = $&sig",
               f"tran 0.1n {stop:.4e} 0 0.4n"]
    # the flush before each read: FL above VDD/2 in the low phase before it
    for k in range(pairs):
        control += [f"meas tran fm{k} max v(xtop.fl) from={rise(k) - (PERIOD - HIGH) + 1e-9:.4e} to={rise(k) - 0.5e-9:.4e}",
                    f"if fm{k} < {half:.4g}", f"echo unflushed {k}", "end"]
    for k in range(pairs):
        control += [f"meas tran te{k} when v(clk)={die.SAMPLE * vdd:.4g} fall=1 from={rise(k):.4e}",
                    f"meas tran va{k} find v(xtop.v1) at=te{k}", f"meas tran vb{k} find v(xtop.v2) at=te{k}",
                    f"meas tran tc{k} when v(xtop.ch{k})={half:.4g} rise=1",
                    f"meas tran tf{k} when v(xtop.fl)={half:.4g} fall=1 from={rise(k) - 1e-9:.4e}",
                    f"meas tran na{k} min v(xtop.v1) from={rise(k):.4e} to={rise(k) + 10e-9:.4e}",
                    f"meas tran nb{k} min v(xtop.v2) from={rise(k):.4e} to={rise(k) + 10e-9:.4e}",
                    f"let dv = va{k} - vb{k}", f"let dl = tf{k} - tc{k}",
                    f"echo run {k} $&dv $&dl $&na{k} $&nb{k}"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def parse_running(text, pairs=die.PAIRS):
    """[(V1 - V2, CH-to-FL delay, least V1, least V2)] * pairs from the running deck's log.

    A read without its flush, a pair missing, repeated or garbled fails."""
    for k in UNFLUSHED.findall(text):
        raise RunningFailed(f"no flush before the read of pair {k}")
    found = {}
    for k, *values in LINE.findall(text):
        try:
            row = tuple(float(value) for value in values)
        except ValueError:
            raise RunningFailed(f"garbled read of pair {k}: {' '.join(values)}") from None
        if int(k) in found:
            raise RunningFailed(f"pair {k} read twice")
        found[int(k)] = row
    if sorted(found) != list(range(pairs)):
        raise RunningFailed(f"{pairs - len(found)} pairs not read")
    return [found[k] for k in range(pairs)]


def gaps(running, array):
    """(worst |dV gap| in V, its pair, |gap| of the mean CH-to-FL delays in s, worst pair's |delay gap| in s,
    its pair) over the pairs; the first pair on a tie.

    The delay is the same circuit in every read; its read-to-read scatter (up to 0.2 ns at slow in the
    running deck) is the time step's, so the row takes the means over the 32 reads."""
    if len(running) != len(array) or not running:
        raise RunningFailed(f"{len(running)} running reads against {len(array)} array reads")
    dv = max(range(len(running)), key=lambda k: (abs(running[k][0] - array[k][0]), -k))
    dl = max(range(len(running)), key=lambda k: (abs(running[k][1] - array[k][1]), -k))
    mean = abs(sum(row[1] for row in running) - sum(row[1] for row in array)) / len(running)
    return abs(running[dv][0] - array[dv][0]), dv, mean, abs(running[dl][1] - array[dl][1]), dl


def main():
    run = spice.conditions()
    vdd, temp = run["vdd"], run["temp"]
    began = time.monotonic()
    found, text = spice.run("running", running_deck(vdd), title="whole circuit, latch running, 32 reads")
    print(f"running_s = {time.monotonic() - began:.1f}", flush=True)
    signature_run, = spice.need(found, "sig_cell", where="running")
    running = parse_running(text)
    began = time.monotonic()
    reads, _, signature_array, starts = die.read_array([(vdd, temp)], name="array", starts=True)
    print(f"array_s = {time.monotonic() - began:.1f}", flush=True)
    report(running, reads[0], starts[0], signature_run, signature_array)


def report(running, reads, starts, signature_run, signature_array):
    """Print each pair's two reads and starts, then the figures; the same die in both decks, else a failure."""
    if abs(signature_run - signature_array) > 1e-9:
        raise RunningFailed(f"different dies: signature {signature_run} running, {signature_array} array")
    array = [(dv, delay, low1, low2) for (dv, _), (delay, low1, low2) in zip(reads, starts)]
    print(f"sig_cell = {signature_run:.6f}")
    print("pair  running dv (mV)  array dv (mV)  gap (mV)  ch-fl running (ns)  ch-fl array (ns)  "
          "v1 min running/array (mV)  v2 min running/array (mV)")
    for k, (mine, theirs) in enumerate(zip(running, array)):
        print(f"pair {k:2d} {1e3 * mine[0]:+.4f} {1e3 * theirs[0]:+.4f} {1e3 * (mine[0] - theirs[0]):+.4f} "
              f"{1e9 * mine[1]:.4f} {1e9 * theirs[1]:.4f} {1e3 * mine[2]:.1f} {1e3 * theirs[2]:.1f} "
              f"{1e3 * mine[3]:.1f} {1e3 * theirs[3]:.1f}")
    dv_gap, dv_pair, fl_gap, fl_worst, fl_pair = gaps(running, array)
    print(f"dv_gap_mv = {1e3 * dv_gap:.4f}")
    print(f"dv_gap_pair = {dv_pair}")
    print(f"fl_gap_ns = {1e9 * fl_gap:.4f}")
    print(f"ch_fl_running_ns = {1e9 * sum(row[1] for row in running) / len(running):.4f}")
    print(f"ch_fl_array_ns = {1e9 * sum(row[1] for row in array) / len(array):.4f}")
    print(f"fl_pair_gap_ns = {1e9 * fl_worst:.4f}")
    print(f"fl_pair = {fl_pair}")
    print(f"bus_min_running_mv = {1e3 * min(min(row[2], row[3]) for row in running):.1f}")
    print(f"bus_min_array_mv = {1e3 * min(min(row[2], row[3]) for row in array):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, die.DieFailed, RunningFailed) as failure:
        print(f"running: {failure}", file=sys.stderr)
        sys.exit(1)
