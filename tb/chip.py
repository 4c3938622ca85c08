"""Chip bench: the whole circuit with its logic trims, enrols and reads one die, and the combined benches judge it.

The transient runs sawgrass_top with puf_ctrl and a bench-only host (tb/chip_host.sv) through d_cosim on
Icarus, at the corner's own supply and temperature. The reference is the array deck and the latch deck of
the same seed at the same conditions, noiseless, with the transient's code, and the trim search through
the die's own test path (tb/search.py) for the code.

The logic's outputs land 5 ps after its input events (d_cosim's delay), and sel & clk and test & clk are
kit and2 cells on the macro's clock net, so the lines follow the clock pin as in silicon (DR-20); the deck
prints the least time from tgb's rise and from the selected CH line's fall to the latch's fire. The seed
is signoff's sample number, plus CHIP_SEED_BASE when that is set (dies of a seed of the bench's own).
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import die  # noqa: E402
import latch  # noqa: E402
import search  # noqa: E402
import spice  # noqa: E402

PERIOD = 100e-9
START = 20e-9
CYCLES = 151
NOMINAL_STEP = 1.25e-3
TRIM = (1.2, 27.0)
KINDS = ("plus", "minus", "read")
SHIFTS = {"plus": die.MARGIN, "minus": -die.MARGIN, "read": 0}
HOST = re.compile(r"^\s*host\s+(.*?)\s*$", re.M)
SAMPLE_LINE = re.compile(r"^\s*sample\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s*$", re.M)
SIG_CELL = "@n.xtop." + die.CELL_SIGNATURE[len("@n."):]
SOURCES = ["rtl/trim_fsm.sv", "rtl/puf_ctrl.sv", "tb/chip_host.sv"]
# the logic's outputs a few ps after the clock edge that the analog blocks see (dr-20)
DELAY = "5p"
EDGE_NODES = ["xtop.clkd", "xtop.tgb"] + [f"xtop.ch{k}" for k in range(die.PAIRS)]


class ChipFailed(ValueError):
    pass


def clamp(code):
    return max(0, min(latch.CODES - 1, code))


def parse_host(text):
    """Code and answers the host printed: (code, {kind: [32 answers]}); anything missing or garbled fails."""
    code, loaded, ended = None, None, False
    answers = {kind: {} for kind in KINDS}
    for line in HOST.findall(text):
        words = line.split()
        if words[0] == "fail":
            raise ChipFailed("host: " + line)
        if words[0] == "end" and len(words) == 1:
            ended = True
        elif words[0] in ("code", "loaded") and len(words) == 2 and words[1].isdigit():
            if words[0] == "code":
                code = int(words[1])
            else:
                loaded = int(words[1])
        elif words[0] in KINDS and len(words) == 3 and words[1].isdigit() and words[2] in ("0", "1"):
            pair = int(words[1])
            if pair >= die.PAIRS or pair in answers[words[0]]:
                raise ChipFailed(f"host: pair {pair} out of range or read twice ({words[0]})")
            answers[words[0]][pair] = words[2] == "1"
        elif words[0] == "sat" and len(words) == 2:
            continue
        else:
            raise ChipFailed(f"host: garbled line '{line}'")
    if not ended:
        raise ChipFailed("host: the sequence did not finish inside the transient")
    if code is None or code >= latch.CODES:
        raise ChipFailed("host: no trim code")
    if loaded != code:
        raise ChipFailed(f"host: code {loaded} after the load, not {code}")
    for kind in KINDS:
        if sorted(answers[kind]) != list(range(die.PAIRS)):
            raise ChipFailed(f"host: {die.PAIRS - len(answers[kind])} {kind} answers missing")
    return code, {kind: [answers[kind][k] for k in range(die.PAIRS)] for kind in KINDS}


def compare(differences, levels, answers, code, code_ref):
    """Errors of the transient against the reference, the guard-band answers and the misses.

    differences[k] is pair k's V1 - V2; levels[k] is {code: threshold} at its common mode, holding the
    transient's code and code +- 7 (clamped to 0..63); answers is {kind: [32 answers]}. An answer that
    differs counts only where the reference is more than one step from its decision level (a miss);
    nearer, it is listed in the guard band. A code more than one from the combined trim counts one.
    guard and misses hold (kind, pair, code read at, distance in steps)."""
    if len(differences) != die.PAIRS or len(levels) != die.PAIRS:
        raise ChipFailed("compare: not one difference and one set of levels a pair")
    for kind in KINDS:
        if len(answers.get(kind, [])) != die.PAIRS:
            raise ChipFailed(f"compare: {kind} answers missing")
    high, low = clamp(code + die.MARGIN), clamp(code - die.MARGIN)
    errors = 1 if abs(code - code_ref) > 1 else 0
    guard, misses = [], []
    for k in range(die.PAIRS):
        try:
            step = (levels[k][high] - levels[k][low]) / (high - low)
        except (KeyError, ZeroDivisionError):
            raise ChipFailed(f"compare: pair {k} lacks the thresholds at {low} and {high}") from None
        if not step > 0:
            raise ChipFailed(f"compare: pair {k}: the threshold does not rise with the code ({step})")
        for kind in KINDS:
            read_at = clamp(code + SHIFTS[kind])
            level = levels[k][read_at]
            expected = differences[k] > level
            if answers[kind][k] != expected:
                distance = abs(differences[k] - level) / step
                if distance > 1:
                    errors += 1
                    misses.append((kind, k, read_at, distance))
                else:
                    guard.append((kind, k, read_at, distance))
    return errors, guard, misses


def parse_samples(text):
    """{kind: [32 x (V1 - V2, common mode, CH-to-FL delay)]} of the transient at each read's sampling edge.

    The deck prints every sampling edge with the CH lines then high; an edge with exactly one line high
    is a read of that pair, with its start's delay, and each pair is read three times, in the host's order
    (plus, minus, read). Anything missing, repeated or garbled fails."""
    reads = {k: [] for k in range(die.PAIRS)}
    edges = SAMPLE_LINE.findall(text)
    if not edges:
        raise ChipFailed("chip: no sampling edge printed")
    for number, at, dv, cm, line, count, delay in edges:
        try:
            dv, cm, line, count = float(dv), float(cm), float(line), float(count)
            delay = float(delay) if delay else None
        except ValueError:
            raise ChipFailed(f"chip: garbled sampling edge {number}") from None
        if round(count) == 1:
            pair = round(line)
            if pair not in reads or delay is None:
                raise ChipFailed(f"chip: sampling edge {number} on line {line} without its start")
            reads[pair].append((dv, cm, delay))
        elif round(count) > 1:
            raise ChipFailed(f"chip: {count:.0f} lines high at sampling edge {number}")
    for k, found in reads.items():
        if len(found) != len(KINDS):
            raise ChipFailed(f"chip: pair {k} read {len(found)} times, not {len(KINDS)}")
    return {kind: [reads[k][index] for k in range(die.PAIRS)] for index, kind in enumerate(KINDS)}


def start_gap(samples, starts):
    """|mean CH-to-FL delay of the transient's 32 reads - the array deck's| and the two means.

    A read's delay scatters with the time step (up to 0.2 ns at slow), the circuit does not: the means."""
    if len(samples) != die.PAIRS or len(starts) != die.PAIRS:
        raise ChipFailed("start_gap: not one start a pair")
    mine = sum(delay for _, _, delay in samples) / die.PAIRS
    theirs = sum(delay for delay, _, _ in starts) / die.PAIRS
    return abs(mine - theirs), mine, theirs


def build_host(where):
    target = where / "chip_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "chip_cosim", "-o", str(target)] +
                          [str(spice.ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationFailed("iverilog: " + (done.stderr or done.stdout).strip())
    return target


def transient_deck(vdd, vvp):
    """sawgrass_top first, so the seed draws the die of the prefix decks, then the logic and its bridges."""
    lines = [spice.head(["cmp_core", "puf_array", "sawgrass_top"]),
             "xtop clk " + " ".join(f"ch_en{k}" for k in range(die.PAIRS)) +
             " chr_en test t0 t1 t2 t3 t4 t5 resp vdd 0 sawgrass_top",
             f'.include "{spice.KIT_STDCELLS}"',
             f"vdd vdd 0 {vdd}",
             "* clock through a kit resistor and a stdcell buffer",
             f"vclk sclk 0 pulse(0 {vdd} {START:.4e} 150p 150p 49.85n 100n)",
             "xrclk sclk clkr 0 rppd w=0.5u l=2u",
             "xbclk clk clkr vdd 0 sg13g2_buf_4",
             "* fl held high for the operating point: with clk low the latch - fl - buses loop has no",
             "* solution there at slow (fl rises on the latch's decision)",
             f".ic v(xtop.fl)={vdd}",
             "* resp loaded by the logic's input",
             "xbresp resp_d resp vdd 0 sg13g2_buf_1",
             "ain [ clk resp_d ] [ d_clk d_resp ] sense",
             f".model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p"]
    digital = [f"d_sel{k}" for k in range(die.PAIRS)] + ["d_test"] + [f"d_t{bit}" for bit in range(6)]
    bridged = [f"sel{k}_in" for k in range(die.PAIRS)] + ["test_in"] + [f"t{bit}_in" for bit in range(6)]
    lines += ["* the logic's inputs as breakpoints: a step ends at each clock and resp event and the next is 0.1 ps,",
              "* so d_cosim sends its outputs straight out; else it cut a step that had passed the event, ngspice",
              "* rejected the cut step and went back behind an input the logic had taken (time reversal)",
              "amark [ d_clk d_resp ] [ clk_seen resp_seen ] mark",
              f".model mark dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p",
              "alogic [ d_clk d_resp ] [ " + " ".join(digital) + " ] control",
              # ngspice lowers the case of sim_args, so the host is named from the run folder
              f'.model control d_cosim simulation="ivlng" delay={DELAY} sim_args=["./{Path(vvp).name}"]',
              "aout [ " + " ".join(digital) + " ] [ " + " ".join(bridged) + " ] edge",
              f".model edge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
              "* sel & clk and test & clk: kit and2 cells on the macro's clock net, as the flow builds them,",
              "* each through the output buffer that the flow puts on a port"]
    lines += [f"xa_ch_en{k} ch_en{k}_and sel{k}_in clk vdd 0 sg13g2_and2_1" for k in range(die.PAIRS)]
    lines += ["xa_chr_en chr_en_and test_in clk vdd 0 sg13g2_and2_1"]
    lines += [f"xb_ch_en{k} ch_en{k} ch_en{k}_and vdd 0 sg13g2_buf_1" for k in range(die.PAIRS)]
    lines += ["xb_chr_en chr_en chr_en_and vdd 0 sg13g2_buf_1"]
    lines += ["xb_test test test_in vdd 0 sg13g2_buf_1"]
    lines += [f"xb_t{bit} t{bit} t{bit}_in vdd 0 sg13g2_buf_1" for bit in range(6)]
    stop = START + CYCLES * PERIOD
    # reltol is the header's 1e-4: at 1e-3 the error control let the step sit at the maximum step through
    # the latch's decision (median 500 ps at a 0.5 ns cap, an output buffer's whole edge in one step), so
    # the cap alone decided whether a decision went through ('timestep too small' on tt die 2 at 0.5 ns)
    # no KLU here: with it one of twelve transients stopped with 'timestep too small' mid-decision
    control = ["set noaskquit", "save v(clk) v(xtop.v1) v(xtop.v2) v(xtop.fl) " + " ".join(f"v({node})" for node in EDGE_NODES),
               f"let sig = {latch.signature('xtop.xcmp')} * 1000", "echo sig_cmp = $&sig",
               f"let sig = {SIG_CELL} * 1000", "echo sig_cell = $&sig",
               # at 1e-4 the error control sets the step through a decision (median 96 ps); the cap stays 0.4 ns
               f"tran 0.1n {stop:.4e} 0 0.4n"]
    control += edge_measures(vdd)
    control += sample_measures(vdd)
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def sample_measures(vdd):
    """Control lines that print, at every sampling edge (clk falling through die.SAMPLE of the supply),
    V1 - V2, the buses' mean, and the index and count of the CH lines then above VDD/2; at a read (one line
    high) also the delay from that CH's half rise to FL's fall at VDD/2 in the 25 ns from 55 ns before the
    edge, which holds the clock's rise (negative: FL falls first). A read whose FL did not fall there
    stops the run."""
    half = vdd / 2
    selected = " + ".join(f"(v(xtop.ch{k}) gt {half:.6g}) * {k}" for k in range(die.PAIRS))
    count = " + ".join(f"(v(xtop.ch{k}) gt {half:.6g})" for k in range(die.PAIRS))
    lines_sum = " + ".join(f"v(xtop.ch{k})" for k in range(die.PAIRS))
    level = die.SAMPLE * vdd
    return [f"let s_line = {selected}", f"let s_count = {count}", f"let s_up = {lines_sum}",
            "let s_dv = v(xtop.v1) - v(xtop.v2)", "let s_cm = (v(xtop.v1) + v(xtop.v2)) / 2",
            f"let s_low = v(clk) lt {level:.6g}", "let n = length(s_low)",
            "let s_falls = floor(mean(s_low[1,n-1] gt s_low[0,n-2]) * (n - 1) + 0.5)",
            "echo sample_edges = $&s_falls",
            "let k = 0", "while k < s_falls", "let k = k + 1",
            f"meas tran s_at when v(clk)={level:.6g} fall=$&k",
            "meas tran s_a find s_dv at=$&s_at", "meas tran s_b find s_cm at=$&s_at",
            "meas tran s_c find s_line at=$&s_at", "meas tran s_d find s_count at=$&s_at",
            "if s_d gt 0.5 and s_d lt 1.5",
            "let s_from = s_at - 55e-9", "let s_to = s_at - 30e-9",
            f"meas tran s_r when s_up={half:.6g} rise=1 from=$&s_from to=$&s_to",
            f"meas tran s_f when v(xtop.fl)={half:.6g} fall=1 from=$&s_from to=$&s_to",
            "let s_e = s_f - s_r",
            "echo sample $&k $&s_at $&s_a $&s_b $&s_c $&s_d $&s_e",
            "else",
            "echo sample $&k $&s_at $&s_a $&s_b $&s_c $&s_d",
            "end", "end"]


def edge_measures(vdd):
    """Control lines that print the least time from a line's edge to the latch's fire over the whole transient.

    Each rise of tgb through VDD/2 is paired with the first fall of clkd after a point 5 ns before it, so a
    fire before the gate opens comes out negative; likewise each fall of every CH line at its cells. An
    edge counts only where the line was on the other side of VDD/2 10 ns before it: a line dips back
    through VDD/2 on its way up, and those crossings are not the line's fall. A figure is printed only
    when at least one edge was found, with the count of edges beside it."""
    lines = [f"let vh = {vdd / 2:.6g}", "let n = length(v(clk))", "let best = 1", "let edges = 0"]

    def edge(node, kind):
        # crossings counted from the samples, then one meas a crossing, the level before it and the fire
        before = "lt" if kind == "rise" else "gt"
        lines.extend([f"let up = v({node}) gt vh",
                      f"let count = floor(mean(up[{'1,n-1' if kind == 'rise' else '0,n-2'}] gt "
                      f"up[{'0,n-2' if kind == 'rise' else '1,n-1'}]) * (n - 1) + 0.5)",
                      "let k = 0",
                      "while k < count",
                      "let k = k + 1",
                      f"meas tran e_line when v({node})=$&vh {kind}=$&k",
                      "let e_from = e_line - 10e-9",
                      f"meas tran e_was find v({node}) at=$&e_from",
                      f"if e_was {before} vh",
                      "let e_from = e_line - 5e-9",
                      "meas tran e_fire when v(xtop.clkd)=$&vh fall=1 td=$&e_from",
                      "let e_gap = e_fire - e_line",
                      "let edges = edges + 1",
                      "if e_gap < best",
                      "let best = e_gap",
                      "end",
                      "end",
                      "end"])

    edge("xtop.tgb", "rise")
    lines += ["if edges > 0", "let best = best * 1e9", "echo t_tgb_clkd_ns = $&best", "end",
              "echo tgb_edges = $&edges", "let best = 1", "let edges = 0"]
    for k in range(die.PAIRS):
        edge(f"xtop.ch{k}", "fall")
    lines += ["if edges > 0", "let best = best * 1e9", "echo t_ch_clkd_ns = $&best", "end", "echo ch_edges = $&edges"]
    return lines


# the logic ran behind or ahead of the analog time: its inputs or outputs are off by that much
COSIM_SLIP = re.compile(r"time reversal|XSPICE time is behind vtime|output scheduled with impossible delay|"
                        r"requested output in the past|simulated event is in the past|Event queue overflow", re.I)


def transient(vdd):
    vvp = build_host(spice.folder())
    found, text = spice.run("chip", transient_deck(vdd, vvp), title="whole circuit with its logic")
    slip = COSIM_SLIP.search(text)
    if slip:
        raise ChipFailed(f"co-simulation: '{slip.group(0)}' in chip.log")
    signature_cmp, signature_cell = spice.need(found, "sig_cmp", "sig_cell", where="chip")
    code, answers = parse_host(text)
    edges = spice.need(found, "t_tgb_clkd_ns", "t_ch_clkd_ns", "tgb_edges", "ch_edges", where="chip")
    return code, answers, signature_cmp, signature_cell, edges, parse_samples(text)


def reference(vdd, temp, code):
    """Pair differences, thresholds at code and code +- 7, combined trim code and signatures at this condition."""
    reads, replicas, signature_cell, starts = die.read_array([(vdd, temp)], name="array", starts=True)
    pairs, replica = reads[0], replicas[0]
    codes = sorted({clamp(code + shift) for shift in SHIFTS.values()})
    modes = die.modes(pairs)
    # the combined trim is the search through the die's own test path, as the trim bench's; the core's
    # own search at the replica level is printed beside it
    code_ref, _, signature_cmp = search.run_once(vdd)
    script = latch.Script(vdd)
    script.condition(vdd, temp)
    script.search("trim", replica)
    found, _, searches = latch.run("search", vdd, replica, script)
    print(f"code_core = {latch.sar_code(searches.get('trim', []))}")
    if abs(spice.need(found, "sig_cmp", where="search")[0] - signature_cmp) > 1e-9:
        raise ChipFailed("the test path and the core's search drew different latches")

    # centred on the combined search's own code, so a transient code far from it is reported as an
    # error rather than leaving a bisection outside its span
    script = latch.Script(vdd)
    script.condition(vdd, temp)
    names = die.thresholds(script, "g", codes, modes, centre=lambda each: (each - code_ref) * NOMINAL_STEP, span=0.03)
    found, trials, _ = latch.run("levels", vdd, replica, script)
    if abs(spice.need(found, "sig_cmp", where="levels")[0] - signature_cmp) > 1e-9:
        raise ChipFailed("the search and the thresholds drew different latches")
    levels = [{each: die.threshold_at(trials, names, each, modes, cm) for each in codes} for _, cm in pairs]
    return pairs, starts[0], levels, code_ref, signature_cmp, signature_cell


def own_seed(seed):
    """The seed of this run: signoff's sample number, plus CHIP_SEED_BASE when that is set.

    With a base, the header is copied with that seed on its '.option seed=' line and every deck of the
    run (the transient and the reference) reads the copy, so both draw the same die."""
    base = os.environ.get("CHIP_SEED_BASE", "").strip()
    if not base:
        return seed
    if not base.isdigit():
        raise ChipFailed(f"CHIP_SEED_BASE is '{base}', not a whole number")
    seed += int(base)
    header = Path(os.environ["SIGNOFF_HEADER"])
    text, count = re.subn(r"(?m)^(\.option\s+seed=)\d+", lambda match: f"{match[1]}{seed}", header.read_text())
    if count != 1:
        raise ChipFailed(f"{header}: no single '.option seed=' line to replace")
    copy = spice.folder() / f"header_seed{seed}.spice"
    copy.write_text(text)
    os.environ["SIGNOFF_HEADER"] = str(copy)
    return seed


def bits(values):
    return "".join("1" if value else "0" for value in values)


def main():
    run = spice.conditions()
    vdd, temp = run["vdd"], run["temp"]
    print(f"seed = {own_seed(run['seed'])}", flush=True)
    began = time.monotonic()
    try:
        code, answers, chip_cmp, chip_cell, edges, samples = transient(vdd)
    finally:
        print(f"transient_s = {time.monotonic() - began:.1f}", flush=True)
    t_tgb, t_ch, tgb_edges, ch_edges = edges
    print(f"t_tgb_clkd_ns = {t_tgb:.4f}")
    print(f"t_ch_clkd_ns = {t_ch:.4f}")
    print(f"tgb_edges = {tgb_edges:.0f}")
    print(f"ch_edges = {ch_edges:.0f}")
    began = time.monotonic()
    pairs, starts, levels, code_ref, ref_cmp, ref_cell = reference(vdd, temp, code)
    differences = [dv for dv, _ in pairs]
    print(f"reference_s = {time.monotonic() - began:.1f}")
    if abs(chip_cmp - ref_cmp) > 1e-9 or abs(chip_cell - ref_cell) > 1e-9:
        raise ChipFailed(f"the decks drew different dies: cmp {chip_cmp} / {ref_cmp}, cell {chip_cell} / {ref_cell}")

    errors, guard, misses = compare(differences, levels, answers, code, code_ref)
    # every read: the transient's V1 - V2 at its sampling edge beside the array deck's
    gaps = []
    for kind in KINDS:
        for k in range(die.PAIRS):
            (dv, cm, _), (ref_dv, ref_cm) = samples[kind][k], pairs[k]
            gaps.append(abs(dv - ref_dv))
            print(f"bus {kind} pair {k}: v1-v2 {dv * 1e3:.4f} mV (reference {ref_dv * 1e3:.4f} mV), "
                  f"level {cm * 1e3:.1f} mV (reference {ref_cm * 1e3:.1f} mV)")
    print(f"dv_gap_mv = {max(gaps) * 1e3:.4f}")
    # the start of each read, CH's half rise to FL's fall: the transient's reads against the array deck's
    fl_gap, mine, theirs = start_gap(samples["read"], starts)
    print(f"ch_fl_chip_ns = {mine * 1e9:.4f}")
    print(f"ch_fl_array_ns = {theirs * 1e9:.4f}")
    print(f"fl_gap_ns = {fl_gap * 1e9:.4f}")
    for kind, k, read_at, distance in guard:
        print(f"guard {kind} pair {k}: code {read_at}, {distance:.2f} steps from its level")
    for kind, k, read_at, distance in misses:
        print(f"miss {kind} pair {k}: code {read_at}, answer {int(answers[kind][k])}, reference v1-v2 "
              f"{differences[k] * 1e3:.4f} mV against its level {levels[k][read_at] * 1e3:.4f} mV, "
              f"{distance:.2f} steps, transient v1-v2 {samples[kind][k][0] * 1e3:.4f} mV")
    print(f"errors = {errors}")
    print(f"guard_band = {len(guard)}")
    print(f"misses = {len(misses)}")
    print(f"code = {code}")
    print(f"code_ref = {code_ref}")
    # the trim bench's own code, at 27 C and 1.2 V at this process, beside the transient's
    print(f"code_trim = {code_ref if (vdd, temp) == TRIM else search.run_once(*TRIM, name='trim_path')[0]}")
    print(f"sig_cmp = {chip_cmp:.6f}")
    print(f"sig_cell = {chip_cell:.6f}")
    print(f"sig_cmp_ref = {ref_cmp:.6f}")
    print(f"sig_cell_ref = {ref_cell:.6f}")
    print("plus " + bits(answers["plus"]))
    print("minus " + bits(answers["minus"]))
    print("mask " + bits(plus != minus for plus, minus in zip(answers["plus"], answers["minus"])))
    print("response " + bits(answers["read"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, latch.MeasureFailed, die.DieFailed, ChipFailed, search.SearchFailed) as failure:
        print(f"chip: {failure}", file=sys.stderr)
        sys.exit(1)
