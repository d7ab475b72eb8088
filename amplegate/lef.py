# LEF writer

from pathlib import Path

import klayout.db as db

from .rules import LAYERS
from .template import ROW_HEIGHT, SITE_NAME, SITE_WIDTH

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def site_text():
    return (f"# Site of the amplegate row template: written by amplegate.lef\n"
            f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE {SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {SITE_WIDTH:.3f} BY {ROW_HEIGHT:.3f} ;\nEND {SITE_NAME}\n\nEND LIBRARY\n")


def _region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each(db.Shapes.STexts)]


def _components(metal1, metal2, via1):
    """Metal pieces joined through Via1: a list of (Metal1 region, Metal2 region)."""
    pieces = [(db.Region(polygon), db.Region()) for polygon in metal1.each()]
    pieces += [(db.Region(), db.Region(polygon)) for polygon in metal2.each()]
    parent = list(range(len(pieces)))

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for via in via1.each():
        touched = [n for n, (lower, upper) in enumerate(pieces)
                   if not (lower & db.Region(via)).is_empty() or not (upper & db.Region(via)).is_empty()]
        for n in touched[1:]:
            parent[find(n)] = find(touched[0])
    groups = {}
    for n, (lower, upper) in enumerate(pieces):
        first, second = groups.setdefault(find(n), (db.Region(), db.Region()))
        first += lower
        second += upper
    return list(groups.values())


def _rects(region, dbu):
    boxes = []
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise LefError(f"a drawn piece {piece} is not rectilinear")
        box = piece.bbox()
        boxes.append(f"RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;")
    return boxes


def _antenna(cell, metal1):
    """(gate area, diffusion area) reached from this Metal1 through Cont."""
    contacts = _region(cell, "Cont") & metal1
    poly, activ = _region(cell, "GatPoly"), _region(cell, "Activ")
    gate_poly = poly.interacting(contacts)
    gate_area = (gate_poly & activ).area()
    diffusion = (activ - poly).interacting(contacts)
    dbu2 = cell.layout().dbu ** 2
    return gate_area * dbu2, diffusion.area() * dbu2


def macro_text(cell, schematic, width, cls="CORE", subclass=None):
    """LEF macro of a drawn cell: pins and obstructions traced from its shapes."""
    layout = cell.layout()
    dbu = layout.dbu
    metal1, metal2, via1 = _region(cell, "Metal1"), _region(cell, "Metal2"), _region(cell, "Via1")
    labels = [(text, position, 0) for text, position in _labels(cell, "Metal1.text")]
    labels += [(text, position, 1) for text, position in _labels(cell, "Metal2.text")]
    components = _components(metal1, metal2, via1)

    # pins from their labels, each on its own layer
    pins, used = {}, set()
    for text, position, level in labels:
        if text not in schematic.ports:
            raise LefError(f"{cell.name}: label {text} names no port of the schematic")
        probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        found = [n for n, pieces in enumerate(components) if pieces[level].interacting(probe).count()]
        if not found:
            raise LefError(f"{cell.name}: label {text} lies on no metal")
        for n in found:
            pins.setdefault(text, set()).add(n)
            used.add(n)
    missing = [port for port in schematic.ports if port not in pins]
    if missing:
        raise LefError(f"{cell.name}: ports {' '.join(missing)} have no labelled metal")

    lines = [f"MACRO {cell.name}", f"  CLASS {cls}{' ' + subclass if subclass else ''} ;",
             f"  ORIGIN 0.000 0.000 ;", f"  FOREIGN {cell.name} 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY {ROW_HEIGHT:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    for port in schematic.ports:
        direction = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}[schematic.directions[port]]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {POWER.get(port, 'SIGNAL')} ;"]
        if port in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lower = db.Region()
        for n in sorted(pins[port]):
            lower += components[n][0]
        gate_area, diffusion_area = _antenna(cell, lower)
        if port not in POWER:
            if gate_area > 0:
                lines.append(f"    ANTENNAGATEAREA {gate_area:.4f} ;")
            if diffusion_area > 0:
                lines.append(f"    ANTENNADIFFAREA {diffusion_area:.4f} ;")
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        lines += [f"        {rect}" for rect in _rects(lower, dbu)]
        lines += ["    END", f"  END {port}"]

    # unlabelled Metal1 and every Metal2 piece
    obstruction = {"Metal1": db.Region(), "Metal2": metal2}
    for n, (lower, _) in enumerate(components):
        if n not in used:
            obstruction["Metal1"] += lower
    if any(not region.is_empty() for region in obstruction.values()):
        lines.append("  OBS")
        for layer, region in obstruction.items():
            if not region.is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {rect}" for rect in _rects(region, dbu)]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def write(path, cell, schematic, width, **options):
    header = (f"# {cell.name}: written by amplegate.lef from the drawn layout\n"
              "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(header + macro_text(cell, schematic, width, **options) + "\nEND LIBRARY\n")
