import re
import subprocess
from pathlib import Path

import pytest

from char import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dco.sp"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("brick7__nand2_1", "brick7__dly2_1", "brick7__buf_1")
FIGURES = ("f_fast_mhz", "f_slow_mhz", "range", "step_max_pct", "reversals", "start_ns")
SETTINGS = "foreach setting 0 1 2 3 4 5 6 7 8 9 10 11 12"


def ngspice(lines, folder):
    (folder / "deck.sp").write_text("\n".join(lines + [""]))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr


def printed(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+\d.eE]+)\s*$", text, re.M)
        assert match, f"no {name} in:\n{text[-2000:]}"
        found[name] = float(match.group(1))
    return found


def closing(periods_ns, starts_ns, folder):
    """The bench's closing arithmetic, run by ngspice on given periods and start times."""
    text = BENCH.read_text()
    tail = text[text.index("let f_fast_mhz"):text.index(".endc")]
    lines = ["* dco arithmetic", "v1 1 0 1", "r1 1 0 1", ".control",
             "compose period values " + " ".join(f"{value}e-9" for value in periods_ns),
             "compose start values " + " ".join(f"{value}e-9" for value in starts_ns),
             tail, "quit", ".endc", ".end"]
    return printed(ngspice(lines, folder), FIGURES)


def header(title):
    lines = [f"* {title}", f'.lib "{spice.MODELS}" tt', ".temp 25", ".param vdd=1.8"]
    for cell in CELLS:
        netlist = EXTRACTED / f"{cell}.spice"
        if not netlist.exists():
            raise FileNotFoundError(f"{netlist}: run make extract first")
        lines.append(f'.include "{netlist}"')
    return lines


def ring(settings, folder, stop="100n", enable=None):
    """The bench's own ring and sequence, at tt, for the settings given."""
    text = BENCH.read_text()
    body = text[text.index("\n") + 1:text.index("let f_fast_mhz")]
    assert body.count(SETTINGS) == 1 and body.count("let stop = 100n") == 1
    body = body.replace(SETTINGS, "foreach setting " + " ".join(str(setting) for setting in settings))
    body = body.replace("let stop = 100n", f"let stop = {stop}")
    if enable is not None:
        body, count = re.subn(r"^ven .*$", f"ven en 0 {enable}", body, flags=re.M)
        assert count == 1
    return ngspice(header("dco ring") + [body, "quit", ".endc", ".end"], folder)


# rising periods whose largest step, 14.29 %, comes at the fifth setting
RISING = [5, 5.5, 6, 6.5, 7, 8, 9, 10, 11, 12.5, 14, 15.5, 17]


def test_figures_by_hand(tmp_path):
    found = closing(RISING, [1, 3, 2] + [1.5] * 10, tmp_path)
    assert found["f_fast_mhz"] == pytest.approx(200.0)
    assert found["f_slow_mhz"] == pytest.approx(1000 / 17)
    assert found["range"] == pytest.approx(3.4)
    assert found["step_max_pct"] == pytest.approx(100 / 7)
    assert found["reversals"] == 0
    assert found["start_ns"] == pytest.approx(3.0)


def test_largest_step_and_start_in_either_order(tmp_path):
    # the 14.29 % step moved to the end and the latest start to the front
    periods = [5, 5.5, 6, 6.5, 7, 7.5, 8, 8.5, 9, 9.5, 10, 10.5, 12]
    found = closing(periods, [4] + [1] * 12, tmp_path)
    assert found["step_max_pct"] == pytest.approx(100 * 1.5 / 10.5)
    assert found["start_ns"] == pytest.approx(4.0)
    assert found["range"] == pytest.approx(2.4)


def test_step_just_past_the_limit(tmp_path):
    periods = list(RISING)
    periods[6] = periods[5] * 1.305
    periods[7:] = [periods[6] + 0.1 * step for step in range(1, 7)]
    assert closing(periods, [1] * 13, tmp_path)["step_max_pct"] == pytest.approx(30.5)


@pytest.mark.parametrize("change, reversals", [(0.0, 1), (-0.2, 1)])
def test_a_period_that_does_not_grow_is_a_reversal(tmp_path, change, reversals):
    periods = list(RISING)
    periods[8] = periods[7] + change
    found = closing(periods, [1] * 13, tmp_path)
    assert found["reversals"] == reversals
    # a falling period is a step too, taken over the shorter of the two
    assert found["step_max_pct"] >= 100 * abs(change) / min(periods[7], periods[8])


def test_periods_in_reverse_give_the_same_range(tmp_path):
    found = closing(list(reversed(RISING)), [1] * 13, tmp_path)
    assert found["range"] == pytest.approx(3.4)
    assert found["reversals"] == 12
    assert found["f_fast_mhz"] == pytest.approx(1000 / 17)


def test_a_ring_held_off_gives_no_period(tmp_path):
    # with EN low every node rests high, so no edge is found and no figure is printed
    text = ring([0], tmp_path, enable="0")
    assert "dco: setting 0 never made a full-swing edge" in text
    assert not re.search(r"^period_ns_s0\s*=", text, re.M)


def test_a_window_too_short_for_seven_edges_fails(tmp_path):
    text = ring([12], tmp_path, stop="30n")
    assert "dco: setting 12 made fewer than seven rising edges" in text
    assert not re.search(r"^period_ns_s12\s*=", text, re.M)


def delays(folder):
    """Mean delays (ps) at the ring's own loads, with the benches' ramp of 0.1 ns: dly2_1 into the next
    dly2_1 and, as the last stage, into nand2_1's B and buf_1; nand2_1 from B into a dly2_1."""
    lines = header("ring stage delays") + [
        ".csparam supply={vdd}", "vdd vdd 0 {vdd}", "va a 0 pwl(0 0 1n 0 1.1n {vdd} 8n {vdd} 8.1n 0)",
        "vs0 s0 0 0", "vs1 s1 0 0",
        "xmid a s0 s1 0 0 vdd vdd mid brick7__dly2_1", "xmid_load mid s0 s1 0 0 vdd vdd mid_o brick7__dly2_1",
        "xlast a s0 s1 0 0 vdd vdd last brick7__dly2_1", "xlast_nand vdd last 0 0 vdd vdd last_n brick7__nand2_1",
        "xlast_buf last 0 0 vdd vdd last_o brick7__buf_1",
        "xnand vdd a 0 0 vdd vdd nand brick7__nand2_1", "xnand_load nand 0 0 0 0 vdd vdd nand_o brick7__dly2_1",
        ".control", "let half = supply / 2",
        "foreach code 0 3",
        "  let s0 = supply * ($code % 2)", "  let s1 = supply * floor($code / 2)",
        "  alter vs0 dc = $&s0", "  alter vs1 dc = $&s1", "  tran 5p 15n 0 5p"]
    for node, sense in (("mid", ("rise", "fall")), ("last", ("rise", "fall")), ("nand", ("fall", "rise"))):
        lines += [f"  meas tran {node}_up trig v(a) val=$&half rise=1 targ v({node}) val=$&half {sense[0]}=1",
                  f"  meas tran {node}_down trig v(a) val=$&half fall=1 targ v({node}) val=$&half {sense[1]}=1",
                  f"  let {node}_ps_c$code = ({node}_up + {node}_down) * 0.5e12", f"  print {node}_ps_c$code"]
    lines += ["end", "quit", ".endc", ".end"]
    names = [f"{node}_ps_c{code}" for node in ("mid", "last", "nand") for code in (0, 3)]
    return printed(ngspice(lines, folder), names)


def test_period_by_hand(tmp_path):
    # 2 (3 d + d_last + d_nand) against the bench's ring at every code 0 and every code 3, within 15 %
    (tmp_path / "stages").mkdir()
    found = delays(tmp_path / "stages")
    for setting, code, stop in ((0, 0, "100n"), (12, 3, "200n")):
        folder = tmp_path / f"ring{setting}"
        folder.mkdir()
        period = printed(ring([setting], folder, stop=stop), [f"period_ns_s{setting}"])[f"period_ns_s{setting}"]
        hand = 2 * (3 * found[f"mid_ps_c{code}"] + found[f"last_ps_c{code}"] + found[f"nand_ps_c{code}"]) / 1000
        print(f"setting {setting}: ring {period:.3f} ns, hand {hand:.3f} ns")
        assert hand / 1.15 <= period <= hand * 1.15
