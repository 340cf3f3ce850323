#!/usr/bin/env python3
# Datasheet tables and plots

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import source_digest

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ["signoff/tidbuf.limits.toml", "signoff/tidbuf.toml", "signoff/tidbuf_core.limits.toml", "signoff/tidbuf_core.toml"]
CORE_BENCHES = ["loop", "noise", "settle", "startup", "offset", "iq", "screen", "range", "model"]

# Datasheet line, then the rows of each view: model, schematic, extracted
# A view's rows are read from its run: "model" and "extracted" from the run of
# the buffer, "schematic" from the schematic run where the core is a schematic
# and from the run of the buffer for blocks that stay schematics, "core" from
# the run of the drawn core.
AMPLIFIER = [
    ("DC open-loop gain at 0.25 V", {"schematic": ["gain"], "extracted": ["gain"]}),
    ("DC open-loop gain at 0.15 and 0.35 V", {"schematic": ["gain_levels"], "extracted": ["gain_levels"]}),
    ("Unity-gain frequency, 150 pF", {"model": ["model_ugf_min"], "schematic": ["ugf"], "extracted": ["ugf"]}),
    ("Phase margin, 150 and 50 pF", {"model": ["model_pm"], "schematic": ["pm"], "extracted": ["pm"]}),
    ("Gain margin, 150 and 50 pF", {"schematic": ["gain_margin"], "extracted": ["gain_margin"]}),
    ("Gain at ff, 125 C, 1.08 and 1.32 V", {"schematic": ["gain_fast_hot"], "extracted": ["gain_fast_hot"]}),
    ("Unity-gain frequency at ff, 125 C", {"schematic": ["ugf_fast_hot"], "extracted": ["ugf_fast_hot"]}),
    ("Phase margin at ff, 125 C", {"schematic": ["pm_fast_hot"], "extracted": ["pm_fast_hot"]}),
    ("Phase margin of the core alone", {"core": ["core_pm"]}),
    ("Input-referred noise, 10 Hz to 100 kHz", {"schematic": ["noise"], "extracted": ["noise"]}),
    ("1% settling, rising step, 150 pF", {"model": ["model_settle_rise"], "schematic": ["settle_rise"], "extracted": ["settle_rise"]}),
    ("1% settling, falling step, 150 pF", {"model": ["model_settle_fall"], "schematic": ["settle_fall"], "extracted": ["settle_fall"]}),
    ("1% settling, rising step, 50 pF", {"schematic": ["settle_rise_50p"], "extracted": ["settle_rise_50p"]}),
    ("1% settling, falling step, 50 pF", {"schematic": ["settle_fall_50p"], "extracted": ["settle_fall_50p"]}),
    ("Overshoot, rising step, 150 and 50 pF", {"schematic": ["overshoot_rise"], "extracted": ["overshoot_rise"]}),
    ("Overshoot, falling step, 150 and 50 pF", {"schematic": ["overshoot_fall"], "extracted": ["overshoot_fall"]}),
    ("Start-up after the supply", {"schematic": ["startup"], "extracted": ["startup"]}),
    ("Input offset, 3 sigma of 30 samples", {"schematic": ["offset"], "extracted": ["offset"]}),
    ("Supply current, IREF excluded", {"schematic": ["supply"], "extracted": ["supply"]}),
    ("Supply current, project's budget", {"schematic": ["supply_budget"], "extracted": ["supply_budget"]}),
    ("Supply-current peaks in the rising step, 150 and 50 pF", {"schematic": ["slew_peaks"], "extracted": ["slew_peaks"]}),
    ("Phase margin, held 100 uA sourced and sunk", {"schematic": ["pm_load"], "extracted": ["pm_load"]}),
    ("Largest gain from VDD to VOUT, 10 Hz to 100 MHz", {"schematic": ["psrr_peak"], "extracted": ["psrr_peak"]}),
    ("Gain from VDD to VOUT at 100 kHz", {"schematic": ["psrr_100k"], "extracted": ["psrr_100k"]}),
    ("Replica of v1 back within 2% after a kick", {"schematic": ["replica_settle"], "extracted": ["replica_settle"]}),
    ("Replica of v1, swing past its level", {"schematic": ["replica_overshoot"], "extracted": ["replica_overshoot"]}),
    ("Model UGF against the transistors", {"model": ["model_ugf"]}),
]

# High load range, RANGE high
HIGH = [
    ("DC open-loop gain, 0.15 to 0.35 V", {"schematic": ["gain_high"], "extracted": ["gain_high"]}),
    ("Unity-gain frequency, 500 pF", {"schematic": ["ugf_high"], "extracted": ["ugf_high"]}),
    ("Phase margin, 150 and 500 pF", {"schematic": ["pm_high"], "extracted": ["pm_high"]}),
    ("Gain margin, 150 and 500 pF", {"schematic": ["gain_margin_high"], "extracted": ["gain_margin_high"]}),
    ("Input-referred noise, 10 Hz to 100 kHz", {"schematic": ["noise_high"], "extracted": ["noise_high"]}),
    ("1% settling, rising step, 500 pF", {"schematic": ["settle_rise_high"], "extracted": ["settle_rise_high"]}),
    ("1% settling, falling step, 500 pF", {"schematic": ["settle_fall_high"], "extracted": ["settle_fall_high"]}),
    ("Overshoot, worse edge, 500 pF", {"schematic": ["overshoot_high"], "extracted": ["overshoot_high"]}),
    ("Start-up after the supply, 500 pF", {"schematic": ["startup_high"], "extracted": ["startup_high"]}),
    ("Supply current, IREF excluded", {"schematic": ["supply_high"], "extracted": ["supply_high"]}),
    ("Supply current, project's budget", {"schematic": ["supply_budget_high"], "extracted": ["supply_budget_high"]}),
    ("Largest gain from VDD to VOUT, 500 pF", {"schematic": ["psrr_peak_high"], "extracted": ["psrr_peak_high"]}),
    ("Move of VOUT when RANGE changes", {"schematic": ["range_glitch"], "extracted": ["range_glitch"]}),
    ("Back within 1 mV after RANGE changes", {"schematic": ["range_recover"], "extracted": ["range_recover"]}),
]

SCREEN = [
    ("Screen at typical, PASS below and not above", {"schematic": ["screen_tt"], "extracted": ["screen_tt"]}),
    ("Screen at every corner", {"schematic": ["screen"], "extracted": ["screen"]}),
    ("Strobe after TEST rises", {"schematic": ["screen_strobe"], "extracted": ["screen_strobe"]}),
    ("Margin at the strobe, VOUT less VTH", {"schematic": ["screen_margin"], "extracted": ["screen_margin"]}),
    ("Kick on VTH in the whole circuit", {"schematic": ["screen_kick"], "extracted": ["screen_kick"]}),
    ("Comparator offset at 0.25 V, 3 sigma", {"block": ["comp_offset"]}),
    ("Comparator offset at 0.35 V, 3 sigma", {"block": ["comp_offset_high"]}),
    ("Comparator decision for 2 mV", {"block": ["comp_resolve"]}),
    ("Comparator decides both signs", {"block": ["comp_decisions"]}),
    ("Comparator held at FAIL while TEST is low", {"block": ["comp_cleared"]}),
    ("Kick on VTH at the comparator", {"block": ["comp_kick"]}),
    ("Transmission-gate on-resistance at 0.35 V", {"block": ["tgate_ron"]}),
    ("Strobe rise at the comparator", {"block": ["strobe_edges"]}),
    ("Strobe fall at the comparator", {"block": ["strobe_edges_fall"]}),
]

LOGIC = [
    ("Screen testbench around the model, failures", "seq_bench"),
    ("Screen testbench, checks made", "seq_bench_checks"),
    ("Sequencer testbench, failures", "seq_testbench"),
    ("Unknown outputs after reset", "seq_reset"),
    ("Detailed-route violations", "seq_route"),
    ("Setup slack, slow corner", "seq_setup_slow"),
    ("Hold slack, slow corner", "seq_hold_slow"),
    ("Setup slack, fast corner", "seq_setup_fast"),
    ("Hold slack, fast corner", "seq_hold_fast"),
    ("Derate applied", "seq_derate"),
]

LAYOUT = [
    ("Farthest N+ point from a substrate tie (LU.b)", "lu_tie"),
    ("Places under the wide-line space", "wide_space"),
]

STRETCH = {"gain": "gain_stretch", "noise": "noise_stretch", "psrr_peak": "psrr_peak_stretch",
           "psrr_peak_high": "psrr_peak_high_stretch", "supply_budget": "supply_budget_stretch",
           "supply_budget_high": "supply_budget_high_stretch"}

# Curves at 0.25 V, RANGE low and 150 pF
CURVE_SETTINGS = {"cload": 150e-12, "range": 0, "vref": 0.25}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
CURVE_BAND = (10, 100e6)
LOADSTEP_CORNERS = ["tt", "ss_hot"]


class SheetError(Exception):
    pass


def read_specs():
    specs = {}
    for name in CONFIGURATIONS:
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            specs[spec["name"]] = spec
    return specs


def read_corners():
    corners = []
    for name in CONFIGURATIONS:
        for corner in tomllib.loads((ROOT / name).read_text()).get("corner", []):
            if corner["name"] not in corners:
                corners.append(corner["name"])
    if not corners:
        raise SheetError("no configuration names a corner")
    return corners


def read_pending():
    pending = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key:
            pending[key.split(":")[-1]] = reason.strip()
    return pending


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SheetError(f"{path}: {record} holds no number") from None
            values.setdefault(record["row"], []).append((value, record["where"]))
    if not values:
        raise SheetError(f"{path} holds no rows")
    return values


# Check that every simulation of the core ran its extraction
def check_extracted(folder, expected):
    seen = 0
    for bench in CORE_BENCHES:
        for log in (folder / "spec" / bench).glob("*/*.log"):
            for line in log.read_text(errors="replace").splitlines():
                if line.startswith("core_extracted = "):
                    seen += 1
                    if float(line.split("=")[1]) != expected:
                        raise SheetError(f"{log} ran the core with core_extracted = {line.split('=')[1].strip()}")
    if seen == 0:
        raise SheetError(f"no log under {folder / 'spec'} says which core it ran")
    return seen


# Pick the value nearest its limit
def worst(spec, entries):
    low, high = spec.get("min"), spec.get("max")

    def margin(entry):
        value = entry[0]
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(entries, key=margin)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within ±{high:g}{unit}"
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 3)}f}"


def cell(specs, runs, pending, view, rows):
    texts = []
    for row in rows:
        values = runs[view]["values"].get(row)
        if not values:
            texts.append("pending" if row in pending else "not run")
            continue
        value, where = worst(specs[row], values)
        where = where.replace(", 3sigma of 30 samples", "")
        mark = ", pending" if row in pending else ""
        texts.append(f"{number(value)} ({where}) [{runs[view]['label']}]{mark}")
    return "; ".join(texts)


def table(headers, lines):
    widths = [max(len(str(line[i])) for line in [headers] + lines) for i in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(headers, widths)), rule]
    out += ["  ".join(str(item).ljust(w) for item, w in zip(line, widths)) for line in lines]
    out.append(rule)
    return "\n".join(out)


def results(specs, runs, pending):
    listed = set(STRETCH.values())
    amplifier, high, screen, logic, layout = [], [], [], [], []
    for label, views in HIGH:
        listed.update(row for names in views.values() for row in names)
        high.append([label, limit_text(specs[views["extracted"][0]]),
                     cell(specs, runs, pending, "schematic", views["schematic"]),
                     cell(specs, runs, pending, "extracted", views["extracted"])])
    for label, views in AMPLIFIER + SCREEN:
        rows = next(iter(views.values()))
        listed.update(row for names in views.values() for row in names)
        spec = specs[rows[0]]
        limit = limit_text(spec)
        if rows[0] in STRETCH:
            limit += f" (stretch {limit_text(specs[STRETCH[rows[0]]]).split(' ', 2)[-1]})"
        line = [label, limit]
        if (label, views) in AMPLIFIER:
            line.append(cell(specs, runs, pending, "extracted", views["model"]) if "model" in views else "")
            line.append(cell(specs, runs, pending, "schematic", views["schematic"]) if "schematic" in views else "")
            if "core" in views:
                line.append(cell(specs, runs, pending, "core", views["core"]))
            else:
                line.append(cell(specs, runs, pending, "extracted", views["extracted"]) if "extracted" in views else "")
            amplifier.append(line)
        else:
            if "block" in views:
                line += [cell(specs, runs, pending, "extracted", views["block"]), ""]
            else:
                line += [cell(specs, runs, pending, "schematic", views["schematic"]), cell(specs, runs, pending, "extracted", views["extracted"])]
            screen.append(line)
    for label, row in LOGIC:
        listed.add(row)
        logic.append([label, limit_text(specs[row]), cell(specs, runs, pending, "extracted", [row])])
    for label, row in LAYOUT:
        listed.add(row)
        text = cell(specs, runs, pending, "core", [row])
        if row in pending:
            text = "pending, see below"
        layout.append([label, limit_text(specs[row]), text])

    missing = sorted(set(specs) - listed)
    if missing:
        raise SheetError(f"rows missing from the datasheet: {', '.join(missing)}")

    parts = [
        ".. Typed out by tools/datasheet.py from the runs named below. Rerun it rather than edit.",
        "",
        "Runs",
        "----",
        "",
        table(["Label", "Run"], [[f"[{run['label']}]", run["name"]] for run in runs.values() if run.get("label")]),
        "",
        "Amplifier",
        "---------",
        "",
        table(["Figure", "Limit", "Model", "Schematic", "Extracted"], amplifier),
        "",
        "High load range",
        "---------------",
        "",
        "Every figure below ran with RANGE high.",
        "",
        table(["Figure", "Limit", "Schematic", "Extracted"], high),
        "",
        "Screen",
        "------",
        "",
        "The comparator, the transmission gates and the strobe buffer stay schematics, so their rows have a schematic figure only, from the run of the whole buffer.",
        "",
        table(["Figure", "Limit", "Schematic", "Extracted core"], screen),
        "",
        "Sequencer",
        "---------",
        "",
        table(["Figure", "Limit", "RTL and flow"], logic),
        "",
        "Layout rules of the project's own",
        "---------------------------------",
        "",
        table(["Figure", "Limit", "Drawn core"], layout),
        "",
    ]
    return "\n".join(parts)


# Plots

def read_columns(path, count):
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    try:
        rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    except ValueError:
        raise SheetError(f"{path} holds a line that is not numeric") from None
    if len(rows) < 2 or any(len(row) != count for row in rows):
        raise SheetError(f"{path} does not hold {count} columns")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise SheetError(f"{path} holds a non-finite value")
    return list(zip(*rows))


def folder_of(where):
    return where.split(",")[0].replace(" ", "_").replace("=", "_")


def plot_loop(plt, run, worst_where, out):
    import numpy as np
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2))
    curves = (("tt cload=150p vref=0.25", "-"), (worst_where, "--"), ("tt cload=500p range=1 vref=0.25", "-."))
    for where, style in curves:
        frequency, real, imaginary = read_columns(run / "spec" / "loop" / folder_of(where) / "loop.txt", 3)
        values = np.array(real) + 1j * np.array(imaginary)
        label = where.replace("range=1", "RANGE high")
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(values)), style, label=label)
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(values))), style)
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.axhline(-180, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_ylim(-400, 10)
    gain_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


# Settled level of each edge, from the last 2% of its window as the measurement takes it
def edge_levels(time, source, output):
    import numpy as np
    time, source, output = np.array(time), np.array(source), np.array(output)
    middle = (source.min() + source.max()) / 2
    changes = np.flatnonzero(np.diff((source > middle).astype(int)))
    if source.max() - source.min() <= 0 or len(changes) != 2 or source[changes[0] + 1] < middle:
        raise SheetError("the input does not rise once and then fall once")
    rise, fall, end = time[changes[0] + 1], time[changes[1] + 1], time[-1]
    high = output[(time >= fall - 0.02 * (fall - rise)) & (time < fall)].mean()
    low = output[time >= end - 0.02 * (end - fall)].mean()
    return rise, fall, high, low


def plot_step(plt, run, out, span=2.5e-6):
    import numpy as np
    traces = (("settle", "tt", "150 pF"), ("settle", "tt_cload_50p", "50 pF"),
              ("settle", "tt_cload_500p_range_1", "500 pF, RANGE high"), ("model", "tt", "model, 150 pF"))
    figure, axes = plt.subplots(1, 2, sharey=False, figsize=(6.5, 3.2))
    for bench, folder, label in traces:
        name = "model_step.txt" if bench == "model" else "settle.txt"
        time, source, _, output = (np.array(column) for column in read_columns(run / "spec" / bench / folder / name, 4))
        rise, fall, high, low = edge_levels(time, source, output)
        style = ":" if bench == "model" else "-"
        for axis, edge, level in ((axes[0], rise, high), (axes[1], fall, low)):
            shown = (time >= edge - 0.2e-6) & (time <= edge + span)
            axis.plot((time[shown] - edge) * 1e6, 100 * (output[shown] - level) / (high - low), style, label=label)
    for axis, title in zip(axes, ("Rising edge", "Falling edge")):
        axis.axhspan(-1, 1, color="grey", alpha=0.2, linewidth=0)
        axis.set_ylim(-6, 6)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("Time after the input edge (us)")
    axes[0].set_ylabel("VOUT less its settled level (% of step)")
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def spice_number(text):
    lower = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lower.endswith(suffix):
            lower, scale = lower[:-len(suffix)], SUFFIXES[suffix]
            break
    else:
        scale = 1
    try:
        return float(lower) * scale
    except ValueError:
        return None


# Find a bench's run at a corner with the curves' settings
# signoff names a run's folder by its corner and then each parameter that the
# row sets with its value (tt_cload_150p, or tt_range_1.0 from --at). A folder
# that sets nothing else runs at the decks' defaults of 0.25 V, RANGE low and
# 150 pF.
def curve_folder(run, bench, corner, settings=CURVE_SETTINGS):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise SheetError(f"{folder} is missing")
    found = []
    for path in folder.iterdir():
        if not path.is_dir() or not (path.name == corner or path.name.startswith(corner + "_")):
            continue
        words = path.name[len(corner) + 1:].split("_") if path.name != corner else []
        pairs = [(key, spice_number(value)) for key, value in zip(words[::2], words[1::2])]
        if len(words) % 2 == 0 and all(key in settings and value is not None and math.isclose(value, settings[key], abs_tol=1e-18)
                                       for key, value in pairs):
            found.append(path)
    if not found:
        wanted = ", ".join(f"{key}={value:g}" for key, value in settings.items())
        raise SheetError(f"{folder} holds no run at {corner} with {wanted}")
    return min(found, key=lambda path: (len(path.name), path.name))


# Read a complex response over the datasheet's band
def response(path):
    import numpy as np
    frequency, real, imaginary = (np.array(column) for column in read_columns(path, 3))
    if np.any(np.diff(frequency) <= 0):
        raise SheetError(f"{path} frequencies do not rise")
    low, high = CURVE_BAND
    if frequency[0] > low * (1 + 1e-3) or frequency[-1] < high * (1 - 1e-3):
        raise SheetError(f"{path} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, short of {low:g} to {high:g} Hz")
    shown = (frequency >= low * (1 - 1e-3)) & (frequency <= high * (1 + 1e-3))
    magnitude = np.hypot(real[shown], imaginary[shown])
    if np.any(magnitude <= 0):
        raise SheetError(f"{path} holds a zero response")
    return frequency[shown], magnitude


def plot_response(plt, run, bench, corners, out):
    import numpy as np
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    curves = {}
    for corner in corners:
        frequency, magnitude = response(curve_folder(run, bench, corner) / f"{bench}.txt")
        if bench == "psrr":
            curves[corner] = (frequency, 20 * np.log10(magnitude))
            axis.semilogx(*curves[corner], label=corner)
        else:
            curves[corner] = (frequency, magnitude)
            axis.loglog(*curves[corner], label=corner)
    axis.set_xlim(*CURVE_BAND)
    axis.set_title("RANGE low, 150 pF, 0.25 V", fontsize=8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("VOUT over the supply (dB)" if bench == "psrr" else "Output impedance (Ohm)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return curves


def plot_loadstep(plt, run, out):
    import numpy as np
    figure, axis = plt.subplots(figsize=(6.5, 3.2))
    curves = {}
    for corner in LOADSTEP_CORNERS:
        path = curve_folder(run, "loadstep", corner) / "loadstep.txt"
        time, output = (np.array(column) for column in read_columns(path, 2))
        if np.any(np.diff(time) <= 0):
            raise SheetError(f"{path} times do not rise")

        # Refer VOUT to its first sample, the operating point before any load
        curves[corner] = (time * 1e6, (output - output[0]) * 1e3)
        axis.plot(*curves[corner], linewidth=0.8, label=f"{corner}, level {output[0] * 1e3:.1f} mV")
    axis.set_title("100 uA sourced, then sunk, 150 pF, 0.25 V", fontsize=8)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("VOUT less its level (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return curves


# Load step figures of the loadstep bench, edge by edge
LOADSTEP_EDGES = [
    ("100 uA sourced", "load_source_dip_mv", "load_source_recover_us"),
    ("Sourced load released", "load_source_release_mv", "load_source_release_recover_us"),
    ("100 uA sunk", "load_sink_bump_mv", "load_sink_recover_us"),
    ("Sunk load released", "load_sink_release_mv", "load_sink_release_recover_us"),
]
LOADSTEP_HELD = [("Shift of VOUT, 100 uA sourced", "load_regulation_source_mv"),
                 ("Shift of VOUT, 100 uA sunk", "load_regulation_sink_mv")]


def read_figures(path):
    if not path.is_file():
        raise SheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        name, sign, value = line.partition(" = ")
        if not sign:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise SheetError(f"{path}: {line.strip()} is not a number") from None
    return figures


def loadstep_table(run, label):
    figures = {}
    for corner in LOADSTEP_CORNERS:
        path = curve_folder(run, "loadstep", corner) / "post.log"
        figures[corner] = read_figures(path)
        needed = [name for _, *names in LOADSTEP_EDGES for name in names] + [name for _, name in LOADSTEP_HELD]
        missing = [name for name in needed if name not in figures[corner]]
        if missing:
            raise SheetError(f"{path} lacks {', '.join(missing)}")
        if not all(math.isfinite(figures[corner][name]) and figures[corner][name] >= 0 for name in needed):
            raise SheetError(f"{path} holds a figure that is not a finite magnitude")
    headers = ["Edge"] + [f"{what}, {corner}" for corner in LOADSTEP_CORNERS for what in ("move (mV)", "within 1 mV (us)")]
    lines = [[edge] + [f"{figures[corner][name]:.{digits}f}" for corner in LOADSTEP_CORNERS
                       for name, digits in ((move, 2), (recover, 3))]
             for edge, move, recover in LOADSTEP_EDGES]
    lines += [[held] + [item for corner in LOADSTEP_CORNERS for item in (f"{figures[corner][name]:.3f}", "")]
              for held, name in LOADSTEP_HELD]
    return "\n".join([".. Typed out by tools/datasheet.py from the run named below. Rerun it rather than edit.", "",
                      f"From run [{label}], 150 pF, RANGE low, 0.25 V.", "", table(headers, lines), ""])


def plot_screen(plt, run, out):
    columns = read_columns(run / "spec" / "screen" / "tt" / "screen.txt", 8)
    time = [t * 1e6 for t in columns[0]]
    figure, (level_axis, logic_axis) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.0), height_ratios=[2, 1])
    level_axis.plot(time, columns[1], label="VOUT")
    level_axis.plot(time, columns[3], label="VTH")
    level_axis.set_ylabel("Voltage (V)")
    level_axis.legend(fontsize=7)
    logic_axis.plot(time, columns[5], label="strobe at the comparator")
    logic_axis.plot(time, columns[7], label="PASS")
    logic_axis.set_xlabel("Time (us)")
    logic_axis.set_ylabel("Voltage (V)")
    logic_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Type out the datasheet's tables and draw its plots from named runs")
    parser.add_argument("--extracted", type=Path, required=True, help="output folder of `signoff run signoff/tidbuf.toml`")
    parser.add_argument("--extracted-name", required=True, help="the command of that run, which the label stamps with the sources")
    parser.add_argument("--schematic", type=Path, required=True, help="output folder of `signoff sim --schematic` on the core's benches")
    parser.add_argument("--schematic-name", required=True)
    parser.add_argument("--core", type=Path, required=True, help="output folder of `signoff run signoff/tidbuf_core.toml`")
    parser.add_argument("--core-name", required=True)
    parser.add_argument("--psrr", type=Path, help="output folder of a run of the psrr bench at every corner")
    parser.add_argument("--zout", type=Path, help="output folder of a run of the zout bench at every corner")
    parser.add_argument("--loadstep", type=Path, help="output folder of a run of the loadstep bench at tt and ss_hot")
    parser.add_argument("--curves-name", help="the command of the runs of psrr, zout and loadstep")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    curves = {"psrr": arguments.psrr, "zout": arguments.zout, "loadstep": arguments.loadstep}
    if any(curves.values()) != bool(arguments.curves_name):
        parser.error("--curves-name goes with --psrr, --zout or --loadstep, and they with it")

    try:
        # Stamp every run with the sources of this tree
        sources = source_digest.digest()
        print(f"datasheet: labelling the runs with sources {sources}", file=sys.stderr)
        runs = {
            "extracted": {"label": "A", "name": source_digest.run_label(arguments.extracted_name, sources),
                          "values": read_values(arguments.extracted)},
            "schematic": {"label": "B", "name": source_digest.run_label(arguments.schematic_name, sources),
                          "values": read_values(arguments.schematic)},
            "core": {"label": "C", "name": source_digest.run_label(arguments.core_name, sources),
                     "values": read_values(arguments.core)},
        }
        if arguments.curves_name:
            runs["curves"] = {"label": "D", "name": source_digest.run_label(arguments.curves_name, sources)}
        print(f"datasheet: {check_extracted(arguments.extracted, 1)} core runs of [A] were extractions", file=sys.stderr)
        print(f"datasheet: {check_extracted(arguments.schematic, 0)} core runs of [B] were schematics", file=sys.stderr)
        specs = read_specs()
        text = results(specs, runs, read_pending())

        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        pm_worst = worst(specs["pm"], [entry for entry in runs["extracted"]["values"]["pm"] if "150p" in entry[1]])
        plot_loop(plt, arguments.extracted, pm_worst[1], arguments.out / "datasheet_loop.png")
        plot_step(plt, arguments.extracted, arguments.out / "datasheet_step.png")
        plot_screen(plt, arguments.extracted, arguments.out / "datasheet_screen.png")
        plots = 3

        # Draw the curves of [D]
        for bench in ("psrr", "zout"):
            if curves[bench]:
                plot_response(plt, curves[bench], bench, read_corners(), arguments.out / f"datasheet_{bench}.png")
                plots += 1
        if curves["loadstep"]:
            plot_loadstep(plt, curves["loadstep"], arguments.out / "datasheet_loadstep.png")
            plots += 1
            steps = loadstep_table(curves["loadstep"], runs["curves"]["label"])
    except (SheetError, source_digest.DigestError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)

    (arguments.out / "datasheet_tables.rst").write_text(text)
    if curves["loadstep"]:
        (arguments.out / "datasheet_loadstep.rst").write_text(steps)
    print(f"datasheet: wrote {arguments.out / 'datasheet_tables.rst'} and {plots} plots", file=sys.stderr)


if __name__ == "__main__":
    main()
