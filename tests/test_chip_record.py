"""tools/chip_record.py: a finished run folder gives each die's row, a stop stays a stop, a garbled log fails."""

import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "tools" / "chip_record.py"

DONE = ("seed = 101\ntransient_s = 1300.5\nt_tgb_clkd_ns = 0.5947\nt_ch_clkd_ns = 0.8123\ntgb_edges = 30\n"
        "ch_edges = 96\nreference_s = 120.0\nerrors = 0\nguard_band = 1\ncode = 29\ncode_ref = 30\n")


def die(root, corner, k, command, spice=None):
    folder = root / corner / "spec" / "chip" / f"{corner}_sample_{k}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(command)
    if spice is not None:
        (folder / "chip.log").write_text(spice)


def run(root, *extra):
    return subprocess.run([sys.executable, str(TOOL), str(root), "--seed-base", "100", *extra],
                          capture_output=True, text=True)


def test_finished_and_stopped_dies(tmp_path):
    die(tmp_path, "tt", 1, DONE)
    die(tmp_path, "tt", 2, "seed = 102\ntransient_s = 600.2\n"
        "chip: /x/chip.sp: ngspice failed (timestep too small); see chip.log\n",
        "host code 30\ndoAnalyses: TRAN:  Timestep too small; time = 9.8e-06, timestep = 6.25e-22: trouble with node \"xtop.fl\"\n")
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if line.startswith("| tt |")]
    assert rows[0] == "| tt | 1 | 101 | 29 | 30 | 0 | 0.595 | 0.812 | 23.7 | |"
    assert rows[1] == ("| tt | 2 | 102 | | | | | | 10.0 | ngspice failed (timestep too small); stopped at 9.8000 us; "
                       "trouble with node xtop.fl |")
    assert "| slow | — |" in done.stdout and "| fast | — |" in done.stdout
    assert "1 dies finished with 0 errors in all; 1 stopped." in done.stdout


def test_samples_in_numeric_order(tmp_path):
    for k in (10, 2, 1):
        die(tmp_path, "fast", k, DONE.replace("seed = 101", f"seed = {100 + k}"))
    rows = [line.split("|")[2].strip() for line in run(tmp_path).stdout.splitlines() if line.startswith("| fast |")]
    assert rows == ["1", "2", "10"]


def test_garbled_logs_fail(tmp_path):
    for number, text in enumerate([DONE.replace("errors = 0\n", ""), DONE.replace("code = 29", "code = x"),
                                   DONE.replace("errors = 0", "errors = 0.5"), "", "ngspice went away\n"]):
        root = tmp_path / str(number)
        die(root, "slow", 1, text)
        done = run(root)
        assert done.returncode == 1, text
        assert "chip_record:" in done.stderr and done.stdout == ""


def test_a_folder_without_command_log_fails(tmp_path):
    (tmp_path / "tt" / "spec" / "chip" / "tt_sample_1").mkdir(parents=True)
    assert run(tmp_path).returncode == 1


def test_a_stop_without_a_named_node_says_so(tmp_path):
    die(tmp_path, "tt", 1, "seed = 2\ntransient_s = 480.0\nchip: /x/chip.sp: ngspice failed (timestep too small); see chip.log\n",
        "doAnalyses: TRAN:  Timestep too small; time = 7.58548e-06, timestep = 6.25e-22: cause unrecorded.\n")
    row = [line for line in run(tmp_path).stdout.splitlines() if line.startswith("| tt |")][0]
    assert row.endswith("| 8.0 | ngspice failed (timestep too small); stopped at 7.5855 us; no node named |")
