"""The datasheet's plots (small PNG files) from the run folders of a finished sign-off run."""

import argparse
import collections
import math
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-25, 27, 85)
HOME = (1.2, 27)
# tb/enrol.py's grid, supply outer and temperature inner: the array deck numbers its conditions so
GRID = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
ENROL = GRID.index(HOME)
PAIRS = 32
CODES = 64
MARGIN = 7
NOMINAL_STEP_MV = 1.25
OFFSET_LIMIT_MV = 4.0
MASKED_LIMIT_PCT = 25.0
MASKED_STRETCH_PCT = 15.0
FLIPS_LIMIT = 0.25

TRIM_HOME = ("vos_signed_mv", "code", "vos_raw_mv", "thr0_mv", "thr63_mv", "step_mv")
TRIM_AWAY = ("vos_signed_mv", "code")
ENROL_FIGURES = ("code", "flips", "masked_pct", "pair_sigma_mv", "pair_mean_mv")
WHOLE = ("code", "flips")

FIGURE = re.compile(r"^(\w+) = (.*)$")
READ = re.compile(r"^read\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")
EXTRACTED = re.compile(r"(?m)^\* (\w+), extracted by Magic\s*$")
TRIM_RUN = re.compile(r"^(\w+)_temp_(-?\d+)_vdd_([\d.]+)_sample_(\d+)$")
ENROL_RUN = re.compile(r"^(\w+)_sample_(\d+)$")

SIZE = (6.4, 4.0)
DPI = 100


class DataError(ValueError):
    pass


Trim = collections.namedtuple("Trim", "runs left netlist folders")
Enrol = collections.namedtuple("Enrol", "runs pairs left netlist folders")
Core = collections.namedtuple("Core", "note runs same")


def number(raw, name, where, whole=False):
    try:
        value = int(raw) if whole else float(raw)
    except ValueError:
        raise DataError(f"{where}: garbled {name}: {raw!r}") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: garbled {name}: {raw!r}")
    if name == "code" and not 0 <= value < CODES:
        raise DataError(f"{where}: code {value} outside 0..{CODES - 1}")
    return value


def figures(text, names, where):
    """The named figures of a bench's 'name = value' lines; each printed once, each a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise DataError(f"{where}: {match.group(1)} printed twice")
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{where}: no {', '.join(missing)}")
    return {name: number(found[name], name, where, whole=name in WHOLE) for name in names}


def failure(text, bench):
    """The bench's own failure line ('trim: ...'), or None. A decision deck run again at the finer
    step says so on a line of the same form; that run went on."""
    for line in text.splitlines():
        if line.startswith(f"{bench}: ") and "; run again at " not in line:
            return line.strip()
    return None


def brief(line):
    """A failure line without the bench's name, the folders of its paths and the pointer to the log."""
    line = line.split(": ", 1)[-1].split("; see ")[0]
    return re.sub(r"/\S*/", "", line)


def pair_differences(text, where, condition=ENROL):
    """V1 - V2 in mV of every pair at one condition, from an array deck's 'read <condition> <pair> <dv> <cm>' lines."""
    found = {}
    for line in text.splitlines():
        match = READ.match(line.strip())
        if not match:
            continue
        index, pair, dv, cm = match.groups()
        index = number(index, "condition of a read", where, whole=True)
        pair = number(pair, "pair of a read", where, whole=True)
        dv = number(dv, f"V1 - V2 of pair {pair}", where)
        number(cm, f"common mode of pair {pair}", where)
        if index != condition:
            continue
        if pair in found:
            raise DataError(f"{where}: pair {pair} read twice at condition {condition}")
        found[pair] = dv * 1e3
    missing = [pair for pair in range(PAIRS) if pair not in found]
    if missing:
        raise DataError(f"{where}: pairs {', '.join(map(str, missing))} not read at condition {condition}")
    extra = sorted(set(found) - set(range(PAIRS)))
    if extra:
        raise DataError(f"{where}: pair {extra[0]} read, the array has {PAIRS}")
    return [found[pair] for pair in range(PAIRS)]


def netlist(text, where):
    """'extracted cmp_core, other cells schematic' from a run folder's cells.spice."""
    extracted = sorted(set(EXTRACTED.findall(text)))
    if not re.search(r"(?mi)^\.subckt\s", text):
        raise DataError(f"{where}: no subcircuit")
    if not extracted:
        return "schematic cells"
    return "extracted " + ", ".join(extracted) + ", other cells schematic"


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None


def trim_name(corner, vdd, temp, die):
    return f"{corner}_temp_{temp:g}_vdd_{vdd:g}_sample_{die}"


def trim_runs(folder):
    """{(corner, vdd, temp, die): run folder} of a trim bench: every corner, supply, temperature and die."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: missing run folder")
    dies = set()
    for path in folder.iterdir():
        match = TRIM_RUN.match(path.name)
        if not match or match.group(1) not in CORNERS:
            raise DataError(f"{path}: not a trim run folder")
        dies.add(int(match.group(4)))
    if not dies:
        raise DataError(f"{folder}: no run folders")
    runs = {}
    for corner in CORNERS:
        for vdd, temp in GRID:
            for die in range(1, max(dies) + 1):
                path = folder / trim_name(corner, vdd, temp, die)
                if not path.is_dir():
                    raise DataError(f"{path}: missing run folder")
                runs[(corner, vdd, temp, die)] = path
    return runs


def enrol_runs(folder):
    """{(corner, die): run folder} of the enrolment bench: every corner and die."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: missing run folder")
    dies = set()
    for path in folder.iterdir():
        match = ENROL_RUN.match(path.name)
        if not match or match.group(1) not in CORNERS:
            raise DataError(f"{path}: not an enrolment run folder")
        dies.add(int(match.group(2)))
    if not dies:
        raise DataError(f"{folder}: no run folders")
    runs = {}
    for corner in CORNERS:
        for die in range(1, max(dies) + 1):
            path = folder / f"{corner}_sample_{die}"
            if not path.is_dir():
                raise DataError(f"{path}: missing run folder")
            runs[(corner, die)] = path
    return runs


def one_netlist(paths):
    """The netlist description shared by every run folder; folders that differ are an error."""
    seen = {}
    for path in paths:
        where = Path(path) / "cells.spice"
        seen.setdefault(netlist(read(where), where), where)
    if len(seen) != 1:
        raise DataError("run folders simulated different netlists: " + "; ".join(f"{each} ({text})" for text, each in seen.items()))
    return next(iter(seen))


def load_trim(folder, leave_out=False):
    """Each trim run's figures {(corner, vdd, temp, die): figures}, the failed runs left out
    {key: failure line} (an error unless leave_out), the netlist and the run folders."""
    runs, left = {}, {}
    paths = trim_runs(folder)
    for key, path in paths.items():
        log = path / "command.log"
        text = read(log)
        stop = failure(text, "trim")
        if stop:
            if not leave_out:
                raise DataError(f"{log}: the run failed: {stop}")
            left[key] = stop
            continue
        runs[key] = figures(text, TRIM_HOME if key[1:3] == HOME else TRIM_AWAY, log)
    return Trim(runs, left, one_netlist(paths.values()), paths)


def load_enrol(folder, leave_out=False):
    """Each enrolment's figures {(corner, die): figures}, its pair differences at 27 C and 1.2 V
    {(corner, die): [mV] * 32}, the failed runs left out {key: failure line}, the netlist and the run folders.

    A failed run whose array deck finished keeps its pair differences. The differences must give
    the pair_sigma_mv and pair_mean_mv that the bench printed."""
    runs, pairs, left = {}, {}, {}
    paths = enrol_runs(folder)
    for key, path in paths.items():
        log = path / "command.log"
        text = read(log)
        stop = failure(text, "enrol")
        if stop and not leave_out:
            raise DataError(f"{log}: the run failed: {stop}")
        try:
            pairs[key] = pair_differences(read(path / "array.log"), path / "array.log")
        except DataError:
            if not stop:
                raise
        if stop:
            left[key] = stop
            continue
        runs[key] = figures(text, ENROL_FIGURES, log)
        check_pairs(pairs[key], runs[key], path / "array.log")
    return Enrol(runs, pairs, left, one_netlist(paths.values()), paths)


def check_pairs(differences, printed, where):
    for name, value in (("pair_sigma_mv", statistics.pstdev(differences)), ("pair_mean_mv", statistics.fmean(differences))):
        if abs(value - printed[name]) > 1e-3:
            raise DataError(f"{where}: the reads at condition {ENROL} give {name} {value:.4f}, command.log prints {printed[name]}")


def ranges(numbers):
    numbers, parts = sorted(numbers), []
    for each in numbers:
        if parts and each == parts[-1][1] + 1:
            parts[-1][1] = each
        else:
            parts.append([each, each])
    return ",".join(f"{low}" if low == high else f"{low}-{high}" for low, high in parts)


def folders(paths, root):
    """Run folders as 'bench/prefix_sample_{1-8}' lines, relative to the run."""
    groups = {}
    for path in paths:
        prefix, die = Path(path).name.rsplit("_sample_", 1)
        relative = Path(path).parent.relative_to(root) / prefix
        groups.setdefault(str(relative), []).append(int(die))
    return [f"{prefix}_sample_{{{ranges(dies)}}}" for prefix, dies in sorted(groups.items())]


def die_name(key):
    corner, *rest = key
    if len(rest) == 1:
        return f"{corner} die {rest[0]}"
    vdd, temp, die = rest
    return f"{corner} die {die} at {vdd:g} V, {temp:g} C"



def figure_with(plt, name, netlist_text, rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    figure.text(0.01, 0.012, f"generated by tools/plots.py from the {name}; {netlist_text}", fontsize=6, color="0.35")
    return figure, axes


def style(axes):
    from matplotlib.ticker import MaxNLocator
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.tick_params(labelsize=7)
    axes.grid(True, color="0.9", linewidth=0.6)
    axes.set_axisbelow(True)


def save(figure, path):
    """A PNG of 128 colours, a third of the size of matplotlib's own."""
    import io
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    image.save(path, optimize=True)


def offset_trim(plt, trim, core, name, path):
    runs, left, netlist_text = trim.runs, trim.left, trim.netlist
    raw = {corner: [run["vos_raw_mv"] for key, run in sorted(runs.items()) if key[0] == corner and key[1:3] == HOME] for corner in CORNERS}
    trimmed = {corner: [run["vos_signed_mv"] for key, run in sorted(runs.items()) if key[0] == corner] for corner in CORNERS}
    figure, (left_axes, right_axes) = figure_with(plt, name, netlist_text, 1, 2, gridspec_kw={"width_ratios": [1, 1]})
    figure.subplots_adjust(left=0.08, right=0.98, top=0.84, bottom=0.25, wspace=0.22)
    figure.suptitle("comparator offset, raw and trimmed (trim bench, extracted cmp_core)", fontsize=9)
    reach = max(abs(value) for values in raw.values() for value in values)
    edge = 2.0 * math.ceil(reach / 2.0 + 0.5)
    left_axes.hist([raw[corner] for corner in CORNERS], bins=[-edge + k for k in range(int(2 * edge) + 1)], stacked=True,
                   color=[COLOURS[corner] for corner in CORNERS], label=[f"{corner} ({len(raw[corner])})" for corner in CORNERS])
    left_axes.set_title("raw, 27 C, 1.2 V, one per die", fontsize=8)
    right_axes.hist([trimmed[corner] for corner in CORNERS], bins=[-4.5 + 0.25 * k for k in range(37)], stacked=True,
                    color=[COLOURS[corner] for corner in CORNERS], label=[f"{corner} ({len(trimmed[corner])})" for corner in CORNERS])
    right_axes.set_title("trimmed, each die at 9 conditions", fontsize=8)
    right_axes.set_xlim(-4.6, 4.6)
    for axes in (left_axes, right_axes):
        style(axes)
        for sign in (-1, 1):
            axes.axvline(sign * OFFSET_LIMIT_MV, color="black", linestyle="--", linewidth=0.9)
        axes.set_xlabel("offset (mV)", fontsize=8)
        axes.set_ylabel("runs", fontsize=8)
    right_axes.text(OFFSET_LIMIT_MV - 0.1, right_axes.get_ylim()[1] * 0.97, "limit\n+-4 mV", fontsize=6.5, ha="right", va="top")
    if core is not None and not core.same:
        core_raw = [run["vos_raw_mv"] for key, run in sorted(core.runs.items()) if key[1:3] == HOME]
        core_trimmed = [run["vos_signed_mv"] for run in core.runs.values()]
        left_axes.hist(core_raw, bins=[-edge + k for k in range(int(2 * edge) + 1)], histtype="step", color="black",
                       label=f"cmp_core run ({len(core_raw)})")
        right_axes.hist(core_trimmed, bins=[-4.5 + 0.25 * k for k in range(37)], histtype="step", color="black",
                        label=f"cmp_core run ({len(core_trimmed)})")
    left_axes.legend(fontsize=6.5, frameon=False, loc="upper left")
    right_axes.legend(fontsize=6.5, frameon=False, loc="upper left")
    notes = [f"not in the run: {die_name(key)} ({brief(line)})" for key, line in sorted(left.items())]
    if core is not None:
        notes.append(core.note)
    figure.text(0.08, 0.05, "\n".join(notes), fontsize=6, va="bottom")
    save(figure, path)
    plt.close(figure)


def pair_window(plt, enrol, name, path):
    pairs, netlist_text = enrol.pairs, enrol.netlist
    window = MARGIN * NOMINAL_STEP_MV
    values = {corner: [dv for key, each in sorted(pairs.items()) if key[0] == corner for dv in each] for corner in CORNERS}
    reach = 10.0 * math.ceil(max(abs(dv) for each in values.values() for dv in each) / 10.0)
    figure, axes = figure_with(plt, name, netlist_text, 1, 3, sharey=True)
    figure.subplots_adjust(left=0.08, right=0.98, top=0.84, bottom=0.2, wspace=0.08)
    figure.suptitle(f"pair V1 - V2 at enrolment (27 C, 1.2 V) against the trim window +-{MARGIN} steps (+-{window:g} mV)", fontsize=9)
    for axes_here, corner in zip(axes, CORNERS):
        style(axes_here)
        axes_here.axvspan(-window, window, color="0.85", linewidth=0)
        for sign in (-1, 1):
            axes_here.axvline(sign * window, color="black", linestyle="--", linewidth=0.8, zorder=3)
        axes_here.hist(values[corner], bins=[-reach + 5.0 * k for k in range(int(2 * reach / 5.0) + 1)], color=COLOURS[corner])
        inside = sum(abs(dv) < window for dv in values[corner])
        dies = len({key[1] for key in pairs if key[0] == corner})
        axes_here.set_title(f"{corner}: {dies} dies, {len(values[corner])} pairs", fontsize=8)
        axes_here.text(0.03, 0.97, f"sigma {statistics.pstdev(values[corner]):.1f} mV\n{inside} inside\n"
                       f"({100.0 * inside / len(values[corner]):.0f} %)", transform=axes_here.transAxes, fontsize=6.5, va="top")
        axes_here.set_xlabel("V1 - V2 (mV)", fontsize=8)
    axes[0].set_ylabel("pairs", fontsize=8)
    figure.text(0.08, 0.075, "schematic array, V1 - V2 at the sampling edge of the enrolment bench's array deck; "
                "window with the nominal 1.25 mV step", fontsize=6, va="bottom")
    save(figure, path)
    plt.close(figure)


def line_at(run, code):
    return run["thr0_mv"] + code * (run["thr63_mv"] - run["thr0_mv"]) / (CODES - 1)


def threshold_code(plt, trim, name, path):
    runs, left, netlist_text = trim.runs, trim.left, trim.netlist
    figure, axes = figure_with(plt, name, netlist_text, 1, 3, sharey=True)
    figure.subplots_adjust(left=0.08, right=0.98, top=0.78, bottom=0.17, wspace=0.08)
    figure.suptitle("latch threshold against trim code at 27 C, 1.2 V (trim bench, extracted cmp_core)", fontsize=9)
    figure.text(0.5, 0.86, "simulated: codes 0 and 63, the raw point (code 32 with th on, 31.5) and the trimmed code only;\n"
                "the lines join each die's end points and are not a linearity measurement", fontsize=6.5, ha="center")
    for axes_here, corner in zip(axes, CORNERS):
        style(axes_here)
        home = {key: run for key, run in sorted(runs.items()) if key[0] == corner and key[1:3] == HOME}
        for run in home.values():
            axes_here.plot([0, CODES - 1], [run["thr0_mv"], run["thr63_mv"]], color="0.7", linewidth=0.7, zorder=1)
        ends = [(code, run[figure_name]) for run in home.values() for code, figure_name in ((0, "thr0_mv"), (CODES - 1, "thr63_mv"))]
        axes_here.scatter(*zip(*ends), s=10, color="black", label="code 0, 63", zorder=2)
        axes_here.scatter([31.5] * len(home), [run["vos_raw_mv"] for run in home.values()], s=12, marker="^",
                          color="tab:purple", label="raw (31.5)", zorder=3)
        axes_here.scatter([run["code"] for run in home.values()], [run["vos_signed_mv"] for run in home.values()], s=14,
                          marker="D", color=COLOURS[corner], label="trimmed code", zorder=4)
        codes = sorted(run["code"] for run in home.values())
        missing = [key[3] for key in left if key[0] == corner and key[1:3] == HOME]
        title = f"{corner}: {len(home)} dies, codes {codes[0]} to {codes[-1]}"
        axes_here.set_title(title, fontsize=8)
        if missing:
            axes_here.text(0.97, 0.03, "not in the run: die " + ", ".join(map(str, missing)) + "\n(trim deck stopped)",
                           transform=axes_here.transAxes, fontsize=6, ha="right", va="bottom")
        axes_here.set_xlabel("trim code", fontsize=8)
        axes_here.set_xlim(-3, CODES + 2)
    axes[0].set_ylabel("threshold (mV)", fontsize=8)
    axes[0].legend(fontsize=6.5, frameon=False, loc="upper left")
    save(figure, path)
    plt.close(figure)


def flips_masked(plt, enrol, name, path):
    runs, left, netlist_text = enrol.runs, enrol.left, enrol.netlist
    dies = max(key[1] for key in enrol.folders)
    figure, (top, bottom) = figure_with(plt, name, netlist_text, 2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1.3]})
    figure.subplots_adjust(left=0.09, right=0.98, top=0.9, bottom=0.17, hspace=0.12)
    figure.suptitle("masked pairs and flipped bits per die (enrolment at 27 C, 1.2 V; reads at 9 conditions)", fontsize=9)
    for axes in (top, bottom):
        style(axes)
    ticks, labels = [], []
    for index, corner in enumerate(CORNERS):
        origin = index * (dies + 2)
        here = {key[1]: run for key, run in runs.items() if key[0] == corner}
        places = [origin + die for die in sorted(here)]
        top.bar(places, [here[die]["masked_pct"] for die in sorted(here)], width=0.75, color=COLOURS[corner])
        mean = statistics.fmean(run["masked_pct"] for run in here.values())
        top.plot([origin + 0.6, origin + dies + 0.4], [mean, mean], color="black", linewidth=1.2,
                 label="mean of the corner's dies" if index == 0 else None)
        top.text(origin + dies / 2 + 0.5, 30.5, f"{corner}: mean {mean:.1f} % of {len(here)}", fontsize=6.5, ha="center", va="bottom")
        flips = [here[die]["flips"] for die in sorted(here)]
        bottom.bar(places, flips, width=0.75, color=COLOURS[corner])
        bottom.scatter(places, flips, s=8, color=COLOURS[corner], zorder=3)
        bottom.text(origin + dies / 2 + 0.5, 1.0, f"sum {sum(flips)} (limit 2)", fontsize=6.5, ha="center", va="bottom")
        for key in left:
            if key[0] == corner:
                top.scatter([origin + key[1]], [1], marker="x", color="black", s=14, zorder=3)
                bottom.scatter([origin + key[1]], [0], marker="x", color="black", s=14, zorder=3)
                top.text(origin + key[1], 3, "stopped", fontsize=5.5, rotation=90, ha="center", va="bottom")
        ticks += [origin + die for die in range(1, dies + 1)]
        labels += [str(die) for die in range(1, dies + 1)]
    right = len(CORNERS) * (dies + 2) - 1
    top.axhline(MASKED_LIMIT_PCT, color="black", linestyle="--", linewidth=0.9, label="limit 25 % (mean of 8 dies)")
    top.axhline(MASKED_STRETCH_PCT, color="0.4", linestyle=":", linewidth=1.0, label="stretch 15 %")
    top.set_ylim(0, 46)
    top.set_yticks([0, 10, 20, 30])
    top.set_ylabel("masked (%)", fontsize=8)
    top.legend(fontsize=6.5, frameon=False, loc="upper center", ncol=3)
    bottom.axhline(FLIPS_LIMIT, color="black", linestyle="--", linewidth=0.9,
                   label="limit: mean 0.25 per die, 2 flips in a corner's 8 dies (256 bits)")
    bottom.set_ylim(-0.1, 3.2)
    bottom.set_yticks([0, 1, 2])
    bottom.set_ylabel("flips", fontsize=8)
    bottom.legend(fontsize=6.5, frameon=False, loc="upper center")
    bottom.set_xticks(ticks)
    bottom.set_xticklabels(labels)
    bottom.set_xlabel("die at tt, slow, fast", fontsize=8)
    bottom.set_xlim(0, right + 1)
    notes = [f"not in the run: {die_name(key)} ({brief(line)})" for key, line in sorted(left.items())]
    figure.text(0.09, 0.055, "; ".join(notes), fontsize=6, va="bottom")
    save(figure, path)
    plt.close(figure)


def compare_core(trim, core_folder, leave_out):
    """The cmp_core configuration's trim runs and a note on them against the same runs of sawgrass."""
    core = load_trim(core_folder, leave_out)
    if core.netlist != trim.netlist:
        raise DataError(f"{core_folder}: {core.netlist}, the sawgrass trim runs {trim.netlist}")
    common = [key for key in core.runs if key in trim.runs]
    differ = [key for key in common if core.runs[key] != trim.runs[key]]
    dies = ranges({key[3] for key in core.folders})
    note = f"cmp_core configuration: {len(core.runs)} trim runs (dies {dies})"
    if not differ:
        note += f", {len(common)} of them the same figures as the same runs above"
    else:
        worst = max(abs(core.runs[key]["vos_signed_mv"] - trim.runs[key]["vos_signed_mv"]) for key in differ)
        note += f", {len(differ)} of {len(common)} differ from the same runs above (trimmed offset by up to {worst:.3f} mV)"
    if core.left:
        note += "; left out " + ", ".join(die_name(key) for key in sorted(core.left))
    return core, Core(note, core.runs, not differ)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the sign-off run, e.g. build/signoff (its sawgrass and cmp_core folders)")
    parser.add_argument("out", help="folder for the PNG files, e.g. docs/")
    parser.add_argument("--name", help="the run as the footnote names it (default: its path)")
    parser.add_argument("--leave-out-failed", action="store_true",
                        help="leave out a run whose bench printed its own failure, naming it on the plot and here")
    args = parser.parse_args()
    root = Path(args.run)
    name = args.name or f"sign-off run in {root}"
    out = Path(args.out)
    try:
        trim = load_trim(root / "sawgrass/spec/trim", args.leave_out_failed)
        enrol = load_enrol(root / "sawgrass/spec/enrol", args.leave_out_failed)
        core_trim, core = None, None
        if (root / "cmp_core").exists():
            core_trim, core = compare_core(trim, root / "cmp_core/spec/trim", args.leave_out_failed)
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    left_out = [f"left out: {die_name(key)}: {line}" for left in (trim.left, core_trim.left if core_trim else {})
                for key, line in sorted(left.items())]
    kept = [f"kept: {die_name(key)}'s pair differences from its finished array deck; the run failed: {line}"
            for key, line in sorted(enrol.left.items()) if key in enrol.pairs]
    plans = [("offset_trim.png", lambda path: offset_trim(plt, trim, core, name, path),
              list(trim.folders.values()) + (list(core_trim.folders.values()) if core_trim else []), "", left_out),
             ("pair_window.png", lambda path: pair_window(plt, enrol, name, path), list(enrol.folders.values()), "/array.log", kept),
             ("threshold_code.png", lambda path: threshold_code(plt, trim, name, path),
              [path for key, path in trim.folders.items() if key[1:3] == HOME], "",
              [f"left out: {die_name(key)}: {line}" for key, line in sorted(trim.left.items()) if key[1:3] == HOME]),
             ("flips_masked.png", lambda path: flips_masked(plt, enrol, name, path), list(enrol.folders.values()), "",
              [f"left out: {die_name(key)}: {line}" for key, line in sorted(enrol.left.items())])]
    for file_name, draw, read_from, suffix, notes in plans:
        path = out / file_name
        draw(path)
        print(f"{path} ({path.stat().st_size / 1024:.0f} kB) from the {name}:")
        for line in folders(read_from, root):
            print(f"  {line}{suffix}")
        for line in notes:
            print(f"  {line}")
    if core:
        print(core.note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
