# Row template

import math
from dataclasses import dataclass

from .rules import GATE_LENGTH, rule, snap, snap_up

ROW_HEIGHT = 5.04
SITE_NAME = "AmplegateSite"
SITE_WIDTH = 0.48
METAL1_PITCH = 0.42
METAL1_OFFSET = 0.0
METAL2_PITCH = 0.48
METAL2_OFFSET = 0.24

RAIL_WIDTH = 0.48
NMOS_BOTTOM = 0.30
PMOS_TOP = 4.72
WELL_BOTTOM = 2.52
NWELL_OVERHANG = 0.24
PSD_OVERHANG = 0.08

# Kit unit inverter (sg13g2_inv_1 netlist)
UNIT_NMOS_WIDTH = 0.74
UNIT_PMOS_WIDTH = 1.12
PMOS_RATIO = 1.5

WF_MIN = 0.40
WF_MAX = 1.20
WF_DEFAULT = 1.00

# Activ either side of a contact column, and the TAP cell, whose ties lie across its middle
DIFFUSION_REACH = rule("Cnt.a") / 2 + rule("Cnt.c")
TAP_WIDTH = 0.96

# Widest cell that a TAP on each side ties: its middle lies within LU.a of a tie
TIED_WIDTH = round(math.floor(round(2 * (rule("LU.a") - (TAP_WIDTH / 2 - DIFFUSION_REACH)) / SITE_WIDTH, 6)) * SITE_WIDTH, 3)

# Half of each spacing rule, kept from the side edges
EDGE_KEEP = {
    "Activ": rule("Act.b") / 2,
    "GatPoly": rule("Gat.b") / 2,
    "Metal1": rule("M1.b") / 2,
    "Metal2": round(rule("M2.b") / 2, 3),
}

# Metal1 wire on a channel track: wide enough for a Via1 with its enclosure
TRACK_WIDTH = rule("V1.a") + 2 * rule("V1.c")
STRAP_WIDTH = rule("Cnt.a")
VIA_STRAP_WIDTH = rule("V1.a") + 2 * rule("V1.c")
VIA_PITCH = 0.41

# Via1 landing on a strap: the via with its end caps, or the length that holds the Metal1 area
VIA_LANDING = rule("V1.a") + 2 * rule("V1.c1")
AREA_LANDING = snap_up(rule("M1.d") / VIA_STRAP_WIDTH)

CONTACT = rule("Cnt.a")
CONTACT_PITCH = rule("Cnt.a") + rule("Cnt.b")
PAD = rule("Cnt.a") + 2 * rule("Cnt.d")

# Gate pitches
GATE_PITCH_CONTACT = GATE_LENGTH + 2 * rule("Cnt.f") + rule("Cnt.a")
GATE_PITCH_SAME_TRACK = PAD + rule("Gat.b")
GATE_PITCH_OTHER_TRACK = 0.435

# Gate end cap
GATE_END = rule("Gat.c")


@dataclass(frozen=True)
class Clearance:
    """A named spacing across the channel between shapes of two kinds."""
    name: str
    kinds: tuple
    value: float


# Spacings across the channel, each under the rule it keeps. Strap ends follow Wf while the
# tracks stay on the Metal1 pitch, so these gaps change from one Wf to the next. A vertical
# pin reaches VIA_LANDING / 2 past its tracks, further than a track wire does, so it keeps
# its own entry.
CLEARANCES = (
    Clearance("M1.b", ("strap", "rail"), rule("M1.b")),
    Clearance("M1.b", ("track", "strap"), rule("M1.b")),
    Clearance("M1.b", ("pin", "strap"), rule("M1.b")),
    Clearance("Cnt.e", ("pad", "activ"), rule("Cnt.e")),
)


def clearance(kinds, clearances=CLEARANCES):
    """The spacing of the named entry between two kinds of Metal1."""
    found = [entry.value for entry in clearances if entry.kinds == tuple(kinds)]
    if not found:
        raise KeyError(f"no clearance between {' and '.join(kinds)} in the table")
    return max(found)


def clearance_name(kinds, clearances=CLEARANCES):
    return next(entry.name for entry in clearances if entry.kinds == tuple(kinds))


class TemplateError(ValueError):
    pass


def on_grid(value):
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


def check_finger_width(wf):
    if not isinstance(wf, (int, float)) or isinstance(wf, bool) or math.isnan(wf):
        raise TemplateError(f"finger width {wf!r} is not a number")
    if wf < WF_MIN - 1e-9 or wf > WF_MAX + 1e-9:
        raise TemplateError(
            f"finger width {wf:g} um is outside {WF_MIN:.2f} to {WF_MAX:.2f} um: below it no drain "
            "contact keeps its spacing to the VSS rail, above it the channel between the Activ regions is too narrow to route")
    if not on_grid(wf):
        raise TemplateError(f"finger width {wf:g} um is off the 5 nm grid")
    return round(wf, 3)


def wf_text(wf):
    """Wf to 0.01 um, or to 0.001 um where it lies off the 0.01 um grid."""
    return f"{wf:.3f}" if round(wf * 1000) % 10 else f"{wf:.2f}"


def finger_count(drive, wf):
    """Fingers of every transistor of a stage of this drive."""
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise TemplateError(f"drive {drive!r} must be a whole number of 1 or more")
    return math.ceil(round(drive * UNIT_NMOS_WIDTH / wf, 6))


def pmos_finger_width(wf):
    return snap(PMOS_RATIO * wf + 1e-9)


@dataclass(frozen=True)
class Column:
    """Contact rows of one diffusion column: (bottom, top) of every contact."""
    contacts: tuple

    @property
    def bottom(self):
        return self.contacts[0][0]

    @property
    def top(self):
        return self.contacts[-1][1]


def _contact_rows(low, high):
    count = int((high - low + rule("Cnt.b")) / CONTACT_PITCH + 1e-9)
    if count < 1:
        return None
    span = count * CONTACT + (count - 1) * rule("Cnt.b")
    start = snap(low + (high - low - span) / 2)
    return Column(tuple((snap(start + n * CONTACT_PITCH), snap(start + n * CONTACT_PITCH + CONTACT))
                        for n in range(count)))


def _landing(strap, rail_keep, toward):
    """(bottom, top) of the Metal1 under a strap's Via1, at the strap's channel end.

    The landing is the via with its end caps where strap and landing together hold M1.d,
    and AREA_LANDING long otherwise, run from the rail's spacing toward the channel."""
    low, high = strap
    overlap = min(high - low, VIA_LANDING)
    area = (high - low) * STRAP_WIDTH + VIA_LANDING * VIA_STRAP_WIDTH - overlap * STRAP_WIDTH
    length = VIA_LANDING if area >= rule("M1.d") - 1e-9 else AREA_LANDING
    if toward > 0:
        top = max(high, rail_keep + length)
        return snap(top - length), snap(top)
    bottom = min(low, rail_keep - length)
    return snap(bottom), snap(bottom + length)


class Template:
    """Every number of the row template at one finger width."""

    def __init__(self, wf=WF_DEFAULT, clearances=CLEARANCES):
        self.wf = check_finger_width(wf)
        self.clearances = tuple(clearances)
        self.wp = pmos_finger_width(self.wf)
        self.height = ROW_HEIGHT
        self.nmos = (NMOS_BOTTOM, snap(NMOS_BOTTOM + self.wf))
        self.pmos = (snap(PMOS_TOP - self.wp), PMOS_TOP)
        self.vss_rail = (-RAIL_WIDTH / 2, RAIL_WIDTH / 2)
        self.vdd_rail = (ROW_HEIGHT - RAIL_WIDTH / 2, ROW_HEIGHT + RAIL_WIDTH / 2)
        self.well_bottom = WELL_BOTTOM

        # contact rows of the four kinds of diffusion column
        enclose, space, cap = rule("Cnt.c"), clearance(("strap", "rail"), self.clearances), rule("M1.c1")
        self.nmos_rail = _contact_rows(self.nmos[0] + enclose, self.nmos[1] - enclose)
        self.nmos_inner = _contact_rows(max(self.nmos[0] + enclose, self.vss_rail[1] + space + cap),
                                        self.nmos[1] - enclose)
        self.pmos_rail = _contact_rows(self.pmos[0] + enclose, self.pmos[1] - enclose)
        self.pmos_inner = _contact_rows(self.pmos[0] + enclose,
                                        min(self.pmos[1] - enclose, self.vdd_rail[0] - space - cap))
        if not all((self.nmos_rail, self.nmos_inner, self.pmos_rail, self.pmos_inner)):
            raise TemplateError(f"finger width {self.wf:g} um leaves no room for a drain contact")

        # Via1 landings on the off-rail straps, kept M1.b from the rails
        self.nmos_landing = _landing((self.nmos_inner.bottom - cap, self.nmos_inner.top + cap),
                                     self.vss_rail[1] + space, 1)
        self.pmos_landing = _landing((self.pmos_inner.bottom - cap, self.pmos_inner.top + cap),
                                     self.vdd_rail[0] - space, -1)
        self.nmos_via = snap(self.nmos_landing[1] - VIA_LANDING / 2)
        self.pmos_via = snap(self.pmos_landing[0] + VIA_LANDING / 2)

        # strap and landing ends, with their end caps
        self.nmos_strap_top = snap(max(self.nmos_rail.top + cap, self.nmos_inner.top + cap, self.nmos_landing[1]))
        self.pmos_strap_bottom = snap(min(self.pmos_rail.bottom - cap, self.pmos_inner.bottom - cap,
                                          self.pmos_landing[0]))

        # strap ends that face the channel, by kind: (bottom, top) of the NMOS and PMOS straps
        self.straps = {
            "n": {"rail": (self.vss_rail[1], snap(self.nmos_rail.top + cap)),
                  "inner": (snap(self.nmos_inner.bottom - cap), snap(self.nmos_inner.top + cap)),
                  "landing": self.nmos_landing},
            "p": {"rail": (snap(self.pmos_rail.bottom - cap), self.vdd_rail[0]),
                  "inner": (snap(self.pmos_inner.bottom - cap), snap(self.pmos_inner.top + cap)),
                  "landing": self.pmos_landing},
        }

        # channel between the Activ regions
        keep = clearance(("track", "strap"), self.clearances)
        self.channel = (self.nmos[1], self.pmos[0])
        self.tracks = tuple(
            y for y in self._track_centres()
            if y - TRACK_WIDTH / 2 >= self.nmos_strap_top + keep - 1e-9
            and y + TRACK_WIDTH / 2 <= self.pmos_strap_bottom - keep + 1e-9)
        reach = CONTACT / 2 + clearance(("pad", "activ"), self.clearances)
        self.pad_tracks = tuple(
            y for y in self._track_centres()
            if y - reach >= self.nmos[1] - 1e-9 and y + reach <= self.pmos[0] + 1e-9)

    def _track_centres(self):
        first = math.ceil(self.channel[0] / METAL1_PITCH)
        last = math.floor(self.channel[1] / METAL1_PITCH)
        return [snap(n * METAL1_PITCH) for n in range(first, last + 1)]

    def width_for(self, extent):
        """Cell width in whole sites that holds drawn content up to x = extent."""
        return round(math.ceil(round(extent / SITE_WIDTH, 6)) * SITE_WIDTH, 3)

    def metal2_tracks(self, width):
        count = int(round((width - METAL2_OFFSET) / METAL2_PITCH + 0.5))
        return [snap(METAL2_OFFSET + n * METAL2_PITCH) for n in range(count)
                if METAL2_OFFSET + n * METAL2_PITCH < width]

    def table(self):
        """(item, value, rule) rows for the template document."""
        return [
            ("Row height", f"{self.height:.2f}", ""),
            ("Site", f"{SITE_NAME}, {SITE_WIDTH:.2f} x {self.height:.2f}", ""),
            ("NMOS Activ", f"{self.nmos[0]:.2f} to {self.nmos[1]:.2f}", "Act.b"),
            ("PMOS Activ", f"{self.pmos[0]:.2f} to {self.pmos[1]:.2f}", "NW.c, pSD.i"),
            ("Channel tracks", ", ".join(f"{y:.2f}" for y in self.tracks), "M1.b"),
            ("Gate pad tracks", ", ".join(f"{y:.2f}" for y in self.pad_tracks), "Cnt.e"),
        ]
