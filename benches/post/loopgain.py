# Loop gain figures

import argparse
import math
import sys

from wrdata import DataError, check_sweep, data_file, fail, interpolate, read_rows

# File format, from `wrdata loop.txt t` on a complex vector in an .ac plot: one row per frequency, "frequency_hz real imaginary".
COLUMNS = 3

# A return ratio is positive real at DC, so a larger phase at the lowest frequency means a sign error or a sweep that starts too high.
DC_PHASE_LIMIT_DEG = 45.0

# Refuse a larger phase step between rows, because unwrapping cannot tell it from a jump of 360 degrees.
STEP_LIMIT_DEG = 90.0


def unwrap(path, frequency, raw):
    phase = [raw[0]]
    for i in range(1, len(raw)):
        step = (raw[i] - raw[i - 1] + 180.0) % 360.0 - 180.0
        if abs(step) > STEP_LIMIT_DEG:
            raise DataError(f"{path} phase moves by {step:.0f} deg near {frequency[i]:g} Hz, sweep too coarse")
        phase.append(phase[-1] + step)
    return phase


def measure(path, rows, stop):
    frequency = [row[0] for row in rows]
    if frequency[0] <= 0:
        raise DataError(f"{path} starts at {frequency[0]:g} Hz, not a positive frequency")
    check_sweep(path, frequency, stop, "Hz", strict=True)

    # Convert to dB and degrees
    magnitude = [math.hypot(row[1], row[2]) for row in rows]
    if min(magnitude) == 0:
        raise DataError(f"{path} holds a zero loop gain")
    gain = [20 * math.log10(value) for value in magnitude]
    log_frequency = [math.log10(value) for value in frequency]
    raw = [math.degrees(math.atan2(row[2], row[1])) for row in rows]
    if abs(raw[0]) > DC_PHASE_LIMIT_DEG:
        raise DataError(f"{path} phase at {frequency[0]:g} Hz is {raw[0]:.1f} deg, not near 0")
    phase = unwrap(path, frequency, raw)

    # Find every unity crossing
    crossings = []
    for i in range(len(rows) - 1):
        falling = gain[i] >= 0 > gain[i + 1]
        rising = gain[i] < 0 <= gain[i + 1]
        if falling or rising:
            at = interpolate(gain[i], log_frequency[i], gain[i + 1], log_frequency[i + 1], 0.0)
            crossing_phase = interpolate(log_frequency[i], phase[i], log_frequency[i + 1], phase[i + 1], at)
            crossings.append((falling, 10**at, crossing_phase))
    falls = [crossing for crossing in crossings if crossing[0]]
    if not falls:
        raise DataError(f"{path} loop gain never falls through unity")
    if gain[-1] >= 0:
        raise DataError(f"{path} loop gain is still above unity at {frequency[-1]:g} Hz")
    print(f"loopgain: {len(crossings)} unity crossing(s)", file=sys.stderr)

    # Take the worst phase margin over all crossings
    ugf = falls[0][1]
    pm = min(180.0 + crossing[2] for crossing in crossings)

    # Find the first -180 degree crossing
    gm = None
    for i in range(len(rows) - 1):
        if phase[i] > -180.0 >= phase[i + 1]:
            at = interpolate(phase[i], log_frequency[i], phase[i + 1], log_frequency[i + 1], -180.0)
            gm = -interpolate(log_frequency[i], gain[i], log_frequency[i + 1], gain[i + 1], at)
            print(f"loopgain: phase reaches -180 deg at {10**at:g} Hz", file=sys.stderr)
            break
    if gm is None:
        gm = -gain[-1]
        print(f"loopgain: phase never reaches -180 deg up to {frequency[-1]:g} Hz, so gm_db is taken there", file=sys.stderr)

    return {"gain_db": gain[0], "ugf_mhz": ugf / 1e6, "pm_deg": pm, "gm_db": gm}


def main():
    parser = argparse.ArgumentParser(description="Loop gain figures from loop.txt in SIGNOFF_DIR")
    parser.add_argument("--stop", type=float, required=True, help="last frequency of the .ac sweep, in Hz")
    arguments = parser.parse_args()

    try:
        path = data_file("loop.txt")
        rows = read_rows(path, COLUMNS)
        print(f"loopgain: read {len(rows)} rows from {path}", file=sys.stderr)
        figures = measure(path, rows, arguments.stop)
    except (DataError, OSError) as error:
        fail("loopgain", error)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
