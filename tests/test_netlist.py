# ==============================================================================
# test_netlist.py            Tests of the instance count
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from lobvane import netlist  # noqa: E402
from lobvane.netlist import NetlistError  # noqa: E402

CELLS = """* cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends inv
.subckt buf a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y
+ vdd vss inv
Cm m vss 1f
.ends buf
"""


def write(tmp_path, top):
    (tmp_path / "cells.sp").write_text(CELLS)
    deck = tmp_path / "deck.sp"
    deck.write_text(top)
    return deck


def test_count_known_answer(tmp_path):
    deck = write(tmp_path, "Nthree inputs\n.include cells.sp\nXb1 a b vdd 0 buf\nXi c d vdd 0 inv\n"
                           "Nx d c 0 0 nmos_lvt l=20n nfin=1\nR1 a 0 1k\n.end\n")
    assert netlist.instance_count(deck) == 7


def test_title_line_is_not_an_instance(tmp_path):
    deck = write(tmp_path, "Nmos title\n.include cells.sp\nXi c d vdd 0 inv\n.end\n")
    assert netlist.instance_count(deck) == 2


def test_missing_subcircuit_fails(tmp_path):
    deck = write(tmp_path, "title\n.include cells.sp\nXi c d vdd 0 nand\n.end\n")
    with pytest.raises(NetlistError):
        netlist.instance_count(deck)


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.sp\n.end\n")
    with pytest.raises(NetlistError):
        netlist.instance_count(deck)
