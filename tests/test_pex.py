import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


pex = load("pex")
metal = load("metal")
FULL = ROOT / "build" / "extracted" / "core.spice"          # Magic's RC netlist (layout/extract.tcl)
PRUNED = ROOT / "build" / "extracted" / "core_rc.spice"     # layout/pex.py's (make gds)

NETLIST = """* core
.subckt core A B VSS
X0 A B VSS sky130_fd_pr__res_high_po w=2 l=18.5
C0 A B 0.4f
C1 A B 2.0f
C2 A VSS 3e-15
C3 B VSS 1.5e-16
.ends core
"""

# A: port A__p, a series chain to pin A__t0 and a hub (A__h) with three pins;
# VSS: a kept source pin, a bulk pin (current-free) and the port
RC = """* rc
.subckt core A B VSS
X0 A__t0 B VSS__b sky130_fd_pr__res_high_po w=2 l=18.5
X1 A__t1 B VSS__s VSS__b sky130_fd_pr__nfet_01v8 w=1 l=1
X2 A__t2 B VSS__s VSS__b sky130_fd_pr__nfet_01v8 w=1 l=1
X3 A__t3 B VSS__s VSS__b sky130_fd_pr__nfet_01v8 w=1 l=1
R0 A A__n0 1
R1 A__n0 A__n1 2
R2 A__n1 A__t0 3
R3 A__t0 A__h 4
R4 A__h A__t1 5
R5 A__h A__t2 6
R6 A__h A__t3 7
R7 A__h A__t3 100
R8 VSS VSS__s 0.5
R9 VSS__s VSS__b 2
C0 A__n1 B 0.3f
C1 A__h B 0.3f
C2 A__n0 VSS__b 5f
C3 A__t0 B 2f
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
    return sum(v for (a, b), v in c.items()
               if net in (pex.net_of(a), pex.net_of(b)) and pex.net_of(a) != pex.net_of(b))


def resistors(lines):
    return [(w[1], w[2], pex.value(w[3])) for w in map(str.split, lines) if w and w[0][0] == "R"]


def test_small_couplings_go_to_ground_and_nets_keep_their_total():
    before = caps(NETLIST.splitlines())
    out, counts = pex.reduce(NETLIST.splitlines(keepends=True))
    after = caps(out)
    assert counts["moved"] == 0 and counts["kept"] == 4       # A-B holds 2.4 fF in all
    assert after[("A", "B")] == pytest.approx(2.4e-15)
    for net in ("A", "B"):
        assert total_at(after, net) == pytest.approx(total_at(before, net))
    assert "X0 A B VSS" in "".join(out)


def test_a_pair_of_nets_under_1ff_goes_to_ground():
    text = NETLIST.replace("C1 A B 2.0f", "C1 A B 0.5f")
    out, counts = pex.reduce(text.splitlines(keepends=True))
    after = caps(out)
    assert counts["moved"] == 2
    assert ("A", "B") not in after
    assert after[("A", "VSS")] == pytest.approx(3.9e-15)


def test_values_with_and_without_prefix():
    assert pex.value("0.4f") == pytest.approx(0.4e-15)
    assert pex.value("2e-15") == pytest.approx(2e-15)
    assert pex.value("1.5p") == pytest.approx(1.5e-12)
    assert pex.value("2meg") == pytest.approx(2e6)


def test_a_netlist_without_ends_fails():
    with pytest.raises(SystemExit):
        pex.reduce(["C0 A B 0.1f\n"])


def test_series_metal_merged_and_pin_to_pin_resistance_kept():
    out, counts = pex.reduce(RC.splitlines(keepends=True))
    rs = resistors(out)
    nodes = {x for a, b, _ in rs for x in (a, b)}
    assert not nodes & {"A__n0", "A__n1"}                    # series nodes eliminated
    assert counts["resistors"] < counts["resistors_in"]
    # port A to pin A__t0: 1 + 2 + 3 in series
    net = metal.Network.__new__(metal.Network)
    net.edges = {}
    for a, b, r in rs:
        key = tuple(sorted((a, b)))
        net.edges[key] = net.edges.get(key, 0) + 1 / r
    (v,) = net.solve("A", ["A__t0"], ["A"])
    assert v == pytest.approx(6.0, rel=1e-9)
    (v,) = net.solve("A__t1", ["A__t3"], ["A__t1"])
    assert v == pytest.approx(5 + 1 / (1 / 7 + 1 / 100), rel=1e-3)
    # the bulk pin (current-free, on VSS) lands on the source pin; the source keeps its 0.5 ohm
    assert "VSS__b" not in "".join(out)
    (v,) = net.solve("VSS__s", ["VSS"], ["VSS__s"])
    assert v == pytest.approx(0.5)


def test_eliminated_nodes_capacitance_lands_on_a_kept_node_of_its_net():
    before = caps(RC.splitlines())
    out, _ = pex.reduce(RC.splitlines(keepends=True))
    after = caps(out)
    for net in ("A", "B", "VSS"):
        assert total_at(after, net) == pytest.approx(total_at(before, net))
    nodes = {x for key in after for x in key}
    assert not nodes & {"A__n0", "A__n1", "A__h", "VSS__b"}


# ---- the core: the pruned netlist against Magic's, as `make gds` leaves them ----------------

@pytest.fixture(scope="module")
def solved(tmp_path_factory):
    for path in (FULL, PRUNED):
        assert path.exists(), f"{path} missing: run `make gds`"
    named = tmp_path_factory.mktemp("full") / "core.spice"
    named.write_text("".join(pex.from_magic(FULL.read_text().splitlines(keepends=True))))
    full, pruned = metal.Network(named), metal.Network(PRUNED)
    return full.resistances(), pruned.resistances()


def test_magic_names_become_the_pruning_names():
    text = [".subckt flat VDD VSS\n", "+ EA\n", "X0 E8.t3 VSS.n12 EA sky130_fd_pr__pnp_05v5_W3p40L3p40\n",
            "R0 VSS.n12 VSS 1.5\n", "C0 E8.t3 VSS 1f\n", ".ends\n"]
    out = pex.from_magic(text)
    assert out[0].split() == [".subckt", "core", "VDD", "VSS", "EA"]
    assert out[1].split()[1:4] == ["E8__t3", "VSS__n12", "EA"]
    assert out[2].split()[1:3] == ["VSS__n12", "VSS"]


def test_a_collector_on_no_wire_lands_on_the_ground_port():
    text = """.subckt core E VSS
X0 VSS__t9 VSS__t1 E sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 VSS__t2 VSS__t1 E sky130_fd_pr__pnp_05v5_W3p40L3p40
R0 VSS__t1 VSS 2
R1 VSS__t2 VSS 3
.ends
"""
    out, _ = pex.reduce(text.splitlines(keepends=True))
    devices = [ln.split() for ln in out if ln.startswith("X")]
    assert devices[0][1] == "VSS" and devices[1][1] == "VSS__t2"


def test_a_collector_on_no_wire_without_a_ground_port_fails():
    text = ".subckt core E\nX0 VSS__t9 VSS__t1 E sky130_fd_pr__pnp_05v5_W3p40L3p40\nR0 VSS__t1 VSS 2\n.ends\n"
    with pytest.raises(SystemExit):
        pex.reduce(text.splitlines(keepends=True))


def test_the_pruned_core_keeps_every_tap_and_string(solved):
    full, pruned = solved
    unit = metal.UNIT_OHM
    ideal = metal.ideal()
    # the metal in every R1(k), tap by tap, within 1 % (and 0.05 ohm)
    for k in range(64):
        m_full = full["r1"][k] - ideal["r1"][k] * unit
        m_pruned = pruned["r1"][k] - ideal["r1"][k] * unit
        assert abs(m_pruned - m_full) <= 0.01 * abs(m_full) + 0.05, (k, m_full, m_pruned)
    # and every step between adjacent taps within 1 % of its metal and 0.05 ohm
    for k in range(63):
        s_full = full["r1"][k] - full["r1"][k + 1]
        s_pruned = pruned["r1"][k] - pruned["r1"][k + 1]
        s_ideal = (ideal["r1"][k] - ideal["r1"][k + 1]) * unit
        assert abs(s_pruned - s_full) <= 0.01 * abs(s_full - s_ideal) + 0.05, k
    for r in ("r2", "r3"):
        m_full = full[r] - ideal[r] * unit
        m_pruned = pruned[r] - ideal[r] * unit
        assert abs(m_pruned - m_full) <= 0.01 * abs(m_full) + 0.05, (r, m_full, m_pruned)


def test_the_pruned_core_is_small():
    assert PRUNED.exists(), f"{PRUNED} missing: run `make gds`"
    text = PRUNED.read_text().splitlines()
    n_r = sum(1 for ln in text if ln.startswith("R"))
    n_c = sum(1 for ln in text if ln.startswith("C"))
    assert n_r < 5000 and n_c < 5000, (n_r, n_c)
