from pathlib import Path

import pytest

from char import cells, compare, run
from char.measure import MeasureError, read
from test_delay_hand import node_capacitance

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {corner.name: corner for corner in run.corners()}
# `signoff sim signoff/brick7.toml balance --corner tt --out build/sim/compare_balance` at commit 306b637:
# inv_1_rise_ps and inv_1_fall_ps
BALANCE_INV_1 = {"rise": 88.582, "fall": 87.985}
# the same netlist, models, ramp and load, so only the time step differs; inv_1's rise and fall differ
# by 0.7 % there, so 0.3 % also catches a swapped edge
BALANCE_TOLERANCE = 0.003


def pair_of(cell, label=None):
    _, pairs, _ = compare.read_pairs()
    return next(pair for pair in pairs if pair.cell == cell and (label is None or pair.label == label))


def spec_of(name):
    return cells.load(name, compare.netlist(name))


@pytest.fixture(scope="module")
def inv_1_capacitor(tmp_path_factory):
    conditions, _, _ = compare.read_pairs()
    figures = compare.pair_job(pair_of("brick7__inv_1"), CORNERS["tt"], tmp_path_factory.mktemp("inv_1"), conditions)
    return conditions, figures


# hand checks of inv_1 at tt
def test_inv_1_supply_energy_against_its_capacitances(inv_1_capacitor):
    # one cycle draws (C_load + C_out) VDD^2 from the supply, short-circuit current aside; C_out is the
    # extracted wiring on Y and the drain junctions and overlaps at zero bias, so the bar is 25 %
    conditions, figures = inv_1_capacitor
    vdd = CORNERS["tt"].vdd
    output = node_capacitance(compare.netlist("brick7__inv_1"), "Y") * 1e-15
    hand = (conditions.load + output) * vdd ** 2 * 1e15
    cycle = figures["brick7"]["cycles"][""]
    assert cycle["supply"] == pytest.approx(hand, rel=0.25)
    assert cycle["energy"] == pytest.approx(cycle["supply"] - conditions.load * vdd ** 2 * 1e15)


def test_inv_1_delay_against_the_balance_bench(tmp_path):
    conditions, _, _ = compare.read_pairs()
    balance = compare.Conditions(conditions.ramp, 0.0, fanout=4)
    figures = compare.pair_job(pair_of("brick7__inv_1"), CORNERS["tt"], tmp_path, balance)
    cycle = figures["brick7"]["cycles"][""]
    assert cycle["rise_delay"] == pytest.approx(BALANCE_INV_1["rise"], rel=BALANCE_TOLERANCE)
    assert cycle["fall_delay"] == pytest.approx(BALANCE_INV_1["fall"], rel=BALANCE_TOLERANCE)
    assert cycle["energy"] is None


def test_the_bench_sees_one_load_on_both_sides(inv_1_capacitor):
    conditions, _ = inv_1_capacitor
    text, _, _ = compare.deck(pair_of("brick7__inv_1"), spec_of("brick7__inv_1"), CORNERS["tt"], conditions)
    loads = [line for line in text.splitlines() if line.startswith("c")]
    assert loads == [f"cb_y b_y 0 {conditions.load:.6g}", f"ck_y k_y 0 {conditions.load:.6g}"]


# ngspice output
def test_a_missing_or_garbled_figure_fails():
    names = ["b2d", "b2s"]
    with pytest.raises(MeasureError, match="b2s"):
        read("b2d = 1.0e-10 targ= 1e-09 trig= 9e-10\n", names)
    with pytest.raises(MeasureError, match="b2d"):
        read("b2d = failed\nb2s = 1e-10\n", names)
    with pytest.raises(MeasureError, match="b2d"):
        read("b2d = nan\nb2s = 1e-10\n", names)


def layout_of(cell, label=None):
    conditions, _, _ = compare.read_pairs()
    pair = pair_of(cell, label)
    _, names, layout = compare.deck(pair, spec_of(cell), CORNERS["tt"], conditions)
    return conditions, names, layout


def settled_values(names, layout):
    """Values that pass every check: supply charge in every phase, none at the end, edges of 50 ps."""
    values = {name: 0.0 for name in names}
    for name in names:
        if name.endswith("q"):
            values[name] = -1e-15
        elif name.endswith(("d", "s")) and name[1:-1].isdigit():
            values[name] = 5e-11
        elif "level" in name:
            held = layout["held"][int(name.split("level")[1])][1]
            values[name] = held * CORNERS["tt"].vdd
    return values


def test_an_edge_outside_its_window_fails():
    conditions, names, layout = layout_of("brick7__inv_1")
    values = settled_values(names, layout)
    compare.side_figures(layout["sides"][0], values, layout, CORNERS["tt"], conditions)
    rise = next(index for index, phase in enumerate(layout["phases"]) if phase.kind == "rise")
    values[f"b{rise}d"] = layout["window"] * 1.001
    with pytest.raises(MeasureError, match="no output edge"):
        compare.side_figures(layout["sides"][0], values, layout, CORNERS["tt"], conditions)


def test_a_supply_current_left_at_the_end_of_a_phase_fails():
    conditions, names, layout = layout_of("brick7__inv_1")
    values = settled_values(names, layout)
    # the cycle's charge is 2 fC; 1 % of it over the window is just under this tail
    values["b1l"] = 0.0101 * 2e-15 / layout["window"]
    with pytest.raises(MeasureError, match="not settled"):
        compare.side_figures(layout["sides"][0], values, layout, CORNERS["tt"], conditions)


@pytest.mark.parametrize("side", [0, 1])
def test_a_state_that_does_not_hold_fails(side):
    conditions, names, layout = layout_of("brick7__cel2_1")
    values = settled_values(names, layout)
    tag = layout["sides"][side].tag
    number = next(index for index, (_, level) in enumerate(layout["held"]) if level == 1)
    values[f"{tag}level{number}"] = 0.85 * CORNERS["tt"].vdd
    with pytest.raises(MeasureError, match="does not hold"):
        compare.side_figures(layout["sides"][side], values, layout, CORNERS["tt"], conditions)


# means and ratios
def test_leakage_is_the_mean_over_every_state_and_held_state():
    conditions, names, layout = layout_of("brick7__cel2_1")
    assert len(layout["states"]) == 2 and len(layout["held"]) == 4
    values = settled_values(names, layout)
    for number in range(2):
        values[f"bleak{number}"] = [1e-12, 7e-12][number]
    for number in range(4):
        values[f"bheld{number}"] = [2e-12, 4e-12, 8e-12, 2e-12][number]
    figures = compare.side_figures(layout["sides"][0], values, layout, CORNERS["tt"], conditions)
    assert figures["states"] == 6
    assert figures["leakage"] == pytest.approx(24e-12 / 6 * 1e9)


def test_the_kit_side_averages_its_own_distinct_states():
    # dlygate4sd1_1 sees only A: eight states of dly2_1 are two of the gate's
    conditions, names, layout = layout_of("brick7__dly2_1", "dlygate4sd1_1, code 0")
    values = settled_values(names, layout)
    for number, state in enumerate(layout["states"]):
        values[f"kleak{number}"] = 3e-12 if state["A"] else 1e-12
        values[f"bleak{number}"] = 1e-12 * (number + 1)
    brick7 = compare.side_figures(layout["sides"][0], values, layout, CORNERS["tt"], conditions)
    kit = compare.side_figures(layout["sides"][1], values, layout, CORNERS["tt"], conditions)
    assert (brick7["states"], kit["states"]) == (8, 2)
    assert brick7["leakage"] == pytest.approx(4.5e-3)
    assert kit["leakage"] == pytest.approx(2e-3)


@pytest.mark.parametrize("edges", [(-2e-15, 4e-15), (4e-15, -2e-15)])
def test_capacitance_is_the_mean_of_the_edges_in_either_order(edges):
    conditions, names, layout = layout_of("brick7__inv_1")
    values = settled_values(names, layout)
    moves = [index for index, phase in enumerate(layout["phases"]) if "A" in phase.moved]
    assert len(moves) == 2
    for index, charge in zip(moves, edges):
        values[f"b{index}ca"] = charge
    figures = compare.side_figures(layout["sides"][0], values, layout, CORNERS["tt"], conditions)
    assert figures["capacitance"]["A"] == pytest.approx(3e-15 / CORNERS["tt"].vdd * 1e15)


@pytest.mark.parametrize("brick7, kit, share", [(2.0, 1.0, 2.0), (1.0, 2.0, 0.5), (3.0, 3.0, 1.0)])
def test_the_ratio_is_brick7_over_the_kit(brick7, kit, share):
    assert compare.ratio(brick7, kit) == pytest.approx(share)


@pytest.mark.parametrize("brick7, kit", [(1e-6, 1.0), (1.0, 1e-6), (-1e-8, 0.003), (None, 1.0)])
def test_a_leakage_at_the_floor_is_noise(brick7, kit):
    assert compare.ratio(brick7, kit, compare.NOISE) is None


def test_a_leakage_just_above_the_floor_has_a_ratio():
    assert compare.ratio(1.01e-6, 2.02e-6, compare.NOISE) == pytest.approx(0.5)


def test_the_mean_of_nothing_fails():
    with pytest.raises(compare.CompareError):
        compare.mean([])


# stimulus
def test_the_c_element_cycle_closes_and_moves_b_inside_it():
    _, _, layout = layout_of("brick7__cel2_1")
    inside = [(phase.kind, phase.moved, phase.levels) for phase in layout["phases"] if phase.cycle == 0]
    assert inside == [("side", ["B"], {"A": 0, "B": 1}), ("rise", ["A"], {"A": 1, "B": 1}),
                      ("side", ["B"], {"A": 1, "B": 0}), ("fall", ["A"], {"A": 0, "B": 0})]


def test_every_code_pin_of_the_delay_cell_rises_and_falls():
    _, _, layout = layout_of("brick7__dly2_1", "3 x clkdlybuf4s50_1 + mux4_1")
    for pin in ("S0", "S1"):
        levels = [phase.levels[pin] for phase in layout["phases"] if pin in phase.moved]
        assert 1 in levels and 0 in levels
    assert [cycle.label for cycle in layout["cycles"]] == ["!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"]


# the pair table
@pytest.mark.parametrize("line", ["", "sky130_fd_sc_hd__inv_1 A", "sky130_fd_sc_hd__inv_1 A=A A=B", "x A=A Y"])
def test_a_garbled_kit_line_fails(line):
    with pytest.raises(compare.CompareError):
        compare.instance(line)


def test_a_kit_pin_left_open_or_unknown_fails():
    spec = spec_of("brick7__inv_1")
    conditions, _, _ = compare.read_pairs()
    for line, words in (("sky130_fd_sc_hd__inv_1 Y=Y", "pin A is not connected"),
                        ("sky130_fd_sc_hd__inv_1 A=A Y=Y Z=Z", "no pin Z")):
        pair = compare.Pair("brick7__inv_1", "inv_1", [compare.instance(line)])
        with pytest.raises(compare.CompareError, match=words):
            compare.deck(pair, spec, CORNERS["tt"], conditions)


def test_a_kit_that_drives_no_output_fails():
    pair = compare.Pair("brick7__inv_1", "inv_1", [compare.instance("sky130_fd_sc_hd__inv_1 A=A Y=Z")])
    with pytest.raises(compare.CompareError, match="drives Y"):
        compare.sides(pair, spec_of("brick7__inv_1"))


def test_a_pair_table_without_a_load_fails(tmp_path):
    path = tmp_path / "pairs.toml"
    path.write_text('ramp_ns = 0.1\n[[pair]]\ncell = "brick7__inv_1"\nkit = ["sky130_fd_sc_hd__inv_1 A=A Y=Y"]\n')
    with pytest.raises(compare.CompareError, match="garbled"):
        compare.read_pairs(path)


def test_every_pair_names_a_cell_of_the_library():
    names = (ROOT / "cells" / "cells.txt").read_text().split()
    _, pairs, physical = compare.read_pairs()
    assert {pair.cell for pair in pairs} | {cell for cell, _ in physical} <= set(names)
