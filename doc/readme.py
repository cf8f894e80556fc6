"""Writes the README's table of results from a sign-off run.

    python3 -m doc.readme [RUN_DIR [CORE_RUN_DIR]]
    # defaults build/signoff/micvref and the core's run beside it (build/signoff/core)
"""

from __future__ import annotations

import csv
import json
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results: begin (python3 -m doc.readme) -->", "<!-- results: end -->"


def rows_of_config() -> list[dict]:
    rows = []
    for name in ["signoff/micvref.limits.toml", "signoff/micvref.toml"]:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']}{unit}")
    text = ", ".join(parts)
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text + (" (stretch)" if row.get("stretch") else "")


def worst(row: dict, values: list[tuple[str, float]]) -> tuple[str, float] | None:
    if not values:
        return None
    if "max" in row and "min" not in row:
        return max(values, key=lambda v: v[1])
    if "min" in row and "max" not in row:
        return min(values, key=lambda v: v[1])
    mid = (row["min"] + row["max"]) / 2
    return max(values, key=lambda v: abs(v[1] - mid))


def commit_of(run: Path) -> str:
    """The commit `make test` ran (build/signoff/commit), else the run folder's checkout now."""
    stamp = run.parent / "commit"
    if stamp.exists() and stamp.read_text().strip():
        return stamp.read_text().strip()
    res = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return res.stdout.strip() or "unknown"


def row_values(run: Path) -> dict[str, list[tuple[str, float]]]:
    """Each row's values from the run's spec/values.csv, as (where, value)."""
    out: dict[str, list[tuple[str, float]]] = {}
    with open(run / "spec" / "values.csv") as f:
        for rec in csv.DictReader(f):
            try:
                out.setdefault(rec["row"], []).append((rec["where"], float(rec["value"])))
            except ValueError:
                continue
    return out


def table(run: Path) -> str:
    report = json.loads((run / "report.json").read_text())
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    figures = row_values(run)
    pending = (ROOT / "signoff" / "pending").read_text() if (ROOT / "signoff" / "pending").exists() else ""
    lines = ["| Row | Figure | Limit | tt | Worst (where) | Status |", "|---|---|---|---|---|---|"]
    for row in rows_of_config():
        name = row["name"]
        vals = figures.get(name, [])
        tt = [(w, v) for w, v in vals if w.startswith("tt")]
        wt = worst(row, tt)
        tt_text = "-" if not wt else (f"{wt[1]:.4g}" if len(tt) == 1 else f"{wt[1]:.4g} ({wt[0]})")
        w = worst(row, vals)
        w_text = f"{w[1]:.4g} ({w[0]})" if w else "-"
        st = status.get(name, "not run")
        if row.get("stretch"):      # stretch rows gate nothing and are not among the items
            meets = w is not None and ("min" not in row or w[1] >= row["min"]) and \
                ("max" not in row or w[1] <= row["max"])
            st = "met (stretch)" if meets else ("missed (stretch)" if w else "not measured (stretch)")
        if st != "pass" and re.search(rf"^micvref:spec:{re.escape(name)}\s", pending, re.M):
            st += ", pending"
        lines.append(f"| {name} | {row['figure']} | {limit_text(row)} | {tt_text} | {w_text} | {st} |")
    return "\n".join(lines)


def core_table(run: Path) -> str:
    report = json.loads((run / "report.json").read_text())
    checks = report["checks"]
    fig = report["figures"]
    values = row_values(run)
    tc = values.get("tc_trimmed_extracted", [])
    tt = [v for w, v in tc if w.startswith("tt")]
    w = max(tc, key=lambda v: v[1]) if tc else None
    lines = [f"From `signoff run signoff/core.toml` ({report['verdict']}) in the same run: the core "
             "drawn by layout/core.py, alone.", "",
             "| Check or row | Result |", "|---|---|"]
    for name, label in (("drc", "DRC (Magic's full rules and the kit's KLayout deck)"),
                        ("lvs", "LVS (Magic extraction, netgen)"), ("pex", "C extraction"),
                        ("faults", "planted layout fault caught")):
        lines.append(f"| {label} | {checks[name]['status']} |")
    lines.append(f"| core.area_um2 | {fig['core.area_um2']:.0f} um2 |")
    lines.append(f"| core.wiring_fF | {fig['core.wiring_fF']:.0f} fF |")
    tc_text = (f"tt {tt[0]:.4g}, worst {w[1]:.4g} ({w[0]}), limit 60 ppm/C, "
               f"{checks['spec']['status']}") if tc and tt else "not run"
    lines.append(f"| tc_trimmed_extracted (tc.vref_box_ppm) | {tc_text} |")
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "micvref"
    core_run = Path(argv[2]) if len(argv) > 2 else run.parent / "core"
    if not (core_run / "report.json").exists():
        print(f"readme: no run of signoff/core.toml in {core_run}", file=sys.stderr)
        return 1
    commit = commit_of(run)
    report = json.loads((run / "report.json").read_text())
    head = (f"From `signoff run signoff/micvref.toml` ({report['verdict']}), run on "
            f"{date.today().isoformat()} at commit {commit}; the values are the run's spec/values.csv. "
            "tt is the typical corner (its worst temperature where the row names several); the "
            "worst value is over every corner and temperature the row names (for the sigma row: "
            "the statistic over 100 mismatch samples).")
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("readme: the markers are missing from README.md", file=sys.stderr)
        return 1
    before, rest = text.split(BEGIN, 1)
    after = rest.split(END, 1)[1]
    readme.write_text(f"{before}{BEGIN}\n{head}\n\n{table(run)}\n\n{core_table(core_run)}\n{END}{after}")
    print("readme: table written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
