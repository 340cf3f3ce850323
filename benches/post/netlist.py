# Netlist of a cell in the run

import argparse
import os
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


# Read a deck and the files it includes, as logical lines
def read_deck(path, seen=None):
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    lines = []
    for line in path.read_text(encoding="ascii", errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    deck = []
    for line in lines:
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            deck += read_deck(path.parent / match.group(1), seen)
        else:
            deck.append(line)
    return deck


# Split the deck into subcircuit bodies
def subcircuits(deck):
    bodies, name = {}, None
    for line in deck:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            if name in bodies:
                raise NetlistError(f"subcircuit {name} is defined twice")
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    if name is not None:
        raise NetlistError(f"subcircuit {name} is never closed")
    return bodies


# Tell an extraction (kit devices and wiring capacitors) from a schematic of subcells
def classify(cell, bodies):
    if cell not in bodies:
        raise NetlistError(f"the run defines no subcircuit {cell}")
    body = bodies[cell]
    models = [[word for word in words if "=" not in word][-1].lower()
              for words in body if words[0][0] in "xX"]
    subcells = sorted({model for model in models if model in bodies})
    devices = sum(1 for model in models if model not in bodies)
    capacitors = sum(1 for words in body if words[0][0] in "cC")
    if not subcells and capacitors and devices:
        return "extracted", f"{devices} devices and {capacitors} wiring capacitors"
    if subcells and not capacitors:
        return "schematic", f"subcells {', '.join(subcells)}"
    raise NetlistError(f"{cell} has {len(models)} instances of which {len(subcells)} kinds are subcells, "
                       f"and {capacitors} capacitors, so it is neither an extraction nor a schematic")


def main():
    parser = argparse.ArgumentParser(description="Report whether the run simulated a cell's extraction")
    parser.add_argument("cell", help="subcircuit to look for, such as tidbuf_core")
    arguments = parser.parse_args()

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise NetlistError("SIGNOFF_DIR is not set")
        kind, detail = classify(arguments.cell.lower(), subcircuits(read_deck(Path(folder) / "run.sp")))
    except (NetlistError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"netlist: {arguments.cell} is the {kind} netlist, with {detail}", file=sys.stderr)
    print(f"{arguments.cell.removeprefix('tidbuf_')}_extracted = {int(kind == 'extracted')}")


if __name__ == "__main__":
    main()
