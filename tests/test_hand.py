# ----------------------------------------------------------------------------
# test_hand.py    hand analysis and its comparison with simulation
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

from harlin import params

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "transconductor"


def load(name):
    spec = importlib.util.spec_from_file_location(name, CELL / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


hand = load("hand")
compare = load("compare")

BETA = 60e-6
VT = 0.8


def square_law(beta=BETA, vt=VT, vsb=1.0):
    """Made-up unit with density = beta/2 (Vgs - VT)^2, in the fit's units."""
    slope = math.sqrt(beta * 1e6 / 2)
    return hand.Law(beta, vt, (-slope * vt, slope, 0.0, 0.0, 0.0), 1e-7, 1e-3, vsb)


def body_law(vts=(0.7, 0.8, 0.9)):
    return hand.BodyLaw(tuple((vsb, square_law(vt=vt, vsb=vsb)) for vsb, vt in zip((0.6, 1.0, 1.4), vts)),
                        1.0)


def made_up_laws():
    laws = {}
    for corner, temp in hand.CONDITIONS:
        for name, vsb, vt in zip(hand.QUAD_FITS, (0.6, 1.0, 1.4), (0.7, 0.8, 0.9)):
            laws[name, corner, temp] = square_law(vt=vt, vsb=vsb)
        laws["nmos_mirror", corner, temp] = square_law(beta=100e-6, vt=0.55)
        laws["pmos_mirror", corner, temp] = square_law(beta=30e-6, vt=0.65)
        laws["pmos_cascode", corner, temp] = square_law(beta=30e-6, vt=0.75)
        laws["nmos_cascode", corner, temp] = square_law(beta=80e-6, vt=0.77)
    return laws


def sizes(**changes):
    _, committed = hand.read_sizes()
    result = dict(committed)
    result.update(changes)
    return result


# ----------------------------------------------------------------------------
# Laws
# ----------------------------------------------------------------------------

def test_square_law_gives_the_papers_vx_and_gm():
    quad = hand.Quad(body_law(), 0.08, 0.08, 0.08)
    ib = 1.4e-6
    vx = math.sqrt(2 * ib / (BETA * 0.08))
    assert quad.vgs3(ib) == pytest.approx(VT + vx, abs=1e-6)
    assert quad.gm(ib) == pytest.approx(2 * BETA * 0.08 * vx, rel=1e-6)
    assert quad.output(ib, 0.1) == pytest.approx(2 * BETA * 0.08 * vx * 0.1, rel=1e-6)


def test_square_law_window_is_2_2_vx():
    # flat to Vx, then Gm = beta (Vx + V), which is 5% up at 1.1 Vx
    quad = hand.Quad(body_law(), 0.08, 0.08, 0.08)
    ib = 1.4e-6
    vx = math.sqrt(2 * ib / (BETA * 0.08))
    assert hand.window(quad, ib) == pytest.approx(2.2 * vx, abs=2e-3)


def test_square_law_has_no_distortion_inside_vx():
    quad = hand.Quad(body_law(), 0.08, 0.08, 0.08)
    assert hand.thd_db(quad, 1.4e-6, 0.3) < -100


def test_doubled_m3_lowers_gm_to_0_85():
    ib = 1.4e-6
    normal = hand.Quad(body_law(), 0.08, 0.08, 0.08)
    fault = hand.Quad(body_law(), 0.08, 0.16, 0.08)
    assert fault.gm(ib) / normal.gm(ib) == pytest.approx((1 + 1 / math.sqrt(2)) / 2, rel=1e-4)


def test_body_law_interpolates_between_fits():
    law = hand.BodyLaw(body_law().fits, 1.2)
    assert law.vt == pytest.approx(0.85, abs=1e-9)
    assert law.beta == pytest.approx(BETA, rel=1e-9)


def test_vgs_beyond_the_law_fails():
    with pytest.raises(hand.HandError, match="positive"):
        square_law().vgs(0.0)


def test_saturation_is_the_overdrive_in_strong_inversion():
    law = square_law()
    assert law.saturation(10e-6) == pytest.approx(law.overdrive(10e-6), rel=1e-4)


# ----------------------------------------------------------------------------
# Stacks and offset
# ----------------------------------------------------------------------------

def test_stack_weights_rise_toward_the_drain():
    for series in (1, 2, 4, 5):
        weights = hand.stack_weights(series)
        assert sum(weights) == pytest.approx(1.0)
        assert weights == sorted(weights)
    assert hand.stack_factor(1) == 1.0
    assert hand.stack_factor(2) < hand.stack_factor(5)


def test_offset_shares_follow_the_multipliers():
    laws = made_up_laws()
    mismatch = {("nmos", "delvto"): 7e-3, ("pmos", "delvto"): 4.5e-3,
                ("nmos", "factuo"): 0.0, ("pmos", "factuo"): 0.0}
    design = sizes()
    quad = hand.quad_at(laws, design, "tt", 27, 1.0)
    ib = 1.4e-6
    sigma, shares = hand.offset(laws, design, mismatch, quad, ib, "tt", 27)
    vx = 4 * ib / quad.gm(ib)
    m1 = design["M1"]
    assert math.sqrt(shares["M1"]) == pytest.approx(
        0.5 * 7e-3 / math.sqrt(m1.area) * hand.stack_factor(m1.series), rel=1e-9)

    # M13 feeds both copies of I2, M14 one
    ia = quad.currents(ib, 0.0)[0]
    nmos = laws["nmos_mirror", "tt", 27]
    single = vx / 4 * nmos.gm_over_id(ia / design["M14"].aspect) * hand.sigma_vt(mismatch, "M14", design["M14"])
    assert math.sqrt(shares["M14"]) == pytest.approx(single, rel=1e-6)
    assert math.sqrt(shares["M13"]) == pytest.approx(2 * single, rel=1e-6)
    assert "M17" not in shares
    assert sigma == pytest.approx(math.sqrt(sum(shares.values())))


def test_committed_offset_estimate_meets_the_target():
    values, design = hand.read_sizes()
    laws = hand.read_laws()
    mismatch = hand.read_mismatch()
    worst = max(hand.offset(laws, design, mismatch,
                            hand.quad_of(laws, design, corner, temp, values["ib"], values["vcm"]),
                            values["ib"], corner, temp)[0] for corner, temp in hand.CONDITIONS)
    assert worst <= 1.5e-3


# ----------------------------------------------------------------------------
# Common mode
# ----------------------------------------------------------------------------

def test_common_mode_takes_the_larger_sink_overdrive_in_both_orders():
    laws = made_up_laws()
    narrow = hand.Size(2, 10, 4, 1)
    wide = hand.Size(16, 10, 4, 1)
    low_a, _ = hand.common_mode(laws, sizes(M15=narrow, M16=narrow, M11=wide, M14=wide),
                                1.4e-6, 3.3, "tt", 27, 0.0)
    low_b, _ = hand.common_mode(laws, sizes(M15=wide, M16=wide, M11=narrow, M14=narrow),
                                1.4e-6, 3.3, "tt", 27, 0.0)
    low_c, _ = hand.common_mode(laws, sizes(M15=wide, M16=wide, M11=wide, M14=wide),
                                1.4e-6, 3.3, "tt", 27, 0.0)
    assert low_a > low_c and low_b > low_c
    assert low_a == pytest.approx(low_b, abs=0.02)


def test_upper_common_mode_never_passes_vdd():
    _, high = hand.common_mode(made_up_laws(), sizes(), 1.4e-6, 3.3, "tt", 27, 0.0)
    assert high <= 3.3


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_sizes_without_a_device_fail(tmp_path):
    text = (CELL / "sizes.spice").read_text()
    broken = tmp_path / "sizes.spice"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith(".param m13_")))
    with pytest.raises(Exception, match="m13_w"):
        hand.read_sizes(broken)


def test_fractional_series_count_fails(tmp_path):
    text = (CELL / "sizes.spice").read_text().replace("m13_series  = 4", "m13_series  = 4.5")
    broken = tmp_path / "sizes.spice"
    broken.write_text(text)
    with pytest.raises(params.ParamError, match="m13_series = 4.5 is not a whole count"):
        hand.read_sizes(broken)


def test_mismatch_file_missing_or_short_fails(tmp_path):
    with pytest.raises(hand.HandError, match="missing"):
        hand.read_mismatch(tmp_path / "none.lib")
    short = tmp_path / "short.lib"
    short.write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    with pytest.raises(hand.HandError, match="factuo"):
        hand.read_mismatch(short)


def test_table_without_a_quad_fit_fails(tmp_path, monkeypatch):
    table = hand.load_fit_module().read_table(hand.TABLE)
    module = hand.load_fit_module()
    del table["quad_high", "ss", 85]
    monkeypatch.setattr(module, "read_table", lambda path: table)
    monkeypatch.setattr(hand, "load_fit_module", lambda: module)
    with pytest.raises(hand.HandError, match="quad_high at ss 85"):
        hand.read_laws()


# ----------------------------------------------------------------------------
# Against simulation
# ----------------------------------------------------------------------------

def test_misses_catch_a_factor_of_root_two():
    row = {"vgs3": 1.5, "vgs4": 1.5, "vt": 0.9, "vx": 0.6, "window": 1.0, "window_paper": 1.2}
    sim = {"vgs3": 1.5, "vgs4": 1.5, "window": 1.0}
    for name, _, _ in compare.SCALES:
        row[f"gm_{name}"] = row[f"gm_paper_{name}"] = sim[f"gm_{name}"] = 10e-6
    assert compare.misses(row, sim) == []
    for key, factor in (("vx", math.sqrt(2)), ("window", 1 / math.sqrt(2)), ("gm_half", math.sqrt(2))):
        wrong = dict(row, **{key: row[key] * factor})
        assert compare.misses(wrong, sim), key
    assert compare.misses(row, dict(sim, vgs3=1.5 + 0.031))
    assert compare.misses(row, dict(sim, vgs4=1.5 - 0.031))
    assert not compare.misses(row, dict(sim, vgs3=1.5 + 0.029, window=1.0 / 1.19))
    with pytest.raises(compare.CompareError):
        compare.misses(dict(row, window=math.nan), sim)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="netlist missing"):
        compare.compare(tmp_path / "none.spice", tmp_path)


def test_hand_agrees_with_simulation(schematic_netlist, tmp_path):
    rows = compare.compare(schematic_netlist, tmp_path)
    assert len(rows) == len(hand.CONDITIONS)
    found = [(corner, temp, miss) for corner, temp, _, _, row_misses in rows for miss in row_misses]
    assert found == []
