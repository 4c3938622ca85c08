import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import spice  # noqa: E402


def header(folder, first, seed=1):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f"* {first}\n.option seed={seed}\n.temp 27\n")
    return path


def test_key_leaves_out_the_run_folder_and_comment_lines(tmp_path):
    one = header(tmp_path / "a", "tt temp=-25 vdd=1.08 sample 1")
    two = header(tmp_path / "b", "tt temp=85 vdd=1.32 sample 1")
    assert spice.key(f'.include "{one}"\nv1 a 0 1\n') == spice.key(f'.include "{two}"\nv1 a 0 1\n')
    assert spice.key(f'.include "{one}"\nv1 a 0 1\n') != spice.key(f'.include "{two}"\nv1 a 0 2\n')
    three = header(tmp_path / "c", "tt temp=-25 vdd=1.08 sample 1", seed=2)
    assert spice.key(f'.include "{one}"\nv1 a 0 1\n') != spice.key(f'.include "{three}"\nv1 a 0 1\n')


def test_key_fails_on_a_missing_include(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.key(f'.include "{tmp_path / "none.spice"}"\n')


def fake_runs(monkeypatch, outcomes):
    """spice.run replaced: each call takes the next outcome, a log text or an exception."""
    calls = []

    def run(name, body, title=None):
        calls.append(name)
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return spice.values(outcome), outcome

    monkeypatch.setattr(spice, "run", run)
    return calls


def test_a_deck_runs_once_and_the_other_folders_read_its_log(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["code = 25\n"])
    first, second = tmp_path / "spec" / "trim" / "one", tmp_path / "spec" / "enrol" / "two"
    monkeypatch.setenv("SIGNOFF_DIR", str(first))
    assert spice.run_once("path", "v1 a 0 1\n")[0] == {"code": 25.0}
    monkeypatch.setenv("SIGNOFF_DIR", str(second))
    found, text = spice.run_once("path", "v1 a 0 1\n")
    assert found == {"code": 25.0} and calls == ["path"]
    assert (second / "path.log").read_text() == text == "code = 25\n"
    assert "v1 a 0 1" in (second / "path.sp").read_text()


def test_another_deck_runs_again(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["code = 25\n", "code = 26\n"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "trim" / "one"))
    spice.run_once("path", "v1 a 0 1\n")
    assert spice.run_once("path", "v1 a 0 2\n")[0] == {"code": 26.0}
    assert len(calls) == 2


def test_a_failed_run_leaves_no_log_and_the_next_runs_the_deck(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [spice.SimulationFailed("ngspice failed"), "code = 25\n"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "trim" / "one"))
    with pytest.raises(spice.SimulationFailed):
        spice.run_once("path", "v1 a 0 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "trim" / "two"))
    assert spice.run_once("path", "v1 a 0 1\n")[0] == {"code": 25.0}
    assert len(calls) == 2


def test_run_once_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationFailed):
        spice.run_once("path", "v1 a 0 1\n")
