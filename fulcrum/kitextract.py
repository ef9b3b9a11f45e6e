"""Netlists of sky130_fd_sc_hs cells, extracted by Magic as signoff extract does for the hd cells.

signoff extract refuses these cells because the kit on this machine has no hs schematic, so the hs column of
the comparison comes from this extraction. Its layouts are the GDS of the flow's sky130hs platform.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from .rules import ROOT

SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read flat.gds
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


class ExtractError(Exception):
    pass


def platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise ExtractError("FLOW_HOME is not set; it names the flow that holds the sky130hs platform")
    return Path(home) / "platforms" / "sky130hs"


def library_gds():
    path = platform() / "gds" / "sky130_fd_sc_hs.gds"
    if not path.is_file():
        raise ExtractError(f"no sky130_fd_sc_hs GDS at {path}")
    return path


def magicrc():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not root or not path.is_file():
        raise ExtractError(f"no Magic set-up for sky130A at {path} (PDK_ROOT)")
    return path


def extract(cells, gds, out, work):
    """Writes out/CELL.spice for each cell and returns the paths."""
    layout = db.Layout()
    layout.read(str(gds))
    written = []
    for name in cells:
        if not layout.has_cell(name):
            raise ExtractError(f"{name}: not in {gds}")
        folder = Path(work) / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        # flat copy of the one cell
        flat = db.Layout()
        flat.dbu = layout.dbu
        top = flat.create_cell(name)
        top.copy_tree(layout.cell(name))
        top.flatten(True)
        flat.write(str(folder / "flat.gds"))

        (folder / "extract.tcl").write_text(SCRIPT.format(cell=name))
        with (folder / "extract.log").open("w") as log:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"], cwd=folder,
                           stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=300)
        text = (folder / "extract.log").read_text(errors="replace")
        if "SCRIPT FINISHED" not in text or not (folder / "flat.spice").is_file():
            raise ExtractError(f"{name}: Magic did not finish; see {folder / 'extract.log'}")
        written.append(tidy(name, (folder / "flat.spice").read_text(), Path(out)))
    return written


def tidy(name, netlist, out):
    """The netlist with node names as signoff writes them (no '#') and a first line that says where it came from."""
    body = [line for line in netlist.splitlines() if line and not line.startswith("*")]
    if not any(re.match(rf"\.subckt\s+{re.escape(name)}\s", line) for line in body):
        raise ExtractError(f"{name}: Magic's netlist has no .subckt {name}")
    kinds = {kind for line in body for kind in re.findall(r"\bsky130_fd_pr__(nfet|pfet|res)", line)}
    # the kit's tie cell (conb_1) holds its outputs with poly resistors and has no transistor
    if kinds != {"res"} and not {"nfet", "pfet"} <= kinds:
        raise ExtractError(f"{name}: Magic's netlist lacks an nfet or a pfet, and it is no tie of resistors alone")
    lines = [f"* {name}, extracted by Magic (python3 -m fulcrum.kitextract)"] + [line.replace("#", "") for line in body]
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.kitextract")
    parser.add_argument("cells", nargs="+", help="sky130_fd_sc_hs cells")
    parser.add_argument("--to", type=Path, default=ROOT / "build" / "extracted" / "hs")
    args = parser.parse_args(argv)
    try:
        for path in extract(args.cells, library_gds(), args.to, ROOT / "build" / "kitextract"):
            print(f"kitextract: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except (ExtractError, OSError, subprocess.TimeoutExpired) as error:
        print(f"kitextract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
