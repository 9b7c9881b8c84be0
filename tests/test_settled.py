# ------------------------------------------------------------------------------------------------------------
# test_settled.py   Saved states: digest, staleness and held nodes
# ------------------------------------------------------------------------------------------------------------
import pytest

from cuydel import settled

NODES = [f".ic v(xdut.n{index}) = 0.{index}" for index in range(120)]


def write_state(path, digest, lines=NODES):
    path.write_text("\n".join(["* saved", f"* circuit digest {digest}", *lines]) + "\n")


@pytest.fixture
def circuit(tmp_path, monkeypatch):
    monkeypatch.setattr(settled, "ROOT", tmp_path)
    (tmp_path / "part.inc").write_text("R1 a b 1k\n")
    deck = tmp_path / "settle.sp"
    deck.write_text("title\n.include $ROOT/part.inc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench x\n.subckt cell a b\nR1 a b 1k\n.ends\n")
    return deck, netlist


def test_the_digest_ignores_comments_but_follows_the_cells_and_includes(circuit, tmp_path):
    deck, netlist = circuit
    first = settled.digest(deck, netlist)
    netlist.write_text("* The cells of bench y\n.subckt cell a b\nR1 a b 1k\n.ends\n")
    assert settled.digest(deck, netlist) == first
    netlist.write_text(".subckt cell a b\nR1 a b 2k\n.ends\n")
    assert settled.digest(deck, netlist) != first
    netlist.write_text(".subckt cell a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "part.inc").write_text("R1 a b 2k\n")
    assert settled.digest(deck, netlist) != first


def test_a_state_of_the_present_circuit_gives_its_node_lines(circuit, tmp_path):
    deck, netlist = circuit
    path = tmp_path / "standby_tt.ic"
    write_state(path, settled.digest(deck, netlist))
    assert settled.state_lines(path, settled.digest(deck, netlist)) == NODES


def test_a_state_of_another_circuit_fails(circuit, tmp_path):
    deck, netlist = circuit
    path = tmp_path / "standby_tt.ic"
    write_state(path, "0123456789abcdef")
    with pytest.raises(settled.BenchError, match="another circuit"):
        settled.state_lines(path, settled.digest(deck, netlist))


def test_a_missing_short_or_unmarked_state_fails(circuit, tmp_path):
    deck, netlist = circuit
    expected = settled.digest(deck, netlist)
    with pytest.raises(settled.BenchError, match="no saved state"):
        settled.state_lines(tmp_path / "standby_ff.ic", expected)
    short = tmp_path / "standby_ss.ic"
    write_state(short, expected, NODES[:10])
    with pytest.raises(settled.BenchError, match="too few"):
        settled.state_lines(short, expected)
    unmarked = tmp_path / "standby_ss_cold.ic"
    unmarked.write_text("\n".join(NODES) + "\n")
    with pytest.raises(settled.BenchError, match="no circuit digest"):
        settled.state_lines(unmarked, expected)


def test_thermal_and_substrate_nodes_are_left_to_the_operating_point():
    free = [".ic v(xdut.xq1.t) = 0", ".ic v(xdut.xr1.dt) = 0", ".ic v(xdut.xq1.s1) = 0.0001"]
    held = [".ic v(xdut.tail) = 0.4", ".ic v(xdut.xc1.1) = 1.2", ".ic v(t) = 1"]
    assert all(settled.FREE.match(line) for line in free)
    assert not any(settled.FREE.match(line) for line in held)
