"""The production trim procedure (product code).

    python3 -m micvref.trim 0.9871          # or: make trim VREF=0.9871

The reading is VREF at code 32, 27 C; code k predicts reading x ladder[k], a tie going to
the lower code. A part whose best code is more than one local step from 1.000 V is refused
with no code printed: no later reading would catch it.
"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

TARGET_V = 1.000
DEFAULT_CODE = 32
CODES = 64
LADDER = Path(__file__).with_name("ladder.csv")


class TrimError(ValueError):
    """A reading or a ladder that the procedure must refuse."""


def read_ladder(path: Path = LADDER) -> list[float]:
    """VREF(k)/VREF(32) for k = 0..63 from a 'code,ratio' file, rows in any order."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise TrimError(f"cannot read the ladder {path}: {exc.strerror}") from None
    ratios: dict[int, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or line.lower().startswith("code"):
            continue
        fields = [f.strip() for f in line.split(",")]
        try:
            code, ratio = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise TrimError(f"{path}:{number}: not 'code,ratio': {line!r}") from None
        if len(fields) != 2 or not 0 <= code < CODES or not math.isfinite(ratio) or ratio <= 0:
            raise TrimError(f"{path}:{number}: bad row {line!r}")
        if code in ratios:
            raise TrimError(f"{path}:{number}: code {code} given twice")
        ratios[code] = ratio
    return check_ladder([ratios.get(k, math.nan) for k in range(CODES)], str(path))


def check_ladder(ladder: list[float], name: str = "ladder") -> list[float]:
    if len(ladder) != CODES or any(not math.isfinite(r) for r in ladder):
        missing = [k for k, r in enumerate(ladder) if not math.isfinite(r)]
        raise TrimError(f"{name}: needs all {CODES} codes; missing {missing or len(ladder)}")
    if abs(ladder[DEFAULT_CODE] - 1.0) > 1e-9:
        raise TrimError(f"{name}: the ratio at code {DEFAULT_CODE} is {ladder[DEFAULT_CODE]}, not 1")
    for k in range(1, CODES):
        if not ladder[k] > ladder[k - 1]:
            raise TrimError(f"{name}: not monotonic: code {k} gives {ladder[k]:.6f}, "
                            f"code {k - 1} gives {ladder[k - 1]:.6f}")
    return list(ladder)


def parse_reading(text: str | None) -> float:
    """A VREF reading in volts, as typed or logged."""
    if text is None or not str(text).strip():
        raise TrimError("no VREF reading was given (volts, at code 32, 27 C)")
    try:
        value = float(str(text).strip())
    except ValueError:
        raise TrimError(f"the VREF reading {text!r} is not a number (volts)") from None
    if not math.isfinite(value):
        raise TrimError(f"the VREF reading {text!r} is not finite")
    if value <= 0:
        raise TrimError(f"the VREF reading {value} V is not positive: an open or shorted probe?")
    return value


def pick_code(reading: float, ladder: list[float]) -> int:
    """The code whose predicted VREF is nearest 1.000 V; refuses a part no code corrects."""
    reading = parse_reading(reading)
    ladder = check_ladder(ladder)
    predicted = [reading * r for r in ladder]
    errors = [abs(v - TARGET_V) for v in predicted]
    best = min(range(CODES), key=lambda k: (errors[k], k))
    neighbours = [abs(predicted[j] - predicted[best]) for j in (best - 1, best + 1) if 0 <= j < CODES]
    step = max(neighbours)
    if errors[best] > step:
        raise TrimError(
            f"reading {reading:.5g} V cannot be trimmed: the best code {best} predicts "
            f"{predicted[best]:.4f} V, {errors[best] * 1e3:.1f} mV from {TARGET_V:.3f} V, "
            f"more than one step ({step * 1e3:.2f} mV); codes reach "
            f"{predicted[0]:.4f} to {predicted[-1]:.4f} V")
    return best


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Pick the trim code from one VREF reading "
                                             "(volts, code 32, 27 C).")
    ap.add_argument("reading", nargs="?", help="VREF at code 32 and 27 C, in volts")
    ap.add_argument("--ladder", type=Path, default=LADDER, help="code,ratio file")
    args = ap.parse_args(argv)
    try:
        ladder = read_ladder(args.ladder)
        code = pick_code(args.reading, ladder)
    except TrimError as exc:
        print(f"trim: error: {exc}", file=sys.stderr)
        return 2
    reading = float(args.reading)
    print(f"code {code} (TRIM5..TRIM0 = {code:06b}), predicted VREF "
          f"{reading * ladder[code]:.5f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
