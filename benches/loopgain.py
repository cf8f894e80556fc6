"""Loop gain by Tian's method, from the loop bench's ac runs (benches.loopbench).

    Tv = -V(driver) / V(load),   Ti = i_d / (1 - i_d),   T = (Tv Ti - 1) / (Tv + Ti + 2)

i_d is the part of the probe's 1 A that flows into the driver. With several crossings of
|T| = 1 the worst phase margin is taken.

    python3 -m benches.loopgain          # in $SIGNOFF_DIR after the loop bench's ac runs
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from benches.figures import report

CODES = (0, 32, 63)
LOOPS = {"op1": ("xdut.gpo", "xdut.gp"), "op2": ("xdut.gno", "xdut.gn")}


class LoopError(RuntimeError):
    pass


def read_complex(path: Path) -> tuple[np.ndarray, list[np.ndarray]]:
    """frequency and the complex vectors of an ngspice wrdata file (re, im columns)."""
    if not path.is_file():
        raise LoopError(f"{path.name} is missing: the ac run did not finish")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] < 3 or (data.shape[1] - 1) % 2:
        raise LoopError(f"{path.name}: unexpected columns {data.shape[1]}")
    freq = data[:, 0]          # one scale column (wr_singlescale), then re, im of each vector
    vectors = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range((data.shape[1] - 1) // 2)]
    return freq, vectors


def loop_gain(tv: np.ndarray, i_d: np.ndarray) -> np.ndarray:
    ti = i_d / (1 - i_d)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(freq: np.ndarray, t: np.ndarray) -> dict:
    """DC gain, crossover and phase margin (worst crossing) of a loop gain T(f)."""
    if not np.real(t[0]) > 0:
        raise LoopError(f"T at {freq[0]:g} Hz is {t[0]:.3g}: the loop is not negative feedback")
    mag = np.abs(t)
    if mag[0] <= 1:
        raise LoopError(f"|T| at {freq[0]:g} Hz is {mag[0]:.3g}: no loop gain")
    phase = np.degrees(np.unwrap(np.angle(t)))
    crossings = np.nonzero(np.diff(np.sign(np.log(mag))))[0]
    if len(crossings) == 0:
        raise LoopError("|T| never falls to 1 in the swept range")
    # |T| and the phase as smooth functions of log f (monotone cubic), each crossing found
    # by root search between the two points that bracket it
    logf = np.log(freq)
    log_mag = PchipInterpolator(logf, np.log(mag))
    phase_at = PchipInterpolator(logf, phase)
    pms = []
    for k in crossings:
        x = brentq(log_mag, logf[k], logf[k + 1])
        pms.append((180 + float(phase_at(x)), float(np.exp(x))))
    pm, fc = min(pms)
    return {"t0_db": 20 * np.log10(mag[0]), "pm_deg": pm, "fc_hz": fc, "crossings": len(pms)}


def analyse(folder: Path) -> dict:
    figures = {}
    for loop in LOOPS:
        worst = None
        for code in CODES:
            freq, (v_driver, v_load) = read_complex(folder / f"{loop}v_{code}")
            freq_i, (i_d,) = read_complex(folder / f"{loop}i_{code}")
            if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
                raise LoopError(f"{loop} code {code}: the two runs have other frequencies")
            m = margins(freq, loop_gain(-v_driver / v_load, i_d))
            m["code"] = code
            if worst is None or m["pm_deg"] < worst["pm_deg"]:
                worst = m
            figures[f"{loop}_code{code}"] = m
        figures[loop] = worst
    return figures


def figures() -> dict:
    found = analyse(Path(os.environ.get("SIGNOFF_DIR", ".")))
    out = {}
    for loop in LOOPS:
        worst = found[loop]
        out[f"pm_{loop}_deg"] = worst["pm_deg"]
        out[f"fc_{loop}_khz"] = worst["fc_hz"] / 1e3
        out[f"worst_code_{loop}"] = worst["code"]
        out[f"t0_{loop}_db"] = min(found[f"{loop}_code{c}"]["t0_db"] for c in CODES)
    return out


def main() -> int:
    return report(figures, (LoopError, ValueError, OSError), "loop gain")


if __name__ == "__main__":
    sys.exit(main())
