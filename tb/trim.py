"""Trim bench: the search at 27 C and 1.2 V, then the offset at that code read at the level that the array
gives at the row's condition.

With the argument `path` the search runs the whole die in test mode (tb/search.py), so its code is the one
the chip picks; without it, the drawn core's own configuration searches on cmp_core alone with its
inputs at the die's replica level, as a trim of the core by itself would. The levels are both buses in test mode, where they sit at the replica's output: through the path, the
search's own at 27 C and 1.2 V, and elsewhere the enrolment's array deck of the same die; without it, an
array deck of the same die (cmp_core and puf_array in the order of sawgrass_top). The raw offset, printed at 27 C and 1.2 V, is
the threshold at code 32 with th on, which is code 31.5.
"""

import statistics
import sys

import die
import latch
import search
import spice

HOME = (1.2, 27.0)


def main(argv):
    through_path = argv == ["path"]
    if argv and not through_path:
        raise SystemExit(f"trim: unknown arguments {argv}")
    run = spice.conditions()
    here = (run["vdd"], run["temp"])
    home = here == HOME
    if through_path:
        # the search's own buses in test mode at the sampling edge are the replica level at 27 C and 1.2 V;
        # elsewhere the enrolment's array deck of the same die gives it, in the cycle after its 32 reads.
        # the nine runs of a die and the enrolment share both decks (spice.run_once)
        code, trials, path_signature = search.run_once(*HOME)
        trim_level = statistics.fmean(level for _, _, level, _ in trials)
        if home:
            read_level = trim_level
        elif here in die.GRID:
            _, replicas, _ = die.read_array(die.GRID, name="array", once=True)
            read_level = replicas[die.GRID.index(here)]
        else:
            raise die.DieFailed(f"{here} is not a condition of the enrolment's grid")
    elif here in die.GRID:
        # the nine runs of a die share one replica deck over the grid
        code, trials, path_signature = None, [], None
        levels = die.replica_levels(die.GRID, once=True)
        trim_level, read_level = levels[die.GRID.index(HOME)], levels[die.GRID.index(here)]
    else:
        raise die.DieFailed(f"{here} is not a condition of the enrolment's grid")

    script = latch.Script(HOME[0])
    script.condition(*HOME)
    if not through_path or home:
        # through the path, the core's own search is printed beside the path's code at 27 C and 1.2 V
        script.search("trim", trim_level)
    if home:
        # 9 rounds over 200 mV resolve 0.39 mV at each end, 6 uV of step once divided over 63 codes
        script.threshold("bottom", 0, trim_level, span=0.2, rounds=9)
        script.threshold("top", latch.CODES - 1, trim_level, span=0.2, rounds=9)
    script.condition(*here)
    # 7 rounds over 16 mV resolve 0.13 mV; a trimmed offset past 8 mV stops the run (no flip in the span)
    script.threshold("trimmed", code, read_level, span=0.016, rounds=7)
    if home:
        # the raw offset at the replica level of 27 C and 1.2 V alone: at the other eight conditions
        # it cost a third of the bench's 216 runs
        script.threshold("raw", latch.CODES // 2, read_level, th=True, span=0.064, rounds=8)

    found, decisions, searches = latch.run("trim", HOME[0], trim_level, script)
    if not through_path:
        code = latch.sar_code(searches.get("trim", []))
    elif home:
        print(f"code_core = {latch.sar_code(searches.get('trim', []))}")
    trimmed = latch.threshold(decisions.get("trimmed", []))
    signature, = spice.need(found, "sig_cmp", where="trim")
    if through_path and abs(signature - path_signature) > 1e-9:
        raise search.SearchFailed(f"the search and the read drew different latches: {path_signature} / {signature}")
    for bit, decision, level, apart in trials:
        print(f"search bit {bit}: answer {int(decision > 0)}, buses at {level * 1e3:.2f} mV, v1 - v2 {apart * 1e3:.4f} mV")

    print(f"vos_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"vos_signed_mv = {trimmed * 1e3:.4f}")
    print(f"code = {code}")
    print(f"level_trim_mv = {trim_level * 1e3:.2f}")
    print(f"level_read_mv = {read_level * 1e3:.2f}")
    if home:
        bottom, top, raw = (latch.threshold(decisions.get(name, [])) for name in ("bottom", "top", "raw"))
        print(f"vos_raw_mv = {raw * 1e3:.4f}")
        print(f"resid_mv = {trimmed * 1e3:.4f}")
        print(f"thr0_mv = {bottom * 1e3:.4f}")
        print(f"thr63_mv = {top * 1e3:.4f}")
        print(f"step_mv = {(top - bottom) / (latch.CODES - 1) * 1e3:.5f}")
        print(f"span_mv = {(top - bottom) / 2 * 1e3:.3f}")
    print(f"sig_cmp = {signature:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationFailed, latch.MeasureFailed, die.DieFailed, search.SearchFailed) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        sys.exit(1)
