# Datasheet script tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402


@pytest.mark.parametrize("entries", [
    [(2.2, "ss_hot"), (3.0, "tt")],
    [(3.0, "tt"), (2.2, "ss_hot")],
])
def test_worst_of_a_lower_limit(entries):
    print("datasheet: worst above a minimum", file=sys.stderr)
    assert datasheet.worst({"min": 1.5}, entries) == (2.2, "ss_hot")


@pytest.mark.parametrize("entries", [
    [(0.68, "ss_hot"), (0.45, "tt")],
    [(0.45, "tt"), (0.68, "ss_hot")],
])
def test_worst_of_an_upper_limit(entries):
    assert datasheet.worst({"max": 4}, entries) == (0.68, "ss_hot")


@pytest.mark.parametrize("entries", [
    [(-1.36, "tt"), (1.43, "tt")],
    [(1.43, "tt"), (-1.36, "tt")],
])
def test_worst_of_a_window_keeps_its_sign(entries):
    assert datasheet.worst({"min": -6, "max": 6}, entries) == (1.43, "tt")
    assert datasheet.worst({"min": -6, "max": 6}, [(-entries[0][0], "a"), (-entries[1][0], "b")])[0] == -1.43


def test_limit_text():
    assert datasheet.limit_text({"min": 85, "unit": "dB"}) == "at least 85 dB"
    assert datasheet.limit_text({"max": 0}) == "at most 0"
    assert datasheet.limit_text({"min": 4.0, "max": 4.1, "unit": "us"}) == "4 to 4.1 us"
    assert datasheet.limit_text({"min": -6, "max": 6, "unit": "mV"}) == "within ±6 mV"


def test_values_missing(tmp_path):
    with pytest.raises(datasheet.SheetError, match="missing"):
        datasheet.read_values(tmp_path)


def test_values_garbled(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nugf,tt,two,MHz,schematic\n")
    with pytest.raises(datasheet.SheetError, match="no number"):
        datasheet.read_values(tmp_path)


def test_every_row_is_listed():
    specs = datasheet.read_specs()
    listed = set(datasheet.STRETCH.values())
    for _, views in datasheet.AMPLIFIER + datasheet.SCREEN:
        listed.update(row for rows in views.values() for row in rows)
    listed.update(row for _, row in datasheet.LOGIC + datasheet.LAYOUT)
    assert set(specs) <= listed, sorted(set(specs) - listed)


def test_core_runs_must_say_which_core(tmp_path):
    log = tmp_path / "spec" / "loop" / "tt"
    log.mkdir(parents=True)
    (log / "post.log").write_text("core_extracted = 0\n")
    with pytest.raises(datasheet.SheetError, match="core_extracted = 0"):
        datasheet.check_extracted(tmp_path, 1)
    assert datasheet.check_extracted(tmp_path, 0) == 1
    (log / "post.log").write_text("gain_db = 100\n")
    with pytest.raises(datasheet.SheetError, match="says which core"):
        datasheet.check_extracted(tmp_path, 1)
