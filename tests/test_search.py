import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import search  # noqa: E402


def log(answers, level=0.4, apart=1e-4):
    """ngspice lines of a search whose trial of bit b answers answers[b] (1 high, 0 low)."""
    lines = ["sig_cmp = 1.6"]
    for bit in range(5, -1, -1):
        decision = 1.1 if answers[bit] else -1.1
        lines.append(f"path {bit} {decision} {level} {apart}")
    return "\n".join(lines) + "\n"


def test_code_from_the_answers_of_each_bit():
    # 29 = 011101: bits 4, 3, 2 and 0 kept
    code, trials = search.parse(log({5: 0, 4: 1, 3: 1, 2: 1, 1: 0, 0: 1}))
    assert code == 29
    assert [bit for bit, *_ in trials] == [5, 4, 3, 2, 1, 0]
    code, _ = search.parse(log({5: 1, 4: 0, 3: 0, 2: 0, 1: 1, 0: 0}))
    assert code == 34


def test_levels_and_difference_are_kept():
    _, trials = search.parse(log({bit: 1 for bit in range(6)}, level=0.385, apart=-2e-4))
    assert trials[0][2:] == (pytest.approx(0.385), pytest.approx(-2e-4))


def test_missing_repeated_garbled_or_open_trials_fail():
    whole = log({bit: 1 for bit in range(6)})
    with pytest.raises(search.SearchFailed):
        search.parse(whole.replace("path 0 1.1 0.4 0.0001\n", ""))
    with pytest.raises(search.SearchFailed):
        search.parse(whole + "path 3 1.1 0.4 0.0001\n")
    with pytest.raises(search.SearchFailed):
        search.parse(whole.replace("path 2 1.1", "path 2 nan1"))
    with pytest.raises(search.SearchFailed):
        search.parse(whole.replace("path 1 1.1", "path 1 0.2"))
    with pytest.raises(search.SearchFailed):
        search.parse(whole + "undecided trim 4\n")
    with pytest.raises(search.SearchFailed):
        search.parse("")
