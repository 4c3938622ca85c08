import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import noise  # noqa: E402


def draws(mu, sigma, offsets, seed=7):
    rng = random.Random(seed)
    return [(mu + x, x + rng.gauss(0.0, sigma) > 0) for x in offsets]


def test_probit_known_answer():
    offsets = [k * 0.5e-3 for k in range(-4, 5)] * 250
    mu, sigma, se = noise.probit(draws(-1.0e-3, 0.4e-3, offsets))
    assert mu == pytest.approx(-1.0e-3, abs=0.03e-3)
    assert sigma == pytest.approx(0.4e-3, rel=0.06)
    assert 0 < se < 0.05 * sigma


def test_probit_with_a_known_added_noise():
    rng = random.Random(11)
    offsets = [k * 0.25e-3 for k in range(-6, 7)] * 120
    trials, extra = [], []
    for index, x in enumerate(offsets):
        added = 0.4e-3 if index % 2 else 0.0
        trials.append((x, x + rng.gauss(0.0, 0.3e-3) + rng.gauss(0.0, added) > 0.1e-3))
        extra.append(added ** 2)
    mu, sigma, se = noise.probit(trials, extra)
    assert mu == pytest.approx(0.1e-3, abs=0.04e-3)
    assert sigma == pytest.approx(0.3e-3, rel=0.1)
    assert noise.probit([t for t, v in zip(trials, extra) if v])[1] == pytest.approx(0.5e-3, rel=0.1)


def test_probit_error_shrinks_with_decisions():
    offsets = [k * 0.2e-3 for k in range(-4, 5)]
    few = noise.probit(draws(0.0, 0.3e-3, offsets * 10))[2]
    many = noise.probit(draws(0.0, 0.3e-3, offsets * 90))[2]
    assert many < few / 2


def test_probit_either_order():
    trials = draws(0.2e-3, 0.25e-3, [k * 0.1e-3 for k in range(-6, 7)] * 20, seed=3)
    forward = noise.probit(sorted(trials))
    backward = noise.probit(sorted(trials, reverse=True))
    shuffled = list(trials)
    random.Random(1).shuffle(shuffled)
    for other in (backward, noise.probit(shuffled)):
        assert other == pytest.approx(forward, rel=1e-6)


def test_probit_rejects_missing_and_garbled():
    good = draws(0.0, 0.3e-3, [k * 0.2e-3 for k in range(-4, 5)] * 4)
    with pytest.raises(noise.NoiseFailed):
        noise.probit([])
    with pytest.raises(noise.NoiseFailed):
        noise.probit(good[:5])
    with pytest.raises(noise.NoiseFailed, match="one way"):
        noise.probit([(x, True) for x, _ in good])
    with pytest.raises(noise.NoiseFailed, match="overlap"):
        noise.probit([(x, x > 0) for x, _ in good])
    with pytest.raises(noise.NoiseFailed, match="garbled"):
        noise.probit(good + [(float("nan"), True)])
    with pytest.raises(noise.NoiseFailed, match="garbled"):
        noise.probit(good + [(1e-3, 1.2)])


def test_trials_parse_and_fail():
    text = "noisy all 1.0e-4 1.1\nnoisy all -2.0e-4 -1.05\nnoisy latch 3e-5 0.98\n"
    trials, slow = noise.parse_trials(text)
    assert trials == {"all": [(1.0e-4, True), (-2.0e-4, False)], "latch": [(3e-5, True)]}
    assert slow == 0
    with pytest.raises(noise.NoiseFailed, match="garbled"):
        noise.parse_trials("noisy all 1.0e-4x 1.1\n")
    with pytest.raises(noise.NoiseFailed, match="garbled"):
        noise.parse_trials("noisy all 1.0e-4 nan\n")
    assert noise.parse_trials("noisy all 1.0e-4 -0.02\n") == ({"all": [(1.0e-4, False)]}, 1)


def points_text(drop=None):
    lines = ["gain 0 xm1 2.9e-05 -3.1e-06", "dens 0 xm1 1e-9 1.2e-9 2.4e-8", "dens 0 input 1 1 3e-8"]
    return "\n".join(line for line in lines if line != drop) + "\n"


def test_points_give_densities():
    gains, densities = noise.parse_points(points_text(), 1)
    assert gains[0]["xm1"] == pytest.approx((2.9e-5, -3.1e-6))
    assert densities[0]["xm1"] == pytest.approx((1e-9 * 2.4e-8 / 1.2e-9) ** 2)
    assert densities[0]["input"] == pytest.approx(9e-16)


def test_points_missing_or_garbled_fail():
    with pytest.raises(noise.NoiseFailed):
        noise.parse_points(points_text().replace("2.4e-8", "2.4e-8q"), 1)
    with pytest.raises(noise.NoiseFailed):
        noise.parse_points(points_text().replace("1.2e-9", "0"), 1)
    with pytest.raises(noise.NoiseFailed, match="condition 1"):
        noise.parse_points(points_text(), 2)


def wave(edge=0.5e-9, split_at=5.0e-9, difference=1e-3, supply=1.2):
    times = [k * 0.1e-9 for k in range(81)]
    rows = []
    for t in times:
        clk = supply if t < edge - 0.05e-9 else 0.0 if t > edge + 0.05e-9 else supply * (edge + 0.05e-9 - t) / 0.1e-9
        split = 0.0 if split_at is None else max(0.0, 0.2 * (t - split_at + 2.5e-9) / 2.5e-9)
        rows.append([t, clk, 0.6 + difference / 2, 0.6 - difference / 2, split, t * 1e8, t * 1e8, t * 2e7, t * 2e7])
    names = ["time", "v(clk)", "v(inp)", "v(inn)", "v(msplit)", "v(m_p)", "v(m_q)", "v(m_dn)", "v(m_dp)"]
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


def test_shape_reads_the_decisions():
    core = noise.Core(LATCH)
    point = noise.shape(core, wave(difference=-4e-3, split_at=6e-9), wave(difference=4e-3, split_at=5e-9), 1.2)
    assert point["te"] == pytest.approx(0.5e-9, abs=1e-12)
    assert point["ts"] == pytest.approx(5e-9 - 1.25e-9, abs=1e-12)
    assert point["kbus"] == pytest.approx(0.5)
    middle = 0.5e-9 + 0.5 * (point["ts"] - point["te"])
    assert point["ahpq"] == pytest.approx(middle * 1e8)
    assert point["bhd"] == pytest.approx((0.5e-9 + noise.CROSS_POINT * (point["ts"] - point["te"])) * 2e7)
    assert point["abus"] == pytest.approx(0.6)


def test_shape_takes_the_side_that_decided_and_fails_on_neither():
    core = noise.Core(LATCH)
    point = noise.shape(core, wave(split_at=None), wave(split_at=5e-9), 1.2)
    assert point["ts"] == pytest.approx(3.75e-9, abs=1e-12)
    with pytest.raises(noise.NoiseFailed, match="regenerate"):
        noise.shape(core, wave(split_at=None), wave(split_at=None), 1.2)
    with pytest.raises(noise.NoiseFailed, match="clock"):
        noise.shape(core, wave(edge=20e-9), wave(), 1.2)


def test_read_wave(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(clk) v(inp)\n 0 1.2 0.5\n 1e-10 1.1 0.5\n 2e-10 0.0 0.51\n")
    found = noise.read_wave(path)
    assert found["v(inp)"] == [0.5, 0.5, 0.51]
    path.write_text(" time v(clk)\n 0 1.2\n 1e-10 x\n 2e-10 0\n")
    with pytest.raises(noise.NoiseFailed, match="garbled"):
        noise.read_wave(path)
    with pytest.raises(noise.NoiseFailed):
        noise.read_wave(tmp_path / "missing.dat")


def test_sizing_refers_to_the_buses():
    core = noise.Core(LATCH)
    _, densities = noise.parse_points(points_text(), 1)
    for name in core.noisy:
        densities[0][name] = 4e-18
    points = {0: {"te": 4.7e-10, "ts": 5.2e-9, "kbus": 0.55}}
    points[0].update({f"gm_{name}": (20e-6, -1e-6) for name in core.noisy})
    points[0]["gm_xe"] = (1e-9, 1e-12)
    sigmas, dotnoise = noise.sizing(core, points, densities, 0, 0.25e-9)
    assert sigmas["xa"] == pytest.approx(math.sqrt(4e-18 / 0.5e-9))
    assert sigmas["xe"] == pytest.approx(math.sqrt(2 * 1.602176634e-19 / 0.5e-9))
    assert dotnoise == pytest.approx(math.sqrt(9e-16 / (2 * 4.73e-9)) / 0.55)
    points[0]["kbus"] = 0.01
    with pytest.raises(noise.NoiseFailed, match="buses"):
        noise.sizing(core, points, densities, 0, 0.25e-9)
    del densities[0]["xf"]
    points[0]["kbus"] = 0.55
    with pytest.raises(noise.NoiseFailed, match="xf"):
        noise.sizing(core, points, densities, 0, 0.25e-9)


LATCH = """.subckt sa_latch inp inn clk outp outn p q vdd vss
XMT tail clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XA p inp tail vdd sg13_lv_pmos w=3u l=0.7u
XB q inn tail vdd sg13_lv_pmos
+ w=3u l=0.7u
XC dn dp p vdd sg13_lv_pmos w=0.6u l=0.13u
XD dp dn q vdd sg13_lv_pmos w=0.6u l=0.13u
XE dn dp vss vss sg13_lv_nmos w=0.3u l=0.13u
XF dp dn vss vss sg13_lv_nmos w=0.3u l=0.13u
XR dp clk vss vss sg13_lv_nmos w=0.15u l=0.13u
XO outp dp vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sa_latch
.subckt cmp_core inp inn clk t0 t1 t2 t3 t4 t5 th outp outn vdd vss
xlatch inp inn clk outp outn p q vdd vss sa_latch
xdac p q t0 t1 t2 t3 t4 t5 th vdd vss trim_dac
.ends cmp_core
"""


def test_core_finds_devices_by_connection():
    core = noise.Core(LATCH)
    assert core.noisy == ["xa", "xb", "xc", "xd", "xe", "xf"]
    assert core.held == {"p": "hpq", "q": "hpq", "dn": "hd", "dp": "hd"}
    assert core.vector("xa") == "n.xcore.xlatch.xa.nsg13_lv_pmos"
    text = core.text.lower()
    assert "xa d_xa inp tail vdd sg13_lv_pmos" in text
    assert "vsn_xa p d_xa 0" in text
    assert "bn_xa p tail i = v(nz_xa) * pwr(i(vsn_xa) * i(vsn_xa) + 1.0e-18, 0.25)" in text
    assert ".subckt cmp_core_noisy inp inn clk" in text
    assert "xlatch inp inn clk outp outn p q vdd vss nz_xa" in text
    gate = noise.Core(LATCH, modes={"pair": "gate", "cross": "gate"}).text.lower()
    assert "xa p g_xa tail vdd sg13_lv_pmos" in gate
    assert "e_xa g_xa inp nz_xa 0 1" in gate


def test_core_without_pairs_fails():
    with pytest.raises(noise.NoiseFailed):
        noise.Core(LATCH.replace("XE dn dp", "XE dn clk").replace("XF dp dn", "XF dp clk")
                   .replace("XC dn dp", "XC dn clk").replace("XD dp dn", "XD dp clk"))
    with pytest.raises(noise.NoiseFailed):
        noise.Core(LATCH.replace(".subckt cmp_core", ".subckt other"))


def test_bus_estimate_and_levels():
    kt_c = 1.380649e-23 * 300.15 / 22e-15
    assert noise.bus_sigma(27) == pytest.approx(math.sqrt((1 + 0.49) / 1.7 * kt_c / 2))
    assert noise.input_level("tt", 1.2, 27) == 0.44
    assert noise.input_level("ss", 1.08, -25) == 0.13
    assert noise.input_level("ff", 1.08, 27) == 0.59
    with pytest.raises(noise.NoiseFailed):
        noise.input_level("sf", 1.2, 27)


def test_noise_step_on_the_grid():
    assert noise.noise_step(4.7e-9) == pytest.approx(0.25e-9)
    assert noise.noise_step(9.1e-9) == pytest.approx(0.45e-9)
    assert noise.noise_step(0.3e-9) == pytest.approx(noise.NOISE_STEP)


def test_core_in_a_flat_cmp_core():
    flat = LATCH.split(".subckt cmp_core")[0].replace(".subckt sa_latch inp inn clk outp outn p q vdd vss",
                                                        ".subckt cmp_core inp inn clk t0 t1 t2 t3 t4 t5 th outp outn vdd vss")
    flat = flat.replace(".ends sa_latch", ".ends cmp_core")
    core = noise.Core(flat)
    assert core.path == "xcore."
    assert core.noisy == ["xa", "xb", "xc", "xd", "xe", "xf"]
    assert ".subckt cmp_core_noisy inp inn clk" in core.text.lower()


EXTRACTED = """.subckt cmp_core inp inn clk t0 t1 t2 t3 t4 t5 th outp outn vdd vss
X0 xlatch_dp xlatch_dn vss vss sg13_lv_nmos w=0.5u l=0.3u
X1 vss vss vss vss sg13_lv_nmos w=0.15u l=0.19u
X2 p xdac_b2n p vss sg13_lv_nmos w=0.15u l=0.19u
X3 xlatch_tail inp p vdd sg13_lv_pmos w=1.2u l=1.5u
X4 q inn xlatch_tail vdd sg13_lv_pmos w=1.2u l=1.5u
X5 p xlatch_dp xlatch_dn vdd sg13_lv_pmos w=1.5u l=0.6u
X6 xlatch_dp xlatch_dn q vdd sg13_lv_pmos w=1.5u l=0.6u
X7 vss xlatch_dp xlatch_dn vss sg13_lv_nmos w=0.5u l=0.3u
X8 xlatch_dp clk vss vss sg13_lv_nmos w=0.15u l=0.13u
X9 xlatch_tail clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Cw0 inp vss 1e-15
.ends cmp_core
"""


def test_core_reads_an_extraction_either_way_round():
    core = noise.Core(EXTRACTED)
    assert core.path == "xcore."
    assert sorted(core.noisy) == ["x0", "x3", "x4", "x5", "x6", "x7"]
    assert core.drain == {"x3": "p", "x4": "q", "x5": "xlatch_dn", "x6": "xlatch_dp", "x7": "xlatch_dn", "x0": "xlatch_dp"}
    text = core.text.lower()
    assert "x3 xlatch_tail inp d_x3 vdd sg13_lv_pmos" in text
    assert "x5 p xlatch_dp d_x5 vdd sg13_lv_pmos" in text
    assert "cw0 inp vss 1e-15" in text
