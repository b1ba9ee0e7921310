"""Row template"""

from dataclasses import dataclass, fields, replace

GRID = 0.005


class TemplateError(ValueError):
    pass


# Kit layout rules the template meets, in um (SG13G2 Layout Rules, sections 5 and 8.1)
RULES = {
    "Act.b": 0.21,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c.digibnd": 0.05,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Gat.a3": 0.45,
    "Gat.a4": 0.40,
    "Gat.b1": 0.25,
    "Gat.c": 0.18,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.e": 0.22,
    "NW.c1.digibnd": 0.31,
    "NW.d1.digibnd": 0.31,
    "NW.e1.digibnd": 0.24,
    "NW.f1.digibnd": 0.24,
    "NW.a": 0.62,
    "pSD.a": 0.31,
    "pSD.c": 0.18,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i1": 0.40,
    "pSD.l": 0.25,
    "pSD.j1": 0.40,
    "TGO.a": 0.27,
    "TGO.c": 0.34,
    "V1.a": 0.19,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "LU.a": 20.0,
    "LU.b": 20.0,
}

# Routing pitches of the kit's technology LEF
METAL1_PITCH = 0.42
METAL2_PITCH = 0.48


@dataclass(frozen=True)
class Template:
    kit: str = "ihp-sg13g2"
    site: str = "damask_site"
    height: float = 5.04
    site_width: float = 0.48
    rail_width: float = 0.44
    metal2_track_offset: float = 0.24
    column_pitch: float = 0.96
    first_column: float = 0.24
    nmos_length: float = 0.45
    pmos_length: float = 0.40
    nmos_bottom: float = 0.40
    nmos_top_limit: float = 1.70
    pmos_bottom_limit: float = 2.92
    pmos_top: float = 4.64
    nwell_bottom: float = 2.38
    psd_bottom: float = 2.52
    pad_y: float = 1.98
    pad_width: float = 0.26
    pad_height: float = 0.36
    jog_y: float = 2.47
    wire_width: float = 0.26
    contact: float = 0.16
    contact_space: float = 0.18
    activ_enclosure: float = 0.05
    tap_tie_width: float = 0.28
    tap_substrate_tie: float = 0.50
    tap_well_tie: float = 0.70
    tap_psd_margin: float = 0.10
    tap_width: float = 0.96
    tap_pitch_limit: float = 40.0
    # Tap pitch of a block's inner rows in tap widths, from which the block flow
    # takes its tap distance
    tap_pitch_widths: int = 39

    @property
    def activ_margin(self):
        """Activ edge to the cell side, for the outermost contact column"""
        return self.first_column - self.contact / 2 - self.activ_enclosure

    @property
    def tap_pitch(self):
        """Distance from tap to tap in a block's inner rows"""
        return round(self.tap_pitch_widths * self.tap_width, 3)

    @property
    def tap_distance(self):
        """The distance that OpenROAD's tapcell takes to set inner-row taps one pitch apart"""
        return round(self.tap_pitch / 2, 3)

    @property
    def widest_cell(self):
        """Room between two taps of an inner row"""
        return round(self.tap_pitch - self.tap_width, 3)

    @property
    def edge_room(self):
        """Room between two taps of a core's top or bottom row

        tapcell sets those rows' taps half the pitch apart, rounded down to
        whole tap widths.
        """
        return round((self.tap_pitch_widths // 2 - 1) * self.tap_width, 3)

    def metal2_tracks(self, width):
        """Metal2 track x positions inside a cell of this width"""
        tracks = []
        x = self.metal2_track_offset
        while x < width - 1e-9:
            tracks.append(round(x, 3))
            x += self.site_width
        return tracks

    def column_x(self, index):
        return round(self.first_column + index * self.column_pitch, 3)

    def gate_x(self, index):
        return round(self.first_column + (index + 0.5) * self.column_pitch, 3)

    def cell_width(self, gates):
        return round(gates * self.column_pitch + 2 * self.first_column, 3)

    def check_width(self, width):
        """Refuse a cell width off the site grid or wider than the room between two taps"""
        sites = width / self.site_width
        if abs(sites - round(sites)) > 1e-6:
            raise TemplateError(f"cell width {width} um is not a multiple of the site width {self.site_width} um")
        if width > self.widest_cell + 1e-9:
            raise TemplateError(f"cell width {width} um is more than the {self.widest_cell} um between two taps "
                                "of a block's inner row")

    def validate(self):
        """Check every number against the rule it records"""
        rule = RULES
        problems = []

        def need(condition, text):
            if not condition:
                problems.append(text)

        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, float):
                need(value > 0, f"{field.name} = {value} must be positive")
                need(abs(value / GRID - round(value / GRID)) < 1e-6, f"{field.name} = {value} is off the {GRID} um grid")
        if problems:
            raise TemplateError("; ".join(problems))

        tracks = self.height / METAL1_PITCH
        need(abs(tracks - round(tracks)) < 1e-6, f"height {self.height} um is not a whole number of Metal1 tracks of {METAL1_PITCH} um")
        need(abs(self.site_width - METAL2_PITCH) < 1e-9, f"site width {self.site_width} um differs from the Metal2 pitch {METAL2_PITCH} um")
        steps = self.column_pitch / self.site_width
        need(abs(steps - round(steps)) < 1e-6, f"column pitch {self.column_pitch} um is off the site grid")
        need(self.rail_width >= rule["M1.a"], f"rail width {self.rail_width} um is under M1.a {rule['M1.a']} um")
        rail_inner = self.rail_width / 2 + rule["M1.e"] + rule["M1.c1"]
        need(rail_inner + self.contact + self.activ_enclosure <= self.nmos_top_limit + 1e-9,
             f"rail width {self.rail_width} um leaves no room for an NMOS contact (M1.e)")
        need(self.height - rail_inner - self.contact - self.activ_enclosure >= self.pmos_bottom_limit - 1e-9,
             f"rail width {self.rail_width} um leaves no room for a PMOS contact (M1.e)")
        need(self.rail_width < self.height / 2, f"rail width {self.rail_width} um is wider than the height allows")
        need(self.nmos_length >= rule["Gat.a3"], f"NMOS length {self.nmos_length} um is under Gat.a3")
        need(self.pmos_length >= rule["Gat.a4"], f"PMOS length {self.pmos_length} um is under Gat.a4")
        need(self.contact == rule["Cnt.a"], f"contact {self.contact} um differs from Cnt.a")
        need(self.contact_space >= rule["Cnt.b"], f"contact space {self.contact_space} um is under Cnt.b")
        need(self.activ_enclosure >= rule["Cnt.c.digibnd"], f"activ enclosure {self.activ_enclosure} um is under Cnt.c")
        gate = max(self.nmos_length, self.pmos_length)
        need(self.contact + 2 * rule["Cnt.f"] + gate <= self.column_pitch + 1e-9,
             f"column pitch {self.column_pitch} um leaves under Cnt.f between contact and gate")
        need(2 * self.activ_margin >= rule["Act.b"] - 1e-9,
             f"activ {self.activ_margin} um from the cell side gives abutted activ under Act.b {rule['Act.b']} um")
        need(self.nmos_bottom >= rule["TGO.c"] - 1e-9, f"NMOS bottom {self.nmos_bottom} um is inside TGO.c of the band edge")
        need(self.height - self.pmos_top >= rule["TGO.c"] - 1e-9, f"PMOS top {self.pmos_top} um is inside TGO.c of the band edge")
        need(self.column_pitch - gate >= rule["Gat.b1"] - 1e-9, f"column pitch {self.column_pitch} um puts gates inside Gat.b1")
        need(self.height - self.pmos_top >= rule["NW.c1.digibnd"], f"PMOS top {self.pmos_top} um is inside NW.c1 of the well edge")
        need(self.nwell_bottom - self.nmos_top_limit >= rule["NW.d1.digibnd"] - 1e-9, "NWell edge is inside NW.d1 of the NMOS region")
        need(self.pmos_bottom_limit - self.nwell_bottom >= rule["NW.c1.digibnd"] - 1e-9, "NWell edge is inside NW.c1 of the PMOS region")
        need(self.height - self.nwell_bottom >= rule["NW.a"], "NWell is under NW.a")
        need(self.psd_bottom - self.nmos_top_limit >= rule["pSD.j1"] - 1e-9, "pSD edge is inside pSD.j1 of the NMOS gates")
        need(self.pmos_bottom_limit - self.psd_bottom >= rule["pSD.i1"] - 1e-9, "pSD edge is inside pSD.i1 of the PMOS gates")
        pad_bottom = self.pad_y - self.contact / 2
        pad_top = self.pad_y + self.contact / 2
        need(pad_bottom - self.nmos_top_limit >= rule["Cnt.e"] - 1e-9, "gate contact is inside Cnt.e of the NMOS region")
        need(self.pmos_bottom_limit - pad_top >= rule["Cnt.e"] - 1e-9, "gate contact is inside Cnt.e of the PMOS region")
        need(self.column_pitch / 2 - self.pad_width / 2 - self.wire_width / 2 >= rule["M1.b"] - 1e-9,
             "gate pad is inside M1.b of the contact columns")
        jog_bottom = self.jog_y - self.wire_width / 2
        jog_top = self.jog_y + self.wire_width / 2
        need(jog_bottom - (self.pad_y + self.pad_height / 2) >= rule["M1.b"] - 1e-9, "jog is inside M1.b of the gate pads")
        need(self.pmos_bottom_limit + self.activ_enclosure - rule["M1.c1"] - jog_top >= rule["M1.b"] - 1e-9,
             "jog is inside M1.b of the PMOS contacts")
        via = rule["V1.a"] + 2 * rule["V1.c"]
        need(self.pad_width >= via and self.wire_width >= via, f"pins narrower than a Via1 with its enclosure ({via} um)")
        need(self.pad_height >= rule["V1.a"] + 2 * rule["V1.c1"], "gate pad shorter than a Via1 with its end enclosure")
        need(self.tap_pitch_limit <= 2 * min(rule["LU.a"], rule["LU.b"]) + 1e-9, "tap pitch is over twice the LU.a or LU.b distance")
        if not isinstance(self.tap_pitch_widths, int):
            raise TemplateError(f"tap pitch of {self.tap_pitch_widths} tap widths is not a whole number")
        need(self.edge_room > 0, f"tap pitch of {self.tap_pitch_widths} tap widths leaves no room between the taps "
                                 "of a core's top and bottom rows")
        need(self.tap_pitch <= self.tap_pitch_limit + 1e-9,
             f"tap pitch {self.tap_pitch} um is over the {self.tap_pitch_limit} um that LU.a and LU.b allow")
        tie_side = (self.tap_width - self.tap_tie_width) / 2
        need(self.pmos_top - self.tap_well_tie - self.nwell_bottom >= rule["NW.e1.digibnd"] - 1e-9, "well tie is inside NW.e1 of the well edge")
        need(self.nwell_bottom - self.nmos_bottom - self.tap_substrate_tie >= rule["NW.f1.digibnd"] - 1e-9, "substrate tie is inside NW.f1 of the well")
        need(tie_side - self.tap_psd_margin + self.activ_margin >= rule["pSD.d"] - 1e-9, "tap's pSD is inside pSD.d of a neighbour's NMOS")
        need(self.nmos_bottom - self.tap_psd_margin >= 0, "tap's pSD crosses the cell's bottom edge")
        tie_cut = self.contact + 2 * self.activ_enclosure
        need(self.tap_tie_width >= tie_cut - 1e-9, "ties are narrower than a contact with its enclosure")
        low = self.rail_width / 2 + rule["M1.e"] + rule["M1.c1"]
        need(self.nmos_bottom + self.tap_substrate_tie - self.activ_enclosure - max(low, self.nmos_bottom + self.activ_enclosure) >= self.contact - 1e-9,
             "substrate tie holds no contact")
        need(self.tap_well_tie >= tie_cut - 1e-9, "well tie holds no contact")
        hole = (self.tap_tie_width + 2 * rule["pSD.d1"]) * (self.tap_well_tie + 2 * rule["pSD.d1"])
        need(hole >= rule["pSD.l"] - 1e-9, f"pSD hole over the well tie, {hole:.3f} um2, is under pSD.l")
        need((self.tap_width - self.tap_tie_width) / 2 - rule["pSD.d1"] >= rule["pSD.a"] - 1e-9,
             "pSD beside the well tie is under pSD.a")
        need(self.height - self.pmos_top - rule["pSD.d1"] >= rule["pSD.a"] - 1e-9, "pSD above the well tie is under pSD.a")
        try:
            self.check_width(self.tap_width)
        except TemplateError as error:
            problems.append(f"tap: {error}")
        if problems:
            raise TemplateError("; ".join(problems))
        return self


TEMPLATE = Template()


def template(**changes):
    """The template with some numbers changed, validated"""
    return replace(TEMPLATE, **changes).validate()
