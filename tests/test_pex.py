import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("pex", ROOT / "layout" / "pex.py")
pex = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pex)

NETLIST = """* core
.subckt core A B VSS
X0 A B VSS sky130_fd_pr__res_high_po w=2 l=18.5
C0 A B 0.4f
C1 A B 2.0f
C2 A VSS 3e-15
C3 B VSS 1.5e-16
.ends core
"""


def caps(lines):
    out = {}
    for line in lines:
        w = line.split()
        if w and w[0][0] == "C":
            out[(w[1], w[2])] = out.get((w[1], w[2]), 0) + pex.value(w[3])
    return out


def total_at(c, net):
    return sum(v for (a, b), v in c.items() if net in (a, b) and a != b)


def test_small_couplings_go_to_ground_and_nets_keep_their_total():
    before = caps(NETLIST.splitlines())
    out, counts = pex.reduce(NETLIST.splitlines(keepends=True))
    after = caps(out)
    assert counts == {"kept": 3, "moved": 1, "grounded_nets": 2}
    assert after[("A", "B")] == pytest.approx(2.0e-15)
    for net in ("A", "B"):
        assert total_at(after, net) == pytest.approx(total_at(before, net))
    assert "X0 A B VSS" in "".join(out)


def test_values_with_and_without_prefix():
    assert pex.value("0.4f") == pytest.approx(0.4e-15)
    assert pex.value("2e-15") == pytest.approx(2e-15)
    assert pex.value("1.5p") == pytest.approx(1.5e-12)


def test_a_netlist_without_ends_fails():
    with pytest.raises(SystemExit):
        pex.reduce(["C0 A B 0.1f\n"])
