# Crossing table tests

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "crossings_table.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import source_digest  # noqa: E402


def run(path, *options, name="make crossings"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--run", name, *options],
                          capture_output=True, text=True, timeout=60)


# Read the cells of one table row, by its first cell
def cells(text, first):
    lines = text.splitlines()
    start = lines.index(f"   * - {first}")
    row = []
    for line in lines[start + 1:]:
        if line.startswith("   * - "):
            break
        row.append(line.removeprefix("     - "))
    return row


def refused(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    done = run(path)
    assert done.returncode != 0
    assert words in done.stderr, done.stderr


def test_worst_of_each_row_at_each_corner():
    done = run(CASES / "crossings_values.csv")
    assert done.returncode == 0, done.stderr
    assert cells(done.stdout, "Corner") == ["Gain, 0.25 V (dB)", "PM (deg)", "Start-up (us)"]
    assert cells(done.stdout, "tt") == ["110.5", "55.5", "1.25"]
    assert cells(done.stdout, "ff_hot") == ["", "48.5", "3.5"]


def test_caption_names_the_sources():
    print("crossings_table: caption of the table", file=sys.stderr)
    before = source_digest.digest()
    done = run(CASES / "crossings_values.csv")
    assert done.returncode == 0, done.stderr
    caption = done.stdout.splitlines()[0]
    match = re.fullmatch(r"\.\. list-table:: make crossings on sources ([0-9a-f]{12}), (\d{4}-\d\d-\d\d)", caption)
    assert match, caption
    assert match[1] in (before, source_digest.digest())


def test_run_named_by_commit_fails():
    done = run(CASES / "crossings_values.csv", name="make crossings on commit e32a112")
    assert done.returncode != 0
    assert not done.stdout
    assert "already names its sources" in done.stderr, done.stderr


def test_worst_in_both_orders(tmp_path):
    text = (CASES / "crossings_values.csv").read_text().splitlines()
    reordered = tmp_path / "values.csv"
    reordered.write_text("\n".join([text[0]] + text[1:][::-1]) + "\n")
    done = run(reordered)
    assert done.returncode == 0, done.stderr
    assert cells(done.stdout, "tt") == ["110.5", "55.5", "1.25"]
    assert cells(done.stdout, "ff_hot") == ["", "48.5", "3.5"]


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "values.csv")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_garbled_value_fails(tmp_path):
    refused(tmp_path, "row,where,value,unit,netlist\npm,tt cload=150p,fifty,deg,schematic\n", "no number")


def test_missing_columns_fail(tmp_path):
    refused(tmp_path, "name,corner\npm,tt\n", "columns")


def test_no_crossing_rows_fails(tmp_path):
    refused(tmp_path, "row,where,value,unit,netlist\nnoise,tt,12.0,uVrms,schematic\n", "none of the crossing rows")


def test_high_range_rows_apart(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "pm_high,tt cload=500p range=1 vref=0.15,71.5,deg,schematic\n"
                    "pm_high,tt cload=150p range=1 vref=0.15,84.0,deg,schematic\n"
                    "overshoot_high,ss_hot cload=500p range=1,0.8,%,schematic\n"
                    "pm,tt cload=150p vref=0.15,60.0,deg,schematic\n")
    done = run(path, "--high")
    assert done.returncode == 0, done.stderr
    assert cells(done.stdout, "Corner") == ["PM (deg)", "Overshoot (%)"]
    assert cells(done.stdout, "tt") == ["71.5", ""]
    assert cells(done.stdout, "ss_hot") == ["", "0.8"]
    low = run(path)
    assert cells(low.stdout, "tt") == ["60"]
