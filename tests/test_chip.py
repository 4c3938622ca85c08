import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import chip  # noqa: E402

STEP = 1.25e-3
CODE = 30


def flat_levels(offset=0.0, step=STEP):
    """Threshold (code - CODE) * step + offset at every pair."""
    return [{each: offset + (each - CODE) * step for each in (CODE - 7, CODE, CODE + 7)} for _ in range(32)]


def ideal_answers(differences, levels, code=CODE):
    return {kind: [differences[k] > levels[k][code + chip.SHIFTS[kind]] for k in range(32)] for kind in chip.KINDS}


def spread_differences():
    return [(-1) ** k * (0.5 + k) * 1e-3 for k in range(32)]


def test_ideal_answers_give_no_error():
    differences, levels = spread_differences(), flat_levels()
    errors, guard, misses = chip.compare(differences, levels, ideal_answers(differences, levels), CODE, CODE)
    assert (errors, guard, misses) == (0, [], [])


def test_far_answer_counts_and_near_answer_is_only_listed():
    differences, levels = [0.02] * 32, flat_levels()
    differences[3] = 1.9e-3
    differences[4] = 0.6e-3
    answers = ideal_answers(differences, levels)
    answers["read"][3] = not answers["read"][3]
    answers["read"][4] = not answers["read"][4]
    errors, guard, misses = chip.compare(differences, levels, answers, CODE, CODE)
    assert errors == 1
    assert [(kind, k, code) for kind, k, code, _ in guard] == [("read", 4, CODE)]
    assert guard[0][3] == pytest.approx(0.48)
    assert [(kind, k, code) for kind, k, code, _ in misses] == [("read", 3, CODE)]
    assert misses[0][3] == pytest.approx(1.52)


def test_step_doubled_moves_the_guard_band():
    # 1.9 mV is 1.52 steps of 1.25 mV but 0.76 of 2.5 mV
    differences, answers = [0.02] * 32, None
    differences[3] = 1.9e-3
    for step, expected in ((STEP, 1), (2 * STEP, 0)):
        levels = flat_levels(step=step)
        answers = ideal_answers(differences, levels)
        answers["read"][3] = not answers["read"][3]
        errors, _, _ = chip.compare(differences, levels, answers, CODE, CODE)
        assert errors == expected


def test_margin_reads_use_their_own_codes():
    # pair 0 sits between code - 7 and code + 7: plus answers 0, minus answers 1
    differences, levels = [0.02] * 32, flat_levels()
    differences[0] = 0.0
    answers = ideal_answers(differences, levels)
    assert (answers["plus"][0], answers["minus"][0]) == (False, True)
    swapped = {kind: list(values) for kind, values in answers.items()}
    swapped["plus"][0], swapped["minus"][0] = True, False
    errors, _, _ = chip.compare(differences, levels, swapped, CODE, CODE)
    assert errors == 2


def test_swapped_sign_of_the_answers_is_caught():
    differences, levels = spread_differences(), flat_levels(offset=0.1e-3)
    answers = {kind: [not each for each in values] for kind, values in ideal_answers(differences, levels).items()}
    errors, _, _ = chip.compare(differences, levels, answers, CODE, CODE)
    assert errors >= 90


def test_threshold_falling_with_the_code_fails():
    differences = spread_differences()
    levels = flat_levels(step=-STEP)
    with pytest.raises(chip.ChipFailed):
        chip.compare(differences, levels, ideal_answers(differences, levels), CODE, CODE)


@pytest.mark.parametrize("code, code_ref, expected", [(30, 32, 1), (32, 30, 1), (30, 31, 0), (31, 30, 0), (30, 30, 0)])
def test_code_more_than_one_away_counts_in_both_orders(code, code_ref, expected):
    differences = [0.03 * (-1) ** k for k in range(32)]
    levels = [{each: (each - code) * STEP for each in (code - 7, code, code + 7)} for _ in range(32)]
    answers = ideal_answers(differences, levels, code)
    errors, _, _ = chip.compare(differences, levels, answers, code, code_ref)
    assert errors == expected


def test_codes_clamp_at_the_ends():
    levels = [{each: (each - 60) * STEP for each in (53, 60, 63)} for _ in range(32)]
    differences = [0.02] * 32
    answers = {kind: [True] * 32 for kind in chip.KINDS}
    assert chip.compare(differences, levels, answers, 60, 60) == (0, [], [])


def test_missing_input_fails():
    differences, levels = spread_differences(), flat_levels()
    answers = ideal_answers(differences, levels)
    answers["minus"] = answers["minus"][:31]
    with pytest.raises(chip.ChipFailed):
        chip.compare(differences, levels, answers, CODE, CODE)
    with pytest.raises(chip.ChipFailed):
        chip.compare(differences[:31], levels, ideal_answers(differences, levels), CODE, CODE)
    with pytest.raises(chip.ChipFailed):
        chip.compare(differences, [{CODE: 0.0}] * 32, ideal_answers(differences, levels), CODE, CODE)


def host_log(code=37, skip=None, extra=()):
    lines = ["some ngspice line", f"host code {code}"]
    for kind in chip.KINDS:
        if kind == "read":
            lines.append(f"host loaded {code}")
        lines += [f"host {kind} {k} {k % 2}" for k in range(32) if (kind, k) != skip]
    lines += list(extra) + ["host end"]
    return "\n".join(lines) + "\n"


def test_host_log_parses():
    code, answers = chip.parse_host(host_log())
    assert code == 37
    assert answers["read"][:4] == [False, True, False, True]
    assert all(len(answers[kind]) == 32 for kind in chip.KINDS)


@pytest.mark.parametrize("text", [
    host_log(skip=("minus", 5)),
    host_log(extra=["host plus 3 1"]),
    host_log(extra=["host read 4 x"]),
    host_log(extra=["host fail trim_done never rose"]),
    host_log().replace("host end\n", ""),
    host_log().replace("host code 37", "host code"),
    host_log().replace("host loaded 37", "host loaded 36"),
    "",
])
def test_host_log_missing_or_garbled_fails(text):
    with pytest.raises(chip.ChipFailed):
        chip.parse_host(text)


def pulses(edges, rising):
    """A 1.2 V pwl that crosses 0.6 V at each edge (rising or falling there), 20 ns wide."""
    points = [(0, 0)]
    for edge in edges:
        up, down = (edge, edge + 20e-9) if rising else (edge - 20e-9, edge)
        points += [(up - 50e-12, 0), (up + 50e-12, 1.2), (down - 50e-12, 1.2), (down + 50e-12, 0)]
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def edge_deck(tgb_rises, ch_falls):
    """Sources on the nodes that the edge measures read; clkd falls through 0.6 V at 10, 110 and 210 ns.

    ch9 rises at 150 ns through a dip back below 0.6 V, which is not a fall of the line."""
    lines = ["* edges", ".subckt top", f"vc tgb 0 {pulses(tgb_rises, True)}",
             "vk clkd 0 pulse(1.2 0 9.95n 0.1n 0.1n 40n 100n)"]
    lines += [f"v{k} ch{k} 0 {pulses(ch_falls.get(k, []), False)}" for k in range(32) if k != 9]
    lines += ["v9 ch9 0 pwl(0 0 150n 0 150.1n 0.7 150.2n 0.5 150.3n 1.2)"]
    lines += [".ends", "xtop top", "vclk clk 0 pulse(0 1.2 0 0.1n 0.1n 40n 100n)", ".control",
              "tran 10p 300n"] + chip.edge_measures(1.2) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_edges(tmp_path, tgb_rises, ch_falls):
    deck = tmp_path / "edges.sp"
    deck.write_text(edge_deck(tgb_rises, ch_falls))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0 and not chip.spice.FATAL.search(done.stdout + done.stderr), done.stdout + done.stderr
    return chip.spice.values(done.stdout)


def test_edge_measures_give_the_least_time_with_its_sign(tmp_path):
    # tgb rises 0.4 ns before the second fire and 0.3 ns after the third; ch7 falls 0.5 ns before the second
    found = run_edges(tmp_path, [109.6e-9, 210.3e-9], {5: [209.2e-9], 7: [109.5e-9]})
    assert found["t_tgb_clkd_ns"] == pytest.approx(-0.3, abs=0.02)
    assert found["t_ch_clkd_ns"] == pytest.approx(0.5, abs=0.02)
    assert (found["tgb_edges"], found["ch_edges"]) == (2, 2)


def test_edge_measures_print_no_figure_without_an_edge(tmp_path):
    found = run_edges(tmp_path, [], {})
    assert "t_tgb_clkd_ns" not in found and "t_ch_clkd_ns" not in found
    assert (found["tgb_edges"], found["ch_edges"]) == (0, 0)


def test_seed_base_rewrites_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_tt_mismatch\n.option seed=2 method=gear reltol=1e-4\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("CHIP_SEED_BASE", raising=False)
    assert chip.own_seed(2) == 2
    monkeypatch.setenv("CHIP_SEED_BASE", "100")
    assert chip.own_seed(2) == 102
    copy = Path(chip.os.environ["SIGNOFF_HEADER"])
    assert copy != header and ".option seed=102 method=gear reltol=1e-4\n" in copy.read_text()
    assert header.read_text().count("seed=2 ") == 1


@pytest.mark.parametrize("base, text", [("1x", ".option seed=2\n"), ("-3", ".option seed=2\n"),
                                        ("100", ".option method=gear\n"), ("100", ".option seed=1\n.option seed=2\n")])
def test_seed_base_garbled_or_no_single_seed_line_fails(tmp_path, monkeypatch, base, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("CHIP_SEED_BASE", base)
    with pytest.raises(chip.ChipFailed):
        chip.own_seed(2)


def sample_log(order=("plus", "minus", "read"), lines=None):
    """Sampling edges as the deck prints them: four trim edges with no line high, then each kind's 32 reads;
    pair k's V1 - V2 is k mV in the plus reads, -k mV in minus and 2k mV in read."""
    sign = {"plus": 1, "minus": -1, "read": 2}
    rows, number = [], 0
    for _ in range(4):
        number += 1
        rows.append(f"sample {number} {number * 1e-7:.4e} 1e-3 0.3 0 0")
    for kind in order:
        for k in range(32):
            number += 1
            rows.append(f"sample {number} {number * 1e-7:.4e} {sign[kind] * k * 1e-3:.4e} 0.4 {k} 1 {-k * 1e-11:.4e}")
    return "\n".join(lines if lines is not None else rows) + "\n"


def test_samples_parse_in_the_hosts_order():
    samples = chip.parse_samples(sample_log())
    assert samples["plus"][5] == pytest.approx((5e-3, 0.4, -5e-11))
    assert samples["minus"][5] == pytest.approx((-5e-3, 0.4, -5e-11))
    assert samples["read"][31] == pytest.approx((62e-3, 0.4, -31e-11))


def test_samples_missing_repeated_or_garbled_fail():
    rows = sample_log().splitlines()
    for broken in (rows[:-1], rows + [rows[-1]], rows[:10] + ["sample 11 1e-6 x 0.4 3 1"] + rows[11:],
                   rows[:10] + ["sample 11 1e-6 1e-3 0.4 3 2"] + rows[11:],
                   rows[:10] + ["sample 11 1e-6 1e-3 0.4 6 1"] + rows[11:], []):
        with pytest.raises(chip.ChipFailed):
            chip.parse_samples("\n".join(broken) + "\n")


def test_sample_measures_read_the_buses_at_each_falling_edge(tmp_path):
    # v1 - v2 ramps 1 mV a ns from 0; clk falls through 0.9 * 1.2 V at 50.01 and 150.01 ns; ch3 rises
    # through 0.6 V at 10.05 ns and is high through the first edge, ch7 at 110.05 ns through the second;
    # fl falls through 0.6 V at 9.95 ns (0.1 ns before ch3) and 110.35 ns (0.3 ns after ch7)
    lines = ["* samples", ".subckt top", "vb1 v1 0 pwl(0 0.4 300n 0.7)", "vb2 v2 0 0.4",
             "vc3 ch3 0 pwl(0 0 10n 0 10.1n 1.2 51n 1.2 51.1n 0)", "vc7 ch7 0 pwl(0 0 110n 0 110.1n 1.2 151n 1.2 151.1n 0)",
             "vfl fl 0 pwl(0 1.2 9.9n 1.2 10n 0 60n 0 60.1n 1.2 110.3n 1.2 110.4n 0)"]
    lines += [f"vc{k} ch{k} 0 0" for k in range(32) if k not in (3, 7)]
    lines += [".ends", "xtop top", "vclk clk 0 pulse(0 1.2 0 0.1n 0.1n 49.9n 100n)", ".control",
              "tran 10p 200n"] + chip.sample_measures(1.2) + [".endc", ".end"]
    deck = tmp_path / "samples.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0 and not chip.spice.FATAL.search(done.stdout + done.stderr), done.stdout + done.stderr
    edges = [[float(word) for word in row] for row in chip.SAMPLE_LINE.findall(done.stdout)]
    assert [round(row[4]) for row in edges] == [3, 7]
    assert [round(row[5]) for row in edges] == [1, 1]
    assert edges[0][2] == pytest.approx(50.01e-3, abs=0.02e-3)
    assert edges[1][2] == pytest.approx(150.01e-3, abs=0.02e-3)
    assert edges[0][3] == pytest.approx(0.4 + 50.01e-3 / 2, abs=0.02e-3)
    assert edges[0][6] == pytest.approx(-0.1e-9, abs=0.01e-9)
    assert edges[1][6] == pytest.approx(0.3e-9, abs=0.01e-9)


def test_start_gap_takes_the_means_in_both_orders():
    samples = [(0.0, 0.4, -1.0e-9 + (k % 2) * 0.2e-9) for k in range(32)]
    starts = [(-0.95e-9, -0.12, -0.12)] * 32
    gap, mine, theirs = chip.start_gap(samples, starts)
    assert (mine, theirs) == (pytest.approx(-0.9e-9), pytest.approx(-0.95e-9))
    assert gap == pytest.approx(0.05e-9)
    swapped = [(0.0, 0.4, delay) for delay, _, _ in starts]
    assert chip.start_gap(swapped, [(delay, 0, 0) for _, _, delay in samples])[0] == pytest.approx(0.05e-9)
    with pytest.raises(chip.ChipFailed):
        chip.start_gap(samples[:31], starts)
