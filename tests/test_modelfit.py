# Model fit tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "tools"))

import modelfit  # noqa: E402
import settling  # noqa: E402
import model_table  # noqa: E402
from wrdata import DataError  # noqa: E402

KNOWN = {"gain_db": 110.0, "pole_hz": 8.0, "zero_hz": -40e6, "pair_hz": 12e6, "pair_q": 0.8}
FREQUENCY = np.logspace(-2, 9, 441)


def ugf_of(parameters):
    dense = np.logspace(4, 9, 200001)
    return modelfit.unity(dense, modelfit.response(parameters, dense))[0]


# Fit a known transfer back

@pytest.mark.parametrize("zero_hz", [-40e6, 25e6])
def test_fit_returns_known_parameters(zero_hz):
    print("fit: known pole, zero and pair", file=sys.stderr)
    known = dict(KNOWN, zero_hz=zero_hz)
    fitted = modelfit.fit_loop(FREQUENCY, modelfit.response(known, FREQUENCY))
    assert fitted["gain_db"] == pytest.approx(110.0, abs=0.01)
    for name in ("pole_hz", "pair_hz", "pair_q"):
        assert fitted[name] == pytest.approx(known[name], rel=0.03), name
    assert fitted["zero_hz"] == pytest.approx(zero_hz, rel=0.1)
    assert ugf_of(fitted) == pytest.approx(ugf_of(known), rel=0.01)


def test_fit_follows_a_doubled_bandwidth():
    known = dict(KNOWN, pole_hz=16.0)
    fitted = modelfit.fit_loop(FREQUENCY, modelfit.response(known, FREQUENCY))
    assert fitted["pole_hz"] == pytest.approx(16.0, rel=0.03)


def test_fit_refuses_a_sweep_above_dc():
    high = np.logspace(5, 9, 161)
    with pytest.raises(DataError, match="near DC"):
        modelfit.fit_loop(high, modelfit.response(KNOWN, high))


def test_fit_refuses_an_inverted_loop():
    with pytest.raises(DataError):
        modelfit.fit_loop(FREQUENCY, -modelfit.response(KNOWN, FREQUENCY))


# Measure a model's own sweep

def test_unity_of_an_integrator():
    frequency = np.logspace(5, 7, 41)
    ugf, pm = modelfit.unity(frequency, 2e6 / (1j * frequency))
    assert ugf == pytest.approx(2e6, rel=1e-3)
    assert pm == pytest.approx(90.0, abs=0.01)


def test_unity_phase_margin_of_a_second_pole():
    frequency = np.logspace(5, 8, 121)
    values = 2e6 / (1j * frequency) / (1 + 1j * frequency / 2e6)
    ugf, pm = modelfit.unity(frequency, values)
    expected = 2e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert ugf == pytest.approx(expected, rel=0.01)
    assert pm == pytest.approx(90 - math.degrees(math.atan(expected / 2e6)), abs=0.3)


@pytest.mark.parametrize("values, words", [
    (lambda f: 1e9 / (1j * f), "never falls"),
    (lambda f: 1e3 / (1j * f), "below unity"),
    (lambda f: 0 * f, "zero"),
])
def test_unity_refuses_bad_sweeps(values, words):
    frequency = np.logspace(5, 7, 41)
    with pytest.raises(DataError, match=words):
        modelfit.unity(frequency, values(frequency))


def test_unity_refuses_falling_frequencies():
    frequency = np.logspace(7, 5, 41)
    with pytest.raises(DataError, match="rising"):
        modelfit.unity(frequency, 2e6 / (1j * frequency))


# Take the slew of a step

def ramp_step(rise, fall):
    time = np.arange(0, 10e-6, 1e-9)
    output = np.clip((time - 1e-6) * rise * 1e6, 0, 0.2) - np.clip((time - 5e-6) * fall * 1e6, 0, 0.2)
    return time, output + 0.15


@pytest.mark.parametrize("rise, fall", [(0.5, 1.2), (1.2, 0.5)])
def test_slew_of_ramps(rise, fall):
    measured = modelfit.slew(*ramp_step(rise, fall))
    assert measured == pytest.approx((rise, fall), rel=1e-3)


def test_slew_refuses_a_flat_trace():
    time = np.arange(0, 10e-6, 1e-9)
    with pytest.raises(DataError, match="both rise and fall"):
        modelfit.slew(time, 0.25 + 0 * time)


def test_slew_refuses_time_that_runs_back():
    time, output = ramp_step(1, 1)
    with pytest.raises(DataError, match="rising times"):
        modelfit.slew(time[::-1], output)


# Take the offset of a settled step

@pytest.mark.parametrize("shift", [1.5e-3, -0.7e-3])
def test_offset_of_a_shifted_step(shift):
    time = list(np.arange(0, 18e-6, 2e-9))
    source = [0.35 if 2e-6 <= t < 10e-6 else 0.15 for t in time]
    output = [value + shift for value in source]
    assert settling.offset(time, source, output) == pytest.approx(shift, rel=1e-6)


# Run the bench without its run folder

def test_bench_fails_without_its_folder():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert " = " not in done.stdout


# Type out the corner table

def write_logs(folder, corners, text):
    for corner in corners:
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)


FIGURES = "gain_db = 110\npole_hz = 8\nzero_hz = -4e7\npair_hz = 1.2e7\npair_q = 0.8\nslew_rise_v_us = 0.7\nslew_fall_v_us = 1.1\noffset_mv = -0.5\n"


def test_table_lists_every_corner(tmp_path):
    write_logs(tmp_path, model_table.CORNERS, FIGURES)
    text = model_table.table(tmp_path, "a test run")
    assert text.count('if (corner == "ss_hot") return') == len(model_table.PARAMETERS)
    assert 'if (corner == "tt") return -0.5000;' in text


def test_table_refuses_a_missing_corner(tmp_path):
    write_logs(tmp_path, model_table.CORNERS[:-1], FIGURES)
    with pytest.raises(model_table.TableError, match="missing"):
        model_table.table(tmp_path, "a test run")


def test_table_refuses_a_garbled_figure(tmp_path):
    write_logs(tmp_path, model_table.CORNERS, FIGURES.replace("pair_q = 0.8", "pair_q = 0.8x"))
    with pytest.raises(model_table.TableError, match="not a number"):
        model_table.table(tmp_path, "a test run")
