"""Writes the README's section on the mismatch runs outside CI (`make mc`).

    python3 -m doc.mc [MC_DIR]        # default build/mc
"""

from __future__ import annotations

import csv
import json
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
from scipy import stats

from micvref import model, trim

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- mc: begin (python3 -m doc.mc) -->", "<!-- mc: end -->"
CORNERS = ("tt", "ss_cold", "ff_hot")
TC_ROWS = ("tc_trimmed_mismatch", "tc_trimmed_mismatch_corners")
RESIDUAL_ROWS = ("residual_mismatch", "residual_mismatch_corners")
# the tail the samples are held against, and the per-part figure's percentile
TAIL = 99.0
FIGURES = (("box TC, ppm/C", TC_ROWS, "box_ppm", "{:.1f}"),
           ("residual, %", RESIDUAL_ROWS, "residual_pct", "{:.3f}"))
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class McError(RuntimeError):
    pass


def mc_rows() -> dict:
    rows = tomllib.loads((ROOT / "signoff" / "mc.toml").read_text()).get("spec", [])
    return {row["name"]: row for row in rows}


def values(run: Path) -> list[dict]:
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise McError(f"{path} is missing: run `make mc`")
    with open(path) as f:
        return list(csv.DictReader(f))


def samples(run: Path, rows: tuple[str, ...], corner: str) -> dict[int, float]:
    """Each mismatch sample's value of the rows at the corner, by sample number; the rows
    share one bench run, so a sample given twice must agree."""
    out: dict[int, float] = {}
    for rec in values(run):
        m = SAMPLE.match(rec["where"])
        if rec["row"] not in rows or not m or m.group(1) != corner:
            continue
        try:
            value = float(rec["value"])
        except ValueError:
            raise McError(f"{run}: {rec['row']} at {rec['where']}: {rec['value']!r} is not a number") from None
        k = int(m.group(2))
        if k in out and out[k] != value:
            raise McError(f"{run}: sample {k} has two values, {out[k]} and {value}")
        out[k] = value
    if not out:
        raise McError(f"{run}: no sample of {', '.join(rows)} at {corner}")
    return dict(sorted(out.items()))


def model_parts(path: Path) -> dict:
    """The model's draws at a corner after each one's trim (model.parts)."""
    if not path.is_file():
        raise McError(f"{path} is missing: run the model bench at the corner")
    p = model.check(json.loads(path.read_text()))
    return model.parts(p, model.draw(p), trim.read_ladder())


def above(sample_values, threshold: float) -> list[int]:
    return [k for k, v in sample_values.items() if v > threshold]


def beside(corner: str, label: str, tr: dict[int, float], draws, fmt: str) -> tuple[str, list[str]]:
    """One line of the table, and the samples above the model's TAIL percentile."""
    v = np.array(list(tr.values()))
    q = lambda x, p: fmt.format(float(np.percentile(x, p)))
    tail = float(np.percentile(draws, TAIL))
    over = above(tr, tail)
    expected = len(v) * (1 - TAIL / 100)
    chance = float(stats.binom.sf(len(over) - 1, len(v), 1 - TAIL / 100)) if over else 1.0
    line = (f"| {corner} | {label} | {len(v)} | {q(v, 50)} / {q(draws, 50)} | {q(v, 90)} / {q(draws, 90)} "
            f"| {fmt.format(v.max())} / {q(draws, model.PERCENTILE)} | {fmt.format(tail)} "
            f"| {len(over)} ({expected:.1f}) | {chance:.2g} |")
    return line, [f"{k} ({fmt.format(tr[k])})" for k in over]


def row_table(mc: Path) -> str:
    rows = mc_rows()
    lines = ["| Row | Figure | Limit | Samples | Result | Status |", "|---|---|---|---|---|---|"]
    start = values(mc / "start")
    got = [float(r["value"]) for r in start if r["row"] == "start_mismatch" and SAMPLE.match(r["where"])]
    groups = [("start_mismatch", got)]
    for name in TC_ROWS + RESIDUAL_ROWS:
        row = rows[name]
        got = []
        for corner in row["corners"]:
            got += list(samples(mc / f"tc_{corner}", (name,), corner).values())
        groups.append((name, got))
    for name, got in groups:
        row = rows[name]
        if not got:
            raise McError(f"no sample of {name}")
        limit = " and ".join(f"{'>=' if k == 'min' else '<='} {row[k]:g}" for k in ("min", "max") if k in row)
        ok = all(("min" not in row or v >= row["min"]) and ("max" not in row or v <= row["max"]) for v in got)
        where = ", ".join(row["corners"])
        result = (f"{min(got):g} in all {len(got)}" if min(got) == max(got)
                  else f"{min(got):.4g} to {max(got):.4g}")
        failed = sum(1 for v in got if ("min" in row and v < row["min"]) or ("max" in row and v > row["max"]))
        status = "pass" if ok else f"fail ({failed} of {len(got)})"
        lines.append(f"| {name} | {row['figure']} | {limit} {row.get('unit', '')} | {len(got)} ({where}) "
                     f"| {result} | {status} |")
    return "\n".join(lines)


def section(mc: Path) -> str:
    stamp = (mc / "stamp").read_text().split() if (mc / "stamp").is_file() else []
    if len(stamp) != 2:
        raise McError(f"{mc / 'stamp'} is missing or garbled: run `make mc`")
    commit, started = stamp[0], float(stamp[1])
    runs = [mc / name / "spec" / "values.csv" for name in ("start", "model")] + \
           [mc / f"tc_{c}" / "spec" / "values.csv" for c in CORNERS]
    missing = [str(r) for r in runs if not r.is_file()]
    if missing:
        raise McError(f"missing: {', '.join(missing)}")
    ended = max(r.stat().st_mtime for r in runs)
    if ended < started:
        raise McError("the runs are older than the stamp")
    day = time.strftime("%Y-%m-%d", time.gmtime(started))
    out = [f"From `make mc` on {day} at commit {commit} ({(ended - started) / 60:.0f} minutes): "
           "the mismatch rows of `signoff/mc.toml` (each tc sample is a mismatch sample of the "
           "extracted core, read at code 32 at 27 C, trimmed by the production pick and swept "
           "from -40 to 125 C) and the model bench at each corner (`signoff sim "
           "signoff/micvref.toml model --corner C --samples 0`); the values are the runs' "
           "spec/values.csv and the model's 10,000 draws from the bench's model_params.json.", "",
           row_table(mc), "",
           f"Each part's figure after its trim, the transistor samples against the model's draws "
           f"(tr / model); 'above' counts the samples over the model's {TAIL:g}th percentile, "
           "with the count expected in brackets and the chance of as many or more if the model "
           "were right:", "",
           f"| Corner | Figure | Samples | Median | 90th percentile | Largest / model {model.PERCENTILE:g}th "
           f"| Model {TAIL:g}th | Above (expected) | Chance |",
           "|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for corner in CORNERS:
        draws = model_parts(mc / "model" / "spec" / "model" / corner / "model_params.json")
        for label, rows, key, fmt in FIGURES:
            tr = samples(mc / f"tc_{corner}", rows, corner)
            line, over = beside(corner, label, tr, draws[key], fmt)
            out.append(line)
            if over:
                notes.append(f"{corner}, {label.split(',')[0]}: sample {', '.join(over)}")
    out += ["", "Samples above the model's 99th percentile: " + ("; ".join(notes) if notes else "none") + "."]
    return "\n".join(out)


def main(argv: list[str]) -> int:
    mc = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "mc"
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("mc: the markers are missing from README.md", file=sys.stderr)
        return 1
    try:
        body = section(mc)
    except (McError, OSError, KeyError, ValueError) as exc:
        print(f"mc: error: {exc}", file=sys.stderr)
        return 1
    before, rest = text.split(BEGIN, 1)
    after = rest.split(END, 1)[1]
    readme.write_text(f"{before}{BEGIN}\n{body}\n{END}{after}")
    print("mc: README section written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
