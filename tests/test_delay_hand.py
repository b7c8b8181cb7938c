import re
from pathlib import Path

import pytest

from brick7 import dly2
from char import datasheet, libread, spice
from char.sizing import Cell

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8

# the kit's tt model cards: oxide (toxe) and zero-bias junction and overlap figures, in fF/um2 and fF/um
EPSILON_OX = 3.9 * 8.854e-3
DEVICE = {
    "sky130_fd_pr__nfet_01v8": {"cox": EPSILON_OX / 4.148e-3, "cj": 1.35, "cjsw": 0.0367, "cjswg": 0.238, "cgdo": 0.245},
    "sky130_fd_pr__pfet_01v8_hvt": {"cox": EPSILON_OX / 4.23e-3, "cj": 0.743, "cjsw": 0.0924, "cjswg": 0.247,
                                    "cgdo": 0.0593},
}


def devices(text, names):
    """(w, l, m) of each named device of a schematic."""
    found = {}
    for name in names:
        match = re.search(rf"^{name} .*\bw=(\S+) l=(\S+)(?: m=(\S+))?", text, re.M)
        if not match:
            raise ValueError(f"no device {name}")
        found[name] = (float(match.group(1)), float(match.group(2)), float(match.group(3) or 1))
    return found


def node_capacitance(netlist, net="n"):
    """C_N by hand, in fF: extracted wiring on the net, the gates it drives, and the junctions and
    overlaps of every drain or source on it, at zero bias."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("C") and net in words[1:3]:
            total += float(words[3]) * 1e15
        if words[0].startswith("X") and len(words) > 5 and words[5] in DEVICE:
            model = DEVICE[words[5]]
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            width, length = float(sizes["w"]), float(sizes["l"])
            if words[2] == net:
                total += model["cox"] * width * length
            for node, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
                if node == net:
                    total += (float(sizes[area]) * model["cj"] + (float(sizes[perimeter]) - width) * model["cjsw"]
                              + width * (model["cjswg"] + model["cgdo"]))
    return total


def limiter_current(switch, limiter, folder):
    """Current of the base leg's n path, switch and limiter at VDD on their gates, N held at VDD/2, in A."""
    deck = "\n".join([
        "* base leg limiter current", f'.lib "{spice.MODELS}" tt', ".temp 25", f"vg g 0 {VDD}", f"vn n 0 {VDD / 2}",
        f"xs m g 0 0 sky130_fd_pr__nfet_01v8 w={switch[0]} l={switch[1]}",
        f"xl n g m 0 sky130_fd_pr__nfet_01v8 w={limiter[0]} l={limiter[1]}",
        ".control", "op", "let current = -i(vn)", "print current", "quit", ".endc", ".end", ""])
    return spice.run(deck, ["current"], folder)["current"]


def liberty_rise(cell, slew, when=None):
    """Liberty's A to Y rise at the slew (ns) and four inv_1 inputs, at tt, in ps."""
    library = libread.read(ROOT / "lib" / "brick7__tt_025C_1v80.lib")
    figures = datasheet.arc(library, cell, "A", "Y", slew, datasheet.reference_load(library, datasheet.B7), when=when)
    return figures.delay["rise"] * 1000


@pytest.mark.parametrize("drive", [1, 2])
def test_code_3_delay_by_hand(drive, tmp_path):
    # at code 3 only the base leg pulls N down: its limiter current moves C_N through VDD/2, and the
    # output then rises as inv_1 does from an input as slow as N. C_N also holds half the limiter's
    # own channel, which is in triode as N falls
    name = f"brick7__dly2_{drive}"
    schematic = (ROOT / "cells" / name / f"{name}.spice").read_text()
    switch, limiter = (devices(schematic, ["XBSN", "XBLN"])[name] for name in ("XBSN", "XBLN"))
    _, netlist = Cell(drive, tmp_path).extract(dly2.SIZES[drive])
    channel = DEVICE["sky130_fd_pr__nfet_01v8"]["cox"] * limiter[0] * limiter[1] / 2
    capacitance = (node_capacitance(netlist) + channel) * 1e-15
    current = limiter_current(switch, limiter, tmp_path)
    first = capacitance * VDD / 2 / current * 1e12
    slew = capacitance * 0.6 * VDD / current * 1e9
    # past the table's largest slew of 1 ns, inv_1's delay runs on along its last two points
    if slew <= 1.0:
        output = liberty_rise("brick7__inv_1", slew)
    else:
        last, before = liberty_rise("brick7__inv_1", 1.0), liberty_rise("brick7__inv_1", 0.5)
        output = last + (last - before) / 0.5 * (slew - 1.0)
    hand = first + output
    figure = liberty_rise(name, 0.06, "S1&S0")
    print(f"{name}: C_N {capacitance * 1e15:.2f} fF, I {current * 1e6:.2f} uA, first {first:.0f} ps, "
          f"N slew {slew:.3f} ns, output {output:.0f} ps, hand {hand:.0f} ps, Liberty {figure:.0f} ps")
    assert hand / 1.5 <= figure <= hand * 1.5


def test_missing_device_fails():
    with pytest.raises(ValueError, match="XBLN"):
        devices("XBSN a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", ["XBSN", "XBLN"])


def test_node_capacitance_by_hand(tmp_path):
    # wiring 3.5 fF; an output gate of 1 x 0.5 um; a drain of 0.2 um2 and 1.4 um around, 0.42 of it at the gate
    netlist = tmp_path / "cell.spice"
    netlist.write_text("\n".join([
        "X0 y n vgnd vnb sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5",
        "X1 n h m vnb sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.05 ps=0.7 w=0.42 l=2",
        "Cw0 n a 1e-15", "Cw1 b n 2.5e-15", "Cw2 a b 9e-15", ""]))
    nfet = DEVICE["sky130_fd_pr__nfet_01v8"]
    expected = (3.5 + nfet["cox"] * 0.5 + 0.2 * 1.35 + (1.4 - 0.42) * 0.0367 + 0.42 * (0.238 + 0.245))
    assert node_capacitance(netlist) == pytest.approx(expected)
