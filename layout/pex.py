"""The core's netlist for simulation: python3 layout/pex.py [IN] [OUT]
(defaults build/extracted/core.spice, Magic's RC netlist from layout/extract.tcl, and
build/extracted/core_rc.spice, which this script writes).

Magic's NET.tN sub-nodes are written NET__tN. A node with only pins that carry no DC current
(gates, bulks, dummy units) is not kept: it lands on its net's nearest kept node. A pnp
collector on no resistor is the substrate and lands on VSS's port.
"""

from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix, issparse
from scipy.sparse.csgraph import connected_components, dijkstra
from scipy.sparse.linalg import splu

ROOT = Path(__file__).resolve().parent.parent
KEEP = 1e-15            # couplings between two nets under this (in all) go to VSS
GROUND = "VSS"
TOL = 1e-3              # largest relative change of any pin-to-pin resistance of a net
# device terminals that carry no DC current: (model suffix, pin index)
CURRENT_FREE = {"res_high_po": (2,), "nfet": (1, 3), "pfet": (1, 3), "pnp": ()}


def value(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3, "k": 1e3}
    t = text.lower()
    if t.endswith("meg"):
        return float(t[:-3]) * 1e6
    if t[-1] in scale:
        return float(t[:-1]) * scale[t[-1]]
    return float(t)


def net_of(node: str) -> str:
    return node.split("__")[0]


def from_magic(lines: list[str], name: str = "core") -> list[str]:
    """Magic's ext2spice text: continuation lines joined, the subcircuit named, NET.piece
    written NET__piece."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1].rstrip("\n") + " " + line[1:].strip() + "\n"
        else:
            joined.append(line)
    out = []
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = name
        elif words and words[0][0] in "XxRrCc":
            words = [words[0]] + [w if "=" in w else re.sub(r"^([^.=]+)\.([tn]\d+)$", r"\1__\2", w)
                                  for w in words[1:]]
        else:
            out.append(line)
            continue
        out.append(" ".join(words) + "\n")
    return out


# ---- reading --------------------------------------------------------------------------

class Netlist:
    def __init__(self, lines: list[str]):
        self.head, self.devices, self.res, self.caps, self.tail = [], [], [], [], []
        self.ports: list[str] = []
        ended = False
        for line in lines:
            words = line.split()
            if ended or not words:
                (self.tail if ended else self.head).append(line)
                continue
            first = words[0]
            if first.lower() == ".subckt":
                self.ports = words[2:]
                self.head.append(line)
            elif first.lower().startswith(".ends"):
                ended = True
                self.tail.append(line)
            elif first[0] in "Rr" and len(words) >= 4:
                self.res.append((words[1], words[2], value(words[3])))
            elif first[0] in "Cc" and len(words) >= 4:
                self.caps.append((words[1], words[2], value(words[3])))
            elif first[0] in "Xx":
                names = [i for i, w in enumerate(words) if "=" not in w]
                self.devices.append((words, names[1:-1]))     # word list, indices of its pins
            else:
                (self.tail if ended else self.head).append(line)
        if not ended:
            raise SystemExit("pex: no .ends in the extracted netlist")

    def pins(self):
        """(node, model, pin index) of every device terminal."""
        for words, idx in self.devices:
            model = [w for w in words if "=" not in w][-1]
            for k, i in enumerate(idx):
                yield words[i], model, k


def current_free(model: str, k: int, nodes: list[str]) -> bool:
    if model.endswith("res_high_po") and net_of(nodes[0]) == net_of(nodes[1]):
        return True                     # a dummy unit: both ends on one net
    for key, pins in CURRENT_FREE.items():
        if key in model:
            return k in pins
    return False


# ---- one net's resistive network ---------------------------------------------------------

def laplacian(n, ij, g):
    L = np.zeros((n, n))
    np.add.at(L, (ij[:, 0], ij[:, 0]), g)
    np.add.at(L, (ij[:, 1], ij[:, 1]), g)
    np.add.at(L, (ij[:, 0], ij[:, 1]), -g)
    np.add.at(L, (ij[:, 1], ij[:, 0]), -g)
    return L


def effective(S):
    """Pairwise effective resistances of a (connected) Laplacian."""
    n = len(S)
    a = max(float(np.mean(np.diag(S))), 1e-30) / n
    P = np.linalg.inv(S + a)            # a generalised inverse: the ones part cancels below
    d = np.diag(P)
    return d[:, None] + d[None, :] - 2 * P


def schur(L, keep):
    """The Laplacian L (dense, or scipy sparse) with every node but keep eliminated."""
    n = L.shape[0]
    drop = np.setdiff1d(np.arange(n), keep)
    if issparse(L):
        L = L.tocsc()
        Lkk = L[keep][:, keep].toarray()
        if len(drop) == 0:
            return Lkk
        Lke = L[keep][:, drop].toarray()
        X = splu(L[drop][:, drop].tocsc()).solve(np.ascontiguousarray(Lke.T))
        S = Lkk - Lke @ X
        return (S + S.T) / 2
    if len(drop) == 0:
        return L[np.ix_(keep, keep)]
    Lke = L[np.ix_(keep, drop)]
    S = L[np.ix_(keep, keep)] - Lke @ np.linalg.solve(L[np.ix_(drop, drop)], Lke.T)
    return (S + S.T) / 2


def sparse_laplacian(n, ij, g):
    rows = np.concatenate([ij[:, 0], ij[:, 1], ij[:, 0], ij[:, 1]])
    cols = np.concatenate([ij[:, 0], ij[:, 1], ij[:, 1], ij[:, 0]])
    vals = np.concatenate([g, g, -g, -g])
    return coo_matrix((vals, (rows, cols)), shape=(n, n)).tocsc()


def sparsify(S, tol):
    """Drop the weakest conductances of a dense Laplacian while every effective resistance
    stays within tol; returns (i, j, g) of the kept ones and the largest relative error."""
    k = len(S)
    iu = np.triu_indices(k, 1)
    g = -S[iu]
    live = g > 1e-12 * max(g.max(initial=0), 1e-30)
    if k < 3:
        return [(i, j, x) for i, j, x, ok in zip(*iu, g, live) if ok], 0.0
    R0 = effective(S)[iu]
    lev = np.where(live, g * R0, -1)
    order = np.argsort(lev)
    order = order[lev[order] >= 0]

    def err(n):
        mask = live.copy()
        mask[order[:n]] = False
        if not mask.any():
            return np.inf, mask
        ij = np.stack([iu[0][mask], iu[1][mask]], 1)
        L = laplacian(k, ij, g[mask])
        if connected_components(coo_matrix((g[mask], (ij[:, 0], ij[:, 1])), shape=(k, k)),
                                directed=False)[0] > 1:
            return np.inf, mask
        R1 = effective(L)[iu]
        return float(np.max(np.abs(R1 / R0 - 1))), mask

    lo, hi = 0, len(order)              # err(lo) <= tol; find the largest such n
    e_lo, m_lo = err(0)
    while lo < hi:
        mid = (lo + hi + 1) // 2
        e, m = err(mid)
        if e <= tol:
            lo, e_lo, m_lo = mid, e, m
        else:
            hi = mid - 1
    return [(iu[0][t], iu[1][t], g[t]) for t in np.nonzero(m_lo)[0]], e_lo


def eliminate(edges, kept):
    """Exact elimination of the nodes not kept, lowest degree first, of each node whose
    elimination does not add resistors (dangling, series, star-delta, and hubs whose
    neighbours are joined already). Returns the remaining {(a, b): conductance}."""
    adj = defaultdict(dict)
    for (a, b), x in edges.items():
        adj[a][b] = adj[a].get(b, 0.0) + x
        adj[b][a] = adj[b].get(a, 0.0) + x
    todo = [n for n in adj if n not in kept]
    while True:
        done = False
        for k in sorted((n for n in todo if n in adj), key=lambda n: len(adj[n])):
            nb = adj[k]
            items = list(nb.items())
            new = sum(1 for i, (a, _) in enumerate(items) for b, _ in items[i + 1:] if b not in adj[a])
            if new > len(items):
                continue
            total = sum(nb.values())
            for i, (a, ga) in enumerate(items):
                del adj[a][k]
                for b, gb in items[i + 1:]:
                    x = ga * gb / total
                    adj[a][b] = adj[a].get(b, 0.0) + x
                    adj[b][a] = adj[b].get(a, 0.0) + x
            del adj[k]
            done = True
        if not done:
            break
    return {(a, b): x for a in adj for b, x in adj[a].items() if a < b}


def prune_net(nodes, edges, kept, tol=TOL):
    """nodes: names; edges: {(a, b): conductance}; kept: the nodes to keep.
    Returns (rep: node -> the kept node its capacitance lands on, [(a, b, conductance)],
    the largest relative change of a pin-to-pin resistance)."""
    idx = {n: i for i, n in enumerate(nodes)}
    n = len(nodes)
    ij = np.array([(idx[a], idx[b]) for a, b in edges], dtype=int).reshape(-1, 2)
    g = np.array(list(edges.values()), dtype=float)
    graph = coo_matrix((1 / g, (ij[:, 0], ij[:, 1])), shape=(n, n)) if len(g) else coo_matrix((n, n))
    ncomp, comp = connected_components(graph, directed=False)
    rep, out, worst = {}, [], 0.0
    for c in range(ncomp):
        members = np.nonzero(comp == c)[0]
        keep = [i for i in members if nodes[i] in kept]
        if not keep:                    # a piece with no pin: keep one node of it
            keep = [members[0]]
        if len(members) == 1:
            rep[nodes[members[0]]] = nodes[members[0]]
            continue
        sub = {i: t for t, i in enumerate(members)}
        m = np.nonzero(comp[ij[:, 0]] == c)[0]
        sij = np.array([(sub[a], sub[b]) for a, b in ij[m]], dtype=int)
        big = len(members) > 3000      # Magic's own netlist, before any merging
        L = (sparse_laplacian if big else laplacian)(len(members), sij, g[m])
        kloc = np.array([sub[i] for i in keep])
        # every node's capacitance lands on its nearest kept node (least resistance)
        sg = coo_matrix((1 / g[m], (sij[:, 0], sij[:, 1])), shape=(len(members),) * 2)
        _, _, src = dijkstra(sg, directed=False, indices=kloc, min_only=True,
                             return_predecessors=True)
        for t, i in enumerate(members):
            rep[nodes[i]] = nodes[members[src[t]]]
        if len(keep) == 1:
            continue
        S = schur(L, kloc)
        # (a) every other node eliminated, the weak fill dropped
        dense, e = sparsify(S, tol)
        cand_a = [(nodes[keep[a]], nodes[keep[b]], x) for a, b, x in dense]
        # (b) only the eliminations that add no resistor: hubs stay as nodes
        names = {nodes[i] for i in keep}
        piece = {(nodes[members[a]], nodes[members[b]]): x for (a, b), x in zip(sij, g[m])}
        merged = defaultdict(float)
        for (a, b), x in piece.items():
            merged[tuple(sorted((a, b)))] += x
        cand_b = [(a, b, x) for (a, b), x in eliminate(merged, names).items()]
        pick = cand_b if len(cand_b) < len(cand_a) else cand_a
        # the check: every pin-to-pin resistance of the piece against Magic's
        sub_nodes = sorted({x for a, b, _ in pick for x in (a, b)} | names)
        at = {x: t for t, x in enumerate(sub_nodes)}
        pij = np.array([(at[a], at[b]) for a, b, _ in pick], dtype=int).reshape(-1, 2)
        Lp = (sparse_laplacian if len(sub_nodes) > 3000 else laplacian)(
            len(sub_nodes), pij, np.array([x for *_, x in pick]))
        Sp = schur(Lp, np.array([at[nodes[i]] for i in keep]))
        R0, R1 = effective(S), effective(Sp)
        nz = R0 > 0
        err = float(np.max(np.abs(R1[nz] / R0[nz] - 1))) if nz.any() else 0.0
        if err > tol * 1.0001:
            raise SystemExit(f"pex: net {net_of(nodes[0])} off by {err:.2%} (limit {tol:.2%})")
        worst = max(worst, err)
        out += pick
    return rep, out, worst


# ---- the whole netlist -------------------------------------------------------------------

def reduce(lines: list[str], ground: str = GROUND, tol: float = TOL) -> tuple[list[str], dict]:
    nl = Netlist(lines)
    ports = set(nl.ports)
    pin_nodes, free_only = set(), defaultdict(lambda: True)
    for words, idx in nl.devices:
        names = [words[i] for i in idx]
        model = [w for w in words if "=" not in w][-1]
        for k, node in enumerate(names):
            pin_nodes.add(node)
            free_only[node] &= current_free(model, k, names)
    kept = (pin_nodes - {n for n in pin_nodes if free_only[n]}) | ports
    # a collector node on no resistor is the substrate, which Magic's resistance network
    # does not hold: it lands on the ground port
    wired = {x for a, b, _ in nl.res for x in (a, b)}
    substrate = {words[idx[0]] for words, idx in nl.devices
                 if "pnp" in [w for w in words if "=" not in w][-1] and words[idx[0]] not in wired}
    if substrate and ground not in ports:
        raise SystemExit(f"pex: pnp collectors on no wire ({', '.join(sorted(substrate))}) and no {ground} port")
    # the piece that bears its net's own name stays, so that a bench can probe the net
    kept |= {a for a, _, _ in nl.res if a == net_of(a)} | {b for _, b, _ in nl.res if b == net_of(b)}

    by_net = defaultdict(lambda: defaultdict(float))
    for a, b, r in nl.res:
        if net_of(a) != net_of(b):
            raise SystemExit(f"pex: a resistor joins two nets ({a}, {b})")
        if a != b:
            by_net[net_of(a)][tuple(sorted((a, b)))] += 1 / r
    rep, res_out, worst = {}, [], 0.0
    for net, edges in sorted(by_net.items()):
        nodes = sorted({x for e in edges for x in e})
        r, out, e = prune_net(nodes, edges, kept, tol)
        rep.update(r)
        res_out += out
        worst = max(worst, e)
    rep.update({node: ground for node in substrate})
    land = lambda node: rep.get(node, node)

    # capacitors: the ground net's end at its port; per pair of nets, small couplings to
    # ground at both nets; the kept couplings of two nets as one capacitor between each
    # net's main node (its port, else the kept node with the most capacitance): couplings
    # spread over the sub-nodes made the matrix factor 8 times slower than the C netlist's
    gnode = ground if ground in ports else next(iter(ports))
    at = lambda node: gnode if net_of(node) == ground else land(node)
    pair_total, weight = defaultdict(float), defaultdict(float)
    for a, b, c in nl.caps:
        pair_total[frozenset((net_of(a), net_of(b)))] += c
        weight[at(a)] += c
        weight[at(b)] += c
    main = {}
    for node, c in sorted(weight.items(), key=lambda t: (-t[1], t[0])):
        main.setdefault(net_of(node), node)
    for p in ports:
        main[net_of(p)] = p
    merged = defaultdict(float)
    moved = kept_c = 0
    for a, b, c in nl.caps:
        na, nb = net_of(a), net_of(b)
        if na == nb:
            continue                    # inside one net: no charge moves
        if ground in (na, nb):
            merged[tuple(sorted((at(a), at(b))))] += c
            kept_c += 1
        elif pair_total[frozenset((na, nb))] < KEEP:
            merged[tuple(sorted((at(a), gnode)))] += c
            merged[tuple(sorted((at(b), gnode)))] += c
            moved += 1
        else:
            merged[tuple(sorted((main[na], main[nb])))] += c
            kept_c += 1

    out = list(nl.head)
    for words, idx in nl.devices:
        w = list(words)
        for i in idx:
            w[i] = land(w[i])
        out.append(" ".join(w) + "\n")
    for i, (a, b, g) in enumerate(res_out):
        out.append(f"R{i} {a} {b} {1 / g:.6g}\n")
    ncap = 0
    for (a, b), c in sorted(merged.items()):
        if a != b:
            out.append(f"C{ncap} {a} {b} {c:.6g}\n")
            ncap += 1
    out += nl.tail
    counts = {"resistors_in": len(nl.res), "resistors": len(res_out), "capacitors_in": len(nl.caps),
              "capacitors": ncap, "moved": moved, "kept": kept_c, "worst": worst,
              "nodes": len({land(n) for n in rep} | ports)}
    return out, counts


def main(argv: list[str]) -> int:
    src = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "extracted" / "core.spice"
    dst = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "extracted" / "core_rc.spice"
    lines = from_magic(src.read_text().splitlines(keepends=True))
    out, n = reduce(lines)
    head = (f"* generated by layout/pex.py from {src.name}: {n['resistors_in']} resistors -> "
            f"{n['resistors']} (pin-to-pin resistance within {n['worst']:.2%}), "
            f"{n['capacitors_in']} capacitors -> {n['capacitors']} "
            f"(couplings under 1 fF moved to {GROUND}: {n['moved']})\n")
    dst.write_text(head + "".join(out))
    print(f"pex: {dst}: {n['resistors_in']} resistors -> {n['resistors']} on {n['nodes']} nodes "
          f"(within {n['worst']:.3%}), {n['capacitors_in']} capacitors -> {n['capacitors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
