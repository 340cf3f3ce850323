# Kit rule script tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

# An N+ area 12 um from its tie, kept well away from the metal cases
FIXTURE = [(ACTIV, (-40, -40, -38, -38)), (ACTIV, (-28, -40, -27, -38)), (PSD, (-28.5, -40.5, -26.5, -37.5))]


# Type out a GDS with one top cell from (layer, box in um) pairs
def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done, figures


def passing(tmp_path, shapes, name="case.gds"):
    done, figures = run(write_gds(tmp_path / name, shapes))
    assert done.returncode == 0, done.stderr
    print(done.stderr.strip())
    return figures


def failing(path, words):
    done, figures = run(path)
    assert done.returncode != 0, done.stdout
    assert "lu_tie_um" not in figures and "wide_space_violations" not in figures, done.stdout
    assert words in done.stderr, done.stderr
    print(done.stderr.strip())


# N+ areas and ties

def nplus_with_tie(x, y, tie_x, tie_y):
    return [(ACTIV, (x, y, x + 2, y + 2)),
            (ACTIV, (tie_x, tie_y, tie_x + 1, tie_y + 2)),
            (PSD, (tie_x - 0.5, tie_y - 0.5, tie_x + 1.5, tie_y + 2.5))]


def test_tie_at_12_um(tmp_path):
    figures = passing(tmp_path, nplus_with_tie(0, 0, 12, 0))
    assert figures["nplus_areas"] == 1
    assert figures["substrate_ties"] == 1
    assert figures["lu_tie_um"] == pytest.approx(12, abs=0.01)


def test_tie_at_25_um(tmp_path):
    figures = passing(tmp_path, nplus_with_tie(0, 0, 25, 0))
    assert figures["lu_tie_um"] == pytest.approx(25, abs=0.01)


def test_tie_distance_is_euclidean(tmp_path):
    figures = passing(tmp_path, nplus_with_tie(0, 0, 12, 12))
    assert figures["lu_tie_um"] == pytest.approx(12 * 2 ** 0.5, abs=0.01)


def test_every_part_of_a_long_area_counts(tmp_path):
    shapes = [(ACTIV, (0, 0, 30, 1)), (ACTIV, (-1, 0, 0, 1)), (PSD, (-1.5, -0.5, 0, 1.5))]
    figures = passing(tmp_path, shapes)
    assert figures["lu_tie_um"] == pytest.approx(30, abs=0.01)


def test_slanted_nplus_area(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    top.shapes(layout.layer(*ACTIV)).insert(db.DPolygon([db.DPoint(0, 0), db.DPoint(10, 0), db.DPoint(0, 10)]))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(20, 0, 21, 1))
    top.shapes(layout.layer(*PSD)).insert(db.DBox(19.5, -0.5, 21.5, 1.5))
    path = tmp_path / "slanted.gds"
    layout.write(str(path))
    done, figures = run(path)
    assert done.returncode == 0, done.stderr
    assert figures["lu_tie_um"] == pytest.approx((20 ** 2 + 9 ** 2) ** 0.5, abs=0.01)


def test_nplus_inside_a_tie_ring(tmp_path):
    sides = [(0, 0, 40, 1), (0, 39, 40, 40), (0, 1, 1, 39), (39, 1, 40, 39)]
    shapes = [(ACTIV, box) for box in sides] + [(PSD, box) for box in sides] + [(ACTIV, (19, 19, 21, 21))]
    figures = passing(tmp_path, shapes)
    assert figures["substrate_ties"] == 1
    assert figures["lu_tie_um"] == pytest.approx(19, abs=0.01)


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_area_wins_in_both_orders(tmp_path, far_first):
    near = nplus_with_tie(0, 0, 12, 0)
    far = nplus_with_tie(0, 100, 25, 100)
    figures = passing(tmp_path, far + near if far_first else near + far)
    assert figures["nplus_areas"] == 2
    assert figures["substrate_ties"] == 2
    assert figures["lu_tie_um"] == pytest.approx(25, abs=0.01)


def test_nplus_in_nwell_is_ignored(tmp_path):
    shapes = nplus_with_tie(0, 0, 12, 0) + [(ACTIV, (0, 100, 2, 102)), (NWELL, (-1, 99, 3, 103))]
    figures = passing(tmp_path, shapes)
    assert figures["nplus_areas"] == 1
    assert figures["lu_tie_um"] == pytest.approx(12, abs=0.01)


def test_tie_in_nwell_is_no_tie(tmp_path):
    shapes = nplus_with_tie(0, 0, 12, 0) + [(ACTIV, (3, 0, 4, 2)), (PSD, (2.5, -0.5, 4.5, 2.5)),
                                           (NWELL, (2.6, -1, 4.4, 3))]
    figures = passing(tmp_path, shapes)
    assert figures["substrate_ties"] == 1
    assert figures["lu_tie_um"] == pytest.approx(12, abs=0.01)


def test_no_nplus_fails(tmp_path):
    shapes = [(ACTIV, (12, 0, 13, 2)), (PSD, (11.5, -0.5, 13.5, 2.5))]
    failing(write_gds(tmp_path / "case.gds", shapes), "no N+ area")


def test_no_tie_fails(tmp_path):
    shapes = [(ACTIV, (0, 0, 2, 2)), (ACTIV, (12, 0, 13, 2)), (PSD, (11.5, -0.5, 13.5, 2.5)), (NWELL, (11, -1, 14, 3))]
    failing(write_gds(tmp_path / "case.gds", shapes), "no substrate tie")


# Broken inputs

def test_missing_gds_fails(tmp_path):
    failing(tmp_path / "none.gds", "no GDS")


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    failing(path, "empty")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    failing(path, "GDS header")


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", FIXTURE + [(METAL["Metal2"], (k, 0, k + 0.5, 5)) for k in range(40)])
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:whole.stat().st_size // 2])
    failing(path, "cannot read")


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    failing(path, "2 top cells")


# Wide lines beside narrow ones

# Place a narrow line on one side of a wide one
def side_by_side(layer, wide, narrow, gap, length, side, wide_first=True, narrow_length=None):
    narrow_length = length if narrow_length is None else narrow_length
    placed = {
        "right": ((0, 0, wide, length), (wide + gap, 0, wide + gap + narrow, narrow_length)),
        "left": ((0, 0, wide, length), (-gap - narrow, 0, -gap, narrow_length)),
        "above": ((0, 0, length, wide), (0, wide + gap, narrow_length, wide + gap + narrow)),
        "below": ((0, 0, length, wide), (0, -gap - narrow, narrow_length, -gap)),
    }
    pair = [(layer, box) for box in placed[side]]
    return FIXTURE + (pair if wide_first else pair[::-1])


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
@pytest.mark.parametrize("wide_first", [True, False])
def test_metal2_legal_space(tmp_path, side, wide_first):
    figures = passing(tmp_path, side_by_side(METAL["Metal2"], 2, 0.2, 0.25, 10, side, wide_first))
    assert figures["metaln_wide_lines"] == 1
    assert figures["metaln_space_min_um"] == pytest.approx(0.25, abs=1e-4)
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
@pytest.mark.parametrize("wide_first", [True, False])
def test_metal2_illegal_space(tmp_path, side, wide_first):
    figures = passing(tmp_path, side_by_side(METAL["Metal2"], 2, 0.2, 0.22, 10, side, wide_first))
    assert figures["metaln_space_min_um"] == pytest.approx(0.22, abs=1e-4)
    assert figures["metaln_space_violations"] == 1
    assert figures["wide_space_violations"] == 1


@pytest.mark.parametrize("name", ["Metal3", "Metal4", "Metal5"])
def test_upper_metals_are_read(tmp_path, name):
    figures = passing(tmp_path, side_by_side(METAL[name], 2, 0.2, 0.22, 10, "right"))
    assert figures["wide_space_violations"] == 1


@pytest.mark.parametrize("length, count", [(0.9, 0), (1.1, 1)])
def test_short_run_is_not_counted(tmp_path, length, count):
    figures = passing(tmp_path, side_by_side(METAL["Metal2"], 2, 0.2, 0.22, 10, "right", narrow_length=length))
    assert figures["wide_space_violations"] == count


@pytest.mark.parametrize("width, count", [(0.38, 0), (0.4, 1)])
def test_metal2_width_threshold(tmp_path, width, count):
    figures = passing(tmp_path, side_by_side(METAL["Metal2"], width, 0.2, 0.22, 10, "right"))
    assert figures["metaln_wide_lines"] == count
    assert figures["wide_space_violations"] == count


def test_two_wide_lines_count_once(tmp_path):
    figures = passing(tmp_path, side_by_side(METAL["Metal2"], 2, 2, 0.22, 10, "right"))
    assert figures["metaln_wide_lines"] == 2
    assert figures["wide_space_violations"] == 1


def test_notch_beside_wide_line(tmp_path):
    metal = METAL["Metal2"]
    shapes = FIXTURE + [(metal, (0, 0, 2, 10)), (metal, (2.22, 0, 2.42, 10)), (metal, (0, -1, 2.42, 0))]
    figures = passing(tmp_path, shapes)
    assert figures["wide_space_violations"] == 1


# Wide classes of the other layers

@pytest.mark.parametrize("gap, count", [(0.5, 1), (0.65, 0)])
def test_ten_um_class(tmp_path, gap, count):
    figures = passing(tmp_path, side_by_side(METAL["Metal3"], 12, 0.2, gap, 20, "right"))
    assert figures["wide10_wide_lines"] == 1
    assert figures["wide10_space_min_um"] == pytest.approx(gap, abs=1e-4)
    assert figures["wide10_space_violations"] == count
    assert figures["metaln_space_violations"] == 0
    assert figures["wide_space_violations"] == count


@pytest.mark.parametrize("wide, length", [(9, 20), (12, 9)])
def test_ten_um_class_needs_width_and_run(tmp_path, wide, length):
    figures = passing(tmp_path, side_by_side(METAL["Metal3"], wide, 0.2, 0.5, 20, "right", narrow_length=length))
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("name, count", [("Metal1", 0), ("Metal2", 1)])
def test_metal1_space_is_0_22(tmp_path, name, count):
    figures = passing(tmp_path, side_by_side(METAL[name], 1, 0.2, 0.23, 5, "right"))
    assert figures["wide_space_violations"] == count


@pytest.mark.parametrize("gap, count", [(0.2, 1), (0.22, 0)])
def test_metal1_cases(tmp_path, gap, count):
    figures = passing(tmp_path, side_by_side(METAL["Metal1"], 0.35, 0.2, gap, 5, "left"))
    assert figures["metal1_wide_lines"] == 1
    assert figures["metal1_space_min_um"] == pytest.approx(gap, abs=1e-4)
    assert figures["metal1_space_violations"] == count


@pytest.mark.parametrize("gap, length, count", [(4, 60, 1), (5.5, 60, 0), (4, 40, 0)])
def test_topmetal2_cases(tmp_path, gap, length, count):
    figures = passing(tmp_path, side_by_side(METAL["TopMetal2"], 6, 2, gap, 60, "above", narrow_length=length))
    assert figures["topmetal2_wide_lines"] == 1
    assert figures["topmetal2_space_violations"] == count
    assert figures["wide_space_violations"] == count


def test_no_metal_reads_zero_lines(tmp_path):
    figures = passing(tmp_path, FIXTURE)
    assert figures["wide_lines"] == 0
    assert figures["wide_space_violations"] == 0
