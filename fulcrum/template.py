"""The 12-track cell template: row height, tracks, rails, wells and implant bands."""

from .rules import RuleError, Rules


# floating-point allowance, so that a value exactly at a rule's limit passes
SLACK = 1e-9


class TemplateError(Exception):
    pass


class Template:
    def __init__(self, rules=None):
        self.rules = rules = rules or Rules()
        value = rules.template
        self.site = value("site", str)
        self.site_width = value("site_width")
        self.pitch = value("track_pitch")
        self.tracks = value("tracks", int)
        self.track_offset = value("track_offset")
        self.height = rules.snap(self.tracks * self.pitch)
        self.rail_met1 = value("rail_met1")
        self.rail_li1 = value("rail_li1")
        self.gate_length = value("gate_length")
        self.max_width = value("max_width_um")
        self.y_ndiff = value("y_ndiff")
        self.y_pdiff = value("y_pdiff")
        self.n_top_max = value("n_top_max")
        self.p_bottom_min = value("p_bottom_min")
        self.nwell_bottom = value("nwell_bottom")
        self.nwell_overhang = value("nwell_overhang")
        self.implant_overhang = value("implant_overhang")
        self.contact_rows = sorted(value("contact_rows", list))

        half = rules["licon.1"] / 2
        self.psdm_bottom = rules.snap_up(self.contact_rows[-1] + half + rules["licon.9"])
        self.lvtn_top = rules.snap_up(self.n_top_max + rules["lvtn.4b"])
        self.npc_bottom = rules.snap(self.contact_rows[0] - half - rules["licon.15"])
        self.npc_top = rules.snap(self.contact_rows[-1] + half + rules["licon.15"])
        self._check(half)

    def _check(self, half):
        rules, problems = self.rules, []

        def need(ok, text):
            if not ok:
                problems.append(text)

        need(self.p_bottom_min >= self.psdm_bottom + rules["psd.5a"] - SLACK, "PMOS diffusion lies within psd.5a of the psdm edge")
        need(self.nwell_bottom >= self.n_top_max + rules["difftap.9"] - SLACK, "NMOS diffusion lies within difftap.9 of the n-well")
        need(self.nwell_bottom <= self.p_bottom_min - rules["difftap.8"] + SLACK, "PMOS diffusion is not enclosed by difftap.8 of n-well")
        need(self.lvtn_top < self.nwell_bottom, "the lvtn band reaches the n-well")
        need(self.lvtn_top + rules["lvtn.1a"] <= self.p_bottom_min + SLACK, "the lvtn band comes near the PMOS gates")
        need(self.contact_rows[0] - half - self.n_top_max >= rules["licon.14"] - SLACK, "a poly contact lies within licon.14 of NMOS diffusion")
        need(self.npc_bottom - (self.n_top_max - rules["licon.5c"]) >= rules["licon.4"] - SLACK, "npc lies within licon.4 of an NMOS contact")
        need(self.p_bottom_min + rules["licon.5c"] - self.npc_top >= rules["licon.4"] - SLACK, "npc lies within licon.4 of a PMOS contact")
        need(self.n_top_max - self.y_ndiff >= rules["difftap.2"] - SLACK, "no room for the narrowest NMOS")
        need(self.y_pdiff - self.p_bottom_min >= rules["difftap.2"] - SLACK, "no room for the narrowest PMOS")
        need(self.height - self.nwell_bottom + self.nwell_overhang >= rules["nwell.1"] - SLACK, "the n-well is narrower than nwell.1")
        for value in (self.height, self.y_ndiff, self.y_pdiff, self.nwell_bottom, *self.contact_rows):
            need(abs(self.rules.snap(value) - value) < SLACK, f"{value} is off the {self.rules.grid} um grid")
        if problems:
            raise TemplateError("; ".join(problems))

    # Cell size

    def width(self, sites):
        if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
            raise TemplateError(f"{sites!r} is not a whole number of sites")
        width = self.rules.snap(sites * self.site_width)
        if width > self.max_width + SLACK:
            raise TemplateError(f"{sites} sites make {width:g} um, wider than {self.max_width:g} um")
        return width

    def sites(self, width):
        count = round(width / self.site_width)
        if count < 1 or abs(count * self.site_width - width) > 1e-6:
            raise TemplateError(f"{width:g} um is not a whole number of {self.site_width:g} um sites")
        return count

    # Routing grid

    def x_track(self, k):
        return self.rules.snap(self.site_width / 2 + k * self.site_width)

    def y_track(self, k):
        return self.rules.snap(self.track_offset + k * self.pitch)

    def on_x_track(self, x):
        k = (x - self.site_width / 2) / self.site_width
        return abs(k - round(k)) < 1e-6

    def on_y_track(self, y):
        k = (y - self.track_offset) / self.pitch
        return abs(k - round(k)) < 1e-6 and 0 <= round(k) < self.tracks

    def mirrored(self, x, y, width, flip_x=False, flip_y=False):
        """A point of a cell of this width placed with a mirror about its vertical or horizontal axis."""
        return (self.rules.snap(width - x) if flip_x else x, self.rules.snap(self.height - y) if flip_y else y)


__all__ = ["Template", "TemplateError", "RuleError"]
