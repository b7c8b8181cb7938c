import pytest

from char.sizing import LIMITERS, figures, narrow, nearest, schematic, snap

SCHEMATIC = "\n".join([".subckt brick7__dly2_1 A S0 S1 VGND VNB VPB VPWR Y"] + [
    f"{name} N G X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" for sides in LIMITERS.values() for names in sides
    for name in names] + ["XON Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", ".ends"])
SIZE = {"base": (2.6, 0.7), "leg1": (0.15, 0.16), "leg2": (1.1, 0.5), "leg3": (2.1, 0.45)}


def test_figures_by_hand():
    # code 0 mean 105; steps 15, 30 and 250 ps: the least is 15 / 105 of code 0, the ratio 250 / 15
    found = figures([100, 120, 150, 400], [110, 120, 150, 400])
    assert found["mismatch"][0] == pytest.approx(200 * 10 / 210)
    assert found["span"] == pytest.approx(400 / 105)
    assert found["step"] == pytest.approx(100 * 15 / 105)
    assert found["ratio"] == pytest.approx(250 / 15)


@pytest.mark.parametrize("length, snapped", [(0.1, 0.15), (0.154, 0.15), (0.156, 0.16), (2.604, 2.6), (9.0, 4.0)])
def test_lengths_snap_to_the_grid_and_the_limits(length, snapped):
    assert snap(length) == snapped


def test_schematic_takes_every_limiter_length():
    text = schematic(SCHEMATIC, SIZE)
    assert "XBLN N G X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2.6" in text
    assert "X1LP0 N G X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.16" in text
    assert "X3BLP N G X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.45" in text
    assert "XON Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text


@pytest.mark.parametrize("name", ["XBLN", "X2LP"])
def test_schematic_without_a_limiter_fails(name):
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith(name + " "))
    with pytest.raises(ValueError, match=name):
        schematic(text, SIZE)


def test_schematic_with_a_limiter_twice_fails():
    with pytest.raises(ValueError, match="2 lines of X2LN"):
        schematic(SCHEMATIC + "\nX2LN N G X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", SIZE)


@pytest.mark.parametrize("delays, low, high", [
    ((90, 110), [1.0, 0.15], [4.0, 1.0]),     # rise fast: n longer; fall slow: p shorter
    ((110, 90), [0.15, 1.0], [1.0, 4.0]),
    ((100, 100), [0.15, 0.15], [1.0, 1.0]),   # a delay on the target counts as slow
])
def test_each_side_narrows_on_its_own_edge(delays, low, high):
    assert narrow([0.15, 0.15], [4.0, 4.0], (1.0, 1.0), delays, 100) == (low, high)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_nearest_length_of_each_side(order):
    tried = [((0.5, 0.3), (80, 130)), ((0.7, 0.4), (97, 104)), ((0.9, 0.5), (120, 99))]
    history = [tried[index] for index in order]
    assert nearest(history, 0, 100) == 0.7
    assert nearest(history, 1, 100) == 0.5


def test_nearest_takes_the_shorter_on_a_tie():
    history = [((0.8, 0.3), (105, 100)), ((0.6, 0.3), (95, 100))]
    assert nearest(history, 0, 100) == 0.6
