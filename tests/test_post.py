# Measurement script tests

import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
CASES = Path(__file__).resolve().parent / "cases"
LN100 = math.log(100)

TOP = 1e9
STOP = 20e-6
STEP = 2e-9


# Run a script as signoff does and split its figures from its messages
def run(script, arguments, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(POST / script), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done, figures


def passing(script, arguments, folder):
    done, figures = run(script, arguments, folder)
    assert done.returncode == 0, done.stderr
    return figures, done.stderr


def failing(script, arguments, folder, words):
    done, figures = run(script, arguments, folder)
    assert done.returncode != 0, done.stdout
    assert not figures, done.stdout
    assert words in done.stderr, done.stderr


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value: .8e}" for value in row) + " \n" for row in rows))


# Loop gain helpers

def sweep(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def write_loop(folder, function, start=0.1, stop=TOP, per_decade=20):
    rows = []
    for frequency in sweep(start, stop, per_decade):
        value = function(2j * math.pi * frequency)
        rows.append([frequency, value.real, value.imag])
    write_rows(folder / "loop.txt", rows)


def loop(folder, stop=TOP):
    return passing("loopgain.py", ["--stop", str(stop)], folder)


def poles(gain, *frequencies):
    def function(s):
        value = complex(gain)
        for pole in frequencies:
            value /= 1 + s / (2 * math.pi * pole)
        return value
    return function


# Solve a monotonic function for a level by bisection in log frequency
def solve(function, level, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) - level) * (function(low) - level) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def pole_phase(frequency, *frequencies):
    return -sum(math.degrees(math.atan(frequency / pole)) for pole in frequencies)


# Loop gain known answers

def test_one_pole(tmp_path):
    write_loop(tmp_path, poles(1e5, 10))
    figures, messages = loop(tmp_path)
    assert figures["gain_db"] == pytest.approx(100, abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(1.0, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(90, abs=0.5)
    assert figures["gm_db"] == pytest.approx(60, abs=0.05)
    assert "never reaches -180" in messages


def test_two_pole(tmp_path):
    write_loop(tmp_path, poles(1e5, 10, 1.2e6))
    figures, _ = loop(tmp_path)
    unity = solve(lambda f: abs(poles(1e5, 10, 1.2e6)(2j * math.pi * f)), 1.0, 1e3, 1e8)
    assert unity < 0.9e6
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(180 + pole_phase(unity, 10, 1.2e6), abs=0.5)
    assert 50 < figures["pm_deg"] < 60


def test_three_pole_gain_margin(tmp_path):
    function = poles(1e4, 100, 2.5e6, 2.5e6)
    write_loop(tmp_path, function)
    figures, messages = loop(tmp_path)
    crossing = solve(lambda f: pole_phase(f, 100, 2.5e6, 2.5e6), -180.0, 1e3, 1e9)
    expected = -20 * math.log10(abs(function(2j * math.pi * crossing)))
    assert crossing == pytest.approx(2.5e6, rel=0.01)
    assert figures["gm_db"] == pytest.approx(expected, abs=0.1)
    assert 12 < figures["gm_db"] < 16
    assert "reaches -180 deg at" in messages


def test_peaking_recrosses_unity(tmp_path):
    natural, quality = 3e6, 10.0

    def function(s):
        w = 2 * math.pi * natural
        return poles(1e5, 10)(s) / (1 + s / (quality * w) + (s / w) ** 2)

    def phase(f):
        x = f / natural
        return pole_phase(f, 10) - math.degrees(math.atan2(x / quality, 1 - x * x))

    write_loop(tmp_path, function, per_decade=300)
    figures, messages = loop(tmp_path)

    # Find every crossing of the exact response
    grid = sweep(1e3, 1e9, 2000)
    level = [abs(function(2j * math.pi * f)) - 1 for f in grid]
    crossings = [solve(lambda f: abs(function(2j * math.pi * f)), 1.0, grid[i], grid[i + 1])
                 for i in range(len(grid) - 1) if level[i] * level[i + 1] <= 0]
    assert len(crossings) == 3
    expected = min(180 + phase(f) for f in crossings)
    assert expected < -45
    assert figures["pm_deg"] == pytest.approx(expected, abs=2)
    assert figures["ugf_mhz"] == pytest.approx(crossings[0] / 1e6, rel=0.005)
    assert "3 unity crossing" in messages


# Build a response from straight lines in log frequency
def broken_lines(gain_nodes, phase_nodes):
    def along(nodes, x):
        x = min(max(x, nodes[0][0]), nodes[-1][0])
        for (x0, y0), (x1, y1) in zip(nodes, nodes[1:]):
            if x0 <= x <= x1:
                return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
        raise ValueError(x)

    def function(s):
        x = math.log10(abs(s) / (2 * math.pi))
        return 10 ** (along(gain_nodes, x) / 20) * cmath.exp(1j * math.radians(along(phase_nodes, x)))
    return function


GAIN_NODES = [(0, 60), (5, 10), (6, -10), (6.5, 10), (7, -40), (9, -60)]


@pytest.mark.parametrize("phase_nodes, expected", [
    ([(0, 0), (5, -150), (5.8, -150), (6.1, -110), (6.8, -110), (9, -170)], 30),
    ([(0, 0), (5, -105), (5.8, -105), (6.1, -140), (6.3, -140), (6.5, -115), (6.8, -115), (9, -170)], 40),
], ids=["worst_first", "worst_rising"])
def test_worst_crossing_either_order(tmp_path, phase_nodes, expected):
    write_loop(tmp_path, broken_lines(GAIN_NODES, phase_nodes), start=1, per_decade=50)
    figures, _ = loop(tmp_path)
    assert figures["ugf_mhz"] == pytest.approx(10 ** 5.5 / 1e6, rel=0.001)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.01)


def test_ngspice_writes_the_expected_format(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(CASES / "loop_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "loop_rc.sp"], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    figures, _ = loop(tmp_path)
    assert figures["gain_db"] == pytest.approx(100, abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(1.0, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(90, abs=0.5)


# Loop gain refusals

def test_positive_feedback_fails(tmp_path):
    write_loop(tmp_path, lambda s: -poles(1e5, 10)(s))
    failing("loopgain.py", ["--stop", str(TOP)], tmp_path, "not near 0")


def test_no_crossing_fails(tmp_path):
    write_loop(tmp_path, poles(0.5, 10))
    failing("loopgain.py", ["--stop", str(TOP)], tmp_path, "never falls through unity")


def test_sweep_ending_above_unity_fails(tmp_path):
    write_loop(tmp_path, poles(1e5, 10), stop=1e5)
    failing("loopgain.py", ["--stop", "1e5"], tmp_path, "never falls through unity")


def test_gain_back_above_unity_at_top_fails(tmp_path):
    nodes = [(0, 60), (5, 10), (6, -10), (9, 10)]
    write_loop(tmp_path, broken_lines(nodes, [(0, 0), (9, -120)]), start=1)
    failing("loopgain.py", ["--stop", str(TOP)], tmp_path, "still above unity")


def test_coarse_sweep_fails(tmp_path):
    def function(s):
        w = 2 * math.pi * 3e6
        return poles(1e5, 10)(s) / (1 + s / (30 * w) + (s / w) ** 2)
    write_loop(tmp_path, function, per_decade=5)
    failing("loopgain.py", ["--stop", str(TOP)], tmp_path, "too coarse")


def loop_text(tmp_path):
    write_loop(tmp_path, poles(1e5, 10))
    return (tmp_path / "loop.txt").read_text()


def garble(text, old, new):
    lines = text.splitlines(keepends=True)
    lines[50] = lines[50].replace(old, new, 1)
    return "".join(lines)


LOOP_DAMAGE = {
    "empty": (lambda text: "", "too few"),
    "header": (lambda text: " frequency       t               t              \n" + text, "not numeric"),
    "two_columns": (lambda text: "".join(" ".join(line.split()[:2]) + "\n" for line in text.splitlines()), "columns"),
    "four_columns": (lambda text: "".join(line.rstrip() + " 0\n" for line in text.splitlines()), "columns"),
    "garbled": (lambda text: garble(text, "e+", "x+"), "not numeric"),
    "nan": (lambda text: garble(text, text.splitlines()[50].split()[1], "nan"), "non-finite"),
    "inf": (lambda text: garble(text, text.splitlines()[50].split()[2], "-inf"), "non-finite"),
    "cut_mid_line": (lambda text: text[:-20], "middle of a line"),
    "cut_at_row": (lambda text: "".join(text.splitlines(keepends=True)[:120]), "short of the stop"),
    "unsorted": (lambda text: "".join(sorted(text.splitlines(keepends=True), key=lambda line: float(line.split()[1]))), "does not rise"),
}


@pytest.mark.parametrize("damage", LOOP_DAMAGE)
def test_damaged_loop_file_fails(tmp_path, damage):
    change, words = LOOP_DAMAGE[damage]
    (tmp_path / "loop.txt").write_text(change(loop_text(tmp_path)))
    failing("loopgain.py", ["--stop", str(TOP)], tmp_path, words)


def test_missing_loop_file_fails(tmp_path):
    failing("loopgain.py", ["--stop", str(TOP)], tmp_path, "missing")


def test_loop_without_stop_fails(tmp_path):
    loop_text(tmp_path)
    done, figures = run("loopgain.py", [], tmp_path)
    assert done.returncode != 0 and not figures


# Step response helpers

def times(stop=STOP):
    return [k * STEP for k in range(round(stop / STEP) + 1)]


def ramp(t, start, low, high):
    if t <= start:
        return low
    if t >= start + STEP:
        return high
    return low + (high - low) * (t - start) / STEP


def step_input(t, rise=1e-6, fall=11e-6):
    return ramp(t, rise, 0.15, 0.35) + ramp(t, fall, 0.0, -0.2)


# Answer with single-pole settling that starts at each input midpoint
def step_output(t, rise_tau, fall_tau, rise=1e-6, fall=11e-6):
    rise_event, fall_event = rise + STEP / 2, fall + STEP / 2
    value = 0.15
    if t > rise_event:
        value += 0.2 * (1 - math.exp(-(t - rise_event) / rise_tau))
    if t > fall_event:
        value -= 0.2 * (1 - math.exp(-(t - fall_event) / fall_tau))
    return value


def first_order(tau):
    return lambda t: 0.0 if t <= 0 else 1 - math.exp(-t / tau)


def second_order(zeta, natural=2e6):
    rate = 2 * math.pi * natural
    damped = rate * math.sqrt(1 - zeta ** 2)
    ratio = zeta / math.sqrt(1 - zeta ** 2)
    return lambda t: 0.0 if t <= 0 else 1 - math.exp(-zeta * rate * t) * (math.cos(damped * t) + ratio * math.sin(damped * t))


def peak_pct(zeta):
    return 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))


# Answer with a unit response of each edge's own, started at each input midpoint
def edge_output(rise_response, fall_response, rise=1e-6, fall=11e-6):
    rise_event, fall_event = rise + STEP / 2, fall + STEP / 2
    return lambda t: 0.15 + 0.2 * rise_response(t - rise_event) - 0.2 * fall_response(t - fall_event)


def write_step(folder, source, output, stop=STOP):
    write_rows(folder / "settle.txt", [[t, source(t), t, output(t)] for t in times(stop)])


def step(folder, stop=STOP):
    return passing("settling.py", ["step", "--stop", str(stop)], folder)


def step_fails(folder, words, stop=STOP):
    failing("settling.py", ["step", "--stop", str(stop)], folder, words)


# Step response known answers

def test_exponential_step(tmp_path):
    write_step(tmp_path, step_input, lambda t: step_output(t, 0.3e-6, 0.3e-6))
    figures, _ = step(tmp_path)
    assert figures["rise_us"] == pytest.approx(0.3 * LN100, rel=0.01)
    assert figures["fall_us"] == pytest.approx(0.3 * LN100, rel=0.01)


@pytest.mark.parametrize("rise_tau, fall_tau", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_unequal_edges_either_order(tmp_path, rise_tau, fall_tau):
    write_step(tmp_path, step_input, lambda t: step_output(t, rise_tau, fall_tau))
    figures, _ = step(tmp_path)
    assert figures["rise_us"] == pytest.approx(rise_tau * 1e6 * LN100, rel=0.01)
    assert figures["fall_us"] == pytest.approx(fall_tau * 1e6 * LN100, rel=0.01)


@pytest.mark.parametrize("rise_zeta, fall_zeta", [(0.3, 0.6), (0.6, 0.3)])
def test_overshoot_either_order(tmp_path, rise_zeta, fall_zeta):
    write_step(tmp_path, step_input, edge_output(second_order(rise_zeta), second_order(fall_zeta)))
    figures, _ = step(tmp_path)
    assert figures["overshoot_rise_pct"] == pytest.approx(peak_pct(rise_zeta), rel=0.01)
    assert figures["overshoot_fall_pct"] == pytest.approx(peak_pct(fall_zeta), rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(peak_pct(min(rise_zeta, fall_zeta)), rel=0.01)


def test_no_overshoot(tmp_path):
    write_step(tmp_path, step_input, lambda t: step_output(t, 0.3e-6, 1.5e-6))
    figures, _ = step(tmp_path)
    for name in ("overshoot_rise_pct", "overshoot_fall_pct", "overshoot_pct"):
        assert 0 <= figures[name] < 0.05, name


@pytest.mark.parametrize("ringing", ["rise", "fall"])
def test_overshoot_on_one_edge(tmp_path, ringing):
    responses = {"rise": first_order(0.3e-6), "fall": first_order(0.3e-6), ringing: second_order(0.5)}
    write_step(tmp_path, step_input, edge_output(responses["rise"], responses["fall"]))
    figures, _ = step(tmp_path)
    quiet = "fall" if ringing == "rise" else "rise"
    assert figures[f"overshoot_{ringing}_pct"] == pytest.approx(peak_pct(0.5), rel=0.01)
    assert 0 <= figures[f"overshoot_{quiet}_pct"] < 0.01
    assert figures["overshoot_pct"] == figures[f"overshoot_{ringing}_pct"]


def test_ngspice_step(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(CASES / "step_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "step_rc.sp"], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    figures, _ = step(tmp_path)
    assert figures["rise_us"] == pytest.approx(0.3 * LN100, rel=0.01)
    assert figures["fall_us"] == pytest.approx(0.3 * LN100, rel=0.01)


# Step response refusals

def test_inverted_output_fails(tmp_path):
    write_step(tmp_path, step_input, lambda t: 0.5 - step_output(t, 0.3e-6, 0.3e-6))
    step_fails(tmp_path, "steps by")


def test_swapped_columns_fail(tmp_path):
    write_step(tmp_path, lambda t: step_output(t, 0.3e-6, 0.3e-6), step_input)
    step_fails(tmp_path, "steps by")


def test_output_leading_input_fails(tmp_path):
    write_step(tmp_path, step_input, lambda t: step_output(t + 0.1e-6 if t < 6e-6 else t, 0.01e-6, 0.3e-6))
    step_fails(tmp_path, "rise: output is already inside the band")


def test_missing_falling_edge_fails(tmp_path):
    write_step(tmp_path, lambda t: ramp(t, 1e-6, 0.15, 0.35), lambda t: step_output(t, 0.3e-6, 0.3e-6, fall=1))
    step_fails(tmp_path, "lacks its falling edge")


def test_missing_rising_edge_fails(tmp_path):
    write_step(tmp_path, lambda t: ramp(t, 11e-6, 0.35, 0.15), lambda t: 0.35 - 0.2 * (t > 11e-6))
    step_fails(tmp_path, "lacks its rising edge")


def test_extra_edge_fails(tmp_path):
    write_step(tmp_path, lambda t: step_input(t) + ramp(t, 15e-6, 0.0, 0.2),
               lambda t: step_output(t, 0.3e-6, 0.3e-6) + ramp(t, 15e-6, 0.0, 0.2))
    step_fails(tmp_path, "expected one rise then one fall")


def test_short_window_fails(tmp_path):
    write_step(tmp_path, lambda t: step_input(t, fall=19.5e-6), lambda t: step_output(t, 0.1e-6, 0.1e-6, fall=19.5e-6))
    step_fails(tmp_path, "fall: only")


def test_ringing_output_fails(tmp_path):
    write_step(tmp_path, step_input,
               lambda t: step_output(t, 0.3e-6, 0.3e-6) + (0.01 * math.sin(2 * math.pi * t / 97e-9) if t > 1e-6 else 0))
    step_fails(tmp_path, "rise: output never enters")


def test_settling_inside_average_fails(tmp_path):
    def output(t):
        late = 0.0 if t <= 11.5e-6 else min(0.02, max(0.0, 5e4 * (19.92e-6 - t)))
        return step_output(t, 0.3e-6, 0.3e-6) + late
    write_step(tmp_path, step_input, output)
    step_fails(tmp_path, "fall: output settles inside its averaging window")


def step_text(tmp_path):
    write_step(tmp_path, step_input, lambda t: step_output(t, 0.3e-6, 0.3e-6))
    return (tmp_path / "settle.txt").read_text()


def garble_step(text, column, new):
    lines = text.splitlines(keepends=True)
    fields = lines[6000].split()
    fields[column] = new
    lines[6000] = " ".join(fields) + "\n"
    return "".join(lines)


STEP_DAMAGE = {
    "empty": (lambda text: "", "too few"),
    "single_scale": (lambda text: "".join(" ".join(line.split()[:2] + line.split()[3:]) + "\n" for line in text.splitlines()), "columns"),
    "garbled": (lambda text: garble_step(text, 3, "0.3-5"), "not numeric"),
    "nan": (lambda text: garble_step(text, 3, "nan"), "non-finite"),
    "times_differ": (lambda text: garble_step(text, 2, "1.0e-5"), "two different times"),
    "cut_mid_line": (lambda text: text[:-30], "middle of a line"),
    "cut_at_row": (lambda text: "".join(text.splitlines(keepends=True)[:8000]), "short of the stop"),
}


@pytest.mark.parametrize("damage", STEP_DAMAGE)
def test_damaged_step_file_fails(tmp_path, damage):
    change, words = STEP_DAMAGE[damage]
    (tmp_path / "settle.txt").write_text(change(step_text(tmp_path)))
    step_fails(tmp_path, words)


def test_missing_step_file_fails(tmp_path):
    step_fails(tmp_path, "missing")


# Start-up helpers

def supply(t):
    return 1.2 * min(t / 5e-6, 1.0)


def startup_output(start, initial, tau):
    return lambda t: initial if t <= start else 0.25 - (0.25 - initial) * math.exp(-(t - start) / tau)


def write_startup(folder, source, output):
    write_rows(folder / "startup.txt", [[t, source(t), t, output(t)] for t in times()])


def startup_fails(folder, words):
    failing("settling.py", ["startup", "--stop", str(STOP)], folder, words)


# Start-up known answers

def test_startup(tmp_path):
    write_startup(tmp_path, supply, startup_output(4e-6, 0.1, 0.5e-6))
    figures, messages = passing("settling.py", ["startup", "--stop", str(STOP)], tmp_path)
    assert figures["settle_us"] == pytest.approx(4 + 0.5 * math.log(0.15 / 0.0025) - 4.5, rel=0.01)
    assert "4.5 us" in messages


def test_startup_settled_before_supply(tmp_path):
    write_startup(tmp_path, supply, startup_output(1e-6, 0.0, 0.1e-6))
    figures, _ = passing("settling.py", ["startup", "--stop", str(STOP)], tmp_path)
    assert figures["settle_us"] == 0


# Start-up refusals

def test_flat_supply_fails(tmp_path):
    write_startup(tmp_path, lambda t: 1.2, startup_output(4e-6, 0.1, 0.5e-6))
    startup_fails(tmp_path, "never rises through 90%")


def test_dead_output_fails(tmp_path):
    write_startup(tmp_path, supply, lambda t: 0.0)
    startup_fails(tmp_path, "far from 0.25 V")


def test_output_never_leaves_band_fails(tmp_path):
    write_startup(tmp_path, supply, lambda t: 0.25)
    startup_fails(tmp_path, "never leaves the band")


def test_startup_ringing_fails(tmp_path):
    write_startup(tmp_path, supply, lambda t: 0.25 + 0.005 * math.sin(2 * math.pi * t / 97e-9))
    startup_fails(tmp_path, "startup: output never enters")


def test_damaged_startup_file_fails(tmp_path):
    write_startup(tmp_path, supply, startup_output(4e-6, 0.1, 0.5e-6))
    path = tmp_path / "startup.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:5000]))
    startup_fails(tmp_path, "short of the stop")


def test_missing_startup_file_fails(tmp_path):
    startup_fails(tmp_path, "missing")


# Range change helpers

RANGE_STOP = 35e-6


def range_control(t, rise=15e-6, fall=25e-6):
    return ramp(t, rise, 0.0, 1.2) - ramp(t, fall, 0.0, 1.2)


# Answer with the supply ramp, the settled level and a decaying kick after each RANGE midpoint
def range_output(rise_kick, rise_tau, fall_kick, fall_tau, rise=15e-6, fall=25e-6):
    def output(t):
        value = 0.25 * min(t / 1e-6, 1.0)
        for start, kick, tau in ((rise, rise_kick, rise_tau), (fall, fall_kick, fall_tau)):
            if t > start + STEP / 2:
                value += kick * math.exp(-(t - start - STEP / 2) / tau)
        return value
    return output


def recovery_us(kick, tau):
    return tau * 1e6 * math.log(abs(kick) / 1e-3)


def write_range(folder, control, output, stop=RANGE_STOP):
    write_rows(folder / "range.txt", [[t, control(t), t, output(t)] for t in times(stop)])


def range_step(folder):
    return passing("rangestep.py", ["--stop", str(RANGE_STOP)], folder)


def range_fails(folder, words):
    failing("rangestep.py", ["--stop", str(RANGE_STOP)], folder, words)


# Range change known answers

@pytest.mark.parametrize("rise_kick, rise_tau, fall_kick, fall_tau", [
    (4e-3, 1e-6, -8e-3, 0.5e-6),
    (-8e-3, 0.5e-6, 4e-3, 1e-6),
], ids=["worst_glitch_on_fall", "worst_glitch_on_rise"])
def test_range_glitch_either_order(tmp_path, rise_kick, rise_tau, fall_kick, fall_tau):
    write_range(tmp_path, range_control, range_output(rise_kick, rise_tau, fall_kick, fall_tau))
    figures, messages = range_step(tmp_path)
    assert figures["glitch_rise_mv"] == pytest.approx(abs(rise_kick) * 1e3, rel=0.01)
    assert figures["glitch_fall_mv"] == pytest.approx(abs(fall_kick) * 1e3, rel=0.01)
    assert figures["recover_rise_us"] == pytest.approx(recovery_us(rise_kick, rise_tau), rel=0.01)
    assert figures["recover_fall_us"] == pytest.approx(recovery_us(fall_kick, fall_tau), rel=0.01)
    assert figures["glitch_mv"] == pytest.approx(8, rel=0.01)
    assert figures["recover_us"] == pytest.approx(recovery_us(4e-3, 1e-6), rel=0.01)
    assert "edges at 15 us and 25 us" in messages


def test_range_inside_band(tmp_path):
    write_range(tmp_path, range_control, range_output(0.6e-3, 1e-6, -0.3e-3, 1e-6))
    figures, _ = range_step(tmp_path)
    assert figures["glitch_rise_mv"] == pytest.approx(0.6, rel=0.01)
    assert figures["glitch_fall_mv"] == pytest.approx(0.3, rel=0.01)
    assert figures["recover_rise_us"] == 0
    assert figures["recover_fall_us"] == 0
    assert figures["recover_us"] == 0


def test_range_edges_at_half_level(tmp_path):
    def control(t):
        return 1.2 * (min(max((t - 15e-6) / 0.4e-6, 0.0), 1.0) - min(max((t - 25e-6) / 0.4e-6, 0.0), 1.0))
    write_range(tmp_path, control, range_output(0.0, 1e-6, 0.0, 1e-6))
    figures, messages = range_step(tmp_path)
    assert "edges at 15.2 us and 25.2 us" in messages
    assert figures["glitch_mv"] < 1e-6


# Range change refusals

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_range_never_recovers_fails(tmp_path, edge):
    kicks = {"rise": (0.0, 1e-6), "fall": (0.0, 1e-6), edge: (3e-3, 1.0)}
    write_range(tmp_path, range_control, range_output(*kicks["rise"], *kicks["fall"]))
    range_fails(tmp_path, f"{edge}: output never enters the 1 mV band")


def test_range_dead_output_fails(tmp_path):
    write_range(tmp_path, range_control, lambda t: 0.0)
    range_fails(tmp_path, "far from 0.25 V")


RANGE_EDGES = {
    "flat": (lambda t: 0.0, "never rises above 0 V"),
    "no_fall": (lambda t: ramp(t, 15e-6, 0.0, 1.2), "lacks its falling edge"),
    "no_rise": (lambda t: 1.2 - ramp(t, 25e-6, 0.0, 1.2), "lacks its rising edge"),
    "fall_first": (lambda t: 1.2 - range_control(t), "expected one rise then one fall"),
    "extra_edge": (lambda t: range_control(t) + ramp(t, 30e-6, 0.0, 1.2), "expected one rise then one fall"),
}


@pytest.mark.parametrize("case", RANGE_EDGES)
def test_range_edges_fail(tmp_path, case):
    control, words = RANGE_EDGES[case]
    write_range(tmp_path, control, range_output(4e-3, 1e-6, -4e-3, 1e-6))
    range_fails(tmp_path, words)


@pytest.mark.parametrize("rise, fall, words", [
    (1.5e-6, 25e-6, "rise: only 1.5 us of run before the edge"),
    (15e-6, 18e-6, "rise: only 2.9 us of run after the edge"),
    (15e-6, 31e-6, "fall: only 4 us of run after the edge"),
])
def test_range_short_window_fails(tmp_path, rise, fall, words):
    write_range(tmp_path, lambda t: range_control(t, rise, fall), range_output(4e-3, 0.2e-6, -4e-3, 0.2e-6, rise, fall))
    range_fails(tmp_path, words)


def range_text(tmp_path):
    write_range(tmp_path, range_control, range_output(4e-3, 1e-6, -8e-3, 0.5e-6))
    return (tmp_path / "range.txt").read_text()


RANGE_DAMAGE = {
    "empty": (lambda text: "", "too few"),
    "single_scale": (lambda text: "".join(" ".join(line.split()[:2] + line.split()[3:]) + "\n" for line in text.splitlines()), "columns"),
    "garbled": (lambda text: garble_step(text, 3, "0.2-5"), "not numeric"),
    "nan": (lambda text: garble_step(text, 1, "nan"), "non-finite"),
    "times_differ": (lambda text: garble_step(text, 2, "1.0e-5"), "two different times"),
    "cut_mid_line": (lambda text: text[:-30], "middle of a line"),
    "cut_at_row": (lambda text: "".join(text.splitlines(keepends=True)[:16000]), "short of the stop"),
}


@pytest.mark.parametrize("damage", RANGE_DAMAGE)
def test_damaged_range_file_fails(tmp_path, damage):
    change, words = RANGE_DAMAGE[damage]
    (tmp_path / "range.txt").write_text(change(range_text(tmp_path)))
    range_fails(tmp_path, words)


def test_range_run_short_of_stop_fails(tmp_path):
    write_range(tmp_path, range_control, range_output(4e-3, 1e-6, -8e-3, 0.5e-6), stop=31e-6)
    range_fails(tmp_path, "short of the stop")


def test_missing_range_file_fails(tmp_path):
    range_fails(tmp_path, "missing")


def test_range_without_stop_fails(tmp_path):
    range_text(tmp_path)
    done, figures = run("rangestep.py", [], tmp_path)
    assert done.returncode != 0 and not figures


# Netlist report

RUN_DECK = "* run at tt\n.param vdd=1.2\n.include cells.spice\nxcore vdd 0 a b c d e f g tidbuf_core\n.end\n"


def netlist_case(folder, case, change=lambda text: text):
    (folder / "run.sp").write_text(RUN_DECK)
    (folder / "cells.spice").write_text(change((CASES / case).read_text()))


@pytest.mark.parametrize("case, expected, words", [
    ("netlist_extracted.spice", 1, "extracted netlist, with 3 devices and 2 wiring capacitors"),
    ("netlist_schematic.spice", 0, "schematic netlist, with subcells tidbuf_iac, tidbuf_stage1"),
])
def test_netlist_kind(tmp_path, case, expected, words):
    netlist_case(tmp_path, case)
    figures, messages = passing("netlist.py", ["tidbuf_core"], tmp_path)
    assert figures == {"core_extracted": expected}
    assert words in messages


NETLIST_DAMAGE = {
    "no_core": ("netlist_extracted.spice", lambda text: text.replace("tidbuf_core", "tidbuf_top"), "no subcircuit"),
    "twice": ("netlist_schematic.spice", lambda text: text + text[text.index(".subckt tidbuf_core"):], "defined twice"),
    "unclosed": ("netlist_extracted.spice", lambda text: text[:text.rindex(".ends")], "never closed"),
    "no_capacitors": ("netlist_extracted.spice", lambda text: text.replace("Cw", "* Cw"), "neither"),
    "mixed": ("netlist_schematic.spice", lambda text: text.replace("xiac", "Cw0 v1 VSS 1f\nxiac"), "neither"),
}


@pytest.mark.parametrize("damage", NETLIST_DAMAGE)
def test_damaged_netlist_fails(tmp_path, damage):
    case, change, words = NETLIST_DAMAGE[damage]
    netlist_case(tmp_path, case, change)
    failing("netlist.py", ["tidbuf_core"], tmp_path, words)


def test_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_DECK)
    failing("netlist.py", ["tidbuf_core"], tmp_path, "missing")


def test_missing_run_deck_fails(tmp_path):
    failing("netlist.py", ["tidbuf_core"], tmp_path, "missing")
