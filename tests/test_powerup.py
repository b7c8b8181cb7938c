import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "powerup.py"
SPEC = importlib.util.spec_from_file_location("powerup", SCRIPT)
powerup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(powerup)

SUPPLY = 1.6
EDGE = 1001e-9
STOP = 1013e-9
STEP = 10e-12


def times():
    # a coarse stretch through the ramp and the quiet microsecond, then a fine one through the edge
    coarse = [0.0, 0.5e-9, 1e-9, 500e-9, 1000e-9]
    fine = [EDGE + i * STEP for i in range(int(round((STOP - EDGE) / STEP)) + 1)]
    return coarse + fine


def a_wave(grid, rising, start_high_at_zero=False):
    """A source as the deck's: 0.1 ns edge at 1001 ns; a falling A follows its supply up or starts high."""
    values = []
    for t in grid:
        if t <= EDGE:
            level = 0.0 if rising else (SUPPLY if start_high_at_zero or t >= 1e-9 else SUPPLY * t / 1e-9)
        elif t >= EDGE + 0.1e-9:
            level = SUPPLY if rising else 0.0
        else:
            part = (t - EDGE) / 0.1e-9
            level = SUPPLY * part if rising else SUPPLY * (1 - part)
        values.append(level)
    return values


def y_wave(grid, rising, delay, end=None, before=None):
    """Y as a 20 ps step at A's crossing (1001.05 ns) plus delay; end and before override its final and early level."""
    old, new = (0.0, SUPPLY) if rising else (SUPPLY, 0.0)
    old = old if before is None else before
    new = new if end is None else end
    switch = EDGE + 0.05e-9 + delay if delay is not None else None
    values = []
    for t in grid:
        if switch is None or t <= switch - 10e-12:
            values.append(old)
        elif t >= switch + 10e-12:
            values.append(new)
        else:
            values.append(old + (new - old) * (t - (switch - 10e-12)) / 20e-12)
    return values


def columns(delays=None, overrides=None):
    """Waveforms of every case: delays maps a name such as y13ru to Y's delay (None: Y does not move);
    overrides maps a name to keyword arguments of y_wave."""
    grid = times()
    found = {"time": grid, "v(ar)": a_wave(grid, True), "v(afu)": a_wave(grid, False),
             "v(afo)": a_wave(grid, False, start_high_at_zero=True)}
    delays = delays or {}
    overrides = overrides or {}
    for drive in (1, 2):
        for code in range(4):
            for edge in "rf":
                for start in "uo":
                    name = f"y{drive}{code}{edge}{start}"
                    delay = delays.get(name, 500e-12)
                    found[f"v({name})"] = y_wave(grid, edge == "r", delay, **overrides.get(name, {}))
    return found


def write(path, data):
    names = list(data)
    lines = [" ".join(names)]
    for row in zip(*(data[name] for name in names)):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def test_equal_delays_give_no_shift_and_nothing_missed():
    found = powerup.figures(columns())
    for drive in (1, 2):
        assert found[f"dly2_{drive}_missed"] == 0
        assert found[f"dly2_{drive}_shift_pct"] == pytest.approx(0, abs=0.05)
        assert found[f"dly2_{drive}_rise_ps_c0"] == pytest.approx(500, abs=1)


def test_shift_is_the_change_against_the_operating_point_in_either_sense():
    # 550 against 500 ps and 450 against 500 ps are both a change of a tenth
    found = powerup.figures(columns({"y12ru": 550e-12, "y22fu": 450e-12}))
    assert found["dly2_1_rise_shift_pct_c2"] == pytest.approx(10, abs=0.1)
    assert found["dly2_2_fall_shift_pct_c2"] == pytest.approx(10, abs=0.1)


@pytest.mark.parametrize("first, second", [(530e-12, 560e-12), (560e-12, 530e-12)])
def test_the_greatest_shift_is_taken_in_either_order(first, second):
    found = powerup.figures(columns({"y10ru": first, "y13fu": second}))
    assert found["dly2_1_shift_pct"] == pytest.approx(12, abs=0.1)
    assert found["dly2_2_shift_pct"] == pytest.approx(0, abs=0.05)


def test_a_case_that_does_not_move_is_missed_and_has_no_shift():
    found = powerup.figures(columns({"y13ru": None, "y23fu": None}))
    assert found["dly2_1_missed"] == 1 and found["dly2_2_missed"] == 1
    assert "dly2_1_rise_shift_pct_c3" not in found
    assert found["dly2_1_rise_ps_c3"] == pytest.approx(500, abs=1)


def test_every_case_missed_leaves_no_shift_figure():
    found = powerup.figures(columns({f"y1{code}{edge}u": None for code in range(4) for edge in "rf"}))
    assert found["dly2_1_missed"] == 8
    assert "dly2_1_shift_pct" not in found


@pytest.mark.parametrize("end, missed", [(0.89 * SUPPLY, 1), (0.91 * SUPPLY, 0)])
def test_y_must_end_within_a_tenth_of_its_rail_going_up(end, missed):
    found = powerup.figures(columns(overrides={"y11ru": {"end": end}}))
    assert found["dly2_1_missed"] == missed


@pytest.mark.parametrize("end, missed", [(0.11 * SUPPLY, 1), (0.09 * SUPPLY, 0)])
def test_y_must_end_within_a_tenth_of_its_rail_going_down(end, missed):
    found = powerup.figures(columns(overrides={"y21fu": {"end": end}}))
    assert found["dly2_2_missed"] == missed


def test_y_already_on_the_new_side_before_the_edge_is_missed():
    # Y powered up high while A is low: it never crosses going up after the edge
    found = powerup.figures(columns(overrides={"y12ru": {"before": SUPPLY}}))
    assert found["dly2_1_missed"] == 1


def test_a_reference_that_does_not_follow_is_an_error():
    with pytest.raises(powerup.BenchError, match="operating point"):
        powerup.figures(columns({"y10ro": None}))


def test_the_script_prints_figures(tmp_path):
    write(tmp_path / "powerup.txt", columns({"y13ru": None}))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "dly2_1_missed = 1" in done.stdout
    assert "dly2_2_missed = 0" in done.stdout


def test_a_missing_file_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "powerup.txt" in done.stderr
    assert done.stdout == ""


def test_a_garbled_number_fails(tmp_path):
    write(tmp_path / "powerup.txt", columns())
    lines = (tmp_path / "powerup.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "powerup.txt").write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "not a number" in done.stderr


def test_a_short_line_fails(tmp_path):
    write(tmp_path / "powerup.txt", columns())
    lines = (tmp_path / "powerup.txt").read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    (tmp_path / "powerup.txt").write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "columns" in done.stderr


def test_a_missing_column_fails():
    data = columns()
    del data["v(y22fu)"]
    with pytest.raises(powerup.BenchError, match="v\\(y22fu\\)"):
        powerup.figures(data)


def test_an_empty_file_fails(tmp_path):
    (tmp_path / "powerup.txt").write_text("")
    assert run_script(tmp_path).returncode == 1


def test_time_that_does_not_increase_fails():
    data = columns()
    data["time"][10] = data["time"][9]
    with pytest.raises(powerup.BenchError, match="time"):
        powerup.figures(data)


# the reference delays of the bench against the delay cell's own bench, both on the extracted cells at ss,
# 1.6 V and -40 C, where dly2_1's rise and fall differ by about two fifths, so that a swapped edge shows
EXTRACTED = ROOT / "build" / "extracted"
BENCH_CELLS = ("brick7__dly2_1", "brick7__dly2_2", "brick7__inv_1")


def header(folder):
    from char import spice

    lines = ["* second simulation", f'.lib "{spice.MODELS}" ss', ".temp -40", ".param vdd=1.6"]
    for cell in BENCH_CELLS:
        netlist = EXTRACTED / f"{cell}.spice"
        if not netlist.exists():
            raise FileNotFoundError(f"{netlist}: run make extract first")
        lines.append(f'.include "{netlist}"')
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return lines


def deck_body(path):
    text = path.read_text()
    return text[text.index("\n") + 1:text.rindex(".end")]


def test_reference_delays_agree_with_the_delay_bench(tmp_path):
    decks = {"powerup": ROOT / "benches" / "powerup.sp", "dly2_1": ROOT / "benches" / "dly2_1.sp"}
    runs = {}
    for name, deck in decks.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / "deck.sp").write_text("\n".join(header(folder) + [deck_body(deck), ".end", ""]))
        # the two decks run at once, each in one ngspice process
        runs[name] = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                      stderr=subprocess.PIPE, text=True)
    printed = {}
    for name, run in runs.items():
        out, err = run.communicate()
        assert run.returncode == 0, out[-2000:] + err[-2000:]
        printed[name] = out
    found = powerup.figures(powerup.read(tmp_path / "powerup" / "powerup.txt"))

    bench = {}
    for word in ("rise", "fall"):
        for code in range(4):
            match = re.search(rf"^{word}_ps_c{code}\s*=\s*(\S+)", printed["dly2_1"], re.M)
            assert match, printed["dly2_1"][-2000:]
            bench[word, code] = float(match.group(1))
    assert bench["fall", 0] > 1.3 * bench["rise", 0]
    for (word, code), value in bench.items():
        assert found[f"dly2_1_{word}_ps_c{code}"] == pytest.approx(value, rel=0.03)
