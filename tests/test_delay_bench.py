import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def figures(bench, means, tmp_path):
    """The delay bench's closing arithmetic, run by ngspice on given mean delays of codes 0 to 3 (ps)."""
    text = (ROOT / "benches" / bench).read_text()
    tail = text[text.index("let span"):text.index(".endc")]
    values = " ".join(f"{mean}" for mean in means)
    deck = "\n".join(["* delay bench arithmetic", "v1 1 0 1", "r1 1 0 1", ".control",
                      f"compose mean values {values}", tail, "quit", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(span|step_min_pct|step_ratio)\s*=\s*(\S+)", done.stdout, re.M))
    assert len(found) == 3, done.stdout + done.stderr
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("bench", ["dly2_1.sp", "dly2_2.sp"])
@pytest.mark.parametrize("means", [[100, 150, 250, 600], [100, 450, 550, 600]])
def test_steps_by_hand(bench, means, tmp_path):
    # steps of 50, 100 and 350 ps in either order: least 50 % of code 0, ratio 7
    found = figures(bench, means, tmp_path)
    assert found["span"] == pytest.approx(6.0)
    assert found["step_min_pct"] == pytest.approx(50.0)
    assert found["step_ratio"] == pytest.approx(7.0)


@pytest.mark.parametrize("bench", ["dly2_1.sp", "dly2_2.sp"])
def test_even_steps_give_one(bench, tmp_path):
    assert figures(bench, [100, 200, 300, 400], tmp_path)["step_ratio"] == pytest.approx(1.0)
