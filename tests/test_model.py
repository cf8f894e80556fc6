"""The error model (micvref.model) on synthetic parameters with known answers."""

import copy
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from benches import modelbench
from micvref import model, trim

ROOT = Path(__file__).resolve().parent.parent
K_Q = 8.617333262e-5          # Boltzmann's constant over the electron charge, V/K
T0 = 300.15
TEMPS = sorted(set(range(-40, 126, 5)) | {27})
LN8 = math.log(8)


def r1_units():
    spec = importlib.util.spec_from_file_location("core_gen", ROOT / "blocks" / "core_gen.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    return [float(x) for x in gen.taps()][::-1]


R1 = r1_units()


def ideal(sigma=None, **changes):
    """An ideal bandgap: pnps with Vbe = L(T) + VT ln(I / I_P(T)) (unit ideality, the array
    eight units), L linear in T with the slope that makes VREF at code 32 flat, R3 set so
    that it is exactly 1.000 V; no offsets, unity mirrors."""
    n1, n2 = R1[32], 81.5
    temps = np.array(TEMPS, dtype=float)
    tk = temps + 273.15
    unit = 3210.0 * (1 + 0.48e-3 * (temps - 27))
    vt = K_Q * tk
    i_p = vt * LN8 / (n1 * unit)
    slope = n2 / n1 * K_Q * LN8
    level = 0.698 - slope * (tk - T0)
    n3 = 1.0 / (K_Q * T0 * LN8 / n1 + 0.698 / n2)
    i_a = [1e-6, 2e-6, 4e-6]
    vbe = lambda i: level + vt * np.log(i / i_p)
    params = {
        "corner": "tt", "vdd": 1.8, "temps_c": TEMPS,
        "r1_units": R1, "r2_units": n2, "r3_units": n3,
        "unit_ohm": unit.tolist(),
        "pnp": {"i_a": i_a,
                "vbe_unit_v": [vbe(i).tolist() for i in i_a],
                "vbe_array_v": [vbe(i / 8).tolist() for i in i_a]},
        "op1_vos_v": [0.0] * len(TEMPS), "op2_vos_v": [0.0] * len(TEMPS),
        "r_mirror": [1.0] * len(TEMPS), "m4": [1.0] * len(TEMPS), "m5": [1.0] * len(TEMPS),
        "m6": [1.2] * len(TEMPS), "m7": [1.1] * len(TEMPS),
        "sigma": {"seeds": list(range(1, 11)), "op1_vos_v": 0.0, "op2_vos_v": 0.0,
                  "unit_rel": 0.0, "r_mirror_rel": 0.0, "m4_rel": 0.0,
                  "m5_rel": 0.0, "m6_rel": 0.0, "m7_rel": 0.0},
        "curves": {"vbe1_v": [[0.0] * len(TEMPS)], "vbe8_v": [[0.0] * len(TEMPS)]},
        "transistors": {"reading_v": 1.0, "code": 32, "vref_v": [1.0] * len(TEMPS),
                        "iref_a": [5e-6] * len(TEMPS)},
    }
    params["sigma"].update(sigma or {})
    params.update(changes)
    return params


def own_ladder(params):
    """The model's own VREF(k)/VREF(32) at 27 C, nominal."""
    p = model.check(params)
    c = model.conditions(p, [27.0])
    v = [model.operating_point(p, c, k)["vref"][0] for k in range(64)]
    return [x / v[32] for x in v]


def at(temp):
    return TEMPS.index(temp)


# ---- the terms ----------------------------------------------------------------------------
def test_vt_at_27c():
    assert model.vt(T0) == pytest.approx(25.8649e-3, rel=1e-5)


@pytest.mark.parametrize("r, ratio", [(1.0, 8), (2.0, 16), (0.5, 4)])
def test_dvbe_is_vt_ln_8r(r, ratio):
    p = model.check(ideal())
    c = model.conditions(p)
    for i_p in (1.3e-6, 2e-6, 3.1e-6):
        got = model.dvbe(c, np.full(len(TEMPS), i_p), r)
        np.testing.assert_allclose(got, K_Q * c["temp_k"] * math.log(ratio), rtol=1e-9)


def test_vbe_table_is_read_in_ln_i_beyond_its_ends():
    p = model.check(ideal())
    c = model.conditions(p)
    lo, hi = np.full(len(TEMPS), 0.5e-6), np.full(len(TEMPS), 8e-6)
    diff = model.vbe1(c, hi, 0.0) - model.vbe1(c, lo, 0.0)
    np.testing.assert_allclose(diff, K_Q * c["temp_k"] * math.log(16), rtol=1e-9)


def test_ideal_bandgap_is_flat_at_one_volt():
    v = model.predict(ideal(), 32)
    np.testing.assert_allclose(v, 1.0, atol=1e-12)
    assert model.agreement(ideal())[0] == pytest.approx(0.0, abs=1e-9)


def test_i_n_follows_e2_with_its_sign():
    p = model.check(ideal())
    c = model.conditions(p)
    base = model.operating_point(p, c, 32)
    up = model.operating_point(p, c, 32, {"e2_v": 5e-3})
    r2 = p["r2_units"] * c["unit_ohm"]
    np.testing.assert_allclose(up["i_n"] - base["i_n"], 5e-3 / r2, rtol=1e-9)
    np.testing.assert_allclose(up["i_p"], base["i_p"], rtol=1e-12)
    np.testing.assert_allclose(up["vref"] - base["vref"], p["r3_units"] / p["r2_units"] * 5e-3,
                               rtol=1e-9)


def test_e1_adds_to_dvbe_over_r1():
    p = model.check(ideal())
    c = model.conditions(p)
    base = model.operating_point(p, c, 32)
    up = model.operating_point(p, c, 32, {"e1_v": 1e-3})
    r1 = p["r1_units"][32] * c["unit_ohm"]
    np.testing.assert_allclose(up["i_p"] - base["i_p"], 1e-3 / r1, rtol=1e-9)


def test_op1_offset_trimmed_at_27c_leaves_e_times_1_minus_t_over_t0():
    """e1 chosen so that code 28 restores I_P at 27 C exactly: the PTAT share then moves by
    e_v (1 - T/T0), e_v = R3 e1 / R1(28), falling above 27 C for a positive e1."""
    params = ideal()
    p = model.check(params)
    dvbe0 = K_Q * T0 * LN8
    e1 = dvbe0 * (R1[28] / R1[32] - 1)
    assert e1 > 0
    ladder = own_ladder(params)
    codes, vref = model.trimmed(params, {"e1_v": e1}, ladder)
    assert codes.tolist() == [28]
    c = model.conditions(p)
    trimmed = model.operating_point(p, c, 28, {"e1_v": e1})
    nominal = model.operating_point(p, c, 32)
    e_v = p["r3_units"] / R1[28] * e1
    shape = e_v * (1 - c["temp_k"] / T0)
    np.testing.assert_allclose(trimmed["ptat_v"] - nominal["ptat_v"], shape, rtol=1e-9, atol=1e-12)
    assert shape[at(125)] == pytest.approx(-0.3265 * e_v, rel=1e-3)
    # the whole VREF: Vbe1 moves by VT ln of I_P's change, which has the same shape, adding
    # (R3/R2) VT0 e1 / dVbe0 to e_v
    ntat = p["r3_units"] / p["r2_units"] * K_Q * T0 * e1 / dvbe0
    np.testing.assert_allclose(vref - 1.0, shape * (1 + ntat / e_v), rtol=0.01, atol=1e-6)


def ptat(amplitude):
    return (amplitude * (np.array(TEMPS) + 273.15) / T0).tolist()


def test_pnp_spread_that_is_ptat_trims_out():
    params = ideal()
    params["curves"]["vbe1_v"] = [ptat(0.5e-3)]
    b = model.residual(params, draws=2000)
    assert b["untrimmed_pnp_sigma_mv"] > 3.5          # about 4.6 mV at 27 C
    # the trim's half step grows as T/T0 in the PTAT share (1.2 mV at 125 C); a shift held
    # constant over T would leave about 0.33 x 3 sigma, 0.49 %
    assert b["share_pnp_pct"] < 0.15


def restoring(params, curve, code=28):
    """The amplitude a of a Q1 Vbe error a x curve(T) after which `code` gives exactly
    1.000 V at 27 C."""
    p = model.check(params)
    c27 = model.conditions(p, [27.0])
    shape = np.array([curve])

    def miss(a):
        return model.operating_point(p, c27, code, {"vbe1_v": a * shape})["vref"][0, 0] - 1.0
    return brentq(miss, 0.0, 20e-3, xtol=1e-15)


def test_a_ptat_pnp_error_trims_out_to_no_box_change():
    params = ideal()
    shape = (np.array(TEMPS) + 273.15) / T0
    a = restoring(params, shape)
    ladder = own_ladder(params)
    codes, vref = model.trimmed(params, {"vbe1_v": np.array([a * shape])}, ladder)
    assert codes.tolist() == [28]
    np.testing.assert_allclose(vref[0], 1.0, atol=1e-9)
    assert model.box_ppm(TEMPS, vref)[0] == pytest.approx(0.0, abs=1e-6)


def test_a_constant_vbe_error_leaves_a_slope_of_t_over_t0_minus_1():
    """A Q1 Vbe error e held over T moves dVbe by e (trimmed like OP1's offset) and Vbe1 by
    e: at the code that restores 27 C, VREF - 1 = -B (T/T0 - 1), B = e (R3/R1(28) +
    (R3/R2)(1 + 1/ln 8)) to first order in e."""
    params = ideal()
    p = model.check(params)
    e = restoring(params, np.ones(len(TEMPS)))
    ladder = own_ladder(params)
    codes, vref = model.trimmed(params, {"vbe1_v": np.full((1, len(TEMPS)), e)}, ladder)
    assert codes.tolist() == [28]
    x = (np.array(TEMPS) + 273.15) / T0 - 1
    b = e * (p["r3_units"] / R1[28] + p["r3_units"] / p["r2_units"] * (1 + 1 / LN8))
    np.testing.assert_allclose(vref[0] - 1.0, -b * x, rtol=0.02, atol=2e-7)
    assert model.box_ppm(TEMPS, vref)[0] == pytest.approx(b / T0 * 1e6, rel=0.02)


def test_a_curve_input_is_read_on_the_grid_and_a_flat_one_is_a_constant():
    p = model.check(ideal())
    c = model.conditions(p, [-40.0, 26.0, 27.5, 125.0])
    flat = model.operating_point(p, c, 32, {"vbe1_v": 1e-3})["vref"]
    curve = model.operating_point(p, c, 32, {"vbe1_v": np.full((1, len(TEMPS)), 1e-3)})["vref"]
    np.testing.assert_allclose(curve[0], flat, rtol=1e-12)
    ramp = np.array([TEMPS], dtype=float) * 1e-5
    got = model._column(c, ramp)
    np.testing.assert_allclose(got, [[-40e-5, 26e-5, 27.5e-5, 125e-5]], rtol=1e-12)
    with pytest.raises(model.ModelError):
        model._column(c, np.zeros((2, 5)))


def test_curves_are_drawn_with_their_sigma_at_each_temperature():
    params = ideal()
    a = np.linspace(30e-6, 90e-6, len(TEMPS))
    b = np.linspace(60e-6, 10e-6, len(TEMPS))
    params["curves"]["vbe1_v"] = [a.tolist(), b.tolist()]
    p = model.check(params)
    drawn = model.draw(p, n=40000, seed=3)
    np.testing.assert_allclose(np.std(drawn["vbe1_v"], axis=0), np.hypot(a, b), rtol=0.02)
    np.testing.assert_allclose(model.curve_sigma(p, "vbe1_v", TEMPS), np.hypot(a, b), rtol=1e-12)


# ---- the per-part figure ------------------------------------------------------------------
def test_percentile_of_known_draws():
    assert model.percentile(np.arange(0.0, 101.0), 99) == pytest.approx(99.0)
    assert model.percentile(np.arange(0.0, 10001.0)) == pytest.approx(9973.0)
    half_normal = np.abs(np.random.default_rng(1).standard_normal(400000))
    assert model.percentile(half_normal) == pytest.approx(3.0, rel=0.01)
    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(model.ModelError):
            model.percentile(bad)


def test_box_of_a_line_and_of_a_bow():
    temps = np.array(TEMPS, dtype=float)
    assert model.box_ppm(temps, 1 + 20e-6 * (temps - 27)) == pytest.approx(20.0, rel=1e-9)
    bow = 1 - 0.5e-6 * (temps - 40) ** 2
    assert model.box_ppm(temps, bow) == pytest.approx(0.5e-6 * 85 ** 2 / (1 - 0.5e-6 * 13 ** 2)
                                                      / 165 * 1e6, rel=1e-9)


def test_op1_per_part_tc_known_answer():
    """Only OP1 drawn: each part's box is gain |e1| / T0 (a line through 27 C), so the
    99.73rd percentile is 3 sigma of it; the step adds up to about 3 ppm/C a part."""
    params = ideal(sigma={"op1_vos_v": 1.2e-3})
    b = model.residual(params, draws=10000)
    gain = params["r3_units"] / R1[32] * (1 + R1[32] / (81.5 * LN8))
    expected = 3.0 * gain * 1.2e-3 / T0 * 1e6
    assert b["tc_part_ppm"] == pytest.approx(expected, rel=0.05)
    assert b["tc_part_op1_ppm"] == pytest.approx(b["tc_part_ppm"], rel=1e-12)
    for term in ("op2", "resistors", "mirror", "pnp"):
        assert b[f"tc_part_{term}_ppm"] == pytest.approx(0.0, abs=1e-6)
    assert b["tc_nominal_ppm"] == pytest.approx(0.0, abs=1e-6)


def test_op1_residual_three_sigma_known_answer():
    """Only OP1 drawn: 3 sigma of e_v times the largest |1 - T/T0| (125 C: 0.3265), about
    0.99 %, with e_v = (R3/R1 + (R3/R2) VT/dVbe) x 1.2 mV; the step adds a little."""
    params = ideal(sigma={"op1_vos_v": 1.2e-3})
    b = model.residual(params, draws=10000)
    gain = params["r3_units"] / R1[32] * (1 + R1[32] / (81.5 * LN8))
    expected = 3.0 * gain * 1.2e-3 * 0.3265 * 100
    assert b["residual_3sigma_pct"] == pytest.approx(expected, rel=0.05)
    assert b["share_op1_pct"] == pytest.approx(b["residual_3sigma_pct"], rel=1e-12)
    assert b["untrimmed_op1_sigma_mv"] == pytest.approx(gain * 1.2, rel=0.03)
    for term in ("op2", "resistors", "mirror", "pnp"):
        assert b[f"share_{term}_pct"] == pytest.approx(0.0, abs=1e-9)
    assert b["residual_nominal_pct"] == pytest.approx(0.0, abs=1e-9)


def test_residual_is_reproducible_with_its_seed():
    params = ideal(sigma={"op1_vos_v": 0.4e-3, "op2_vos_v": 2e-3, "unit_rel": 0.0039,
                          "r_mirror_rel": 3e-3, "m4_rel": 3e-3,
                          "m5_rel": 3e-3, "m6_rel": 3e-3, "m7_rel": 3e-3})
    params["curves"]["vbe1_v"] = [ptat(60e-6)]
    params["curves"]["vbe8_v"] = [ptat(20e-6), [5e-6] * len(TEMPS)]
    a = model.residual(params, draws=500, seed=5)
    assert a == model.residual(params, draws=500, seed=5)
    assert a != model.residual(params, draws=500, seed=6)
    assert a["residual_3sigma_pct"] >= max(a[f"share_{t}_pct"] for t in model.TERMS) * 0.9
    assert a["tc_part_ppm"] >= max(a[f"tc_part_{t}_ppm"] for t in model.TERMS) * 0.9


# ---- the largest difference ---------------------------------------------------------------
@pytest.mark.parametrize("first, second, worst", [
    (+2.5e-3, -1.0e-3, 2.5), (-1.0e-3, +2.5e-3, 2.5),
    (-2.5e-3, +1.0e-3, 2.5), (+1.0e-3, -2.5e-3, 2.5),
])
def test_agreement_picks_the_worst_in_either_order(first, second, worst):
    params = ideal()
    vref = np.ones(len(TEMPS))
    vref[at(-40)] += first
    vref[at(125)] += second
    params["transistors"]["vref_v"] = vref.tolist()
    mv, temp = model.agreement(params)
    assert mv == pytest.approx(worst, rel=1e-6)
    assert temp == (-40 if abs(first) > abs(second) else 125)


@pytest.mark.parametrize("row", [[0.0, 3e-3, -1e-3], [0.0, -1e-3, 3e-3], [-3e-3, 1e-3, 0.0]])
def test_largest_error_over_temperature(row):
    assert model.largest(np.array(row)) == pytest.approx(3e-3)
    assert model.largest(np.array([row, row[::-1]])).tolist() == pytest.approx([3e-3, 3e-3])


# ---- parameters the model refuses ----------------------------------------------------------
def without(path):
    params = ideal()
    *parents, last = path.split(".")
    d = params
    for key in parents:
        d = d[key]
    del d[last]
    return params


def garbled(path, value):
    params = ideal()
    *parents, last = path.split(".")
    d = params
    for key in parents:
        d = d[key]
    d[last] = value(copy.deepcopy(d[last])) if callable(value) else value
    return params


@pytest.mark.parametrize("path", ["corner", "temps_c", "r1_units", "r2_units", "r3_units",
                                  "unit_ohm", "pnp", "pnp.i_a", "pnp.vbe_unit_v",
                                  "pnp.vbe_array_v", "op1_vos_v", "op2_vos_v", "r_mirror",
                                  "m4", "m5", "m6", "m7", "sigma", "sigma.op1_vos_v",
                                  "sigma.unit_rel", "sigma.m5_rel", "curves", "curves.vbe1_v",
                                  "curves.vbe8_v", "transistors", "transistors.code",
                                  "transistors.vref_v"])
def test_missing_key_fails(path):
    with pytest.raises(model.ModelError, match=path.split(".")[-1]):
        model.check(without(path))


def _nan_at_3(values):
    values[3] = float("nan")
    return values


@pytest.mark.parametrize("path, value", [
    ("unit_ohm", "3210"),
    ("unit_ohm", lambda v: v[:-1]),                    # one temperature short
    ("op1_vos_v", _nan_at_3),
    ("m5", lambda v: [str(x) for x in v]),
    ("r1_units", lambda v: v[::-1]),                   # tap order instead of code order
    ("r1_units", lambda v: v[:63]),
    ("temps_c", lambda v: v[::-1]),
    ("temps_c", lambda v: [t for t in v if t <= 20]),  # no 27 C
    ("r2_units", -81.5),
    ("r3_units", None),
    ("vdd", True),
    ("pnp.i_a", [2e-6, 1e-6, 4e-6]),
    ("pnp.vbe_unit_v", lambda v: v[:2]),
    ("pnp.vbe_array_v", lambda v: v[::-1]),            # Vbe falling with current
    ("sigma.op2_vos_v", -1e-3),
    ("sigma.unit_rel", "0.4 %"),
    ("transistors.code", 64),
    ("transistors.code", 31.5),
    ("transistors.vref_v", lambda v: v + [1.0]),
    ("curves.vbe1_v", []),                             # no component
    ("curves.vbe1_v", lambda v: v * 5),                # more components than the model takes
    ("curves.vbe1_v", lambda v: [v[0][:-1]]),          # one temperature short
    ("curves.vbe8_v", lambda v: [_nan_at_3(v[0])]),
    ("curves.vbe8_v", [["0.0"] * len(TEMPS)]),
    ("curves", lambda v: dict(v, e3_v=[[0.0] * len(TEMPS)])),   # no such input
    ("curves", [[0.0] * len(TEMPS)]),
])
def test_garbled_key_fails(path, value):
    with pytest.raises(model.ModelError):
        model.check(garbled(path, value))


def test_unknown_error_input_fails():
    p = model.check(ideal())
    with pytest.raises(model.ModelError, match="unknown"):
        model.operating_point(p, model.conditions(p), 32, {"e3_v": 1e-3})


# ---- the bench and the report --------------------------------------------------------------
def with_bench(monkeypatch, tmp_path, measure):
    monkeypatch.setattr(modelbench, "run", lambda folder: (measure(folder), {}))
    monkeypatch.setattr(modelbench, "param_figures", lambda params, check: {})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    params = ideal(sigma={"op1_vos_v": 0.4e-3, "op2_vos_v": 2e-3})
    seen = []
    with_bench(monkeypatch, tmp_path, lambda folder: seen.append(folder) or params)
    assert modelbench.main() == 0
    assert seen == [tmp_path]
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    names = {"agree_mv", "residual_3sigma_pct"} | {f"share_{t}_pct" for t in model.TERMS}
    assert names <= set(figures)
    assert all(math.isfinite(float(v)) for v in figures.values())
    assert float(figures["agree_mv"]) == pytest.approx(0.0, abs=1e-6)


def test_bench_fails_when_measure_raises(monkeypatch, tmp_path, capsys):
    def measure(folder):
        raise RuntimeError("ngspice failed in op1_vos")
    with_bench(monkeypatch, tmp_path, measure)
    assert modelbench.main() != 0
    assert "ngspice failed" in capsys.readouterr().out


def test_bench_fails_on_garbled_parameters(monkeypatch, tmp_path, capsys):
    with_bench(monkeypatch, tmp_path, lambda folder: garbled("m4", _nan_at_3))
    assert modelbench.main() != 0
    assert "error" in capsys.readouterr().out


def test_bench_fails_without_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main() != 0


def test_report_reads_a_saved_file(tmp_path, capsys):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(ideal(sigma={"op1_vos_v": 0.4e-3})))
    assert model.main(["--params", str(path), "--draws", "300"]) == 0
    out = capsys.readouterr().out
    for label in model.LABELS.values():
        assert label in out
    assert "agreement" in out


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"corner": "tt"})])
def test_report_fails_on_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "model_params.json"
    if text is not None:
        path.write_text(text)
    assert model.main(["--params", str(path)]) != 0
