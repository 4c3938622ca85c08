"""Block simulations that give model/puf_model.sv its parameters at one corner, supply and temperature.

Each call simulates the blocks as the run's netlist has them and writes one parameter file into the run
folder; nothing is kept between runs. The file is read by the model's load task, in this order:

    condition VDD TEMP
    cell W1 L1 W2 L2                  sizes of the cell's upper and lower device, from its netlist
    mismatch DELVTO FACTUO DW DL      the kit's sigmas for sg13_lv_nmos (V um, um, m, m)
    table NVG NU VG0 DVG U0 DU        source voltage of one diode-connected device, bulk at ground,
    ...NVG*NU values                  at gate voltage VG0 + i DVG and current exp(U0 + j DU), i fastest
    shift SW SL                       equivalent gate shift per metre of width and of length
    bus NB VB0 DVB                    each bus against its voltage: capacitance, leakage current, and the
    ...NB lines of C I CREP           replica's load in test mode (both buses and vrep)
    timing TEVAL                      from the later of CH rising and FL falling to the sampling edge
    comparator OFFSET STEP NOISE SIGMA   threshold at code 31.5, signed step, rms noise, raw offset sigma
    comparator none                   where the bench needs no decision
    end
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import die  # noqa: E402
import latch  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
MISMATCH = MODELS / "sg13g2_moslv_mismatch.lib"

# device table: gate from 0.2 V past the top supply, current over eight decades in quarter decades
VG0, DVG, NVG = 0.2, 0.01, 121
U0, DU, NU = math.log(1e-12), math.log(10) / 4, 33
# bus sweep: 0 V to 1.0 V in 25 mV
VB0, DVB, NB = 0.0, 0.025, 41
PROBE_HZ = 1e6
# sensitivity point: the lower device near its operating point late in the evaluation
SHIFT_CURRENT = 30e-9
SHIFT_DW, SHIFT_DL, SHIFT_DG = 10e-9, 10e-9, 5e-3
CELL_DEVICE = re.compile(r"(?im)^\s*x(m1|m2)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\b(.*)$")


# model dies of the hd bench and of make model-enrol: seeds SEED, SEED + 7, ...
DIES = 500
SEED = 1


class ModelFailed(ValueError):
    pass


def die_lines(pattern, text, dies):
    """The groups after the die number of each die's line, in die order; a missing or repeated die fails."""
    found = {}
    for die, *rest in pattern.findall(text):
        if int(die) in found:
            raise ModelFailed(f"die {die} printed twice")
        found[int(die)] = rest
    if sorted(found) != list(range(dies)):
        raise ModelFailed(f"{len(found)} dies printed, expected {dies}")
    return [found[die] for die in range(dies)]


def cell_sizes(text):
    """(w1, l1, w2, l2) in metres of puf_cell's two pass devices, from a netlist's text."""
    body = re.search(r"(?ims)^\s*\.subckt\s+puf_cell\b(.*?)^\s*\.ends", text)
    if not body:
        raise ModelFailed("no puf_cell in the netlist")
    sizes = {}
    for name, rest in CELL_DEVICE.findall(body.group(1)):
        w = re.search(r"\bw\s*=\s*([\d.eE+-]+)u\b", rest)
        length = re.search(r"\bl\s*=\s*([\d.eE+-]+)u\b", rest)
        if not w or not length:
            raise ModelFailed(f"puf_cell {name}: no w or l in um")
        sizes[name.lower()] = (float(w.group(1)) * 1e-6, float(length.group(1)) * 1e-6)
    if set(sizes) != {"m1", "m2"}:
        raise ModelFailed(f"puf_cell: found devices {sorted(sizes)}, expected m1 and m2")
    return sizes["m1"] + sizes["m2"]


def kit_mismatch(text):
    """The kit's one-sigma mismatch parameters of sg13_lv_nmos: delvto (V um), factuo (um), dw, dl (m)."""
    found = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"(?im)^\s*\.param\s+sg13g2_lv_nmos_{name}_mm\s*=\s*({spice.NUMBER})\s*$", text)
        if not match:
            raise ModelFailed(f"{MISMATCH.name}: no sg13g2_lv_nmos_{name}_mm")
        found[name] = float(match.group(1))
    return found["delvto"], found["factuo"], found["dw"], found["dl"]


def pmos_delvto(text):
    match = re.search(rf"(?im)^\s*\.param\s+sg13g2_lv_pmos_delvto_mm\s*=\s*({spice.NUMBER})\s*$", text)
    if not match:
        raise ModelFailed(f"{MISMATCH.name}: no sg13g2_lv_pmos_delvto_mm")
    return float(match.group(1))


def input_pair(text):
    """(w, l) in um of sa_latch's input device XM1."""
    match = re.search(r"(?im)^\s*xm1\s+\S+\s+inp\s+\S+\s+\S+\s+sg13_lv_pmos\s+w=([\d.]+)u\s+l=([\d.]+)u", text)
    if not match:
        raise ModelFailed("sa_latch: no input device XM1 on inp")
    return float(match.group(1)), float(match.group(2))


def netlist_text(blocks):
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return text + "".join(path.read_text() for path in spice.sources(blocks, text))


def table_deck(supply, temp, sizes, tag):
    """Source voltage of each cell device alone (no mismatch) against gate voltage and current."""
    w1, l1, w2, l2 = sizes
    lines = [spice.head(vdd=supply, temp=temp),
             "* one device of each size, diode-connected, bulk at ground, the current forced out of its source",
             f"xd1 g g s1 0 sg13_lv_nmos w={w1:.4g} l={l1:.4g} mm_ok=0",
             f"xd2 g g s2 0 sg13_lv_nmos w={w2:.4g} l={l2:.4g} mm_ok=0",
             "vg g 0 dc 0.6", "is1 s1 0 dc 1n", "is2 s2 0 dc 1n",
             "* sensitivities of the lower device: width, length and gate",
             f"xw gs gs sw 0 sg13_lv_nmos w={w2 + SHIFT_DW:.4g} l={l2:.4g} mm_ok=0",
             f"xl gs gs sl 0 sg13_lv_nmos w={w2:.4g} l={l2 + SHIFT_DL:.4g} mm_ok=0",
             f"xn gs gs sn 0 sg13_lv_nmos w={w2:.4g} l={l2:.4g} mm_ok=0",
             f"xg gg gg sg 0 sg13_lv_nmos w={w2:.4g} l={l2:.4g} mm_ok=0",
             f"vgs gs 0 dc {supply - 0.35:.4f}", f"vgg gg 0 dc {supply - 0.35 + SHIFT_DG:.4f}",
             f"isw sw 0 dc {SHIFT_CURRENT}", f"isl sl 0 dc {SHIFT_CURRENT}", f"isn sn 0 dc {SHIFT_CURRENT}",
             f"isg sg 0 dc {SHIFT_CURRENT}"]
    control = ["set noaskquit", "op", "let shw = v(sw) - v(sn)", "let shl = v(sl) - v(sn)", "let shg = v(sg) - v(sn)",
               "echo shift $&shw $&shl $&shg"]
    for index in range(NU):
        current = math.exp(U0 + index * DU)
        control += [f"alter is1 dc = {current:.6e}", f"alter is2 dc = {current:.6e}",
                    f"dc vg {VG0} {VG0 + (NVG - 1) * DVG:.4f} {DVG}",
                    f"wrdata table_{tag}_{index}.dat v(s1) v(s2)", "destroy all"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def read_table(where, tag, index):
    """Columns s1 and s2 of one current's sweep; wrdata writes x, y pairs for each vector."""
    path = where / f"table_{tag}_{index}.dat"
    if not path.exists():
        raise ModelFailed(f"{path.name} was not written")
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelFailed(f"{path.name}: garbled line {line!r}") from None
        if len(values) != 4:
            raise ModelFailed(f"{path.name}: {len(values)} columns, expected 4")
        rows.append((values[1], values[3]))
    if len(rows) != NVG:
        raise ModelFailed(f"{path.name}: {len(rows)} points, expected {NVG}")
    return rows


def devices(supply, temp, sizes, tag):
    """Both device tables [i + NVG j] and the width and length shifts in volts of gate per metre."""
    _, text = spice.run(f"model_device_{tag}", table_deck(supply, temp, sizes, tag), "model block: cell devices alone")
    match = re.search(rf"(?m)^\s*shift\s+({spice.NUMBER})\s+({spice.NUMBER})\s+({spice.NUMBER})\s*$", text)
    if not match:
        raise ModelFailed("model_device: no shift line")
    width, length, gate = (float(value) for value in match.groups())
    if gate <= 0:
        raise ModelFailed(f"model_device: the source does not follow the gate ({gate})")
    where = spice.folder()
    upper, lower = [], []
    for index in range(NU):
        for one, two in read_table(where, tag, index):
            upper.append(one)
            lower.append(two)
    # a wider or longer device reaches the current at another source voltage: as a gate shift
    return upper, lower, -width / gate * SHIFT_DG / SHIFT_DW, -length / gate * SHIFT_DG / SHIFT_DL


def array_head(supply, temp):
    return [spice.head(["cmp_core", "puf_array"], vdd=supply, temp=temp),
            "* cmp_core in reset (clock high) as the buses' load, the array idle, sources on the pins",
            "xcmp v1 v2 vdd 0 0 0 0 0 0 0 outp outn vdd 0 cmp_core",
            "xarray " + " ".join(["0"] * die.PAIRS) + " chr chr tgb 0 test v1 v2 vdd 0 puf_array",
            f"vdd vdd 0 dc {supply}"]


def bus_deck(supply, temp, replica):
    """Each bus's capacitance and leakage against its voltage; with replica, v1 loaded by vrep and v2
    through the test gates, the replica stacks on (their current goes into the source)."""
    lines = array_head(supply, temp)
    if replica:
        lines += [f"vtest test 0 dc {supply}", f"vchr chr 0 dc {supply}", "vb v1 0 dc 0 ac 1"]
    else:
        lines += ["vtest test 0 dc 0", "vchr chr 0 dc 0", "vb v1 0 dc 0 ac 1", "vb2 v2 0 dc 0"]
    control = ["set noaskquit"]
    for index in range(NB):
        level = VB0 + index * DVB
        control += [f"alter vb dc = {level:.4f}"] + ([] if replica else [f"alter vb2 dc = {level:.4f}"])
        control += ["op", "let leak = -i(vb)", "set leakage = \"$&leak\"", "destroy all",
                    f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", f"let cap = -imag(i(vb)) / (2 * pi * {PROBE_HZ:g})",
                    f"echo bus {index} $&cap $leakage", "destroy all"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def read_bus(text, name):
    found = {}
    for index, cap, leak in re.findall(rf"(?m)^\s*bus\s+(\d+)\s+(\S+)\s+(\S+)\s*$", text):
        try:
            found[int(index)] = (float(cap), float(leak))
        except ValueError:
            raise ModelFailed(f"{name}: garbled bus line {index} {cap} {leak}") from None
    if sorted(found) != list(range(NB)):
        raise ModelFailed(f"{name}: {len(found)} bus points, expected {NB}")
    for index, (cap, _) in found.items():
        if not 1e-15 < cap < 1e-12:
            raise ModelFailed(f"{name}: capacitance {cap} F at point {index}")
    return [found[index] for index in range(NB)]


def buses(supply, temp, tag):
    _, text = spice.run(f"model_bus_{tag}", bus_deck(supply, temp, False), "model block: bus capacitance and leakage")
    bus = read_bus(text, f"model_bus_{tag}")
    _, text = spice.run(f"model_replica_bus_{tag}", bus_deck(supply, temp, True), "model block: replica load in test mode")
    replica = read_bus(text, f"model_replica_bus_{tag}")
    return [(cap, leak, load) for (cap, leak), (load, _) in zip(bus, replica)]


def timing_deck(supply, temp):
    """One read of pair 0: CH from its driver, FL from fl_drv, both into the array, clock edges as in
    the array deck."""
    lines = [spice.head(["cmp_core", "puf_array", "ch_drv", "fl_drv"], vdd=supply, temp=temp),
             "xcmp v1 v2 vdig lo lo lo lo lo lo lo outp outn vdd 0 cmp_core",
             "xarray ch0 " + " ".join(["lo"] * (die.PAIRS - 1)) + " lo lo tgb fl lo v1 v2 vdd 0 puf_array",
             "xch0 en0 ch0 vdd 0 ch_drv", "xfl clk decided lo fl vdd 0 fl_drv",
             f"vdd vdd 0 dc {supply}", f"vdig vdig 0 dc {supply}",
             "xblo lo 0 vdig 0 sg13g2_buf_1", "xbclk clk sclk vdig 0 sg13g2_buf_1",
             "* fl_drv's decision at the clock's fall, the clock's inverse through a kit inverter: a pulse replayed",
             "* as in the array deck left this deck's operating point unsolved at sf, -25 C, 1.08 V, and the",
             "* inverter did the same to the array deck's at slow on two dies (hand runs, 2026-12-25)",
             "xbdecided decided clk vdig 0 sg13g2_inv_1",
             "* ch_en0 = sel0 & clk through a port's buffer, as the chip bench forms it",
             "xa0 ena0 sel0 clk vdig 0 sg13g2_and2_1", "xbe0 en0 ena0 vdig 0 sg13g2_buf_1",
             "xrsel0 ssel0 sel0 0 rppd w=0.5u l=4u",
             f"vclk sclk 0 pwl(0 {supply} {die.EDGE:.4e} 0 {die.START:.4e} 0 {die.START + die.EDGE:.4e} {supply} "
             f"{die.START + die.HIGH:.4e} {supply} {die.START + die.HIGH + die.EDGE:.4e} 0)",
             f"vsel0 ssel0 0 {die._selects(0, supply)}",
             f'.include "{spice.KIT_STDCELLS}"', ".option klu"]
    half = supply / 2
    control = ["set noaskquit", f"tran 0.01n {die.START + die.HIGH + 5e-9:.4e} 0 0.2n",
               f"meas tran tclk when v(clk)={half:.4f} rise=1 from={die.START / 2:.4e}",
               f"meas tran tch when v(ch0)={half:.4f} rise=1",
               f"meas tran tfl when v(fl)={half:.4f} fall=1 from={die.START / 2:.4e}",
               f"meas tran tsample when v(clk)={die.SAMPLE * supply:.4f} fall=1 from={die.START + 1e-9:.4e}",
               "let start = tch", "if tfl > tch", "let start = tfl", "end",
               "let teval = tsample - start", "echo timing $&teval $&tch $&tfl $&tclk"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def evaluation(supply, temp, tag):
    _, text = spice.run(f"model_timing_{tag}", timing_deck(supply, temp), "model block: line and flush edges")
    match = re.search(rf"(?m)^\s*timing\s+({spice.NUMBER})\s", text)
    if not match:
        raise ModelFailed(f"model_timing_{tag}: no timing line")
    teval = float(match.group(1))
    if not 0.8 * die.HIGH < teval < 1.05 * die.HIGH:
        raise ModelFailed(f"model_timing: evaluation of {teval} s against a {die.HIGH} s clock")
    return teval


def comparators(conditions, pmos_mm, pair):
    """At each (supply, temp): threshold at code 31.5 (th on), signed step from codes 0 and 63, both at the
    die's replica level there, and the rms noise at that level (one transient estimate scales every
    condition's .noise figure, tb/noise.py); the raw offset sigma of the input pair from the kit."""
    levels = die.replica_levels(conditions, name="model_level")
    script = latch.Script(conditions[0][0])
    for index, ((supply, temp), level) in enumerate(zip(conditions, levels)):
        script.condition(supply, temp)
        script.threshold(f"bottom{index}", 0, level, span=0.2, rounds=9)
        script.threshold(f"top{index}", latch.CODES - 1, level, span=0.2, rounds=9)
        script.threshold(f"raw{index}", latch.CODES // 2, level, th=True, span=0.064, rounds=8)
    _, trials, _ = latch.run("model_comparator", conditions[0][0], levels[0], script)
    rms = noise.estimate(conditions, levels, name="model_noise")
    sigma = math.sqrt(2) * pmos_mm / math.sqrt(pair[0] * pair[1])
    found = []
    for index, level in enumerate(levels):
        bottom, top, raw = (latch.threshold(trials.get(f"{name}{index}", [])) for name in ("bottom", "top", "raw"))
        found.append((raw, (top - bottom) / (latch.CODES - 1), rms[index], sigma, level))
    return found


def write(supply, temp, decisions=True):
    """The model's parameter file at one condition; returns its path."""
    return write_grid([(supply, temp)], decisions)[0]


def write_grid(conditions, decisions=True):
    """Simulate the blocks at each (supply, temp) and write a parameter file for each; returns the paths."""
    blocks = ["puf_cell", "cmp_core", "sa_latch"]
    text = netlist_text(blocks)
    sizes = cell_sizes(text)
    kit = MISMATCH.read_text()
    delvto, factuo, dw, dl = kit_mismatch(kit)
    found = comparators(conditions, pmos_delvto(kit), input_pair(text)) if decisions else [None] * len(conditions)
    paths = []
    for (supply, temp), comparator in zip(conditions, found):
        tag = f"{supply:g}V_{temp:g}C"
        upper, lower, shift_w, shift_l = devices(supply, temp, sizes, tag)
        bus = buses(supply, temp, tag)
        teval = evaluation(supply, temp, tag)
        lines = [f"condition {supply:g} {temp:g}", "cell " + " ".join(f"{value:.6e}" for value in sizes),
                 f"mismatch {delvto:.6e} {factuo:.6e} {dw:.6e} {dl:.6e}"]
        for table in (upper, lower):
            lines.append(f"table {NVG} {NU} {VG0:.6e} {DVG:.6e} {U0:.9e} {DU:.9e}")
            lines += [f"{value:.7e}" for value in table]
        lines.append(f"shift {shift_w:.6e} {shift_l:.6e}")
        lines.append(f"bus {NB} {VB0:.6e} {DVB:.6e}")
        lines += [f"{cap:.6e} {leak:.6e} {load:.6e}" for cap, leak, load in bus]
        lines.append(f"timing {teval:.6e}")
        summary = {"teval_ns": teval * 1e9, "bus_ff": bus[int(0.4 / DVB)][0] * 1e15, "shift_w_mv_nm": shift_w * 1e-6,
                   "shift_l_mv_nm": shift_l * 1e-6}
        if comparator:
            offset, step, rms, sigma, level = comparator
            lines.append(f"comparator {offset:.6e} {step:.6e} {rms:.6e} {sigma:.6e}")
            summary.update({"offset_mv": offset * 1e3, "step_mv": step * 1e3, "noise_uv": rms * 1e6,
                            "sigma_vos_mv": sigma * 1e3, "level_mv": level * 1e3})
        else:
            lines.append("comparator none")
        lines.append("end")
        path = (spice.folder() / f"model_{tag}.txt").resolve()
        path.write_text("\n".join(lines) + "\n")
        print(f"model parameters at {supply:g} V, {temp:g} C: " + ", ".join(f"{key} {value:.4g}" for key, value in summary.items()))
        paths.append(path)
    return paths


def run_model(bench, plusargs):
    """Compile model/puf_model.sv with tb/BENCH.sv, run it in the run folder and return its output.

    No wall-clock bound: the model's runs end by their counts, or by CI's limit."""
    where = spice.folder()
    image = where / f"{bench}.vvp"
    sources = [str(ROOT / "model" / "puf_model.sv"), str(ROOT / "tb" / f"{bench}.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelFailed(f"{bench}: iverilog failed: " + built.stdout + built.stderr)
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=where, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (where / f"{bench}.log").write_text(text)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR)\b", text, re.M):
        raise ModelFailed(f"{bench}: the model failed (exit {done.returncode}); see {bench}.log")
    return text
