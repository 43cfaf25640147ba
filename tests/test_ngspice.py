# ===========================================================================
# test_ngspice.py    Deck assembly for command benches
# ===========================================================================

import pytest

from fultap import ngspice


def write(path, text):
    path.write_text(text)
    return path


def test_cells_from_signoff_replace_the_decks_own(tmp_path):
    write(tmp_path / "leaf.sp", ".subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    write(tmp_path / "level.sp", ".include leaf.sp\n.subckt level a b\nX1 a b leaf\n.ends level\n")
    deck = write(tmp_path / "deck.sp", "TITLE\n.include level.sp\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\nX1 1 0 level\n.end\n")
    netlist = write(tmp_path / "cells.spice", ".subckt leaf a b\nR1 a b 2k\n.ends leaf\n")
    header = write(tmp_path / "header.spice", ".temp 27\n")
    text = ngspice.assemble(deck, tmp_path, [("code0a", "31")], netlist=netlist, header=header)
    lines = text.splitlines()
    assert lines[0] == "TITLE"
    assert "R1 a b 1k" not in text and ".subckt level a b" in text
    assert text.count(".subckt leaf") == 0
    assert 'sim_args=["./cosim0.vvp"]' in text
    assert (tmp_path / "cosim0.vvp").is_symlink()
    assert lines[-2:] == [".param code0a=31", ".end"]


def test_missing_include_fails(tmp_path):
    deck = write(tmp_path / "deck.sp", "TITLE\n.include nowhere.sp\n.end\n")
    netlist = write(tmp_path / "cells.spice", ".subckt leaf a b\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.assemble(deck, tmp_path, netlist=netlist, header=netlist)


def test_control_lines_open_the_control_block(tmp_path):
    deck = write(tmp_path / "deck.sp", "TITLE\nR1 1 0 1k\n.control\nop\n.endc\n.end\n")
    netlist = write(tmp_path / "cells.spice", ".subckt leaf a b\n.ends\n")
    text = ngspice.assemble(deck, tmp_path, netlist=netlist, header=netlist, control=["alter r1 2k"])
    assert ".control\nalter r1 2k\nop\n" in text


def test_control_lines_without_a_control_block_fail(tmp_path):
    deck = write(tmp_path / "deck.sp", "TITLE\nR1 1 0 1k\n.op\n.end\n")
    netlist = write(tmp_path / "cells.spice", ".subckt leaf a b\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.assemble(deck, tmp_path, netlist=netlist, header=netlist, control=["alter r1 2k"])


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.environment()


def test_failed_run_raises(tmp_path, monkeypatch):
    write(tmp_path / "cells.spice", ".subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    write(tmp_path / "header.spice", ".temp 27\n")
    deck = write(tmp_path / "deck.sp", "TITLE\nX1 1 0 missing_cell\nV1 1 0 1\n.control\nop\n.endc\n.end\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_DIR", "."), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(tmp_path / value))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "run", "bad")


def test_command_main_turns_known_failures_into_exit_1(capsys):
    def failing():
        raise ngspice.SimulationError("no convergence")

    with pytest.raises(SystemExit) as stop:
        ngspice.command_main(failing, "bench", ValueError)
    assert stop.value.code == 1
    assert "bench: no convergence" in capsys.readouterr().err

    def unexpected():
        raise KeyError("x")

    with pytest.raises(KeyError):
        ngspice.command_main(unexpected, "bench", ValueError)
