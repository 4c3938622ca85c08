"""tools/plots.py: its parsers on small inline logs, without matplotlib."""

import importlib.util
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", TOOL)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HOME_LOG = """vos_mv = 0.5625
vos_signed_mv = -0.5625
code = 30
level_trim_mv = 393.73
level_read_mv = 393.73
vos_raw_mv = 1.1250
resid_mv = -0.5625
thr0_mv = -40.0391
thr63_mv = 42.7735
step_mv = 1.31448
span_mv = 41.406
sig_cmp = 1.608350
"""

ENROL_LOG = """test mode at 1.2 V, 27 C: v1-v2 0.0809 mV, v1-vrep -0.1315 mV, v2-vrep -0.2124 mV
noise: 1.2 V 27 C level 423 mV: latch 376.1, buses 406.3, total 553.7 uV rms
code = 30
flips = 0
masked_pct = 25.0000
pair_sigma_mv = {sigma}
pair_mean_mv = {mean}
mask 00001111000000000110000000010010
flipped 00000000000000000000000000000000
"""


def array_log(condition=plots.ENROL, pairs=range(plots.PAIRS), dv=lambda pair: 0.001 * pair):
    lines = ["te0                 =  7.000084e-08"]
    for index in (condition - 1, condition):
        lines += [f"read {index} {pair} {dv(pair)} 0.42" for pair in pairs]
    return "\n".join(lines) + "\n"


def test_matplotlib_is_not_imported():
    assert "matplotlib" not in sys.modules


def test_a_trim_log_is_read():
    found = plots.figures(HOME_LOG, plots.TRIM_HOME, "trim")
    assert found["vos_raw_mv"] == pytest.approx(1.125)
    assert found["thr63_mv"] == pytest.approx(42.7735)
    assert found["code"] == 30 and isinstance(found["code"], int)


def test_a_garbled_number_raises():
    with pytest.raises(plots.DataError, match="garbled thr0_mv"):
        plots.figures(HOME_LOG.replace("-40.0391", "-40.03.91"), plots.TRIM_HOME, "trim")
    with pytest.raises(plots.DataError, match="garbled step_mv"):
        plots.figures(HOME_LOG.replace("1.31448", "nan"), plots.TRIM_HOME, "trim")
    with pytest.raises(plots.DataError, match="garbled code"):
        plots.figures(HOME_LOG.replace("code = 30", "code = 30.5"), plots.TRIM_HOME, "trim")


def test_a_missing_figure_raises_and_names_the_log():
    with pytest.raises(plots.DataError, match=r"run/command.log: no thr0_mv"):
        plots.figures(HOME_LOG.replace("thr0_mv = -40.0391\n", ""), plots.TRIM_HOME, "run/command.log")


def test_a_figure_printed_twice_raises():
    with pytest.raises(plots.DataError, match="printed twice"):
        plots.figures(HOME_LOG + "code = 31\n", plots.TRIM_HOME, "trim")


def test_a_code_outside_the_dac_raises():
    with pytest.raises(plots.DataError, match="outside"):
        plots.figures(HOME_LOG.replace("code = 30", "code = 64"), plots.TRIM_HOME, "trim")


def test_an_enrol_log_is_read():
    found = plots.figures(ENROL_LOG.format(sigma="44.5618", mean="4.6112"), plots.ENROL_FIGURES, "enrol")
    assert found == {"code": 30, "flips": 0, "masked_pct": 25.0, "pair_sigma_mv": 44.5618, "pair_mean_mv": 4.6112}


def test_the_bench_failure_line_is_found():
    text = "trim: /x/y/trim.sp: ngspice failed (Timestep too small); see trim.log\n"
    assert plots.failure(text, "trim").startswith("trim: ")
    assert plots.failure(HOME_LOG, "trim") is None
    assert plots.brief(plots.failure(text, "trim")) == "trim.sp: ngspice failed (Timestep too small)"


def test_pair_differences_at_the_enrolment_condition():
    differences = plots.pair_differences(array_log(), "array.log")
    assert len(differences) == plots.PAIRS
    assert differences[7] == pytest.approx(7.0)


def test_a_garbled_read_raises():
    text = array_log().replace(f"read {plots.ENROL} 5 0.005 0.42", f"read {plots.ENROL} 5 0.0x05 0.42")
    with pytest.raises(plots.DataError, match="garbled V1 - V2 of pair 5"):
        plots.pair_differences(text, "array.log")


def test_a_missing_pair_raises():
    with pytest.raises(plots.DataError, match="pairs 31 not read"):
        plots.pair_differences(array_log(pairs=range(plots.PAIRS - 1)), "array.log")


def test_a_pair_read_twice_raises():
    text = array_log() + f"read {plots.ENROL} 3 0.1 0.42\n"
    with pytest.raises(plots.DataError, match="pair 3 read twice"):
        plots.pair_differences(text, "array.log")


def test_the_reads_must_give_the_printed_sigma():
    differences = plots.pair_differences(array_log(), "array.log")
    printed = plots.figures(ENROL_LOG.format(sigma="9.2331", mean="15.5000"), plots.ENROL_FIGURES, "enrol")
    plots.check_pairs(differences, printed, "array.log")
    printed["pair_sigma_mv"] = 44.5618
    with pytest.raises(plots.DataError, match="pair_sigma_mv"):
        plots.check_pairs(differences, printed, "array.log")


def test_the_netlist_is_named_from_cells_spice():
    text = "* The cells of bench trim\n* cmp_core, extracted by Magic\n.subckt cmp_core a b\n.ends\n* puf_cell\n.subckt puf_cell c\n.ends\n"
    assert plots.netlist(text, "cells.spice") == "extracted cmp_core, other cells schematic"
    assert plots.netlist(".subckt puf_cell c\n.ends\n", "cells.spice") == "schematic cells"


def make_trim_runs(root, dies=2, log=HOME_LOG):
    for corner in plots.CORNERS:
        for vdd, temp in plots.GRID:
            for die in range(1, dies + 1):
                folder = root / plots.trim_name(corner, vdd, temp, die)
                folder.mkdir(parents=True)
                (folder / "command.log").write_text(log if (vdd, temp) == plots.HOME else "vos_signed_mv = 0.0625\ncode = 30\n")
                (folder / "cells.spice").write_text("* cmp_core, extracted by Magic\n.subckt cmp_core a\n.ends\n")
    return root


def test_a_missing_run_folder_raises_and_names_it(tmp_path):
    root = make_trim_runs(tmp_path / "trim")
    (root / "slow_temp_85_vdd_1.32_sample_1" / "command.log").unlink()
    (root / "slow_temp_85_vdd_1.32_sample_1" / "cells.spice").unlink()
    (root / "slow_temp_85_vdd_1.32_sample_1").rmdir()
    with pytest.raises(plots.DataError, match="slow_temp_85_vdd_1.32_sample_1: missing run folder"):
        plots.load_trim(root)


def test_a_failed_run_raises_unless_left_out(tmp_path):
    root = make_trim_runs(tmp_path / "trim")
    failed = root / "tt_temp_27_vdd_1.2_sample_2" / "command.log"
    failed.write_text(f"trim: {failed.parent}/trim.sp: ngspice failed (Timestep too small); see trim.log\n")
    with pytest.raises(plots.DataError, match="tt_temp_27_vdd_1.2_sample_2/command.log: the run failed"):
        plots.load_trim(root)
    runs, left, netlist, paths = plots.load_trim(root, leave_out=True)
    assert list(left) == [("tt", 1.2, 27, 2)]
    assert len(runs) == len(paths) - 1
    assert netlist == "extracted cmp_core, other cells schematic"


def test_a_run_without_a_figure_is_no_failure_to_leave_out(tmp_path):
    root = make_trim_runs(tmp_path / "trim")
    (root / "fast_temp_27_vdd_1.2_sample_1" / "command.log").write_text(HOME_LOG.replace("vos_raw_mv = 1.1250\n", ""))
    with pytest.raises(plots.DataError, match="fast_temp_27_vdd_1.2_sample_1/command.log: no vos_raw_mv"):
        plots.load_trim(root, leave_out=True)


def test_a_deck_run_again_at_the_finer_step_is_no_failure():
    text = "trim: 'timestep too small' at a 300p step; run again at 60p\nvos_mv = 0.44\n"
    assert plots.failure(text, "trim") is None
    assert plots.failure(text + "trim: ngspice failed (timestep too small)\n", "trim") == "trim: ngspice failed (timestep too small)"
