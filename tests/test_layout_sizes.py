import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^C \{sky130_fd_pr/\w+\.sym\} .*\{name=(\w+) (.*)\}\s*$")
SIZE = re.compile(r"^set size\((\w+)\)\s+\{(.*)\}\s*$")


def _numbers(pairs):
    return {key: float(value) for key, value in pairs if key in ("W", "L", "nf")}


def schematic_sizes():
    sizes = {}
    for line in (ROOT / "cells" / "lna_core.sch").read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            pairs = [field.split("=", 1) for field in match.group(2).split()]
            sizes[match.group(1)] = _numbers(pairs)
    return sizes


def layout_sizes():
    sizes = {}
    for line in (ROOT / "layout" / "lna_core.tcl").read_text().splitlines():
        match = SIZE.match(line)
        if match:
            words = match.group(2).split()
            sizes[match.group(1)] = _numbers(zip(words[::2], words[1::2]))
    return sizes


def test_size_table_matches_schematic():
    assert layout_sizes() == schematic_sizes()
