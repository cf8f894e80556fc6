"""gm/ID tables of the kit's low-voltage devices.

    python3 -m benches.tables            # all devices, tt 27 C and ss -40 C
    python3 -m benches.tables --show nfet_01v8_lvt tt 4 18
        # L = 4 um at gm/ID 18: ID/W, gm/gds, Vgs, Vdsat, Vt
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"

DEVICES = {
    # name: (polarity, lengths in um); lvt pfet has no model under L = 0.35 um
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8]),
}
CORNERS = {"tt": ("tt", 27.0), "ss_cold": ("ss", -40.0)}
WIDTH_UM = 5.0      # one finger; ID/W is per um of width
VDS = 0.6           # |Vds|: a mid-rail drain, typical of the mirrors and pairs here
VGS_STEP = 0.005
QUANTITIES = ["gm", "gds", "id", "vdsat", "vth"]


def kit_lib() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("tables: PDK_ROOT is not set")
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SystemExit(f"tables: no kit library at {lib}")
    return lib


def deck(device: str, corner: str) -> str:
    pol, lengths = DEVICES[device]
    process, temp = CORNERS[corner]
    sign = 1 if pol == "n" else -1
    lines = [f"* gm/ID table: {device} at {corner}",
             f".lib {kit_lib()} {process}",
             f".temp {temp}",
             "vg g 0 0"]
    saves = []
    for i, length in enumerate(lengths):
        lines.append(f"vd{i} d{i} 0 {sign * VDS}")
        lines.append(f"xm{i} d{i} g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length}")
        for q in QUANTITIES:
            saves.append(f"@m.xm{i}.msky130_fd_pr__{device}[{q}]")
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vg 0 {sign * 1.8} {sign * VGS_STEP}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata table.dat " + " ".join(saves), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the kit's own ngspice start-up (libs.tech/ngspice/spinit): BSIM compatibility for nf and W
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_one(device: str, corner: str) -> Path:
    folder = OUT / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.sp").write_text(deck(device, corner))
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    res = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=600)
    (folder / "ngspice.log").write_text(res.stdout + res.stderr)
    dat = folder / "table.dat"
    if res.returncode != 0 or not dat.is_file():
        raise RuntimeError(f"tables: ngspice failed for {device} {corner}; see {folder}/ngspice.log")
    return write_table(device, corner, dat)


def write_table(device: str, corner: str, dat: Path) -> Path:
    pol, lengths = DEVICES[device]
    raw = np.loadtxt(dat, skiprows=1)
    header = dat.read_text().splitlines()[0].split()
    vgs = np.abs(raw[:, 0])
    tab = {"vgs": vgs, "L": np.array(lengths, float)}
    for q in QUANTITIES:
        cols = []
        for i in range(len(lengths)):
            name = f"@m.xm{i}.msky130_fd_pr__{device}[{q}]"
            cols.append(np.abs(raw[:, header.index(name)]))
        tab[q] = np.array(cols)            # shape (L, Vgs)
    if not np.all(np.isfinite(tab["id"])) or np.any(tab["id"][:, -1] <= 0):
        raise RuntimeError(f"tables: bad drain current in {dat}")
    out = OUT / f"{device}_{corner}.npz"
    np.savez(out, **tab)
    with open(OUT / f"{device}_{corner}.txt", "w") as f:
        f.write(f"# {device} {corner}: |Vds| = {VDS} V, W = {WIDTH_UM} um, Vsb = 0; "
                "written by benches/tables.py\n")
        f.write("# L_um  Vgs_V  gm/ID_1/V  ID/W_A/um  gm/gds  Vdsat_V  Vt_V\n")
        for i, length in enumerate(lengths):
            for j in range(0, len(vgs), 4):
                idd = tab["id"][i, j]
                if idd < 1e-12:
                    continue
                f.write(f"{length:6.2f} {vgs[j]:6.3f} {tab['gm'][i, j] / idd:9.3f} "
                        f"{idd / WIDTH_UM:10.3e} {tab['gm'][i, j] / tab['gds'][i, j]:9.1f} "
                        f"{tab['vdsat'][i, j]:7.4f} {tab['vth'][i, j]:7.4f}\n")
    return out


def load(device: str, corner: str) -> dict:
    path = OUT / f"{device}_{corner}.npz"
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run `make tables`")
    return dict(np.load(path))


def at_gm_id(device: str, corner: str, length: float, gm_id: float) -> dict:
    """Figures of one length at a chosen gm/ID (interpolated along Vgs)."""
    tab = load(device, corner)
    i = int(np.argmin(np.abs(tab["L"] - length)))
    if abs(tab["L"][i] - length) > 1e-9:
        raise ValueError(f"L = {length} um is not in the table ({list(tab['L'])})")
    idd = tab["id"][i]
    ok = idd > 1e-13
    ratio = tab["gm"][i][ok] / idd[ok]
    # gm/ID falls as Vgs rises: interpolate on the decreasing branch
    peak = int(np.argmax(ratio))
    r = ratio[peak:][::-1]
    if not (r[0] <= gm_id <= r[-1]):
        raise ValueError(f"gm/ID {gm_id} is outside {r[0]:.1f}..{r[-1]:.1f} for L {length}")
    pick = {}
    for name, vec in [("vgs", tab["vgs"][ok]), ("id_w", idd[ok] / WIDTH_UM),
                      ("gm_gds", tab["gm"][i][ok] / tab["gds"][i][ok]),
                      ("vdsat", tab["vdsat"][i][ok]), ("vth", tab["vth"][i][ok])]:
        pick[name] = float(np.interp(gm_id, r, vec[peak:][::-1]))
    return pick


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--show", nargs=4, metavar=("DEVICE", "CORNER", "L", "GMID"))
    args = ap.parse_args(argv)
    if args.show:
        dev, corner, length, gm_id = args.show
        pick = at_gm_id(dev, corner, float(length), float(gm_id))
        print(f"{dev} {corner} L={length} gm/ID={gm_id}: " +
              "  ".join(f"{k}={v:.4g}" for k, v in pick.items()))
        return 0
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(d, c) for d in DEVICES for c in CORNERS]
    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        futures = {pool.submit(run_one, d, c): (d, c) for d, c in jobs}
        failed = []
        for fut, (d, c) in futures.items():
            try:
                print(f"tables: {fut.result().relative_to(ROOT)}")
            except Exception as exc:  # report every failure, then fail
                failed.append(f"{d} {c}: {exc}")
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
