import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import kick  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def wrdata(rows, names=kick.NAMES):
    return " time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"


def test_waves_read_by_name():
    names = ["a", "b"]
    times, waves = kick.read_waves(wrdata([(0, 1, 2), (1e-9, 3, 4), (2e-9, 5, 6)], names), names)
    assert times == [0, 1e-9, 2e-9]
    assert waves == {"a": [1, 3, 5], "b": [2, 4, 6]}


@pytest.mark.parametrize("text", ["", " time a b\n0 1\n1e-9 2\n2e-9 3\n", " time a b\n0 1 2\n1e-9 x 4\n2e-9 5 6\n",
                                  " time a\n0 1 2\n1e-9 3 4\n2e-9 5 6\n", " time a b\n1e-9 1 2\n0 3 4\n2e-9 5 6\n"])
def test_short_garbled_or_backward_waves_fail(text):
    with pytest.raises(kick.KickFailed):
        kick.read_waves(text, ["a", "b"])


def test_crossing_is_interpolated_and_directed():
    times, wave = [0, 1, 2, 3], [0, 1, 0, 1]
    assert kick.crossings(times, wave, 0.5) == [(0.5, True), (1.5, False), (2.5, True)]
    assert kick.cross(times, wave, 0.5, True, 1, "x") == pytest.approx(2.5)
    assert kick.cross(times, wave, 0.5, False, 0, "x") == pytest.approx(1.5)
    with pytest.raises(kick.KickFailed):
        kick.cross(times, wave, 0.5, False, 2, "x")


def test_lowest_takes_the_span_and_its_ends():
    times, wave = [0, 1, 2, 3, 4], [0, -0.2, -0.1, -0.4, 0]
    assert kick.lowest(times, wave, 0.5, 2.2) == pytest.approx(-0.2)
    # the end at 2.5 lies halfway to the deeper sample
    assert kick.lowest(times, wave, 1.5, 2.5) == pytest.approx(-0.25)
    with pytest.raises(kick.KickFailed):
        kick.lowest(times, wave, 2, 2)
    with pytest.raises(kick.KickFailed):
        kick.lowest(times, wave, 1, 5)


@pytest.mark.parametrize("running, base, expected", [((-0.17, -0.15), (-0.16, -0.16), 0.01),
                                                      ((-0.15, -0.17), (-0.16, -0.16), 0.01),
                                                      ((-0.16, -0.16), (-0.17, -0.18), -0.01)])
def test_latch_adds_takes_the_worse_bus(running, base, expected):
    assert kick.latch_adds(running, base) == pytest.approx(expected)


def test_latch_adds_needs_both_buses():
    with pytest.raises(kick.KickFailed):
        kick.latch_adds((-0.1,), (-0.1, -0.1))


def test_replay_follows_the_edges():
    text = kick.replay([(80e-9, True), (82e-9, False)], VDD)
    assert text.startswith("pwl(0.000000e+00 0 7.99250")
    assert text.count(" 1.2 ") + text.endswith(" 1.2)") == 2
    with pytest.raises(kick.KickFailed):
        kick.replay([(80e-9, True), (82e-9, True)], VDD)
    with pytest.raises(kick.KickFailed):
        kick.replay([(80e-9, False)], VDD)


def base_text():
    return (ROOT / "analog" / "sawgrass_top.spice").read_text()


def test_base_top_moves_three_lines_and_keeps_the_order():
    text = base_text()
    base = kick.base_top(text)
    assert ".subckt sawgrass_base " in base and base.splitlines()[0].endswith(" vdd vss hold dp dn")
    assert "\nxcmp v1 v2 hold " in base and "\nxfl clk dp dn fl vdd vss fl_drv" in base
    order = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert [line.split()[0] for line in base.splitlines() if line.startswith("x")] == order
    assert sum(a != b for a, b in zip(text.splitlines(), base.splitlines())) == 3


@pytest.mark.parametrize("old, new", [("xfl clk outp outn fl", "xfl clk outp outn flx"),
                                      ("xcmp v1 v2 clkd", "xcmp v1 v2 clk")])
def test_base_top_fails_when_a_line_is_not_there(old, new):
    with pytest.raises(kick.KickFailed):
        kick.base_top(base_text().replace(old, new))


def test_base_top_fails_on_a_doubled_line():
    text = base_text()
    line = next(line for line in text.splitlines() if line.startswith("xfl "))
    with pytest.raises(kick.KickFailed):
        kick.base_top(text.replace(line, line + "\n" + line))


def test_tail_node_in_schematic_and_extraction():
    schematic = ".subckt cmp_core inp inn clk\nxlatch inp inn clk outp outn p q vdd vss sa_latch\n.ends\n"
    extracted = ".subckt cmp_core inp inn clk\nX59 xlatch_tail clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u\n.ends\n"
    assert kick.tail_node(schematic) == "xtop.xcmp.xlatch.tail"
    assert kick.tail_node(extracted) == "xtop.xcmp.xlatch_tail"
    with pytest.raises(kick.KickFailed):
        kick.tail_node(extracted.replace("xlatch_tail", "tail"))


def run_waves(decide=(81e-9, 181e-9, 281e-9), dip=(-0.16, -0.15)):
    """A made-up running deck on a 0.05 ns grid: clk as the deck's, outn deciding in each low phase."""
    rows = []
    for k in range(int(kick.STOP / 0.05e-9) + 1):
        t = k * 0.05e-9
        phase = (t - kick.START) % kick.PERIOD
        clk = VDD if t < kick.START + kick.HIGH or phase < kick.HIGH else 0
        outn = VDD if any(d <= t < d + 1e-9 for d in decide) else 0
        clkd = VDD if clk or any(d + 1.5e-9 <= t for d in decide if t - d < kick.PERIOD - kick.HIGH) else 0
        fl = VDD if any(d + 0.5e-9 <= t < kick.START + kick.PERIOD * (1 + int((d - kick.START) // kick.PERIOD)) for d in decide) else 0
        late = t - kick.LAST_RISE
        v1 = dip[0] if 0.5e-9 <= late < 1e-9 else 0
        v2 = dip[1] if 0.5e-9 <= late < 1e-9 else 0
        ch0 = VDD if clk and t > 0 else 0
        rows.append((t, clk, clkd, fl, v1, v2, 0, outn, ch0, 0.4, 0.65, 0.66))
    return kick.read_waves(wrdata(rows))


def test_made_up_run_gives_its_figures():
    times, waves = run_waves()
    assert kick.minima(times, waves, VDD) == pytest.approx((-0.16, -0.15))
    figures = kick.timing(times, waves, VDD)
    assert figures["vth_v1_mv"] == pytest.approx(650)
    assert figures["tail_v1_mv"] == pytest.approx(400)
    assert figures["reset_ns"] == pytest.approx(1.5, abs=0.06)
    assert figures["decide_ns"] == pytest.approx(11, abs=0.1)
    assert figures["low_spare_ns"] == pytest.approx(220 - 182.5, abs=0.1)
    outp, outn = kick.decisions(times, waves, VDD)
    assert outp == [] and [up for _, up in outn] == [True, False] * 3


def test_a_low_phase_without_a_decision_fails():
    times, waves = run_waves(decide=(81e-9, 281e-9))
    with pytest.raises(kick.KickFailed):
        kick.decisions(times, waves, VDD)
