"""Wake-up time, the post script of the wakeup bench (specification, definitions).

Timed from PD falling, or from VDD crossing 1.62 V on a ramp, to the last instant VREF is
outside +-0.1 % of its value at the end of the run.

    python3 -m benches.settle            # in $SIGNOFF_DIR after benches/wakeup.sp
    python3 -m benches.settle wound      # after benches/wound.sp: t_wound_us from the release
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from benches.figures import core_off, report

BAND = 1e-3          # +-0.1 % of final
VDD_MIN = 1.62       # the ramps are timed from VDD crossing this
PD_FALL_S = 10e-6    # PD falls at 10 us in the pd run
WOUND_RELEASE_S = 30e-6   # the wound bench's switches open
AFTER_S = 300e-6     # the run must reach this long after the event
RUNS = {"t_pd_us": "wake_pd", "t_ramp1u_us": "wake_ramp1u", "t_ramp1m_us": "wake_ramp1m"}
EVENT_S = {"wake_pd": PD_FALL_S, "wound": WOUND_RELEASE_S}   # the others: VDD crossing 1.62 V
RAMP_END = 0.999     # the ramp has ended when VDD is within 0.1 % of its final value


class SettleError(RuntimeError):
    pass


def read_run(path: Path) -> np.ndarray:
    """Columns: time, VREF, VDD, I_P, OP1 input, OP2 input, starter injection."""
    if not path.is_file():
        raise SettleError(f"{path.name} is missing: the transient did not finish")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 7 or len(data) < 10:
        raise SettleError(f"{path.name}: expected 7 columns, found {data.shape[1]}")
    return data


def check_on_end(data: np.ndarray, name: str) -> None:
    """The run's last point has the core on, both loops closed and the starter released
    (the same bounds as benches/core_on.ctl)."""
    _, vref, _, ip, op1_in, op2_in, inj = data[-1]
    if core_off(vref, ip, op1_in, op2_in, inj):
        raise SettleError(f"{name} ends with the core not on: I_P {ip:.3g} A, VREF {vref:.4g} V, "
                          f"OP1 input {op1_in:.3g} V, OP2 input {op2_in:.3g} V, injection {inj:.3g} A")


def vdd_crossing(time: np.ndarray, vdd: np.ndarray, level: float = VDD_MIN) -> float:
    """First instant VDD reaches level (a corner at exactly 1.62 V reaches it at the ramp's end)."""
    above = np.nonzero(vdd >= level - 1e-6)[0]
    if len(above) == 0:
        raise SettleError(f"VDD never reaches {level} V")
    k = above[0]
    if k == 0 or vdd[k] <= vdd[k - 1]:
        return float(time[k])
    x = (level - 1e-6 - vdd[k - 1]) / (vdd[k] - vdd[k - 1])
    return float(time[k - 1] + min(max(x, 0.0), 1.0) * (time[k] - time[k - 1]))


def settle_time(time: np.ndarray, vref: np.ndarray, t_event: float) -> float:
    """Seconds from t_event to the last instant |VREF - final| > BAND * final."""
    if time[-1] - t_event < AFTER_S - 1e-9:
        raise SettleError(f"the run ends {1e6 * (time[-1] - t_event):.0f} us after the event, "
                          f"under {AFTER_S * 1e6:.0f} us")
    final = vref[-1]
    if not final > 0:
        raise SettleError(f"final VREF is {final} V")
    excess = np.abs(vref - final) - BAND * final
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(time):
        raise SettleError("VREF is outside the band at the end of the run")
    # the band is re-entered between points k and k+1
    x = excess[k] / (excess[k] - excess[k + 1])
    t_last = time[k] + x * (time[k + 1] - time[k])
    return max(0.0, float(t_last - t_event))


def ramp_error(time: np.ndarray, vref: np.ndarray, vdd: np.ndarray, t_event: float) -> float:
    """Largest |VREF - final| from VDD crossing 1.62 V to the end of the ramp (supply
    rejection while the supply still rises); 0 where the corner's VDD is 1.62 V."""
    end = np.nonzero(vdd >= RAMP_END * vdd[-1])[0]
    window = (time >= t_event) & (time <= time[end[0]])
    if not np.any(window):
        return 0.0
    return float(np.max(np.abs(vref[window] - vref[-1])))


def figures(runs: dict = RUNS) -> dict:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    out = {}
    for figure, name in runs.items():
        data = read_run(folder / name)
        check_on_end(data, name)
        time, vref, vdd = data[:, 0], data[:, 1], data[:, 2]
        t_event = EVENT_S[name] if name in EVENT_S else vdd_crossing(time, vdd)
        out[figure] = settle_time(time, vref, t_event) * 1e6
        out[figure.replace("t_", "vfinal_").replace("_us", "_mv")] = vref[-1] * 1e3
        if name == "wake_ramp1m":
            out["ramp1m_err_mv"] = ramp_error(time, vref, vdd, t_event) * 1e3
    return out


def main(argv: list[str] = sys.argv[1:]) -> int:
    if argv == ["wound"]:
        return report(lambda: figures({"t_wound_us": "wound"}), (SettleError, ValueError, OSError),
                      "wound start")
    if argv:
        print(f"error: unknown run {' '.join(argv)}", file=sys.stderr)
        return 2
    return report(figures, (SettleError, ValueError, OSError), "wake-up")


if __name__ == "__main__":
    sys.exit(main())
