# ----------------------------------------------------------------------------
# test_benches_nominal.py    benches against the nominal conditions
# ----------------------------------------------------------------------------
import re
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import SIZES, bench_deck, schematic_deck, sizes, with_root
from harlin import ngspice, params

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells" / "transconductor" / "benches"))

import dc_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cells" / "transconductor" / "benches"
INCLUDE = ".include $ROOT/cells/transconductor/sizes.spice"
COMMON_MODES = ("vcm_quarter", "vcm_half", "vcm_full")
BENCH_NAMES = ["op", "dc", "out", "thd", "cm", "offset", "noise", "cmrr", "tune"]

with open(ROOT / "tests" / "cases" / "nominal.toml", "rb") as handle:
    NOMINAL = tomllib.load(handle)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck(name):
    return (BENCHES / f"{name}.spice").read_text()


def params_of(text):
    """Plain-number parameters of a deck."""
    return {name: number(value)
            for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE)}


def expressions(text):
    """Every parameter a deck sets, as its unparsed value."""
    return dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", text, re.MULTILINE))


def select(expression, step):
    """Value of a nested {step == K ? A : (...)} expression at one step."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    while True:
        text = text.strip()
        while text.startswith("(") and text.endswith(")"):
            text = text[1:-1].strip()
        match = re.fullmatch(r"step == (\d+) \? ([^\s:]+) : (.+)", text)
        if not match:
            return text
        if int(match.group(1)) == step:
            return match.group(2)
        text = match.group(3)


# ----------------------------------------------------------------------------
# Every bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", BENCH_NAMES)
def test_deck_shape(name):
    text = deck(name)
    assert not text.startswith(("*", ".")), "the first line must be a title"
    assert re.search(r"^Xdut VDD VSS INP INN OUT IBIAS transconductor$", text, re.MULTILINE)
    assert re.search(r"^vdd\s+VDD\s+0\s+\{vdd\}$", text, re.MULTILINE)
    assert re.search(r"^ibias\s+VDD\s+IBIAS\s+\{ib\b", text, re.MULTILINE)
    assert "set num_threads=1" in text


@pytest.mark.parametrize("name", BENCH_NAMES)
def test_bias_comes_from_sizes(name):
    text = deck(name)
    includes = [line for line in text.splitlines() if line.lower().startswith(".inc")]
    assert includes == [INCLUDE]
    uses = [text.index(mark) for mark in (".param", "Xdut") if mark in text]
    assert text.index(INCLUDE) < min(uses)
    assert not set(expressions(text)) & set(params.read(SIZES)), "the deck sets a name of sizes.spice again"
    assert with_root(INCLUDE) == f".include {SIZES}"
    ib, vcm = sizes("ib", "vcm")
    assert ib > 0 and 0 < vcm < NOMINAL["bias"]["vdd_v"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="include missing"):
        with_root(".include $ROOT/cells/transconductor/absent.spice\n")
    with pytest.raises(FileNotFoundError, match="include missing"):
        with_root(".include cells/transconductor/sizes.spice\n")
    present = tmp_path / "present.spice"
    present.write_text("")
    assert with_root(f".inc {present}\n") == f".inc {present}\n"
    for name in BENCH_NAMES:
        assert "$ROOT" not in bench_deck(name)


def test_symmetric_drive():
    op = deck("op")
    assert re.search(r"^vinp\s+INP\s+0\s+\{vcm \+ vdiff/2\}$", op, re.MULTILINE)
    assert re.search(r"^vinn\s+INN\s+0\s+\{vcm - vdiff/2\}$", op, re.MULTILINE)
    for name in BENCH_NAMES[1:]:
        text = deck(name)
        assert re.search(r"^einp\s+INP\s+CM\s+VD 0\s+0\.5$", text, re.MULTILINE)
        assert re.search(r"^einn\s+INN\s+CM\s+VD 0\s+-0\.5$", text, re.MULTILINE)


# ----------------------------------------------------------------------------
# op
# ----------------------------------------------------------------------------

def test_op_conditions():
    values = params_of(deck("op"))
    assert values["vout"] == pytest.approx(NOMINAL["bias"]["vout_v"])
    assert values["vdiff"] == 0
    assert "vcm" not in expressions(deck("op"))


# ----------------------------------------------------------------------------
# dc
# ----------------------------------------------------------------------------

def test_dc_sweeps_follow_nominal():
    text = deck("dc")
    dc = NOMINAL["dc"]
    own = expressions(text)
    assert params_of(text)["vout"] == pytest.approx(NOMINAL["bias"]["vout_v"])
    assert re.search(r"^vcm\s+CM\s+0\s+\{cm\}$", text, re.MULTILINE)
    assert not re.search(r"^alterparam (?!step\b)", text, re.MULTILINE)
    steps = [int(value) for value in re.findall(r"^alterparam step\s*=\s*(\S+)$", text, re.MULTILINE)]
    assert [float(select(own["ibscale"], step)) for step in steps] == dc["ib_scale"]
    assert [select(own["cm"], step) for step in steps] == list(COMMON_MODES)

    # each step probes Gm beside V = 0, then sweeps 90 steps either side to 1.7 Vx
    assert re.search(r"^\.csparam bias = \{ib \* ib_factor\}$", text, re.MULTILINE)
    probes = re.findall(r"^dc vd -0\.001 0\.001 0\.001$", text, re.MULTILINE)
    ends = re.findall(r"^let end = 1\.7 \* 4 \* bias \* (\S+) / \(\(probe\[2\] - probe\[0\]\) / 0\.002\)$",
                      text, re.MULTILINE)
    sweeps = re.findall(r"^dc vd \$&start \$&stop \$&increment$", text, re.MULTILINE)
    assert len(re.findall(r"^let stop = end \+ increment / 2$", text, re.MULTILINE)) == len(steps)
    assert len(probes) == len(sweeps) == len(steps)
    assert [float(scale) for scale in ends] == dc["ib_scale"]
    assert len(re.findall(r"^let increment = end / (\d+)$", text, re.MULTILINE)) == len(steps)
    assert all(int(count) * 2 + 1 == dc["points"]
               for count in re.findall(r"^let increment = end / (\d+)$", text, re.MULTILINE))
    default = int(own["step"])
    assert float(select(own["ibscale"], default)) == 1 and select(own["cm"], default) == "vcm_full"


def test_step_selection_reads_every_branch():
    expression = "{step == 0 ? 0.25 : (step == 1 ? 0.5 : 1)}"
    assert [select(expression, step) for step in (0, 1, 2, 7)] == ["0.25", "0.5", "1", "1"]


def test_dc_gm_uses_the_points_beside_zero():
    centre = (NOMINAL["dc"]["points"] - 1) // 2
    text = deck("dc")
    pairs = re.findall(r"current\[(\d+)\] - current\[(\d+)\]", text)
    inputs = re.findall(r"input\[(\d+)\] - input\[(\d+)\]", text)
    assert len(pairs) == len(inputs) == len(NOMINAL["dc"]["ib_scale"])
    for match in pairs + inputs:
        assert [int(index) for index in match] == [centre + 1, centre - 1]


def test_dc_steps_apply_their_bias(tmp_path, schematic_netlist):
    """alterparam and reset give each sweep its own I_B and common mode."""
    text = bench_deck("dc").split("\n", 1)[1]
    lines, count, probes = [], 0, 0
    for line in text.splitlines():
        lines.append(line)
        if line.startswith("let end = "):
            lines += [f"let applied_gm_{probes} = (probe[2] - probe[0]) / 0.002",
                      f"print applied_gm_{probes}"]
            probes += 1
        if line.startswith("dc vd $&start"):
            lines += [f"let applied_cm_{count} = v(cm)[0]", f"print applied_cm_{count}",
                      f"let applied_ib_{count} = @ibias[current]", f"print applied_ib_{count}",
                      f"let applied_end_{count} = v(vd)[{NOMINAL['dc']['points'] - 1}]",
                      f"print applied_end_{count}",
                      f"let applied_points_{count} = length(v(vd))", f"print applied_points_{count}"]
            count += 1
    assert count == probes == len(COMMON_MODES)
    head = (f"dc steps\n.param vdd=3.3\n.lib {ngspice.corner_library()} mos_tt\n"
            f".temp 27\n.include {schematic_netlist}\n")
    names = [f"applied_{quantity}_{index}" for index in range(count)
             for quantity in ("cm", "ib", "end", "points", "gm")]
    applied = ngspice.run(head + "\n".join(lines) + "\n", tmp_path, names, 60, name="dc")
    ib = sizes("ib")[0]
    for index, (scale, centre) in enumerate(zip(NOMINAL["dc"]["ib_scale"], sizes(*COMMON_MODES))):
        assert applied[f"applied_cm_{index}"] == pytest.approx(centre, abs=1e-9)
        assert applied[f"applied_ib_{index}"] == pytest.approx(scale * ib, rel=1e-9)
        assert applied[f"applied_points_{index}"] == NOMINAL["dc"]["points"]
        vx = 4 * scale * ib / applied[f"applied_gm_{index}"]
        assert 0.3 < vx < 0.8
        assert applied[f"applied_end_{index}"] == pytest.approx(1.7 * vx, rel=1e-5)


# ----------------------------------------------------------------------------
# dc off nominal I_B
# ----------------------------------------------------------------------------

def test_dc_ib_factor_defaults_to_one():
    text = deck("dc")
    assert re.findall(r"^\.param ib_factor\b.*$", text, re.MULTILINE) == [".param ib_factor = 1"]
    assert re.search(r"^ibias\s+VDD\s+IBIAS\s+\{ib \* ibscale \* ib_factor\}$", text, re.MULTILINE)
    assert re.search(r"^\.csparam bias = \{ib \* ib_factor\}$", text, re.MULTILINE)


def factor_run(folder, netlist, factor):
    """gm_uav, the applied I_B and the end of the last sweep at tt 27 C.

    The factor is set after the deck, where signoff writes it too, because a
    .param ahead of the deck is overridden by the deck's own default.
    """
    body = bench_deck("dc").split("\n", 1)[1]
    probes = ("let source_ib = @ibias[current]\nprint source_ib\n"
              f"let applied_end = v(vd)[{NOMINAL['dc']['points'] - 1}]\nprint applied_end\n")
    assert body.count("print gm_uav\n") == 1
    body = body.replace("print gm_uav\n", "print gm_uav\n" + probes)
    if factor is not None:
        body, count = re.subn(r"^\.end\s*\Z", f".param ib_factor={factor:g}\n.end\n", body,
                              flags=re.MULTILINE)
        assert count == 1
    return ngspice.run(schematic_deck("dc", netlist, 27, body=body), folder,
                       ["gm_uav", "source_ib", "applied_end"], 60, name="dc")


def test_dc_gm_follows_ib_factor(tmp_path, schematic_netlist):
    """The square law gives Gm and the sweep end as the square root of I_B.

    The schematic at tt 27 C gives exponents of about 0.55 for Gm and 0.45
    for the end. 2% about the square root catches a factor that is applied
    the wrong way round, twice or not at all, or left out of the sweep end.
    """
    ib = sizes("ib")[0]
    nominal = factor_run(tmp_path / "default", schematic_netlist, None)
    assert nominal["source_ib"] == pytest.approx(ib, rel=1e-9)
    assert dc_post.read_bias(tmp_path / "default" / dc_post.BIAS) == pytest.approx(ib, rel=1e-6)

    for factor in (0.9, 1.1):
        folder = tmp_path / f"{factor:g}"
        scaled = factor_run(folder, schematic_netlist, factor)
        assert scaled["source_ib"] == pytest.approx(factor * ib, rel=1e-9)
        assert dc_post.read_bias(folder / dc_post.BIAS) == pytest.approx(factor * ib, rel=1e-6)
        assert scaled["gm_uav"] / nominal["gm_uav"] == pytest.approx(factor ** 0.5, rel=0.02)
        assert scaled["applied_end"] / nominal["applied_end"] == pytest.approx(factor ** 0.5, rel=0.02)


# ----------------------------------------------------------------------------
# out
# ----------------------------------------------------------------------------

def test_out_sweeps_follow_nominal():
    text = deck("out")
    out = NOMINAL["out"]
    assert "vcm" not in expressions(text)
    assert re.search(r"^vcm\s+CM\s+0\s+\{vcm\}$", text, re.MULTILINE)
    inputs = [float(value) for value in re.findall(r"^alter vd dc=(\S+)$", text, re.MULTILINE)]
    assert inputs == out["vdiff_v"]
    assert max(abs(value) for value in inputs) == NOMINAL["stimulus"]["peak_v"]
    sweeps = re.findall(r"^dc vout (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    assert sweeps == [tuple(f"{value:g}" for value in out["sweep_v"] + [out["step_v"]])] * 3
    assert re.search(r"^vout\s+OUT\s+0\s+(\S+)$", text, re.MULTILINE).group(1) == f"{out['centre_v']:g}"
    assert out["centre_v"] == NOMINAL["bias"]["vout_v"]
    assert out["sweep_v"][0] < out["range_v"][0] and out["sweep_v"][1] > out["range_v"][1]
