"""Generator of blocks/core.spice: the PTAT core of micvref.

    python3 blocks/core_gen.py             # writes blocks/core.spice
    python3 blocks/core_gen.py --ladder    # prints the ladder the hand model predicts

    VREF(k) = R3 dVbe / R1(k) + (R3/R2) (Vbe0 + VTe ln(R1(32) / R1(k)))

dVbe = VTe ln 8 at equal currents; Vbe0 is the unit's Vbe at I_P(32). R1(k) runs from the
array's emitters E8 to tap k; a section is a string of N units shunted by x units, so its
taps step by x/(N + x) units.
"""

from __future__ import annotations

import argparse
import math
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "blocks" / "core.spice"

# ---- the unit resistor ------------------------------------------------------------
# res_high_po w = 2.0 um, l = 18.5 um: 3.05 kOhm of body + 0.16 kOhm head = 3.21 kOhm
# (tt). w = 2.0, not the minimum 1.41: per unit sigma 0.39 % (body 2.06 %um/sqrt(WL), head
# 6.3 %/sqrt(W) of 160 Ohm), which puts the resistor line of VREF's untrimmed sigma at
# about 0.8 mV (R3 0.5, R1(32) 0.6, R2 0.2 mV; budget 1 mV), 1.1 mV at w = 1.41.
# The unit's size sets R1(32) = 8.27 units = 26.5 kOhm for I_P = dVbe / R1 = 2.0 uA.
UNIT_W = 2.0
UNIT_L = 18.5

# ---- networks of units --------------------------------------------------------------
# A network is "u" (one unit), ("s", [a, b, ...]) (in series) or ("p", [a, b, ...]).
U = "u"


def ser(*parts):
    return ("s", list(parts))


def par(*parts):
    return ("p", list(parts))


def units(n: int):
    """n units in series."""
    return U if n == 1 else ser(*([U] * n))


def value(net) -> Fraction:
    if net == U:
        return Fraction(1)
    kind, parts = net
    vals = [value(p) for p in parts]
    if kind == "s":
        return sum(vals, Fraction(0))
    return 1 / sum((1 / v for v in vals), Fraction(0))


def count(net) -> int:
    if net == U:
        return 1
    return sum(count(p) for p in net[1])


def describe(net) -> str:
    if net == U:
        return "u"
    kind, parts = net
    if kind == "s" and all(p == U for p in parts):
        return f"{len(parts)}u"
    sep = " + " if kind == "s" else " || "
    return "(" + sep.join(describe(p) for p in parts) + ")"


# ---- the design ---------------------------------------------------------------------
# Shares of VREF at code 32, 27 C: PTAT R3 I_P = 0.435 V, NTAT (R3/R2) Vbe1 = 0.565 V,
# chosen in the bench so that the zero TC of VREF sits at 42 C (DR8; box 22.7 ppm/C at tt
# with ideal op-amps). R3/R1(32) = 7.98, R3/R2 = 0.810. The VREF step is
# (P(k) + (R3/R2) VT) times the relative step of 1/R1: 1.69..1.83 mV at tt.
# R1 fixed part, from E8 to the code-63 tap: sets R1(63) and, with the sections, R1(32)
# (code 32 at 1.000 V untrimmed).
R1_FIXED = ser(units(7), par(U, U, ser(U, par(U, units(3)))))   # 7 + 7/18 = 7.3889 units

# Sections from E8 upward: (N string units, shunt network). The shunt is q units in
# parallel, some with one extra branch of s units in series (x = 1/(q + 1/s)).
R1_SECTIONS = [
    (7, par(U, U, U, U, U, units(3))),       # codes 63..56, x = 3/16
    (7, par(U, U, U, U, U)),                 # codes 56..49, x = 1/5
    (8, par(U, U, U, U, units(4))),          # codes 49..41, x = 4/17
    (9, par(U, U, U, units(2))),             # codes 41..32, x = 2/7
    (9, par(U, U, U, units(4))),             # codes 32..23, x = 4/13
    (7, par(U, U, U, U)),                    # codes 23..16, x = 1/4
    (8, par(U, U, U, units(4))),             # codes 16..8,  x = 4/13
    (8, par(U, U, U)),                       # codes 8..0,   x = 1/3
]
R2 = ser(units(81), par(U, U))          # NT to VSS, 81.5 units: I_N = Vbe1 / R2
R3 = units(66)                          # VREF to VSS, 66 units: VREF = R3 (I_P + I_N)

# tap-tree and replica-chain switch, nfet_01v8_lvt w 6, l 0.15: 2.7 kOhm at ss, -40 C,
# 1.62 V gate, tap at Vbe (about 0.81 V, body effect included); six in series 16.2 kOhm
# against the 30 kOhm limit (bench). Ron doubles for every +30 mV at the tap there, so
# w 4 (26 kOhm) leaves no margin. Wider costs junction leakage at 125 C (see below).
SW_W = 6.0
SW_L = 0.15

# leakage replica on VREF: off nfet_01v8_lvt with drain on VREF and source on R3's first
# node (15 mV below), gate and bulk at VSS, w = 60 (ten switch widths each), so the same
# n+/p-sub junction as the tree's. The source is not on VREF itself because Magic's
# extraction counts a device's drain twice when both ends are one net (1044 um2 for 696
# drawn here): the channel sees Vgs -1 V and 15 mV, so it carries nothing.
# At 125 C the tree's 252 junctions draw about 17 nA (67 pA each) out of R1's taps; that
# current bypasses the array, raising I_P by about 1.6 times itself (the ln term adds
# 1/ln 8) and VREF by +5.7 mV at tt. The replica draws a matched current out of VREF.
# The count is set in the block bench at 125 C (retune after extraction).
LEAK_N = 20
LEAK_W = 60.0


def taps() -> list[Fraction]:
    """R1(k) in units for tap index t = 63 - k, t = 0 (code 63) first."""
    r = [value(R1_FIXED)]
    for n, shunt in R1_SECTIONS:
        x = value(shunt)
        step = x / (n + x)
        for _ in range(n):
            r.append(r[-1] + step)
    assert len(r) == 64, len(r)
    return r


# ---- netlist writer -----------------------------------------------------------------
class Writer:
    def __init__(self):
        self.lines: list[str] = []
        self.n = {}

    def add(self, line: str = ""):
        self.lines.append(line)

    def res(self, prefix: str, a: str, b: str):
        k = self.n.get(prefix, 0) + 1
        self.n[prefix] = k
        self.add(f"x{prefix}_{k} {a} {b} VSS sky130_fd_pr__res_high_po w={UNIT_W} l={UNIT_L}")

    def node(self, prefix: str) -> str:
        key = prefix + "#node"
        k = self.n.get(key, 0) + 1
        self.n[key] = k
        return f"{prefix}_n{k}"

    def net(self, prefix: str, net, a: str, b: str):
        if net == U:
            self.res(prefix, a, b)
            return
        kind, parts = net
        if kind == "p":
            for p in parts:
                self.net(prefix, p, a, b)
            return
        nodes = [a] + [self.node(prefix) for _ in parts[:-1]] + [b]
        for p, x, y in zip(parts, nodes[:-1], nodes[1:]):
            self.net(prefix, p, x, y)


def sw(w: Writer, name: str, d: str, g: str, s: str):
    ad = SW_W * 0.29
    pd = 2 * (SW_W + 0.29)
    w.add(f"x{name} {d} {g} {s} VSS sky130_fd_pr__nfet_01v8_lvt w={SW_W} l={SW_L} "
          f"ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}")


def tap_node(code: int) -> str:
    return "EB" if code == 0 else f"tap{code:02d}"


def generate() -> str:
    w = Writer()
    r = taps()
    rf = value(R1_FIXED)
    w.add("* core: generated by `python3 blocks/core_gen.py`; edit the generator, not this file.")
    w.add(f"* every resistor one res_high_po unit, w={UNIT_W} l={UNIT_L}, its own instance: R3/R1 and")
    w.add("* R3/R2 are unit-count ratios")
    w.add(".subckt core VDD VSS EA EB NT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TAPO EAR G1A G1B "
          "D1A D1B S1")
    w.add()
    w.add("* ---- pnp array: 1 : 8, nine separate instances (no m: each draws its own mismatch)")
    w.add("* pnp_05v5_W3p40L3p40, the kit's unit; equal currents in Q1 and the array of eight:")
    w.add("* dVbe = 54.4 mV at 27 C (tt), Vbe1 = 0.698 V at 2.06 uA. Bases and collectors VSS.")
    w.add("* Q1, the unit, emitter EA (centre of the 3x3 array)")
    w.add("xq1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40")
    w.add("* Q2..Q9, the array of eight round it, emitters joined at E8")
    for i in range(2, 10):
        w.add(f"xq{i} VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40")
    w.add()
    w.add("* ---- R1: E8 -> fixed part -> eight tapped sections -> EB (code 0 tap)")
    w.add(f"* fixed part {describe(R1_FIXED)} = {rf} = {float(rf):.4f} units, "
          f"{count(R1_FIXED)} units: E8 to the code-63 tap")
    w.net("r1f", R1_FIXED, "E8", tap_node(63))
    code = 63
    for j, (n, shunt) in enumerate(R1_SECTIONS):
        x = value(shunt)
        top = code - n
        w.add(f"* section {j}: codes {code}..{top}, {n} units shunted by {describe(shunt)} = {x} "
              f"units; tap step x/(N+x) = {x / (n + x)} = {float(x / (n + x)):.5f} units")
        for i in range(n):
            w.res(f"r1s{j}", tap_node(code - i), tap_node(code - i - 1))
        w.net(f"r1h{j}", shunt, tap_node(code), tap_node(top))
        code = top
    w.add()
    w.add(f"* ---- R2: NT to VSS, {describe(R2)} = {value(R2)} units, {count(R2)} units "
          "(I_N = Vbe1 / R2,")
    w.add("* 261 kOhm and 2.68 uA at tt): sets the NTAT share (R3/R2) Vbe1 = 0.565 V, the zero TC")
    w.add("* at 42 C")
    w.net("r2", R2, "NT", "VSS")
    w.add(f"* ---- R3: VREF to VSS, {describe(R3)} = {value(R3)} units (VREF = R3 (I_P + I_N),")
    w.add("* 212 kOhm at tt: also VREF's output resistance)")
    w.net("r3", R3, "VREF", "VSS")
    w.add()
    w.add("* ---- trim inverters: TRIMk -> TRIMkB, static CMOS levels for the switch gates.")
    w.add("* Small (no speed needed), L 0.5 as the off device holds off VDD, also in power-down.")
    for k in range(6):
        w.add(f"xit{k}p TRIM{k}B TRIM{k} VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 "
              f"ad=0.29 as=0.29 pd=2.58 ps=2.58")
        w.add(f"xit{k}n TRIM{k}B TRIM{k} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 "
              f"ad=0.122 as=0.122 pd=1.42 ps=1.42")
    w.add()
    w.add(f"* ---- tap tree: 6 levels of 2:1 nfet_01v8_lvt switches (64+32+16+8+4+2 = 126),")
    w.add(f"* w={SW_W} l={SW_L}: 2.7 kOhm each at ss -40 C with the tap at Vbe (0.81 V) and the gate")
    w.add("* at 1.62 V, six in series 16.2 kOhm (limit 30); nfet_01v8 is off there (DR1).")
    w.add("* Level L is switched by bit L (bit 0 next to the taps): switch a (gate TRIMLB) passes")
    w.add("* the even input, b (gate TRIML) the odd one, so code k selects tap k. The tree carries")
    w.add("* only the gate current of OP1's pair: its resistance is not in I_P at DC.")
    prev = [tap_node(c) for c in range(64)]
    for lev in range(6):
        nxt = []
        for m in range(len(prev) // 2):
            out = "TAPO" if lev == 5 else f"tl{lev}_{m}"
            sw(w, f"mt{lev}_{m}a", out, f"TRIM{lev}B", prev[2 * m])
            sw(w, f"mt{lev}_{m}b", out, f"TRIM{lev}", prev[2 * m + 1])
            nxt.append(out)
        prev = nxt
    w.add()
    w.add("* ---- replica chain: six always-on switches equal to the tree's, EA to EAR, so that")
    w.add("* both inputs of OP1 see the same series resistance and channel capacitance (DR1)")
    chain = ["EA"] + [f"rc{i}" for i in range(1, 6)] + ["EAR"]
    for i in range(6):
        sw(w, f"mrc{i + 1}", chain[i + 1], "VDD", chain[i])
    w.add()
    w.add("* ---- OP1's input pair (sized by OP1's designer: W 12 u, L 24 u per instance, two per")
    w.add("* side, 0.4 mV offset). The kit's nfet_01v8_lvt has no bin above L = 20.2 u, so each")
    w.add("* L = 24 u instance is two L = 12 u devices in series with one gate (same W L, same")
    w.add("* channel). Bulk VSS. 0.5 uA a side (OP1's 1 uA tail): weak inversion, ID/W 21 nA/um,")
    w.add("* Vgs about 0.49 V at tt. Gate capacitance 2.7 pF a side. Quad: A1 B1 / B2 A2.")
    ad = 12 * 0.29
    pd = 2 * (12 + 0.29)
    jn = f"ad={ad:.2f} as={ad:.2f} pd={pd:.2f} ps={pd:.2f}"
    for side, g, d in (("a", "G1A", "D1A"), ("b", "G1B", "D1B")):
        for i in (1, 2):
            mid = f"p{side}{i}"
            w.add(f"xm1{side}{i}d {d} {g} {mid} VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 {jn}")
            w.add(f"xm1{side}{i}s {mid} {g} S1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 {jn}")
    w.add()
    w.add(f"* ---- leakage replica: {LEAK_N} off nfet_01v8_lvt w={LEAK_W} on VREF (d VREF, s r3_n1, g = b = VSS)")
    w.add("* The tree's source/drain junctions leak out of R1's taps at 125 C, which bypasses the")
    w.add("* array and raises I_P (about 1.6 x the leakage) and VREF (+5.7 mV at tt, 125 C).")
    w.add("* These junctions, of the same kind and model, leak the matching current out of VREF,")
    w.add("* at every temperature and corner. Count set in the block bench at 125 C (residual")
    w.add("* under 0.1 mV at tt and ff_hot). Cost: about 1.5 pF on VREF (junctions and overlap).")
    lad = LEAK_W * 0.29
    lpd = 2 * (LEAK_W + 0.29)
    for i in range(LEAK_N):
        w.add(f"xleak{i + 1} VREF VSS r3_n1 VSS sky130_fd_pr__nfet_01v8_lvt w={LEAK_W} l={SW_L} "
              f"ad={lad:.2f} as={lad:.2f} pd={lpd:.2f} ps={lpd:.2f}")
    w.add(".ends core")
    return "\n".join(w.lines) + "\n"


# ---- the hand model of the ladder ------------------------------------------------------
def ladder(dvbe: float = 0.05445, vbe0: float = 0.6979):
    """Predicted VREF(k), k = 0..63, from unit counts (tt, 27 C pnp figures)."""
    r = [float(x) for x in taps()][::-1]          # index by code
    vte = dvbe / math.log(8)
    r32 = r[32]
    n3 = float(value(R3))
    c = n3 / float(value(R2))
    return [n3 * dvbe / rk + c * (vbe0 + vte * math.log(r32 / rk)) for rk in r]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ladder", action="store_true", help="print the model's ladder")
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    if a.ladder:
        v = ladder()
        steps = [(v[k + 1] - v[k]) * 1e3 for k in range(63)]
        for k in range(64):
            print(f"{k:2d} {v[k] * 1e3:9.3f}" + (f" {steps[k]:6.3f}" if k < 63 else ""))
        print(f"step {min(steps):.3f}..{max(steps):.3f} mV, up {sum(steps[32:]):.2f}, "
              f"down {sum(steps[:32]):.2f}")
        return
    text = generate()
    a.out.write_text(text)
    n = sum(1 for ln in text.splitlines() if ln.startswith("xr"))
    print(f"wrote {a.out} ({n} resistor units)")


if __name__ == "__main__":
    main()
