"""Layout of the core: python3 layout/core.py [OUT.gds]  (default build/gds/core.gds; the
net labels for the RC extraction beside it, OUT.labels).

R1, R2 and R3 have the same met1 jumper per unit, so their metal ratio matches; each tap is
sensed at its own unit's head on a wire of its own (net~s) that carries no current.
"""

from __future__ import annotations

import os
import re
import sys
import warnings
from collections import defaultdict, deque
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
WIDE = 1.2      # met2 strap of a net that carries a string's current
RISER = 0.7     # its met1 riser from a resistor head (the head's left part)
SENSE = 0.26    # a sense riser from a head: via1 with its met1 enclosure
COL_WIDE = 1.4  # met3 column of a wide net (two column slots)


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


def res_unit(s: Shapes, x, y):
    """One res_high_po unit, w 2.0, body 18.5 (Magic extracts the marked body's length as l),
    body along y; x is the unit's centre. Both heads carry a full grid of contacts up to a
    met1 pad, where the jumpers and the risers start."""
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
    s.contacts(MCON, 0.17, 0.19, x - 0.95, y + h - 2.06, x + 0.95, y + h - 0.1)
    s.rect(MET1, x - 0.97, y + 0.03, x + 0.97, y + 2.13)
    s.rect(MET1, x - 0.97, y + h - 2.13, x + 0.97, y + h - 0.03)


def head_y(y, level):
    """The met1 pad of a unit drawn at y: (y0, y1) of its bottom ('b') or top ('t') head."""
    return (y + 0.03, y + 2.13) if level == "b" else (y + RES_H - 2.13, y + RES_H - 0.03)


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

def rows_of(items, per_row):
    return [items[i:i + per_row] for i in range(0, len(items), per_row)]


class Row:
    """Devices left to right, drawn at y = 0; the channel above takes every pin of the row
    (pins_below: a resistor row's bottom heads, into the channel of the row below)."""

    def __init__(self, kind="n", x0=1.6):
        self.kind = kind          # "n": ptap below; "p": nwell with an ntap below; "r": resistors
        self.s = Shapes()
        self.refs = []
        self.pins = []            # (net, x, y) or (net, x, y, riser width)
        self.pins_below = []
        self.x0 = self.x = x0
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
            x0 = self.x0
            self.s.rect(PSDM, x0 + 0.24 - 0.11, 0.2 - 0.11, self.x - 0.24 + 0.11, 0.2 + RES_H + 0.11)
            self.s.rect(RPM, x0 + 0.24 - 0.2, 0.2 - 0.2, self.x - 0.24 + 0.2, 0.2 + RES_H + 0.2)


# ---- the resistor array -----------------------------------------------------------------

def is_tap(net: str) -> bool:
    return net == "EB" or re.fullmatch(r"tap\d\d", net) is not None


def sensed(net: str) -> str:
    """The router's name for a tap's sense wire: its own strap and column, joined to the
    tap's net only at the unit's head."""
    return net + "~s" if is_tap(net) else net


def flip(level: str) -> str:
    return "t" if level == "b" else "b"


def hops(units, starts):
    """Distance in units from the strings' starts (E8, NT, VREF) to every node."""
    at = defaultdict(list)
    for d in units:
        a, b = d["nets"][:2]
        at[a].append(b)
        at[b].append(a)
    dist = {n: 0 for n in starts}
    todo = deque(starts)
    while todo:
        n = todo.popleft()
        for m in at[n]:
            if m not in dist and m != "VSS":
                dist[m] = dist[n] + 1
                todo.append(m)
    dist["VSS"] = 10 ** 6
    return dist


def chains(units, forced, dist):
    """The series chains of a group of units, each a list of (device, node in, node out)
    from one junction (a node not on exactly two of the group's units, or forced) to the
    next, oriented away from the string's start."""
    at = defaultdict(list)
    for d in units:
        for n in d["nets"][:2]:
            at[n].append(d)
    junction = lambda n: len(at[n]) != 2 or n in forced
    used, out = set(), []

    def walk(node, dev):
        seq = []
        while not junction(node):
            nxt = [x for x in at[node] if x is not dev][0]
            other = [n for n in nxt["nets"][:2] if n != node][0]
            seq.append((nxt, node, other))
            used.add(nxt["name"])
            dev, node = nxt, other
        return seq

    for d in units:
        if d["name"] in used:
            continue
        used.add(d["name"])
        a, b = d["nets"][:2]
        back = walk(a, d)
        fwd = walk(b, d)
        seq = [(x, o, n) for x, n, o in reversed(back)] + [(d, a, b)] + fwd
        if dist[seq[0][1]] > dist[seq[-1][2]]:
            seq = [(x, o, n) for x, n, o in reversed(seq)]
        out.append(seq)
    return out


class Strip:
    """One row of the resistor array in slots: units of serpentine segments and dummies."""

    def __init__(self, other):
        self.slots = []           # {"t": net, "b": net} or None (a dummy)
        self.jumps = []           # (slot, slot + 1, level)
        self.pins = []            # (slot, level, router net, "cur" or "sense")
        self.other = other        # nets with devices other than the units

    def chain(self, seq, h0, string=False):
        """A segment: unit i has its node in at level h0 (i even) or the other; adjacent
        units join at the shared node's level."""
        n = len(seq)
        for i, (dev, a, b) in enumerate(seq):
            la = h0 if i % 2 == 0 else flip(h0)
            k = len(self.slots)
            self.slots.append({la: a, flip(la): b, "dev": dev})
            if i == 0:
                self.pins.append((k, la, a, "cur"))
                if string and is_tap(a):
                    self.pins.append((k, la, sensed(a), "sense"))
            else:
                self.jumps.append((k - 1, k, la))
                if a in self.other or is_tap(a):
                    self.pins.append((k, la, sensed(a), "sense"))
            if i == n - 1:
                self.pins.append((k, flip(la), b, "cur"))
                if string and b == "EB":
                    self.pins.append((k, flip(la), sensed(b), "sense"))
        return h0 if n % 2 == 0 else flip(h0)      # the level of the segment's end

    def dummies(self, n):
        self.slots += [None] * n

    def reverse(self):
        m = len(self.slots) - 1
        self.slots.reverse()
        self.jumps = [(m - b, m - a, lv) for a, b, lv in self.jumps]
        self.pins = [(m - k, lv, net, kind) for k, lv, net, kind in self.pins]

    def pad(self, width):
        extra = width - len(self.slots)
        self.slots = [None] * (extra // 2) + self.slots + [None] * (extra - extra // 2)
        self.jumps = [(a + extra // 2, b + extra // 2, lv) for a, b, lv in self.jumps]
        self.pins = [(k + extra // 2, lv, net, kind) for k, lv, net, kind in self.pins]

    def draw(self, offset) -> Row:
        row = Row("r", 1.6 + offset)
        xs = []
        for slot in self.slots:
            xs.append(row.x + RES_PITCH / 2)
            row.place(RES_PITCH, lambda s, x, y: ([], (x, y, x + RES_PITCH, y + RES_H)))
        y = 0.2
        for xc in xs:
            res_unit(row.s, xc, y)
        for a, b, lv in self.jumps:
            y0, y1 = head_y(y, lv)
            row.s.rect(MET1, xs[a] - 0.97, y0, xs[b] + 0.97, y1)
        # dummies: each run joined on met1 at both heads, and head to head over its first
        # unit (so both ends are one net), one pin to VSS
        k = 0
        while k < len(self.slots):
            if self.slots[k] is not None:
                k += 1
                continue
            j = k
            while j + 1 < len(self.slots) and self.slots[j + 1] is None:
                j += 1
            for lv in "bt":
                y0, y1 = head_y(y, lv)
                row.s.rect(MET1, xs[k] - 0.97, y0, xs[j] + 0.97, y1)
            row.s.rect(MET1, xs[k] + 0.3, y + 0.03, xs[k] + 0.97, y + RES_H - 0.03)
            row.pins.append(("VSS", xs[k] - 0.55, y + RES_H - 1.08, STUB))
            k = j + 1
        for k, lv, net, kind in self.pins:
            xr, w = (xs[k] - 0.55, RISER) if kind == "cur" else (xs[k] + 0.07, SENSE)
            yc = sum(head_y(y, lv)) / 2
            (row.pins if lv == "t" else row.pins_below).append((net, xr, yc, w))
        return row


def resistor_rows(devices, ports) -> tuple[list[Row], set]:
    """The array, bottom to top: dummies, R2/R3, R1 (fixed branches, sections 0-3), R1
    (sections 4-7, right to left, the fixed string), R2/R3, dummies; and the wide nets."""
    units = [d for d in devices if d["model"].endswith("res_high_po")]
    other = {n for d in devices if not d["model"].endswith("res_high_po") for n in d["nets"]}
    forced = set(ports) | {"VSS"}
    dist = hops(units, ["E8", "NT", "VREF"])
    group = lambda p: [d for d in units if re.fullmatch(p + r"_\d+", d["name"])]
    fixed = sorted(chains(group("xr1f"), forced, dist), key=len)
    sections = [(chains(group(f"xr1s{j}"), forced, dist)[0], chains(group(f"xr1h{j}"), forced, dist))
                for j in range(8)]
    r2 = sorted(chains(group("xr2"), forced, dist), key=len)      # two tail units, the string
    r3 = chains(group("xr3"), forced, dist)[0]
    assert len(fixed[-1]) == 7 and len(r2[-1]) == 81 and len(r3) == 66

    # R1: the fixed part's branches (ending on tap63 at the bottom), sections 0-3 left to
    # right; sections 4-7 and the fixed part's string in the row above, right to left
    ra, rb = Strip(other), Strip(other)
    for seq in fixed[:-1]:
        end_b = seq[-1][2] == "tap63"
        ra.chain(seq, ("b" if len(seq) % 2 == 0 else "t") if end_b else "t")
    level = "b"
    for j, (string, branches) in enumerate(sections):
        strip = ra if j < 4 else rb
        if j == 4:
            level = flip(level)       # the top of the row below is the bottom of this one
        h0 = level
        level = strip.chain(string, h0, string=True)
        for seq in branches:
            strip.chain(seq, h0)
    rb.chain(fixed[-1], "t")
    rb.reverse()

    # R2 and R3: mirrored segments in the two outer rows
    cut = lambda seq, sizes: [seq[sum(sizes[:i]):sum(sizes[:i + 1])] for i in range(len(sizes))]
    p2 = cut(r2[-1], [7, 14, 14, 7, 7, 13, 12, 7])
    p3 = cut(r3, [11] * 6)
    oa, ob = Strip(other), Strip(other)
    for strip, (a, b, c, d), (e, f, g) in ((oa, p2[:4], p3[:3]), (ob, p2[4:], p3[3:])):
        for seq in (a, e, b, f, c, g, d):
            strip.chain(seq, "b")
    for seq in r2[:-1]:
        ob.chain(seq, "b")
    strips = [oa, ra, rb, ob]
    width = max(len(x.slots) for x in strips) + 4
    for x in strips:
        x.pad(width)
    bottom, top = Strip(other), Strip(other)
    bottom.dummies(width)
    top.dummies(width)
    rows = [x.draw(RES_PITCH / 2 * (i % 2)) for i, x in enumerate([bottom, oa, ra, rb, ob, top])]
    wide = {net for x in strips for _, _, net, kind in x.pins if kind == "cur"}
    return rows, wide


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

    rows: list[Row] = []
    # leakage replica
    for chunk in rows_of(leak, 4):
        r = Row("n")
        for d in chunk:
            mos_at(r, d)
        rows.append(r)
    # resistor array, with a row of dummies below and above
    array, wide = resistor_rows(devices, ports)
    rows += array
    # tap tree: level 0 in two rows (taps in code order; each source on its tap's sense
    # wire), level 1, levels 2..5
    lvl = lambda k: [d for d in tree if d["name"].startswith(f"xmt{k}_")]
    for chunk in [lvl(0)[:32], lvl(0)[32:], lvl(1), lvl(2) + lvl(3) + lvl(4) + lvl(5)]:
        r = Row("n")
        for d in chunk:
            mos_at(r, d)
        r.pins = [(sensed(net),) + tuple(rest) for net, *rest in r.pins]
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

    pins, labels = wire(rows, ports, top, wide)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    rows_out = [(n, *pins[n]) for n in ports] + [(n, *v) for n, v in sorted(labels.items())]
    out.with_suffix(".labels").write_text("".join(f"{n} {x:.3f} {y:.3f} {layer} {kind}\n"
                                                  for n, x, y, layer, kind in rows_out))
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

def left_edge(spans, gap=STUB + 0.3):
    """Tracks for straps (net, x0, x1): a track holds straps that do not overlap."""
    tracks, ends = {}, []
    for net, a, b in sorted(spans, key=lambda t: t[1]):
        for t, end in enumerate(ends):
            if a - end >= gap:
                ends[t] = b
                break
        else:
            t = len(ends)
            ends.append(b)
        tracks[net] = t
    return tracks, len(ends)


def channel_pins(rows):
    """Pins by channel: channel i (above row i) takes row i's pins and the bottom-head pins
    of row i + 1, each as (net, x, (row, y in the row), riser width)."""
    chans = [[] for _ in rows]
    for i, r in enumerate(rows):
        for p in r.pins:
            chans[i].append((p[0], p[1], (i, p[2]), p[3] if len(p) > 3 else STUB))
        for p in r.pins_below:
            assert i > 0, "a bottom-head pin with no channel below"
            chans[i - 1].append((p[0], p[1], (i, p[2]), p[3]))
    return chans


def assign_columns(rows, ports, wide=frozenset(), chans=None):
    """A met3 column for each net with pins in more than one channel, and for each port
    (up to the top edge). Column slots are COL apart (a wide net's column takes two); a
    slot is free over a range of rows."""
    chans = chans if chans is not None else channel_pins(rows)
    span = {}
    for i, pins in enumerate(chans):
        for net, x, _, _ in pins:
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
        need = 2 if net in wide else 1
        best = None
        for d in range(0, int(width / COL) * 2 + 2):
            for k in (int(xc / COL) + d, int(xc / COL) - d):
                if k < 2 or (k + need - 1) * COL > width - 1:
                    continue
                if all(b < lo or a > hi for j in range(k, k + need) for a, b in busy.get(j, [])):
                    best = k
                    break
            if best is not None:
                break
        assert best is not None, f"no column for {net}"
        for j in range(best, best + need):
            busy.setdefault(j, []).append((lo, hi))
        cols[net] = ((best + (need - 1) / 2) * COL, lo, hi)
    return cols


def cuts(s, layer, size, space, enc, x0, y0, x1, y1):
    """A grid of cuts inside the overlap (x0..x1, y0..y1) of two wires, enc from its edges."""
    s.contacts(layer, size, space, x0 + enc, y0 + enc, x1 - enc, y1 - enc)


def wire(rows, ports, cell, wide=frozenset()):
    chans = channel_pins(rows)
    cols = assign_columns(rows, ports, wide, chans)
    # a wide net's strap is wide in the resistor array's channels
    near = lambda i: rows[i].kind == "r" or (i + 1 < len(rows) and rows[i + 1].kind == "r")
    wide_at = {(net, i) for net in wide for i in range(len(rows)) if near(i)}
    strap_w = lambda net, i: WIDE if (net, i) in wide_at else STUB
    col_w = lambda net: COL_WIDE if net in wide else COL_W
    s = Shapes()
    y = 0.0
    for i, r in enumerate(rows):
        spans = {}
        for net, x, _, w in chans[i]:
            a, b = spans.get(net, (x, x))
            spans[net] = (min(a, x - w / 2), max(b, x + w / 2))
        for net, (xc, lo, hi) in cols.items():
            if lo <= i <= hi and net in spans:
                a, b = spans[net]
                spans[net] = (min(a, xc - col_w(net) / 2), max(b, xc + col_w(net) / 2))
        tracks, n = left_edge([(net, a, b) for net, (a, b) in spans.items()])
        heights = [STUB] * n
        for net, t in tracks.items():
            heights[t] = max(heights[t], strap_w(net, i))
        r.y = y
        r.chan = y + r.top + 0.6
        base = [r.chan + 0.3 + sum(heights[:t]) + 0.3 * t for t in range(n)]
        r.track_y = {net: base[t] + heights[t] / 2 for net, t in tracks.items()}
        r.spans = spans
        y = r.chan + 0.3 + sum(heights) + 0.3 * n + 0.5
    top_y = y + 1.0
    for r in rows:
        for p in r.s.polys:
            p.translate(0, r.y)
            cell.add(p)
        for ref in r.refs:
            ref.origin = (ref.origin[0], snap(ref.origin[1] + r.y))
            cell.add(ref)
    labels, pins = {}, {}
    for i, r in enumerate(rows):
        for net, (a, b) in r.spans.items():
            ty, h = r.track_y[net], strap_w(net, i)
            s.rect(MET2, a, ty - h / 2, b, ty + h / 2)
            labels.setdefault(net.split("~")[0], ((a + b) / 2, ty, "metal2", "net"))
        for net, x, (j, py), w in chans[i]:
            ty, h = r.track_y[net], strap_w(net, i)
            yh = rows[j].y + py
            s.rect(MET1, x - w / 2, min(yh, ty - h / 2), x + w / 2, max(yh, ty + h / 2))
            if h <= STUB + 1e-9:
                s.rect(VIA1, x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
            else:
                cuts(s, VIA1, 0.15, 0.17, 0.085, x - w / 2, ty - h / 2, x + w / 2, ty + h / 2)
    for net, (xc, lo, hi) in cols.items():
        ys = [(rows[i].track_y[net], strap_w(net, i)) for i in range(lo, min(hi, len(rows) - 1) + 1)
              if net in rows[i].track_y]
        cw = col_w(net)
        y0 = min(ty - h / 2 for ty, h in ys) - 0.1
        y1 = top_y + 0.2 if hi == len(rows) else max(ty + h / 2 for ty, h in ys) + 0.1
        s.rect(MET3, xc - cw / 2, y0, xc + cw / 2, y1)
        for ty, h in ys:
            if net in wide:
                s.rect(MET2, xc - cw / 2, ty - h / 2, xc + cw / 2, ty + h / 2)
                cuts(s, VIA2, 0.2, 0.2, 0.09, xc - cw / 2, ty - h / 2, xc + cw / 2, ty + h / 2)
            else:
                s.rect(VIA2, xc - 0.1, ty - 0.1, xc + 0.1, ty + 0.1)
                s.rect(MET2, xc - 0.2, ty - STUB / 2, xc + 0.2, ty + STUB / 2)
        if hi == len(rows):
            s.rect(MET3_PIN, xc - cw / 2, top_y - 0.6, xc + cw / 2, top_y + 0.2)
            cell.add(gdstk.Label(net, (xc, top_y - 0.2), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
            pins[net] = (xc, top_y - 0.2, "metal3", "port")
    width = max(r.x for r in rows)
    s.rect(BOUNDARY, 0, 0, width, top_y + 0.2)
    cell.add(*s.polys)
    return pins, labels


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "core.gds"
    build(target)
