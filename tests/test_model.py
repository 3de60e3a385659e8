"""Wilrot model bench tests."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

W = 2 * math.pi * model.F_AC
UNIT = [1.0e-12, 1.01e-12, 0.99e-12, 1.0e-12, 1.02e-12, 1.0e-12, 0.98e-12, 1.0e-12]


def currents(c, base=0.2e-15, cov=0.3e-15, cp=0.4e-12, sign=1.0):
    caps = {f"iunit{j}": sign * (c[j] + base) * W for j in model.UNITS}
    caps.update(ibase=sign * base * W, iov=sign * cov * W)
    return caps, {"icvg": -sign * (sum(c) + cov + cp) * W}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_capacitances_known(sign):
    c, cov, cp = model.capacitances(*currents(UNIT, sign=sign))
    assert c == pytest.approx(UNIT, rel=1e-9)
    assert cov == pytest.approx(0.3e-15, rel=1e-9)
    assert cp == pytest.approx(0.4e-12, rel=1e-9)


def test_capacitances_refuse_a_missing_current():
    caps, cvg = currents(UNIT)
    del caps["iunit3"]
    with pytest.raises(KeyError):
        model.capacitances(caps, cvg)


def test_capacitances_refuse_a_vg_below_its_units():
    caps, _ = currents(UNIT)
    with pytest.raises(model.BenchError):
        model.capacitances(caps, {"icvg": 7e-12 * W})


def test_error_pct_both_orders():
    assert model.error_pct(7.007, 7.0) == pytest.approx(0.1, rel=1e-9)
    assert model.error_pct(6.993, 7.0) == pytest.approx(0.1, rel=1e-9)
    assert model.error_pct(7.0, 7.007) == pytest.approx(0.1 / 1.001, rel=1e-9)
    with pytest.raises(model.BenchError):
        model.error_pct(float("nan"), 7.0)


def test_worst_settling_both_orders():
    a = {4: (1, 0, 0.5, 0, 16, 1, 1e-9), 5: (1, 1, 0.5, 0, 16, 1, 3e-9)}
    b = {4: (1, 0, 0.5, 0, 16, 1, 3e-9), 5: (1, 1, 0.5, 0, 16, 1, 1e-9)}
    assert model.worst_settling(a, 4, 5) == model.worst_settling(b, 4, 5) == 3e-9
    with pytest.raises(model.BenchError):
        model.worst_settling(a, 4, 6)


def test_rotation_refuses_gaps_and_repeats():
    s = {n: (1, n % 8, 0.5 + n * 1e-3, 0, 16, 1, 0.0) for n in range(4, 12)}
    assert sorted(model.rotation(s, 4, 11)) == list(range(8))
    with pytest.raises(model.BenchError):
        model.rotation({**s, 7: (0, 3, 0.5, 0, 16, 1, 0.0)}, 4, 11)
    with pytest.raises(model.BenchError):
        model.rotation({**s, 7: (1, 2, 0.5, 0, 16, 1, 0.0)}, 4, 11)


NETLIST = """* test
.subckt wilrot_core VDD VDDH VSS VINP VINN OUT VG
{units}
Cw1 VG bot0 4.4e-14
Cw2 VG VSS 3.6e-14
.ends wilrot_core
"""


def test_core_units(tmp_path):
    path = tmp_path / "cells.spice"
    units = "\n".join(f"X{j}a VG bot{j} sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66\n"
                      f"X{j}b VG bot{j} sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66" for j in range(8))
    path.write_text(NETLIST.format(units=units))
    mim, other = model.core_units(path)
    assert set(mim.values()) == {2}
    assert other[0] == pytest.approx(44e-15) and other[1] == 0.0
    path.write_text(NETLIST.format(units=units.replace("bot5", "bot9")))
    with pytest.raises(model.BenchError):
        model.core_units(path)
    path.write_text(units)
    with pytest.raises(model.BenchError):
        model.core_units(path)


IDEAL = {"A0": 1e12, "GBW": 8e6, "CP": 0.3e-12, "COV": 0.0, "QINJ": 0.0,
         **{f"A0_{k.upper()}": 1e12 for k in model.SHIFTS}}


def model_gain(tmp_path, params):
    s = model.run_model(tmp_path, params, model.gain_schedule())
    return model.averaged_gain(s)


def test_model_gain_mismatch(tmp_path):
    # gain_j = (sum of the others) / C_j exactly with an ideal OTA: 7 + (1/8) sum d_j^2 to second order
    p = {**IDEAL, **{f"C{j}": UNIT[j] for j in model.UNITS}}
    want = sum((sum(UNIT) - c) / c for c in UNIT) / 8
    assert model_gain(tmp_path, p) == pytest.approx(want, rel=1e-7)


def test_model_gain_finite_a0(tmp_path):
    # 7 / (1 + 1/(beta A0)), beta = C / (8 C + CP), with 1/(beta A0) = 1%
    beta = 1e-12 / (8e-12 + 0.3e-12)
    a0 = 100 / beta
    p = {**IDEAL, "A0": a0, **{f"A0_{k.upper()}": a0 for k in model.SHIFTS}}
    assert model_gain(tmp_path, p) == pytest.approx(7 / 1.01, rel=1e-6)


def test_model_gain_follows_a_over_out(tmp_path):
    # 1/A rises linearly from 0.5% at OUT = VREF to 1.5% at VREF + 0.05 V: the static balance
    # integrates it, so the OUT step y obeys y (1 + (a + b y / 2) / beta) = 7 Vx
    beta = 1e-12 / 8.3e-12
    ia0, ia1 = 0.005 * beta, 0.015 * beta
    table = {"M20": 1 / ia0, "M10": 1 / ia0, "M05": 1 / ia0, "P05": 1 / ia1, "P10": 1 / ia1, "P20": 1 / ia1}
    # VOS_DEFAULT half a step: code 16 leaves no offset, so the zero sits at OUT = VREF
    p = {**IDEAL, "A0": 1 / ia0, "STEP": 0.6e-3, "VOS_DEFAULT": 0.3e-3, **{f"A0_{k}": v for k, v in table.items()}}
    s = model.run_model(tmp_path, p, model.gain_schedule(vx=5e-3))
    y = model.rotation(s, *model.SIGNAL)[0] - model.rotation(s, *model.ZERO)[0]
    b = (ia1 - ia0) / 0.05
    assert y * (1 + (ia0 + b * y / 2) / beta) == pytest.approx(7 * 5e-3, rel=1e-6)


def test_model_settling(tmp_path):
    # GBW so low that phi2 holds 2 time constants: OUT misses its step by e^-2
    beta = 1e-12 / 8.3e-12
    t = 5e-6 - 0.35e-6
    p = {**IDEAL, "GBW": 2 / (2 * math.pi * beta * t), "T_BREAK": 0.35e-6}
    s = model.run_model(tmp_path, p, model.gain_schedule())
    assert model.worst_settling(s, *model.ZERO) == pytest.approx(math.exp(-2), rel=1e-6)


@pytest.mark.parametrize("vos", [3.4e-3, -4.1e-3, 9.5e-3, -9.5e-3])
def test_model_trim_within_one_step(tmp_path, vos):
    step = 0.6e-3
    sched = [(16, 2.5, 2.5, vos, 1, 0, 16)]
    s = model.run_model(tmp_path, {**IDEAL, "STEP": step}, sched)
    code = s[15][4]
    residual = vos - (code - 15.5) * step
    if abs(vos) <= 15.5 * step:
        assert 0 < residual <= step
    else:
        assert code == (31 if vos > 0 else 0)
    assert s[15][5] == 1


def test_model_refuses_a_garbled_schedule(tmp_path):
    folder = tmp_path / "m"
    folder.mkdir()
    with pytest.raises(model.BenchError):
        model.run_model(folder, IDEAL, [(12, 2.5, "x", 0.0, 1, 1, 16)])
