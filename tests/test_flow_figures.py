# Flow figure reader tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
READER = ROOT / "flow" / "figures.py"
CASES = Path(__file__).resolve().parent / "cases"

STA = CASES / "flow_sta.rpt"
NEGATIVE = CASES / "flow_sta_negative.rpt"
ROUTE = CASES / "flow_route.log"
ROUTE_TWO = CASES / "flow_route_two.log"
DRC_TWO = CASES / "flow_route_two_drc.rpt"


# Run the reader and split its figures from its messages
def run(sta, route, drc):
    done = subprocess.run([sys.executable, str(READER), "--sta", str(sta), "--route-log", str(route),
                           "--drc", str(drc)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done, figures


def passing(sta, route, drc):
    done, figures = run(sta, route, drc)
    assert done.returncode == 0, done.stderr
    return figures


def failing(sta, route, drc, words):
    done, figures = run(sta, route, drc)
    assert done.returncode != 0, done.stdout
    assert not figures, done.stdout
    assert words in done.stderr, done.stderr


@pytest.fixture
def clean_drc(tmp_path):
    path = tmp_path / "drc.rpt"
    path.write_text("")
    return path


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


# Known figures

def test_known_slacks(clean_drc):
    figures = passing(STA, ROUTE, clean_drc)
    assert figures == {
        "route_violations": 0,
        "setup_slack_slow_ns": 18.7311,
        "hold_slack_slow_ns": 0.8689,
        "setup_slack_fast_ns": 19.2149,
        "hold_slack_fast_ns": 0.0949,
        "derate_pct": 5,
    }


def test_negative_slack_stays_negative(clean_drc):
    figures = passing(NEGATIVE, ROUTE, clean_drc)
    assert figures["setup_slack_slow_ns"] == -2.503
    assert figures["hold_slack_fast_ns"] == -0.0421
    assert figures["hold_slack_slow_ns"] == 0.312


# Worst path in both orders

@pytest.mark.parametrize("source", [STA, NEGATIVE])
def test_worst_group_in_either_order(tmp_path, clean_drc, source):
    lines = source.read_text().splitlines(keepends=True)
    swapped = list(lines)
    for index, line in enumerate(lines):
        if line.startswith("-----"):
            swapped[index + 1], swapped[index + 2] = lines[index + 2], lines[index + 1]
    path = tmp_path / "swapped.rpt"
    path.write_text("".join(swapped))
    assert passing(path, ROUTE, clean_drc) == passing(source, ROUTE, clean_drc)


def test_smaller_derate_in_either_order(tmp_path, clean_drc):
    assert passing(NEGATIVE, ROUTE, clean_drc)["derate_pct"] == pytest.approx(2)
    path = edited(tmp_path, STA, "-late 1.0500", "-late 1.0300")
    assert passing(path, ROUTE, clean_drc)["derate_pct"] == pytest.approx(3)
    path = edited(tmp_path, STA, "-early 0.9500", "-early 0.9800")
    assert passing(path, ROUTE, clean_drc)["derate_pct"] == pytest.approx(2)


# Route violations

def test_last_route_count_is_read(clean_drc):
    assert passing(STA, ROUTE, clean_drc)["route_violations"] == 0
    assert passing(STA, ROUTE_TWO, DRC_TWO)["route_violations"] == 2


def test_route_report_must_agree(clean_drc):
    failing(STA, ROUTE_TWO, clean_drc, "lists 0 violations")
    failing(STA, ROUTE, DRC_TWO, "lists 2 violations")


def test_unfinished_route_fails(tmp_path, clean_drc):
    path = edited(tmp_path, ROUTE, "[INFO DRT-0198] Complete detail routing.\n", "")
    failing(STA, path, clean_drc, "did not complete")


# Missing and garbled reports

def test_missing_files_fail(tmp_path, clean_drc):
    failing(tmp_path / "none.rpt", ROUTE, clean_drc, "cannot read the STA report")
    failing(STA, tmp_path / "none.log", clean_drc, "cannot read the route log")
    failing(STA, ROUTE, tmp_path / "none.rpt", "cannot read the route DRC report")


def test_empty_files_fail(tmp_path, clean_drc):
    empty = tmp_path / "empty"
    empty.write_text("")
    failing(empty, ROUTE, clean_drc, "is empty")
    failing(STA, empty, clean_drc, "did not complete")


@pytest.mark.parametrize("old, new, words", [
    ("0.0949", "0.09x49", "is not a number"),
    ("0.0949", "nan", "not a finite number"),
    ("clk                                     0.0949\n", "No paths found.\n", "unparsed line"),
    ("slack: fast hold\n", "slack: fast hld\n", "unknown section"),
    ("unit: time ns\n", "Startpoint: decision\n", "unparsed line"),
])
def test_garbled_report_fails(tmp_path, clean_drc, old, new, words):
    failing(edited(tmp_path, STA, old, new), ROUTE, clean_drc, words)


def test_missing_corner_fails(tmp_path, clean_drc):
    text = STA.read_text()
    path = tmp_path / "cut.rpt"
    path.write_text(text[:text.index("slack: fast hold")])
    failing(path, ROUTE, clean_drc, "no hold slack at the fast corner")


def test_other_time_unit_fails(tmp_path, clean_drc):
    failing(edited(tmp_path, STA, "unit: time ns", "unit: time ps"), ROUTE, clean_drc, "not ns")


def test_missing_derate_fails(tmp_path, clean_drc):
    path = edited(tmp_path, STA, "derate: set_timing_derate -late 1.0500\n", "")
    failing(path, ROUTE, clean_drc, "no late derate")
    path = edited(tmp_path, STA, "derate: set_timing_derate -early 0.9500\nderate: set_timing_derate -late 1.0500\n", "")
    failing(path, ROUTE, clean_drc, "no set_timing_derate line")


def test_partial_derate_fails(tmp_path, clean_drc):
    path = edited(tmp_path, NEGATIVE, "derate: set_timing_derate -net_delay -late 1.0500\n", "")
    failing(path, ROUTE, clean_drc, "no late derate on net_delay")
    path = edited(tmp_path, STA, "-late 1.0500", "-late -clock 1.0500")
    failing(path, ROUTE, clean_drc, "no late derate on cell_delay data")
    path = edited(tmp_path, STA, "-early 0.9500", "-early 0.9500 [get_cells {pass}]")
    failing(path, ROUTE, clean_drc, "no early derate")
