import pytest

from brick7 import buffer


def centres(rules, *args):
    return [column.x for column in buffer.place(buffer.columns_of(rules, *args))]


def test_buf_1_columns_by_hand(rules):
    # licon 0.17, 0.055 to each gate: 0.215 beside a gate of 0.15 and 0.22 beside one of 0.16
    assert centres(rules, 1, 1, 0.15, 0.16) == pytest.approx([0.26, 0.475, 0.69, 0.91, 1.13, 1.35, 1.57])


def test_buf_1_fits_four_sites(rules):
    cell = buffer.build(rules, "brick7__buf_1", 1, 1, 0.15, 0.16)
    assert cell.sites == 4
    assert cell.width == pytest.approx(1.84)


def test_buf_2_fits_eight_sites(rules):
    assert buffer.build(rules, "brick7__buf_2", 2, 2, 0.25, 0.15).sites == 8


def test_one_grid_step_longer_puts_a_gate_edge_off_the_grid(rules):
    # an nfet of 0.165 puts the column's centre, and so the 0.15 pfet's edges, on half a grid step
    with pytest.raises(ValueError, match="off the grid"):
        buffer.place(buffer.columns_of(rules, 1, 1, 0.15, 0.165))


def test_three_first_fingers_fail(rules):
    with pytest.raises(ValueError, match="one or two fingers, not 3"):
        buffer.columns_of(rules, 3, 1, 0.15, 0.15)


@pytest.mark.parametrize("x, avoid, clearance, expected", [
    (0.44, 0.26, 0.355, 0.69),     # 0.23 is nearer but too close to 0.26
    (0.44, 0.26, 0.02, 0.23),
    (0.845, 1.11, 0.355, 0.69),    # 0.69 is both nearer and clear
    (1.0, 0.69, 0.355, 1.15),      # nearest of two clear tracks, 1.15 on the right
    (0.9, 1.15, 0.355, 0.69),      # and 0.69 on the left
])
def test_nearest_track_clear_of_a_point(rules, x, avoid, clearance, expected):
    assert buffer.nearest_track(rules, x, avoid, clearance) == pytest.approx(expected)
