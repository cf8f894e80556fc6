"""VREF's 0.1 to 10 Hz noise, an estimate from .noise (command bench `noise`, tt).

A second pass with R3's units noiseless must lose R3's share and no more: a resistor that
reads as zero noise fails the bench.
"""

from __future__ import annotations

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from micvref import trim
from benches.figures import report
from benches.tcbench import ROOT, BenchError, check_on, circuit_includes, env, simulate

F_START, F_STOP, PER_DECADE = 0.1, 10e3, 25
BAND = (0.1, 10.0)
PP_PER_RMS = 6.6
UNIT = "sky130_fd_pr__res_high_po"


def r3_units(netlist: str) -> list[str]:
    """Instance names (lower case) of R3's units in the core's subcircuit: the chain of
    unit resistors from VREF down to VSS, each inner net joining exactly two units. The
    pieces of an extracted net (VREF__t12, r3_n1__n4) count as their net."""
    units = {}
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) >= 5 and words[4] == UNIT:
            units[words[0].lower()] = tuple(w.lower().split("__")[0] for w in words[1:3])
    touching = {}
    for name, ends in units.items():
        for node in set(ends):
            touching.setdefault(node, []).append(name)
    chain, node = [], "vref"
    while node != "vss":
        nxt = [u for u in touching.get(node, []) if u not in chain]
        if len(nxt) != 1 or (node != "vref" and len(touching[node]) != 2):
            raise BenchError(f"R3 is not one chain of units from VREF to VSS (at node {node})")
        chain += nxt
        a, b = units[nxt[0]]
        node = b if a == node else a
    return chain



def deck(temp: float, quiet: list[str]) -> str:
    """Two passes, each an op with its 'tcp' check line (as the tc bench prints it) and a
    .noise whose generators' densities go to a file: noise_full.dat, then, with the units
    named in quiet (core instances) noiseless, noise_quiet.dat. The .noise takes its own op
    by the same algorithm as the op before it."""
    lines = [f"* micvref noise bench: code {trim.DEFAULT_CODE}, V(VREF) from .noise"]
    lines += circuit_includes()
    lines += ["vdd VDD 0 {vdd} ac 1", "vpd PD 0 0", f'.include "{ROOT / "benches" / "fixture.spice"}"']
    lines += [".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12", f"alter vcode dc = {trim.DEFAULT_CODE}"]
    for n, run in enumerate(["full", "quiet"]):
        if run == "quiet":
            lines += [f"alter @r.xdut.xcore.{u}.{part}[noisy] = 0" for u in quiet for part in ("rbody", "rhead")]
        lines += ["op", "let tcp_op1 = abs(v(xdut.g1b) - v(xdut.g1a))",
                  "let tcp_op2 = abs(v(xdut.nt) - v(xdut.ea))",
                  "let tcp_inj = i(v.xdut.vinj) + i(v.xdut.vinje)",
                  f'echo "tcp {temp:g} $&v(vref) $&i(viref) $&i(v.xdut.vcore) $&tcp_op1 $&tcp_op2 $&tcp_inj"',
                  f"noise v(vref) vdd dec {PER_DECADE} {F_START:g} {F_STOP:g} 1",
                  f"setplot noise{2 * n + 1}", f"wrdata noise_{run}.dat all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectra(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Frequency and every 'onoise' vector (V^2/Hz) of a wrdata file with its names."""
    if not path.is_file():
        raise BenchError(f"{path.name} is missing: the noise analysis wrote no spectra")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError:
            raise BenchError(f"{path.name}: an unreadable line") from None
    if not names or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise BenchError(f"{path.name}: no frequency or onoise_spectrum in its header")
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise BenchError(f"{path.name}: {table.shape} values under {len(names)} names")
    vectors = {n: table[:, k] for k, n in enumerate(names) if n.startswith("onoise")}
    freq = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(np.diff(freq) <= 0):
        raise BenchError(f"{path.name}: frequencies not rising or values not finite")
    if any(np.any(v < 0) for v in vectors.values()):
        raise BenchError(f"{path.name}: a negative power density")
    return freq, vectors


def devices(vectors: dict[str, np.ndarray], what: str = "spectra") -> dict[str, np.ndarray]:
    """Each device's output density: a vector with no parent (a name that is its own with
    '_' or '.' and a generator after it). They must add up to onoise_spectrum."""
    if "onoise_spectrum" not in vectors:
        raise BenchError(f"{what}: no onoise_spectrum")
    names = set(vectors) - {"onoise_spectrum"}

    def has_parent(name: str) -> bool:
        return any(name[k] in "._" and name[:k] in names for k in range(len(name) - 1, 7, -1))

    own = {n[len("onoise") + 1:]: v for n, v in vectors.items() if n in names and not has_parent(n)}
    if not own:
        raise BenchError(f"{what}: no device's noise")
    total = vectors["onoise_spectrum"]
    if np.any(total <= 0) or np.any(np.abs(sum(own.values()) - total) > 1e-6 * total):
        raise BenchError(f"{what}: the devices' densities do not add up to the total")
    return own


def band_power(freq: np.ndarray, psd: np.ndarray, lo: float = BAND[0], hi: float = BAND[1]) -> float:
    """Integral of a density (V^2/Hz) over lo..hi, each segment a power law between its
    points (exact for white and 1/f noise); a segment with a zero end is a straight line."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if freq[0] > lo * (1 + 1e-9) or freq[-1] < hi * (1 - 1e-9):
        raise BenchError(f"the sweep {freq[0]:g}..{freq[-1]:g} Hz does not cover {lo:g}..{hi:g} Hz")
    inner = (freq > lo) & (freq < hi)
    f = np.concatenate([[lo], freq[inner], [hi]])
    s = np.concatenate([[density_at(freq, psd, lo)], psd[inner], [density_at(freq, psd, hi)]])
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def density_at(freq: np.ndarray, psd: np.ndarray, f0: float) -> float:
    """The density (V^2/Hz) at f0, log-log between the points round it."""
    k = int(np.searchsorted(freq, f0))
    if k < len(freq) and math.isclose(freq[k], f0, rel_tol=1e-9):
        return float(psd[k])
    if k == 0 or k == len(freq):
        raise BenchError(f"{f0:g} Hz is outside the sweep")
    f1, f2, s1, s2 = freq[k - 1], freq[k], psd[k - 1], psd[k]
    if s1 <= 0 or s2 <= 0:
        return float(s1 + (s2 - s1) * (f0 - f1) / (f2 - f1))
    return float(math.exp(math.log(s1) + math.log(s2 / s1) * math.log(f0 / f1) / math.log(f2 / f1)))


def instance(device: str) -> str:
    """The kit device a noise source belongs to: 'r.xdut.xcore.x13.rbody' -> 'xdut.xcore.x13'."""
    return device.split(".", 1)[1].rsplit(".", 1)[0] if "." in device else device


def estimate(folder: Path) -> dict:
    netlist = Path(env("SIGNOFF_NETLIST")).read_text()
    r3 = r3_units(netlist)
    temp = float(env("SIGNOFF_TEMP"))
    ops = simulate(folder, "noise", deck(temp, r3), 2)
    check_on(ops[:1], "operating point of the noise run")
    check_on(ops[1:], "operating point of the run with R3 noiseless")
    freq, full = read_spectra(folder / "noise_full.dat")
    qfreq, quiet = read_spectra(folder / "noise_quiet.dat")
    if not np.allclose(freq, qfreq, rtol=1e-9):
        raise BenchError("the two noise runs have different frequencies")
    own, own_quiet = devices(full, "noise_full.dat"), devices(quiet, "noise_quiet.dat")

    power = band_power(freq, full["onoise_spectrum"])
    by_instance: dict[str, float] = {}
    for name, psd in own.items():
        key = instance(name)
        by_instance[key] = by_instance.get(key, 0.0) + band_power(freq, psd)
    resistors = sum(band_power(freq, p) for n, p in own.items() if n.startswith("r."))
    r3_keys = [f"xdut.xcore.{u}" for u in r3]
    r3_power = [by_instance.get(k, 0.0) for k in r3_keys]
    silent = [k for k, p in zip(r3_keys, r3_power) if not p > 0]
    if silent or not resistors > 0:
        raise BenchError(f"resistors make no noise (R3 units silent: {', '.join(silent[:5]) or 'none'}; "
                         f"all resistors {resistors:.3g} V^2)")
    still = [n for n in own_quiet if instance(n) in r3_keys]
    if still:
        raise BenchError(f"{still[0]} still makes noise with R3 noiseless")
    drop = power - band_power(freq, quiet["onoise_spectrum"])
    if abs(drop - sum(r3_power)) > 0.1 * sum(r3_power):
        raise BenchError(f"R3 noiseless lowers the band by {drop:.3g} V^2, its share is {sum(r3_power):.3g} V^2")

    rms = math.sqrt(power)
    top = sorted(by_instance.items(), key=lambda item: -item[1])[:3]
    for rank, (key, p) in enumerate(top, 1):
        print(f"contributor {rank}: {' '.join([key, describe(key, netlist)]).strip()}, "
              f"{100 * p / power:.3g} % of the band")
    np.savetxt(folder / "noise_density.dat", np.column_stack([freq, np.sqrt(full["onoise_spectrum"])]),
               header="f_Hz VREF_noise_V_per_sqrtHz (estimate from .noise)")
    kinds = {"q.": "pnp", "m.": "mos", "r.": "poly resistor"}
    shares = {kind: sum(band_power(freq, p) for n, p in own.items() if n.startswith(prefix))
              for prefix, kind in kinds.items()}
    print("shares by kind: " + ", ".join(f"{k} {100 * p / power:.3g} %" for k, p in shares.items()))
    print("estimate from .noise: VREF at code 32, 0.1 to 10 Hz")
    return {
        "noise_rms_uv": rms * 1e6,
        "noise_pp_uv": PP_PER_RMS * rms * 1e6,
        "noise_1hz_nv": math.sqrt(density_at(freq, full["onoise_spectrum"], 1.0)) * 1e9,
        "noise_1khz_nv": math.sqrt(density_at(freq, full["onoise_spectrum"], 1e3)) * 1e9,
        "r_share_pct": 100 * resistors / power,
        "r3_share_pct": 100 * sum(r3_power) / power,
        "r3_rms_nv": math.sqrt(sum(r3_power)) * 1e9,
        "r3_check_pct": 100 * drop / power,
        "vref_mv": float(ops[0, 1]) * 1e3,
    }


def describe(key: str, netlist: str) -> str:
    """A core device's model and terminals from its netlist line; other cells' devices keep
    their schematic names."""
    name = key.rsplit(".", 1)[-1]
    if key.startswith("xdut.xcore."):
        for line in netlist.splitlines():
            words = line.split()
            if words and words[0].lower() == name:
                model = next((w for w in words if w.startswith("sky130_fd_pr__")), "?")
                nodes = words[1:words.index(model)] if model in words else []
                return f"({model.replace('sky130_fd_pr__', '')} on {' '.join(nodes)})"
    return ""


def main() -> int:
    return report(lambda: estimate(Path(env("SIGNOFF_DIR"))),
                  (BenchError, subprocess.TimeoutExpired, OSError, ValueError), "noise bench")


if __name__ == "__main__":
    sys.exit(main())
