import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import latch  # noqa: E402


def bisect(flip, span=0.12, rounds=13):
    low, high, trials = -span / 2, span / 2, []
    for _ in range(rounds):
        middle = (low + high) / 2
        decision = middle > flip
        trials.append((middle, decision))
        if decision:
            high = middle
        else:
            low = middle
    return trials


def test_threshold_finds_a_known_flip():
    assert latch.threshold(bisect(0.0123)) == pytest.approx(0.0123, abs=2e-5)
    assert latch.threshold(bisect(-0.0217)) == pytest.approx(-0.0217, abs=2e-5)


def test_threshold_reads_a_staircase_in_any_order():
    steps = [(index * 1e-3, index * 1e-3 > 4.5e-3) for index in range(-10, 11)]
    assert latch.threshold(steps) == pytest.approx(5e-3 - 0.5e-3)
    assert latch.threshold(list(reversed(steps))) == pytest.approx(4.5e-3)


def test_threshold_rejects_missing_flip_and_disorder():
    with pytest.raises(latch.MeasureFailed):
        latch.threshold([])
    with pytest.raises(latch.MeasureFailed):
        latch.threshold([(0.01, True), (0.02, True)])
    with pytest.raises(latch.MeasureFailed):
        latch.threshold([(0.01, True), (0.02, False)])


def test_search_keeps_bits_of_high_decisions():
    assert latch.sar_code([True, False, True, True, False, True]) == 0b101101
    assert latch.sar_code([False] * 6) == 0
    assert latch.sar_code([True] * 6) == 63


def test_search_against_a_model_latch():
    step, raw = 1.25e-3, 6.1e-3

    def decide(code):
        return 0 > raw + (code - 31.5) * step - step / 2

    decisions, code = [], 0
    for bit in range(5, -1, -1):
        decision = decide(code | 1 << bit)
        decisions.append(decision)
        if decision:
            code |= 1 << bit
    found = latch.sar_code(decisions)
    assert found == code
    assert abs(raw + (found - 31.5) * step) <= step / 2


def test_search_rejects_a_short_record():
    with pytest.raises(latch.MeasureFailed):
        latch.sar_code([True] * 5)


def test_worst_keeps_sign_in_both_orders():
    assert latch.worst([1.0, -3.0, 2.0]) == -3.0
    assert latch.worst([2.0, -3.0, 1.0]) == -3.0
    assert latch.worst([-1.0, 3.0]) == 3.0
    assert latch.worst([3.0, -1.0]) == 3.0
    with pytest.raises(latch.MeasureFailed):
        latch.worst([])


def test_spread_is_half_range_over_middle():
    assert latch.spread([1.0, 1.5]) == pytest.approx(0.2)
    assert latch.spread([1.5, 1.0]) == pytest.approx(0.2)
    with pytest.raises(latch.MeasureFailed):
        latch.spread([1.0, -1.0])


def test_parse_reads_decisions_and_rejects_garbage():
    text = "noise\ntrial top 0.01 1.19\ntrial top -0.01 -1.2\nsar trim 5 1.18\nsar trim 4 -1.19\n"
    trials, searches = latch.parse(text)
    assert trials == {"top": [(0.01, True), (-0.01, False)]}
    assert searches == {"trim": [True, False]}
    with pytest.raises(latch.MeasureFailed):
        latch.parse("trial top 0.01 nan-ish\n")
    with pytest.raises(latch.MeasureFailed):
        latch.parse("trial top 0.01 3e-05\n")


def test_parse_rejects_outputs_that_had_not_split():
    with pytest.raises(latch.MeasureFailed):
        latch.parse("trial top 0.01 0.3\n")
    trials, _ = latch.parse("trial top 0.01 0.87\n")
    assert trials == {"top": [(0.01, True)]}


def test_script_stops_each_run_at_the_decision_and_rearms_on_a_new_supply():
    script = latch.Script(1.2)
    script.condition(1.2, 27)
    script.condition(1.08, -25)
    text = script.text()
    assert "stop when v(outp) > 0.9600" in text and "stop when v(outn) > 0.9600" in text
    assert text.count("delete all") == 1
    after = text.split("delete all")[1]
    assert "save v(outp) v(outn)" in after
    assert "stop when v(outp) > 0.8640" in after and "stop when v(outn) > 0.8640" in after
    assert "0.9600" not in after


def test_decision_window_counts_from_clkd_and_fails_a_late_answer():
    script = latch.Script(1.2)
    script.decide()
    text = script.text()
    assert "save v(outp) v(outn) v(clkd)" in text
    assert f"tran {latch.STEP} {latch.LEAD + latch.WINDOW:.4e} 0 {latch.LONGEST}" in text
    assert "meas tran tclkd when v(clkd)=0.6000 fall=1" in text
    # past the window, or with clkd later than LEAD, the answer is undecided, and parse fails it
    assert f"if time[last] - tclkd > {latch.WINDOW:.4e} or tclkd > {latch.LEAD:.4e}\nlet decision = 0" in text
    assert latch.WINDOW <= 50e-9 - 5e-9 - 1e-9


def test_decision_window_of_a_measuring_bench():
    script = latch.Script(1.32, window=200e-9)
    script.decide()
    text = script.text()
    assert f"tran {latch.STEP} {latch.LEAD + 200e-9:.4e} 0 {latch.LONGEST}" in text
    assert "if time[last] - tclkd > 2.0000e-07" in text


def test_the_fallback_step_replaces_every_transient_step(monkeypatch):
    bodies = []

    def run(name, body):
        bodies.append(body)
        if len(bodies) == 1:
            raise latch.spice.SimulationFailed("ngspice failed (timestep too small)")
        return {}, ""

    monkeypatch.setattr(latch, "bench", lambda supply, vcm: "")
    monkeypatch.setattr(latch.spice, "run", run)
    script = latch.Script(1.2)
    script.decide()
    script.decide()
    latch.run_text("t", 1.2, 0.4, script)
    assert bodies[1].count(f" 0 {latch.FALLBACK}\n") == 2 and f" 0 {latch.LONGEST}\n" not in bodies[1]


def test_a_failed_operating_point_runs_again_with_a_larger_gmin(monkeypatch, tmp_path):
    bodies = []

    def run(name, body):
        bodies.append(body)
        if len(bodies) == 1:
            (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise latch.spice.SimulationFailed("ngspice failed (Error)")
        return {}, ""

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(latch, "bench", lambda supply, vcm: "")
    monkeypatch.setattr(latch.spice, "run", run)
    script = latch.Script(1.2)
    script.decide()
    latch.run_text("t", 1.2, 0.4, script)
    assert bodies[1].startswith(f".option gmin={latch.GMIN}\n.control\n")
    assert f" 0 {latch.LONGEST}\n" in bodies[1]


def test_any_other_failure_is_not_run_again(monkeypatch, tmp_path):
    def run(name, body):
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt: xcore\n")
        raise latch.spice.SimulationFailed("ngspice failed (Error)")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(latch, "bench", lambda supply, vcm: "")
    monkeypatch.setattr(latch.spice, "run", run)
    script = latch.Script(1.2)
    script.decide()
    with pytest.raises(latch.spice.SimulationFailed):
        latch.run_text("t", 1.2, 0.4, script)
