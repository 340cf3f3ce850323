#!/usr/bin/env python3
# Digest of the run sources

import argparse
import datetime
import hashlib
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ["cells", "spice", "layout", "benches", "rtl", "signoff"]
LENGTH = 12

# Leave out the list of open rows, which changes no circuit, deck or limit
LEFT_OUT = {"signoff/pending"}


class DigestError(Exception):
    pass


# List the files of the folders by their paths from the root
def source_files(root=ROOT):
    root = Path(root)
    files = []
    for folder in FOLDERS:
        if not (root / folder).is_dir():
            raise DigestError(f"{root / folder} is missing")
        for top, folders, names in os.walk(root / folder):
            folders[:] = [name for name in folders if name != "__pycache__"]
            for name in names:
                path = Path(top) / name
                relative = path.relative_to(root).as_posix()
                if name.endswith(".pyc") or relative in LEFT_OUT:
                    continue
                files.append((relative, path))
    return sorted(files)


# Hash each path with its length and content
def digest(root=ROOT):
    hasher = hashlib.sha256()
    for relative, path in source_files(root):
        data = path.read_bytes()
        hasher.update(f"{relative}\0{len(data)}\0".encode())
        hasher.update(data)
    return hasher.hexdigest()[:LENGTH]


# Name a run by its command, the digest of its sources and the day
def run_label(run, sources=None, date=None):
    if "on commit" in run or "on sources" in run:
        raise DigestError(f"the run name {run!r} already names its sources")
    sources = sources or digest()
    date = date or datetime.date.today().isoformat()
    return f"{run} on sources {sources}, {date}"


def main():
    parser = argparse.ArgumentParser(description="Print the digest of the sources that a run reads")
    parser.add_argument("root", nargs="?", type=Path, default=ROOT)
    arguments = parser.parse_args()
    try:
        count = len(source_files(arguments.root))
        value = digest(arguments.root)
    except (DigestError, OSError) as error:
        print(f"source_digest: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"source_digest: {count} files under {', '.join(FOLDERS)}", file=sys.stderr)
    print(value)


if __name__ == "__main__":
    main()
