import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import agree  # noqa: E402
import hd  # noqa: E402
import model_enrol  # noqa: E402
import model_params  # noqa: E402

CELL = """.subckt puf_cell ch out fl vss
XM1 ch ch x vss sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
XM2 x x out vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMF out fl vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends
"""


def test_cell_sizes_each_device():
    assert model_params.cell_sizes(CELL) == pytest.approx((0.15e-6, 0.18e-6, 0.2e-6, 0.13e-6))


def test_cell_sizes_missing_device_fails():
    with pytest.raises(model_params.ModelFailed):
        model_params.cell_sizes(CELL.replace("XM2 x x out vss sg13_lv_nmos", "XM2 x x out vss sg13_hv_nmos"))
    with pytest.raises(model_params.ModelFailed):
        model_params.cell_sizes("* nothing here\n")


def test_kit_mismatch_read_and_missing():
    text = (".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
            ".param sg13g2_lv_nmos_dw_mm      = 4e-9\n.param sg13g2_lv_nmos_dl_mm      = 2e-9\n")
    assert model_params.kit_mismatch(text) == pytest.approx((0.0039, 0.005, 4e-9, 2e-9))
    with pytest.raises(model_params.ModelFailed):
        model_params.kit_mismatch(text.replace("factuo", "other"))


def test_read_bus_points_and_garbled():
    lines = "\n".join(f"bus {index} {30e-15 + index * 1e-17:.5E} {index * 1e-12:.5E}" for index in range(model_params.NB))
    bus = model_params.read_bus(lines, "t")
    assert bus[0] == pytest.approx((30e-15, 0.0))
    assert bus[-1][0] == pytest.approx(30e-15 + (model_params.NB - 1) * 1e-17)
    with pytest.raises(model_params.ModelFailed):
        model_params.read_bus(lines.replace("bus 3 ", "bus 3 x"), "t")
    with pytest.raises(model_params.ModelFailed):
        model_params.read_bus("\n".join(lines.split("\n")[:-1]), "t")
    with pytest.raises(model_params.ModelFailed):
        model_params.read_bus(lines.replace("bus 0 3.00000E-14", "bus 0 3.00000E-11"), "t")


def test_read_table_columns(tmp_path):
    rows = "\n".join(f" {0.2 + index * 0.01:.6e} {index * 1e-3:.6e} {0.2 + index * 0.01:.6e} {index * 2e-3:.6e}"
                     for index in range(model_params.NVG))
    (tmp_path / "table_c_0.dat").write_text(rows + "\n")
    table = model_params.read_table(tmp_path, "c", 0)
    assert table[10] == pytest.approx((10e-3, 20e-3))
    (tmp_path / "table_c_1.dat").write_text(rows.replace(" 5.000000e-03 ", " 5.0x0000e-03 ") + "\n")
    with pytest.raises(model_params.ModelFailed):
        model_params.read_table(tmp_path, "c", 1)
    with pytest.raises(model_params.ModelFailed):
        model_params.read_table(tmp_path, "c", 2)


def test_ratio_floor_and_share():
    # 1 mV off a 5 mV pair: floor 2 mV, ratio 0.5; 3 mV off a 50 mV pair: 10 % is 5 mV, ratio 0.6
    transistors = {0: 5e-3, 1: -50e-3}
    model = {0: 6e-3, 1: -53e-3}
    assert agree.ratio(transistors, model) == pytest.approx((0.6, 1))
    model = {0: 7.5e-3, 1: -50.5e-3}
    assert agree.ratio(transistors, model) == pytest.approx((1.25, 0))


def test_ratio_picks_worst_in_both_orders():
    one = {0: 10e-3, 1: 20e-3}
    assert agree.ratio(one, {0: 13e-3, 1: 20e-3})[1] == 0
    assert agree.ratio(one, {0: 10e-3, 1: 23e-3})[1] == 1


def test_ratio_other_pairs_fail():
    with pytest.raises(agree.AgreeFailed):
        agree.ratio({0: 1e-3}, {1: 1e-3})


def test_devices_all_or_fail():
    text = "".join(f"device {cell} {side} 1e-3 1.0 1.5e-07 1.8e-07\n" for cell in range(66) for side in range(2))
    found = agree.parse_devices(text)
    assert found[(65, 1)] == pytest.approx([1e-3, 1.0, 1.5e-7, 1.8e-7])
    with pytest.raises(agree.AgreeFailed):
        agree.parse_devices(text.replace("device 7 1 ", "device 7 1 x"))


def test_hd_known_distances():
    # 0 and all ones differ in every bit; 0x0000ffff is half way from both
    assert hd.distances([0, 0xFFFFFFFF, 0x0000FFFF]) == pytest.approx([100.0, 50.0, 50.0])


def test_hd_bias_per_pair():
    ones = hd.bias([0b01, 0b11, 0b00, 0b01])
    assert ones[0] == pytest.approx(75.0)
    assert ones[1] == pytest.approx(25.0)
    assert ones[2] == pytest.approx(0.0)


def test_hd_parse_and_missing_die():
    line = "die {0} code 30 vos_mv 1.000 vrep_mv 400.00 response " + "01" * 16
    text = "\n".join(line.format(die) for die in range(3))
    assert hd.parse(text, 3)[2] == (30, int("01" * 16, 2))
    with pytest.raises(model_params.ModelFailed):
        hd.parse(text, 4)
    with pytest.raises(model_params.ModelFailed):
        hd.parse(text + "\n" + line.format(1), 3)
    with pytest.raises(hd.HdFailed):
        hd.distances([5])


def test_model_enrol_parse():
    line = "die {0} code 31 masked {1} flips 0 mask " + "0" * 32 + " flipped " + "0" * 32
    text = "\n".join(line.format(die, die + 4) for die in range(2))
    assert model_enrol.parse(text, 2) == [(31, 4, 0), (31, 5, 0)]
    with pytest.raises(model_params.ModelFailed):
        model_enrol.parse(text, 3)
