"""LEF macros written from shapes."""

import pytest

from fulcrum.lef import LefError, macro_text

PINS = {"A": ("INPUT", "SIGNAL"), "VGND": ("INOUT", "GROUND")}
SHAPES = [
    ("li1", (0.145, 1.2, 0.315, 2.0), "A"),
    ("met1", (0.0, -0.24, 0.92, 0.24), "VGND"),
    ("li1", (0.605, 1.2, 0.775, 2.0), "n1"),
    ("met1", (0.52, 1.3, 0.86, 1.6), "n1"),
    ("poly", (0.3, 0.5, 0.45, 3.5), None),
    ("nwell", (-0.19, 2.04, 1.11, 4.27), "VPB"),
]


def macro(pins=PINS, shapes=SHAPES):
    return macro_text("fmx12t__demo_1", 0.92, 4.08, "unit12t", pins, shapes, generator="cells/demo/layout.py")


def block(text, start, end):
    return text.split(start, 1)[1].split(end, 1)[0]


def test_good_macro():
    text = macro()
    assert text.splitlines()[0] == "# Written by cells/demo/layout.py; do not edit."

    pin = block(text, "  PIN A\n", "  END A\n")
    assert "LAYER li1 ;\n        RECT 0.145 1.200 0.315 2.000 ;" in pin
    assert "0.605" not in pin
    assert "LAYER met1 ;\n        RECT 0.000 -0.240 0.920 0.240 ;" in block(text, "  PIN VGND\n", "  END VGND\n")

    obstructions = block(text, "  OBS\n", "  END\n")
    assert "RECT 0.605 1.200 0.775 2.000 ;" in obstructions
    assert "RECT 0.520 1.300 0.860 1.600 ;" in obstructions
    assert "0.145" not in obstructions and "-0.240" not in obstructions
    assert "nwell" not in text and "0.300" not in text


@pytest.mark.parametrize("layer", ["li1", "met1"])
@pytest.mark.parametrize("net", [None, ""])
def test_metal_without_net(layer, net):
    with pytest.raises(LefError, match=layer):
        macro(shapes=SHAPES + [(layer, (0.1, 3.0, 0.3, 3.2), net)])


def test_pin_without_shape():
    with pytest.raises(LefError, match="pin Y"):
        macro(pins={**PINS, "Y": ("OUTPUT", "SIGNAL")})
