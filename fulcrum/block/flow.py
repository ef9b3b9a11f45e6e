"""The flow runner: one mult8 map placed and routed by OpenROAD-flow-scripts, and the checks of what it left.

The hd maps use the stock sky130hd platform (flow/hd.mk) and the fmx12t map the platform that make platform writes
(flow/fmx12t.mk); both include the shared settings of flow/mult8.mk.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import netlist as netlists
from .sta import BLOCK, FLOW, MODULE, BlockError

# Each flow gets the same thread count on every machine, so that a block routes alike everywhere; on two cores the
# flow that finishes last still uses both.
FLOW_CORES = 2


def platform_of(variant):
    return "fmx12t" if variant == "fmx12t" else "sky130hd"


def results(variant, folder=BLOCK):
    return Path(folder) / variant / "results" / platform_of(variant) / f"{MODULE}_{variant}" / "base"


def reports(variant, folder=BLOCK):
    return Path(folder) / variant / "reports" / platform_of(variant) / f"{MODULE}_{variant}" / "base"


def flow(variant, cores):
    """Place and route one map with the flow, in a folder of its own; the cells of the final netlist that the flow
    added, which must be none."""
    source = BLOCK / "netlist" / f"{MODULE}_{variant}.v"
    if not source.is_file():
        raise BlockError(f"{source}: no netlist; python3 -m fulcrum.block.netlist writes it")
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BlockError("FLOW_HOME is not set")
    config = FLOW / ("fmx12t.mk" if platform_of(variant) == "fmx12t" else "hd.mk")
    # The flow's make would keep a stale block after a change to flow/, so each run starts empty.
    folder = BLOCK / variant
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={config}", f"VARIANT={variant}",
               f"NUM_CORES={cores}"]
    with open(folder / "flow.log", "w") as log:
        ran = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if ran.returncode:
        tail = (folder / "flow.log").read_text().strip().splitlines()[-10:]
        raise BlockError(f"the flow on {variant} exited {ran.returncode}:\n  " + "\n  ".join(tail))
    for name in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.def"):
        if not (results(variant) / name).is_file():
            raise BlockError(f"the flow on {variant} left no {name}")
    drc = reports(variant) / "5_route_drc.rpt"
    if not drc.is_file() or drc.read_text().strip():
        raise BlockError(f"the router left violations or no report in {drc}")
    final = (results(variant) / "6_final.v").read_text()
    added = kept(source.read_text(), final, variant)
    if added:
        raise BlockError(f"the flow on {variant} added " + ", ".join(f"{n} {cell}" for cell, n in sorted(added.items())))
    reached(source.read_text(), (results(variant) / "6_final.spef").read_text(), variant)


def connected(text):
    """{name: (cell, {pin: net})} of a netlist's instances, without their open pins, which the flow leaves out."""
    return {name: (cell, {pin: net for pin, net in pins.items() if net})
            for cell, name, pins in netlists.instances(text)}


def kept(source, final, variant):
    """The cells that the flow added, after checking that it kept every cell of the generator as written, on the
    same nets."""
    written, routed = connected(source), connected(final)
    if not written or not routed:
        raise BlockError(f"{variant}: no instance in the {'generated' if not written else 'final'} netlist")
    changed = sorted(name for name, cell in written.items() if routed.get(name) != cell)
    if changed:
        raise BlockError(f"the flow on {variant} removed or changed {len(changed)} cells, first {changed[0]}")
    added = {}
    for name, (cell, _) in routed.items():
        if name not in written:
            added[cell] = added.get(cell, 0) + 1
    return added


def spef_nets(text):
    """{net: (pins on the net, its drivers, resistor pairs)} of a SPEF, with its name map undone."""
    # the name map runs from its keyword to the next section, such as *PORTS, which may use the mapped names
    section = re.search(r"^\*NAME_MAP\s*$(.*?)(?=^\*[A-Z_]+\b)", text, re.M | re.S)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", section.group(1), re.M)) if section else {}
    if "*NAME_MAP" in text and not names:
        raise BlockError("the SPEF's name map is empty or runs to no section after it")

    def real(node):
        head, colon, tail = node.partition(":")
        return names.get(head, head) + colon + tail

    nets = {}
    for block in re.findall(r"^\*D_NET (.*?)^\*END\s*$", text, re.M | re.S):
        lines = block.splitlines()
        head = lines[0].split()
        if len(head) != 2:
            raise BlockError(f"the SPEF has a garbled net line: *D_NET {lines[0]}")
        section, pins, drivers, pairs = None, set(), set(), []
        for line in lines[1:]:
            words = line.split()
            if not words:
                continue
            if words[0] in ("*CONN", "*CAP", "*RES"):
                section = words[0]
            elif section == "*CONN" and words[0] in ("*P", "*I") and len(words) >= 3 and words[2] in ("I", "O", "B"):
                pins.add(real(words[1]))
                # an input port and an instance's output drive the net
                if (words[0], words[2]) in (("*P", "I"), ("*I", "O")):
                    drivers.add(real(words[1]))
            elif section == "*CAP" and len(words) in (3, 4):
                pass
            elif section == "*RES" and len(words) == 4:
                pairs.append((real(words[1]), real(words[2])))
            else:
                raise BlockError(f"the SPEF has an unparsed line in net {real(head[0])}: {line.strip()}")
        nets[real(head[0])] = (pins, drivers, pairs)
    if not nets:
        raise BlockError("the SPEF has no net")
    return nets


def reached(source, spef, variant):
    """Every pin of every routed net must be joined to the rest of its net by the extracted wires, and every net of
    the netlist with two pins or more must be in the SPEF."""
    nets = spef_nets(spef)
    for net, (pins, drivers, pairs) in nets.items():
        if len(pins) < 2:
            continue
        parent = {}

        def find(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for one, two in pairs:
            parent[find(one)] = find(two)
        groups = {find(pin) for pin in pins}
        if len(groups) != 1:
            # the pins that the driver's wires do not reach; without a driver, those outside the largest group (on a
            # tie, the group of the first pin in alphabetical order)
            size = {group: sum(find(pin) == group for pin in pins) for group in groups}
            root = find(min(drivers)) if drivers else find(min(pins, key=lambda pin: (-size[find(pin)], pin)))
            loose = sorted(pin for pin in pins if find(pin) != root)
            raise BlockError(f"{variant}: net {net} does not reach {', '.join(loose)}")
    wanted = {}
    for _, _, pins in netlists.instances(source):
        for net in pins.values():
            if net:
                wanted[net] = wanted.get(net, 0) + 1
    ports = set(re.findall(r"^\s*(?:input|output)\s+(?:\[\d+:\d+\]\s+)?(\w+)", source, re.M))
    missing = sorted(net for net, count in wanted.items()
                     if (count >= 2 or net.split("[")[0] in ports) and net not in nets
                     and not net.startswith("1'b"))
    if missing:
        raise BlockError(f"{variant}: the SPEF has no wire of net {missing[0]} ({len(missing)} nets)")
    return len(nets)
