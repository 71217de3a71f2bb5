import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402

NETLIST = """* two cells, one extracted
.subckt stage A B VDD VSS
C1 A VSS 1f
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stage
.subckt wrapper A B VDD VSS
XAMP A B VDD VSS amp
.ends wrapper
"""

DECK = [
    "XDUT in out vdd 0 stage",
    "XTOP in out vdd 0 wrapper",
    ".ic v(xdut.xamp.cmfb)=0.6 v(xtop.xamp.cmfb)=0.6 v(xdut.sump)=0.6",
    "let bias = v(XDUT.xota.pbias)",
]


def test_flat_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert model.flat_subckts(netlist) == {"stage"}


def test_probes_renamed_in_flat_cells_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    out = model.flat_probes(DECK, model.flat_subckts(netlist))
    assert out[0:2] == DECK[0:2]
    assert out[2] == ".ic v(xdut.xamp_cmfb)=0.6 v(xtop.xamp.cmfb)=0.6 v(xdut.sump)=0.6"
    assert out[3] == "let bias = v(XDUT.xota_pbias)"


def test_no_flat_cell_leaves_the_deck(tmp_path):
    assert model.flat_probes(DECK, set()) == DECK
