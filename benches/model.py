# Buffer model bench

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))

import loopgain  # noqa: E402
import modelfit  # noqa: E402
import netlist  # noqa: E402
import settling  # noqa: E402
from wrdata import DataError, check_sweep, fail, read_rows  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOOP_DECK = ROOT / "benches/loop.sp"
STEP_DECK = ROOT / "benches/settle.sp"
LOOP_STOP = 1e9
STEP_STOP = 18e-6
MODEL_SOURCES = [ROOT / "rtl/tidbuf_model_corners.sv", ROOT / "rtl/tidbuf_model.sv", ROOT / "benches/tidbuf_model_tb.sv"]

# Sweep the model from a quarter to four times the transistor figure, 20 points a decade
SWEEP_SPAN = 4.0


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set")
    return value


# Point a bench deck at this run's models and cells
def retarget(deck, header, netlist):
    lines = deck.read_text(encoding="ascii").splitlines()
    out = [lines[0], f".include '{header}'", f".include '{netlist}'"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and (match.group(1) == "spice/tidbuf_core.spice" or match.group(1).startswith("build/cells/")):
            continue
        if match:
            line = f".include '{ROOT / match.group(1)}'"
        out.append(line)
    return "\n".join(out) + "\n"


def run(command, folder, log):
    print(f"model: {' '.join(str(part) for part in command)}", file=sys.stderr)
    with open(folder / log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DataError(f"{command[0]} exited with {result.returncode}, see {folder / log}")


def simulate_transistors(folder, header, netlist):
    for name, deck in (("model_loop.sp", LOOP_DECK), ("model_step.sp", STEP_DECK)):
        (folder / name).write_text(retarget(deck, header, netlist))
        run(["ngspice", "-b", name], folder, name.replace(".sp", ".log"))


def simulate_model(folder, corner, parameters, mode, extra):
    overrides = {
        "MODE": f'"{mode}"',
        "CORNER": f'"{corner}"',
        "GAIN_DB": parameters["gain_db"],
        "POLE_HZ": parameters["pole_hz"],
        "ZERO_HZ": parameters["zero_hz"],
        "PAIR_HZ": parameters["pair_hz"],
        "PAIR_Q": parameters["pair_q"],
        "SLEW_RISE_V_US": parameters["slew_rise_v_us"],
        "SLEW_FALL_V_US": parameters["slew_fall_v_us"],
        "OFFSET_MV": parameters["offset_mv"],
        **extra,
    }
    image = folder / f"model_{mode}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tidbuf_model_tb", "-o", str(image)]
    command += [f"-Ptidbuf_model_tb.{key}={value if isinstance(value, str) else repr(float(value))}" for key, value in overrides.items()]
    run(command + [str(source) for source in MODEL_SOURCES], folder, f"model_{mode}_build.log")
    run(["vvp", "-n", str(image)], folder, f"model_{mode}.log")


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        header = environment("SIGNOFF_HEADER")
        cells = environment("SIGNOFF_NETLIST")
        simulate_transistors(folder, header, cells)
        kind, detail = netlist.classify("tidbuf_core", netlist.subcircuits(netlist.read_deck(folder / "model_step.sp")))
        print(f"model: tidbuf_core is the {kind} netlist, with {detail}", file=sys.stderr)

        # Measure the transistors
        rows = read_rows(folder / "loop.txt", loopgain.COLUMNS)
        transistor = loopgain.measure(folder / "loop.txt", rows, LOOP_STOP)
        step = settling.measure_step(STEP_STOP)
        _, time, source, output = settling.read_waveforms("settle.txt", STEP_STOP)

        # Fit the model
        parameters = modelfit.fit_loop([row[0] for row in rows], [complex(row[1], row[2]) for row in rows])
        parameters["slew_rise_v_us"], parameters["slew_fall_v_us"] = modelfit.slew(time, output)
        parameters["offset_mv"] = 1e3 * settling.offset(time, source, output)
        print("model: fitted " + ", ".join(f"{key} {value:.5g}" for key, value in parameters.items()), file=sys.stderr)

        # Run the model and measure it from its own waveforms
        ugf = transistor["ugf_mhz"] * 1e6
        simulate_model(folder, corner, parameters, "loop", {"F_LOW": ugf / SWEEP_SPAN, "F_HIGH": ugf * SWEEP_SPAN})
        model_rows = read_rows(folder / "model_loop.txt", 3)
        check_sweep(folder / "model_loop.txt", [row[0] for row in model_rows], ugf * SWEEP_SPAN, "Hz", strict=True)
        model_ugf, model_pm = modelfit.unity([row[0] for row in model_rows], [complex(row[1], row[2]) for row in model_rows])
        simulate_model(folder, corner, parameters, "step", {})
        model_step = settling.measure_step(STEP_STOP, "model_step.txt")
    except (DataError, netlist.NetlistError, OSError, ValueError) as error:
        fail("model", error)

    figures = {
        "core_extracted": int(kind == "extracted"),
        "ugf_error_pct": abs(model_ugf / ugf - 1) * 100,
        "ugf_mhz": model_ugf / 1e6,
        "pm_deg": model_pm,
        "rise_us": model_step["rise_us"],
        "fall_us": model_step["fall_us"],
        "transistor_ugf_mhz": transistor["ugf_mhz"],
        "transistor_pm_deg": transistor["pm_deg"],
        "transistor_rise_us": step["rise_us"],
        "transistor_fall_us": step["fall_us"],
    }
    figures.update({key: value for key, value in parameters.items() if key != "cost"})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
