# Range change glitch and recovery

import argparse
import sys

from settling import REFERENCE, REFERENCE_TOLERANCE, average, edge_pair, read_waveforms, settle, window
from wrdata import DataError, fail

LEVEL_WINDOW = 1e-6
MIN_LEAD = 2e-6
MIN_WINDOW = 5e-6
BAND = 1e-3

# Stop each window this long before the next RANGE midpoint, because the output moves as soon as RANGE starts.
GUARD = 0.1e-6


def range_edges(path, time, control):
    high = max(control)
    if high <= 0:
        raise DataError(f"{path} v(range) never rises above 0 V")
    rise, fall = edge_pair(path, "v(range)", time, control, high / 2)
    print(f"rangestep: RANGE edges at {rise * 1e6:.4g} us and {fall * 1e6:.4g} us", file=sys.stderr)
    return rise, fall


def measure_edge(path, time, output, edge, start, end, name):
    # Check the run around the edge
    if edge - start < MIN_LEAD:
        raise DataError(f"{name}: only {(edge - start) * 1e6:.3g} us of run before the edge")
    if end - edge < MIN_WINDOW:
        raise DataError(f"{name}: only {(end - edge) * 1e6:.3g} us of run after the edge")

    # Take the level before the edge
    level = average(time, output, edge - GUARD - LEVEL_WINDOW, edge - GUARD)
    if abs(level - REFERENCE) > REFERENCE_TOLERANCE * REFERENCE:
        raise DataError(f"{path} v(vout) sits at {level:.4g} V before the {name} edge, far from {REFERENCE} V")

    # Measure the glitch and its recovery
    glitch = max(abs(value - level) for _, value in window(time, output, edge, end))

    # Pass the window end as the averaging start, because the level comes from before the edge.
    recovery = settle(time, output, edge, end, end, level, BAND, name, False)
    print(f"rangestep: {name} from {level:.6g} V, glitch {glitch * 1e3:.4g} mV, back in {recovery * 1e6:.4g} us",
          file=sys.stderr)
    return glitch, recovery


def measure(stop):
    path, time, control, output = read_waveforms("range.txt", stop, "rangestep")

    # Find the two RANGE edges
    rise, fall = range_edges(path, time, control)

    # Measure both edges
    figures = {}
    for name, edge, start, end in (("rise", rise, time[0], fall - GUARD), ("fall", fall, rise, time[-1])):
        glitch, recovery = measure_edge(path, time, output, edge, start, end, name)
        figures[f"glitch_{name}_mv"] = glitch * 1e3
        figures[f"recover_{name}_us"] = recovery * 1e6

    # Keep the worse edge
    figures["glitch_mv"] = max(figures["glitch_rise_mv"], figures["glitch_fall_mv"])
    figures["recover_us"] = max(figures["recover_rise_us"], figures["recover_fall_us"])
    return figures


def main():
    parser = argparse.ArgumentParser(description="Range change figures from range.txt in SIGNOFF_DIR")
    parser.add_argument("--stop", type=float, required=True, help="stop time of the .tran run, in s")
    arguments = parser.parse_args()

    try:
        figures = measure(arguments.stop)
    except (DataError, OSError) as error:
        fail("rangestep", error)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
