"""The fmx12t platform of OpenROAD-flow-scripts, written to build/platform/fmx12t/.

The technology LEF, RC setup, RCX rules, routing settings and KLayout technology are copied from the flow's stock
sky130hd platform, which is only read. The site, cell LEF, Liberty at tt and ss, GDS, tracks, power grid and tap
distance are our own, from the build's views and the rule table.
"""

import argparse
import math
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

from .. import liberty
from ..rules import ROOT, RuleError, Rules
from ..template import Template, TemplateError
from . import netlist as netlists

NAME = "fmx12t"
OUT = ROOT / "build" / "platform" / NAME
CONFIG = ROOT / "signoff" / "fmx12t.toml"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
GENERATOR = "python3 -m fulcrum.block.platform"
# files of the stock platform that are copied unchanged
STOCK = {"lef/sky130_fd_sc_hd.tlef": "lef/sky130_fd_sc_hd.tlef", "setRC.tcl": "setRC.tcl",
         "rcx_patterns.rules": "rcx_patterns.rules", "fastroute.tcl": "fastroute.tcl"}
# the upper routing layers keep the stock platform's tracks: (offset, pitch) in um
UPPER = {"met2": (0.23, 0.46), "met3": (0.34, 0.68), "met4": (0.46, 0.92), "met5": (1.70, 3.40)}


class PlatformError(Exception):
    pass


def stock(home=None):
    home = home or os.environ.get("FLOW_HOME")
    if not home:
        raise PlatformError("FLOW_HOME is not set")
    folder = Path(home) / "platforms" / "sky130hd"
    if not folder.is_dir():
        raise PlatformError(f"{folder}: the flow has no sky130hd platform")
    return folder


def tap_distance(rules=None, template=None):
    """The -distance of OpenROAD's tapcell on the site grid, and the reach that it must keep within, in um.

    LU.2 and LU.3 hold every point of diffusion within their length of a tap of its well. A tap's contact sits at
    the rail of its half of the row, and the diffusion of that half lies within half the row height of the rail, so
    along the row a point may lie up to reach = sqrt(LU^2 - (height / 2)^2) from a tap's centre, with LU the smaller
    of the two. Two rows that meet at a rail share its well. tapcell puts a tap every twice the distance in each row,
    the rows offset by the distance, so along each rail the taps of the two rows fall every distance; and the first
    tap of a row lies the distance from the row's start. The farthest point is that start, the distance and half a
    tap from the first tap's centre, so the distance is the reach less half a tap, rounded down to whole sites. The
    widest cell that the template allows must fit between two taps of a row.
    """
    rules = rules or Rules()
    template = template or Template(rules)
    limit = min(rules["LU.2"], rules["LU.3"])
    half = template.height / 2
    if limit <= half:
        raise PlatformError(f"LU.2 and LU.3 ({limit:g} um) do not reach across half a row ({half:g} um)")
    reach = math.sqrt(limit ** 2 - half ** 2)
    sites = math.floor((reach - template.site_width / 2) / template.site_width + 1e-9)
    distance = round(sites * template.site_width, 6)
    room = round(2 * distance - template.site_width, 6)
    if room < template.max_width:
        raise PlatformError(f"taps {2 * distance:g} um apart leave {room:g} um between them, less than the "
                            f"widest cell of {template.max_width:g} um (LU.2 and LU.3 at {limit:g} um)")
    return distance, reach


def library(config=CONFIG):
    """The row cells of the sign-off configuration and its tap cell."""
    try:
        data = tomllib.loads(Path(config).read_text())
        cells, tap = data["library"]["cells"], data["library"]["tap"]
    except FileNotFoundError:
        raise PlatformError(f"{config}: no such configuration") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlatformError(f"{config}: no [library] cells and tap ({error})") from None
    return list(cells), tap


def macros(text, path):
    """{name: text of MACRO ... END name} of one LEF file."""
    found = {name: body for body, name in
             ((match.group(0), match.group(1)) for match in re.finditer(r"^MACRO (\S+)\n.*?^END \1\s*$", text, re.M | re.S))}
    if not found:
        raise PlatformError(f"{path}: no MACRO")
    return found


def liberty_cells(path):
    """The names of the cells of a Liberty file, from the project's Liberty reader."""
    try:
        return {cell.args[0] for cell in liberty.parse(Path(path).read_text()).find("cell")}
    except liberty.LibertyError as error:
        raise PlatformError(f"{path}: {error}") from None


def views(cells, build, used=()):
    """Every view of the library that the platform needs, after checking that each used cell has all of its own."""
    build = Path(build)
    lef, gds, libs = {}, {}, {}
    for corner in CORNERS:
        path = build / "lib" / f"{NAME}__{corner}.lib"
        if not path.is_file():
            raise PlatformError(f"{path}: no Liberty at {corner}")
        libs[corner] = path
    timed = {corner: liberty_cells(path) for corner, path in libs.items()}
    for cell in cells:
        path = build / "lef" / f"{cell}.lef"
        if not path.is_file():
            raise PlatformError(f"{cell}: no LEF ({path})")
        found = macros(path.read_text(), path)
        if cell not in found:
            raise PlatformError(f"{cell}: {path} has no MACRO {cell}")
        lef[cell] = found[cell]
        path = build / "gds" / f"{cell}.gds"
        if not path.is_file():
            raise PlatformError(f"{cell}: no GDS ({path})")
        gds[cell] = path
    known = set(cells)
    for cell in sorted(set(used)):
        if cell not in known:
            raise PlatformError(f"{cell}: the netlist uses it and the library does not list it")
        for corner in CORNERS:
            if cell not in timed[corner]:
                raise PlatformError(f"{cell}: no Liberty cell at {corner} ({libs[corner]})")
    site = build / "lef" / "site.lef"
    if not site.is_file():
        raise PlatformError(f"{site}: no site LEF")
    return lef, gds, libs, site


def merged_lef(site_text, lef):
    site = re.search(r"^SITE (\S+)\n.*?^END \1\s*$", site_text, re.M | re.S)
    if not site:
        raise PlatformError("the site LEF has no SITE")
    parts = [f"# Written by {GENERATOR}; do not edit.", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             site.group(0), ""]
    for body in lef.values():
        parts += [body, ""]
    return "\n".join(parts + ["END LIBRARY", ""])


def tracks(template):
    """li1 on the site columns and met1 on the 0.34 um pitch of the template's tracks, both ways."""
    site, pitch, offset = template.site_width, template.pitch, template.track_offset
    lines = [f"# Written by {GENERATOR}; do not edit.",
             f"make_tracks li1 -x_offset {site / 2:.3f} -x_pitch {site:.3f} -y_offset {offset:.3f} -y_pitch {pitch:.3f}",
             f"make_tracks met1 -x_offset {offset:.3f} -x_pitch {pitch:.3f} -y_offset {offset:.3f} -y_pitch {pitch:.3f}"]
    for layer, (start, step) in UPPER.items():
        lines.append(f"make_tracks {layer} -x_offset {start:.3f} -x_pitch {step:.3f} -y_offset {start:.3f} "
                     f"-y_pitch {step:.3f}")
    return "\n".join(lines) + "\n"


def power_grid(template):
    """met1 rails on the cells' own rails, one every row pitch (each net every second row), and the stock
    platform's met4 and met5 straps."""
    return f"""# Written by {GENERATOR}; do not edit.
add_global_connection -net {{VDD}} -inst_pattern {{.*}} -pin_pattern {{VPWR}} -power
add_global_connection -net {{VDD}} -inst_pattern {{.*}} -pin_pattern {{VPB}}
add_global_connection -net {{VSS}} -inst_pattern {{.*}} -pin_pattern {{VGND}} -ground
add_global_connection -net {{VSS}} -inst_pattern {{.*}} -pin_pattern {{VNB}}
global_connect
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{met5}}
add_pdn_stripe -grid {{grid}} -layer {{met1}} -width {{{template.rail_met1:.3f}}} -pitch {{{2 * template.height:.3f}}} -offset {{0}} -followpins
add_pdn_stripe -grid {{grid}} -layer {{met4}} -width {{1.600}} -pitch {{27.140}} -offset {{13.570}}
add_pdn_stripe -grid {{grid}} -layer {{met5}} -width {{1.600}} -pitch {{27.200}} -offset {{13.600}}
add_pdn_connect -grid {{grid}} -layers {{met1 met4}}
add_pdn_connect -grid {{grid}} -layers {{met4 met5}}
"""


def config_mk(template, cells, tap, home):
    fills = sorted((cell for cell in cells if re.fullmatch(rf"{NAME}__fill_\d+", cell)),
                   key=lambda cell: int(cell.rsplit("_", 1)[1]))
    ties = [cell for cell in cells if re.fullmatch(rf"{NAME}__tie_\d+", cell)]
    buffers = [cell for cell in cells if re.fullmatch(rf"{NAME}__buf_\d+", cell)]
    if not fills or not ties or not buffers:
        raise PlatformError("the library has no fill, tie or buffer cell")
    buffers.sort(key=lambda cell: int(cell.rsplit("_", 1)[1]))
    stock_dir = stock(home)
    return f"""# Written by {GENERATOR}; do not edit.
export PROCESS = 130
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/{NAME}_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/{NAME}__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds) $(ADDITIONAL_GDS)
export DONT_USE_CELLS ?=
export FILL_CELLS = {' '.join(fills)}
export TIEHI_CELL_AND_PORT = {ties[0]} HI
export TIELO_CELL_AND_PORT = {ties[0]} LO
export MIN_BUF_CELL_AND_PORTS = {buffers[-1]} A X
export ABC_DRIVER_CELL = {buffers[0]}
export ABC_LOAD_IN_FF = 5
export PLACE_SITE = {template.site}
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = {tap}
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = {stock_dir}/sky130hd.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = {tap}
"""


def netlist_text(path):
    try:
        return Path(path).read_text()
    except (FileNotFoundError, IsADirectoryError):
        raise PlatformError(f"{path}: no such netlist") from None


def write(out=OUT, build=ROOT / "build", config=CONFIG, netlist=None, home=None, rules=None):
    """Write the platform; a cell that the netlist uses must have its LEF, Liberty at both corners and GDS."""
    rules = rules or Rules()
    template = Template(rules)
    cells, tap = library(config)
    used = {cell for cell, _ in netlists.CELL.findall(netlist_text(netlist))} if netlist else ()
    lef, gds, libs, site = views(cells, build, used)
    distance, reach = tap_distance(rules, template)
    stock_dir = stock(home)
    text = config_mk(template, cells, tap, home)
    missing = [str(stock_dir / source) for source in STOCK if not (stock_dir / source).is_file()]
    if missing:
        raise PlatformError(f"{missing[0]}: not in the stock platform")
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    for folder in ("lef", "lib", "gds"):
        (out / folder).mkdir(parents=True)
    for source, target in STOCK.items():
        shutil.copyfile(stock_dir / source, out / target)
    (out / "config.mk").write_text(text)
    (out / "lef" / f"{NAME}_merged.lef").write_text(merged_lef(site.read_text(), lef))
    for corner, path in libs.items():
        shutil.copyfile(path, out / "lib" / path.name)
    for cell, path in gds.items():
        shutil.copyfile(path, out / "gds" / path.name)
    (out / "make_tracks.tcl").write_text(tracks(template))
    (out / "pdn.tcl").write_text(power_grid(template))
    (out / "tapcell.tcl").write_text(
        f"# Written by {GENERATOR}; do not edit.\n"
        f"# LU.2 and LU.3 allow {reach:.3f} um along a row from a tap's centre; the distance is that less half a tap,\n"
        f"# on whole sites (python3 -m fulcrum.block.platform, tap_distance).\n"
        f'tapcell -distance {distance:.2f} -tapcell_master "$::env(TAP_CELL_NAME)"\n')
    return out, distance


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", help="a netlist whose cells must all have their views")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        out, distance = write(args.out, netlist=args.netlist)
    except (PlatformError, RuleError, TemplateError, netlists.NetlistError) as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    print(f"{out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}: the fmx12t platform, with tapcell "
          f"-distance {distance:.2f} um from LU.2 and LU.3")
    return 0


if __name__ == "__main__":
    sys.exit(main())
