#!/usr/bin/env python3
# Crossing run table

import argparse
import csv
import math
import sys

import source_digest

# Columns as (row, heading, worst): the worst of a row is its least or greatest value
COLUMNS = [
    ("gain_levels", "Gain, 0.15 and 0.35 V (dB)", min),
    ("gain", "Gain, 0.25 V (dB)", min),
    ("ugf", "UGF, 150 pF (MHz)", min),
    ("pm", "PM (deg)", min),
    ("gain_margin", "GM (dB)", min),
    ("startup", "Start-up (us)", max),
    ("tgate_ron", "Ron (kOhm)", max),
    ("strobe_edges", "Strobe rise (ns)", max),
    ("strobe_edges_fall", "Strobe fall (ns)", max),
    ("comp_resolve", "Resolve (ns)", max),
    ("comp_decisions", "Decisions", min),
    ("comp_kick", "Kick (mV)", max),
    ("screen", "Screen", min),
    ("settle_rise", "Rise, 150 pF (us)", max),
    ("settle_fall", "Fall, 150 pF (us)", max),
    ("overshoot_rise", "Overshoot rise (%)", max),
    ("overshoot_fall", "Overshoot fall (%)", max),
]

# Rows of the high load range, RANGE high
HIGH_COLUMNS = [
    ("gain_high", "Gain (dB)", min),
    ("ugf_high", "UGF, 500 pF (MHz)", min),
    ("pm_high", "PM (deg)", min),
    ("gain_margin_high", "GM (dB)", min),
    ("settle_rise_high", "Rise, 500 pF (us)", max),
    ("settle_fall_high", "Fall, 500 pF (us)", max),
    ("overshoot_high", "Overshoot (%)", max),
    ("startup_high", "Start-up (us)", max),
]


class TableError(Exception):
    pass


# Read the worst value of each row at each corner
def read_values(path, columns=COLUMNS):
    known = {name: worst for name, _, worst in columns}
    values = {}
    corners = []
    try:
        stream = open(path, newline="", encoding="utf-8")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    with stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            row, where = record["row"], record["where"] or ""
            if row not in known:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path} line {number} has no number: {record['value']!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {number} holds a non-finite value")
            corner = where.split()[0] if where.split() else ""
            if not corner:
                raise TableError(f"{path} line {number} names no corner")
            if corner not in corners:
                corners.append(corner)
            key = (corner, row)
            values[key] = known[row](values[key], value) if key in values else value
    if not values:
        raise TableError(f"{path} holds none of the crossing rows")
    return corners, values


# Format one reStructuredText list table, captioned with the run
def format_table(corners, values, label, columns=COLUMNS):
    columns = [column for column in columns if any((corner, column[0]) in values for corner in corners)]
    lines = [f".. list-table:: {label}", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {heading}" for _, heading, _ in columns]
    for corner in corners:
        lines.append(f"   * - {corner}")
        for row, _, _ in columns:
            value = values.get((corner, row))
            lines.append("     - " + ("" if value is None else f"{value:.4g}"))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Table of the worst figure of each crossing row at each corner")
    parser.add_argument("values", help="spec/values.csv of a signoff sim run")
    parser.add_argument("--run", required=True, help="the command that made the values, such as \"make crossings\"")
    parser.add_argument("--high", action="store_true", help="tabulate the rows of the high load range")
    arguments = parser.parse_args()
    columns = HIGH_COLUMNS if arguments.high else COLUMNS
    try:
        corners, values = read_values(arguments.values, columns)
        label = source_digest.run_label(arguments.run)
    except (TableError, source_digest.DigestError, OSError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"crossings_table: {len(corners)} corners, {len(values)} figures, {label}", file=sys.stderr)
    sys.stdout.write(format_table(corners, values, label, columns))


if __name__ == "__main__":
    main()
