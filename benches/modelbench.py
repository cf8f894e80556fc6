"""The error model's parameters at one corner: the bench `model`.

The block benches are held at the whole circuit's operating point at each temperature. Each
mismatch seed runs them at 27 C only (their errors held flat over T), and mirror and pnp
copies at every temperature (their errors become the model's curves).
"""

from __future__ import annotations

import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import tcbench
from benches.figures import report
from benches.tcbench import ROOT, BenchError, env
from micvref import model, trim

SEEDS = list(range(1, 21))
I_A = [1e-6, 2e-6, 4e-6]
ARRAY = 8
# copies of Q1, of the array and of the mirror in each seed's over-T deck, for more parts
PNP_GROUPS = 12
MIRROR_COPIES = 4
# inputs whose seeds' errors become the model's curves over temperature
FOLLOW_T = ("vbe1_v", "vbe8_v", "r_rel", "m4_rel", "m5_rel", "m6_rel", "m7_rel")
# the seeds' block benches: their op at 27 C (the offsets, drawn flat)
SEED_TEMPS = [27.0]
# the principal components kept: all but this share of the seeds' squared error
UNEXPLAINED = 1e-3
STRING = 8
I_STRING = 2e-6
# G1B - G1A = FEEDBACK (GP's target - GP): GP then sits e1 / FEEDBACK off its target, which
# moves e1 by that over OP1's gain (under 0.1 uV); a larger FEEDBACK left Newton short of
# convergence at each temperature. An op-amp further than BALANCE_V off is not in balance.
FEEDBACK = 1.0
BALANCE_V = 20e-3
# the offsets are microvolts at the operating point: tighter than the corner's reltol
RELTOL = 1e-6
MIRROR_DEV = "msky130_fd_pr__pfet_01v8_lvt"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
UNIT = "sky130_fd_pr__res_high_po w=2.0 l=18.5"

# ---- the whole circuit: what each temperature keeps ----------------------------------
CIRCUIT = {
    "ea": "v(xdut.ea)", "eb": "v(xdut.eb)", "nt": "v(xdut.nt)", "vref": "v(vref)",
    "g1a": "v(xdut.g1a)", "g1b": "v(xdut.g1b)", "gp": "v(xdut.gp)", "gn": "v(xdut.gn)",
    "vc": "v(xdut.vc)", "nb": "v(xdut.nb)", "nbt": "v(xdut.nbt)", "ibn": "v(xdut.ibn)",
    "ib": "v(xdut.ib)", "iref_v": "v(iref)", "iref": "i(viref)",
    "i_inj": "i(v.xdut.vinj)", "i_injn": "i(v.xdut.vinjn)", "i_core": "i(v.xdut.vcore)",
    "e1_loop": "v(xdut.g1b) - v(xdut.g1a)", "e2_loop": "v(xdut.nt) - v(xdut.ea)",
}
CIRCUIT.update({f"i_mp{k}": f"@m.xdut.xmir.xmc{k}.{MIRROR_DEV}[id]" for k in range(1, 8)})


def circuit_lines(settle: bool) -> tuple[list[str], list[str]]:
    """Lines to save before the sweep and to print after each point ('mbp T values')."""
    names = list(CIRCUIT)
    probes = [e for e in CIRCUIT.values() if e.startswith("@")]
    before = ["save all " + " ".join(probes)] if settle else []
    after = []
    for k, name in enumerate(names):
        expr = CIRCUIT[name]
        if settle:
            after += [f"  let mbq = {expr}", f"  let mbp_{k} = mbq[n]"]
        else:
            after += [f"  let mbp_{k} = {expr}"]
    after += ['  echo "mbp $t ' + " ".join(f"$&mbp_{k}" for k in range(len(names))) + '"']
    return before, after


def circuit_deck(code: int, temps: list[float], nodesets: list[str] = (), settle: bool = False) -> str:
    """The tc bench's deck with the operating point's nodes and currents printed too."""
    text = tcbench.deck(code, temps, nodesets, settle)
    before, after = circuit_lines(settle)
    lines = text.splitlines()
    tcp = [i for i, line in enumerate(lines) if line.lstrip().startswith('echo "tcp ')]
    loop = [i for i, line in enumerate(lines) if line.startswith("foreach t ")]
    if len(tcp) != 1 or len(loop) != 1:
        raise BenchError("the tc bench's deck changed shape: no single 'tcp' line in one loop")
    lines[tcp[0] + 1:tcp[0] + 1] = after
    lines[loop[0]:loop[0]] = before
    return "\n".join(lines) + "\n"


def whole_circuit(folder: Path) -> dict:
    """Reading, pick and the sweep at the picked code, as the tc bench does them, with each
    temperature's operating point as arrays named as CIRCUIT."""
    ladder = trim.read_ladder()
    read = tcbench.simulate(folder, "mb_read", tcbench.deck(trim.DEFAULT_CODE, [tcbench.T_TRIM]), 1)
    tcbench.check_on(read, "reading at code 32")
    reading = float(read[0, 1])
    code = trim.pick_code(reading, ladder)
    nodesets = tcbench.nodesets_from(folder / "op.dat")
    temps = sorted(set(np.arange(tcbench.T_LO, tcbench.T_HI + 1, tcbench.T_STEP).tolist())
                   | {tcbench.T_TRIM})
    width = len(CIRCUIT)
    sweep = tcbench.simulate(folder, "mb_sweep", circuit_deck(code, temps, nodesets),
                             len(temps), op_may_fail=True)
    log = (folder / "mb_sweep.log").read_text()
    ops = tcbench.tagged(log, "mbp", width, len(temps), may_fail=True)
    bad = tcbench.off_points(sweep) | np.isnan(ops).any(axis=1)
    redo = [t for t, b in zip(temps, bad) if b]
    by_transient = tcbench.transient_points(log, bad)
    if redo:
        settled = tcbench.simulate(folder, "mb_settle", circuit_deck(code, redo, settle=True), len(redo))
        ops_settled = tcbench.tagged((folder / "mb_settle.log").read_text(), "mbp", width, len(redo))
        for row, op in zip(settled, ops_settled):
            sweep[temps.index(row[0])] = row
            ops[temps.index(op[0])] = op
    tcbench.check_on(sweep, f"sweep at code {code}")
    if not np.allclose(sweep[:, 0], ops[:, 0]) or not np.isfinite(ops).all():
        raise BenchError("the sweep's operating points do not line up with its temperatures")
    op = {name: ops[:, k + 1] for k, name in enumerate(CIRCUIT)}
    for k in range(1, 8):
        op[f"i_mp{k}"] = source_current(op[f"i_mp{k}"])
    if not np.allclose(op["i_mp1"], op["i_core"], rtol=1e-3, atol=0):
        raise BenchError("the mirror's probe of MP1 disagrees with the core's ammeter")
    return {"reading": reading, "code": code, "temps": temps, "points_by_transient": by_transient,
            "nodesets": nodesets,
            "vref": sweep[:, 1], "iref": sweep[:, 2], "op": op}


def source_current(i_drain) -> np.ndarray:
    """A pfet's current out of its drain: the kit's pfet reports id positive for it (as
    the core's ammeter reads MP1); an output that sinks current is an error."""
    i = np.asarray(i_drain, dtype=float)
    if not np.all(i > 0):
        raise BenchError("a mirror output carries no current out of its drain")
    return i


# ---- the block benches ---------------------------------------------------------------
def held(name: str, node: str, key: str, kind: str = "v") -> tuple[str, str, str, str]:
    """A source (a B source) that holds node at the operating point's key: a voltage, or
    with kind 'i' a current out of node."""
    return name, node, key, kind


def bits(code: int) -> list[int]:
    return [(code >> b) & 1 for b in range(6)]


def op1_bench() -> tuple[list[str], list[tuple]]:
    """OP1: its cell and the core's pair; G1B follows G1A by FEEDBACK (GP's target - GP)."""
    lines = [
        "* ---- op1: the core's pair (G1A, G1B from sources) and the cell; the mirror as its load",
        "xo1core VDD 0 o1_ea o1_eb o1_nt o1_vref TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 o1_tapo o1_ear "
        "o1_g1a o1_g1b o1_d1a o1_d1b o1_s1 core",
        "xo1 VDD 0 o1_nbt o1_ibn VDD o1_d1a o1_d1b o1_s1 o1_gp o1_x op1",
        "xo1mir VDD 0 0 VDD o1_gp o1_gn o1_vc o1_ea o1_eb o1_nt o1_vref o1_iref o1_ib o1_ibn mirror",
        f"eo1_fb o1_g1b o1_g1a o1_gpref o1_gp {FEEDBACK:g}",
    ]
    sources = [held("bo1_g1a", "o1_g1a", "g1a"), held("bo1_gpref", "o1_gpref", "gp"),
               held("bo1_nbt", "o1_nbt", "nbt"), held("bo1_ibn", "o1_ibn", "ibn"),
               held("bo1_gn", "o1_gn", "gn"), held("bo1_vc", "o1_vc", "vc"),
               held("bo1_ea", "o1_ea", "ea"), held("bo1_eb", "o1_eb", "eb"),
               held("bo1_nt", "o1_nt", "nt"), held("bo1_vref", "o1_vref", "vref"),
               held("bo1_iref", "o1_iref", "iref_v"), held("bo1_ib", "o1_ib", "ib"),
               held("bo1_inj", "o1_gp", "i_inj", "i")]
    return lines, sources


def op2_bench() -> tuple[list[str], list[tuple]]:
    """OP2: NT follows INN (EA) by FEEDBACK (GN's target - GN); the mirror as its load."""
    lines = [
        "* ---- op2: the cell, NT driven from INN; the mirror as its load",
        "xo2 VDD 0 o2_nb o2_inn o2_nt o2_gn op2",
        "xo2mir VDD 0 0 VDD o2_gp o2_gn o2_vc o2_inn o2_eb o2_ntm o2_vref o2_iref o2_ib o2_ibn mirror",
        f"eo2_fb o2_nt o2_inn o2_gnref o2_gn {FEEDBACK:g}",
    ]
    sources = [held("bo2_inn", "o2_inn", "ea"), held("bo2_gnref", "o2_gnref", "gn"),
               held("bo2_nb", "o2_nb", "nb"), held("bo2_gp", "o2_gp", "gp"),
               held("bo2_vc", "o2_vc", "vc"), held("bo2_eb", "o2_eb", "eb"),
               held("bo2_ntm", "o2_ntm", "nt"), held("bo2_vref", "o2_vref", "vref"),
               held("bo2_iref", "o2_iref", "iref_v"), held("bo2_ib", "o2_ib", "ib"),
               held("bo2_ibn", "o2_ibn", "ibn"), held("bo2_inj", "o2_gn", "i_injn", "i")]
    return lines, sources


def mirror_bench() -> tuple[list[str], list[tuple]]:
    lines = ["* ---- mirror: gates driven, every output held",
             "xmi VDD 0 0 VDD mi_gp mi_gn mi_vc mi_ea mi_eb mi_nt mi_vref mi_iref mi_ib mi_ibn mirror"]
    sources = [held(f"bmi_{n}", f"mi_{n}", k) for n, k in
               [("gp", "gp"), ("gn", "gn"), ("vc", "vc"), ("ea", "ea"), ("eb", "eb"), ("nt", "nt"),
                ("vref", "vref"), ("iref", "iref_v"), ("ib", "ib"), ("ibn", "ibn")]]
    return lines, sources


def pnp_bench() -> list[str]:
    lines = ["* ---- pnp: one unit, and eight separate units in parallel, at each current"]
    for j, i in enumerate(I_A):
        lines += [f"xpu{j} 0 0 pu{j} {PNP}", f"ipu{j} 0 pu{j} dc {i:g}"]
        lines += [f"xpa{j}_{u} 0 0 pa{j} {PNP}" for u in range(ARRAY)]
        lines += [f"ipa{j} 0 pa{j} dc {i:g}"]
    return lines


def pnp_copies(op: dict, temps: list[float]) -> list[str]:
    """Copies of Q1 at I(MP1) and of the array of eight at I(MP2), the core's own currents
    at each temperature (emitter currents, so held as negative currents out of the node)."""
    lines = ["* ---- pnp copies: Q1 and the array of eight at the core's currents"]
    i1 = [-value_at(op, "i_mp1", k) for k in range(len(temps))]
    i2 = [-value_at(op, "i_mp2", k) for k in range(len(temps))]
    for g in range(PNP_GROUPS):
        lines += [f"xqu{g} 0 0 qu{g} {PNP}", held_source(f"bqu{g}", f"qu{g}", "i", temps, i1)]
        lines += [f"xqa{g}_{u} 0 0 qa{g} {PNP}" for u in range(ARRAY)]
        lines += [held_source(f"bqa{g}", f"qa{g}", "i", temps, i2)]
    return lines


def unit_bench() -> list[str]:
    lines = ["* ---- unit: a string of separate units from a current source"]
    nodes = [f"ru{u}" for u in range(STRING)] + ["0"]
    lines += [f"xru{u} {nodes[u]} {nodes[u + 1]} 0 {UNIT}" for u in range(STRING)]
    return lines + [f"iru 0 ru0 dc {I_STRING:g}"]


# the copy ratios: (output, reference, nominal); printed less their nominal, for digits
RATIOS = {"r_mirror": (1, 2, 1.0), "m4": (4, 2, 1.0), "m5": (5, 3, 1.0), "m6": (6, 2, 1.3),
          "m7": (7, 3, 0.9)}
MIRROR_PROBE = "@m.xmi.xmc{k}." + MIRROR_DEV + "[id]"
BLOCK_COLUMNS = (["e1", "gp", "e2", "gn"] + [f"i_mp{k}" for k in range(1, 8)]
                 + [f"d_{r}" for r in RATIOS]
                 + [f"vbe_u{j}" for j in range(len(I_A))] + [f"vbe_a{j}" for j in range(len(I_A))]
                 + [f"r_drop{u}" for u in range(STRING)])
BLOCK_EXPR = (["v(o1_g1b) - v(o1_g1a)", "v(o1_gp)", "v(o2_nt) - v(o2_inn)", "v(o2_gn)"]
              + [MIRROR_PROBE.format(k=k) for k in range(1, 8)]
              + [f"{MIRROR_PROBE.format(k=a)} / {MIRROR_PROBE.format(k=b)} - {n:g}"
                 for a, b, n in RATIOS.values()]
              + [f"v(pu{j})" for j in range(len(I_A))] + [f"v(pa{j})" for j in range(len(I_A))]
              + [f"v(ru{u}) - v(ru{u + 1})" for u in range(STRING - 1)] + [f"v(ru{STRING - 1})"])


# the whole circuit's instances and nets as each block bench names them
INSTANCES = {"xop1": ["xo1"], "xop2": ["xo2"], "xmir": ["xo1mir", "xo2mir", "xmi"],
             "xcore": ["xo1core"]}
NETS = {"gp": ["o1_gp"], "g1b": ["o1_g1b", "o1_tapo"], "g1a": ["o1_ear"], "d1a": ["o1_d1a"],
        "d1b": ["o1_d1b"], "s1": ["o1_s1"], "x1": ["o1_x"], "gn": ["o2_gn"], "nt": ["o2_nt"]}


def bench_nodesets(nodesets: list[str]) -> list[str]:
    """The whole circuit's 'v(xdut.NODE)=value' nodesets renamed to the block benches' nodes."""
    out = []
    for item in nodesets:
        m = re.fullmatch(r"v\(xdut\.([^)]+)\)=(\S+)", item)
        if not m:
            continue
        path, value = m.groups()
        head, _, rest = path.partition(".")
        if rest and head in INSTANCES:
            out += [f"v({inst}.{rest})={value}" for inst in INSTANCES[head]]
        elif not rest and head in NETS:
            out += [f"v({net})={value}" for net in NETS[head]]
    return out


def value_at(op: dict, key: str, k: int) -> float:
    value = float(op[key][k])
    if not np.isfinite(value):
        raise BenchError(f"the operating point has no {key} at point {k}")
    return value


def segments(temps: list[float], t_ref: float) -> list[tuple[float, float, int]]:
    """The temperatures as runs (start, step, count) that leave t_ref outwards: an op at
    t_ref, a dc sweep down from below it, one up from above it."""
    below = sorted((t for t in temps if t < t_ref), reverse=True)
    above = sorted(t for t in temps if t > t_ref)
    runs = [(t_ref, 0.0, 1)] if t_ref in temps else []
    for side in (below, above):
        if not side:
            continue
        steps = np.diff(side) if len(side) > 1 else np.array([0.0])
        if not np.allclose(steps, steps[0]):
            raise BenchError(f"temperatures {side} are not evenly spaced")
        runs.append((side[0], float(steps[0]), len(side)))
    if sum(n for _, _, n in runs) != len(set(temps)):
        raise BenchError(f"temperatures {temps} do not split into runs")
    return runs


def held_source(name: str, node: str, kind: str, temps: list[float], values) -> str:
    """A source at the operating point, as a table on the temperature when there are several."""
    if len(temps) == 1:
        expr = f"{float(values[0]):.9g}"
    else:
        expr = "pwl(temper, " + ", ".join(f"{t:g}, {float(v):.9g}" for t, v in zip(temps, values)) + ")"
    return f"{name} {node} 0 {kind} = {expr}"


def block_deck(header: str, op: dict, temps: list[float], code: int, nodesets: list[str]) -> str:
    """One deck of the five block benches, the held sources following each temperature's
    operating point: an op at 27 C from the whole circuit's nodesets there, then dc sweeps
    of the temperature away from it; prints 'mbb T BLOCK_COLUMNS'."""
    parts = [op1_bench(), op2_bench(), mirror_bench()]
    sources = [s for _, group in parts for s in group]
    includes = [header, env("SIGNOFF_NETLIST")]
    includes += [str(ROOT / "blocks" / f"{cell}.spice") for cell in tcbench.OTHER_CELLS]
    lines = [f"* micvref model bench: block benches at code {code}, {min(temps):g}..{max(temps):g} C"]
    lines += [f'.include "{path}"' for path in includes]
    lines += ["vdd VDD 0 {vdd}"]
    lines += [f"vtrim{b} TRIM{b} 0 dc {{vdd*{bit}}}" for b, bit in enumerate(bits(code))]
    for text, _ in parts:
        lines += text
    for name, node, key, kind in sources:
        values = [value_at(op, key, k) for k in range(len(temps))]
        lines += [held_source(name, node, kind, temps, values)]
    lines += pnp_bench() + unit_bench()
    lines += [f".nodeset {n}" for n in bench_nodesets(nodesets)]
    probes = [MIRROR_PROBE.format(k=k) for k in range(1, 8)]
    # Newton, gmin stepping, source stepping; the 2 ns transient op that ngspice then falls
    # back to fails, and so does the run
    lines += [".control", "set num_threads=1", f"option reltol={RELTOL:g}", "optran 1 1 1 1n 2n 0",
              "save all " + " ".join(probes)]
    lines += sweeps(temps, BLOCK_EXPR, "mbb")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweeps(temps: list[float], exprs: list[str], tag: str) -> list[str]:
    """Control lines: an op at 27 C, dc sweeps of the temperature away from it, and a
    'tag T values' line for each point."""
    lines = []
    for start, step, count in segments(temps, tcbench.T_TRIM):
        if count == 1:
            lines += [f"option temp={start:g}", "op"]
        else:
            # each sweep starts from an op at 27 C, not from where the last one ended
            lines += [f"option temp={tcbench.T_TRIM:g}", "op",
                      f"dc temp {start:g} {start + step * (count - 1):g} {step:g}"]
        lines += [f"let mbb_{c} = {e}" for c, e in enumerate(exprs)]
        echo = " ".join(f"$&mbx_{c}" for c in range(len(exprs)))
        if count == 1:
            lines += [f"let mbx_{c} = mbb_{c}" for c in range(len(exprs))]
            lines += [f'echo "{tag} {start:g} {echo}"']
            continue
        lines += ["let mbk = 0", "while mbk < length(mbb_0)", f"  let mbt = {start:g} + {step:g} * mbk"]
        lines += [f"  let mbx_{c} = mbb_{c}[mbk]" for c in range(len(exprs))]
        lines += [f'  echo "{tag} $&mbt {echo}"', "  let mbk = mbk + 1", "end"]
    return lines


OVER_T_COLUMNS = ([f"d{c}_{r}" for c in range(MIRROR_COPIES) for r in RATIOS]
                  + [f"vq1_{g}" for g in range(PNP_GROUPS)] + [f"vq8_{g}" for g in range(PNP_GROUPS)])


def mirror_copy(c: int) -> tuple[list[str], list[tuple], str]:
    """The mirror bench as copy c (its own instance and nets), and its probe."""
    lines, sources = mirror_bench()
    lines = [line.replace("xmi ", f"xmi{c} ").replace("mi_", f"mi{c}_") for line in lines]
    sources = [(name.replace("bmi_", f"bmi{c}_"), node.replace("mi_", f"mi{c}_"), key, kind)
               for name, node, key, kind in sources]
    return lines, sources, MIRROR_PROBE.replace("xmi.", f"xmi{c}.")


def over_t_deck(header: str, op: dict, temps: list[float], nodesets: list[str]) -> str:
    """Copies of the mirror bench and of the pnps, whose errors follow temperature, at each of
    the sweep's temperatures as the block benches run them; prints 'mbt T OVER_T_COLUMNS'."""
    lines = [f"* micvref model bench: mirror and pnp copies, {min(temps):g}..{max(temps):g} C",
             f'.include "{header}"', f'.include "{ROOT / "blocks" / "mirror.spice"}"',
             "vdd VDD 0 {vdd}"]
    exprs, probes = [], []
    mirror_sets = [n for n in bench_nodesets(nodesets) if n.startswith("v(xmi.")]
    for c in range(MIRROR_COPIES):
        text, sources, probe = mirror_copy(c)
        lines += text
        for name, node, key, kind in sources:
            lines += [held_source(name, node, kind, temps, [value_at(op, key, k) for k in range(len(temps))])]
        lines += [f".nodeset {n.replace('v(xmi.', f'v(xmi{c}.')}" for n in mirror_sets]
        exprs += [f"{probe.format(k=a)} / {probe.format(k=b)} - {n:g}" for a, b, n in RATIOS.values()]
        probes += [probe.format(k=k) for k in range(1, 8)]
    lines += pnp_copies(op, temps)
    exprs += [f"v(qu{g})" for g in range(PNP_GROUPS)] + [f"v(qa{g})" for g in range(PNP_GROUPS)]
    lines += [".control", "set num_threads=1", f"option reltol={RELTOL:g}", "optran 1 1 1 1n 2n 0",
              "save all " + " ".join(probes)]
    lines += sweeps(temps, exprs, "mbt") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def over_t_figures(table: np.ndarray) -> dict:
    """Each mirror copy's ratios and each pnp copy's Vbe from an over-T deck's table (rows:
    temperatures; in the figures, rows are copies)."""
    col = {c: table[:, k + 1] for k, c in enumerate(OVER_T_COLUMNS)}
    return {**{f"{r}_t": np.array([n + col[f"d{c}_{r}"] for c in range(MIRROR_COPIES)])
               for r, (_, _, n) in RATIOS.items()},
            "vq1": np.array([col[f"vq1_{g}"] for g in range(PNP_GROUPS)]),
            "vq8": np.array([col[f"vq8_{g}"] for g in range(PNP_GROUPS)])}


def run_deck(folder: Path, name: str, text: str, points: int, tag: str = "mbb",
             width: int = len(BLOCK_COLUMNS)) -> np.ndarray:
    """A deck's table of 'tag' lines, by temperature; a failed run, an error in its log or a
    missing line is an error."""
    log = tcbench.ngspice(folder, name, text)
    try:
        table = tcbench.tagged(log, tag, width, points)
    except BenchError as exc:
        raise BenchError(f"{name}: {exc}") from None
    return table[np.argsort(table[:, 0], kind="stable")]


def with_mismatch(header: str, seed: int) -> str:
    """The corner's header with the kit's mismatch on and the given seed."""
    text, n = re.subn(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)0\b", r"\g<1>1", header)
    if n != 1:
        raise BenchError(f"the header sets MC_MM_SWITCH=0 {n} times, not once")
    text, n = re.subn(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if n == 0:
        text += f".option seed={seed}\n"
    elif n > 1:
        raise BenchError("the header sets the seed more than once")
    return text


def block_figures(table: np.ndarray) -> dict:
    """The model's quantities from a table of BLOCK_COLUMNS, one row a point."""
    col = {c: table[:, k + 1] for k, c in enumerate(BLOCK_COLUMNS)}
    mp = {k: source_current(col[f"i_mp{k}"]) for k in range(1, 8)}
    drops = [col[f"r_drop{u}"] for u in range(STRING)]
    return {
        "e1": col["e1"], "e2": col["e2"], "gp": col["gp"], "gn": col["gn"],
        **{r: n + col[f"d_{r}"] for r, (_, _, n) in RATIOS.items()},
        "i_mp": mp,
        "vbe_unit": [col[f"vbe_u{j}"] for j in range(len(I_A))],
        "vbe_array": [col[f"vbe_a{j}"] for j in range(len(I_A))],
        "unit_ohm_each": np.array(drops) / I_STRING,
    }


def mirror_ratios(i: dict) -> dict:
    """The model's copy ratios from I(MP1)..I(MP7)."""
    return {r: i[a] / i[b] for r, (a, b, _) in RATIOS.items()}


def check_balance(fig: dict, op: dict) -> None:
    """Each op-amp's output within BALANCE_V of the circuit's: in its linear range."""
    for out in ("gp", "gn"):
        miss = np.abs(fig[out] - np.asarray(op[out]))
        if not np.all(miss <= BALANCE_V):
            raise BenchError(f"{out} did not reach the circuit's value in the block bench "
                             f"(off by {np.nanmax(miss) * 1e3:.3g} mV)")


def sample_sigma(values) -> float:
    """Sample standard deviation (N - 1); fewer than two or non-finite values are an error."""
    v = np.asarray(values, dtype=float)
    if v.size < 2 or not np.isfinite(v).all():
        raise BenchError(f"a sigma needs two or more finite values, got {v.tolist()}")
    return float(np.std(v, ddof=1))


def pooled_sigma(groups) -> float:
    """One sigma from several instances' samples, each about its own mean (rows = instances)."""
    g = np.asarray(groups, dtype=float)
    if g.ndim != 2 or g.shape[1] < 2 or not np.isfinite(g).all():
        raise BenchError("a pooled sigma needs two or more finite samples of each instance")
    dev = g - g.mean(axis=1, keepdims=True)
    return float(np.sqrt((dev ** 2).sum() / (g.shape[0] * (g.shape[1] - 1))))


def sigmas(samples: list[dict], k: int = 0) -> dict:
    """The model's sigma block from the block figures of each seed, at point k (27 C)."""
    one = lambda key: np.array([s[key][k] for s in samples])
    rel = lambda key: sample_sigma(one(key)) / abs(float(np.mean(one(key))))
    units = np.array([s["unit_ohm_each"][:, k] for s in samples]).T
    out = {"op1_vos_v": sample_sigma(one("e1")), "op2_vos_v": sample_sigma(one("e2")),
           "unit_rel": pooled_sigma(units / units.mean(axis=1, keepdims=True))}
    out.update({f"{r}_rel": rel(r) for r in ("r_mirror", "m4", "m5", "m6", "m7")})
    if not all(v > 0 for v in out.values()):
        raise BenchError(f"a sigma is zero: the mismatch did not take ({out})")
    return out


# what the seeds' block benches give the errors (errors_over_t), and the inputs that the
# over-T deck measures at every temperature
SEEDED = ("e1", "e2", "r_mirror", "m4", "m5", "m6", "m7", "unit_ohm_each")
OVER_T_INPUTS = ("vbe1_v", "vbe8_v", "r_rel", "m4_rel", "m5_rel", "m6_rel", "m7_rel")


def on_grid(dev, name: str, temps: list[float]) -> np.ndarray:
    """An input's errors on the sweep's temperatures: the over-T deck's are measured there; a
    block bench's at SEED_TEMPS, linear between them, which must span the sweep."""
    dev = np.asarray(dev, dtype=float)
    if name in OVER_T_INPUTS:
        return dev
    if len(SEED_TEMPS) < 2 or SEED_TEMPS[0] > temps[0] or SEED_TEMPS[-1] < temps[-1]:
        raise BenchError(f"{name} follows temperature, but the seeds' block benches run only at "
                         f"{SEED_TEMPS} C")
    return np.array([np.interp(temps, SEED_TEMPS, row) for row in dev])


def errors_over_t(samples: list[dict], nominal: dict) -> dict:
    """Each seed's error against the nominal deck at each temperature it ran, as the model's
    inputs (rows: parts, columns: temperatures): offsets and Vbe in V, ratios relative;
    the offsets from the block benches, the copies and Vbe from the over-T deck, whose pnp
    copies give PNP_GROUPS parts a seed."""
    copies = lambda key: np.concatenate([s[key] / nominal[key] - 1 for s in samples])
    out = {"e1_v": np.array([s["e1"] - nominal["e1"] for s in samples]),
           "e2_v": np.array([s["e2"] - nominal["e2"] for s in samples]),
           "r_rel": copies("r_mirror_t"), "m4_rel": copies("m4_t"), "m5_rel": copies("m5_t"),
           "m6_rel": copies("m6_t"), "m7_rel": copies("m7_t"),
           "vbe1_v": np.concatenate([s["vq1"] - nominal["vq1"] for s in samples]),
           "vbe8_v": np.concatenate([s["vq8"] - nominal["vq8"] for s in samples])}
    units = np.concatenate([s["unit_ohm_each"] / nominal["unit_ohm_each"] - 1 for s in samples])
    out["unit_rel"] = units
    for name, dev in out.items():
        if not np.isfinite(dev).all() or not np.any(dev != 0):
            raise BenchError(f"{name}: the mismatch did not take, or a point is missing")
    return out


def components(dev, unexplained: float = UNEXPLAINED) -> tuple[np.ndarray, float]:
    """The principal components of parts' error curves about the nominal (rows: parts),
    each scaled to 1 sigma, the fewest that leave at most `unexplained` of the squared
    error; signed so that each is largest positive. Also the share they leave."""
    d = np.asarray(dev, dtype=float)
    if d.ndim != 2 or d.shape[0] < 2 or not np.isfinite(d).all():
        raise BenchError("components need two or more finite curves")
    _, sv, vt = np.linalg.svd(d, full_matrices=False)
    power = sv ** 2
    if not power.sum() > 0:
        raise BenchError("components of curves that are all zero")
    left = 1 - np.cumsum(power) / power.sum()
    keep = int(np.argmax(left <= unexplained)) + 1
    if keep > model.MAX_COMPONENTS:
        raise BenchError(f"{keep} components needed, more than the model takes "
                         f"({model.MAX_COMPONENTS})")
    comps = sv[:keep, None] * vt[:keep] / math.sqrt(d.shape[0])
    comps *= np.sign(comps[np.arange(keep), np.argmax(np.abs(comps), axis=1)])[:, None]
    return comps, float(max(left[keep - 1], 0.0))


def rms(dev, axis=0) -> np.ndarray:
    """Root mean square about the nominal (the model's sigma of draws about its nominal)."""
    return np.sqrt(np.mean(np.asarray(dev, dtype=float) ** 2, axis=axis))


def core_gen():
    spec = importlib.util.spec_from_file_location("core_gen", ROOT / "blocks" / "core_gen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(folder: Path) -> tuple[dict, dict]:
    """The model's parameters, and the whole circuit's own offsets and ratio to check the
    block benches against."""
    folder = Path(folder)
    header_path = Path(env("SIGNOFF_HEADER"))
    header = header_path.read_text()
    circ = whole_circuit(folder)
    op, temps, code, nodesets = circ["op"], circ["temps"], circ["code"], circ["nodesets"]
    table = run_deck(folder, "mb_blocks", block_deck(str(header_path), op, temps, code, nodesets),
                     len(temps))
    if not np.allclose(table[:, 0], temps):
        raise BenchError("the block benches' temperatures do not line up with the sweep's")
    fig = block_figures(table)
    check_balance(fig, op)

    at = [temps.index(t) for t in SEED_TEMPS]
    op_seed = {key: np.asarray(v)[at] for key, v in op.items()}
    nominal = {key: np.asarray(fig[key])[..., at] for key in SEEDED}
    over_t = lambda path, name: over_t_figures(run_deck(
        folder, name, over_t_deck(str(path), op, temps, nodesets), len(temps), "mbt", len(OVER_T_COLUMNS)))
    nominal.update(over_t(header_path, "mb_over_t"))
    samples = []
    for seed in SEEDS:
        path = folder / f"mb_header_seed{seed}.spice"
        path.write_text(with_mismatch(header, seed))
        deck = block_deck(str(path), op_seed, SEED_TEMPS, code, nodesets)
        seeded = run_deck(folder, f"mb_seed{seed}", deck, len(SEED_TEMPS))
        sample = block_figures(seeded)
        check_balance(sample, op_seed)
        sample.update(over_t(path, f"mb_over_t_seed{seed}"))
        samples.append(sample)
    dev = errors_over_t(samples, nominal)
    curves, unexplained = {}, {}
    for name in FOLLOW_T:
        curves[name], unexplained[name] = components(on_grid(dev[name], name, temps))

    gen = core_gen()
    params = {
        "corner": env("SIGNOFF_CORNER"), "vdd": float(env("SIGNOFF_VDD")),
        "temps_c": [float(t) for t in temps],
        "r1_units": [float(x) for x in gen.taps()][::-1],
        "r2_units": float(gen.value(gen.R2)), "r3_units": float(gen.value(gen.R3)),
        "unit_ohm": fig["unit_ohm_each"].mean(axis=0).tolist(),
        "pnp": {"i_a": I_A,
                "vbe_unit_v": [v.tolist() for v in fig["vbe_unit"]],
                "vbe_array_v": [v.tolist() for v in fig["vbe_array"]]},
        "op1_vos_v": fig["e1"].tolist(), "op2_vos_v": fig["e2"].tolist(),
        **{k: fig[k].tolist() for k in RATIOS},
        "sigma": {"seeds": SEEDS, **sigmas(samples, SEED_TEMPS.index(tcbench.T_TRIM))},
        "curves": {name: comps.tolist() for name, comps in curves.items()},
        "transistors": {"reading_v": circ["reading"], "code": code,
                        "vref_v": circ["vref"].tolist(), "iref_a": circ["iref"].tolist()},
    }
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    check = {"e1": op["e1_loop"], "e2": op["e2_loop"],
             "r_mirror": mirror_ratios({k: op[f"i_mp{k}"] for k in range(1, 8)})["r_mirror"],
             "points_by_transient": circ["points_by_transient"],
             "errors": dev, "unexplained": unexplained, "seed_temps": SEED_TEMPS}
    return params, check


def measure(folder: Path) -> dict:
    """The model's parameters at this corner (also written to folder/model_params.json)."""
    return run(folder)[0]


# where the seeds' errors are printed: the ends and the trim
ENDS = {"m40": -40.0, "27": 27.0, "125": 125.0}


def at_ends_figures(p: dict, check: dict) -> dict:
    """The seeds' errors at -40, 27 and 125 C (sigma about the nominal) and their drift from
    27 C where they were measured there; what is left of dVbe's after its PTAT part (its
    27 C error scaled by T/T0); and the model's dVbe sigma at the same points."""
    temps = p["temps_c"]
    dev = check["errors"]
    t_k = np.asarray(temps) + model.KELVIN
    t0 = model.T_TRIM_C + model.KELVIN
    k = {tag: temps.index(t) for tag, t in ENDS.items()}
    dvbe = dev["vbe1_v"] - dev["vbe8_v"]
    model_dvbe = np.hypot(model.curve_sigma(p, "vbe1_v", temps), model.curve_sigma(p, "vbe8_v", temps))
    out = {}
    for tag in ENDS:
        out[f"sigma_q1_{tag}_uv"] = float(rms(dev["vbe1_v"][:, k[tag]])) * 1e6
        out[f"sigma_q8_{tag}_uv"] = float(rms(dev["vbe8_v"][:, k[tag]])) * 1e6
        out[f"sigma_dvbe_{tag}_uv"] = float(rms(dvbe[:, k[tag]])) * 1e6
        out[f"model_sigma_dvbe_{tag}_uv"] = float(model_dvbe[k[tag]]) * 1e6
    for tag in ("m40", "125"):
        out[f"dvbe_not_ptat_{tag}_uv"] = float(rms(dvbe[:, k[tag]] - dvbe[:, k["27"]] * t_k[k[tag]] / t0)) * 1e6
    seed_temps = list(check["seed_temps"])
    for name, scale, unit in (("e1_v", 1e6, "uv"), ("e2_v", 1e6, "uv"), ("r_rel", 100, "pct"),
                              ("m4_rel", 100, "pct"), ("m5_rel", 100, "pct"), ("m6_rel", 100, "pct"),
                              ("m7_rel", 100, "pct"), ("unit_rel", 100, "pct")):
        grid = temps if name in OVER_T_INPUTS else seed_temps
        if not all(t in grid for t in ENDS.values()):
            continue
        short = name.rsplit("_", 1)[0]
        d = dev[name]
        j = {tag: grid.index(t) for tag, t in ENDS.items()}
        for tag in ENDS:
            out[f"sigma_{short}_{tag}_{unit}"] = float(rms(d[:, j[tag]])) * scale
        for tag in ("m40", "125"):
            out[f"drift_{short}_{tag}_{unit}"] = float(rms(d[:, j[tag]] - d[:, j["27"]])) * scale
    out.update({f"components_{name}": len(p["curves"][name]) for name in p["curves"]})
    out["unexplained_max"] = max(check["unexplained"].values())
    return out


def param_figures(p: dict, check: dict) -> dict:
    k = p["temps_c"].index(float(tcbench.T_TRIM))
    s, vbe, arr = p["sigma"], p["pnp"]["vbe_unit_v"][1], p["pnp"]["vbe_array_v"][1]
    worst = lambda name, key: float(np.max(np.abs(np.asarray(p[key]) - check[name])))
    return {
        "reading_mv": p["transistors"]["reading_v"] * 1e3,
        "trim_code": p["transistors"]["code"],
        "e1_27_uv": p["op1_vos_v"][k] * 1e6,
        "e2_27_uv": p["op2_vos_v"][k] * 1e6,
        "e1_vs_circuit_uv": worst("e1", "op1_vos_v") * 1e6,
        "e2_vs_circuit_uv": worst("e2", "op2_vos_v") * 1e6,
        "r_mirror_27": p["r_mirror"][k],
        "r_mirror_vs_circuit_ppm": worst("r_mirror", "r_mirror") * 1e6,
        "m4_27": p["m4"][k], "m5_27": p["m5"][k], "m6_27": p["m6"][k], "m7_27": p["m7"][k],
        "unit_ohm_27": p["unit_ohm"][k],
        "vbe_unit_2u_27_mv": vbe[k] * 1e3,
        "dvbe_2u_27_mv": (vbe[k] - arr[k]) * 1e3,
        "sigma_e1_mv": s["op1_vos_v"] * 1e3, "sigma_e2_mv": s["op2_vos_v"] * 1e3,
        "sigma_unit_pct": s["unit_rel"] * 100,
        "sigma_r_mirror_pct": s["r_mirror_rel"] * 100, "sigma_m4_pct": s["m4_rel"] * 100,
        "sigma_m5_pct": s["m5_rel"] * 100, "sigma_m6_pct": s["m6_rel"] * 100,
        "sigma_m7_pct": s["m7_rel"] * 100,
        "points_by_transient": check["points_by_transient"],
        **at_ends_figures(p, check),
    }


def bench() -> dict:
    """The bench `model`: the model's figures, then the parameters and checks it was given."""
    params, check = run(Path(env("SIGNOFF_DIR")))
    return {**model.figures(params), **param_figures(params, check)}


def main() -> int:
    return report(bench, (Exception,), "model bench")


if __name__ == "__main__":
    sys.exit(main())
