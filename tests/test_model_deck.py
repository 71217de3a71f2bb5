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


def write_deck(folder, cell_text, comment):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(f"* {comment}\n{cell_text}")
    (folder / "header.spice").write_text(f"* {comment}\n.temp 105\n")
    deck = folder / "deck.sp"
    deck.write_text(f"title\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n"
                    f"* {comment}\n.tran 1n 10n\n.end\n")
    return deck


def test_deck_key_reads_included_text_not_paths_or_comments(tmp_path):
    one = write_deck(tmp_path / "one", NETLIST, "bench model_sndr")
    two = write_deck(tmp_path / "two", NETLIST, "bench model_noise")
    changed = write_deck(tmp_path / "three", NETLIST.replace("1f", "2f"), "bench model_sndr")
    kit = tmp_path / "kit"
    assert model.deck_key(one, kit) == model.deck_key(two, kit)
    assert model.deck_key(one, kit) != model.deck_key(changed, kit)


def test_deck_key_names_kit_files_by_path(tmp_path):
    kit = tmp_path / "kit"
    (kit / "tt").mkdir(parents=True)
    (kit / "ss").mkdir(parents=True)
    for corner in ("tt", "ss"):
        (kit / corner / "models.spice").write_text("* same text at both corners\n")
    keys = []
    for corner in ("tt", "ss"):
        deck = tmp_path / f"{corner}.sp"
        deck.write_text(f"title\n.include {kit / corner / 'models.spice'}\n.end\n")
        keys.append(model.deck_key(deck, kit))
    assert keys[0] != keys[1]


def test_block_header_leaves_out_the_modulator_input(tmp_path):
    header = tmp_path / "signoff_header.spice"
    header.write_text("* ss_cold vin_mv=0\n.temp -40\n.param vdd=1.62\n.param vin_mv=0\n")
    text = model.block_header(header, tmp_path / "blocks").read_text()
    assert ".param vin_mv" not in text
    assert ".param vdd=1.62" in text and ".temp -40" in text


def fake_simulations(monkeypatch, on_call=None):
    calls = []

    def simulate(name, path, rundir):
        calls.append((name, rundir))
        if on_call:
            on_call(name)
        log = rundir / f"{name}.log"
        log.write_text("gain_db = 70\n")
        return log

    monkeypatch.setattr(model, "simulate", simulate)
    return calls


def corner_files(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    header = tmp_path / "header.spice"
    header.write_text(".temp 105\n")
    return header, netlist


def test_block_deck_simulated_once_for_two_benches(tmp_path, monkeypatch):
    calls = fake_simulations(monkeypatch)
    header, netlist = corner_files(tmp_path)
    decks = [("ota2", ["gain_db"], None)]
    first = model.run_blocks(decks, tmp_path / "a", header, netlist, tmp_path / "shared")
    second = model.run_blocks(decks, tmp_path / "b", header, netlist, tmp_path / "shared")
    assert calls == [("ota2", tmp_path / "a" / "ota2")]
    assert first["ota2"][0] == second["ota2"][0] == {"gain_db": 70.0}
    assert second["ota2"][2] == tmp_path / "a" / "ota2"
    assert (tmp_path / "b" / "ota2" / "ota2.log").read_text() == "gain_db = 70\n"


def test_block_deck_whose_lock_is_held_is_put_off(tmp_path, monkeypatch):
    import fcntl
    header, netlist = corner_files(tmp_path)
    shared = tmp_path / "shared"
    shared.mkdir()
    path = model.prepare_deck("ota2", tmp_path / "other" / "ota2", header, netlist)
    held = open(shared / f"ota2-{model.deck_key(path)[:24]}.lock", "w")
    fcntl.flock(held, fcntl.LOCK_EX)

    def release(name):
        if name == "ota1":
            held.close()

    calls = fake_simulations(monkeypatch, release)
    model.run_blocks([("ota2", ["gain_db"], None), ("ota1", ["gain_db"], None)], tmp_path / "a",
                     header, netlist, shared)
    assert [name for name, _ in calls] == ["ota1", "ota2"]
