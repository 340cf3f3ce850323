# Supply and output transfer figures

import argparse
import math
import sys

from wrdata import DataError, check_sweep, data_file, fail, interpolate, read_rows

# File format, from `wrdata FILE h` on a complex vector in an .ac plot: one row per frequency, "frequency_hz real imaginary".
COLUMNS = 3

LOW = 10.0
HIGH = 100e6

# Treat a sample this close to a band edge, in decades, as the edge itself, because ngspice rounds its sweep
# points and a near twin of the interpolated edge would upset the peak fit.
EDGE_TOLERANCE = 1e-6


def read_transfer(name):
    path = data_file(name)
    rows = read_rows(path, COLUMNS)
    print(f"psrr: read {len(rows)} rows from {path}", file=sys.stderr)

    # Check the sweep covers the band
    frequency = [row[0] for row in rows]
    check_sweep(path, frequency, HIGH, "Hz", strict=True)
    if frequency[0] <= 0:
        raise DataError(f"{path} starts at {frequency[0]:g} Hz, not a positive frequency")
    if math.log10(frequency[0]) > math.log10(LOW) + EDGE_TOLERANCE:
        raise DataError(f"{path} starts at {frequency[0]:g} Hz, above the band's {LOW:g} Hz")

    # Convert to dB over log frequency
    magnitude = [math.hypot(row[1], row[2]) for row in rows]
    if min(magnitude) == 0:
        raise DataError(f"{path} holds a zero transfer")
    return [math.log10(value) for value in frequency], [20 * math.log10(value) for value in magnitude]


def value_at(log_frequency, gain, frequency):
    x = math.log10(frequency)
    if log_frequency[0] - EDGE_TOLERANCE <= x < log_frequency[0]:
        x = log_frequency[0]
    if log_frequency[-1] < x <= log_frequency[-1] + EDGE_TOLERANCE:
        x = log_frequency[-1]
    for i in range(len(log_frequency) - 1):
        if log_frequency[i] <= x <= log_frequency[i + 1]:
            return interpolate(log_frequency[i], gain[i], log_frequency[i + 1], gain[i + 1], x)
    raise DataError(f"{frequency:g} Hz lies outside the sweep")


# Take the highest point of the band, refined by a parabola through its neighbours
def peak(log_frequency, gain):
    low, high = math.log10(LOW), math.log10(HIGH)
    points = [(low, value_at(log_frequency, gain, LOW))]
    points += [(x, y) for x, y in zip(log_frequency, gain) if low + EDGE_TOLERANCE < x < high - EDGE_TOLERANCE]
    points.append((high, value_at(log_frequency, gain, HIGH)))

    k = max(range(len(points)), key=lambda i: points[i][1])
    x, y = points[k]
    if 0 < k < len(points) - 1:
        (x0, y0), (x1, y1), (x2, y2) = points[k - 1:k + 2]
        left, right = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
        curvature = (right - left) / (x2 - x0)
        if curvature < 0:
            x = (x0 + x1) / 2 - left / (2 * curvature)
            x = min(max(x, x0), x2)
            y = y1 + (x - x1) * (left + curvature * (x - x0))
    return 10**x, y


def supply():
    log_frequency, gain = read_transfer("psrr.txt")
    frequency, level = peak(log_frequency, gain)
    print(f"psrr: supply transfer peaks at {level:.4g} dB at {frequency:.4g} Hz", file=sys.stderr)
    return {
        "psrr_peak_db": level,
        "psrr_peak_mhz": frequency / 1e6,
        "psrr_100k_db": value_at(log_frequency, gain, 100e3),
    }


def impedance():
    log_frequency, gain = read_transfer("zout.txt")
    frequency, level = peak(log_frequency, gain)
    print(f"psrr: output impedance peaks at {10 ** (level / 20):.4g} Ohm at {frequency:.4g} Hz", file=sys.stderr)
    figures = {}
    for name, at in (("1k", 1e3), ("100k", 100e3), ("1meg", 1e6)):
        figures[f"zout_{name}_ohm"] = 10 ** (value_at(log_frequency, gain, at) / 20)
    figures["zout_peak_ohm"] = 10 ** (level / 20)
    figures["zout_peak_mhz"] = frequency / 1e6
    return figures


def main():
    parser = argparse.ArgumentParser(description="Supply transfer or output impedance figures from SIGNOFF_DIR")
    parser.add_argument("use", choices=["supply", "impedance"])
    arguments = parser.parse_args()

    try:
        figures = supply() if arguments.use == "supply" else impedance()
    except (DataError, OSError) as error:
        fail("psrr", error)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
