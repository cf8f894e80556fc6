"""Layout of the core: python3 layout/core.py [OUT.gds]  (default build/gds/core.gds).

A pin rises on met1 into the channel above its row; a net is one straight met2 strap on its
own track there, and a met3 column where it spans channels or is a port. The pnp is the
kit's fixed cell, read from the kit's GDS at build time.
"""

from __future__ import annotations

import os
import re
import sys
import warnings
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "blocks" / "core.spice"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, LVTN, NPC, RPM, POLYRES = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13)
MET3_LABEL, MET3_PIN, BOUNDARY = (70, 5), (70, 16), (235, 4)

G = 0.005
STUB = 0.32     # met1 stub and met2 strap width: holds via1 with its enclosures
TRACK = 0.62    # met2 track pitch
COL = 0.9       # met3 column pitch
COL_W = 0.4
RES_PITCH = 2.48
RES_H = 18.5 + 2 * 2.08  # body and two heads
ROW_W = 190.0   # rows are filled up to this width


def snap(v: float) -> float:
    return round(v / G) * G


class Shapes:
    def __init__(self):
        self.polys: list[gdstk.Polygon] = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.polys.append(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def contacts(self, layer, size, space, x0, y0, x1, y1):
        """A row or grid of square cuts centred in the box."""
        nx = max(1, int((x1 - x0 + space) // (size + space)))
        ny = max(1, int((y1 - y0 + space) // (size + space)))
        sx = (x1 - x0 - nx * size - (nx - 1) * space) / 2
        sy = (y1 - y0 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                cx = snap(x0 + sx + i * (size + space))
                cy = snap(y0 + sy + j * (size + space))
                self.rect(layer, cx, cy, cx + size, cy + size)


# ---- netlist ------------------------------------------------------------------------

def read_netlist(path=NETLIST):
    devices, ports = [], []
    for line in path.read_text().splitlines():
        if line.startswith(".subckt"):
            ports = line.split()[2:]
        if not line.startswith("x"):
            continue
        words = line.split()
        params = dict(w.split("=") for w in words if "=" in w)
        names = [w for w in words if "=" not in w]
        devices.append({"name": names[0], "nets": names[1:-1], "model": names[-1],
                        "w": float(params.get("w", 0)), "l": float(params.get("l", 0))})
    return devices, ports


# ---- devices: each returns (width, height, pins); pins are (net, x, y) in local um -----

def mos(s: Shapes, x, y, dev):
    """Gate horizontal (width along x): source strip below, drain strip above, gate pad at
    the left; the source's riser rises at the right."""
    d, g, src, _ = dev["nets"]
    w, l = dev["w"], dev["l"]
    pch = "pfet" in dev["model"]
    lvt = "lvt" in dev["model"]
    ext = 0.29                      # licon 0.17 with 0.06 to gate and to the diffusion edge
    h = ext + l + ext
    s.rect(DIFF, x, y, x + w, y + h)
    imp = PSDM if pch else NSDM
    s.rect(imp, x - 0.125, y - 0.125, x + w + 0.125, y + h + 0.125)
    if lvt:
        s.rect(LVTN, x - 0.18, y + ext - 0.18, x + w + 0.18, y + ext + l + 0.18)
    # gate, its left pad and the right end cap
    gy0, gy1 = y + ext, y + ext + l
    s.rect(POLY, x - 0.58, gy0, x + w + 0.13, gy1)
    pc = (gy0 + gy1) / 2
    py0, py1 = min(gy0, pc - 0.165), max(gy1, pc + 0.165)
    s.rect(POLY, x - 0.58, py0, x - 0.25, py1)
    s.rect(LICON, x - 0.5, pc - 0.085, x - 0.33, pc + 0.085)
    s.rect(NPC, x - 0.6, pc - 0.185, x - 0.23, pc + 0.185)
    s.rect(LI, x - 0.58, pc - 0.085, x - 0.25, pc + 0.085)
    s.rect(MCON, x - 0.5, pc - 0.085, x - 0.33, pc + 0.085)
    s.rect(MET1, x - 0.56, pc - 0.145, x - 0.27, pc + 0.145)
    # source and drain strips
    for yc in (y + 0.06, y + ext + l + 0.06):
        inset = min(0.1, (w - 0.17) / 2)     # li and met1 enclose the end cuts by 0.08, 0.06
        s.contacts(LICON, 0.17, 0.17, x + inset, yc, x + w - inset, yc + 0.17)
        s.rect(LI, x, yc, x + w, yc + 0.17)
        s.contacts(MCON, 0.17, 0.19, x + inset, yc, x + w - inset, yc + 0.17)
    s.rect(MET1, x, y + 0.03, x + w + 0.52, y + 0.26)                   # source, to its riser
    s.rect(MET1, x, y + ext + l + 0.03, x + w, y + ext + l + 0.26)      # drain
    pins = [(g, x - 0.415, pc), (d, x + w / 2, y + ext + l + 0.145), (src, x + w + 0.36, y + 0.145)]
    return pins, (x - 0.6, y - 0.2, x + w + 0.6, y + h + 0.2)


def res_unit(s: Shapes, x, y, top, bot):
    """One res_high_po unit, w 2.0, body 18.5 (Magic extracts the marked body's length as l),
    body along y.
    x is the unit's centre. The bottom head rises on met1 along the unit's left edge."""
    h = RES_H
    s.rect(POLY, x - 1.0, y, x + 1.0, y + h)
    s.rect(POLYRES, x - 1.0, y + 2.08, x + 1.0, y + h - 2.08)
    s.rect(NPC, x - 1.095, y - 0.095, x + 1.095, y + h + 0.095)
    for yh in (y + 0.08, y + h - 2.08):
        for cx in (-0.71, 0.0, 0.71):
            s.rect(LICON, x + cx - 0.095, yh, x + cx + 0.095, yh + 2.0)
    s.rect(LI, x - 1.0, y, x + 1.0, y + 2.16)
    s.rect(LI, x - 1.0, y + h - 2.16, x + 1.0, y + h)
    s.contacts(MCON, 0.17, 0.19, x - 0.95, y + 0.1, x + 0.95, y + 2.06)
    s.contacts(MCON, 0.17, 0.19, x - 0.4, y + h - 2.06, x + 0.95, y + h - 0.1)
    s.rect(MET1, x - 0.97, y + 0.03, x + 0.97, y + 2.13)
    s.rect(MET1, x - 0.45, y + h - 2.13, x + 0.97, y + h - 0.03)
    pins = [(top, x + 0.5, y + h - 1.1), (bot, x - 0.81, y + 1.0)]
    return pins


def pnp_block(s: Shapes, cell_ref, refs, x, y, ea, e8, vss):
    """The 3x3 array of the kit's pnp cell, Q1 in the centre; bases and collectors on li to
    VSS; the eight outer emitters joined on met2, Q1's emitter up on met3."""
    p = 7.3
    emit = {}
    for i in range(3):
        for j in range(3):
            ox, oy = x + i * p, y + j * p
            refs.append(gdstk.Reference(cell_ref, (snap(ox), snap(oy))))
            emit[(i, j)] = (ox + 3.35, oy + 3.35)
            s.rect(LI, ox + 0.4, oy + 3.0, ox + 1.1, oy + 3.5)             # base ring to collector ring
            if i < 2:
                s.rect(LI, ox + 6.3, oy + 2.0, ox + p + 0.4, oy + 2.5)     # collector rings joined
            if j < 2:
                s.rect(LI, ox + 2.0, oy + 6.3, ox + 2.5, oy + p + 0.4)
    for (i, j), (ex, ey) in emit.items():
        if (i, j) != (1, 1):
            s.contacts(VIA1, 0.15, 0.17, ex - 0.3, ey - 0.3, ex + 0.3, ey + 0.3)
    # met2 ring through the outer emitters
    (x0, y0), (x2, y2) = emit[(0, 0)], emit[(2, 2)]
    for yy in (y0, y2):
        s.rect(MET2, x0 - 0.5, yy - 0.5, x2 + 0.5, yy + 0.5)
    for xx in (x0, x2):
        s.rect(MET2, xx - 0.5, y0 - 0.5, xx + 0.5, y2 + 0.5)
    # Q1's emitter: via1, via2, met3 up past the top row
    cx, cy = emit[(1, 1)]
    top = y + 3 * p - 0.6
    s.contacts(VIA1, 0.15, 0.17, cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
    s.rect(MET2, cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
    s.contacts(VIA2, 0.2, 0.2, cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
    s.rect(MET3, cx - 0.5, cy - 0.5, cx + 0.5, top + 0.8)
    # back down to met1 above the top row, where EA's stub starts
    s.contacts(VIA2, 0.2, 0.2, cx - 0.3, top + 0.1, cx + 0.3, top + 0.7)
    s.rect(MET2, cx - 0.5, top - 0.0, cx + 0.5, top + 0.8)
    s.contacts(VIA1, 0.15, 0.17, cx - 0.3, top + 0.1, cx + 0.3, top + 0.7)
    s.rect(MET1, cx - 0.5, top - 0.0, cx + 0.5, top + 0.8)
    # VSS: the top-right cell's collector ring on met1
    vx, vy = x + 2 * p + 3.35, y + 2 * p + 6.32
    s.rect(LI, vx - 1.0, vy - 0.25, vx + 1.0, vy + 0.25)
    s.contacts(MCON, 0.17, 0.19, vx - 0.9, vy - 0.2, vx + 0.9, vy + 0.2)
    s.rect(MET1, vx - 1.0, vy - 0.25, vx + 1.0, vy + 0.25)
    # E8: a met1 stub up from the top-left emitter
    tx, ty = emit[(0, 2)]
    pins = [(ea, cx, top + 0.4), (e8, tx, ty), (vss, vx, vy)]
    return pins, (x, y, x + 3 * p - 0.6, top + 0.8)


def tap_strip(s: Shapes, x0, x1, y, implant=PSDM):
    """A tie along the row's bottom, on met1: psdm for the substrate, nsdm in an nwell."""
    s.rect(TAP, x0, y, x1, y + 0.41)
    s.rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    s.contacts(LICON, 0.17, 0.17, x0 + 0.12, y + 0.12, x1 - 0.12, y + 0.29)
    s.rect(LI, x0, y + 0.04, x1, y + 0.37)
    s.contacts(MCON, 0.17, 0.19, x0 + 0.12, y + 0.12, x1 - 0.12, y + 0.29)
    s.rect(MET1, x0, y + 0.05, x1, y + 0.36)


# ---- placement --------------------------------------------------------------------------

def interleave(groups: dict[str, list], slots: int) -> list:
    """Largest-remainder interleaving: each group spread evenly over the slots."""
    total = sum(len(v) for v in groups.values())
    taken = {k: 0 for k in groups}
    order = []
    for i in range(total):
        k = max(groups, key=lambda k: (len(groups[k]) * (i + 1) / total - taken[k], len(groups[k])))
        order.append(groups[k][taken[k]])
        taken[k] += 1
    return order


def rows_of(items, per_row):
    return [items[i:i + per_row] for i in range(0, len(items), per_row)]


class Row:
    """Devices left to right, drawn at y = 0; the channel above takes every pin of the row."""

    def __init__(self, kind="n"):
        self.kind = kind          # "n": ptap below; "p": nwell with an ntap below; "r": resistors
        self.s = Shapes()
        self.refs = []
        self.pins = []            # (net, x, y)
        self.x = 1.6
        self.top = 1.0
        self.blocked = []         # (x0, x1) of met3 inside the row

    def place(self, width, draw):
        y = 0.2 if self.kind == "r" else (1.2 if self.kind == "p" else 1.0)
        pins, box = draw(self.s, self.x, y)
        self.pins += pins
        self.top = max(self.top, box[3])
        self.x += width + (0.0 if self.kind == "r" else 0.5)

    def close(self):
        if self.kind == "n":
            tap_strip(self.s, 0.0, self.x, 0.0)
            self.pins.append(("VSS", 0.5, 0.2))
        elif self.kind == "p":
            tap_strip(self.s, 0.3, self.x, 0.3, NSDM)
            self.s.rect(NWELL, 0.0, 0.0, self.x + 0.3, self.top + 0.2)
            self.pins.append(("VDD", 0.8, 0.5))
        elif self.kind == "r":
            # p+ implant and the high-resistance marker over the whole row of units
            self.s.rect(PSDM, 1.6 + 0.24 - 0.11, 0.2 - 0.11, self.x - 0.24 + 0.11, 0.2 + RES_H + 0.11)
            self.s.rect(RPM, 1.6 + 0.24 - 0.2, 0.2 - 0.2, self.x - 0.24 + 0.2, 0.2 + RES_H + 0.2)


def build(out: Path):
    devices, ports = read_netlist()
    by = lambda prefix: [d for d in devices if re.match(prefix, d["name"])]
    res = {"r1": by(r"xr1"), "r2": by(r"xr2"), "r3": by(r"xr3")}
    tree = by(r"xmt")
    replica = by(r"xmrc")
    inv_p = [d for d in by(r"xit") if "pfet" in d["model"]]
    inv_n = [d for d in by(r"xit") if "nfet" in d["model"]]
    pair = {d["name"][3:]: d for d in by(r"xm1")}
    leak = by(r"xleak")
    pnps = by(r"xq")
    drawn = sum(map(len, [*res.values(), tree, replica, inv_p, inv_n, pair.values(), leak, pnps]))
    assert drawn == len(devices), f"{len(devices) - drawn} devices of the netlist not placed"

    lib = gdstk.Library("micvref", unit=1e-6, precision=1e-9)
    top = lib.new_cell("core")
    pnp_cell = read_kit_pnp().copy(PNP)
    lib.add(pnp_cell)

    def mos_at(row, dev):
        row.place(dev["w"] + 1.2, lambda s, x, y, d=dev: mos(s, x + 0.6, y, d))

    def res_at(row, a, b):
        row.place(RES_PITCH, lambda s, x, y: (res_unit(s, x + RES_PITCH / 2, y, a, b),
                                              (x, y, x + RES_PITCH, y + RES_H)))

    rows: list[Row] = []
    # leakage replica
    for chunk in rows_of(leak, 4):
        r = Row("n")
        for d in chunk:
            mos_at(r, d)
        rows.append(r)
    # resistor array: R1, R2, R3 interleaved over three rows, dummies at both ends of each
    # row, and a row of dummies above and below
    units = interleave(res, sum(map(len, res.values())))
    per = -(-len(units) // 3)
    for body in [[]] + rows_of(units, per) + [[]]:
        r = Row("r")
        pad = per + 4 - len(body)
        for _ in range(pad // 2):
            res_at(r, "VSS", "VSS")
        for d in body:
            res_at(r, d["nets"][0], d["nets"][1])
        for _ in range(pad - pad // 2):
            res_at(r, "VSS", "VSS")
        rows.append(r)
    # tap tree: level 0 in two rows (taps in code order), level 1, levels 2..5
    lvl = lambda k: [d for d in tree if d["name"].startswith(f"xmt{k}_")]
    for chunk in [lvl(0)[:32], lvl(0)[32:], lvl(1), lvl(2) + lvl(3) + lvl(4) + lvl(5)]:
        r = Row("n")
        for d in chunk:
            mos_at(r, d)
        rows.append(r)
    # the pnp array, the replica chain, the inverters' nfets; then the inverters' pfets
    r = Row("n")
    nets = {d["name"]: d["nets"] for d in pnps}
    ea, e8 = nets["xq1"][2], nets["xq2"][2]

    def pnps_at(s, x, y):
        pins, box = pnp_block(s, pnp_cell, r.refs, x, y, ea, e8, "VSS")
        r.blocked.append((box[0] + 7.3 + 2.35 - 0.5, box[0] + 7.3 + 4.35 + 0.5))
        return pins, box
    r.place(21.3, pnps_at)
    for d in replica + inv_n:
        mos_at(r, d)
    rows.append(r)
    r = Row("p")
    for d in inv_p:
        mos_at(r, d)
    rows.append(r)
    # OP1's pair, common centroid: A1 B1 over B2 A2, each half two series devices
    # with a dummy device (all terminals VSS) at both ends of each row
    dummy = dict(pair["a1d"], name="dummy", nets=["VSS"] * 4)
    for halves in (("a1", "b1"), ("b2", "a2")):
        r = Row("n")
        mos_at(r, dummy)
        for h in halves:
            mos_at(r, pair[h + "d"])
            mos_at(r, pair[h + "s"])
        mos_at(r, dummy)
        rows.append(r)
    for r in rows:
        r.close()

    wire(rows, ports, top)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return lib


def read_kit_pnp():
    # the kit's GDS has records gdstk does not read (NODE); its warnings go to fd 2
    saved = os.dup(2)
    with open(os.devnull, "w") as null:
        os.dup2(null.fileno(), 2)
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", RuntimeWarning)
                kit = gdstk.read_gds(str(KIT_GDS))
        finally:
            os.dup2(saved, 2)
            os.close(saved)
    for c in kit.cells:
        if c.name == PNP:
            return c
    raise SystemExit(f"{PNP} not in {KIT_GDS}")


# ---- wiring -----------------------------------------------------------------------------

def left_edge(spans):
    """Tracks for straps (net, x0, x1): a track holds straps that do not overlap."""
    tracks, ends = {}, []
    for net, a, b in sorted(spans, key=lambda t: t[1]):
        for t, end in enumerate(ends):
            if a - end >= STUB + 0.3:
                ends[t] = b
                break
        else:
            t = len(ends)
            ends.append(b)
        tracks[net] = t
    return tracks, len(ends)


def assign_columns(rows, ports):
    """A met3 column for each net with pins in more than one channel, and for each port
    (up to the top edge). Column slots are COL apart; a slot is free over a range of rows."""
    span = {}
    for i, r in enumerate(rows):
        for net, x, _ in r.pins:
            lo, hi, xs = span.get(net, (i, i, []))
            span[net] = (min(lo, i), max(hi, i), xs + [x])
    last = len(rows)                 # the top edge
    want = []
    for net, (lo, hi, xs) in span.items():
        if net in ports:
            hi = last
        if hi > lo:
            want.append((net, lo, hi, sum(xs) / len(xs)))
    busy: dict[int, list] = {}
    for i, r in enumerate(rows):
        for a, b in r.blocked:
            for k in range(int(a // COL) - 1, int(b // COL) + 2):
                busy.setdefault(k, []).append((i, i))
    width = max(r.x for r in rows)
    cols = {}
    for net, lo, hi, xc in sorted(want, key=lambda t: t[1] - t[2]):
        best = None
        for d in range(0, int(width / COL) * 2 + 2):
            for k in (int(xc / COL) + d, int(xc / COL) - d):
                if k < 2 or k * COL > width - 1:
                    continue
                if all(b < lo or a > hi for a, b in busy.get(k, [])):
                    best = k
                    break
            if best is not None:
                break
        assert best is not None, f"no column for {net}"
        busy.setdefault(best, []).append((lo, hi))
        cols[net] = (best * COL, lo, hi)
    return cols


def wire(rows, ports, cell):
    cols = assign_columns(rows, ports)
    s = Shapes()
    y = 0.0
    for i, r in enumerate(rows):
        spans = {}
        for net, x, _ in r.pins:
            a, b = spans.get(net, (x, x))
            spans[net] = (min(a, x), max(b, x))
        for net, (xc, lo, hi) in cols.items():
            if net in spans:
                a, b = spans[net]
                spans[net] = (min(a, xc), max(b, xc))
        r.tracks, r.ntracks = left_edge([(n, a - STUB / 2, b + STUB / 2) for n, (a, b) in spans.items()])
        r.y = y
        r.chan = y + r.top + 0.6
        r.spans = spans
        y = r.chan + 0.3 + r.ntracks * TRACK + 0.5
    top_y = y + 1.0
    for r in rows:
        for p in r.s.polys:
            p.translate(0, r.y)
            cell.add(p)
        for ref in r.refs:
            ref.origin = (ref.origin[0], snap(ref.origin[1] + r.y))
            cell.add(ref)
        track_y = lambda net: r.chan + 0.3 + r.tracks[net] * TRACK + STUB / 2
        for net, (a, b) in r.spans.items():
            ty = track_y(net)
            s.rect(MET2, a - STUB / 2, ty - STUB / 2, b + STUB / 2, ty + STUB / 2)
        for net, x, py in r.pins:
            ty = track_y(net)
            s.rect(MET1, x - STUB / 2, r.y + py, x + STUB / 2, ty + STUB / 2)
            s.rect(VIA1, x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
    for net, (xc, lo, hi) in cols.items():
        ys = [rows[i].chan + 0.3 + rows[i].tracks[net] * TRACK + STUB / 2
              for i in range(lo, min(hi, len(rows) - 1) + 1) if net in rows[i].tracks]
        y0, y1 = min(ys), (top_y if hi == len(rows) else max(ys))
        s.rect(MET3, xc - COL_W / 2, y0 - 0.2, xc + COL_W / 2, y1 + 0.2)
        for ty in ys:
            s.rect(VIA2, xc - 0.1, ty - 0.1, xc + 0.1, ty + 0.1)
            s.rect(MET2, xc - 0.2, ty - STUB / 2, xc + 0.2, ty + STUB / 2)
        if hi == len(rows):
            s.rect(MET3_PIN, xc - COL_W / 2, y1 - 0.6, xc + COL_W / 2, y1 + 0.2)
            cell.add(gdstk.Label(net, (xc, y1 - 0.2), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    width = max(r.x for r in rows)
    s.rect(BOUNDARY, 0, 0, width, top_y + 0.2)
    cell.add(*s.polys)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "core.gds"
    build(target)
