# Cell routing

from dataclasses import dataclass, field

from .rules import GATE_LENGTH, rule, snap
from .template import CONTACT, METAL1_PITCH, PAD, STRAP_WIDTH, TRACK_WIDTH


class RoutingError(ValueError):
    pass


@dataclass
class Shape:
    layer: str
    net: str
    box: tuple


@dataclass
class Routing:
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    tracks: int = 0

    def add(self, layer, net, x0, y0, x1, y1):
        self.shapes.append(Shape(layer, net, (snap(x0), snap(y0), snap(x1), snap(y1))))


# Via1 landing on a horizontal Metal1 wire: Metal1 reach either side of the Metal2 track
VIA_REACH = rule("V1.a") / 2 + rule("V1.c1")


def access_points(box, tracks):
    """Metal2 tracks on which a Via1 can land on a horizontal Metal1 box."""
    x0, _, x1, _ = box
    return [x for x in tracks if x - VIA_REACH >= x0 - 1e-9 and x + VIA_REACH <= x1 + 1e-9]


def single_pair(placement, schematic, template, width):
    """Routing of one transistor pair: drains joined across the channel, gates by a poly comb."""
    nmos = next(device for device in schematic.transistors if device.polarity == "n")
    output, gate = nmos.drain, nmos.gate
    routing = Routing()
    if not template.tracks:
        raise RoutingError(f"{placement.cell}: the channel at Wf {template.wf:g} holds no track")
    half = STRAP_WIDTH / 2
    metal2 = template.metal2_tracks(width)

    # drains across the channel
    drains = [slot.x for slot in placement.diffusion() if slot.nmos == output]
    for x in drains:
        routing.add("Metal1", output, x - half, template.nmos_inner.bottom - rule("M1.c1"),
                    x + half, template.pmos_inner.top + rule("M1.c1"))

    # output track, long enough for two Via1 landings
    output_track = template.tracks[-1]
    left, right = min(drains) - half, max(drains) + half
    while len(access_points((left, 0, right, 0), metal2)) < 2:
        reach = [x for x in metal2 if x - VIA_REACH < left or x + VIA_REACH > right]
        if not reach:
            raise RoutingError(f"{placement.cell}: no room for two access points on {output}")
        nearest = min(reach, key=lambda x: min(abs(x - left), abs(x - right)))
        left, right = min(left, nearest - VIA_REACH), max(right, nearest + VIA_REACH)
    wire = (snap(left), snap(output_track - TRACK_WIDTH / 2), snap(right), snap(output_track + TRACK_WIDTH / 2))
    routing.add("Metal1", output, *wire)
    routing.pins[output] = [wire]

    # poly comb on the lowest pad track whose pin clears the straps and the output track
    space = rule("M1.b")
    combs = [y for y in template.pad_tracks
             if y - VIA_REACH >= template.nmos_strap_top + space - 1e-9
             and y + METAL1_PITCH + VIA_REACH + space <= output_track - TRACK_WIDTH / 2 + 1e-9]
    if not combs:
        raise RoutingError(f"{placement.cell}: at Wf {template.wf:g} no pad track leaves room for a two-track gate pin "
                           f"below the output track at {output_track:.2f}")
    comb_track = combs[0]
    gates = [slot.x for slot in placement.gates()]
    comb = (gates[0] - GATE_LENGTH / 2, comb_track - PAD / 2, gates[-1] + GATE_LENGTH / 2, comb_track + PAD / 2)
    routing.add("GatPoly", gate, *comb)

    # gate pin on a Metal2 track clear of the drain straps
    pin_half = TRACK_WIDTH / 2
    upper = comb_track + METAL1_PITCH
    clear = half + rule("M1.b") + pin_half
    candidates = [x for x in metal2
                  if all(abs(x - drain) >= clear - 1e-9 for drain in drains)
                  and comb[0] <= x - CONTACT / 2 and x + CONTACT / 2 <= comb[2]]
    if not candidates:
        raise RoutingError(f"{placement.cell}: no Metal2 track between the drain straps for the {gate} pin")
    middle = (gates[0] + gates[-1]) / 2
    x = min(candidates, key=lambda x: (abs(x - middle), x))
    routing.add("Cont", gate, x - CONTACT / 2, comb_track - CONTACT / 2, x + CONTACT / 2, comb_track + CONTACT / 2)
    pin = (snap(x - pin_half), snap(comb_track - VIA_REACH), snap(x + pin_half), snap(upper + VIA_REACH))
    routing.add("Metal1", gate, *pin)
    routing.pins[gate] = [pin]
    routing.tracks = 1
    return routing
