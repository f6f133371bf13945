"""Reading figures and records that a bench printed into its run log."""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")


class BenchOutputError(RuntimeError):
    """The bench's output is missing, incomplete or not what we expect."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchOutputError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchOutputError(f"{path} does not exist")
    return path.read_text(errors="replace")


def figures(text):
    """Every 'name = number' line, the last value of each name winning."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, *names, source="the bench"):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchOutputError(f"{source} printed no " + ", ".join(missing))
    return [values[name] for name in names]


def core_instances(netlist):
    """Fields of every instance line inside the subcircuit `core`, as lower-case strings."""
    inside = False
    for line in netlist.splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "core"
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x"):
            yield fields


def records(text, tag, width):
    """Lines 'TAG n1 n2 ...' with exactly `width` numbers after the tag."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise BenchOutputError(f"'{line.strip()}' has {len(fields) - 1} fields, not {width}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError as error:
            raise BenchOutputError(f"'{line.strip()}' is not numeric") from error
    return rows


def numbered_records(text, tag, width, expected):
    """Records 'TAG index n2 ...' (see `records`), exactly `expected` of them, their indices 0, 1, 2 and on."""
    rows = records(text, tag, width)
    if len(rows) != expected:
        raise BenchOutputError(f"{len(rows)} {tag} lines for {expected}")
    if [row[0] for row in rows] != list(range(expected)):
        raise BenchOutputError(f"{tag} lines are out of order")
    return rows


def run_post(main, name):
    """Run a bench's post script, turning a bad bench output into a message and exit status 1."""
    try:
        main()
    except BenchOutputError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
