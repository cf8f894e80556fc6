"""The loop bench (a command bench of the sign-off configuration).

Each ac must run on Newton's op from the transient's nodes: on a transient op, OP1's phase
margin follows that transient's time step.
"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from benches import loopgain, tcbench
from benches.figures import report
from benches.tcbench import ROOT, BenchError, env

CODES = loopgain.CODES
# the Newton op against the transient one: both are the same DC point
VREF_AGREE_V = 1e-4
BENCHES = ROOT / "benches"
SWEEP = "ac dec 40 1 1e9"
# (file, probe source to drive, vectors written), one ac run each
RUNS = [("op1v", "@v.xdut.vlp1[acmag]", "v(xdut.gpo) v(xdut.gp)"),
        ("op1i", "@i.xdut.ilp1[acmag]", "i(v.xdut.vlp1)"),
        ("op2v", "@v.xdut.vlp2[acmag]", "v(xdut.gno) v(xdut.gn)"),
        ("op2i", "@i.xdut.ilp2[acmag]", "i(v.xdut.vlp2)")]


def circuit(title: str) -> list[str]:
    lines = [f"* micvref loop bench: {title}"] + tcbench.circuit_includes()
    return lines + ["vdd VDD 0 {vdd}", "vpd PD 0 0", f'.include "{BENCHES / "fixture.spice"}"']


def op_deck(codes) -> str:
    """Each code's operating point (the configuration's, a transient from power-up), its
    nodes written to op_CODE and a line 'loopop CODE VREF'."""
    lines = circuit("operating points at codes " + " ".join(map(str, codes)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12",
              "foreach code " + " ".join(map(str, codes)),
              "  alter vcode dc = $code", "  op", "  wrdata op_$code all",
              f'  .include "{BENCHES / "core_on.ctl"}"',
              '  echo "loopop $code $&v(vref)"', "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(code: int, nodesets: list[str], vref_op: float) -> str:
    """Newton from the code's nodes, the op checked, then the four ac runs, each written
    to a file named as loopgain reads it."""
    lines = circuit(f"loop gain at code {code}")
    lines += [f".nodeset {n}" for n in nodesets]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9",
              # Newton, then gmin stepping; the 2 ns transient that ngspice falls back to
              # leaves the core off, which the checks below stop on
              "optran 1 1 0 1n 2n 0",
              f"alter vcode dc = {code}", "op",
              f'.include "{BENCHES / "core_on.ctl"}"',
              f"let dvref = abs(v(vref) - {vref_op!r})",
              f"if dvref gt {VREF_AGREE_V:g}",
              f'  echo "error: VREF $&v(vref) V by Newton, {vref_op!r} V by the transient"',
              "  quit", "end",
              f'echo "loopnewton {code} $&v(vref)"']
    for name, probe, vectors in RUNS:
        lines += [f"alter {probe} = 1", SWEEP, f"wrdata {name}_{code} {vectors}",
                  f"alter {probe} = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def vref_lines(log: str, tag: str, codes) -> dict:
    """{code: VREF} from the log's 'TAG CODE VREF' lines, one for each code."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            try:
                found[int(words[1])] = float(words[2])
            except (IndexError, ValueError):
                raise BenchError(f"an unreadable line: {line!r}") from None
    if sorted(found) != sorted(codes):
        raise BenchError(f"'{tag}' lines for codes {sorted(found)}, expected {sorted(codes)}")
    return found


def run() -> dict:
    folder = Path(env("SIGNOFF_DIR"))
    by_transient = vref_lines(tcbench.ngspice(folder, "loop_op", op_deck(CODES)), "loopop", CODES)
    by_newton = {}
    for code in CODES:
        nodesets = tcbench.nodesets_from(folder / f"op_{code}")
        log = tcbench.ngspice(folder, f"loop_ac{code}", ac_deck(code, nodesets, by_transient[code]))
        # every ac's own op must be Newton's from the nodesets, as the checked one was
        if "Transient op started" in log:
            raise BenchError(f"code {code}: an operating point fell back to a transient; "
                             f"see {folder / f'loop_ac{code}.log'}")
        by_newton.update(vref_lines(log, "loopnewton", [code]))
    out = loopgain.figures()
    out["op_newton_dev_uv"] = max(abs(by_newton[c] - by_transient[c]) for c in CODES) * 1e6
    return out


def main() -> int:
    return report(run, (BenchError, loopgain.LoopError, subprocess.TimeoutExpired, OSError, ValueError),
                  "loop bench")


if __name__ == "__main__":
    sys.exit(main())
