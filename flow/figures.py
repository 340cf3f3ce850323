#!/usr/bin/env python3
# Sequencer flow figures

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DELAY_KINDS = ("-cell_delay", "-net_delay")
PATH_KINDS = ("-clock", "-data")
EDGES = ("-rise", "-fall")

SECTION = re.compile(r"^slack: (\S+) (\S+)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(\S+)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read the {what} {path}: {error.strerror}") from None
    return text


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}:{line_number}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{path}:{line_number}: '{text}' is not a finite number")
    return value


# Read one derate line of write_sdc
def derate_line(text, path, line_number):
    tokens = text.split()
    if tokens[:1] != ["set_timing_derate"]:
        raise ReportError(f"{path}:{line_number}: unparsed derate '{text}'")
    flags = []
    value = None
    rest = []
    for token in tokens[1:]:
        if value is not None:
            rest.append(token)
        elif token.startswith("-"):
            flags.append(token)
        else:
            value = number(token, path, line_number)
    if value is None or ("-early" in flags) == ("-late" in flags):
        raise ReportError(f"{path}:{line_number}: unparsed derate '{text}'")
    return flags, value, bool(rest)


# Find the derate that every delay gets on both sides
def derate_percent(derates, path):
    if not derates:
        raise ReportError(f"{path}: no set_timing_derate line, so no derate was applied")
    for side in ("-early", "-late"):
        for kind in DELAY_KINDS:
            for path_kind in PATH_KINDS:
                for edge in EDGES:
                    covered = any(
                        side in flags and not objects
                        and not (set(flags) & set(DELAY_KINDS + ("-cell_check",)) - {kind})
                        and not (set(flags) & set(PATH_KINDS) - {path_kind})
                        and not (set(flags) & set(EDGES) - {edge})
                        for flags, _, objects in derates)
                    if not covered:
                        raise ReportError(f"{path}: no {side[1:]} derate on {kind[1:]} {path_kind[1:]} {edge[1:]} delays")
    margins = [(1 - value if "-early" in flags else value - 1) * 100 for flags, value, _ in derates]
    return round(min(margins), 6)


# Read the STA report
def read_sta(path):
    text = read_text(path, "STA report")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    unit = None
    derates = []
    slacks = {}
    section = None
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        match = SECTION.match(line)
        if not line:
            continue
        if line.startswith("unit: "):
            unit = line.removeprefix("unit: ")
            section = None
        elif line.startswith("derate: "):
            derates.append(derate_line(line.removeprefix("derate: "), path, line_number))
            section = None
        elif match:
            corner, check = match.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise ReportError(f"{path}:{line_number}: unknown section '{line}'")
            if (corner, check) in slacks:
                raise ReportError(f"{path}:{line_number}: section '{line}' appears twice")
            section = (corner, check)
            slacks[section] = []
        elif section is None:
            raise ReportError(f"{path}:{line_number}: unparsed line '{line}'")
        elif line.split() == ["Group", "Slack"] or set(line) == {"-"}:
            continue
        elif GROUP_ROW.match(line):
            slacks[section].append(number(GROUP_ROW.match(line).group(2), path, line_number))
        else:
            raise ReportError(f"{path}:{line_number}: unparsed line '{line}'")
    if unit != "time ns":
        raise ReportError(f"{path}: time unit is {unit or 'missing'}, not ns")
    for corner in CORNERS:
        for check in CHECKS:
            if not slacks.get((corner, check)):
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
    return {key: min(values) for key, values in slacks.items()}, derate_percent(derates, path)


# Count violations after detailed routing
def read_route(log_path, drc_path):
    text = read_text(log_path, "route log")
    counts = [int(match.group(1)) for match in map(VIOLATIONS.match, text.splitlines()) if match]
    if ROUTED not in text or not counts:
        raise ReportError(f"{log_path}: detailed routing did not complete")
    drc = read_text(drc_path, "route DRC report")
    listed = sum(1 for line in drc.splitlines() if line.startswith("violation type:"))
    if listed != counts[-1]:
        raise ReportError(f"{drc_path} lists {listed} violations, while {log_path} ends with {counts[-1]}")
    return counts[-1]


def main():
    parser = argparse.ArgumentParser(description="Print the sequencer flow's figures")
    parser.add_argument("--sta", required=True, help="report written by flow/sta.tcl")
    parser.add_argument("--route-log", required=True, help="detailed-route log of the flow")
    parser.add_argument("--drc", required=True, help="detailed-route DRC report of the flow")
    arguments = parser.parse_args()
    try:
        slacks, derate = read_sta(arguments.sta)
        violations = read_route(arguments.route_log, arguments.drc)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"figures: read {arguments.sta} and {arguments.route_log}", file=sys.stderr)
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.4f}")
    print(f"derate_pct = {derate:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
