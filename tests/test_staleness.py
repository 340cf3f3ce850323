# Document stamp tests

import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import source_digest  # noqa: E402

DOCUMENTS = ["README.md", "doc/datasheet.rst", "doc/datasheet_tables.rst", "doc/crossings.rst", "doc/design_review.rst"]
STAMPED = {"README.md", "doc/datasheet_tables.rst", "doc/crossings.rst"}

# A stamp is "sources" and twelve hex digits. Anything else after "on sources",
# or a word of six or more letters and digits after "sources", is taken for a
# garbled stamp, while prose such as "sources 100 uA" is not.
WORD = re.compile(r"(\bon\s+)?\bsources\b(?:\s+(\S+))?", re.IGNORECASE)
DIGEST = re.compile(r"[0-9a-f]{12}(?![0-9A-Za-z])")
LIKE_DIGEST = re.compile(r"(?=[0-9A-Za-z-]*\d)[0-9A-Za-z-]{6,}")
COMMIT = re.compile(r"\bon\s+commit\s+[0-9a-f]{7,40}(?![0-9A-Za-z])", re.IGNORECASE)


# Collect what is wrong with one document's stamps
def stamp_problems(name, text, current, stamped):
    problems, stamps = [], []
    for match in WORD.finditer(text):
        word = match[2] or ""
        if DIGEST.match(word):
            stamps.append(word[:12])
        elif match[1] or LIKE_DIGEST.match(word):
            problems.append(f"{name}: garbled stamp {' '.join(match[0].split())!r}")
    for match in COMMIT.finditer(text):
        problems.append(f"{name}: names a run by its commit, {' '.join(match[0].split())!r}")
    if stamped and not stamps:
        problems.append(f"{name}: names no sources stamp")
    problems += [f"{name}: names sources {stamp}, not the current {current}" for stamp in sorted(set(stamps)) if stamp != current]
    return problems


def document_problems(root, names, current):
    problems = []
    for name in names:
        path = root / name
        if not path.is_file():
            problems.append(f"{name}: is missing")
            continue
        problems += stamp_problems(name, path.read_text(encoding="utf-8"), current, name in STAMPED)
    return problems


@pytest.fixture(scope="module")
def current():
    return source_digest.digest()


# Documents of the checkout
# This fails until the documents are stamped from runs of the current sources.
def test_documents_name_the_current_sources(current):
    print(f"staleness: checking {len(DOCUMENTS)} documents against sources {current}", file=sys.stderr)
    problems = document_problems(ROOT, DOCUMENTS, current)
    assert not problems, "\n".join(problems)


# Planted tables

def fresh_table(tmp_path, current):
    text = (CASES / "stale_datasheet_tables.rst").read_text()
    path = tmp_path / "doc" / "datasheet_tables.rst"
    path.parent.mkdir()
    path.write_text(re.sub(r"sources [0-9a-f]{12}", f"sources {current}", text))
    return path


def test_stale_table_fails(current):
    print("staleness: planted stale table", file=sys.stderr)
    text = (CASES / "stale_datasheet_tables.rst").read_text()
    problems = stamp_problems("stale", text, current, True)
    assert problems == [f"stale: names sources dcfe5b071185, not the current {current}"]


def test_fresh_table_passes(tmp_path, current):
    fresh_table(tmp_path, current)
    assert document_problems(tmp_path, ["doc/datasheet_tables.rst"], current) == []


def test_table_without_stamp_fails(tmp_path, current):
    path = fresh_table(tmp_path, current)
    path.write_text(re.sub(r" on sources [0-9a-f]{12},", "", path.read_text()))
    assert document_problems(tmp_path, ["doc/datasheet_tables.rst"], current) == ["doc/datasheet_tables.rst: names no sources stamp"]


def test_unstamped_document_may_be_unstamped(current):
    assert stamp_problems("review", "Faults are held by planted patches.\n", current, False) == []
    assert stamp_problems("readme", "Faults are held by planted patches.\n", current, True) == ["readme: names no sources stamp"]


def test_missing_document_fails(tmp_path, current):
    assert document_problems(tmp_path, ["README.md"], current) == ["README.md: is missing"]


@pytest.mark.parametrize("stamp", [
    "on sources 3f9a0c12ab4,",
    "on sources 3f9a0c12ab45f,",
    "on sources 3F9A0C12AB45,",
    "on sources 3f9a0c12ab4g,",
    "on sources,",
    "on\n   sources of the run",
    "sources 3f9a-0c12ab45",
])
def test_garbled_stamp_fails(current, stamp):
    text = f"[A] signoff run signoff/tidbuf.toml on sources {current}, 2026-12-25\n[B] signoff run {stamp} 2026-12-25\n"
    problems = stamp_problems("table", text, current, True)
    assert len(problems) == 1 and "garbled stamp" in problems[0], problems


@pytest.mark.parametrize("old", ["on commit e32a112", "On commit\n   e32a112d5f0"])
def test_run_named_by_commit_fails(tmp_path, current, old):
    path = fresh_table(tmp_path, current)
    path.write_text(path.read_text() + f"\nThe figures come from `signoff run` {old}.\n")
    problems = document_problems(tmp_path, ["doc/datasheet_tables.rst"], current)
    assert len(problems) == 1 and "by its commit" in problems[0], problems


def test_prose_about_sources_passes(current):
    text = f"The tester sources 100 uA, and CLK and TEST are analog sources.\nRun on sources {current}, 2026-12-25.\n"
    assert stamp_problems("readme", text, current, True) == []


# Source digest

def copy_sources(target, source=ROOT, copy_function=shutil.copy2):
    for folder in source_digest.FOLDERS:
        shutil.copytree(source / folder, target / folder, copy_function=copy_function,
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    return target


def test_digest_ignores_place_times_and_modes(tmp_path):
    print("staleness: digest of two copies of the sources", file=sys.stderr)
    first = copy_sources(tmp_path / "first")
    second = copy_sources(tmp_path / "second", first, shutil.copyfile)
    some_file = sorted((second / "cells").iterdir())[0]
    some_file.chmod(some_file.stat().st_mode | stat.S_IXUSR)
    os.utime(some_file, (0, 0))
    assert source_digest.digest(first) == source_digest.digest(second)
    assert re.fullmatch(r"[0-9a-f]{12}", source_digest.digest(first))


def test_digest_follows_one_byte_under_cells(tmp_path):
    copy = copy_sources(tmp_path)
    before = source_digest.digest(copy)
    cell = sorted((copy / "cells").glob("*.sch"))[0]
    data = bytearray(cell.read_bytes())
    data[len(data) // 2] ^= 0x01
    cell.write_bytes(bytes(data))
    assert source_digest.digest(copy) != before
    data[len(data) // 2] ^= 0x01
    cell.write_bytes(bytes(data))
    assert source_digest.digest(copy) == before


def test_digest_follows_a_renamed_file(tmp_path):
    copy = copy_sources(tmp_path)
    before = source_digest.digest(copy)
    deck = copy / "benches" / "loop.sp"
    deck.rename(copy / "benches" / "loop_renamed.sp")
    assert source_digest.digest(copy) != before


def test_digest_leaves_out_caches_and_pending(tmp_path):
    copy = copy_sources(tmp_path)
    before = source_digest.digest(copy)
    (copy / "benches" / "post" / "__pycache__").mkdir(exist_ok=True)
    (copy / "benches" / "post" / "__pycache__" / "wrdata.cpython-311.pyc").write_bytes(b"\x00\x01")
    (copy / "layout" / "kit_rules.pyc").write_bytes(b"\x00\x01")
    (copy / "signoff" / "pending").write_text("tidbuf:spec:gain  a row held open\n")
    assert source_digest.digest(copy) == before
    (copy / "signoff" / "notes").write_text("a new file\n")
    assert source_digest.digest(copy) != before


def test_digest_of_a_missing_folder_fails(tmp_path):
    copy = copy_sources(tmp_path)
    shutil.rmtree(copy / "rtl")
    with pytest.raises(source_digest.DigestError, match="rtl is missing"):
        source_digest.digest(copy)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "source_digest.py"), str(copy)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not done.stdout
    assert "rtl is missing" in done.stderr


def test_digest_script_prints_the_digest(tmp_path):
    copy = copy_sources(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "source_digest.py"), str(copy)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout == source_digest.digest(copy) + "\n"
