"""The metal inside R1(k), R2 and R3 of a core netlist: python3 layout/metal.py [NETLIST]

As a post script (no argument) it reads $SIGNOFF_DIR/cells.spice. Every poly unit at
UNIT_OHM, MOS and pnps open; the metal is what the network has above the unit counts of
blocks/core_gen.py, in % of one unit. R1(k) is the transfer resistance from EB to tap k's
sense node (the level-0 switch's pin) with the eight emitters at 0 V; a tap whose metal is
shared with the path to EB reads less. r1_step_metal_pct: largest change of a tap step's
dR1/R1, which moves that VREF step by the same fraction. A netlist with no tap nets (the
schematic) reads 0.
"""

from __future__ import annotations

import importlib.util
import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

ROOT = Path(__file__).resolve().parent.parent
UNIT_OHM = 3210.0
_spec = importlib.util.spec_from_file_location("core_gen", ROOT / "blocks" / "core_gen.py")
core_gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(core_gen)


_spec = importlib.util.spec_from_file_location("pex", ROOT / "layout" / "pex.py")
pex = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pex)
value, net_of = pex.value, pex.net_of


def tap_name(code: int) -> str:
    return "EB" if code == 0 else f"tap{code:02d}"


class Network:
    """The resistive network of the subcircuit `core` in a netlist file."""

    def __init__(self, path: Path, unit: float = UNIT_OHM):
        self.edges = defaultdict(float)      # (a, b) -> conductance
        self.emitters, self.sense = [], {}
        inside = False
        for line in Path(path).read_text().splitlines():
            w = line.split()
            if not w:
                continue
            head = w[0].lower()
            if head == ".subckt":
                inside = w[1] == "core"
                continue
            if head.startswith(".ends"):
                inside = False
                continue
            if not inside or head.startswith("*"):
                continue
            if head[0] == "r" and len(w) >= 4:
                self.add(w[1], w[2], 1 / value(w[3]))
            elif head[0] == "x":
                names = [x for x in w if "=" not in x]
                model, pins = names[-1], names[1:-1]
                if model.endswith("res_high_po"):
                    self.add(pins[0], pins[1], 1 / unit)
                elif "pnp" in model and net_of(pins[2]).upper() == "E8":
                    self.emitters.append(pins[2])
                elif "nfet" in model:
                    d, s = pins[0], pins[2]
                    for a, b in ((d, s), (s, d)):
                        n = net_of(a)
                        if net_of(b).startswith("tl0_") and (n == "EB" or n.startswith("tap")):
                            self.sense[0 if n == "EB" else int(n[3:])] = a

    def add(self, a, b, g):
        if a != b:
            self.edges[tuple(sorted((a, b)))] += g

    def solve(self, inject: str, grounds: list[str], probes: list[str]) -> list[float]:
        """Node voltages at probes for 1 A into inject with grounds at 0 V."""
        nodes = sorted({x for e in self.edges for x in e})
        idx = {n: i for i, n in enumerate(nodes)}
        n = len(nodes)
        a = np.array([idx[p] for p, _ in self.edges])
        b = np.array([idx[q] for _, q in self.edges])
        g = np.array(list(self.edges.values()))
        # only the piece that holds the injection
        _, comp = connected_components(coo_matrix((g, (a, b)), shape=(n, n)), directed=False)
        here = comp == comp[idx[inject]]
        gnd = np.zeros(n, bool)
        gnd[[idx[x] for x in grounds]] = True
        if not (gnd & here).any():
            raise ValueError(f"no ground reached from {inject}")
        free = np.nonzero(here & ~gnd)[0]
        pos = -np.ones(n, int)
        pos[free] = np.arange(len(free))
        rows, cols, vals = [], [], []
        diag = np.zeros(len(free))
        for p, q, x in zip(a, b, g):
            for u, v in ((p, q), (q, p)):
                if pos[u] >= 0:
                    diag[pos[u]] += x
                    if pos[v] >= 0:
                        rows.append(pos[u])
                        cols.append(pos[v])
                        vals.append(-x)
        rows += list(range(len(free)))
        cols += list(range(len(free)))
        vals += list(diag)
        m = coo_matrix((vals, (rows, cols)), shape=(len(free),) * 2).tocsc()
        rhs = np.zeros(len(free))
        rhs[pos[idx[inject]]] = 1.0
        v = spsolve(m, rhs)
        out = []
        for p in probes:
            i = idx[p]
            out.append(0.0 if gnd[i] else float(v[pos[i]]))
        return out

    def resistances(self) -> dict:
        """R1(k) for k = 0..63, R2 and R3, in ohms."""
        missing = [k for k in range(64) if k not in self.sense]
        if missing or len(self.emitters) != 8:
            raise ValueError(f"not a core netlist with its taps (missing {missing[:5]}, "
                             f"{len(self.emitters)} array emitters)")
        eb = "EB"
        r1 = self.solve(eb, self.emitters, [self.sense[k] for k in range(64)])
        (r2,) = self.solve("NT", ["VSS"], ["NT"])
        (r3,) = self.solve("VREF", ["VSS"], ["VREF"])
        return {"r1": r1, "r2": r2, "r3": r3}


def ideal() -> dict:
    """The unit counts: R1(k) by code, R2, R3."""
    taps = [float(x) for x in core_gen.taps()][::-1]
    return {"r1": taps, "r2": float(core_gen.value(core_gen.R2)), "r3": float(core_gen.value(core_gen.R3))}


def figures(res: dict, unit: float = UNIT_OHM) -> dict:
    u = ideal()
    m1 = [(r / unit - i) * 100 for r, i in zip(res["r1"], u["r1"])]
    rel = lambda r: [(r[k] - r[k + 1]) / r[k] for k in range(63)]
    got, want = rel([r / unit for r in res["r1"]]), rel(u["r1"])
    step = [abs(g / w - 1) * 100 for g, w in zip(got, want)]
    k_step = int(np.argmax(step))
    return {
        "r1_metal_pct": max(m1),
        "r1_metal_min_pct": min(m1),
        "r1_metal_code": int(np.argmax(m1)),
        "r2_metal_pct": (res["r2"] / unit - u["r2"]) * 100,
        "r3_metal_pct": (res["r3"] / unit - u["r3"]) * 100,
        "r1_step_metal_pct": step[k_step],
        "r1_step_metal_code": k_step,
        "ratio_metal_pct": ((res["r3"] / res["r2"]) / (u["r3"] / u["r2"]) - 1) * 100,
    }


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    net = Network(path)
    if not net.sense:                   # the schematic: no metal
        fig = {k: 0.0 for k in ("r1_metal_pct", "r2_metal_pct", "r3_metal_pct", "r1_step_metal_pct",
                                "ratio_metal_pct")}
    else:
        fig = figures(net.resistances())
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
