# Slew peak tests

import math
import random

import pytest

from test_post import failing, passing, write_rows

STOP = 18e-6
STEP = 2e-9
RISE = 2e-6
FALL = 10e-6
EDGE = 10e-9
IDLE = 150e-6
HUMP = 400e-6


def times(stop=STOP, step=STEP):
    return [k * step for k in range(round(stop / step) + 1)]


# Write the trace as i(vdd), which is negative for current drawn from the supply
def write_supply(folder, current, stop=STOP, step=STEP, sign=-1):
    write_rows(folder / "supply.txt", [[t, sign * current(t)] for t in times(stop, step)])


def slewpeaks(folder, arguments=()):
    return passing("slewpeaks.py", list(arguments), folder)


def slewpeaks_fails(folder, words, arguments=()):
    failing("slewpeaks.py", list(arguments), folder, words)


# Current shapes

def hump(start, height, width=0.4e-6):
    def current(t):
        if start < t < start + width:
            return height * math.sin(math.pi * (t - start) / width) ** 2
        return 0.0
    return current


# Rise fast and decay, as one on/off pulse of a slew helper does
def spike(start, height, tau=6e-9):
    def current(t):
        x = (t - start) / tau
        return height * x * math.exp(1 - x) if x > 0 else 0.0
    return current


# Step response of a second-order pair
def ringing(height, quality, natural=2e6, start=RISE + EDGE):
    damping = 1 / (2 * quality)
    w = 2 * math.pi * natural
    wd = w * math.sqrt(1 - damping ** 2)

    def current(t):
        if t <= start:
            return 0.0
        x = t - start
        decay = math.exp(-damping * w * x)
        return height * (1 - decay * (math.cos(wd * x) + damping / math.sqrt(1 - damping ** 2) * math.sin(wd * x)))
    return current


# Join straight segments through (time, current) corners
def corners(*points):
    def current(t):
        for (t0, i0), (t1, i1) in zip(points, points[1:]):
            if t0 <= t < t1:
                return i0 + (i1 - i0) * (t - t0) / (t1 - t0)
        return 0.0
    return current


# Rise halfway, dip back by a share of the hump, then finish the rise
def notched(start, height, share):
    half = height / 2
    return corners((start, 0.0), (start + 50e-9, half), (start + 60e-9, half - share * height),
                   (start + 110e-9, height), (start + 410e-9, 0.0))


def on_idle(*parts, idle=IDLE):
    return lambda t: idle + sum(part(t) for part in parts)


# Add a fixed pseudo-random noise, drawn once per sample in time order
def noisy(current, amplitude, seed=11):
    draw = random.Random(seed)
    return lambda t: current(t) + amplitude * draw.uniform(-1, 1)


def overshoot(quality):
    damping = 1 / (2 * quality)
    return math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


# Known answers

@pytest.mark.parametrize("noise", [0.0, 0.003], ids=["clean", "noisy"])
def test_one_hump(tmp_path, noise):
    write_supply(tmp_path, noisy(on_idle(hump(RISE + EDGE, HUMP)), noise * HUMP))
    figures, messages = slewpeaks(tmp_path)
    assert figures["slew_peaks"] == 1
    assert figures["slew_peak_ua"] == pytest.approx((IDLE + HUMP) * 1e6, rel=2 * noise + 1e-4)
    assert figures["slew_idle_ua"] == pytest.approx(IDLE * 1e6, abs=noise * HUMP * 1e6 + 1e-3)
    assert "1 of" in messages


@pytest.mark.parametrize("noise", [0.0, 0.003], ids=["clean", "noisy"])
@pytest.mark.parametrize("gap", [55e-9, 60e-9], ids=["55ns", "60ns"])
@pytest.mark.parametrize("heights", [(300e-6, 200e-6, 160e-6), (160e-6, 250e-6, 300e-6)], ids=["falling", "growing"])
@pytest.mark.parametrize("idle", [100e-6, 240e-6], ids=["idle100", "idle240"])
def test_helper_spikes_count_three(tmp_path, idle, heights, gap, noise):
    spikes = [spike(RISE + EDGE + k * gap, height) for k, height in enumerate(heights)]
    write_supply(tmp_path, noisy(on_idle(*spikes, idle=idle), noise * max(heights)))
    figures, _ = slewpeaks(tmp_path)
    assert figures["slew_peaks"] == 3
    assert figures["slew_peak_ua"] == pytest.approx((idle + max(heights)) * 1e6, rel=0.02)
    assert figures["slew_idle_ua"] == pytest.approx(idle * 1e6, abs=noise * max(heights) * 1e6 + 1e-3)


# A pair with Q = 4 rises again by 0.45 of its first rise, one with Q = 8 by 0.67
@pytest.mark.parametrize("quality, count", [(4, 1), (8, 2)])
def test_ringing(tmp_path, quality, count):
    write_supply(tmp_path, on_idle(ringing(200e-6, quality)))
    figures, _ = slewpeaks(tmp_path)
    assert figures["slew_peaks"] == count
    assert figures["slew_peak_ua"] == pytest.approx((IDLE + 200e-6 * (1 + overshoot(quality))) * 1e6, rel=1e-3)


def test_flat_current_has_no_peaks(tmp_path):
    write_supply(tmp_path, on_idle())
    figures, messages = slewpeaks(tmp_path)
    assert figures["slew_peaks"] == 0
    assert figures["slew_peak_ua"] == pytest.approx(IDLE * 1e6, rel=1e-6)
    assert figures["slew_idle_ua"] == pytest.approx(IDLE * 1e6, rel=1e-6)
    assert "flat" in messages


# Ignore a dip below the hysteresis on the rising edge, and count a deeper one as a second peak
@pytest.mark.parametrize("share, count", [(0.01, 1), (0.05, 2)], ids=["wiggle", "step"])
def test_notch_on_rising_edge(tmp_path, share, count):
    write_supply(tmp_path, on_idle(notched(RISE + EDGE, HUMP, share)))
    figures, _ = slewpeaks(tmp_path)
    assert figures["slew_peaks"] == count
    assert figures["slew_peak_ua"] == pytest.approx((IDLE + HUMP) * 1e6, rel=1e-6)


# Keep solver noise on a flat current below the floor from reading as peaks
def test_flat_current_with_noise_has_no_peaks(tmp_path):
    write_supply(tmp_path, noisy(on_idle(), 0.2e-9))
    figures, messages = slewpeaks(tmp_path)
    assert figures["slew_peaks"] == 0
    assert "flat" in messages


# Count the short hump only when it rises by half of the tall one
@pytest.mark.parametrize("short, count", [(200e-6, 2), (120e-6, 1)], ids=["above_half", "below_half"])
@pytest.mark.parametrize("short_first", [False, True], ids=["tall_first", "short_first"])
def test_unequal_peaks(tmp_path, short, count, short_first):
    heights = (short, 300e-6) if short_first else (300e-6, short)
    humps = [hump(start, height, 0.3e-6) for start, height in zip((2.1e-6, 2.8e-6), heights)]
    write_supply(tmp_path, on_idle(*humps))
    figures, _ = slewpeaks(tmp_path)
    assert figures["slew_peaks"] == count
    assert figures["slew_peak_ua"] == pytest.approx((IDLE + 300e-6) * 1e6, rel=1e-4)


def test_spike_before_window_is_ignored(tmp_path):
    write_supply(tmp_path, on_idle(spike(1e-6, 2e-3), hump(RISE + EDGE, HUMP)))
    figures, _ = slewpeaks(tmp_path)
    assert figures["slew_peaks"] == 1
    assert figures["slew_peak_ua"] == pytest.approx((IDLE + HUMP) * 1e6, rel=1e-4)
    assert figures["slew_idle_ua"] == pytest.approx(IDLE * 1e6, rel=1e-6)


# Take the window from the options, so that an earlier rise takes in the spike
def test_window_follows_options(tmp_path):
    write_supply(tmp_path, on_idle(spike(1e-6, 2e-3), hump(RISE + EDGE, HUMP)))
    figures, _ = slewpeaks(tmp_path, ["--rise", "0.9e-6", "--fall", "10e-6", "--stop", "18e-6"])
    assert figures["slew_peaks"] == 1
    assert figures["slew_peak_ua"] == pytest.approx((IDLE + 2e-3) * 1e6, rel=1e-3)


# Sign of i(vdd)

def test_sign_drawn_current_reads_positive(tmp_path):
    write_supply(tmp_path, on_idle(hump(RISE + EDGE, HUMP)), sign=-1)
    figures, _ = slewpeaks(tmp_path)
    assert figures["slew_idle_ua"] > 0
    assert figures["slew_peak_ua"] == pytest.approx((IDLE + HUMP) * 1e6, rel=1e-4)


def test_sign_swapped_fails(tmp_path):
    write_supply(tmp_path, on_idle(hump(RISE + EDGE, HUMP)), sign=1)
    slewpeaks_fails(tmp_path, "negative throughout")


# Report a current fed back into the supply as negative, never folded to positive
def test_sign_current_into_supply_reads_negative(tmp_path):
    write_supply(tmp_path, on_idle(hump(RISE + EDGE, HUMP), idle=-20e-6))
    figures, _ = slewpeaks(tmp_path)
    assert figures["slew_idle_ua"] == pytest.approx(-20, rel=1e-6)
    assert figures["slew_peaks"] == 1


# Refusals

def test_missing_file_fails(tmp_path):
    slewpeaks_fails(tmp_path, "supply.txt is missing")


def test_garbled_line_fails(tmp_path):
    write_supply(tmp_path, on_idle(hump(RISE + EDGE, HUMP)))
    path = tmp_path / "supply.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[1100] = lines[1100].replace("e-04", "e-0x4")
    path.write_text("".join(lines))
    slewpeaks_fails(tmp_path, "line 1101 is not numeric")


def test_cut_file_fails(tmp_path):
    write_supply(tmp_path, on_idle(hump(RISE + EDGE, HUMP)))
    path = tmp_path / "supply.txt"
    path.write_text(path.read_text()[:-10])
    slewpeaks_fails(tmp_path, "middle of a line")


def test_short_run_fails(tmp_path):
    write_supply(tmp_path, on_idle(hump(RISE + EDGE, HUMP)), stop=15e-6)
    slewpeaks_fails(tmp_path, "short of the stop at 1.8e-05 s")


@pytest.mark.parametrize("step, arguments", [
    (0.1e-6, []),
    (STEP, ["--rise", "2e-6", "--fall", "2.1e-6"]),
], ids=["coarse", "narrow"])
def test_too_few_samples_fail(tmp_path, step, arguments):
    write_supply(tmp_path, on_idle(hump(RISE + EDGE, HUMP)), step=step)
    slewpeaks_fails(tmp_path, "too few to find the peaks", arguments)


@pytest.mark.parametrize("arguments, words", [
    (["--rise", "10e-6", "--fall", "2e-6"], "does not follow the rising edge"),
    (["--rise", "0.3e-6"], "later than 0.5 us before the rising edge"),
    (["--fall", "19e-6"], "before the falling edge at 19 us"),
], ids=["reversed", "no_idle", "past_end"])
def test_bad_window_fails(tmp_path, arguments, words):
    write_supply(tmp_path, on_idle(hump(RISE + EDGE, HUMP)))
    slewpeaks_fails(tmp_path, words, arguments)
