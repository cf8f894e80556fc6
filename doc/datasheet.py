"""Writes doc/datasheet.md and its plots from the last sign-off runs (make datasheet).

    python3 -m doc.datasheet [BUILD_SIGNOFF]    # default build/signoff (micvref/ and core/)
"""

from __future__ import annotations

import json
import re
import sys
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from micvref import trim  # noqa: E402
from doc.readme import commit_of, row_values, rows_of_config  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class DatasheetError(Exception):
    pass


def printed(run: Path, bench: str) -> dict[str, dict[str, float]]:
    """Every `name = number` a bench printed, by run folder (corner and its `at` values)."""
    out: dict[str, dict[str, float]] = {}
    base = run / "spec" / bench
    if not base.is_dir():
        raise DatasheetError(f"no runs of bench {bench} in {run}")
    for folder in sorted(p for p in base.iterdir() if p.is_dir()):
        vals = {}
        for log in ("run.log", "post.log", "command.log"):
            path = folder / log
            if path.exists():
                for line in path.read_text(errors="replace").splitlines():
                    m = FIGURE.match(line)
                    if m:
                        vals[m.group(1)] = float(m.group(2))
        if vals:
            out[folder.name] = vals
    if not out:
        raise DatasheetError(f"bench {bench} printed no figures in {run}")
    return out


def spread(values: dict[str, dict[str, float]], name: str, corners=CORNERS) -> tuple:
    """(min, typ, max) of a printed figure: typ at tt (27 C where there are several)."""
    got = {w: v[name] for w, v in values.items() if name in v and w.split("_temp")[0] in corners}
    if not got:
        raise DatasheetError(f"no figure {name}")
    tt = [v for w, v in got.items() if w == "tt" or w.startswith("tt_temp_27") or w == "tt_temp=27"]
    tt = tt or [v for w, v in got.items() if w.startswith("tt")]
    return min(got.values()), (tt[0] if tt else float("nan")), max(got.values())


def fmt(x: float, digits: int = 4) -> str:
    if x is None or not np.isfinite(x):
        return "-"
    if isinstance(x, int):
        return str(x)
    return f"{x:.{digits}g}"


def run_file(run: Path, name: str) -> Path:
    path = run / name
    if not path.exists():
        raise DatasheetError(f"no {path}")
    return path


def report(run: Path) -> dict:
    path = run / "report.json"
    if not path.exists():
        raise DatasheetError(f"no report.json in {run}")
    return json.loads(path.read_text())


# ---- plots ------------------------------------------------------------------------------

def save(fig, ax, name: str) -> str:
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / name, dpi=80)
    plt.close(fig)
    return name


def plot_psrr(run: Path) -> str:
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        path = run / "spec" / "psrr" / corner / "psrr.dat"
        if not path.exists():
            raise DatasheetError(f"no {path}")
        d = np.loadtxt(path, skiprows=1)
        ax.semilogx(d[:, 0], d[:, 1], label=corner)
    ax.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)", title="VDD to VREF, code 32, 10 pF")
    return save(fig, ax, "ds_psrr.png")


def plot_noise(run: Path) -> str:
    path = run / "spec" / "noise" / "tt" / "noise_density.dat"
    if not path.exists():
        raise DatasheetError(f"no {path}")
    d = np.loadtxt(path)
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.loglog(d[:, 0], d[:, 1] * 1e9)
    ax.axvspan(0.1, 10, alpha=0.15, label="0.1-10 Hz")
    ax.set(xlabel="frequency (Hz)", ylabel="nV/sqrt(Hz)", title="VREF noise density at tt (estimate from .noise)")
    return save(fig, ax, "ds_noise.png")


def plot_budget(shares: dict[str, float]) -> str:
    names = sorted(shares, key=lambda k: shares[k])
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.barh(names, [shares[k] for k in names])
    ax.set(xlabel="3-sigma residual after trim with this term alone (%)", title="error budget at tt (model)")
    ax.grid(True, axis="x", alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "ds_budget.png", dpi=80)
    plt.close(fig)
    return "ds_budget.png"


# ---- the text ---------------------------------------------------------------------------

def mmm(vals: list[tuple[str, float]]) -> tuple[float, float, float]:
    if not vals:
        raise DatasheetError("a row has no value")
    tt = [v for w, v in vals if w.startswith("tt")]
    tt27 = [v for w, v in vals if w == "tt temp=27"]
    typ = tt27[0] if tt27 else (tt[0] if len(tt) == 1 else float("nan"))
    return min(v for _, v in vals), typ, max(v for _, v in vals)


def line(name, cond, lo, typ, hi, unit, source):
    return f"| {name} | {cond} | {fmt(lo)} | {fmt(typ)} | {fmt(hi)} | {unit} | {source} |"


def characteristics(mv: Path, core: Path) -> list[str]:
    rows = row_values(mv)
    crow = row_values(core)
    ext = "transistors, extracted core"
    out = ["| Parameter | Conditions | Min | Typ | Max | Unit | From |", "|---|---|---|---|---|---|---|"]
    trim_runs = printed(mv, "trim")
    lo, typ, hi = spread(trim_runs, "vref32_mv")
    out.append(line("VREF, untrimmed", "code 32, 27 C, three corners", lo, typ, hi, "mV", f"{ext} (trim)"))
    lo, typ, hi = mmm(rows["vref_sigma_untrimmed"])
    out.append(line("VREF sigma, untrimmed", "code 32, 27 C, tt, 100 mismatch samples", None, typ, None, "mV", f"{ext} (vref)"))
    lo, _, hi = mmm(rows["vref_sigma_corners"])
    out.append(line("VREF sigma, untrimmed", "code 32, ss_cold and ff_hot, 30 samples each", lo, None, hi, "mV", f"{ext} (vref)"))
    tc = printed(mv, "tc")
    lo, typ, hi = spread(tc, "vref_trimmed_27_mv")
    out.append(line("VREF, trimmed", "27 C, picked code, three corners", lo, typ, hi, "mV", f"{ext} (tc)"))
    nominal = "-40 to 125 C, one trim at 27 C, nominal part (no mismatch)"
    lo, typ, hi = mmm(rows["tc_trimmed"])
    out.append(line("Box TC, trimmed", nominal, lo, typ, hi, "ppm/C", f"{ext} (tc)"))
    lo, typ, hi = mmm(crow["tc_trimmed_extracted"])
    out.append(line("Box TC, trimmed, core alone", nominal, lo, typ, hi, "ppm/C", "extracted core (signoff/core.toml, tc)"))
    lo, typ, hi = mmm(rows["tc_per_part"])
    out.append(line("Box TC, trimmed, per part", "99.73rd percentile of the model's 10,000 draws, each trimmed at 27 C",
                    None, typ, hi, "ppm/C", "model"))
    model = printed(mv, "model")
    lo, typ, hi = spread(model, "residual_3sigma_pct")
    out.append(line("Residual after one trim, 3-sigma", "-40 to 125 C, 10,000 draws", lo, typ, hi, "%", "model"))
    lo, typ, hi = spread(model, "agree_mv")
    out.append(line("Model against transistors", "largest difference, -40 to 125 C", lo, typ, hi, "mV", "model and transistors"))
    lo, typ, hi = spread(trim_runs, "step_max_mv")
    out.append(line("Trim step, largest", "adjacent codes, 27 C", None, typ, hi, "mV", f"{ext} (trim)"))
    lo, typ, hi = spread(trim_runs, "step_min_mv")
    out.append(line("Trim step, smallest", "adjacent codes, 27 C", lo, typ, None, "mV", f"{ext} (trim)"))
    lo, typ, hi = mmm(rows["trim_range_low"])
    out.append(line("VREF at code 0", "27 C, three corners", lo, typ, hi, "mV", f"{ext} (trim)"))
    lo, typ, hi = mmm(rows["trim_range_high"])
    out.append(line("VREF at code 63", "27 C, three corners", lo, typ, hi, "mV", f"{ext} (trim)"))
    iref27 = []
    for corner in CORNERS:
        d = np.loadtxt(run_file(mv, f"spec/tc/{corner}/tc_result.dat"))
        iref27.append(float(d[np.argmin(np.abs(d[:, 0] - 27.0)), 2]) * 1e6)
    out.append(line("IREF", "into 0.7 V, picked code, 27 C, three corners (follows the resistor corner)",
                    min(iref27), iref27[0], max(iref27), "uA", f"{ext} (tc)"))
    lo, typ, hi = mmm(rows["iref_drift"])
    out.append(line("IREF drift, trimmed", "-40 to 125 C", lo, typ, hi, "ppm/C", f"{ext} (tc)"))
    lo, typ, hi = mmm(rows["iref_compliance"])
    out.append(line("IREF change, 0.2 V to VDD - 0.5 V", "every corner", None, typ, hi, "%", f"{ext} (iref)"))
    lo, typ, hi = mmm(rows["idd_active"])
    out.append(line("Supply current, active", "IREF into 0.7 V, tt", None, typ, None, "uA", f"{ext} (idd)"))
    lo, typ, hi = mmm(rows["ipd"])
    out.append(line("Power-down current", "PD high, ff_hot, 125 C", None, None, hi, "nA", f"{ext} (pd)"))
    for key, name, bench in (("wakeup_pd_release", "Wake-up from PD release", "wakeup"),
                             ("wakeup_ramp_1us", "Wake-up from a 1 us supply ramp", "wakeup"),
                             ("wakeup_ramp_1ms", "Wake-up from a 1 ms supply ramp", "wakeup"),
                             ("wakeup_supply_dip", "Recovery from a dip to 1.3 V, 200 us", "dip")):
        lo, typ, hi = mmm(rows[key])
        out.append(line(name, "to 0.1 % of final, 10 pF", None, typ, hi, "us", f"{ext} ({bench})"))
    dip = printed(mv, "dip")
    lo, typ, hi = spread(dip, "dip_overshoot_mv")
    out.append(line("Overshoot after that dip", "above final", None, typ, hi, "mV", f"{ext} (dip)"))
    ps = printed(mv, "psrr")
    lo, typ, hi = spread(ps, "dc_db")
    out.append(line("PSRR at DC", "code 32", lo, typ, None, "dB", f"{ext} (psrr)"))
    lo, typ, hi = spread(ps, "psrr_1khz_db")
    out.append(line("PSRR at 1 kHz", "code 32, 10 pF", lo, typ, None, "dB", f"{ext} (psrr)"))
    nz = printed(mv, "noise").get("tt", {})
    out.append(line("Noise, 0.1 to 10 Hz", "tt, peak-to-peak (6.6 x rms), estimate from .noise", None, nz.get("noise_pp_uv"), None, "uV", f"{ext} (noise)"))
    out.append(line("Noise density", "tt, 1 kHz, estimate from .noise", None, nz.get("noise_1khz_nv"), None, "nV/sqrt(Hz)", f"{ext} (noise)"))
    lo, typ, hi = mmm(rows["pm_ptat_loop"])
    out.append(line("Phase margin, PTAT loop", "-40/27/125 C, codes 0, 32, 63", lo, typ, None, "deg", f"{ext} (loop)"))
    lo, typ, hi = mmm(rows["pm_ntat_loop"])
    out.append(line("Phase margin, NTAT loop", "-40/27/125 C, codes 0, 32, 63", lo, typ, None, "deg", f"{ext} (loop)"))
    area = report(core)["figures"]["core.area_um2"]
    out.append(line("Core area", "drawn core (layout/core.py)", None, round(area), None, "um2", "layout"))
    return out


def per_part_status(values: list[tuple[str, float]], limit: float) -> str:
    if not values:
        raise DatasheetError("row tc_per_part has no value")
    over = [w for w, v in values if v > limit]
    if not over:
        return f"within the specification's {limit:g} ppm/C at every corner"
    return f"above the specification's {limit:g} ppm/C at {' and '.join(over)} (unmet)"


def limit_of(name: str) -> float:
    for row in rows_of_config():
        if row["name"] == name and "max" in row:
            return float(row["max"])
    raise DatasheetError(f"no row {name} with a max in the configuration")


def trim_example(mv: Path) -> list[str]:
    ladder = trim.read_ladder()
    reading = 0.9871
    code = trim.pick_code(reading, ladder)
    band = printed(mv, "model").get("tt", {}).get("residual_3sigma_pct")
    if band is None:
        raise DatasheetError("the model bench printed no residual at tt")
    return [f"    make trim VREF={reading}",
            f"    code {code} (TRIM5..TRIM0 = {code:06b}), predicted VREF {reading * ladder[code]:.5f} V",
            f"    expected after trim: VREF within +-{band * 10:.1f} mV of 1.000 V over -40 to 125 C "
            "(3-sigma of the model at tt)"]


def write(build: Path) -> Path:
    mv, core = build / "micvref", build / "core"
    rep, crep = report(mv), report(core)
    plots = [plot_psrr(mv), plot_noise(mv)]
    model_tt = printed(mv, "model").get("tt", {})
    shares = {k[len("share_"):-len("_pct")]: v for k, v in model_tt.items() if k.startswith("share_")}
    if not shares:
        raise DatasheetError("the model bench printed no shares at tt")
    plots.append(plot_budget(shares))
    when = f"run on {date.today().isoformat()} at commit {commit_of(mv)}"
    text = [
        "# micvref datasheet",
        "",
        f"Generated by `make datasheet` (python3 -m doc.datasheet) from `signoff run "
        f"signoff/micvref.toml` ({rep['verdict']}) and `signoff run signoff/core.toml` "
        f"({crep['verdict']}), {when}. Every bench simulates the drawn core's extraction; the "
        "other cells are transistor netlists. Do not edit by hand.",
        "",
        "micvref is a trimmable 1.000 V current-mode bandgap reference with a 5 uA current "
        "output, a hard macro on SKY130 (sky130A) for the SAR ADC and DAC of a chip at 1.62 to "
        "1.98 V over -40 to 125 C. A 6-bit code trims it once at 27 C; PD turns every current off.",
        "",
        "## Block diagram",
        "",
        "```",
        *BLOCKS,
        "```",
        "",
        "## Pins",
        "",
        *PINS,
        "",
        "## Electrical characteristics",
        "",
        "Corners: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors "
        "high), ff_hot (ff, 1.98 V, 125 C, low). Min and max are over the three corners and the "
        "temperatures each row names; typ is tt. VREF carries 10 pF and no DC load; IREF "
        "flows into 0.7 V unless named.",
        "",
        *characteristics(mv, core),
        "",
        "The residual is the 99.73rd percentile of the largest |VREF(T) - 1.000 V| over -40 to "
        "125 C after one trim, over 10,000 draws of the error terms from sigmas that seeded "
        "mismatch runs of the block benches gave (bench `model`). Box TC, trimmed, per part is "
        "the same draws' 99.73rd percentile of each part's box TC after its own trim, "
        f"{per_part_status(row_values(mv)['tc_per_part'], limit_of('tc_per_part'))}; the two "
        "rows above it are one part without mismatch.",
        "",
        "## Typical curves",
        "",
        "![trimmed VREF and IREF against temperature](vref_temp.png)",
        "![trim ladder at 27 C](trim_ladder.png)",
        "![wake-up at tt](wakeup_tt.png)",
        *[f"![{p}]({p})" for p in plots],
        "![the drawn core](core-layout.png)",
        "",
        "## Production trim",
        "",
        "Read VREF once at code 32 and 27 C, with PD low and the supply settled; pick the code "
        "whose predicted VREF is nearest 1.000 V from the committed nominal ladder "
        "(micvref/ladder.csv, VREF(k)/VREF(32) at tt); hold that code. A reading that no code "
        "brings within one step of 1.000 V is refused. Example:",
        "",
        *trim_example(mv),
        "",
        "## Application notes",
        "",
        "- VREF: up to 10 pF to VSS and no DC load; its output resistance is R3 (about 212 kOhm "
        "at tt). Buffer it for switched-capacitor loads.",
        "- IREF: sourced into a node between 0.2 V and VDD - 0.5 V; its absolute value follows "
        "the resistor corner (the table's IREF is tt). Do not take IREF above VDD.",
        "- PD: high turns every current off and pulls VREF to VSS; allow the wake-up time above "
        "after PD falls or after the supply reaches 1.62 V.",
        "- Trim pins and PD are static CMOS levels; tie them, they need no clock.",
        "",
    ]
    out = DOC / "datasheet.md"
    out.write_text("\n".join(text))
    return out


BLOCKS = [
    " VDD --+------+------+------+----------+------+------+------   every source cascoded by VC",
    "      MP1    MP2    MP4    MP6        MP3    MP5    MP7          (cell mirror)",
    " GP ---+------+------+------+    GN ---+------+------+",
    "       |EA    |EB    |      |          |NT    |      |",
    "       |      R1     +------|----------|------+      |",
    "       |      |-TAP  |VREF  +----------|-------------+--> IREF",
    "       |      |      R3                R2",
    "      Q1    Q2..Q9   |                 |",
    " VSS --+------+------+-----------------+--------------------",
    " OP1 senses V(TAP)-V(EA) -> GP      OP2 senses V(NT)-V(EA) -> GN",
    " starter: trickle, NB, NBT, VC; pulls GP low and lifts EA until VREF > its Vbe;",
    "          while I_P < I_N / 4 also pulls GP and holds OP1's driver on a replica",
]

PINS = [
    "| Pin | Dir | Level | Function |",
    "|---|---|---|---|",
    "| VDD | supply | 1.62-1.98 V | |",
    "| VSS | ground | 0 V | substrate; pnp bases and collectors |",
    "| PD | in | CMOS, static | 1: every current off, VREF pulled to VSS, IREF off |",
    "| TRIM0..TRIM5 | in | CMOS, static | code 0-63 (TRIM0 the LSB); a higher code gives a higher VREF; 32 is the default |",
    "| VREF | out | 1.000 V trimmed | up to 10 pF, no DC load |",
    "| IREF | out | 5 uA sourced | into 0.2 V to VDD - 0.5 V |",
]


def main(argv: list[str]) -> int:
    build = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    try:
        out = write(build)
    except (DatasheetError, KeyError, OSError, ValueError) as exc:
        print(f"datasheet: error: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
