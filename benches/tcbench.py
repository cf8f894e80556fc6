"""The tc bench (a command bench of the sign-off configuration).

vref_box_ppm: after one trim at 27 C (read at code 32, micvref.trim's pick), (max - min)
/ (VREF(27 C) x 165 C); iref_drift_ppm the same for IREF into 0.7 V. Only the core comes
from $SIGNOFF_NETLIST (schematic or extraction); the other cells are the schematics.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from micvref import trim
from benches.figures import core_off, report

ROOT = Path(__file__).resolve().parent.parent
OTHER_CELLS = ["op1", "op2", "mirror", "starter"]
T_LO, T_HI, T_TRIM, T_STEP = -40, 125, 27, 5
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|not available", re.I | re.M)
FALLBACK = re.compile(r"Transient op started", re.I)


class BenchError(RuntimeError):
    pass


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def circuit_includes() -> list[str]:
    """The corner's header, the core as signoff gives it, the other cells and the top."""
    paths = [env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")]
    paths += [str(ROOT / "blocks" / f"{cell}.spice") for cell in OTHER_CELLS]
    paths += [str(ROOT / "blocks" / "micvref.spice")]
    return [f'.include "{path}"' for path in paths]


def deck(code: int, temps: list[float], nodesets: list[str] = (), settle: bool = False) -> str:
    """Prints 'tcp T VREF IREF I_P |OP1 in| |OP2 in| injection' at each temperature; an op
    deck also writes its last op's nodes (op.dat) for the sweep's nodesets."""
    lines = [f"* micvref tc bench: code {code}, operating points at {temps[0]:g}..{temps[-1]:g} C"]
    lines += circuit_includes()
    lines += ["vdd VDD 0 {vdd}", "vpd PD 0 0", f'.include "{ROOT / "benches" / "fixture.spice"}"']
    lines += [f".nodeset {n}" for n in nodesets]
    lines += [".control", "set num_threads=1", f"alter vcode dc = {code}"]
    if nodesets:
        # Newton, then gmin stepping; the 2 ns "transient op" that ngspice falls back to then
        # leaves the core off, which marks the point for a redo. A longer fallback could end
        # half started, or stop the run with "timestep too small" (ss_cold).
        lines += ["optran 1 1 0 1n 2n 0"]
    lines += ["foreach t " + " ".join(f"{t:g}" for t in temps), "  option temp=$t"]
    if settle:
        lines += ["  tran 100n 400u 0 200n", "  let n = length(v(vref)) - 1",
                  "  let e0 = v(vref)[n]", "  let e1 = i(viref)[n]", "  let e2 = i(v.xdut.vcore)[n]",
                  "  let e3 = abs(v(xdut.g1b)[n] - v(xdut.g1a)[n])",
                  "  let e4 = abs(v(xdut.nt)[n] - v(xdut.ea)[n])",
                  "  let e5 = i(v.xdut.vinj)[n] + i(v.xdut.vinje)[n]",
                  '  echo "tcp $t $&e0 $&e1 $&e2 $&e3 $&e4 $&e5"', "end"]
    else:
        lines += ["  op", "  let tcp_op1 = abs(v(xdut.g1b) - v(xdut.g1a))",
                  "  let tcp_op2 = abs(v(xdut.nt) - v(xdut.ea))",
                  "  let tcp_inj = i(v.xdut.vinj) + i(v.xdut.vinje)",
                  '  echo "tcp $t $&v(vref) $&i(viref) $&i(v.xdut.vcore) $&tcp_op1 $&tcp_op2 $&tcp_inj"',
                  "end", "set wr_vecnames", "option numdgt=12", "wrdata op.dat all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder: Path, name: str, text: str, errors_pass: bool = False) -> str:
    """The log is ngspice's own (-o): only there do its notes stand in order among the deck's
    lines (on a pipe its stdout is buffered apart from its stderr)."""
    (folder / f"{name}.sp").write_text(text)
    path = folder / f"{name}.log"
    path.unlink(missing_ok=True)
    res = subprocess.run(["ngspice", "-b", "-o", path.name, f"{name}.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=3600)
    log = (path.read_text(errors="replace") if path.is_file() else "") + res.stdout + res.stderr
    path.write_text(log)
    bad = None if errors_pass else ERROR.search(log)
    if res.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit code {res.returncode}"
        raise BenchError(f"ngspice failed in {name}: {why}; see {folder / (name + '.log')}")
    return log


def tagged(log: str, tag: str, width: int, points: int, may_fail: bool = False) -> np.ndarray:
    """The log's 'tag T v1 .. vwidth' lines as a table. A failed op prints its temperature
    with values missing or NaN: with may_fail it comes back all NaN (a point to redo)."""
    table = []
    for line in log.splitlines():
        if not line.startswith(tag + " "):
            continue
        try:
            row = [float(f) for f in line.split()[1:]]
        except ValueError:
            raise BenchError(f"an unreadable '{tag}' line: {line.strip()!r}") from None
        if not row or not math.isfinite(row[0]) or len(row) > width + 1:
            raise BenchError(f"a '{tag}' line without its temperature, or with too many values: "
                             f"{line.strip()!r}")
        if len(row) < width + 1 or not all(math.isfinite(v) for v in row[1:]):
            if not may_fail:
                raise BenchError(f"a '{tag}' point printed only part of its values: {line.strip()!r}")
            row = row[:1] + [math.nan] * width
        table.append(row)
    if len(table) != points:
        raise BenchError(f"expected {points} '{tag}' lines of {width + 1} values, found {len(table)}")
    return np.array(table, dtype=float).reshape(points, width + 1)


def by_fallback(log: str, tag: str) -> np.ndarray:
    """For each 'tag' line, whether ngspice's transient op gave its point (its note stands
    between the point's line and the one before)."""
    flags, seen = [], False
    for line in log.splitlines():
        if FALLBACK.search(line):
            seen = True
        elif line.startswith(tag + " "):
            flags.append(seen)
            seen = False
    return np.array(flags, dtype=bool)


def simulate(folder: Path, name: str, text: str, points: int, op_may_fail: bool = False) -> np.ndarray:
    """The deck's 'tcp' lines as a table."""
    log = ngspice(folder, name, text, errors_pass=op_may_fail)
    try:
        return tagged(log, "tcp", 6, points, may_fail=op_may_fail)
    except BenchError as exc:
        raise BenchError(f"{name}: {exc}; see {name}.log") from None


def kept_node(name: str) -> bool:
    """A net of the top or of a cell: not a branch, a probe, a piece of an extracted net
    (NET__t3, NET__n14) or a node inside a device."""
    if "#" in name or "(" in name or name.startswith(("m.", "@", "tcp_")):
        return False
    parts = name.split(".")
    return len(parts) <= 3 and not any("__" in p for p in parts)


def nodesets_from(path: Path) -> list[str]:
    """v(node)=value for the nets of the checked 27 C operating point. Each nodeset costs
    ngspice time at every Newton iteration: with all the extraction's net pieces the sweep ran
    twice as long, the model's block benches six times (design notes 75)."""
    if not path.is_file():
        raise BenchError(f"{path.name} is missing: the reading run wrote no operating point")
    names, values = [line.split() for line in path.read_text().splitlines()[:2]]
    kept = {}
    for n, v in zip(names, values):
        if kept_node(n):
            kept.setdefault(n, v)
    return [f"v({n})={v}" for n, v in kept.items()]


def off_points(table: np.ndarray) -> np.ndarray:
    """Points whose op failed (NaN), or without the core on, both loops closed and the
    starter released."""
    _, vref, _, ip, op1_in, op2_in, inj = table.T
    return np.isnan(table).any(axis=1) | core_off(vref, ip, op1_in, op2_in, inj)


def check_on(table: np.ndarray, what: str) -> None:
    bad = off_points(table)
    _, vref, _, ip, op1_in, op2_in, inj = table.T
    if np.any(bad):
        k = int(np.argmax(bad))
        raise BenchError(f"{what}: core not on at point {k} (T {table[k, 0]:g} C): I_P {ip[k]:.3g} A, "
                         f"VREF {vref[k]:.4g} V, OP1 input {op1_in[k]:.3g} V, OP2 input "
                         f"{op2_in[k]:.3g} V, injection {inj[k]:.3g} A")


def transient_points(log: str, redone) -> int:
    """The sweep's points that a transient gave: ngspice's fallback, or the bench's redo."""
    fell_back = by_fallback(log, "tcp")
    redone = np.asarray(redone, dtype=bool)
    if fell_back.shape != redone.shape:
        raise BenchError(f"{fell_back.size} points in the log, {redone.size} in the sweep")
    return int(np.count_nonzero(fell_back | redone))


def box_ppm(temp: np.ndarray, value: np.ndarray, t_ref: float = T_TRIM) -> float:
    at_ref = np.interp(t_ref, temp, value)
    return float((value.max() - value.min()) / (at_ref * (temp.max() - temp.min())) * 1e6)


def residual_pct(vref: np.ndarray) -> float:
    return float(np.max(np.abs(vref - trim.TARGET_V)) / trim.TARGET_V * 100)


def run() -> dict:
    folder = Path(env("SIGNOFF_DIR"))
    ladder = trim.read_ladder()
    read = simulate(folder, "tc_read", deck(trim.DEFAULT_CODE, [T_TRIM]), 1)
    check_on(read, "reading at code 32")
    reading = float(read[0, 1])
    code = trim.pick_code(reading, ladder)
    nodesets = nodesets_from(folder / "op.dat")
    temps = sorted(set(np.arange(T_LO, T_HI + 1, T_STEP).tolist()) | {T_TRIM})
    sweep = simulate(folder, "tc_sweep", deck(code, temps, nodesets), len(temps), op_may_fail=True)
    bad = off_points(sweep)
    redo = [t for t, b in zip(temps, bad) if b]
    transient = transient_points((folder / "tc_sweep.log").read_text(), bad)
    if redo:
        settled = simulate(folder, "tc_settle", deck(code, redo, settle=True), len(redo))
        for row in settled:
            sweep[temps.index(row[0])] = row
    check_on(sweep, f"sweep at code {code}")
    np.savetxt(folder / "tc_result.dat", sweep,
               header=f"code {code}: T_C VREF_V IREF_A I_P_A OP1_in_V OP2_in_V injection_A")
    temp, vref, iref = sweep[:, 0], sweep[:, 1], sweep[:, 2]
    return {
        "vref_box_ppm": box_ppm(temp, vref),
        "iref_drift_ppm": box_ppm(temp, iref),
        "residual_pct": residual_pct(vref),
        "reading_mv": reading * 1e3,
        "trim_code": code,
        "vref_trimmed_27_mv": float(np.interp(T_TRIM, temp, vref)) * 1e3,
        "vref_max_temp_c": float(temp[np.argmax(vref)]),
        "vref_min_mv": float(vref.min()) * 1e3,
        "vref_max_mv": float(vref.max()) * 1e3,
        "points_by_transient": transient,
    }


def main() -> int:
    return report(run, (BenchError, trim.TrimError, subprocess.TimeoutExpired, OSError, ValueError),
                  "tc bench")


if __name__ == "__main__":
    sys.exit(main())
