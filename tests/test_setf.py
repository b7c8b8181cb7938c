import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from setf import BenchError, figures, read  # noqa: E402


def printed(up=300.0, down=340.0, code3=(600.0, 650.0), brackets=(0, 1)):
    lines = []
    for code in range(4):
        widths = code3 if code == 3 else (up, down)
        lines.append(f"delay_ps_c{code} = {150.0 * (code + 1)}")
        for polarity, width in zip(("up", "down"), widths):
            lines += [f"lo_upset_{polarity}_c{code} = {brackets[0]}", f"hi_upset_{polarity}_c{code} = {brackets[1]}",
                      f"width_ps_{polarity}_c{code} = {width}", f"i0_ua_{polarity}_c{code} = {500.0 + width}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("up, down, narrower", [(300.0, 340.0, 300.0), (340.0, 300.0, 300.0)])
def test_narrower_polarity_in_both_orders(up, down, narrower):
    result, unmeasured = figures(read(printed(up, down)))
    assert unmeasured == []
    assert result["filtered_ps_c0"] == narrower
    # its own current: I0 (ta - tb) with ta 150 ps and tb 10 ps, in fC
    assert result["charge_fc_c0"] == pytest.approx((500.0 + narrower) * 1e-6 * 140e-12 * 1e15)
    assert result["ratio_c0"] == pytest.approx(narrower / 150.0)


def test_span_by_hand():
    result, _ = figures(read(printed(code3=(600.0, 650.0))))
    assert result["span"] == pytest.approx(600.0 / 300.0)


@pytest.mark.parametrize("brackets", [(1, 1), (0, 0)])
def test_interval_that_does_not_bracket_the_upset_leaves_no_figures(brackets):
    # the low end already upsets Y, or the high end still leaves it alone
    result, unmeasured = figures(read(printed(brackets=brackets)))
    assert result == {}
    assert len(unmeasured) == 8 and all("does not bracket" in reason for reason in unmeasured)


@pytest.mark.parametrize("code", [1, 3])
def test_one_code_without_a_bracket_loses_only_its_figures(code):
    text = printed().replace(f"hi_upset_up_c{code} = 1", f"hi_upset_up_c{code} = 0")
    result, unmeasured = figures(read(text))
    assert unmeasured == [f"code {code}, glitch up: the interval of I0 does not bracket the upset"]
    assert f"ratio_c{code}" not in result and "ratio_c0" in result and "ratio_c2" in result
    assert ("span" in result) == (code != 3)


def test_missing_measure_fails():
    text = printed().replace("width_ps_down_c2 = 340.0\n", "")
    with pytest.raises(BenchError, match="width_ps_down_c2"):
        figures(read(text))


def test_garbled_number_fails():
    with pytest.raises(BenchError, match="not a number"):
        read("width_ps_up_c0 = 3.2.1e-10\n")
