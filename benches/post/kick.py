# Replica loop kick response

import argparse
import sys

from wrdata import DataError, check_sweep, data_file, fail, read_rows

# Kick start and the windows around it
KICK = 20e-6
LEVEL_WINDOW = 1e-6
MIN_AFTER = 5e-6

# Settled once the node stays within this share of its largest move
BAND = 0.02

# A move smaller than this is noise, not a response
MIN_MOVE = 1e-5


def average(time, value, start, end):
    picked = [v for t, v in zip(time, value) if start <= t <= end]
    if not picked:
        raise DataError(f"no samples between {start * 1e6:.3g} and {end * 1e6:.3g} us")
    return sum(picked) / len(picked)


def measure(time, value, kick):
    if kick - time[0] < LEVEL_WINDOW:
        raise DataError(f"only {(kick - time[0]) * 1e6:.3g} us of run before the kick")
    if time[-1] - kick < MIN_AFTER:
        raise DataError(f"only {(time[-1] - kick) * 1e6:.3g} us of run after the kick")

    # Levels before the kick and at the end
    before = average(time, value, kick - LEVEL_WINDOW, kick)
    final = average(time, value, time[-1] - LEVEL_WINDOW, time[-1])

    # Refuse a node still drifting at the end
    earlier = average(time, value, time[-1] - 2 * LEVEL_WINDOW, time[-1] - LEVEL_WINDOW)

    # Largest move from the level before
    after = [(t, v) for t, v in zip(time, value) if t >= kick]
    peak_time, peak_value = max(after, key=lambda sample: abs(sample[1] - before))
    move = peak_value - before
    if abs(move) < MIN_MOVE:
        raise DataError(f"the node moves by {move * 1e3:.3g} mV only, no kick reached it")

    if abs(final - earlier) > BAND * abs(move):
        raise DataError(f"the node is still moving at {time[-1] * 1e6:.3g} us, "
                        f"{(final - earlier) * 1e3:.3g} mV in its last {LEVEL_WINDOW * 1e6:.3g} us")

    # Overshoot past the final level against the first move
    opposite = [v - final for t, v in after if t > peak_time]
    beyond = max((-d if move > 0 else d) for d in opposite) if opposite else 0.0
    overshoot = max(beyond, 0.0) / abs(move) * 100

    # Last time outside the band around the final level
    band = BAND * abs(move)
    outside = [t for t, v in after if abs(v - final) > band]
    settle = (outside[-1] - kick) if outside else 0.0
    if outside and time[-1] - outside[-1] < LEVEL_WINDOW:
        raise DataError(f"the node is still outside its {BAND:.0%} band at {time[-1] * 1e6:.3g} us")
    return move, settle, overshoot, final - before


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, required=True)
    arguments = parser.parse_args()
    try:
        path = data_file("replica.txt")
        rows = read_rows(path, 2)
        time = [row[0] for row in rows]
        check_sweep(path, time, arguments.stop, "s")
        move, settle, overshoot, shift = measure(time, [row[1] for row in rows], KICK)
    except DataError as error:
        fail("kick", error)
    print(f"kick: moved {move * 1e3:.4g} mV, back within {BAND:.0%} in {settle * 1e6:.4g} us, "
          f"overshoot {overshoot:.3g} %, left {shift * 1e3:.3g} mV off", file=sys.stderr)
    print(f"kick_move_mv = {abs(move) * 1e3:.6g}")
    print(f"kick_settle_us = {settle * 1e6:.6g}")
    print(f"kick_overshoot_pct = {overshoot:.6g}")


if __name__ == "__main__":
    main()
