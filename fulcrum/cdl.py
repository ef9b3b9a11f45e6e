"""Reading the port order of a cell's CDL."""

import re
from pathlib import Path


class CdlError(Exception):
    pass


def ports(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CdlError(f"{path}: no such schematic") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not found:
        raise CdlError(f"{path}: no .SUBCKT {cell}")
    names = [word for word in found.group(1).split() if "=" not in word]
    if not names or len(set(names)) != len(names):
        raise CdlError(f"{path}: the ports of {cell} are missing or repeated")
    return names
