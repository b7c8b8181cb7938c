import contextlib
import io
import re

import pytest

from survey import spot_check



@pytest.fixture(scope="module")
def printed():
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        assert spot_check.main([]) == 0
    return out.getvalue()


def test_poly_of_the_muxb_cells(printed):
    assert "muxb16to1_2: height 5.44, poly 0.095 from the bottom edge and 0.095 from the top" in printed
    assert "muxb4to1_1: height 2.72, poly 0.105 from the bottom edge and 0.1 from the top" in printed
    assert "inv_1 for comparison: poly 0.105 from the bottom edge" in printed
    assert len(re.findall(r"^  muxb\w+: height", printed, re.MULTILINE)) == 8


def test_probe_pin_is_narrower_than_a_met5_wire(printed):
    # 2.16 - 1.95 by hand
    assert "hdll LEF met5 (1.25, 1.95) to (4.27, 2.16), 0.21 um tall" in printed
    assert "tlef met5 WIDTH 1.6 um" in printed


def test_labels_and_psdm_edges(printed):
    assert "262 labels in 130 cells have no pin square under them; 262 of them lie on the LEF pin" in printed
    edges = [int(count) for count in re.findall(r"psdm from y [\d.]+: (\d+) edges", printed)]
    assert sum(edges) == 2 * 311


def test_pwell_past_the_edge(printed):
    # the LEF rectangle x = 6.125 to 6.755 less the tap squares at its ends
    assert "    off: (6.295, -0.085) to (6.585, 0)" in printed


def test_a_bad_rule_file_fails(tmp_path, capsys):
    path = tmp_path / "rules.toml"
    path.write_text("[process\n")
    assert spot_check.main(["--rules", str(path)]) == 2
    assert "not valid TOML" in capsys.readouterr().err
