"""PD pulses while running, the post script of the pdpulse bench.

The overshoot counts from PD rising, the time from PD falling (as the wake-up times).

    python3 -m benches.pdpulse           # in $SIGNOFF_DIR after benches/pdpulse.sp
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from benches.figures import report
from benches.settle import SettleError, check_on_end, read_run, settle_time

PD_RISE_S = 10e-6
PULSES = {"0p1": 0.1e-6, "0p5": 0.5e-6, "2": 2e-6, "50": 50e-6}   # run name: PD high for
OFF_FRACTION = 0.5   # during the pulse I_P must fall below this fraction of its running value


def pulse(data: np.ndarray, width: float, name: str) -> tuple[float, float]:
    """(overshoot in V, seconds from PD falling to VREF in its band) of one run."""
    time, vref, ip = data[:, 0], data[:, 1], data[:, 3]
    before = np.nonzero(time < PD_RISE_S)[0]
    if len(before) == 0:
        raise SettleError(f"{name}: no point before the pulse")
    check_on_end(data[: before[-1] + 1], f"{name} (before the pulse)")
    check_on_end(data, name)
    t_fall = PD_RISE_S + width
    during = (time >= PD_RISE_S) & (time <= t_fall + 20e-9)
    if not np.any(during) or np.min(ip[during]) > OFF_FRACTION * ip[before[-1]]:
        raise SettleError(f"{name}: the core current did not fall during the pulse")
    after = time >= PD_RISE_S
    return float(np.max(vref[after] - vref[-1])), settle_time(time, vref, t_fall)


def figures(folder: Path | None = None) -> dict:
    folder = folder or Path(os.environ.get("SIGNOFF_DIR", "."))
    out = {}
    for name, width in PULSES.items():
        over, settle = pulse(read_run(folder / f"pdpulse_{name}"), width, name)
        out[f"over_{name}_mv"] = over * 1e3
        out[f"t_{name}_us"] = settle * 1e6
    out["over_max_mv"] = max(out[f"over_{n}_mv"] for n in PULSES)
    out["t_max_us"] = max(out[f"t_{n}_us"] for n in PULSES)
    return out


def main() -> int:
    return report(figures, (SettleError, ValueError, OSError), "PD pulse")


if __name__ == "__main__":
    sys.exit(main())
