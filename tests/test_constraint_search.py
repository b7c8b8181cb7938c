import pytest

from char import sequential
from char.measure import MeasureError
from char.sequential import SearchError, Trial, search

D0 = 0.2e-9        # CLK to Q far from the edge, s
SLOPE = 1.0        # push-out per unit of offset short of the window's edge


def synthetic(windows):
    """A flip-flop whose CLK to Q grows by SLOPE for each ns short of the point's window edge, and which
    loses D at the failing edge; windows maps (kind, edge) to (edge of the push-out, failing edge) in ns."""

    def measure(trials):
        results = []
        for trial in trials:
            push, fail = windows[trial.kind, trial.edge]
            if trial.offset <= fail:
                results.append((None, False))
            else:
                results.append((D0 + SLOPE * max(0.0, push - trial.offset) * 1e-9, True))
        return results

    return measure


def points(*pairs):
    return [(kind, edge, 0.12, 0.12) for kind, edge in pairs]


def test_known_window_by_hand():
    # CLK to Q reaches 1.1 x 200 ps at 20 ps short of the 150 ps edge, so the setup is 130 ps;
    # 10 steps over 1.6 ns leave 1.5625 ps
    found, references = search(synthetic({("setup", "rise"): (0.15, 0.05)}), points(("setup", "rise")))
    value = found["setup", "rise", 0.12, 0.12]
    assert 0.130 <= value <= 0.130 + 1.6 / 2 ** 10
    assert references["setup", "rise", 0.12, 0.12] == pytest.approx(D0)


def test_value_is_the_least_passing_offset_found():
    measure = synthetic({("setup", "rise"): (0.15, 0.05)})
    found, _ = search(measure, points(("setup", "rise")))
    value = found["setup", "rise", 0.12, 0.12]
    [(delay, right)] = measure([Trial("setup", "rise", 0.12, 0.12, value)])
    assert right and delay <= 1.1 * D0
    [(delay, _)] = measure([Trial("setup", "rise", 0.12, 0.12, value - 1.6 / 2 ** 10)])
    assert delay > 1.1 * D0


def test_both_edges_in_both_orders():
    windows = {("setup", "rise"): (0.15, 0.05), ("setup", "fall"): (0.09, 0.0),
               ("hold", "rise"): (-0.02, -0.1), ("hold", "fall"): (0.03, -0.05)}
    pairs = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]
    for order in (pairs, pairs[::-1]):
        found, _ = search(synthetic(windows), points(*order))
        for kind, edge in order:
            expected = windows[kind, edge][0] - 0.1 * D0 * 1e9 / SLOPE
            assert expected <= found[kind, edge, 0.12, 0.12] <= expected + 1.6 / 2 ** 10


def test_window_below_the_interval_fails():
    # the cell captures D even at the hard end, so the edge lies outside the bounds
    with pytest.raises(SearchError, match="does not bracket"):
        search(synthetic({("hold", "rise"): (-0.7, -0.8)}), points(("hold", "rise")))


def test_window_above_the_interval_fails():
    with pytest.raises(SearchError, match="does not capture D even at 1.0 ns"):
        search(synthetic({("setup", "fall"): (1.2, 1.05)}), points(("setup", "fall")))


def test_empty_interval_fails():
    with pytest.raises(SearchError, match="empty"):
        search(synthetic({("setup", "rise"): (0.15, 0.05)}), points(("setup", "rise")), low=0.5, high=0.5)


def test_just_past_the_growth_fails():
    assert sequential.passes(1.1 * D0, True, D0)
    assert not sequential.passes(1.1 * D0 * 1.000001, True, D0)
    assert not sequential.passes(D0, False, D0)
    assert not sequential.passes(None, True, D0)


@pytest.mark.parametrize("kind, edge, expected", [
    ("setup", "rise", (0, 1, 0, 1)), ("setup", "fall", (1, 0, 1, 0)),
    ("hold", "rise", (0, 1, 1, 0)), ("hold", "fall", (1, 0, 0, 1)),
])
def test_levels_of_each_trial(kind, edge, expected):
    # hold: D moves after the edge, which must store the level D had, so Q starts at the other one
    assert sequential.levels(Trial(kind, edge, 0.12, 0.12, 0.1)) == expected


def test_setup_moves_d_before_the_clock_and_hold_after_it():
    clock, setup_data, _ = sequential.trial_times(Trial("setup", "rise", 0.12, 0.12, 0.1))
    _, hold_data, _ = sequential.trial_times(Trial("hold", "rise", 0.12, 0.12, 0.1))
    middle = clock + sequential.spice.full_ramp(0.12e-9) / 2
    assert setup_data + sequential.spice.full_ramp(0.12e-9) / 2 == pytest.approx(middle - 0.1e-9)
    assert hold_data + sequential.spice.full_ramp(0.12e-9) / 2 == pytest.approx(middle + 0.1e-9)


def test_garbled_delay_fails():
    text = "d0 = 1.2.3e-10\n"
    with pytest.raises(MeasureError, match="d0"):
        sequential.outcome({"v0": 1.8}, 0, Trial("setup", "rise", 0.12, 0.12, 0.1), 1.8, text)


def test_delay_ngspice_could_not_measure_is_a_failed_capture():
    text = "Error: measure  d0  trig(TARG) : out of interval\n"
    assert sequential.outcome({"v0": 0.0}, 0, Trial("setup", "rise", 0.12, 0.12, 0.1), 1.8, text) == (None, False)
