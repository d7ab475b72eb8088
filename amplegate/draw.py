# Layout drawer

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import place
from .rules import GATE_LENGTH, LAYERS, rule, snap
from .template import (CONTACT, DIFFUSION_REACH, NWELL_OVERHANG, PSD_OVERHANG, ROW_HEIGHT, SITE_WIDTH, STRAP_WIDTH,
                       TAP_WIDTH)

DBU = 0.001


class DrawingError(ValueError):
    pass


@dataclass
class Drawing:
    cell: str
    width: float
    height: float = ROW_HEIGHT
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        if x1 <= x0 or y1 <= y0:
            raise DrawingError(f"{self.cell}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.shapes.append((layer, (snap(x0), snap(y0), snap(x1), snap(y1)), net))

    def label(self, net, box, layer="Metal1", at=None):
        """Pin shape over a box, and the net's name at its centre or at a given point."""
        self.add(f"{layer}.pin", *box, net=net)
        x, y = at or ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        self.labels.append((f"{layer}.text", net, snap(x), snap(y)))

    def layout(self):
        layout = db.Layout()
        layout.dbu = DBU
        cell = layout.create_cell(self.cell)
        indexes = {name: layout.layer(*LAYERS[name]) for name in LAYERS}
        regions = {}
        for layer, box, _ in self.shapes:
            regions.setdefault(layer, db.Region()).insert(db.Box(*(round(value / DBU) for value in box)))
        for layer, region in regions.items():
            cell.shapes(indexes[layer]).insert(region.merged())
        for layer, text, x, y in self.labels:
            cell.shapes(indexes[layer]).insert(db.Text(text, db.Trans(round(x / DBU), round(y / DBU))))
        return layout

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout().write(str(path))


def _frame(drawing, template, psd_holes=()):
    width = drawing.width
    drawing.add("Metal1", 0, template.vss_rail[0], width, template.vss_rail[1], "VSS")
    drawing.add("Metal1", 0, template.vdd_rail[0], width, template.vdd_rail[1], "VDD")
    drawing.label("VSS", (0, template.vss_rail[0], width, template.vss_rail[1]))
    drawing.label("VDD", (0, template.vdd_rail[0], width, template.vdd_rail[1]))
    drawing.add("NWell", -NWELL_OVERHANG, template.well_bottom, width + NWELL_OVERHANG, ROW_HEIGHT)

    # pSD band, cut around NWell ties
    band = db.Region(db.Box(*(round(v / DBU) for v in (-PSD_OVERHANG, template.well_bottom,
                                                         width + PSD_OVERHANG, ROW_HEIGHT))))
    for hole in psd_holes:
        band -= db.Region(db.Box(*(round(v / DBU) for v in hole)))
    for piece in band.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = piece.bbox()
        drawing.add("pSD", box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def _contact_column(drawing, x, rows, net, rail=None):
    """Contacts of one diffusion column with their Metal1 strap, run into the rail when given."""
    half = CONTACT / 2
    for bottom, top in rows.contacts:
        drawing.add("Cont", x - half, bottom, x + half, top, net)
    cap = rule("M1.c1")
    low, high = rows.bottom - cap, rows.top + cap
    if rail is not None:
        low, high = min(low, rail), max(high, rail)
    drawing.add("Metal1", x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high, net)


def _runs(slots, side):
    """Runs of consecutive slots that carry diffusion on one side."""
    runs, current = [], []
    for slot in slots:
        if getattr(slot, side) is not None:
            current.append(slot)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return runs


def draw_cell(placement, routing, template, width):
    drawing = Drawing(placement.cell, width)
    _frame(drawing, template)
    reach = DIFFUSION_REACH

    # An internal node in one shared column carries no current through a contact, and at a
    # narrow Wf its strap alone is under M1.d, so it is left uncontacted.
    lone = {net for net, found in place.pieces(placement.columns()).items()
            if len(found) == 1 and net not in routing.pins}

    # diffusion and contacts
    for side, band, rail_net, rail_y in (("nmos", template.nmos, "VSS", 0.0),
                                         ("pmos", template.pmos, "VDD", ROW_HEIGHT)):
        for run in _runs(placement.slots, side):
            if run[0].kind != "diffusion" or run[-1].kind != "diffusion":
                raise DrawingError(f"{placement.cell}: a {side} diffusion run ends on a gate")
            drawing.add("Activ", run[0].x - reach, band[0], run[-1].x + reach, band[1])
        for slot in placement.diffusion():
            net = getattr(slot, side)
            if net is None or net in lone:
                continue
            on_rail = net == rail_net
            if side == "nmos":
                rows = template.nmos_rail if on_rail else template.nmos_inner
            else:
                rows = template.pmos_rail if on_rail else template.pmos_inner
            _contact_column(drawing, slot.x, rows, net, rail_y if on_rail else None)

    # gate lines
    half = GATE_LENGTH / 2
    for slot in placement.gates():
        # the router draws each half of a split column up to its own pad
        if slot.nmos != slot.pmos:
            continue
        drawing.add("GatPoly", slot.x - half, template.nmos[0] - rule("Gat.c"),
                    slot.x + half, template.pmos[1] + rule("Gat.c"), slot.nmos)

    # routing and pins
    for shape in routing.shapes:
        drawing.add(shape.layer, *shape.box, shape.net)
    # Name each net once, on one pin box, at its first access point.  Magic makes no
    # port of a net named twice or of overlapping pin boxes.
    for net, boxes in routing.pins.items():
        x, y = (routing.access.get(net) or [(None, None)])[0]
        box = next((b for b in boxes if x is not None and b[0] <= x <= b[2] and b[1] <= y <= b[3]), None)
        if box is None:
            raise DrawingError(f"{placement.cell}: pin {net} has no access point on its pin boxes")
        drawing.label(net, box, at=(x, y))
    return drawing


def draw_fill(cell, template, width=SITE_WIDTH):
    """Rails, NWell and pSD of the row, and no devices."""
    drawing = Drawing(cell, width)
    _frame(drawing, template)
    return drawing


def draw_tap(cell, template, width=TAP_WIDTH):
    """NWell tie to VDD and substrate tie to VSS, both inside the row."""
    drawing = Drawing(cell, width)
    reach = DIFFUSION_REACH
    x = snap(width / 2)
    tie = (x - reach, x + reach)
    if tie[0] < 0.12 - 1e-9:
        raise DrawingError(f"{cell}: a tap {width:g} um wide leaves its NWell tie within 0.12 um of the edge")

    # NWell tie: N+ Activ in NWell, with pSD cut away around it.  The tie stops short of the
    # row edge so that the pSD left above the cut keeps pSD.a on its own, whatever the TAP
    # of the flipped row beside it does.
    top = snap(ROW_HEIGHT - rule("pSD.a") - rule("pSD.d1"))
    ntap = (tie[0], template.pmos[0], tie[1], min(template.pmos[1], top))
    hole = (tie[0] - rule("pSD.d1"), ntap[1] - rule("pSD.d1"), tie[1] + rule("pSD.d1"), ntap[3] + rule("pSD.d1"))
    _frame(drawing, template, psd_holes=[hole])
    drawing.add("Activ", *ntap, "VDD")
    _contact_column(drawing, x, template.pmos_rail, "VDD", ROW_HEIGHT)

    # substrate tie: P+ Activ in PWell
    ptap = (tie[0], template.nmos[0], tie[1], template.nmos[1])
    drawing.add("Activ", *ptap, "VSS")
    enclose = rule("pSD.c1")
    drawing.add("pSD", ptap[0] - enclose, ptap[1] - enclose, ptap[2] + enclose, ptap[3] + enclose)
    _contact_column(drawing, x, template.nmos_rail, "VSS", 0.0)
    return drawing
