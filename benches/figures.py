"""How the project's bench scripts hand figures to signoff: one 'name = number' line each."""

from __future__ import annotations

from typing import Callable

import numpy as np


def report(compute: Callable[[], dict], errors: tuple, what: str) -> int:
    """Print the figures that compute() returns, or one error line (which voids the run)
    and a non-zero exit: a failed measure is an error, never a number."""
    try:
        figures = compute()
    except errors as exc:
        print(f"error: {what}: {exc}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def core_off(vref, ip, op1_in, op2_in, inj):
    """True where the core is not on: PTAT current, VREF, both loops closed, the starter
    released; the bounds of benches/core_on.ctl. A closed loop leaves its op-amp's offset at
    the input, up to 5.1 mV for OP2 under mismatch (vref, tt, sample 49); an open one 0.1 V
    or more."""
    return ((ip < 1e-6) | (vref < 0.85) | (np.abs(op1_in) > 2e-3) | (np.abs(op2_in) > 20e-3)
            | (inj > 0.05 * ip))
