# Supply transfer and output impedance tests

import math
import shutil
import subprocess

import pytest

from test_post import CASES, failing, garble, passing, run, sweep, write_rows

LOW = 10.0
HIGH = 100e6


def write_transfer(folder, name, function, start=1.0, stop=1e9, per_decade=40):
    rows = []
    for frequency in sweep(start, stop, per_decade):
        value = function(2j * math.pi * frequency)
        rows.append([frequency, value.real, value.imag])
    write_rows(folder / name, rows)


def decibels(function, frequency):
    return 20 * math.log10(abs(function(2j * math.pi * frequency)))


def low_pass(gain, natural, quality):
    rate = 2 * math.pi * natural
    return lambda s: gain / (1 + s / (quality * rate) + (s / rate) ** 2)


# Add a band-pass bump of a given height above a flat level
def bumps(gain, *peaks):
    def function(s):
        value = 1.0
        for natural, quality, height in peaks:
            rate = 2 * math.pi * natural
            value += height * (s / (quality * rate)) / (1 + s / (quality * rate) + (s / rate) ** 2)
        return gain * value
    return function


# Find the peak of a response on a fine grid
def dense_peak(function, low=LOW, high=HIGH):
    grid = sweep(low, high, 20000)
    levels = [decibels(function, frequency) for frequency in grid]
    k = max(range(len(grid)), key=levels.__getitem__)
    return grid[k], levels[k]


def supply(folder):
    return passing("psrr.py", ["supply"], folder)


def impedance(folder):
    return passing("psrr.py", ["impedance"], folder)


# Supply transfer known answers

@pytest.mark.parametrize("quality", [3.0, 10.0])
def test_second_order_peak(tmp_path, quality):
    function = low_pass(1e-3, 2e6, quality)
    write_transfer(tmp_path, "psrr.txt", function)
    figures, messages = supply(tmp_path)
    expected = 20 * math.log10(1e-3 * quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert figures["psrr_peak_db"] == pytest.approx(expected, abs=0.1)
    assert figures["psrr_peak_mhz"] == pytest.approx(2 * math.sqrt(1 - 1 / (2 * quality ** 2)), rel=0.01)
    assert figures["psrr_100k_db"] == pytest.approx(decibels(function, 1e5), abs=0.01)
    assert "read 361 rows" in messages


def test_falling_transfer_peaks_at_band_start(tmp_path):
    function = low_pass(1e-3, 1e3, 0.5)
    write_transfer(tmp_path, "psrr.txt", function)
    figures, _ = supply(tmp_path)
    assert figures["psrr_peak_db"] == pytest.approx(decibels(function, LOW), abs=1e-4)
    assert figures["psrr_peak_mhz"] == pytest.approx(LOW / 1e6, rel=1e-6)


# A rising 20 dB per decade line is straight in log frequency, so interpolation is exact between any points
def test_rising_transfer_exact_at_100k(tmp_path):
    write_transfer(tmp_path, "psrr.txt", lambda s: s / (2 * math.pi * 1e9), start=1.3, stop=1.3e9, per_decade=7)
    figures, _ = supply(tmp_path)
    assert figures["psrr_100k_db"] == pytest.approx(-80, abs=1e-6)
    assert figures["psrr_peak_db"] == pytest.approx(-20, abs=1e-6)
    assert figures["psrr_peak_mhz"] == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("natural, edge", [(3.0, LOW), (300e6, HIGH)], ids=["below_band", "above_band"])
def test_peak_outside_band_not_taken(tmp_path, natural, edge):
    function = low_pass(1e-3, natural, 10.0)
    write_transfer(tmp_path, "psrr.txt", function)
    figures, _ = supply(tmp_path)
    assert dense_peak(function, 1.0, 1e9)[1] > decibels(function, edge) + 10
    assert figures["psrr_peak_db"] == pytest.approx(decibels(function, edge), abs=0.01)
    assert figures["psrr_peak_mhz"] == pytest.approx(edge / 1e6, rel=1e-6)


@pytest.mark.parametrize("heights", [(30.0, 10.0), (10.0, 30.0)], ids=["higher_first", "higher_second"])
def test_higher_of_two_peaks_either_order(tmp_path, heights):
    function = bumps(1e-3, (1e4, 5.0, heights[0]), (1e7, 5.0, heights[1]))
    write_transfer(tmp_path, "psrr.txt", function)
    figures, _ = supply(tmp_path)
    frequency, level = dense_peak(function)
    assert figures["psrr_peak_db"] == pytest.approx(level, abs=0.1)
    assert figures["psrr_peak_mhz"] == pytest.approx(frequency / 1e6, rel=0.01)
    assert frequency == pytest.approx(1e4 if heights[0] > heights[1] else 1e7, rel=0.01)


# Output impedance known answers

def rc(resistance, corner):
    return lambda s: resistance / (1 + s / (2 * math.pi * corner))


def test_rc_impedance(tmp_path):
    write_transfer(tmp_path, "zout.txt", rc(1e3, 1e4))
    figures, messages = impedance(tmp_path)
    for name, frequency in (("1k", 1e3), ("100k", 1e5), ("1meg", 1e6)):
        assert figures[f"zout_{name}_ohm"] == pytest.approx(1e3 / math.hypot(1, frequency / 1e4), rel=0.002), name
    assert figures["zout_peak_ohm"] == pytest.approx(1e3 / math.hypot(1, LOW / 1e4), rel=1e-6)
    assert figures["zout_peak_mhz"] == pytest.approx(LOW / 1e6, rel=1e-6)
    assert "peaks at 1000 Ohm" in messages


# Loop output resistance rising through its inductive part into a resonance with the load
def test_resonant_impedance(tmp_path):
    resistance, inductance, capacitance = 40.0, 6.75e-6, 150e-12

    def function(s):
        return (resistance + s * inductance) / (1 + s * resistance * capacitance + s * s * inductance * capacitance)

    write_transfer(tmp_path, "zout.txt", function)
    figures, _ = impedance(tmp_path)
    for name, frequency in (("1k", 1e3), ("100k", 1e5), ("1meg", 1e6)):
        assert figures[f"zout_{name}_ohm"] == pytest.approx(abs(function(2j * math.pi * frequency)), rel=0.002), name
    frequency, level = dense_peak(function)
    assert 20 * math.log10(figures["zout_peak_ohm"]) == pytest.approx(level, abs=0.1)
    assert figures["zout_peak_mhz"] == pytest.approx(frequency / 1e6, rel=0.01)
    assert 4e6 < frequency < 6e6


def test_ngspice_writes_the_expected_format(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(CASES / "zout_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "zout_rc.sp"], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    figures, _ = impedance(tmp_path)
    assert figures["zout_1k_ohm"] == pytest.approx(1e3 / math.sqrt(2), rel=0.002)
    assert figures["zout_100k_ohm"] == pytest.approx(10, rel=0.002)
    assert figures["zout_1meg_ohm"] == pytest.approx(1, rel=0.002)


# Refusals

USES = {"supply": "psrr.txt", "impedance": "zout.txt"}


@pytest.mark.parametrize("use", USES)
@pytest.mark.parametrize("start, stop, words", [
    (100.0, 1e9, "above the band's 10 Hz"),
    (1.0, 10e6, "short of the stop"),
])
def test_sweep_short_of_band_fails(tmp_path, use, start, stop, words):
    write_transfer(tmp_path, USES[use], rc(1e3, 1e4), start=start, stop=stop)
    failing("psrr.py", [use], tmp_path, words)


def test_zero_transfer_fails(tmp_path):
    write_transfer(tmp_path, "psrr.txt", lambda s: 0.0)
    failing("psrr.py", ["supply"], tmp_path, "zero transfer")


def transfer_text(tmp_path, name):
    write_transfer(tmp_path, name, low_pass(1e-3, 2e6, 3.0))
    return (tmp_path / name).read_text()


TRANSFER_DAMAGE = {
    "empty": (lambda text: "", "too few"),
    "header": (lambda text: " frequency       h               h              \n" + text, "not numeric"),
    "two_columns": (lambda text: "".join(" ".join(line.split()[:2]) + "\n" for line in text.splitlines()), "columns"),
    "garbled": (lambda text: garble(text, "e-", "x-"), "not numeric"),
    "nan": (lambda text: garble(text, text.splitlines()[50].split()[1], "nan"), "non-finite"),
    "cut_mid_line": (lambda text: text[:-20], "middle of a line"),
    "cut_at_row": (lambda text: "".join(text.splitlines(keepends=True)[:300]), "short of the stop"),
    "unsorted": (lambda text: "".join(sorted(text.splitlines(keepends=True), key=lambda line: float(line.split()[1]))), "does not rise"),
    "zero_start": (lambda text: " 0.0 1e-3 0.0\n" + text, "not a positive frequency"),
}


@pytest.mark.parametrize("use", USES)
@pytest.mark.parametrize("damage", TRANSFER_DAMAGE)
def test_damaged_transfer_file_fails(tmp_path, use, damage):
    change, words = TRANSFER_DAMAGE[damage]
    path = tmp_path / USES[use]
    path.write_text(change(transfer_text(tmp_path, USES[use])))
    failing("psrr.py", [use], tmp_path, words)


@pytest.mark.parametrize("use", USES)
def test_missing_transfer_file_fails(tmp_path, use):
    other = USES["impedance" if use == "supply" else "supply"]
    transfer_text(tmp_path, other)
    failing("psrr.py", [use], tmp_path, "missing")


def test_without_use_fails(tmp_path):
    transfer_text(tmp_path, "psrr.txt")
    done, figures = run("psrr.py", [], tmp_path)
    assert done.returncode != 0 and not figures
