# SG13G2 layers and layout rules
#
# Values are taken from the SG13G2 layout rules, chapter 5 (layer rules)
# and chapter 7.2 (latch-up).  Every length is in um.

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    section: str
    text: str


_TABLE = [
    # NWell, section 5.1
    Rule("NW.a", 0.62, "5.1", "NWell width"),
    Rule("NW.b", 0.62, "5.1", "NWell space or notch, same net"),
    Rule("NW.c", 0.31, "5.1", "NWell enclosure of P+Activ"),
    Rule("NW.d", 0.31, "5.1", "NWell space to external N+Activ"),
    Rule("NW.e", 0.24, "5.1", "NWell enclosure of NWell tie"),
    Rule("NW.f", 0.24, "5.1", "NWell space to substrate tie"),

    # Activ, section 5.5
    Rule("Act.a", 0.15, "5.5", "Activ width"),
    Rule("Act.b", 0.21, "5.5", "Activ space or notch"),
    Rule("Act.c", 0.23, "5.5", "Activ drain or source extension"),
    Rule("Act.d", 0.122, "5.5", "Activ area (um2)"),

    # GatPoly, section 5.8
    Rule("Gat.a", 0.13, "5.8", "GatPoly width"),
    Rule("Gat.b", 0.18, "5.8", "GatPoly space or notch"),
    Rule("Gat.c", 0.18, "5.8", "GatPoly extension over Activ"),
    Rule("Gat.d", 0.07, "5.8", "GatPoly space to Activ"),
    Rule("Gat.e", 0.09, "5.8", "GatPoly area (um2)"),

    # pSD, section 5.10
    Rule("pSD.a", 0.31, "5.10", "pSD width"),
    Rule("pSD.b", 0.31, "5.10", "pSD space or notch"),
    Rule("pSD.c", 0.18, "5.10", "pSD enclosure of P+Activ in NWell"),
    Rule("pSD.c1", 0.03, "5.10", "pSD enclosure of P+Activ in PWell"),
    Rule("pSD.d", 0.18, "5.10", "pSD space to unrelated N+Activ in PWell"),
    Rule("pSD.d1", 0.03, "5.10", "pSD space to N+Activ in NWell"),
    Rule("pSD.i", 0.30, "5.10", "pSD enclosure of PFET gate"),
    Rule("pSD.j", 0.30, "5.10", "pSD space to NFET gate"),
    Rule("pSD.k", 0.25, "5.10", "pSD area (um2)"),

    # Cont, section 5.14
    Rule("Cnt.a", 0.16, "5.14", "Cont width"),
    Rule("Cnt.b", 0.18, "5.14", "Cont space"),
    Rule("Cnt.c", 0.07, "5.14", "Activ enclosure of Cont"),
    Rule("Cnt.d", 0.07, "5.14", "GatPoly enclosure of Cont"),
    Rule("Cnt.e", 0.14, "5.14", "Cont on GatPoly space to Activ"),
    Rule("Cnt.f", 0.11, "5.14", "Cont on Activ space to GatPoly"),

    # Metal1, section 5.16
    Rule("M1.a", 0.16, "5.16", "Metal1 width"),
    Rule("M1.b", 0.18, "5.16", "Metal1 space or notch"),
    Rule("M1.c", 0.00, "5.16", "Metal1 enclosure of Cont"),
    Rule("M1.c1", 0.05, "5.16", "Metal1 endcap enclosure of Cont"),
    Rule("M1.d", 0.09, "5.16", "Metal1 area (um2)"),
    Rule("M1.e", 0.22, "5.16", "Metal1 space beside a line over 0.3 wide and 1.0 long"),

    # Metal2, section 5.17
    Rule("M2.a", 0.20, "5.17", "Metal2 width"),
    Rule("M2.b", 0.21, "5.17", "Metal2 space or notch"),
    Rule("M2.c", 0.005, "5.17", "Metal2 enclosure of Via1"),
    Rule("M2.c1", 0.05, "5.17", "Metal2 endcap enclosure of Via1"),
    Rule("M2.d", 0.144, "5.17", "Metal2 area (um2)"),

    # Via1, section 5.19
    Rule("V1.a", 0.19, "5.19", "Via1 width"),
    Rule("V1.b", 0.22, "5.19", "Via1 space"),
    Rule("V1.c", 0.01, "5.19", "Metal1 enclosure of Via1"),
    Rule("V1.c1", 0.05, "5.19", "Metal1 endcap enclosure of Via1"),

    # Latch-up, section 7.2
    Rule("LU.a", 20.0, "7.2", "P+Activ in NWell to an NWell tie, at most"),
    Rule("LU.b", 20.0, "7.2", "N+Activ in PWell to a substrate tie, at most"),
]

RULES = {rule.name: rule for rule in _TABLE}

# GDS layer and datatype of each drawn layer
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# Manufacturing grid
GRID = 0.005

# Gate length of the 1.2 V devices (Gat.a1, Gat.a2)
GATE_LENGTH = 0.13

NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"


def rule(name):
    try:
        return RULES[name].value
    except KeyError:
        raise KeyError(f"no SG13G2 rule named {name!r} in the rule table") from None


def snap(value):
    """Round a length to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 3)
    return round((int(steps) + 1) * GRID, 3)
