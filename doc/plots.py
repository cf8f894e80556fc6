"""The README's plots, from a sign-off run: python3 -m doc.plots [RUN_DIR] (make plots).

Writes doc/vref_temp.png (trimmed VREF and IREF against temperature at each corner, from
the tc bench), doc/trim_ladder.png (VREF against code at each corner, from the trim bench)
and doc/wakeup_tt.png (the three wake-up transients at tt, from the wakeup bench).
"""

from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOCS = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def one(run: Path, pattern: str) -> Path:
    found = sorted(run.glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"plots: expected one {pattern} under {run}, found {len(found)}")
    return found[0]


def vref_temp(run: Path) -> None:
    fig, (a, b) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        d = np.loadtxt(one(run, f"spec/tc/{corner}/tc_result.dat"))
        a.plot(d[:, 0], d[:, 1] * 1e3, label=corner)
        b.plot(d[:, 0], d[:, 2] * 1e6, label=corner)
    a.set(xlabel="temperature (C)", ylabel="VREF (mV)", title="VREF at the picked code")
    b.set(xlabel="temperature (C)", ylabel="IREF (uA)", title="IREF into 0.7 V")
    for ax in (a, b):
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOCS / "vref_temp.png", dpi=80)


def trim_ladder(run: Path) -> None:
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        d = np.loadtxt(one(run, f"spec/trim/{corner}_*/ladder.dat"), skiprows=1)
        ax.plot(d[:, 0], d[:, 1] * 1e3, ".-", ms=3, label=corner)
    ax.axhline(955, color="grey", lw=0.8)
    ax.axhline(1045, color="grey", lw=0.8)
    ax.set(xlabel="code", ylabel="VREF (mV)", title="trim ladder at 27 C")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOCS / "trim_ladder.png", dpi=80)


def wakeup(run: Path) -> None:
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for name, label in [("wake_pd", "PD release"), ("wake_ramp1u", "1 us ramp"),
                        ("wake_ramp1m", "1 ms ramp")]:
        d = np.loadtxt(one(run, f"spec/wakeup/tt/{name}"), skiprows=1)
        ax.plot(d[:, 0] * 1e6, d[:, 1] * 1e3, label=label)
    ax.set(xlabel="time (us)", ylabel="VREF (mV)", title="wake-up at tt, 10 pF", xlim=(0, 1200))
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOCS / "wakeup_tt.png", dpi=80)


def main(argv: list[str]) -> int:
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "micvref"
    vref_temp(run)
    trim_ladder(run)
    wakeup(run)
    print("plots: doc/vref_temp.png, doc/trim_ladder.png, doc/wakeup_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
