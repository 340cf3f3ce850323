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
    for _, views in datasheet.AMPLIFIER + datasheet.HIGH + datasheet.SCREEN:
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


# Step plot levels

def step_record(rise_level=0.35, fall_level=0.15):
    import math
    time = [k * 10e-9 for k in range(1801)]
    source = [0.35 if 2e-6 <= t < 10e-6 else 0.15 for t in time]
    output = []
    for t in time:
        if t < 2e-6:
            output.append(0.15)
        elif t < 10e-6:
            output.append(rise_level - 0.2 * math.exp(-(t - 2e-6) / 0.2e-6))
        else:
            output.append(fall_level + 0.2 * math.exp(-(t - 10e-6) / 0.3e-6))
    return time, source, output


def test_edge_levels_of_a_known_step():
    rise, fall, high, low = datasheet.edge_levels(*step_record(0.352, 0.149))
    assert rise == pytest.approx(2e-6, abs=20e-9)
    assert fall == pytest.approx(10e-6, abs=20e-9)
    assert high == pytest.approx(0.352, abs=1e-4)
    assert low == pytest.approx(0.149, abs=1e-4)


@pytest.mark.parametrize("damage", ["flat", "falls first", "extra edge"])
def test_edge_levels_refuse_a_bad_input(damage):
    time, source, output = step_record()
    if damage == "flat":
        source = [0.25] * len(source)
    elif damage == "falls first":
        source = [0.5 - value for value in source]
    else:
        source = [0.35 if 14e-6 <= t < 15e-6 else value for t, value in zip(time, source)]
    with pytest.raises(datasheet.SheetError, match="rise once"):
        datasheet.edge_levels(time, source, output)
