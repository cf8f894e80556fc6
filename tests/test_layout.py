import importlib.util
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("core_layout", ROOT / "layout" / "core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def test_left_edge_packs_without_overlap():
    spans = [("n1", 0, 5), ("n2", 1, 3), ("n3", 4, 9), ("n4", 6, 7), ("n5", 10, 12)]
    tracks, n = core.left_edge(spans)
    assert n == 2
    for t in range(n):
        on = sorted((a, b) for net, a, b in spans if tracks[net] == t)
        for (a0, b0), (a1, b1) in zip(on, on[1:]):
            assert a1 - b0 >= core.STUB + 0.3


def test_left_edge_needs_a_track_per_overlap():
    spans = [(f"n{i}", 0, 10) for i in range(5)]
    assert core.left_edge(spans)[1] == 5


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "core.gds"
    core.build(out)
    lib = gdstk.read_gds(str(out))
    return [c for c in lib.cells if c.name == "core"][0]


def test_every_device_drawn(drawn):
    devices, _ = core.read_netlist()
    models = Counter(d["model"] for d in devices)
    bodies = [p for p in drawn.polygons if (p.layer, p.datatype) == core.POLYRES]
    units = models["sky130_fd_pr__res_high_po"]
    assert units == 273
    # dummies: two at each end of the three rows and two rows of dummies
    assert len(bodies) > units
    pnps = [r for r in drawn.references if r.cell.name == core.PNP]
    assert len(pnps) == models["sky130_fd_pr__pnp_05v5_W3p40L3p40"] == 9


def test_every_port_labelled_on_met3(drawn):
    _, ports = core.read_netlist()
    labels = {lb.text for lb in drawn.labels if (lb.layer, lb.texttype) == core.MET3_LABEL}
    assert labels == set(ports)


def test_pnps_form_a_3x3_grid(drawn):
    pnps = sorted(drawn.references, key=lambda r: (r.origin[1], r.origin[0]))
    assert len(pnps) == 9
    xs = sorted({round(r.origin[0], 3) for r in pnps})
    ys = sorted({round(r.origin[1], 3) for r in pnps})
    assert len(xs) == len(ys) == 3


def test_strings_array_senses_every_tap_once_on_its_own_wire():
    devices, ports = core.read_netlist()
    rows, wide = core.resistor_rows(devices, ports)
    pins = [p for r in rows for p in r.pins + r.pins_below]
    sense = [p[0] for p in pins if p[0].endswith("~s")]
    taps = {"EB"} | {f"tap{k:02d}" for k in range(1, 64)}
    assert sorted(sense) == sorted(t + "~s" for t in taps)
    # the sense wires carry no current: none of them is a wide (current) net
    assert not {p[0] for p in pins} & {t + "~s" for t in taps} & wide
    # every net of a string's current is wide, the ports among them
    assert {"E8", "EB", "NT", "VREF", "VSS", "tap63", "tap56", "tap32"} <= wide


def test_strings_array_joins_adjacent_units_only():
    devices, ports = core.read_netlist()
    units = [d for d in devices if d["model"].endswith("res_high_po")]
    forced = set(ports) | {"VSS"}
    dist = core.hops(units, ["E8", "NT", "VREF"])
    strip = core.Strip(set())
    for seq in core.chains(units, forced, dist):
        strip.chain(seq, "b")
    assert sum(1 for s in strip.slots if s) == len(units) == 273
    for a, b, level in strip.jumps:
        assert b == a + 1 and strip.slots[a][level] == strip.slots[b][level]


def test_labels_name_every_net_once_and_the_ports_first(tmp_path):
    out = tmp_path / "core.gds"
    core.build(out)
    rows = [ln.split() for ln in out.with_suffix(".labels").read_text().splitlines()]
    devices, ports = core.read_netlist()
    assert [r[0] for r in rows if r[4] == "port"] == ports
    named = [r[0] for r in rows if r[4] == "net"]
    assert len(named) == len(set(named))
    assert {"E8", "EB", "tap32", "tap63"} <= set(named)
