#!/usr/bin/env python3
"""Comparator offset search tests"""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "comp_offset.sp"
STANDIN = ROOT / "tests" / "cases" / "comp_standin.sp"
TOLERANCE_MV = 0.1


class SearchError(Exception):
    pass


def build_deck(bench, standin, offset_mv, mode):
    """Return a deck that runs the bench's search on the stand-in comparator."""
    try:
        lines = Path(bench).read_text().splitlines()
        standin_text = Path(standin).read_text()
    except OSError as error:
        raise SearchError(str(error)) from None
    if not lines or not lines[0].startswith("*") or ".control" not in lines:
        raise SearchError(f"{bench} is not a deck with a title and a .control block")
    return "\n".join([
        "* offset search on a stand-in",
        standin_text,
        ".param vdd=1.2",
        f".param standin_offset={offset_mv}m standin_mode={mode}",
        *lines[1:],
    ]) + "\n"


def parse(log):
    """Return vos_mv from an ngspice log, or raise with the search's own error."""
    errors = re.findall(r"(?m)^\s*Error:?\s*(.*)$", log)
    if errors:
        raise SearchError(errors[0])
    found = re.findall(r"(?m)^vos_mv = (\S+)\s*$", log)
    if len(found) != 1:
        raise SearchError(f"expected one vos_mv line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise SearchError(f"vos_mv is not a number: {found[0]}") from None


def search(offset_mv, mode=0, bench=BENCH):
    deck = build_deck(bench, STANDIN, offset_mv, mode)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "search.sp"
        path.write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                  timeout=300, cwd=folder)
        except FileNotFoundError:
            raise SearchError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise SearchError("ngspice timed out") from None
    return parse(done.stdout + done.stderr)


def expect_value(name, offset_mv):
    found = search(offset_mv)
    ok = abs(found - offset_mv) <= TOLERANCE_MV
    print(f"{name}: set {offset_mv:+.2f} mV, found {found:+.3f} mV, {'pass' if ok else 'FAIL'}")
    return ok


def expect_error(name, words, **kwargs):
    try:
        found = search(**kwargs)
    except SearchError as error:
        ok = words in str(error)
        print(f"{name}: refused with '{error}', {'pass' if ok else 'FAIL'}")
        return ok
    print(f"{name}: gave {found} mV where it must refuse, FAIL")
    return False


def bench_with_test_low(folder):
    """Return a copy of the bench whose TEST source stays low."""
    lines = BENCH.read_text().splitlines()
    found = [i for i, line in enumerate(lines) if line.startswith("vtest_drive ")]
    if len(found) != 1:
        raise SearchError(f"expected one vtest_drive line in {BENCH}, found {len(found)}")
    lines[found[0]] = "vtest_drive test_src 0 0"
    path = Path(folder) / "test_low.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def expect_parse_error(name, log):
    try:
        found = parse(log)
    except SearchError as error:
        print(f"{name}: refused with '{error}', pass")
        return True
    print(f"{name}: read {found} from a bad log, FAIL")
    return False


def main():
    print("running the offset search on behavioural stand-ins")
    with tempfile.TemporaryDirectory() as folder:
        results = [
            # known trip points of either sign, one near the bracket
            expect_value("positive offset", 3.7),
            expect_value("negative offset", -2.3),
            expect_value("offset near the upper bound", 17.9),

            # trip points and outputs that the search cannot bracket
            expect_error("offset above the bracket", "upper bound", offset_mv=25),
            expect_error("offset below the bracket", "lower bound", offset_mv=-25),
            expect_error("output stuck high", "lower bound", offset_mv=0, mode=1),
            expect_error("output stuck low", "upper bound", offset_mv=0, mode=3),
            expect_error("output at half supply", "sits at", offset_mv=0, mode=2),

            # a comparator held at FAIL because the search leaves TEST low
            expect_error("TEST left low", "upper bound", offset_mv=0, bench=bench_with_test_low(folder)),

            # missing or garbled inputs
            expect_error("missing bench", "No such file", offset_mv=0, bench=ROOT / "benches" / "missing.sp"),
            expect_error("bench without a search", "not a deck", offset_mv=0, bench=STANDIN),
            expect_parse_error("garbled figure", "vos_mv = 1.2.3\n"),
            expect_parse_error("no figure", "trial 0: VIN - VTH -20 mV, DECISION low\n"),
            expect_parse_error("two figures", "vos_mv = 1.0\nvos_mv = 2.0\n"),
        ]
    failed = results.count(False)
    print(f"{len(results) - failed} of {len(results)} offset search tests passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
