"""Row cells drawn as strips of shared diffusion, with the nets between columns joined on met1 tracks.

A strip lists its columns from left to right: a contact, a gate, a contact and so on. A contact that is not a rail
joins its NMOS and PMOS contacts with an li1 line across the cell, so that a met1 track at any height can land on
it. A gate whose NMOS and PMOS nets differ is one of a transmission-gate pair. The pair's first net runs in poly
from the first gate's NMOS to the second gate's PMOS, and its second net is contacted on both gates. Every net then
takes one met1 track, chosen so that no two nets come within the met1 or mcon spacing.
"""

import math

from .layout import LANDINGS, LayoutError

# centre spacings, um: a contact to a gate, and the end contacts of two strips. A gate's li1 pad keeps li.3 to the
# li1 of the contacts on both sides at any height, so that the pad can run up or down to any track.
GATE_SPACING = 0.345
STRIP_GAP = 0.52

# a transmission-gate pair crosses in poly here, with its pads below and above the crossing
CROSS_Y = 1.87
LOW_PAD = 1.36
HIGH_PAD = 2.38

# met1 of a router's landing on a pin, width by height: the widest and the tallest of the li1 to met1 vias, so
# that either lands clear of the other nets
LANDING = tuple(max(size[axis] for size in LANDINGS.values()) for axis in (0, 1))

# placements tried before the track search gives up
SEARCH_LIMIT = 200000


class Gate:
    def __init__(self, n, p=None, widths=(0.55, 0.84), pin=None, pads="first"):
        self.n, self.p = n, p or n
        self.widths = widths
        self.pin = pin
        # for the first gate of a pair: the gate that carries the crossing net's pad beside the other net's
        if pads not in ("first", "second"):
            raise LayoutError(f"a pair has its two pads on the first or the second gate, not {pads!r}")
        self.pads = pads
        self.x = None

    @property
    def split(self):
        return self.n != self.p


class Contact:
    def __init__(self, net, pin=None):
        self.net = net
        self.pin = pin
        self.x = None

    @property
    def rail(self):
        return self.net == "rail"


class Terminal:
    """A place where a net can take an mcon: its x, the tracks that its li1 can reach, and the pad it starts from."""

    def __init__(self, net, x, tracks, pad=None, pin=None):
        self.net, self.x, self.tracks, self.pad, self.pin = net, x, tuple(tracks), pad, pin


class Strips:
    def __init__(self, cell):
        self.cell = cell
        self.t, self.r = cell.t, cell.r
        self.strips = []
        self.terminals = []
        self.tracks = {}

    def strip(self, *items):
        if len(items) % 2 == 0 or not all(isinstance(item, Contact if k % 2 == 0 else Gate) for k, item in enumerate(items)):
            raise LayoutError(f"{self.cell.name}: a strip runs contact, gate, contact and so on, and ends on a contact")
        self.strips.append(items)

    # Placement

    def place(self):
        """Sets every column's x and returns the right edge of the last diffusion, with its spacing to the side."""
        t = self.t
        x = self.r["difftap.3"] / 2 + self.cell.edge()
        for number, items in enumerate(self.strips):
            if number:
                x += STRIP_GAP
            for k, item in enumerate(items):
                if k:
                    x += GATE_SPACING
                if item.pin:
                    x = t.x_track(math.ceil((x - t.x_track(0)) / t.site_width - 1e-6))
                x = self.r.snap(x)
                item.x = x
        last = self.r.snap(self.strips[-1][-1].x + self.cell.edge() + self.r["difftap.3"] / 2)
        if last > self.cell.width + 1e-9:
            raise LayoutError(f"{self.cell.name}: the strips need {last:.3f} um, more than {self.cell.width:g} um")
        return last

    # Devices

    def draw(self):
        cell = self.cell
        for items in self.strips:
            contacts, gates = items[0::2], items[1::2]
            for k, kind in enumerate("np"):
                cell.diffusion(kind, [c.x for c in contacts], [g.x for g in gates], [g.widths[k] for g in gates])
            for k, contact in enumerate(contacts):
                near = [g.widths for g in gates[max(0, k - 1):k + 1]]
                self._contact(contact, min(w[0] for w in near), min(w[1] for w in near))
        for items in self.strips:
            gates = items[1::2]
            k = 0
            while k < len(gates):
                if gates[k].split:
                    partner = gates[k + 1] if k + 1 < len(gates) else None
                    if partner is None or (partner.n, partner.p) != (gates[k].p, gates[k].n):
                        raise LayoutError(f"{cell.name}: the split gate {gates[k].n}/{gates[k].p} at {gates[k].x} has no partner")
                    self._pair(gates[k], partner)
                    k += 2
                else:
                    self._gate(gates[k])
                    k += 1

    def _contact(self, contact, width_n, width_p):
        cell = self.cell
        if contact.rail:
            cell.contact("n", contact.x, width_n, "VGND", reach=0.0)
            cell.contact("p", contact.x, width_p, "VPWR", reach=cell.height)
            return
        low = cell.contact("n", contact.x, width_n, contact.net)
        high = cell.contact("p", contact.x, width_p, contact.net)
        line = cell.vli(contact.x, low[1], high[3], contact.net)
        self.terminals.append(Terminal(contact.net, contact.x, self._fits(line[1], line[3]), pin=contact.pin))

    def _fits(self, low, high):
        """Tracks whose mcon lies on li1 that runs from low to high."""
        half = self.r["ct.1"] / 2
        return [k for k in range(1, self.t.tracks - 1) if low - 1e-9 <= self.t.y_track(k) - half and self.t.y_track(k) + half <= high + 1e-9]

    def _span(self):
        """How far li1 over a gate may run, clear by li.3 of the rails."""
        space, h = self.r["li.3"], self.cell.height
        return self.t.rail_li1 / 2 + space, h - self.t.rail_li1 / 2 - space

    def _gate(self, gate):
        cell = self.cell
        low, _ = cell.gate_span("n", gate.widths[0])
        _, high = cell.gate_span("p", gate.widths[1])
        cell.gate(gate.x, low, high)
        bottom, top = self._span()
        pad = self._pad_reach()
        # the pad sits on the track where it can, else at the nearest pad row with li1 up or down to the track
        tracks = [k for k in self._fits(bottom, top)
                  if bottom - 1e-9 <= self._clamp(self.t.y_track(k)) - pad and self._clamp(self.t.y_track(k)) + pad <= top + 1e-9]
        self.terminals.append(Terminal(gate.n, gate.x, tracks, pad="any", pin=gate.pin))

    def _clamp(self, y):
        return min(max(y, LOW_PAD), HIGH_PAD)

    def _pad_reach(self):
        return self.r["licon.1"] / 2 + self.r["li.5"]

    def _pair(self, first, second):
        cell, t = self.cell, self.t
        half = t.gate_length / 2
        low, _ = cell.gate_span("n", first.widths[0])
        _, high = cell.gate_span("p", first.widths[1])
        cell.box("poly", first.x - half, low, first.x + half, CROSS_Y + half)
        cell.box("poly", second.x - half, CROSS_Y - half, second.x + half, high)
        cell.box("poly", first.x - half, HIGH_PAD, first.x + half, high)
        cell.box("poly", second.x - half, low, second.x + half, LOW_PAD)
        # the crossing net's part and pad on each gate, then the other net's
        cross, other = first.n, first.p
        parts = {first: (LOW_PAD, HIGH_PAD), second: (HIGH_PAD, LOW_PAD)}
        cell.box("poly", first.x - half, CROSS_Y - half, second.x + half, CROSS_Y + half)
        both, lone = (first, second) if first.pads == "first" else (second, first)
        # The gate with both pads holds two li1 lines, one on the tracks up to the crossing and one on those a
        # track or more above it.
        tracks = self._fits(*self._span())
        below = [k for k in tracks if t.y_track(k) <= CROSS_Y + 1e-9]
        above = [k for k in tracks if t.y_track(k) >= CROSS_Y + t.pitch - 1e-9]
        cross_pad, other_pad = parts[both]
        self.terminals.append(Terminal(cross, both.x, below if cross_pad == LOW_PAD else above, pad=cross_pad, pin=both.pin))
        self.terminals.append(Terminal(other, both.x, below if other_pad == LOW_PAD else above, pad=other_pad))
        self.terminals.append(Terminal(other, lone.x, self._fits(*self._span()), pad=parts[lone][1], pin=lone.pin))

    # Routing

    def route(self, fixed=None):
        """Chooses a track for every net that has terminals in more than one column or a pin, and draws it."""
        nets = {}
        for terminal in self.terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        wanted = {net: terms for net, terms in nets.items() if len({term.x for term in terms}) > 1 or any(term.pin for term in terms)}
        lone = [net for net, terms in nets.items() if net not in wanted and any(term.pad is not None for term in terms)]
        if lone:
            raise LayoutError(f"{self.cell.name}: the gates of {', '.join(sorted(lone))} reach no other column and no pin")
        options = {}
        for net, terms in wanted.items():
            common = set(range(1, self.t.tracks - 1))
            if any(term.pin for term in terms):
                common -= self._near_rails()
            for term in terms:
                common &= set(term.tracks)
            if fixed and net in fixed:
                common &= {fixed[net]}
            if not common:
                raise LayoutError(f"{self.cell.name}: no one track reaches every terminal of {net} "
                                  f"({', '.join(f'{term.x:.3f}: {list(term.tracks)}' for term in terms)})")
            middle = (self.t.tracks - 1) / 2
            options[net] = sorted(common, key=lambda k: abs(k - middle))
        order = sorted(wanted, key=lambda net: (len(options[net]), -self._width(wanted[net])))
        placed, count = {}, [0]

        def search(index):
            if index == len(order):
                return True
            net = order[index]
            for track in options[net]:
                count[0] += 1
                if count[0] > SEARCH_LIMIT:
                    raise LayoutError(f"{self.cell.name}: no track plan within {SEARCH_LIMIT} placements")
                boxes = self._boxes(wanted[net], track)
                if all(not self._clash(boxes, other) for other in placed.values()):
                    placed[net] = boxes
                    self.tracks[net] = track
                    if search(index + 1):
                        return True
                    del placed[net]
                    del self.tracks[net]
            return False

        if not search(0):
            raise LayoutError(f"{self.cell.name}: no track plan keeps every net clear of the others")
        for net in order:
            self._draw_net(net, wanted[net], self.tracks[net])
        return dict(self.tracks)

    def _near_rails(self):
        """Tracks on which a landing comes within m1.2 of a rail's met1."""
        reach = LANDING[1] / 2 + self.t.rail_met1 / 2 + self.r["m1.2"]
        return {k for k in range(self.t.tracks)
                if min(self.t.y_track(k), self.cell.height - self.t.y_track(k)) < reach - 1e-9}

    def _width(self, terms):
        xs = [term.x for term in terms]
        return max(xs) - min(xs)

    def _boxes(self, terms, track):
        """met1 and mcon boxes of a net on a track: ("m", box) for met1, ("c", box) for mcons."""
        y = self.t.y_track(track)
        half_ct = self.r["ct.1"] / 2
        long, short = half_ct + self.r["m1.5"], half_ct + self.r["m1.4"]
        xs = sorted({term.x for term in terms})
        for left, right in zip(xs, xs[1:]):
            if right - left < 2 * half_ct + self.r["ct.2"] - 1e-9:
                raise LayoutError(f"{self.cell.name}: two terminals of {terms[0].net} at {left} and {right} are too close for two mcons")
        boxes = []
        if len(xs) > 1:
            boxes.append(("m", (xs[0], y - self.r["m1.1"] / 2, xs[-1], y + self.r["m1.1"] / 2)))
            for x in xs:
                boxes.append(("m", (x - long, y - short, x + long, y + short)))
                boxes.append(("c", (x - half_ct, y - half_ct, x + half_ct, y + half_ct)))
        for x in sorted({term.x for term in terms if term.pin}) if len(xs) > 1 else xs:
            boxes.append(("m", (x - LANDING[0] / 2, y - LANDING[1] / 2, x + LANDING[0] / 2, y + LANDING[1] / 2)))
        return boxes

    def _clash(self, mine, theirs):
        rules = {"m": self.r["m1.2"], "c": self.r["ct.2"]}
        for kind, box in mine:
            for other_kind, other in theirs:
                if kind != other_kind:
                    continue
                dx = max(other[0] - box[2], box[0] - other[2])
                dy = max(other[1] - box[3], box[1] - other[3])
                if dx < rules[kind] - 1e-9 and dy < rules[kind] - 1e-9:
                    return True
        return False

    def _draw_net(self, net, terms, track):
        cell, r = self.cell, self.r
        y = self.t.y_track(track)
        pad, half_ct = self._pad_reach(), r["ct.1"] / 2
        for term in terms:
            if term.pad is None:
                continue
            pad_y = self._clamp(y) if term.pad == "any" else term.pad
            cell.poly_contact(term.x, pad_y, net)
            cell.vli(term.x, min(pad_y - pad, y - half_ct), max(pad_y + pad, y + half_ct), net)
        xs = sorted({term.x for term in terms})
        if len(xs) > 1:
            for x in xs:
                cell.mcon(x, y, net, along="x")
            cell.met1(xs[0], y - r["m1.1"] / 2, xs[-1], y + r["m1.1"] / 2, net)
        for term in terms:
            if term.pin:
                cell.pin(net, term.x, y, term.pin)
