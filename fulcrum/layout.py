"""Drawing row cells on the template with klayout.db: boxes on the kit's layers, no PCells."""

import math
from pathlib import Path

import klayout.db as db

from . import cdl, lef
from .rules import ROOT
from .template import Template

BUILD = ROOT / "build"
POWER = {"VPWR": ("INOUT", "POWER"), "VGND": ("INOUT", "GROUND"), "VPB": ("INOUT", "POWER"), "VNB": ("INOUT", "GROUND")}


# met1 of the kit's li1 to met1 vias in the flow's technology LEF, width by height in um
LANDINGS = {"L1M1_PR": (0.29, 0.23), "L1M1_PR_M": (0.23, 0.29)}


class LayoutError(Exception):
    pass


def _distance(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


class Cell:
    def __init__(self, name, sites, template=None, implants=True, npc=False, lvtn=True):
        self.t = template or Template()
        self.r = self.t.rules
        self.name = name
        self.width = self.t.width(sites)
        self.height = self.t.height
        self.shapes = []
        self.labels = []
        self.pins = {}
        self._frame(implants, npc, lvtn)

    # Primitives

    def box(self, layer, x1, y1, x2, y2, net=None):
        self.r.layer(layer)
        x1, x2 = sorted((self.r.snap(x1), self.r.snap(x2)))
        y1, y2 = sorted((self.r.snap(y1), self.r.snap(y2)))
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.name}: empty {layer} box ({x1}, {y1}; {x2}, {y2})")
        self.shapes.append((layer, (x1, y1, x2, y2), net))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, self.r.snap(x), self.r.snap(y)))

    def li(self, x1, y1, x2, y2, net):
        return self.box("li1", x1, y1, x2, y2, net)

    def met1(self, x1, y1, x2, y2, net):
        return self.box("met1", x1, y1, x2, y2, net)

    def vli(self, x, y1, y2, net):
        half = self.r["li.1"] / 2
        return self.li(x - half, y1, x + half, y2, net)

    def hli(self, y, x1, x2, net):
        half = self.r["li.1"] / 2
        return self.li(x1, y - half, x2, y + half, net)

    # Template

    def _frame(self, implants, npc, lvtn):
        t, w, h = self.t, self.width, self.height
        half_rail, half_li, half_ct = t.rail_met1 / 2, t.rail_li1 / 2, self.r["ct.1"] / 2
        for net, y in (("VGND", 0.0), ("VPWR", h)):
            self.met1(0, y - half_rail, w, y + half_rail, net)
            self.li(0, y - half_li, w, y + half_li, net)
            for k in range(self.t.sites(w)):
                x = t.x_track(k)
                self.box("mcon", x - half_ct, y - half_ct, x + half_ct, y + half_ct, net)
            self.box("met1_pin", 0, y - half_rail, w, y + half_rail, net)
            self.label("met1_label", net, t.x_track(0), y)
        self.box("nwell", -t.nwell_overhang, t.nwell_bottom, w + t.nwell_overhang, h + t.nwell_overhang, "VPB")
        self.box("pwell_pin", t.x_track(0) - half_ct, -half_ct, t.x_track(0) + half_ct, half_ct, "VNB")
        self.label("pwell_label", "VNB", t.x_track(0), 0.0)
        self.box("nwell_pin", t.x_track(0) - half_ct, h - half_ct, t.x_track(0) + half_ct, h + half_ct, "VPB")
        self.label("nwell_label", "VPB", t.x_track(0), h)
        self.box("areaid_sc", 0, 0, w, h)
        self.box("boundary", 0, 0, w, h)
        if implants:
            self.box("nsdm", 0, -t.implant_overhang, w, t.psdm_bottom)
            self.box("psdm", 0, t.psdm_bottom, w, h + t.implant_overhang)
        if lvtn:
            self.box("lvtn", 0, -t.implant_overhang, w, t.lvtn_top)
        if npc:
            self.box("npc", 0, t.npc_bottom, w, t.npc_top)

    # Devices

    @property
    def near(self):
        """The least spacing of a contact column's centre from a gate's centre (licon.11)."""
        return self.r.snap(self.r["licon.1"] / 2 + self.r["licon.11"] + self.t.gate_length / 2)

    @property
    def first(self):
        """The leftmost contact column whose diffusion keeps difftap.3 / 2 from the cell's side."""
        return self.r.snap(self.r["difftap.3"] / 2 + self.edge())

    def span(self, kind, width):
        """The diffusion's bottom and top for a transistor of this width."""
        if width < self.r["difftap.2"] - 1e-9:
            raise LayoutError(f"{self.name}: W = {width} is below difftap.2")
        if kind == "n":
            low, high = self.t.y_ndiff, self.r.snap(self.t.y_ndiff + width)
            if high > self.t.n_top_max + 1e-9:
                raise LayoutError(f"{self.name}: NMOS W = {width} leaves the NMOS region")
        elif kind == "p":
            low, high = self.r.snap(self.t.y_pdiff - width), self.t.y_pdiff
            if low < self.t.p_bottom_min - 1e-9:
                raise LayoutError(f"{self.name}: PMOS W = {width} leaves the PMOS region")
        else:
            raise LayoutError(f"{self.name}: kind {kind!r} is neither n nor p")
        return low, high

    def edge(self):
        """How far diffusion reaches beyond a contact column's centre."""
        return self.r["licon.1"] / 2 + self.r["licon.5a"]

    def diffusion(self, kind, contacts, gates, widths):
        """A diffusion strip: contact columns with a transistor of the given width between each pair.

        Where a wider transistor meets a narrower one at a shared contact, the wider one's diffusion is held
        poly.4 away from the narrower one's gate."""
        if not (len(contacts) == len(gates) + 1 == len(widths) + 1):
            raise LayoutError(f"{self.name}: a strip needs one more contact than transistors")
        reach, half, away = self.edge(), self.t.gate_length / 2, self.r["poly.4"]
        if contacts[0] - reach < self.r["difftap.3"] / 2 - 1e-9 or contacts[-1] + reach > self.width - self.r["difftap.3"] / 2 + 1e-9:
            raise LayoutError(f"{self.name}: diffusion from {contacts[0]} to {contacts[-1]} comes within difftap.3/2 of the cell's side")
        for n, (gate, width) in enumerate(zip(gates, widths)):
            left, right = contacts[n] - reach, contacts[n + 1] + reach
            if n > 0 and widths[n - 1] < width:
                left = max(left, gates[n - 1] + half + away)
            if n + 1 < len(widths) and widths[n + 1] < width:
                right = min(right, gates[n + 1] - half - away)
            if min(gate - half - left, right - gate - half) < self.r["poly.7"] - 1e-9:
                raise LayoutError(f"{self.name}: the gate at {gate} has less than poly.7 of diffusion beside it; "
                                  "space the gates wider or give the neighbours one width")
            low, high = self.span(kind, width)
            self.box("diff", left, low, right, high)

    def contact(self, kind, x, width, net, reach=None):
        """A column of diffusion contacts under a li1 strip; reach extends the strip to a rail or a route."""
        low, high = self.span(kind, width)
        end = self.r["licon.5c"]
        rail = {"n": "VGND", "p": "VPWR"}[kind]
        if net != rail:
            # keep the strip li.3 clear of the rail's li1
            clear = self.t.rail_li1 / 2 + self.r["li.3"] + self.r["li.5"]
            if kind == "n":
                low = max(low, clear - end)
            else:
                high = min(high, self.height - clear + end)
        bottom, top = self._licons(x, low, high, net, least=1)
        if reach is not None:
            bottom, top = min(bottom, reach), max(top, reach)
        return self.vli(x, bottom, top, net)

    def stack(self, kind, left, right, gates, width, beside=None):
        """One diffusion strip under a series stack, contacted at its two ends only.

        Where it meets a narrower strip at the left contact, it is held poly.4 away from that strip's gate (beside)."""
        reach, half = self.edge(), self.t.gate_length / 2
        x1, x2 = left - reach, right + reach
        if beside is not None:
            x1 = max(x1, beside + half + self.r["poly.4"])
        if x2 > self.width - self.r["difftap.3"] / 2 + 1e-9:
            raise LayoutError(f"{self.name}: diffusion to {x2} comes within difftap.3/2 of the cell's side")
        if min(gates[0] - half - x1, x2 - gates[-1] - half) < self.r["poly.7"] - 1e-9:
            raise LayoutError(f"{self.name}: an end gate of the stack has less than poly.7 of diffusion beside it")
        low, high = self.span(kind, width)
        return self.box("diff", x1, low, x2, high)

    def contact_within(self, kind, x, width, net, floor=None, ceiling=None):
        """A diffusion contact like contact(), with its li1 kept between floor and ceiling so that a route can pass."""
        cover, end = self.r["li.5"], self.r["licon.5c"]
        low, high = self.span(kind, width)
        if floor is not None:
            low = max(low, floor + cover - end)
        if ceiling is not None:
            high = min(high, ceiling - cover + end)
        found = self._licons(x, low, high, net, least=0)
        if found is None:
            raise LayoutError(f"{self.name}: no room for a contact at x = {x} between {floor} and {ceiling}")
        return self.vli(x, *found, net)

    def _licons(self, x, low, high, net, least):
        """As many licons as fit at x between low and high, centred, and at least `least` of them; the bottom and
        top of the li1 that covers them, or None where none is placed."""
        size, space, end = self.r["licon.1"], self.r["licon.2"], self.r["licon.5c"]
        count = max(least, math.floor((high - low - 2 * end + space) / (size + space) + 1e-9))
        if count < 1:
            return None
        stack = count * size + (count - 1) * space
        start = self.r.snap(low + (high - low - stack) / 2)
        for n in range(count):
            y = start + n * (size + space)
            self.box("licon", x - size / 2, y, x + size / 2, y + size, net)
        return start - self.r["li.5"], start + stack + self.r["li.5"]

    def channel(self, net, row, channel, first, second, end, pad):
        """li1 from a pad row along the first column to a channel, past the columns between, and back along the
        second column to a pad that reaches end, pad above or below the row on the channel's side."""
        half = self.r["li.1"] / 2
        low, high = sorted((row, channel))
        for x in (first, second):
            self.vli(x, low - half, high + half, net)
        self.hli(channel, first - half, second + half, net)
        bottom, top = (row - pad, row + half) if channel < row else (row - half, row + pad)
        return self.li(second - half, bottom, end, top, net)

    def column(self, x, widths, net):
        """Contacts at x over both diffusions: to both rails for net "rail", else joined in li1 across the middle."""
        if net == "rail":
            self.contact("n", x, widths[0], "VGND", reach=0.0)
            self.contact("p", x, widths[1], "VPWR", reach=self.height)
            return None
        low = self.contact("n", x, widths[0], net)
        high = self.contact("p", x, widths[1], net)
        return self.vli(x, low[1], high[3], net)

    def gate(self, x, y1, y2):
        half = self.t.gate_length / 2
        return self.box("poly", x - half, y1, x + half, y2)

    def gate_span(self, kind, width):
        """A gate's poly over a transistor, with its end cap."""
        low, high = self.span(kind, width)
        return low - self.r["poly.8"], high + self.r["poly.8"]

    def poly_contact(self, x, y, net, shift=0.0, li_reach=None, along="y"):
        """A poly landing with its contact and li1 pad; the pad can be shifted off the gate's centre.

        With along="x" the li1 pad encloses the contact left and right instead, and is only li.1 tall, for a
        pad between two li1 lines one track apart."""
        size, side, end = self.r["licon.1"], self.r["licon.8"], self.r["licon.8a"]
        cx = x + shift
        self.box("poly", cx - size / 2 - side, y - size / 2 - end, cx + size / 2 + side, y + size / 2 + end)
        self.box("licon", cx - size / 2, y - size / 2, cx + size / 2, y + size / 2, net)
        if along not in ("x", "y"):
            raise LayoutError(f"{self.name}: a pad runs along x or y, not {along!r}")
        if along == "x":
            if li_reach is not None:
                raise LayoutError(f"{self.name}: a pad along x at ({cx}, {y}) cannot reach {li_reach}")
            return self.hli(y, cx - size / 2 - self.r["li.5"], cx + size / 2 + self.r["li.5"], net)
        bottom, top = y - size / 2 - self.r["li.5"], y + size / 2 + self.r["li.5"]
        if li_reach is not None:
            bottom, top = min(bottom, li_reach), max(top, li_reach)
        return self.vli(cx, bottom, top, net)

    def mcon(self, x, y, net, along="y"):
        """An mcon between li1 and met1; met1 reaches m1.5 beyond it along one axis and m1.4 across."""
        size = self.r["ct.1"] / 2
        long, short = size + self.r["m1.5"], size + self.r["m1.4"]
        self.box("mcon", x - size, y - size, x + size, y + size, net)
        if along == "y":
            return self.met1(x - short, y - long, x + short, y + long, net)
        return self.met1(x - long, y - short, x + long, y + short, net)

    # Pins

    def pin(self, net, x, y, direction):
        """A signal pin: a label on its li1 and a pin shape where an mcon can land on both grids."""
        if not (self.t.on_x_track(x) and self.t.on_y_track(y)):
            raise LayoutError(f"{self.name}: pin {net} at ({x}, {y}) is off the routing grid")
        on_net = [box for layer, box, owner in self.shapes if layer == "li1" and owner == net]
        half = self.r["ct.1"] / 2
        if not any(box[0] <= x - half + 1e-9 and box[2] >= x + half - 1e-9 and box[1] <= y - half + 1e-9 and box[3] >= y + half - 1e-9
                   for box in on_net):
            raise LayoutError(f"{self.name}: pin {net} at ({x}, {y}) has no li1 of its own under an mcon there")
        self.pins[net] = (direction, "SIGNAL")
        self.box("li1_pin", x - half, y - half, x + half, y + half, net)
        self.label("li1_label", net, x, y)

    def landing_clearance(self, net, via="L1M1_PR"):
        """The least distance from a router's met1 landing centred on a pin to the met1 of any other net."""
        if via not in LANDINGS:
            raise LayoutError(f"{self.name}: no landing for a via {via!r}")
        places = [(x, y) for layer, text, x, y in self.labels if layer == "li1_label" and text == net]
        if len(places) != 1:
            raise LayoutError(f"{self.name}: {len(places)} pin labels for {net}, not one")
        (x, y), (width, height) = places[0], LANDINGS[via]
        landing = (x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        others = [box for layer, box, owner in self.shapes if layer == "met1" and owner != net]
        if not others:
            raise LayoutError(f"{self.name}: no met1 of another net near {net}")
        return round(min(_distance(landing, box) for box in others), 6)

    # Output

    def gds(self, path=None):
        path = Path(path or BUILD / "gds" / f"{self.name}.gds")
        path.parent.mkdir(parents=True, exist_ok=True)
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for layer, box, _ in self.shapes:
            top.shapes(layout.layer(*self.r.layer(layer))).insert(db.DBox(*box))
        for layer, text, x, y in self.labels:
            top.shapes(layout.layer(*self.r.layer(layer))).insert(db.DText(text, x, y))
        layout.write(str(path))
        return path

    def lef(self, ports, generator, path=None, cls="CORE"):
        """ports: the schematic's port order; signal pins come from pin(), the rails and wells from the template."""
        pins = {}
        for port in ports:
            if port in POWER:
                pins[port] = POWER[port]
            elif port in self.pins:
                pins[port] = self.pins[port]
            else:
                raise LayoutError(f"{self.name}: the port {port} has no pin")
        shapes = [(layer, box, net) for layer, box, net in self.shapes if layer in lef.ROUTING]
        shapes.append(("nwell", self._layer_box("nwell"), "VPB"))
        shapes.append(("pwell", (0.0, 0.0, self.width, self.t.nwell_bottom), "VNB"))
        text = lef.macro_text(self.name, self.width, self.height, self.t.site, pins, shapes, cls=cls, generator=generator)
        path = Path(path or BUILD / "lef" / f"{self.name}.lef")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def write(self, schematic, script, cls="CORE"):
        """The GDS and the LEF under build/, with the LEF's pins in the port order of the schematic."""
        self.gds()
        return self.lef(cdl.ports(schematic, self.name), generator=f"make core ({script})", cls=cls)

    def _layer_box(self, layer):
        return next(box for one, box, _ in self.shapes if one == layer)


def write_site(template=None, path=None):
    t = template or Template()
    path = Path(path or BUILD / "lef" / "site.lef")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef.site_text(t.site, t.site_width, t.height, generator="python3 -m fulcrum.site"))
    return path
