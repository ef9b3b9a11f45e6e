"""LEF abstracts of row cells, written from the same shapes as the GDS."""

ROUTING = ("li1", "met1")
WELLS = {"nwell": "nwell", "pwell": "pwell"}


class LefError(Exception):
    pass


def _rect(box):
    return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"


def macro_text(name, width, height, site, pins, shapes, cls="CORE", generator="fulcrum"):
    """pins: {name: (direction, use)} in port order; shapes: [(layer, (x1, y1, x2, y2), net)] with every metal on a net."""
    by_net, obstructions = {}, []
    for layer, box, net in shapes:
        if layer not in ROUTING and layer not in WELLS:
            continue
        if not net:
            raise LefError(f"{name}: a {layer} shape at {box} has no net")
        if net in pins:
            by_net.setdefault(net, []).append((layer, box))
        elif layer in ROUTING:
            obstructions.append((layer, box))
    lines = [f"# Written by {generator}; do not edit.", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", f"  CLASS {cls} ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for pin, (direction, use) in pins.items():
        pieces = by_net.get(pin)
        if not pieces:
            raise LefError(f"{name}: the pin {pin} has no shape")
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND") and any(layer in ROUTING for layer, _ in pieces):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in (*ROUTING, *WELLS):
            boxes = [box for piece_layer, box in pieces if piece_layer == layer]
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {_rect(box)}" for box in boxes]
        lines += ["    END", f"  END {pin}"]
    if obstructions:
        lines.append("  OBS")
        for layer in ROUTING:
            boxes = [box for piece_layer, box in obstructions if piece_layer == layer]
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {_rect(box)}" for box in boxes]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_text(site, width, height, generator="fulcrum"):
    return "\n".join([f"# Written by {generator}; do not edit.", "VERSION 5.7 ;", "", f"SITE {site}", "  SYMMETRY Y ;", "  CLASS CORE ;",
                      f"  SIZE {width:.3f} BY {height:.3f} ;", f"END {site}", "", "END LIBRARY", ""])
