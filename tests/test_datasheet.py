# Datasheet script tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
import source_digest  # noqa: E402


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


# A missed row on the pending list keeps its figure and says pending
def test_pending_row_with_a_figure():
    specs = {"glitch": {"max": 5}, "recover": {"max": 4}}
    runs = {"extracted": {"label": "A", "values": {"glitch": [(6.96, "ss_cold"), (4.0, "ss_hot")],
                                                   "recover": [(0.43, "ss_hot")]}}}
    pending = {"glitch": "missed"}
    assert datasheet.cell(specs, runs, pending, "extracted", ["glitch"]) == "6.96 (ss_cold) [A], pending"
    assert datasheet.cell(specs, runs, pending, "extracted", ["recover"]) == "0.430 (ss_hot) [A]"
    assert datasheet.cell(specs, runs, pending, "extracted", ["missing"]) == "not run"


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


# Run labels

def test_runs_table_names_the_sources():
    specs = datasheet.read_specs()
    runs = {view: {"label": label, "name": source_digest.run_label(name, "3f9a0c12ab45", "2026-12-25"), "values": {}}
            for view, label, name in (("extracted", "A", "signoff run signoff/tidbuf.toml"),
                                      ("schematic", "B", "signoff sim --schematic signoff/tidbuf.toml loop"),
                                      ("core", "C", "signoff run signoff/tidbuf_core.toml"))}
    runs["curves"] = {"label": "D", "name": source_digest.run_label("signoff sim signoff/tidbuf.toml psrr", "3f9a0c12ab45", "2026-12-25")}
    text = datasheet.results(specs, runs, {})
    lines = [line.rstrip() for line in text.splitlines()]
    assert "[A]    signoff run signoff/tidbuf.toml on sources 3f9a0c12ab45, 2026-12-25" in lines
    assert "[D]    signoff sim signoff/tidbuf.toml psrr on sources 3f9a0c12ab45, 2026-12-25" in lines
    assert "on commit" not in text


def test_run_named_by_commit_fails():
    with pytest.raises(source_digest.DigestError, match="already names"):
        source_digest.run_label("signoff run signoff/tidbuf.toml on commit e32a112", "3f9a0c12ab45", "2026-12-25")


def test_curves_need_their_run_name(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--extracted", str(tmp_path),
                           "--extracted-name", "a", "--schematic", str(tmp_path), "--schematic-name", "b",
                           "--core", str(tmp_path), "--core-name", "c", "--psrr", str(tmp_path), "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "--curves-name" in done.stderr, done.stderr
    assert not (tmp_path / "datasheet_tables.rst").exists()


# Supply, impedance and load-step curves

@pytest.fixture(scope="module")
def plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def write_response(folder, function, start=1, stop=1e9, per_decade=40):
    folder.mkdir(parents=True, exist_ok=True)
    count = round(per_decade * math.log10(stop / start))
    rows = []
    for k in range(count + 1):
        frequency = start * 10 ** (k / per_decade)
        value = function(frequency)
        rows.append(f" {frequency:.10e}  {value.real:.10e}  {value.imag:.10e} \n")
    (folder / f"{folder.parent.name}.txt").write_text("".join(rows))


# Supply transfer of 0.01 falling through a pole at 1 kHz, scaled by the corner's number
def supply(scale):
    return lambda frequency: 0.01 * scale / (1 + 1j * frequency / 1e3)


def psrr_run(root, corners):
    for number, corner in enumerate(corners, start=1):
        write_response(root / "spec" / "psrr" / corner, supply(number))
    return root


def test_supply_curve_of_a_known_pole(tmp_path, plt):
    print("datasheet: supply curve at every corner", file=sys.stderr)
    corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
    run = psrr_run(tmp_path / "run", corners)
    out = tmp_path / "datasheet_psrr.png"
    curves = datasheet.plot_response(plt, run, "psrr", corners, out)
    assert list(curves) == corners
    frequency, decibels = curves["tt"]
    assert frequency[0] == pytest.approx(10, rel=1e-6)
    assert frequency[-1] == pytest.approx(100e6, rel=1e-6)
    assert decibels[0] == pytest.approx(-40, abs=0.01)
    assert decibels[np.argmin(abs(frequency - 1e5))] == pytest.approx(-80, abs=0.01)
    assert curves["ss_hot"][1][0] == pytest.approx(-40 + 20 * math.log10(2), abs=0.01)
    assert 0 < out.stat().st_size < 100_000


def test_impedance_curve_in_ohms(tmp_path, plt):
    corners = ["tt", "ss_hot"]
    for corner, ohms in zip(corners, (2.0, 5.0)):
        write_response(tmp_path / "spec" / "zout" / corner, lambda frequency, ohms=ohms: complex(0, -ohms))
    out = tmp_path / "datasheet_zout.png"
    curves = datasheet.plot_response(plt, tmp_path, "zout", corners, out)
    assert curves["tt"][1] == pytest.approx([2.0] * len(curves["tt"][1]))
    assert curves["ss_hot"][1] == pytest.approx([5.0] * len(curves["ss_hot"][1]))
    assert 0 < out.stat().st_size < 100_000


def test_corners_of_the_curves():
    assert datasheet.read_corners() == ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_spice_numbers():
    assert datasheet.spice_number("150p") == pytest.approx(150e-12)
    assert datasheet.spice_number("1.0") == 1
    assert datasheet.spice_number("2Meg") == pytest.approx(2e6)
    assert datasheet.spice_number("3m") == pytest.approx(3e-3)
    assert datasheet.spice_number("big") is None


def test_curve_folder_at_the_curves_settings(tmp_path):
    for name in ("tt_cload_500p_range_1", "tt_cload_150p_range_1.0", "tt_cload_15p", "tt_vref_0.15",
                 "tt_cload_150p_temp_125_vdd_1.08", "tt_cload_big", "ss_hot_cload_1.5e-10"):
        (tmp_path / "spec" / "psrr" / name).mkdir(parents=True)
    with pytest.raises(datasheet.SheetError, match="no run at tt"):
        datasheet.curve_folder(tmp_path, "psrr", "tt")
    assert datasheet.curve_folder(tmp_path, "psrr", "ss_hot").name == "ss_hot_cload_1.5e-10"
    (tmp_path / "spec" / "psrr" / "tt_cload_150p_range_0.0_vref_0.25").mkdir()
    assert datasheet.curve_folder(tmp_path, "psrr", "tt").name == "tt_cload_150p_range_0.0_vref_0.25"
    (tmp_path / "spec" / "psrr" / "tt").mkdir()
    assert datasheet.curve_folder(tmp_path, "psrr", "tt").name == "tt"


def test_curve_of_a_missing_corner_fails(tmp_path, plt):
    run = psrr_run(tmp_path, ["tt", "ss_hot"])
    with pytest.raises(datasheet.SheetError, match="no run at ff_cold"):
        datasheet.plot_response(plt, run, "psrr", ["tt", "ss_hot", "ff_cold"], tmp_path / "out.png")


@pytest.mark.parametrize("damage, words", [
    ("missing", "missing"),
    ("garbled", "not numeric"),
    ("columns", "3 columns"),
    ("short", "short of"),
    ("falling", "do not rise"),
    ("nan", "non-finite"),
])
def test_bad_response_fails(tmp_path, plt, damage, words):
    run = psrr_run(tmp_path, ["tt"])
    path = tmp_path / "spec" / "psrr" / "tt" / "psrr.txt"
    lines = path.read_text().splitlines(keepends=True)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("".join(lines[:5] + [" 1.0e+03  x.1e-02  1.0e-03 \n"] + lines[6:]))
    elif damage == "columns":
        path.write_text("".join(line.rsplit(None, 1)[0] + "\n" for line in lines))
    elif damage == "short":
        path.write_text("".join(lines[:300]))
    elif damage == "falling":
        path.write_text("".join(lines[:50] + lines[49:]))
    else:
        path.write_text("".join(lines[:5] + [" 1.0e+03  nan  1.0e-03 \n"] + lines[6:]))
    with pytest.raises(datasheet.SheetError, match=words):
        datasheet.plot_response(plt, run, "psrr", ["tt"], tmp_path / "out.png")


# VOUT of 250 mV dipping by 4 mV at 10 us and rising by 3 mV at 30 us
def write_loadstep(folder, level=0.25, points=20001):
    folder.mkdir(parents=True)
    rows = []
    for k in range(points):
        time = k * 40e-6 / (points - 1)
        value = level
        if time >= 10e-6:
            value -= 4e-3 * math.exp(-(time - 10e-6) / 0.5e-6)
        if time >= 30e-6:
            value += 3e-3 * math.exp(-(time - 30e-6) / 0.5e-6)
        rows.append(f" {time:.10e}  {value:.10e} \n")
    (folder / "loadstep.txt").write_text("".join(rows))


def test_loadstep_around_its_level(tmp_path, plt):
    write_loadstep(tmp_path / "spec" / "loadstep" / "tt")
    write_loadstep(tmp_path / "spec" / "loadstep" / "ss_hot_cload_150p", level=0.2)
    out = tmp_path / "datasheet_loadstep.png"
    curves = datasheet.plot_loadstep(plt, tmp_path, out)
    assert list(curves) == ["tt", "ss_hot"]
    time, millivolts = curves["tt"]
    assert time[-1] == pytest.approx(40)
    assert millivolts[0] == 0
    assert min(millivolts) == pytest.approx(-4, abs=0.01)
    assert millivolts[np.argmin(abs(time - 30))] == pytest.approx(3, abs=0.01)
    assert max(abs(curves["ss_hot"][1] - millivolts)) < 1e-9
    assert 0 < out.stat().st_size < 100_000


@pytest.mark.parametrize("damage, words", [("missing", "no run at ss_hot"), ("garbled", "not numeric"),
                                           ("columns", "2 columns"), ("backwards", "do not rise")])
def test_bad_loadstep_fails(tmp_path, plt, damage, words):
    write_loadstep(tmp_path / "spec" / "loadstep" / "tt")
    if damage != "missing":
        write_loadstep(tmp_path / "spec" / "loadstep" / "ss_hot")
        path = tmp_path / "spec" / "loadstep" / "ss_hot" / "loadstep.txt"
        lines = path.read_text().splitlines(keepends=True)
        if damage == "garbled":
            lines[7] = "Index   time   v(vout)\n"
        elif damage == "columns":
            lines[7] = lines[7].rstrip() + "  1.0\n"
        else:
            lines = lines[::-1]
        path.write_text("".join(lines))
    with pytest.raises(datasheet.SheetError, match=words):
        datasheet.plot_loadstep(plt, tmp_path, tmp_path / "out.png")


# Load step table, two corners with unequal figures
def write_loadstep_figures(folder, scale):
    folder.mkdir(parents=True, exist_ok=True)
    names = ["load_source_dip_mv", "load_source_recover_us", "load_source_release_mv", "load_source_release_recover_us",
             "load_sink_bump_mv", "load_sink_recover_us", "load_sink_release_mv", "load_sink_release_recover_us",
             "load_regulation_source_mv", "load_regulation_sink_mv"]
    lines = ["core_extracted = 1"] + [f"{name} = {scale * (k + 1):g}" for k, name in enumerate(names)]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_loadstep_table(tmp_path):
    write_loadstep_figures(tmp_path / "spec" / "loadstep" / "tt", 1.0)
    write_loadstep_figures(tmp_path / "spec" / "loadstep" / "ss_hot_cload_150p", 2.0)
    text = datasheet.loadstep_table(tmp_path, "D")
    rows = {line.split("  ")[0]: line.split() for line in text.splitlines() if line.startswith(("100 uA", "Sunk", "Shift"))}
    assert rows["100 uA sourced"][-4:] == ["1.00", "2.000", "2.00", "4.000"]
    assert rows["100 uA sunk"][-4:] == ["5.00", "6.000", "10.00", "12.000"]
    assert rows["Shift of VOUT, 100 uA sunk"][-2:] == ["10.000", "20.000"]
    assert "run [D]" in text


@pytest.mark.parametrize("damage, words", [("missing", "no run at ss_hot|missing"), ("lacking", "lacks load_sink_bump_mv"),
                                           ("garbled", "not a number"), ("negative", "not a finite magnitude")])
def test_bad_loadstep_table_fails(tmp_path, damage, words):
    write_loadstep_figures(tmp_path / "spec" / "loadstep" / "tt", 1.0)
    folder = tmp_path / "spec" / "loadstep" / "ss_hot"
    write_loadstep_figures(folder, 2.0)
    text = (folder / "post.log").read_text()
    if damage == "missing":
        (folder / "post.log").unlink()
    elif damage == "lacking":
        (folder / "post.log").write_text(text.replace("load_sink_bump_mv", "load_sink_bmp_mv"))
    elif damage == "garbled":
        (folder / "post.log").write_text(text.replace("= 10\n", "= 1O\n"))
    else:
        (folder / "post.log").write_text(text.replace("load_sink_bump_mv = 10", "load_sink_bump_mv = -10"))
    with pytest.raises(datasheet.SheetError, match=words):
        datasheet.loadstep_table(tmp_path, "D")
