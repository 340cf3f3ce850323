# Load step tests

import math
import shutil
import subprocess

import pytest

from test_post import CASES, failing, passing, write_rows

STOP = 45e-6
STEP = 2e-9
EDGE = 10e-9
LOAD = 100e-6
STARTS = (5e-6, 15e-6, 25e-6, 35e-6)
NAMES = ("source", "source_release", "sink", "sink_release")

# Response of each pulse's edges as (shift, kick, tau), tied to the load rather than to the time
RESPONSES = {
    "source": (-0.4e-3, -12e-3, 0.3e-6),
    "source_release": (0.4e-3, 8e-3, 0.2e-6),
    "sink": (0.25e-3, 6e-3, 0.5e-6),
    "sink_release": (-0.25e-3, -4e-3, 0.4e-6),
}

FIGURES = {
    "source": ("load_source_dip_mv", "load_source_recover_us"),
    "source_release": ("load_source_release_mv", "load_source_release_recover_us"),
    "sink": ("load_sink_bump_mv", "load_sink_recover_us"),
    "sink_release": ("load_sink_release_mv", "load_sink_release_recover_us"),
}


def times(stop=STOP):
    return [k * STEP for k in range(round(stop / STEP) + 1)]


def ramp(t, start):
    return min(max((t - start) / EDGE, 0.0), 1.0)


# Order the edges in time, sourced pulse first or sunk pulse first
def schedule(sink_first=False, starts=STARTS):
    names = NAMES[2:] + NAMES[:2] if sink_first else NAMES
    return dict(zip(names, starts))


def load_current(edges):
    def current(t):
        return LOAD * (ramp(t, edges["source"]) - ramp(t, edges["source_release"])
                       - ramp(t, edges["sink"]) + ramp(t, edges["sink_release"]))
    return current


# Answer with a shift and a decaying kick from the midpoint of each edge
def load_output(edges, responses=RESPONSES, level=0.25):
    def output(t):
        value = level
        for name, start in edges.items():
            shift, kick, tau = responses[name]
            middle = start + EDGE / 2
            if t > middle:
                value += shift + kick * math.exp(-(t - middle) / tau)
        return value
    return output


def write_load(folder, current, output, stop=STOP):
    grid = times(stop)
    write_rows(folder / "loadstep.txt", [[t, output(t)] for t in grid])
    write_rows(folder / "loadcurrent.txt", [[t, current(t)] for t in grid])


def write_case(folder, sink_first=False, responses=RESPONSES, stop=STOP):
    edges = schedule(sink_first)
    write_load(folder, load_current(edges), load_output(edges, responses), stop)


def loadstep(folder):
    return passing("loadstep.py", [], folder)


def loadstep_fails(folder, words):
    failing("loadstep.py", [], folder, words)


def deviation_mv(name):
    shift, kick, _ = RESPONSES[name]
    return abs(shift + kick) * 1e3


def recovery_us(name):
    _, kick, tau = RESPONSES[name]
    return tau * 1e6 * math.log(abs(kick) / 1e-3)


# Known answers

@pytest.mark.parametrize("sink_first", [False, True], ids=["source_first", "sink_first"])
def test_edges_follow_the_load(tmp_path, sink_first):
    write_case(tmp_path, sink_first)
    figures, messages = loadstep(tmp_path)
    for name, (deviation, recovery) in FIGURES.items():
        assert figures[deviation] == pytest.approx(deviation_mv(name), rel=0.01), name
        assert figures[recovery] == pytest.approx(recovery_us(name), rel=0.01), name
    assert figures["load_regulation_source_mv"] == pytest.approx(0.4, rel=0.01)
    assert figures["load_regulation_sink_mv"] == pytest.approx(0.25, rel=0.01)
    assert len(figures) == 10
    first = "sunk from 5.005" if sink_first else "sourced from 5.005"
    assert first in messages


# The same output with the pulses swapped in time must move every figure to the other pulse's names
def test_swapped_pulses_swap_figures(tmp_path):
    edges = schedule()
    swapped = schedule(sink_first=True)
    write_load(tmp_path, load_current(swapped), load_output(edges))
    figures, _ = loadstep(tmp_path)
    moved = {"source": "sink", "source_release": "sink_release", "sink": "source", "sink_release": "source_release"}
    for name, (deviation, recovery) in FIGURES.items():
        assert figures[deviation] == pytest.approx(deviation_mv(moved[name]), rel=0.01), name
        assert figures[recovery] == pytest.approx(recovery_us(moved[name]), rel=0.01), name
    assert figures["load_regulation_source_mv"] == pytest.approx(0.25, rel=0.01)
    assert figures["load_regulation_sink_mv"] == pytest.approx(0.4, rel=0.01)


def test_small_steps_stay_inside_band(tmp_path):
    quiet = {name: (shift / 10, kick / 20, tau) for name, (shift, kick, tau) in RESPONSES.items()}
    write_case(tmp_path, responses=quiet)
    figures, _ = loadstep(tmp_path)
    assert figures["load_source_dip_mv"] == pytest.approx(0.64, rel=0.01)
    assert figures["load_sink_bump_mv"] == pytest.approx(0.325, rel=0.01)
    for _, recovery in FIGURES.values():
        assert figures[recovery] == 0


def test_ngspice_load_step(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(CASES / "loadstep_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "loadstep_rc.sp"], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    figures, _ = loadstep(tmp_path)
    for deviation, recovery in FIGURES.values():
        assert figures[deviation] == pytest.approx(5, rel=0.002)
        assert figures[recovery] == pytest.approx(0.5 * math.log(5), rel=0.01)
    assert figures["load_regulation_source_mv"] == pytest.approx(5, rel=0.002)
    assert figures["load_regulation_sink_mv"] == pytest.approx(5, rel=0.002)


# Refusals

# A level that jumps and stays is load regulation, never a failure to recover
def test_held_shift_is_regulation(tmp_path):
    write_case(tmp_path, responses=dict(RESPONSES, source=(-12.4e-3, 0.0, 1e-6), source_release=(12.4e-3, 0.0, 1e-6)))
    figures, _ = loadstep(tmp_path)
    assert figures["load_source_dip_mv"] == pytest.approx(12.4, rel=0.01)
    assert figures["load_regulation_source_mv"] == pytest.approx(12.4, rel=0.01)
    assert figures["load_source_recover_us"] < 0.01


# Ring on a square wave from one edge on, or creep back with a 10 us time constant
def stuck(edge, kind):
    edges = schedule()
    middle = edges[edge] + EDGE / 2
    base = load_output(edges)
    if kind == "ringing":
        return lambda t: base(t) + (3e-3 * math.copysign(1, math.sin(2 * math.pi * (t - middle) / 170e-9)) if t > middle else 0)
    shift, kick, _ = RESPONSES[edge]
    return load_output(edges, dict(RESPONSES, **{edge: (shift, kick, 10e-6)}))


@pytest.mark.parametrize("kind, words", [("ringing", "output never enters the 1 mV band"), ("creeping", "output still moves")])
@pytest.mark.parametrize("edge", NAMES)
def test_never_recovers_fails(tmp_path, edge, kind, words):
    write_load(tmp_path, load_current(schedule()), stuck(edge, kind))
    loadstep_fails(tmp_path, f"{edge.replace('_', ' ')}: {words}")


def test_dead_output_fails(tmp_path):
    write_load(tmp_path, load_current(schedule()), lambda t: 0.0)
    loadstep_fails(tmp_path, "far from 0.25 V")


def test_idle_output_moving_fails(tmp_path):
    edges = schedule()
    base = load_output(edges)
    write_load(tmp_path, load_current(edges), lambda t: base(t) + 0.5e-3 * min(t, 5e-6) / 1e-6)
    loadstep_fails(tmp_path, "idle: output still moves")


CURRENTS = {
    "flat": (lambda t: 0.0, "never sources"),
    "no_sink": (lambda t: LOAD * (ramp(t, 5e-6) - ramp(t, 15e-6)), "never sinks"),
    "two_sourced": (lambda t: load_current(schedule())(t) + LOAD * (ramp(t, 40e-6) - ramp(t, 41e-6)), "expected one rise then one fall"),
    "sink_held": (lambda t: LOAD * (ramp(t, 5e-6) - ramp(t, 15e-6) - ramp(t, 25e-6)), "lacks its falling edge"),
}


@pytest.mark.parametrize("case", CURRENTS)
def test_wrong_load_fails(tmp_path, case):
    current, words = CURRENTS[case]
    write_load(tmp_path, current, load_output(schedule()))
    loadstep_fails(tmp_path, words)


@pytest.mark.parametrize("starts, stop, words", [
    ((2.5e-6, 15e-6, 25e-6, 35e-6), STOP, "source: only 2.5 us of run before the edge"),
    ((5e-6, 9e-6, 25e-6, 35e-6), STOP, "source: only 3.9 us of run after the edge"),
    (STARTS, 38.505e-6, "sink release: only 3.5 us of run after the edge"),
])
def test_short_window_fails(tmp_path, starts, stop, words):
    edges = schedule(starts=starts)
    write_load(tmp_path, load_current(edges), load_output(edges), stop)
    loadstep_fails(tmp_path, words)


def test_different_time_points_fail(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "loadcurrent.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    loadstep_fails(tmp_path, "different time points")


def garble_row(text, column, new):
    lines = text.splitlines(keepends=True)
    fields = lines[6000].split()
    fields[column] = new
    lines[6000] = " ".join(fields) + "\n"
    return "".join(lines)


LOAD_DAMAGE = {
    "empty": ("loadstep.txt", lambda text: "", "too few"),
    "three_columns": ("loadstep.txt", lambda text: "".join(line.rstrip() + " 0\n" for line in text.splitlines()), "columns"),
    "garbled": ("loadstep.txt", lambda text: garble_row(text, 1, "0.2-5"), "not numeric"),
    "nan": ("loadstep.txt", lambda text: garble_row(text, 1, "nan"), "non-finite"),
    "cut_mid_line": ("loadstep.txt", lambda text: text[:-10], "middle of a line"),
    "current_garbled": ("loadcurrent.txt", lambda text: garble_row(text, 1, "1e-4x"), "not numeric"),
    "current_time": ("loadcurrent.txt", lambda text: garble_row(text, 0, "1.0e-5"), "different time points"),
    "unsorted": ("loadstep.txt", lambda text: "".join(sorted(text.splitlines(keepends=True), key=lambda line: float(line.split()[1]))), "different time points"),
}


@pytest.mark.parametrize("damage", LOAD_DAMAGE)
def test_damaged_load_file_fails(tmp_path, damage):
    name, change, words = LOAD_DAMAGE[damage]
    write_case(tmp_path)
    path = tmp_path / name
    path.write_text(change(path.read_text()))
    loadstep_fails(tmp_path, words)


def test_time_running_back_fails(tmp_path):
    write_case(tmp_path)
    for name in ("loadstep.txt", "loadcurrent.txt"):
        path = tmp_path / name
        lines = path.read_text().splitlines(keepends=True)
        lines[6000], lines[6001] = lines[6001], lines[6000]
        path.write_text("".join(lines))
    loadstep_fails(tmp_path, "does not rise")


@pytest.mark.parametrize("name", ["loadstep.txt", "loadcurrent.txt"])
def test_missing_load_file_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    loadstep_fails(tmp_path, "missing")
