"""The error model of micvref: VREF(T), and the budget after one trim at 27 C.

    I_P  = (dVbe + e1) / R1(k),    dVbe = Vbe1 - Vbe8
    Vbe1 = Vbe_unit(I1) + d1(T),   Vbe8 = Vbe_array(I2) + d8(T),   I1 = r I_P, I2 = I_P
    I_N  = (Vbe1 + e2) / R2
    VREF = R3 (m4 I_P + m5 I_N),   IREF = m6 I_P + m7 I_N

    python3 -m micvref.model --params build/.../model_params.json   # the budget table
"""

from __future__ import annotations

import argparse
import json
import math
import numbers
import sys
from pathlib import Path

import numpy as np
from scipy import constants

from micvref import trim

KELVIN = 273.15
T_TRIM_C = 27.0
DRAWS = 10000
SEED = 27
PERCENTILE = 99.73          # the two-sided 3-sigma point of a normal figure
TC_LIMIT_PPM = 60.0         # the specification's headline, per part
CODES = trim.CODES
ARRAY_UNITS = 8

# the named inputs of each term of the budget
TERMS = {
    "op1": ("e1_v",),
    "op2": ("e2_v",),
    "resistors": ("r1_rel", "r2_rel", "r3_rel"),
    "mirror": ("r_rel", "m4_rel", "m5_rel", "m6_rel", "m7_rel"),
    "pnp": ("vbe1_v", "vbe8_v"),
}
INPUTS = tuple(name for names in TERMS.values() for name in names)
LABELS = {"op1": "OP1 offset", "op2": "OP2 offset", "resistors": "resistor ratios",
          "mirror": "mirror", "pnp": "pnp Vbe"}
# inputs whose draws may follow temperature (params "curves"); the pnp's always do
CURVED = ("e1_v", "e2_v", "r_rel", "m4_rel", "m5_rel", "m6_rel", "m7_rel", "vbe1_v", "vbe8_v")
NEEDS_CURVES = ("vbe1_v", "vbe8_v")
MAX_COMPONENTS = 4

PER_TEMP = ("unit_ohm", "op1_vos_v", "op2_vos_v", "r_mirror", "m4", "m5", "m6", "m7")
SIGMAS = ("op1_vos_v", "op2_vos_v", "unit_rel", "r_mirror_rel", "m4_rel",
          "m5_rel", "m6_rel", "m7_rel")
# the inputs that are drawn from a 27 C sigma when the params give no curves for them
FLAT = {"e1_v": "op1_vos_v", "e2_v": "op2_vos_v", "r_rel": "r_mirror_rel", "m4_rel": "m4_rel",
        "m5_rel": "m5_rel", "m6_rel": "m6_rel", "m7_rel": "m7_rel"}


class ModelError(ValueError):
    """Parameters the model refuses, or a figure it cannot give."""


# ---- the parameters ---------------------------------------------------------------------
def _number(value, where: str, positive: bool = False, nonnegative: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{where}: {value} is not finite")
    if positive and value <= 0 or nonnegative and value < 0:
        raise ModelError(f"{where}: {value} is not {'positive' if positive else 'non-negative'}")
    return value


def _series(value, n: int, where: str, positive: bool = False) -> np.ndarray:
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ModelError(f"{where}: {type(value).__name__} is not a list")
    if len(value) != n:
        raise ModelError(f"{where}: {len(value)} values, expected {n}")
    return np.array([_number(v, f"{where}[{i}]", positive=positive) for i, v in enumerate(value)])


def _key(d, key: str, where: str = ""):
    if not isinstance(d, dict):
        raise ModelError(f"{where or 'params'}: {type(d).__name__} is not a dict")
    if key not in d:
        raise ModelError(f"params: {where + '.' if where else ''}{key} is missing")
    return d[key]


def check(params: dict) -> dict:
    """The parameters as numpy arrays, every list aligned with temps_c; raises ModelError on
    any missing, garbled, misaligned or out-of-range entry. Its own output passes again."""
    temps = _key(params, "temps_c")
    if not isinstance(temps, (list, tuple, np.ndarray)) or len(temps) < 2:
        raise ModelError("temps_c: needs a list of at least two temperatures")
    temps = _series(temps, len(temps), "temps_c")
    if np.any(np.diff(temps) <= 0):
        raise ModelError("temps_c: temperatures must rise")
    if not temps[0] <= T_TRIM_C <= temps[-1]:
        raise ModelError(f"temps_c: {temps[0]:g}..{temps[-1]:g} C does not hold the trim at 27 C")
    nt = len(temps)
    corner = _key(params, "corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"corner: {corner!r} is not a corner's name")
    out = {"corner": corner, "vdd": _number(_key(params, "vdd"), "vdd", True),
           "temps_c": temps}
    r1 = _series(_key(params, "r1_units"), CODES, "r1_units", positive=True)
    if np.any(np.diff(r1) >= 0):
        raise ModelError("r1_units: R1(k) must fall as the code rises (a higher code gives a higher VREF)")
    out["r1_units"] = r1
    out["r2_units"] = _number(_key(params, "r2_units"), "r2_units", positive=True)
    out["r3_units"] = _number(_key(params, "r3_units"), "r3_units", positive=True)
    for name in PER_TEMP:
        out[name] = _series(_key(params, name), nt, name, positive=name not in ("op1_vos_v", "op2_vos_v"))
    pnp = _key(params, "pnp")
    i_a = _key(pnp, "i_a", "pnp")
    if not isinstance(i_a, (list, tuple, np.ndarray)) or len(i_a) < 2:
        raise ModelError("pnp.i_a: needs at least two currents")
    i_a = _series(i_a, len(i_a), "pnp.i_a", positive=True)
    if np.any(np.diff(i_a) <= 0):
        raise ModelError("pnp.i_a: currents must rise")
    out["pnp"] = {"i_a": i_a}
    for name in ("vbe_unit_v", "vbe_array_v"):
        rows = _key(pnp, name, "pnp")
        if not isinstance(rows, (list, tuple, np.ndarray)) or len(rows) != len(i_a):
            raise ModelError(f"pnp.{name}: needs one row per current of pnp.i_a ({len(i_a)})")
        out["pnp"][name] = np.array([_series(row, nt, f"pnp.{name}[{j}]", positive=True)
                                     for j, row in enumerate(rows)])
        if np.any(np.diff(out["pnp"][name], axis=0) <= 0):
            raise ModelError(f"pnp.{name}: Vbe must rise with the current at every T")
    sigma = _key(params, "sigma")
    out["sigma"] = {name: _number(_key(sigma, name, "sigma"), f"sigma.{name}", nonnegative=True)
                    for name in SIGMAS}
    curves = _key(params, "curves")
    if not isinstance(curves, dict):
        raise ModelError(f"curves: {type(curves).__name__} is not a dict")
    unknown = set(curves) - set(CURVED)
    if unknown:
        raise ModelError(f"curves: no input named {sorted(unknown)}")
    out["curves"] = {}
    for name in NEEDS_CURVES + tuple(n for n in CURVED if n in curves and n not in NEEDS_CURVES):
        comps = _key(curves, name, "curves")
        if not isinstance(comps, (list, tuple, np.ndarray)) or not 1 <= len(comps) <= MAX_COMPONENTS:
            raise ModelError(f"curves.{name}: needs 1 to {MAX_COMPONENTS} components")
        out["curves"][name] = np.array([_series(c, nt, f"curves.{name}[{j}]")
                                        for j, c in enumerate(comps)])
    tr = _key(params, "transistors")
    code = _key(tr, "code", "transistors")
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise ModelError(f"transistors.code: {code!r} is not a code 0..{CODES - 1}")
    out["transistors"] = {
        "reading_v": _number(_key(tr, "reading_v", "transistors"), "transistors.reading_v", True),
        "code": int(code),
        "vref_v": _series(_key(tr, "vref_v", "transistors"), nt, "transistors.vref_v", True),
        "iref_a": _series(_key(tr, "iref_a", "transistors"), nt, "transistors.iref_a", True),
    }
    return out


def conditions(p: dict, temps_c=None) -> dict:
    """The per-temperature parameters at temps_c (the bench's own by default), linear in T
    between the bench's points; the trim reading at 27 C comes from here."""
    if temps_c is None:
        temps_c = p["temps_c"]
    temps_c = np.atleast_1d(np.asarray(temps_c, dtype=float))
    if np.any(temps_c < p["temps_c"][0]) or np.any(temps_c > p["temps_c"][-1]):
        raise ModelError(f"temperatures {temps_c} outside the bench's {p['temps_c'][0]:g}.."
                         f"{p['temps_c'][-1]:g} C")
    at = lambda values: np.interp(temps_c, p["temps_c"], values)
    c = {"temps_c": temps_c, "temp_k": temps_c + KELVIN, "i_a": p["pnp"]["i_a"]}
    c.update({name: at(p[name]) for name in PER_TEMP})
    c["vbe_unit_v"] = np.array([at(row) for row in p["pnp"]["vbe_unit_v"]])
    c["vbe_array_v"] = np.array([at(row) for row in p["pnp"]["vbe_array_v"]])
    # a curve on the bench's grid at temps_c: x[..., j] (1 - w) + x[..., j + 1] w
    j = np.clip(np.searchsorted(p["temps_c"], temps_c, side="right") - 1, 0, len(p["temps_c"]) - 2)
    c["grid"] = (len(p["temps_c"]), j, (temps_c - p["temps_c"][j]) / np.diff(p["temps_c"])[j])
    return c


# ---- the terms ---------------------------------------------------------------------------
def vt(temp_k):
    return constants.k * np.asarray(temp_k) / constants.e


def vbe_at(i_a: np.ndarray, table: np.ndarray, current: np.ndarray) -> np.ndarray:
    """Vbe of the table (rows: i_a, columns: T) at current (last axis: T), linear in ln I
    between the table's currents and beyond its ends."""
    x, xs = np.log(current), np.log(i_a)
    j = np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2)
    col = np.arange(table.shape[1])
    v0, v1 = table[j, col], table[j + 1, col]
    return v0 + (v1 - v0) * (x - xs[j]) / (xs[j + 1] - xs[j])


def vbe1(c, i1, d1):
    return vbe_at(c["i_a"], c["vbe_unit_v"], i1) + d1


def vbe8(c, i2, d8):
    return vbe_at(c["i_a"], c["vbe_array_v"], i2) + d8


def dvbe(c, i_p, r, d1=0.0, d8=0.0):
    """VT ln(8 r) with an ideal pnp, and the table's non-ideality."""
    return vbe1(c, r * i_p, d1) - vbe8(c, i_p, d8)


def unit(c, rel):
    return c["unit_ohm"] * (1 + rel)


def r1(p, c, code, rel=0.0):
    return p["r1_units"][code] * unit(c, rel)


def r2(p, c, rel=0.0):
    return p["r2_units"] * unit(c, rel)


def r3(p, c, rel=0.0):
    return p["r3_units"] * unit(c, rel)


def i_ptat(c, r1_ohm, r, e1, d1, d8, iterations: int = 100):
    """I_P = (dVbe + e1) / R1 with dVbe taken at I1 = r I_P, I2 = I_P: a fixed point, which
    a few passes reach because dVbe hardly moves with I_P."""
    i_p = vt(c["temp_k"]) * np.log(ARRAY_UNITS * r) / r1_ohm
    for _ in range(iterations):
        if np.any(~(i_p > 0)):
            raise ModelError("no PTAT current: dVbe + e1 is not positive")
        new = (dvbe(c, i_p, r, d1, d8) + e1) / r1_ohm
        if np.all(np.abs(new - i_p) <= 1e-13 * np.abs(new)):
            return new
        i_p = new
    raise ModelError(f"I_P did not converge in {iterations} iterations")


def i_ntat(vbe1_v, e2, r2_ohm):
    return (vbe1_v + e2) / r2_ohm


def vref(r3_ohm, m4, m5, i_p, i_n):
    return r3_ohm * (m4 * i_p + m5 * i_n)


def iref(m6, m7, i_p, i_n):
    return m6 * i_p + m7 * i_n


# The resistor TC cancels in R3/R1 and R3/R2, which is all that VREF's two shares see; it
# does not cancel in Vbe1, taken at I1 = r I_P with I_P falling as the absolute R rises:
# Vbe1 moves by VT ln(R(27 C)/R(T)), with the body's +0.51e-3/K (0.95 of the unit) about
# -1.6 mV at 125 C and +0.7 mV at -40 C, -1.3 and +0.5 mV in VREF through R3/R2 (tt). The
# model keeps it through unit_ohm(T); the report prints the corner's own figure.


# ---- the circuit -------------------------------------------------------------------------
def _column(c, x):
    """An input at the temperatures of c: a scalar, one value per draw (held over T), or one
    curve per draw on the bench's temperatures (rows: draws)."""
    x = np.asarray(x, dtype=float)
    if x.ndim < 2:
        return x[:, None] if x.ndim == 1 else x
    n, j, w = c["grid"]
    if x.ndim != 2 or x.shape[1] != n:
        raise ModelError(f"a curve input of shape {x.shape}: expected (draws, {n})")
    return x[:, j] * (1 - w) + x[:, j + 1] * w


def no_errors() -> dict:
    return {name: 0.0 for name in INPUTS}


def operating_point(p: dict, c: dict, code, errors: dict | None = None) -> dict:
    """Currents, shares and outputs at conditions c and code (an int, or one per draw), with
    the named inputs of `errors` applied to the nominal parameters."""
    e = no_errors()
    if errors:
        unknown = set(errors) - set(INPUTS)
        if unknown:
            raise ModelError(f"unknown error inputs {sorted(unknown)}")
        e.update(errors)
    e = {name: _column(c, value) for name, value in e.items()}
    code = np.asarray(code)
    if code.ndim == 1:
        code = code[:, None]
    r = c["r_mirror"] * (1 + e["r_rel"])
    m4, m5 = c["m4"] * (1 + e["m4_rel"]), c["m5"] * (1 + e["m5_rel"])
    m6, m7 = c["m6"] * (1 + e["m6_rel"]), c["m7"] * (1 + e["m7_rel"])
    d1, d8 = e["vbe1_v"], e["vbe8_v"]
    e1, e2 = c["op1_vos_v"] + e["e1_v"], c["op2_vos_v"] + e["e2_v"]
    r1_ohm, r2_ohm, r3_ohm = r1(p, c, code, e["r1_rel"]), r2(p, c, e["r2_rel"]), r3(p, c, e["r3_rel"])
    i_p = i_ptat(c, r1_ohm, r, e1, d1, d8)
    v1 = vbe1(c, r * i_p, d1)
    i_n = i_ntat(v1, e2, r2_ohm)
    return {"i_p": i_p, "i_n": i_n, "vbe1": v1, "dvbe": dvbe(c, i_p, r, d1, d8),
            "ptat_v": r3_ohm * m4 * i_p, "ntat_v": r3_ohm * m5 * i_n,
            "vref": vref(r3_ohm, m4, m5, i_p, i_n), "iref": iref(m6, m7, i_p, i_n)}


def predict(params: dict, code, errors: dict | None = None) -> np.ndarray:
    """VREF at each of the bench's temperatures, at a code (or one code per draw)."""
    p = check(params)
    return operating_point(p, conditions(p), code, errors)["vref"]


def reading(p: dict, errors: dict | None = None) -> np.ndarray:
    """VREF at the default code, 27 C: the production reading (one per draw)."""
    return operating_point(p, conditions(p, [T_TRIM_C]), trim.DEFAULT_CODE, errors)["vref"][..., 0]


def pick(readings, ladder) -> np.ndarray:
    """The production pick (micvref.trim) for each reading."""
    return np.array([trim.pick_code(float(v), ladder) for v in np.atleast_1d(readings)], dtype=int)


def trimmed(params: dict, errors: dict | None = None, ladder=None) -> tuple[np.ndarray, np.ndarray]:
    """One trim at 27 C: the codes picked from the readings at code 32, and VREF(T) at them."""
    p = check(params)
    ladder = trim.read_ladder() if ladder is None else ladder
    read = reading(p, errors)
    codes = pick(read, ladder)
    at = codes if np.ndim(read) else int(codes[0])
    return codes, operating_point(p, conditions(p), at, errors)["vref"]


def largest(deviation) -> np.ndarray:
    """Largest |deviation| over the temperatures (last axis)."""
    return np.max(np.abs(deviation), axis=-1)


def box_ppm(temps_c, vref) -> np.ndarray:
    """(max - min of VREF over T) / (VREF(27 C) x the span of T), in ppm/C (last axis: T)."""
    temps_c = np.asarray(temps_c, dtype=float)
    vref = np.asarray(vref, dtype=float)
    j = int(np.clip(np.searchsorted(temps_c, T_TRIM_C, side="right") - 1, 0, len(temps_c) - 2))
    w = (T_TRIM_C - temps_c[j]) / (temps_c[j + 1] - temps_c[j])
    at_trim = vref[..., j] * (1 - w) + vref[..., j + 1] * w
    span = vref.max(axis=-1) - vref.min(axis=-1)
    return span / (at_trim * (temps_c[-1] - temps_c[0])) * 1e6


def percentile(values, q: float = PERCENTILE) -> float:
    """The q-th percentile of the draws (numpy's linear rule); a non-finite draw is an error."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.isfinite(v).all():
        raise ModelError("a percentile needs finite draws")
    return float(np.percentile(v, q))


# ---- the figures -------------------------------------------------------------------------
def curve_draws(components: np.ndarray, z: np.ndarray) -> np.ndarray:
    """Curves over the bench's temperatures, one a draw: the components (rows, 1 sigma each)
    weighted by standard normal z (draws x components)."""
    return z @ components


def draw(p: dict, n: int = DRAWS, seed: int = SEED) -> dict:
    """Every named input drawn. An input with curves is a curve a draw; any other is one value
    held over temperature, from its 27 C sigma. A resistor of n units has a relative sigma of
    the unit's over sqrt(n); R1's count is taken as its value at code 32 in units (its shunted
    sections hold more units than that, so this errs high); R1, R2 and R3 are drawn apart,
    so R3/R1 and R3/R2 are correlated through R3."""
    s = p["sigma"]
    rng = np.random.default_rng(seed)
    z = lambda: rng.standard_normal(n)
    unit_rel = s["unit_rel"]
    out = {
        "r1_rel": unit_rel / math.sqrt(p["r1_units"][trim.DEFAULT_CODE]) * z(),
        "r2_rel": unit_rel / math.sqrt(p["r2_units"]) * z(),
        "r3_rel": unit_rel / math.sqrt(p["r3_units"]) * z(),
    }
    for name in CURVED:
        if name in p["curves"]:
            comps = p["curves"][name]
            out[name] = curve_draws(comps, rng.standard_normal((n, len(comps))))
        else:
            out[name] = s[FLAT[name]] * z()
    return {name: out[name] for name in INPUTS}


def only(drawn: dict, term: str) -> dict:
    """The draws of one term, every other input at zero."""
    return {name: (v if name in TERMS[term] else np.zeros_like(v)) for name, v in drawn.items()}


def parts(p: dict, errors: dict | None, ladder) -> dict:
    """Each draw after its own trim at 27 C: the largest |VREF(T) - 1.000 V| in percent of
    1.000 V (residual_pct), the box TC in ppm/C (box_ppm), and the untrimmed reading (V)."""
    _, vrefs = trimmed(p, errors, ladder)
    return {"residual_pct": np.atleast_1d(largest(vrefs - trim.TARGET_V)) / trim.TARGET_V * 100,
            "box_ppm": np.atleast_1d(box_ppm(p["temps_c"], vrefs)),
            "reading_v": np.atleast_1d(reading(p, errors))}


def residual(params: dict, draws: int = DRAWS, seed: int = SEED, ladder=None) -> dict:
    """The 99.73rd percentile over the draws, after each draw's own trim at 27 C, of the
    largest |VREF(T) - 1.000 V| (residual_3sigma_pct: what 3-sigma of parts stay within)
    and of the box TC (tc_part_ppm: the per-part figure); the untrimmed sigma at code 32,
    27 C; and each term's share: the same figures with only that term drawn. Shares hold
    the nominal error and the trim step too, so they do not add up to the whole."""
    p = check(params)
    if draws < 1:
        raise ModelError("draws must be at least 1")
    ladder = trim.read_ladder() if ladder is None else ladder
    drawn = draw(p, draws, seed)
    every = parts(p, drawn, ladder)
    out = {"residual_3sigma_pct": percentile(every["residual_pct"]),
           "untrimmed_sigma_mv": float(np.std(every["reading_v"])) * 1e3,
           "tc_part_ppm": percentile(every["box_ppm"])}
    nominal = parts(p, None, ladder)
    out["residual_nominal_pct"] = float(nominal["residual_pct"][0])
    out["tc_nominal_ppm"] = float(nominal["box_ppm"][0])
    for term in TERMS:
        alone = parts(p, only(drawn, term), ladder)
        out[f"share_{term}_pct"] = percentile(alone["residual_pct"])
        out[f"untrimmed_{term}_sigma_mv"] = float(np.std(alone["reading_v"])) * 1e3
        out[f"tc_part_{term}_ppm"] = percentile(alone["box_ppm"])
    return out


def agreement(params: dict) -> tuple[float, float]:
    """The largest |VREF model - VREF transistors| over temperature, in mV, at the
    transistors' picked code with no drawn errors; and the temperature where it is."""
    p = check(params)
    tr = p["transistors"]
    diff = predict(p, tr["code"]) - tr["vref_v"]
    k = int(np.argmax(np.abs(diff)))
    return float(largest(diff)) * 1e3, float(p["temps_c"][k])


def tc_through_vbe1_mv(p: dict) -> np.ndarray:
    """What the resistor TC leaves in VREF at code 32: the model against the same with the
    unit held at its 27 C value."""
    c = conditions(p)
    flat = dict(c, unit_ohm=np.full_like(c["unit_ohm"], np.interp(T_TRIM_C, p["temps_c"], p["unit_ohm"])))
    code = trim.DEFAULT_CODE
    return (operating_point(p, c, code)["vref"] - operating_point(p, flat, code)["vref"]) * 1e3


def figures(params: dict, draws: int = DRAWS, seed: int = SEED) -> dict:
    """The bench's figures; a figure that is not finite is an error."""
    p = check(params)
    budget = residual(p, draws, seed)
    out = {"agree_mv": agreement(p)[0], "residual_3sigma_pct": budget["residual_3sigma_pct"]}
    out.update({f"share_{t}_pct": budget[f"share_{t}_pct"] for t in TERMS})
    out["residual_nominal_pct"] = budget["residual_nominal_pct"]
    out["tc_part_ppm"] = budget["tc_part_ppm"]
    out.update({f"tc_part_{t}_ppm": budget[f"tc_part_{t}_ppm"] for t in TERMS})
    out["tc_nominal_ppm"] = budget["tc_nominal_ppm"]
    bad = [name for name, value in out.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"not finite: {', '.join(bad)}")
    return out


# ---- the report ------------------------------------------------------------------------
def curve_sigma(p: dict, name: str, temps_c) -> np.ndarray:
    """1 sigma of an input's curves at temps_c (the root of the components' squares)."""
    comps = p["curves"][name]
    return np.sqrt(sum(np.interp(temps_c, p["temps_c"], comp) ** 2 for comp in comps))


def at_ends(p: dict, name: str, scale: float, unit: str) -> str:
    """An input's sigma at the ends and 27 C: its curves, or its flat 27 C sigma."""
    ends = [p["temps_c"][0], T_TRIM_C, p["temps_c"][-1]]
    if name in p["curves"]:
        values = curve_sigma(p, name, ends) * scale
        return "/".join(f"{v:.3g}" for v in values) + f" {unit}"
    return f"{p['sigma'][FLAT[name]] * scale:.3g} {unit} flat"


def table(params: dict, draws: int = DRAWS, seed: int = SEED) -> str:
    p = check(params)
    b = residual(p, draws, seed)
    agree, at = agreement(p)
    s = p["sigma"]
    inputs = {
        "op1": at_ends(p, "e1_v", 1e3, "mV"),
        "op2": at_ends(p, "e2_v", 1e3, "mV"),
        "resistors": f"unit {s['unit_rel'] * 100:.3f} % flat",
        "mirror": f"r {at_ends(p, 'r_rel', 100, '%')}",
        "pnp": f"Q1 {at_ends(p, 'vbe1_v', 1e6, 'uV')}",
    }
    tc = tc_through_vbe1_mv(p)
    lines = [
        f"corner {p['corner']}, {p['vdd']:g} V, {len(p['temps_c'])} temperatures "
        f"{p['temps_c'][0]:g}..{p['temps_c'][-1]:g} C; {draws} draws, seed {seed}",
        f"agreement at the transistors' code {p['transistors']['code']}: {agree:.3f} mV "
        f"(largest at {at:g} C; limit 3 mV)",
        f"resistor TC through Vbe1 (code 32): {tc[0]:+.2f} mV at {p['temps_c'][0]:g} C, "
        f"{tc[-1]:+.2f} mV at {p['temps_c'][-1]:g} C",
        "",
        f"{'term':<16} {'input, 1 sigma at -40/27/125 C':<34} {'untrimmed sigma':>16} "
        f"{'residual 3-sigma':>17} {'box TC 99.73 %':>15}",
    ]
    for term in TERMS:
        lines.append(f"{LABELS[term]:<16} {inputs[term]:<34} "
                     f"{b[f'untrimmed_{term}_sigma_mv']:>13.2f} mV {b[f'share_{term}_pct']:>15.3f} % "
                     f"{b[f'tc_part_{term}_ppm']:>9.1f} ppm/C")
    lines.append(f"{'nominal':<16} {'(no draws: curvature, step)':<34} {'':>16} "
                 f"{b['residual_nominal_pct']:>15.3f} % {b['tc_nominal_ppm']:>9.1f} ppm/C")
    lines.append(f"{'all terms':<16} {'':<34} {b['untrimmed_sigma_mv']:>13.2f} mV "
                 f"{b['residual_3sigma_pct']:>15.3f} % {b['tc_part_ppm']:>9.1f} ppm/C")
    lines.append("residual 3-sigma and box TC: the 99.73rd percentiles over the draws of each part's "
                 "largest |VREF - 1.000 V| over T and of its box TC, after its own trim (limits 1.5 % "
                 f"and {TC_LIMIT_PPM:g} ppm/C)")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="micvref's error model: the budget table of a saved "
                                             "parameter file (the bench `model` writes it).")
    ap.add_argument("--params", type=Path, required=True, help="model_params.json of a model bench run")
    ap.add_argument("--draws", type=int, default=DRAWS)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--band", action="store_true",
                    help="with --params: only the 3-sigma band after trim (make trim)")
    args = ap.parse_args(argv)
    try:
        params = json.loads(args.params.read_text())
        if args.band:
            b = residual(check(params), args.draws, args.seed)
            band = b["residual_3sigma_pct"] / 100 * trim.TARGET_V * 1e3
            print(f"expected after trim: VREF within +-{band:.1f} mV of {trim.TARGET_V:.3f} V over "
                  f"{params['temps_c'][0]:g} to {params['temps_c'][-1]:g} C (3-sigma of the model at "
                  f"{params['corner']}, {args.params})")
            return 0
        print(table(params, args.draws, args.seed))
    except (OSError, ValueError) as exc:
        print(f"model: error: {args.params}: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
