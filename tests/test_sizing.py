import pytest

from char.sizing import choose, figures


def values(rises, falls):
    return {**{f"rise_{code}": rise * 1e-12 for code, rise in enumerate(rises)},
            **{f"fall_{code}": fall * 1e-12 for code, fall in enumerate(falls)}}


def test_figures_by_hand():
    found = figures(values([100, 120, 150, 400], [110, 120, 150, 400]))
    # code 0 mean 105; steps 15, 30 and 250 ps, the least 15 / 105 of code 0
    assert found["mismatch"][0] == pytest.approx(200 * 10 / 210)
    assert found["span"] == pytest.approx(400 / 105)
    assert found["step"] == pytest.approx(100 * 15 / 105)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_widest_span_among_the_balanced(order):
    wide = ({"lbn": 3.0}, {"span": 5.0, "mismatch": [1, 1, 1, 2.9]})
    narrow = ({"lbn": 2.0}, {"span": 4.0, "mismatch": [1, 1, 1, 1]})
    unbalanced = ({"lbn": 4.0}, {"span": 6.0, "mismatch": [1, 1, 1, 3.1]})
    pairs = [wide, narrow]
    results = [pairs[order[0]], pairs[order[1]], unbalanced]
    (chosen, found), met = choose(results)
    assert met and chosen == {"lbn": 3.0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_worst_mismatch_when_none_is_balanced(order):
    pairs = [({"lbn": 2.0}, {"span": 4.0, "mismatch": [4.0, 1, 1, 1]}),
             ({"lbn": 3.0}, {"span": 5.0, "mismatch": [1, 1, 1, 3.5]})]
    (chosen, _), met = choose([pairs[order[0]], pairs[order[1]], ({"lbn": 9.0}, None)])
    assert not met and chosen == {"lbn": 3.0}


def test_runs_without_result_are_never_chosen():
    with pytest.raises(ValueError):
        choose([({"lbn": 2.0}, None)])
