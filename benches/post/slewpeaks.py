# Supply current peaks of the rising step

import argparse
import sys

from settling import average, window
from wrdata import DataError, check_sweep, data_file, fail, read_rows

# File format, from `wrdata supply.txt i(vdd)` in a .tran plot: one row per time point, "time i(vdd)".
COLUMNS = 2

IDLE_WINDOW = 0.5e-6
MIN_SAMPLES = 100

# Ignore reversals below this share of the window's span, so that solver wiggles on the edge of one hump
# do not split it into two.
HYSTERESIS = 0.02

# Count a maximum only if it rises from the minimum before it by this share of the largest such rise. A pair
# with Q = 4 rings back by about 0.45 of its first rise; helper spikes return near idle and rise in full.
RISE_SHARE = 0.5

# Take a window whose span is below this as flat, with no peaks.
FLAT = 1e-9


def read_supply(stop):
    path = data_file("supply.txt")
    rows = read_rows(path, COLUMNS)
    print(f"slewpeaks: read {len(rows)} rows from {path}", file=sys.stderr)
    time = [row[0] for row in rows]
    check_sweep(path, time, stop, "s")

    # Flip the sign, since i(vdd) is negative for current drawn from the supply
    return path, time, [-row[1] for row in rows]


# Check the edges against the run and the sampling
def check_window(path, time, rise, fall):
    if fall <= rise:
        raise DataError(f"falling edge at {fall * 1e6:.4g} us does not follow the rising edge at {rise * 1e6:.4g} us")
    if rise - IDLE_WINDOW < time[0]:
        raise DataError(f"{path} starts at {time[0] * 1e6:.4g} us, later than "
                        f"{IDLE_WINDOW * 1e6:.3g} us before the rising edge at {rise * 1e6:.4g} us")
    if fall > time[-1]:
        raise DataError(f"{path} ends at {time[-1] * 1e6:.4g} us, before the falling edge at {fall * 1e6:.4g} us")
    samples = sum(1 for t in time if rise < t < fall)
    if samples < MIN_SAMPLES:
        raise DataError(f"{path} holds only {samples} samples between {rise * 1e6:.4g} and {fall * 1e6:.4g} us, "
                        f"too few to find the peaks (at least {MIN_SAMPLES})")
    return samples


# Find the local maxima, ignoring reversals smaller than the hysteresis
def maxima(values, hysteresis):
    found = []
    rising, top, low = True, 0, 0
    for i, value in enumerate(values):
        if rising:
            if value > values[top]:
                top = i
            elif value <= values[top] - hysteresis:
                found.append(top)
                rising, low = False, i
        else:
            if value < values[low]:
                low = i
            elif value >= values[low] + hysteresis:
                rising, top = True, i

    # Keep a maximum still open at the window end
    if rising:
        found.append(top)
    return found


# Take the rise of each maximum from the lowest point since the maximum before it
def rises(values, tops):
    found = []
    start = 0
    for top in tops:
        found.append(values[top] - min(values[start:top + 1]))
        start = top
    return found


def measure(stop, rise, fall):
    path, time, supply = read_supply(stop)
    samples = check_window(path, time, rise, fall)

    # Take the idle current and the window
    idle = average(time, supply, rise - IDLE_WINDOW, rise)
    points = window(time, supply, rise, fall)
    stamps = [t for t, _ in points]
    values = [value for _, value in points]
    highest, lowest = max(values), min(values)
    if highest < 0:
        raise DataError(f"{path} supply current is negative throughout {rise * 1e6:.4g} to {fall * 1e6:.4g} us, "
                        f"up to {highest * 1e6:.4g} uA; check the sign of i(vdd)")
    span = highest - lowest
    print(f"slewpeaks: {samples} samples from {rise * 1e6:.4g} to {fall * 1e6:.4g} us, "
          f"{lowest * 1e6:.4g} to {highest * 1e6:.4g} uA, idle {idle * 1e6:.4g} uA", file=sys.stderr)

    # Count the maxima that rise by at least the share of the largest rise
    count = 0
    if span < FLAT:
        print(f"slewpeaks: span {span * 1e9:.3g} nA is below {FLAT * 1e9:.3g} nA, flat", file=sys.stderr)
    else:
        hysteresis = HYSTERESIS * span
        tops = maxima(values, hysteresis)
        heights = rises(values, tops)
        largest = max(heights, default=0.0)
        for top, height in zip(tops, heights):
            counted = largest > 0 and height >= RISE_SHARE * largest
            count += counted
            print(f"slewpeaks: maximum {values[top] * 1e6:.4g} uA at {stamps[top] * 1e6:.5g} us rises "
                  f"{height * 1e6:.4g} uA, {'counted' if counted else 'ignored'}", file=sys.stderr)
        print(f"slewpeaks: {count} of {len(tops)} maxima rise by at least {RISE_SHARE:.0%} of {largest * 1e6:.4g} uA, "
              f"hysteresis {hysteresis * 1e6:.3g} uA", file=sys.stderr)

    return {
        "slew_peaks": count,
        "slew_peak_ua": highest * 1e6,
        "slew_idle_ua": idle * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description="Supply current peaks of the rising step from supply.txt in SIGNOFF_DIR")
    parser.add_argument("--rise", type=float, default=2e-6, help="start of the rising edge, in s")
    parser.add_argument("--fall", type=float, default=10e-6, help="start of the falling edge, in s")
    parser.add_argument("--stop", type=float, default=18e-6, help="stop time of the .tran run, in s")
    arguments = parser.parse_args()

    try:
        figures = measure(arguments.stop, arguments.rise, arguments.fall)
    except (DataError, OSError) as error:
        fail("slewpeaks", error)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
