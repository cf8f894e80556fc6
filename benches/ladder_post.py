"""The trim bench's post: the corner's own ladder against the committed nominal one.

    python3 -m benches.ladder_post       # in $SIGNOFF_DIR after benches/trim.sp (ladder.dat)
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from micvref import trim
from micvref.ladder import ratios_from


def deviation_mv(own: list[float], nominal: list[float], vref32: float) -> float:
    """Largest |VREF(k) predicted by the nominal ladder - the corner's own|, at the corner's VREF(32)."""
    return max(abs(a - b) for a, b in zip(own, nominal)) * vref32 * 1e3


def trim_cost_mv(own: list[float], nominal: list[float], points: int = 2001) -> float:
    """Worst extra error after trim from picking with the nominal ladder instead of the
    corner's own, over every reading that both ladders can correct."""
    worst = 0.0
    lo, hi = 1.0 / max(own[-1], nominal[-1]), 1.0 / min(own[0], nominal[0])
    for reading in np.linspace(lo, hi, points):
        try:
            k_nom = trim.pick_code(reading, nominal)
            k_own = trim.pick_code(reading, own)
        except trim.TrimError:
            continue
        err_nom = abs(reading * own[k_nom] - trim.TARGET_V)
        err_own = abs(reading * own[k_own] - trim.TARGET_V)
        worst = max(worst, err_nom - err_own)
    return worst * 1e3


def post(folder: Path) -> int:
    dat = folder / "ladder.dat"
    own = ratios_from(dat)
    vref32 = float(np.loadtxt(dat, skiprows=1, ndmin=2)[trim.DEFAULT_CODE, 1])
    nominal = trim.read_ladder()
    print(f"ladder_dev_mv = {deviation_mv(own, nominal, vref32):.4f}")
    print(f"ladder_cost_mv = {trim_cost_mv(own, nominal):.4f}")
    return 0


def main() -> int:
    try:
        return post(Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, ValueError, trim.TrimError) as exc:
        print(f"error: trim bench post: {exc}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
