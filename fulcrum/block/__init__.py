"""The multiplier block: the tree generator, netlist writer, exhaustive run, platform writer, flow runner and
OpenSTA readers, apart from the cell code."""
