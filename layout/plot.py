"""Picture of the drawn core: python3 layout/plot.py [GDS] [PNG]
(defaults build/gds/core.gds and doc/core-layout.png, which this script generates)."""

from __future__ import annotations

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawing order, bottom first
LAYERS = [
    ((64, 20), "nwell", "#d8c8a0"),
    ((86, 20), "rpm (resistor)", "#f2d0d0"),
    ((65, 20), "diff", "#7fbf7f"),
    ((65, 44), "tap", "#4f9f4f"),
    ((66, 20), "poly", "#d04040"),
    ((68, 20), "met1", "#4060d0"),
    ((69, 20), "met2", "#c060c0"),
    ((70, 20), "met3", "#30a0a0"),
]


def main(gds: Path, png: Path):
    lib = gdstk.read_gds(str(gds))
    top = [c for c in lib.top_level() if c.name == "core"][0]
    flat = top.copy("flat").flatten()
    by = {}
    for p in flat.polygons:
        by.setdefault((p.layer, p.datatype), []).append(p.points)
    (x0, y0), (x1, y1) = flat.bounding_box()
    fig, ax = plt.subplots(figsize=(6.0, 6.0 * (y1 - y0) / (x1 - x0)), dpi=110)
    for key, name, colour in LAYERS:
        polys = by.get(key, [])
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                             alpha=0.55, label=name))
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"micvref core, {x1 - x0:.0f} x {y1 - y0:.0f} um (layout/core.py)", fontsize=9)
    ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, bbox_inches="tight")


if __name__ == "__main__":
    args = sys.argv[1:]
    main(Path(args[0]) if args else ROOT / "build" / "gds" / "core.gds",
         Path(args[1]) if len(args) > 1 else ROOT / "doc" / "core-layout.png")
