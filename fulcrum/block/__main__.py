"""make block: the four proof blocks of mult8 routed, run with every operand pair, and timed by OpenSTA.

The fmx12t block is routed on the platform that make platform writes and the hd blocks on the stock sky130hd
platform, each alone in its own die with the same settings. Each routed netlist then runs all 65,536 operand pairs
in Icarus, and OpenSTA times each block with its SPEF at tt and ss. The generator's netlists are also timed without
wires, as a forecast.
"""

import argparse
import datetime
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .. import liberty
from ..template import Template
from . import flow as flows
from . import netlist as netlists
from . import platform as platforms
from . import products
from .sta import (BLOCK, CORNERS, MODULE, PROOF, BlockError, block_lib, core, die, forecast, path_cells, ratios, row,
                  table_check, tapped, targets, timing)
from .flow import FLOW_CORES, results


def preflight(variants):
    """Everything that the runs need, checked before any flow starts."""
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise BlockError(f"{name} is not set")
    for variant in variants:
        source = BLOCK / "netlist" / f"{MODULE}_{variant}.v"
        if not source.is_file():
            raise BlockError(f"{source}: no netlist; make netlists writes it")
    if "fmx12t" in variants:
        config = platforms.OUT / "config.mk"
        if not config.is_file():
            raise BlockError(f"{config}: no fmx12t platform; make platform writes it")
    for variant in variants:
        for corner in CORNERS:
            if not block_lib(variant, corner).is_file():
                raise BlockError(f"{block_lib(variant, corner)}: no Liberty for {variant} at {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-flow", action="store_true", help="check and time the blocks that the last flow left")
    args = parser.parse_args(argv)
    variants = PROOF
    try:
        preflight(variants)
        limits = targets()
        seconds = {}
        if not args.no_flow:
            def timed(variant):
                begun = time.monotonic()
                flows.flow(variant, FLOW_CORES)
                return time.monotonic() - begun

            with ThreadPoolExecutor(len(variants)) as pool:
                seconds = dict(zip(variants, pool.map(timed, variants)))
            for variant, spent in seconds.items():
                print(f"{variant}: routed in {spent:.0f} s with {FLOW_CORES} threads, no router violation, every pin "
                      "reached, every generated cell kept and no cell added")

        # every operand pair through each routed netlist
        for variant in variants:
            final = results(variant) / "6_final.v"
            wrong = products.check(final, BLOCK / "sim" / f"routed_{variant}")
            if wrong:
                raise BlockError(f"{final}: {wrong} products wrong")
            print(f"{variant}: the routed netlist gives all 65,536 products right, and z on every bit with oe_n high")

        found = {(variant, corner): timing(variant, corner, results(variant)) for variant in variants
                 for corner in CORNERS}
        sizes = {}
        for variant in variants:
            layout = results(variant) / "6_final.def"
            if not layout.is_file():
                raise BlockError(f"the flow on {variant} left no {layout.name}")
            text = layout.read_text()
            sizes[variant] = (die(text), core(text))
        distance, reach = platforms.tap_distance()
        farthest = tapped((results("fmx12t") / "6_final.def").read_text(), platforms.library()[1],
                          Template().site_width, reach)
        ahead = {(variant, corner): forecast(variant, corner) for variant in variants for corner in CORNERS}
        ratio = ratios(found, limits)

        # second method at tt: the fastest hd block's and the fmx12t block's worst and oe_n paths from the tables
        summed = {}
        for variant in (ratio[CORNERS[0]]["best"], "fmx12t"):
            check = found[(variant, CORNERS[0])]
            tables = liberty.parse(block_lib(variant, CORNERS[0]).read_text())
            summed[variant] = (table_check(check, tables), table_check(check["enable"], tables), check)
    except (BlockError, products.ProductError, platforms.PlatformError, liberty.LibertyError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1

    lines = [f"Worst path of each routed proof block, OpenSTA on its SPEF, 50 ps input transition, 5 fF on each output "
             f"({datetime.date.today().isoformat()})", "",
             "| Block | Corner | Worst path (ns) | From | To | Cells on the path | oe_n to product (ns) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    lines += [row(variant, corner, path) for (variant, corner), path in found.items()]
    lines += ["", "Cells along each worst path, from input to output:", ""]
    for (variant, corner), path in found.items():
        lines.append(f"- {variant} at {corner}: {' > '.join(path_cells(path))}")
    lines += ["", "| Block | Cells of the generator | Die (um) | Core (um) | Route (s) |", "| --- | --- | --- | --- | --- |"]
    for variant, ((width, height), (core_width, core_height)) in sizes.items():
        written = netlists.instances((BLOCK / "netlist" / f"{MODULE}_{variant}.v").read_text())
        spent = f"{seconds[variant]:.0f}" if variant in seconds else "not run here"
        lines.append(f"| {variant} | {len(written)} | {width:.2f} x {height:.2f} | {core_width:.2f} x {core_height:.2f} "
                     f"| {spent} |")
    lines += ["", f"taps of the fmx12t block: tapcell -distance {distance:.2f} um; the farthest point of a row lies "
              f"{farthest:.3f} um along it from the nearest tap of its well, within the {reach:.3f} um of LU.2 and "
              "LU.3", ""]
    lines += ["| Corner | Fastest hd block | fmx12t over it (OpenSTA) | "
              f"{'Mission (at most ' + format(limits['mult8_path_vs_hd'], 'g') + ')'} | "
              f"{'Stretch (at most ' + format(limits['mult8_path_target'], 'g') + ')'} |",
              "| --- | --- | --- | --- | --- |"]
    for corner, one in ratio.items():
        marks = ["missed" if one["misses"][name] else "met" for name in ("mult8_path_vs_hd", "mult8_path_target")]
        lines.append(f"| {corner} | {one['best']} | {one['ratio']:.3f} | {marks[0]} | {marks[1]} |")
    lines += ["", "The ratio here is OpenSTA's, on our C-only Liberty against the kit's; the binding ratio of the "
              "specification rows mult8_path_vs_hd and mult8_path_target comes from the path runs of the block_timing "
              "bench, which is not built yet.", ""]
    for variant, (worst, enabled, check) in summed.items():
        lines.append(f"second method, {variant} at {CORNERS[0]}, summed from its Liberty's tables along each path: "
                     f"worst path {worst:.3f} ns against {check['arrival']:.3f} ns from OpenSTA, oe_n to product "
                     f"{enabled:.3f} ns against {check['enable']['arrival']:.3f} ns")
    lines += ["", "Without wires: the generator's netlists timed from the Liberty files alone (ours from C-only "
              "extraction, so about 8% fast); a forecast, not a figure of the specification", "",
              "| Map | Corner | Worst path (ns) | From | To | Cells on the path | oe_n to product (ns) |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    lines += [row(variant, corner, path) for (variant, corner), path in ahead.items()]
    text = "\n".join(lines) + "\n"
    (BLOCK / "timing.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
