# Settling time figures

import argparse
import bisect
import sys

from wrdata import DataError, check_sweep, data_file, fail, interpolate, read_rows

# File format, from `wrdata FILE v(a) v(b)` in a .tran plot: one row per time point, "time v(a) time v(b)".
COLUMNS = 4

FINAL_FRACTION = 0.02
BAND_FRACTION = 0.01
MIN_WINDOW = 1e-6
REFERENCE = 0.25
REFERENCE_TOLERANCE = 0.1
SUPPLY_FRACTION = 0.9

# Refuse an output step below this part of the input step, because a dead output settles at once into a tiny band.
MIN_FOLLOW = 0.5

# Drop a negative overshoot this small, which only rounding of the averages can give.
ROUNDING = 1e-9


def read_waveforms(name, stop, script="settling"):
    path = data_file(name)
    rows = read_rows(path, COLUMNS)
    print(f"{script}: read {len(rows)} rows from {path}", file=sys.stderr)
    for number, row in enumerate(rows, start=1):
        if row[0] != row[2]:
            raise DataError(f"{path} line {number} has two different times")
    time = [row[0] for row in rows]
    check_sweep(path, time, stop, "s")
    return path, time, [row[1] for row in rows], [row[3] for row in rows]


def value_at(time, values, t):
    i = min(max(bisect.bisect_right(time, t), 1), len(time) - 1)
    return interpolate(time[i - 1], values[i - 1], time[i], values[i], t)


# Pick the samples inside a window, with its ends interpolated
def window(time, values, start, end):
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, end)
    points = [(start, value_at(time, values, start))]
    points += [(time[i], values[i]) for i in range(first, last)]
    points.append((end, value_at(time, values, end)))
    return points


# Average over time, since ngspice steps are not uniform
def average(time, values, start, end):
    points = window(time, values, start, end)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def crossings(time, values, level):
    found = []
    for i in range(len(time) - 1):
        if values[i] < level <= values[i + 1] or values[i] >= level > values[i + 1]:
            at = interpolate(values[i], time[i], values[i + 1], time[i + 1], level)
            found.append((at, values[i + 1] > values[i]))
    return found


def settle(time, output, event, end, average_start, final, band, edge, must_leave):
    points = window(time, output, event, end)
    outside = [i for i, (_, value) in enumerate(points) if abs(value - final) > band]
    if outside and outside[-1] == len(points) - 1:
        raise DataError(f"{edge}: output never enters the {band * 1e3:.3g} mV band")
    if not outside:
        if must_leave:
            raise DataError(f"{edge}: output is already inside the band at the event")
        return 0.0

    # Interpolate the entry into the band
    (t0, v0), (t1, v1) = points[outside[-1]], points[outside[-1] + 1]
    edge_of_band = final + band if v0 > final else final - band
    entry = interpolate(v0, t0, v1, t1, edge_of_band)
    if entry > average_start:
        raise DataError(f"{edge}: output settles inside its averaging window, lengthen the run")
    return entry - event


def check_window(edge, start, end):
    if end - start < MIN_WINDOW:
        raise DataError(f"{edge}: only {(end - start) * 1e6:.3g} us of run after the event")


# Find exactly one rise then one fall through a level
def edge_pair(path, signal, time, values, level):
    edges = crossings(time, values, level)
    rises = [at for at, up in edges if up]
    falls = [at for at, up in edges if not up]
    if not rises or not falls:
        raise DataError(f"{path} {signal} lacks its {'rising' if not rises else 'falling'} edge")
    if len(edges) != 2 or rises[0] > falls[0]:
        raise DataError(f"{path} {signal} has {len(rises)} rising and {len(falls)} falling edges, expected one rise then one fall")
    return rises[0], falls[0]


def step_edges(path, time, source):
    middle = (min(source) + max(source)) / 2
    rise, fall = edge_pair(path, "v(vin)", time, source, middle)
    end = time[-1]
    check_window("rise", rise, fall)
    check_window("fall", fall, end)
    print(f"settling: edges at {rise * 1e6:.4g} us and {fall * 1e6:.4g} us", file=sys.stderr)
    return rise, fall, end


# Take the excursion past the settled level as a percent of the step
def overshoot(time, output, start, end, final, step, direction, edge):
    points = window(time, output, start, end)
    beyond = max(direction * (value - final) for _, value in points)

    # The window holds its own averaging tail, so a clearly negative result is a bug rather than a quiet step.
    if beyond < -ROUNDING * step:
        raise DataError(f"{edge}: output stays {-beyond * 1e3:.4g} mV short of its own settled level")
    return max(beyond, 0.0) / step * 100


def measure_step(stop, name="settle.txt"):
    path, time, source, output = read_waveforms(name, stop)

    # Find the two input edges
    rise, fall, end = step_edges(path, time, source)

    # Take the final levels
    rise_average = fall - FINAL_FRACTION * (fall - rise)
    fall_average = end - FINAL_FRACTION * (end - fall)
    high = average(time, output, rise_average, fall)
    low = average(time, output, fall_average, end)
    input_step = average(time, source, rise_average, fall) - average(time, source, fall_average, end)
    step = high - low
    if step < MIN_FOLLOW * input_step:
        raise DataError(f"{path} v(vout) steps by {step * 1e3:.4g} mV against {input_step * 1e3:.4g} mV at v(vin)")

    # Measure both edges
    band = BAND_FRACTION * step
    rise_time = settle(time, output, rise, fall, rise_average, high, band, "rise", True)
    fall_time = settle(time, output, fall, end, fall_average, low, band, "fall", True)

    # Measure the overshoot of both edges
    rise_overshoot = overshoot(time, output, rise, fall, high, step, 1, "rise")
    fall_overshoot = overshoot(time, output, fall, end, low, step, -1, "fall")
    return {
        "rise_us": rise_time * 1e6,
        "fall_us": fall_time * 1e6,
        "overshoot_rise_pct": rise_overshoot,
        "overshoot_fall_pct": fall_overshoot,
        "overshoot_pct": max(rise_overshoot, fall_overshoot),
    }


# Average the settled output less the input over both levels
def offset(time, source, output):
    rise, fall, end = step_edges("step", time, source)
    windows = [(fall - FINAL_FRACTION * (fall - rise), fall), (end - FINAL_FRACTION * (end - fall), end)]
    errors = [average(time, output, start, stop) - average(time, source, start, stop) for start, stop in windows]
    return sum(errors) / len(errors)


def measure_startup(stop):
    path, time, supply, output = read_waveforms("startup.txt", stop)
    end = time[-1]
    average_start = end - FINAL_FRACTION * (end - time[0])

    # Find the supply event
    supply_final = average(time, supply, average_start, end)
    if supply_final <= 0:
        raise DataError(f"{path} v(vdd) ends at {supply_final:.4g} V")
    rises = [at for at, up in crossings(time, supply, SUPPLY_FRACTION * supply_final) if up]
    if not rises:
        raise DataError(f"{path} v(vdd) never rises through {SUPPLY_FRACTION:.0%} of its final value")
    event = rises[0]
    check_window("startup", event, end)
    print(f"settling: supply at {SUPPLY_FRACTION:.0%} at {event * 1e6:.4g} us", file=sys.stderr)

    # Check that the output starts up at all
    final = average(time, output, average_start, end)
    band = BAND_FRACTION * REFERENCE
    if abs(final - REFERENCE) > REFERENCE_TOLERANCE * REFERENCE:
        raise DataError(f"{path} v(vout) ends at {final:.4g} V, far from {REFERENCE} V")
    if all(abs(value - final) <= band for value in output):
        raise DataError(f"{path} v(vout) never leaves the band, so the run shows no start-up")

    return {"settle_us": settle(time, output, event, end, average_start, final, band, "startup", False) * 1e6}


def main():
    parser = argparse.ArgumentParser(description="Settling figures from a wrdata file in SIGNOFF_DIR")
    parser.add_argument("use", choices=["step", "startup"])
    parser.add_argument("--stop", type=float, required=True, help="stop time of the .tran run, in s")
    arguments = parser.parse_args()

    try:
        if arguments.use == "step":
            figures = measure_step(arguments.stop)
        else:
            figures = measure_startup(arguments.stop)
    except (DataError, OSError) as error:
        fail("settling", error)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
