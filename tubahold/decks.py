"""Bench decks for command benches: the corner's header and the listed cells take the place of the deck's own cell includes."""

import re
from pathlib import Path

CELL_INCLUDE = re.compile(r"^\.include\s+(cells/\S+\.spice)\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def defined_cells(netlist):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE)}


def compose(text, header, netlist, root):
    """A deck's text with header and netlist included under its title line.

    A cell include of the deck is dropped when the netlist already defines that cell (an extraction, or the
    schematic of a listed cell), and otherwise points into root, as every other relative include does.
    """
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError("a deck starts with its title line")
    listed = defined_cells(netlist)
    body = []
    for line in lines[1:]:
        cell = CELL_INCLUDE.match(line.strip())
        include = INCLUDE.match(line.strip())
        if cell and Path(cell.group(1)).stem.lower() in listed:
            continue
        if include and not Path(include.group(1)).is_absolute():
            line = f".include {Path(root) / include.group(1)}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"
