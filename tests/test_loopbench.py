"""The loop bench's decks (benches.loopbench), without a simulator."""

import pytest

from benches import loopbench, loopgain
from benches.tcbench import BenchError


@pytest.fixture(autouse=True)
def signoff_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nokit/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nokit/core.spice")


def test_op_deck_writes_each_codes_nodes_and_checks_it():
    text = loopbench.op_deck(loopgain.CODES)
    assert "foreach code 0 32 63" in text
    lines = [line.strip() for line in text.splitlines()]
    k = lines.index("op")
    assert lines[k + 1] == "wrdata op_$code all"
    assert lines[k + 2].startswith(".include") and lines[k + 2].endswith('core_on.ctl"')
    assert "optran" not in text           # the configuration's operating point


def test_ac_deck_starts_from_the_nodes_by_newton():
    text = loopbench.ac_deck(63, ["v(vref)=1.0", "v(xdut.ea)=0.6"], 0.9987)
    lines = text.splitlines()
    assert ".nodeset v(vref)=1.0" in lines and ".nodeset v(xdut.ea)=0.6" in lines
    assert lines.index("optran 1 1 0 1n 2n 0") < lines.index("op")
    assert "alter vcode dc = 63" in lines
    assert "let dvref = abs(v(vref) - 0.9987)" in lines
    assert "if dvref gt 0.0001" in lines


def test_ac_deck_writes_the_files_loopgain_reads():
    text = loopbench.ac_deck(0, [], 1.0)
    for loop, (driver, load) in loopgain.LOOPS.items():
        assert f"wrdata {loop}v_0 v({driver}) v({load})" in text
        assert f"wrdata {loop}i_0 i(v.xdut.vlp{loop[-1]})" in text
    assert text.count("ac dec 40 1 1e9") == 4
    # each probe is driven in its own run and switched off after it
    for _, probe, _ in loopbench.RUNS:
        assert text.index(f"alter {probe} = 1") < text.index(f"alter {probe} = 0")


def test_vref_lines_need_every_code():
    log = "loopop 0 0.95\nloopop 32 1.0\nother 63 1\n"
    with pytest.raises(BenchError, match="expected"):
        loopbench.vref_lines(log, "loopop", [0, 32, 63])
    assert loopbench.vref_lines(log, "loopop", [0, 32]) == {0: 0.95, 32: 1.0}


def test_unreadable_vref_line_is_an_error():
    with pytest.raises(BenchError, match="unreadable"):
        loopbench.vref_lines("loopop 32\n", "loopop", [32])
