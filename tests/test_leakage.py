import re
from pathlib import Path

import pytest

from char import libread, spice
from char.cells import CellSpec

ROOT = Path(__file__).resolve().parents[1]
TT = ROOT / "lib" / "brick7__tt_025C_1v80.lib"
VDD = 1.8


def state_leakage(path, cell, when):
    """A leakage_power value of one state, in nW."""
    found = [group.number("value") for group in libread.read(path).named("cell", cell).all("leakage_power")
             if group.attrs.get("when") == when]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} leakage_power groups of {cell} when {when}")
    return found[0]


def off_current(width, length, tmp_path):
    """Drain current of one nfet with gate, source and body at 0 and the drain at VDD, at tt."""
    deck = "\n".join(["* one nfet off", f'.lib "{spice.MODELS}" tt', ".temp 25",
                      f".option gmin={spice.LEAKAGE_GMIN:g}", f"vd d 0 {VDD}",
                      f"xn d 0 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}",
                      ".control", "op", "let off = -i(vd)", "print off", "quit", ".endc", ".end", ""])
    return spice.run(deck, ["off"], tmp_path)["off"]


def test_leakage_deck_lowers_gmin():
    cell = CellSpec("brick7__inv_1", "logic", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"])
    corner = spice.Corner("tt", "tt", VDD, 25, "lib/brick7__tt_025C_1v80.lib")
    deck, _ = spice.leakage_deck(cell, corner, "inv.spice", [{"A": 0}])
    assert ".option gmin=1e-15" in deck.splitlines()


def test_inv_1_with_a_low_against_its_off_nfet(tmp_path):
    # with A low only the nfet is off, so the cell leaks VDD times that nfet's off current
    schematic = (ROOT / "cells" / "brick7__inv_1" / "brick7__inv_1.spice").read_text()
    width, length = map(float, re.search(r"^XMN .* w=(\S+) l=(\S+)", schematic, re.M).groups())
    hand = VDD * off_current(width, length, tmp_path) * 1e9
    figure = state_leakage(TT, "brick7__inv_1", "!A")
    assert hand / 3 <= figure <= hand * 3

    # ngspice's default gmin of 1e-12 alone would put VDD^2 * 1e-12 = 3.24e-3 nW on the high output
    assert figure < VDD ** 2 * 1e-12 * 1e9 / 10


def test_missing_state_fails():
    with pytest.raises(ValueError, match="0 leakage_power"):
        state_leakage(TT, "brick7__inv_1", "A&B")
