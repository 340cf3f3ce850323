# Load step figures

import argparse
import sys

from settling import REFERENCE, REFERENCE_TOLERANCE, average, edge_pair, settle, window
from wrdata import DataError, check_sweep, data_file, fail, read_rows

# File formats, from `wrdata FILE v(vout)` and `wrdata FILE i(vsense)` in a .tran plot: one row per time point, "time value".
COLUMNS = 2

LEVEL_WINDOW = 1e-6
MIN_LEAD = 3e-6
MIN_WINDOW = 5e-6
BAND = 1e-3

# Refuse a level that still moves by more than this between the last two level windows, because the recovery
# would then be timed against a level that is not final.
DRIFT = 0.1e-3

# End each window this long before the next edge, so that no average takes in the start of that edge.
GUARD = 0.1e-6

# Figure names of each edge, for its deviation and its recovery
EDGES = {
    "source": ("load_source_dip_mv", "load_source_recover_us"),
    "source release": ("load_source_release_mv", "load_source_release_recover_us"),
    "sink": ("load_sink_bump_mv", "load_sink_recover_us"),
    "sink release": ("load_sink_release_mv", "load_sink_release_recover_us"),
}


def read_trace(name):
    path = data_file(name)
    rows = read_rows(path, COLUMNS)
    print(f"loadstep: read {len(rows)} rows from {path}", file=sys.stderr)
    return path, [row[0] for row in rows], [row[1] for row in rows]


def read_waveforms():
    path, time, output = read_trace("loadstep.txt")
    current_path, current_time, current = read_trace("loadcurrent.txt")
    if current_time != time:
        raise DataError(f"{current_path} and {path} hold different time points")

    # Check only that time rises, since the window after the last edge stands in for a stop time
    check_sweep(path, time, time[-1], "s")
    return current_path, time, output, current


# Find one sourced and one sunk pulse of load current, in either order
def load_edges(path, time, current):
    sourced, sunk = max(current), -min(current)
    if sourced <= 0:
        raise DataError(f"{path} load never sources current from VOUT")
    if sunk <= 0:
        raise DataError(f"{path} load never sinks current into VOUT")
    source_on, source_off = edge_pair(path, "sourced load", time, current, sourced / 2)
    sink_on, sink_off = edge_pair(path, "sunk load", time, [-value for value in current], sunk / 2)
    print(f"loadstep: {sourced * 1e6:.4g} uA sourced from {source_on * 1e6:.5g} to {source_off * 1e6:.5g} us, "
          f"{sunk * 1e6:.4g} uA sunk from {sink_on * 1e6:.5g} to {sink_off * 1e6:.5g} us", file=sys.stderr)
    edges = {"source": source_on, "source release": source_off, "sink": sink_on, "sink release": sink_off}
    return sorted(edges.items(), key=lambda item: item[1])


# Check that the output has stopped moving by the end of a window
def check_steady(time, output, end, name):
    level = average(time, output, end - LEVEL_WINDOW, end)
    earlier = average(time, output, end - 2 * LEVEL_WINDOW, end - LEVEL_WINDOW)
    if abs(level - earlier) > DRIFT:
        raise DataError(f"{name}: output still moves by {(level - earlier) * 1e3:.3g} mV "
                        f"over the last {LEVEL_WINDOW * 1e6:.3g} us before {end * 1e6:.5g} us")


def measure():
    path, time, output, current = read_waveforms()
    edges = load_edges(path, time, current)

    # Check the run before the first edge and the level there
    first = edges[0][1]
    if first - time[0] < MIN_LEAD:
        raise DataError(f"{edges[0][0]}: only {(first - time[0]) * 1e6:.3g} us of run before the edge")
    idle = average(time, output, first - GUARD - LEVEL_WINDOW, first - GUARD)
    check_steady(time, output, first - GUARD, "idle")
    if abs(idle - REFERENCE) > REFERENCE_TOLERANCE * REFERENCE:
        raise DataError(f"v(vout) sits at {idle:.4g} V before the first load edge, far from {REFERENCE} V")

    # Measure every edge against the level before it and the level it settles to
    figures, levels = {}, {}
    for k, (name, edge) in enumerate(edges):
        end = edges[k + 1][1] - GUARD if k + 1 < len(edges) else time[-1]
        if end - edge < MIN_WINDOW:
            raise DataError(f"{name}: only {(end - edge) * 1e6:.3g} us of run after the edge")
        before = average(time, output, edge - GUARD - LEVEL_WINDOW, edge - GUARD)
        after = average(time, output, end - LEVEL_WINDOW, end)
        deviation = max(abs(value - before) for _, value in window(time, output, edge, end))
        recovery = settle(time, output, edge, end, end - LEVEL_WINDOW, after, BAND, name, False)
        check_steady(time, output, end, name)
        print(f"loadstep: {name} at {edge * 1e6:.5g} us moves {deviation * 1e3:.4g} mV from {before:.6g} V, "
              f"within {BAND * 1e3:.3g} mV of {after:.6g} V after {recovery * 1e6:.4g} us", file=sys.stderr)
        deviation_name, recovery_name = EDGES[name]
        figures[deviation_name] = deviation * 1e3
        figures[recovery_name] = recovery * 1e6
        levels[name] = (before, after)

    # Take the shift of each held load from the unloaded level before it
    for name in ("source", "sink"):
        before, after = levels[name]
        print(f"loadstep: {name} load shifts VOUT by {(after - before) * 1e3:+.4g} mV", file=sys.stderr)
        figures[f"load_regulation_{name}_mv"] = abs(after - before) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description="Load step figures from loadstep.txt and loadcurrent.txt in SIGNOFF_DIR")
    parser.parse_args()

    try:
        figures = measure()
    except (DataError, OSError) as error:
        fail("loadstep", error)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
