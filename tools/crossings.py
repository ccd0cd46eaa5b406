#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The corners that the specification's ranges allow beyond the locked four. A configuration
# cannot replace the corners of a file that it includes, so the rows are copied without their
# own corner lists, and rows that draw mismatch samples are left out. The result is a scratch
# file, never a sign-off.
# name, process, vdd, temp, passives
CORNERS = (
    ("x_slow_cold_low", "ss", 1.62, 0, "low"),
    ("x_fast_hot_lowvdd_high", "ff", 1.62, 85, "high"),
    ("x_fast_hot_lowvdd_low", "ff", 1.62, 85, "low"),
    ("x_fast_cold_high", "ff", 1.98, 0, "high"),
    ("x_slow_hot_low", "ss", 1.62, 85, "low"),
)

ROW_KEYS_DROPPED = re.compile(r"^\s*(corners|reason)\s*=")


class CrossingError(Exception):
    pass


def blocks(text):
    """The file cut at each [[table]] or [table] header, header first."""
    parts, current = [], []
    for line in text.splitlines():
        if line.startswith("[") and current:
            parts.append(current)
            current = []
        current.append(line)
    if current:
        parts.append(current)
    return parts


def header(block):
    return block[0].strip() if block and block[0].startswith("[") else ""


def included(project_text):
    """The files that the project includes, as one path or a list of paths."""
    match = re.search(r"^include\s*=\s*(\[[^\]]*\]|\"[^\"]*\")", project_text, re.M)
    paths = re.findall(r'"([^"]+)"', match.group(1)) if match else []
    limits = sum(path.endswith(".limits.toml") for path in paths)
    if limits != 1:
        raise CrossingError(f"the project configuration includes {limits} limits files, not one")
    return paths


def configuration(project_text, limits_text, part_texts=()):
    """Scratch configuration: the crossing corners, then the locked rows, the blocks of the
    included parts and the project's own rows and benches."""
    included(project_text)
    lines = ['kind = "models"', 'kit = "sky130"', "", "[models]",
             'no_liberty = "scratch configuration for the crossing runs, never a sign-off"', ""]
    for name, process, vdd, temp, passives in CORNERS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', ""]
    rows = 0
    for source in (limits_text, *part_texts, project_text):
        for block in blocks(source):
            kind = header(block)
            if kind in ("", "[models]", "[[corner]]", "[[fault]]"):
                continue
            if kind == "[[spec]]":
                if any(re.match(r"^\s*samples\s*=", line) for line in block):
                    continue
                block = [line for line in block if not ROW_KEYS_DROPPED.match(line)]
                rows += 1
            lines += block
            if lines[-1].strip():
                lines.append("")
    if rows == 0:
        raise CrossingError("no rows found")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=str(ROOT / "signoff/cocara.toml"))
    parser.add_argument("--out", default=str(ROOT / "build/crossings.toml"))
    arguments = parser.parse_args(argv)
    project_text = Path(arguments.config).read_text()
    paths = included(project_text)
    limits = next(path for path in paths if path.endswith(".limits.toml"))
    parts = [(ROOT / path).read_text() for path in paths if path != limits]
    text = configuration(project_text, (ROOT / limits).read_text(), parts)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(arguments.out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
