"""tools/die_report.py: each die's figures from the chip bench's logs, and a failed die named as failed."""

import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "tools" / "die_report.py"


def run(folder):
    return subprocess.run([sys.executable, str(TOOL), str(folder)], capture_output=True, text=True)


def test_a_finished_die_prints_code_mask_and_response(tmp_path):
    die = tmp_path / "tt_sample_1"
    die.mkdir()
    (die / "command.log").write_text("errors = 0\nguard_band = 1\ncode = 29\ncode_ref = 30\n"
                                     "mask " + "0" * 31 + "1\nresponse " + "1" * 32 + "\n")
    done = run(tmp_path)
    assert done.returncode == 0
    assert "tt_sample_1: code 29 (combined benches 30), errors 0" in done.stdout
    assert "mask     " + "0" * 31 + "1" in done.stdout


def test_a_die_without_figures_is_a_failure(tmp_path):
    die = tmp_path / "tt_sample_2"
    die.mkdir()
    (die / "command.log").write_text("chip: ngspice failed (timestep too small)\n")
    done = run(tmp_path)
    assert done.returncode == 1
    assert "tt_sample_2: failed" in done.stdout


def test_no_runs_is_a_failure(tmp_path):
    assert run(tmp_path).returncode == 1
