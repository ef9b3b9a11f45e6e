"""Corners of the specification and the device models that ngspice loads for them."""

import math
import os
import re
import tomllib
from pathlib import Path

from .rules import ROOT

LIMITS = ROOT / "signoff" / "fmx12t.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class ModelError(Exception):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise ModelError(f"{folder}: no sky130.lib.spice")
    return folder


def corners(path=LIMITS):
    """The corners of the specification, by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such limits file") from None
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a TOML file ({error})") from None
    rows = data.get("corner", [])
    if not isinstance(rows, list) or not all(isinstance(corner, dict) for corner in rows):
        raise ModelError(f"{path}: corners must be [[corner]] tables")
    found = {}
    for corner in rows:
        name, process, vdd, temp = (corner.get(key) for key in ("name", "process", "vdd", "temp"))
        if not isinstance(name, str) or not name:
            raise ModelError(f"{path}: a corner has no name")
        if name in found:
            raise ModelError(f"{path}: corner {name} is given twice")
        if not all(_real(value) for value in (vdd, temp)):
            raise ModelError(f"{path}: corner {name!r} needs process, vdd and temp")
        if process not in PROCESSES or not vdd > 0:
            raise ModelError(f"{path}: corner {name!r} has process {process!r} and vdd {vdd}")
        found[name] = {"name": name, "process": process, "vdd": float(vdd), "temp": float(temp)}
    if not found:
        raise ModelError(f"{path}: no [[corner]]")
    return found


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def devices(netlist_text):
    """The kit device subcircuits that a netlist instantiates."""
    joined = re.sub(r"\n[ \t]*\+", " ", netlist_text)
    found = re.findall(r"^\s*X\S*\s.*?\b(sky130_fd_pr__\w+)", joined, re.M | re.I)
    return sorted({name.lower() for name in found})


def light_include(process, names, folder):
    """Writes a model file with only the named devices, cut from the kit's combined models.

    Loading the whole combined library takes about 10 s for each ngspice process, and these devices alone
    load in well under a second with the same simulated result. The file goes to a folder outside the project,
    because it is a copy of kit files.
    """
    kit = kit_models()
    continuous = kit / "continuous"
    parameters = continuous / f"parameters_fet_{process}.spice"
    if not parameters.is_file():
        raise ModelError(f"no {parameters.name} in {continuous} for process {process!r}")

    blocks = subcircuits(continuous / "models_fet.spice")
    resistors = subcircuits(continuous / "models_resistors.spice")

    # Wanted devices and what they instantiate
    wanted = {device.lower() for device in names}
    missing = wanted - set(blocks) - set(resistors)
    if missing:
        raise ModelError(f"no model in {continuous.name}/models_fet.spice or models_resistors.spice for "
                         f"{', '.join(sorted(missing))}")

    # The resistor file is small and its subcircuits need its own parameters, so it goes in whole when a poly
    # resistor (the kit's tie cell) is wanted.
    whole = sorted(wanted & set(resistors))
    for device in whole:
        inner = devices("\n".join(resistors[device]))
        if inner:
            raise ModelError(f"{device} instantiates {', '.join(inner)}, which {continuous.name}/models_resistors.spice lacks")
    wanted -= set(whole)
    taken, pending = set(), sorted(wanted)
    while pending:
        device = pending.pop()
        taken.add(device)
        for inner in devices("\n".join(blocks[device])):
            if inner not in blocks:
                raise ModelError(f"{device} instantiates {inner}, which {continuous.name}/models_fet.spice lacks")
            if inner not in taken and inner not in pending:
                pending.append(inner)
    body = [line for device, lines in blocks.items() if device in taken for line in lines]
    head = [f"* {', '.join(sorted([*wanted, *whole]))} at {process}, cut from {kit}",
            ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1",
            f".include {parameters}",
            f".include {continuous / 'parameters_res_nom.spice'}",
            f".include {continuous / 'parameters_cap_nom.spice'}",
            f".include {continuous / 'models_global.spice'}"]
    if whole:
        head.append(f".include {continuous / 'models_resistors.spice'}")
    short = sorted(name.replace("sky130_fd_pr__", "") for name in [*wanted, *whole])
    path = Path(folder) / f"models_{process}_{'_'.join(short)}.spice"
    path.write_text("\n".join(head + body) + "\n")
    return path


def subcircuits(path):
    """The lines of each subcircuit of a model file, by lower-case name."""
    blocks, name = {}, None
    for line in Path(path).read_text().split("\n"):
        start = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if start:
            name = start.group(1).lower()
            blocks[name] = []
        if name:
            blocks[name].append(line)
        if re.match(r"\.ends\b", line, re.I):
            name = None
    return blocks
