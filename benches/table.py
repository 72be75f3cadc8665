#!/usr/bin/env python3
# dac10 typical-corner table

import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row ([A-Za-z0-9_]+), (.*)$")


def read_rows(log_text):
    """Each row that signoff sim reported, with its verdict, in the order printed."""
    rows = []
    for line in log_text.splitlines():
        found = ROW.match(line.strip())
        if found:
            rows.append((found.group(1), found.group(2)))
    return rows


def open_rows(pending_text, design):
    """Rows of the design that stand on the list of open items."""
    names = set()
    for line in pending_text.splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            parts = words[0].split(":")
            if len(parts) == 3 and parts[0] == design and parts[1] == "spec":
                names.add(parts[2])
    return names


def stretch_rows(config):
    """Stretch rows of a configuration and of every file that it includes."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    names = {row["name"] for row in data.get("spec", []) if row.get("stretch")}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        names |= stretch_rows(Path(include))
    return names


def unexpected(rows, status, opened, stretched):
    """Rows that missed without being open or stretch; a failed run that names no row counts as one."""
    missed = [name for name, verdict in rows if not verdict.startswith("met")]
    bad = [name for name in missed if name not in opened and name not in stretched]
    if status != 0 and not missed:
        bad.append("(the run failed and named no row)")
    return bad


def main(log, status, config, pending, design):
    rows = read_rows(Path(log).read_text())
    opened = open_rows(Path(pending).read_text(), design)
    print("table: open rows on signoff/pending: " + (", ".join(sorted(opened)) or "none"))
    bad = unexpected(rows, status, opened, stretch_rows(config))
    if bad:
        print("table: rows that missed and are not open: " + ", ".join(bad))
        return 1
    print(f"table: {len(rows)} rows reported, every miss is open or a stretch row")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: table.py LOG STATUS CONFIG PENDING DESIGN")
    sys.exit(main(sys.argv[1], int(sys.argv[2]), *sys.argv[3:]))
