#!/usr/bin/env python3
# Model corner table

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# Figure of the model bench, function of the package, number format
PARAMETERS = [
    ("gain_db", "corner_gain_db", "{:.2f}"),
    ("pole_hz", "corner_pole_hz", "{:.4g}"),
    ("zero_hz", "corner_zero_hz", "{:.4g}"),
    ("pair_hz", "corner_pair_hz", "{:.4g}"),
    ("pair_q", "corner_pair_q", "{:.4f}"),
    ("slew_rise_v_us", "corner_slew_rise_v_us", "{:.4g}"),
    ("slew_fall_v_us", "corner_slew_fall_v_us", "{:.4g}"),
    ("offset_mv", "corner_offset_mv", "{:.4f}"),
]

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class TableError(Exception):
    pass


def read_log(path):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    figures = {}
    for line in path.read_text(encoding="ascii", errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: {line.strip()} is not a number") from None
            if not math.isfinite(value) and match.group(1) != "zero_hz":
                raise TableError(f"{path}: {line.strip()} is not finite")
            figures[match.group(1)] = value
    missing = [name for name, _, _ in PARAMETERS if name not in figures]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    return figures


def table(folder, run):
    figures = {corner: read_log(folder / "spec" / "model" / corner / "command.log") for corner in CORNERS}
    lines = [
        "// Buffer model corner parameters",
        f"// Typed out by tools/model_table.py from the model bench of {run}. Rerun it rather than edit.",
        "",
        "package tidbuf_model_corners;",
    ]
    for name, function, form in PARAMETERS:
        lines += ["", f"    function automatic real {function}(input logic [63:0] corner);"]
        for corner in CORNERS:
            value = figures[corner][name]
            text = "1.0e30" if math.isinf(value) else form.format(value)
            if "." not in text and "e" not in text:
                text += ".0"
            lines.append(f'        if (corner == "{corner}") return {text};')
        lines += ["        return 0.0;", "    endfunction"]
    lines += ["", "endpackage"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Type out the model's corner package from a run of the model bench")
    parser.add_argument("folder", type=Path, help="signoff output folder of the run, holding spec/model/CORNER")
    parser.add_argument("--run", required=True, help="the run, as named in the package's header")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        text = table(arguments.folder, arguments.run)
    except TableError as error:
        print(f"model_table: {error}", file=sys.stderr)
        sys.exit(1)
    arguments.out.write_text(text)
    print(f"model_table: wrote {arguments.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
