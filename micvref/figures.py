"""How the project's bench scripts hand figures to signoff: one 'name = number' line each."""

from __future__ import annotations

from typing import Callable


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
