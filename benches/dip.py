"""Supply-dip recovery: the dip bench's post script.

Timed from VDD regaining 1.62 V (as the wake-up times); the overshoot is negative if VREF
only rises into its band.

    python3 -m benches.dip               # in $SIGNOFF_DIR after benches/dip.sp
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from benches.figures import report
from benches.settle import VDD_MIN, SettleError, check_on_end, read_run, settle_time, vdd_crossing

DIP_START_S = 10e-6  # VDD starts to fall
DIP_LEVEL = 1.3      # VDD at the bottom of the dip
DIP_TOL = 0.01       # the bottom must be within this of DIP_LEVEL


def regain(time: np.ndarray, vdd: np.ndarray, level: float = VDD_MIN) -> float:
    """Instant VDD regains level after the dip (a corner at exactly 1.62 V regains it at
    the end of the return)."""
    below = np.nonzero(vdd < level - 1e-6)[0]
    if len(below) == 0:
        raise SettleError(f"VDD never falls below {level} V")
    k = below[-1]
    if k + 1 >= len(time):
        raise SettleError(f"VDD does not regain {level} V")
    return vdd_crossing(time[k:], vdd[k:], level)


def recovery(data: np.ndarray) -> dict:
    """t_dip_us, dip_overshoot_mv and dip_vfinal_mv of one run (columns as read_run)."""
    time, vref, vdd = data[:, 0], data[:, 1], data[:, 2]
    before = np.nonzero(time < DIP_START_S)[0]
    if len(before) == 0:
        raise SettleError("no point before the dip")
    check_on_end(data[: before[-1] + 1], "dip (before the dip)")
    check_on_end(data, "dip")
    bottom = float(np.min(vdd))
    if abs(bottom - DIP_LEVEL) > DIP_TOL:
        raise SettleError(f"VDD falls to {bottom:.4g} V, not to {DIP_LEVEL} V")
    t_event = regain(time, vdd)
    after = time >= t_event
    return {
        "t_dip_us": settle_time(time, vref, t_event) * 1e6,
        "dip_overshoot_mv": float(np.max(vref[after] - vref[-1])) * 1e3,
        "dip_vfinal_mv": vref[-1] * 1e3,
    }


def figures() -> dict:
    return recovery(read_run(Path(os.environ.get("SIGNOFF_DIR", ".")) / "dip"))


def main() -> int:
    return report(figures, (SettleError, ValueError, OSError), "supply dip")


if __name__ == "__main__":
    sys.exit(main())
