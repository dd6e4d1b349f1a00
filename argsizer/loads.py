"""Wire loads from the drawn geometry

A net's wiring capacitance is summed from the drawn shapes of every net of
a cell or tile, with the coefficients of the kit's Magic extraction rules
that argsizer characterise copies into the wires section of the device
constants.  The terms follow the way Magic, the sign-off extractor, counts
them.

| Term | Counted on | Coefficient |
|---|---|---|
| area | the net's area over no conductor of a lower layer | defaultareacap |
| fringe | the net's edges, less the part of their fringe field that a conductor shields (below) | defaultperimeter |
| sidewall | each run of the net's edge that faces another net's edge on the same layer, with nothing between, within the side halo | defaultsidewall / (spacing + offset) |
| overlap | the net's area over or under another net's shapes on another layer, with no layer between | defaultoverlap |
| edge | the fringe field of the net's edges that lands on another net's shapes on another layer, and of that net's edges on the net's shapes | defaultsideoverlap |

A neighbour on the same layer is counted where it is drawn: on each side,
over the run where it faces the net, at its own spacing, and only the
nearest, so a track between two tracks at the least spacing takes twice
neighbour_ff_per_um and a track alone none.

Magic spreads an edge's fringe field outwards from the edge: the part
that lands within a distance d is 0.6366 * atan(m * d), where m is
FRINGE_MULT times the area coefficient of the pair (defaultareacap for the
substrate, defaultoverlap for another layer).  A shape on the edge's own
layer at distance d ends the field there, so an edge facing a neighbour
at the least spacing keeps about 5 % of its fringe to the substrate.  A
shape on another layer within the field takes its part of it, as edge
capacitance, and a lower one takes that part from the substrate.

Area and fringe go to the substrate, the other terms to the other net;
VDD and VSS count as supplies, as netcap counts them.  Poly over diffusion
is a device's gate: its area counts, as Magic's poly area rule counts it,
but its edges along the diffusion do not, and a gate ends a poly edge's
field without coupling to it.  Metal over diffusion counts as over the
substrate, and vias as nothing.
"""

import argparse
import json
import math
import re
import sys
from bisect import bisect_left
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .cells.rowcell import CellError
from .netcap import NetlistError, pattern_regex, read_netlist
from .sizing import SizesError, load_sizes
from .tech import RULES
from .tile import Tile, TileError
from .wiring import ORDER, WiringError

CONSTANTS = Path(__file__).resolve().parent / "data" / "device_constants.json"
# VDDP, behind the header, is a supply like VDD for every load
SUPPLIES = ("VDD", "VDDP", "VSS")
TERMS = ("area", "fringe", "sidewall", "overlap", "edge")

# Magic's fringe spread, per um and per aF/um2 of area coefficient (FRINGE_MULT of its ExtTech.c)
FRINGE_MULT = 0.02
SPREAD = 0.6366


class LoadError(ValueError):
    """Constants or a net that no load can be given for"""


@dataclass(frozen=True)
class LayerConstants:
    area_af_per_um2: float
    perimeter_af_per_um: float
    sidewall_af_per_um: float
    sidewall_offset_um: float
    ground_ff_per_um: float
    neighbour_ff_per_um: float


class WireConstants:
    """Wire section of the device constants file."""

    def __init__(self, wires, source):
        self.source = source
        if not isinstance(wires, dict) or not isinstance(wires.get("layers"), dict):
            raise LoadError(f"{source}: no wires section with layers")
        self.layers = wires["layers"]
        self.crossings = wires.get("crossings")
        self.halo_um = wires.get("sidehalo_um")

    @classmethod
    def load(cls, path=CONSTANTS):
        path = Path(path)
        try:
            document = json.loads(path.read_text())
        except FileNotFoundError:
            raise LoadError(f"{path}: constants file not found") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise LoadError(f"{path}: cannot read the constants ({error})") from None
        if not isinstance(document, dict):
            raise LoadError(f"{path}: not a constants document")
        return cls(document.get("wires"), path)

    def layer(self, name):
        """Constants of one layer; a layer the file does not hold is refused, never taken as zero."""
        entry = self.layers.get(name)
        if entry is None:
            raise LoadError(f"{self.source}: no wire constants for {name}; run argsizer characterise to read them "
                            f"from the kit's extraction rules")
        try:
            values = {key: float(entry[key]) for key in LayerConstants.__dataclass_fields__}
        except (KeyError, TypeError, ValueError) as error:
            raise LoadError(f"{self.source}: the {name} wire constants are incomplete or garbled ({error})") from None
        return LayerConstants(**values)

    def crossing(self, upper, lower):
        """Overlap and edge coefficients of an upper layer over a lower one, in aF/um2 and aF/um."""
        entry = (self.crossings or {}).get(f"{upper} over {lower}")
        if entry is None:
            raise LoadError(f"{self.source}: no crossing constants for {upper} over {lower}; run argsizer "
                            f"characterise to read them from the kit's extraction rules")
        try:
            return {key: float(entry[key]) for key in ("overlap_af_per_um2", "upper_edge_af_per_um",
                                                         "lower_edge_af_per_um")}
        except (KeyError, TypeError, ValueError) as error:
            raise LoadError(f"{self.source}: the {upper} over {lower} crossing constants are garbled "
                            f"({error})") from None

    def halo_nm(self):
        try:
            halo = float(self.halo_um)
        except (TypeError, ValueError):
            raise LoadError(f"{self.source}: no side halo in the wires section; run argsizer characterise") from None
        if halo <= 0:
            raise LoadError(f"{self.source}: side halo {halo} um is not a distance")
        return round(halo * 1000)

    def edge_rule(self, layer, other):
        """Coefficient of a layer's edge onto another layer, and the spread of that field, per um."""
        if ORDER.index(other) < ORDER.index(layer):
            pair = self.crossing(layer, other)
            coefficient = pair["upper_edge_af_per_um"]
        else:
            pair = self.crossing(other, layer)
            coefficient = pair["lower_edge_af_per_um"]
        return coefficient, FRINGE_MULT * pair["overlap_af_per_um2"]


@dataclass
class Load:
    """Wiring capacitance of one net in fF: to the substrate by layer and term, and to each other net by term."""

    net: str
    substrate_ff: dict = field(default_factory=lambda: defaultdict(lambda: defaultdict(float)))
    coupling_ff: dict = field(default_factory=lambda: defaultdict(lambda: defaultdict(float)))

    def term(self, name):
        if name in ("area", "fringe"):
            return sum(layer[name] for layer in self.substrate_ff.values())
        return sum(terms[name] for terms in self.coupling_ff.values())

    @property
    def substrate(self):
        return sum(sum(layer.values()) for layer in self.substrate_ff.values())

    def to(self, other):
        return sum(self.coupling_ff[other].values()) if other in self.coupling_ff else 0.0

    @property
    def supplies(self):
        """Substrate and supply nets, as netcap counts the supplies."""
        return self.substrate + sum(self.to(net) for net in SUPPLIES)

    @property
    def coupling(self):
        """To every net but the supplies."""
        return sum(self.to(net) for net in self.coupling_ff if net not in SUPPLIES)

    @property
    def total(self):
        return self.supplies + self.coupling

    def neighbours(self):
        """Other nets, largest coupling first."""
        return sorted(((net, self.to(net)) for net in self.coupling_ff), key=lambda item: -item[1])


def isolated(wiring, constants):
    """Length times ground_ff_per_um on each layer: every wire alone at the constants' width, in fF."""
    return {layer: length * constants.layer(layer).ground_ff_per_um for layer, length in wiring.length_um.items()}


# Fringe fields

def spread(mult, distance_nm):
    """Part of an edge's fringe field that lands within a distance of it."""
    return SPREAD * math.atan(mult * distance_nm / 1000)


def union(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def without(intervals, blocked):
    """Intervals less the blocked ones."""
    left = []
    for low, high in intervals:
        pieces = [(low, high)]
        for block_low, block_high in blocked:
            pieces = [part for a, b in pieces
                      for part in ((a, min(b, block_low)), (max(a, block_high), b)) if part[1] > part[0]]
        left += pieces
    return left


class Strip:
    """The area outside one edge out to a depth, in the edge's axes: t along it, s away from it.

    klayout keeps a shape's inside on the right of its edges, so outside is on the left.
    """

    def __init__(self, edge, depth):
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        if y1 == y2:
            self.along, self.line, self.sign = "x", y1, 1 if x2 > x1 else -1
            self.start, self.end = sorted((x1, x2))
        elif x1 == x2:
            self.along, self.line, self.sign = "y", x1, -1 if y2 > y1 else 1
            self.start, self.end = sorted((y1, y2))
        else:
            raise LoadError(f"edge {edge} is not Manhattan")
        self.length = self.end - self.start
        near, far = (self.line, self.line + depth) if self.sign > 0 else (self.line - depth, self.line)
        if self.along == "x":
            self.box = (self.start, near, self.end, far)
        else:
            self.box = (near, self.start, far, self.end)

    def local(self, box):
        """A box as (t0, t1, s0, s1) inside the strip's span, s0 at least 0; None behind the edge or beside it."""
        if self.along == "x":
            t0, t1, low, high = box[0], box[2], box[1], box[3]
        else:
            t0, t1, low, high = box[1], box[3], box[0], box[2]
        t0, t1 = max(t0, self.start), min(t1, self.end)
        s0, s1 = (low - self.line, high - self.line) if self.sign > 0 else (self.line - high, self.line - low)
        if t1 <= t0 or s1 <= 0:
            return None
        return t0, t1, max(s0, 0), s1


@dataclass
class EdgeField:
    """What one edge couples to, in aF by net, and the length of it that keeps its fringe to the substrate, in nm"""

    kept_nm: float = 0.0
    sidewall: dict = field(default_factory=lambda: defaultdict(float))
    edge: dict = field(default_factory=lambda: defaultdict(float))


def edge_field(geometry, edge, layer, owner, constants, halo, targets=None):
    """Field of one edge of net owner: the nearest facing shape on its own layer, which ends it and takes the
    sidewall capacitance, and the shapes on other layers that its fringe reaches; targets limits the nets."""
    strip = Strip(edge, halo)
    level = ORDER.index(layer)
    rules = constants.layer(layer)
    offset = int(rules.sidewall_offset_um * 1000 / RULES["grid"]) * RULES["grid"]
    shields = [(net, found) for net, box in geometry.inside(layer, strip.box)
               if (found := strip.local(box)) and found[2] > 0]

    # A gate ends the field but belongs to no net, as Magic's device tiles do
    if layer == "poly":
        shields += [(None, found) for _, box in geometry.inside("gate", strip.box)
                    if (found := strip.local(box)) and found[2] > 0]
    others = {}
    for other_layer in ORDER:
        if other_layer != layer:
            found = [(net, local) for net, box in geometry.inside(other_layer, strip.box)
                     if (local := strip.local(box))]
            if found:
                others[other_layer] = found
    substrate_mult = FRINGE_MULT * rules.area_af_per_um2
    rules_to = {other_layer: constants.edge_rule(layer, other_layer) for other_layer in others}

    # Cut the edge where anything outside it begins or ends, and sort each thing into the pieces it covers
    cuts = {strip.start, strip.end}
    for _, (t0, t1, _, _) in shields:
        cuts.update((t0, t1))
    for found in others.values():
        for _, (t0, t1, _, _) in found:
            cuts.update((t0, t1))
    cuts = sorted(cuts)
    pieces = len(cuts) - 1
    shield_at = [[] for _ in range(pieces)]
    for net, (t0, t1, s0, _) in shields:
        for index in range(bisect_left(cuts, t0), bisect_left(cuts, t1)):
            shield_at[index].append((s0, net is not None, net))
    other_at = {other_layer: [[] for _ in range(pieces)] for other_layer in others}
    for other_layer, found in others.items():
        for net, (t0, t1, s0, s1) in found:
            for index in range(bisect_left(cuts, t0), bisect_left(cuts, t1)):
                other_at[other_layer][index].append((net, s0, s1))

    # Walk the edge piece by piece
    result = EdgeField()
    for index in range(pieces):
        length = cuts[index + 1] - cuts[index]
        shield, _, facing = min(shield_at[index]) if shield_at[index] else (None, None, None)
        reach = shield if shield is not None else halo

        # Sidewall to the nearest facing shape, where it is another net's
        if facing is not None and facing != owner and (targets is None or facing in targets):
            if shield + offset <= 0:
                raise LoadError(f"{owner}: {layer} shapes {shield} nm apart leave no distance for the sidewall rule")
            result.sidewall[facing] += rules.sidewall_af_per_um * length / (shield + offset)
        here = {other_layer: [(net, (s0, min(s1, reach))) for net, s0, s1 in at[index] if s0 < reach]
                for other_layer, at in other_at.items()}

        # Substrate: what the shield ends and the lower layers take
        below = union([span for other_layer, found in here.items() if ORDER.index(other_layer) < level
                       for _, span in found])
        share = spread(substrate_mult, shield) if shield is not None else 1.0
        share -= sum(spread(substrate_mult, high) - spread(substrate_mult, low) for low, high in below)
        result.kept_nm += max(share, 0.0) * length

        # Other nets' shapes, shielded by the layers between
        for other_layer, found in here.items():
            wanted = [(net, span) for net, span in found if net != owner and (targets is None or net in targets)]
            if not wanted:
                continue
            other_level = ORDER.index(other_layer)
            between = union([span for middle_layer, spans in here.items()
                             if min(level, other_level) < ORDER.index(middle_layer) < max(level, other_level)
                             for _, span in spans])
            coefficient, mult = rules_to[other_layer]
            by_net = defaultdict(list)
            for net, span in wanted:
                by_net[net].append(span)
            for net, spans in by_net.items():
                reached = without(union(spans), between)
                part = sum(spread(mult, high) - spread(mult, low) for low, high in reached)
                result.edge[net] += coefficient * part * length / 1000
    return result


# Loads

def region_of(boxes):
    region = db.Region([db.Box(*box) for box in boxes])
    region.merge()
    return region


def inward(edge):
    """A point 1 nm inside the shape an edge bounds; klayout keeps the inside on an edge's right."""
    dx, dy = edge.dx(), edge.dy()
    return ((edge.p1.x + edge.p2.x) // 2 + (dy > 0) - (dy < 0),
            (edge.p1.y + edge.p2.y) // 2 + (dx < 0) - (dx > 0))


def net_load(geometry, net, constants):
    """Wiring capacitance of one net of a cell or tile geometry, term by term."""
    geometry.check(net)
    load = Load(net)
    halo = constants.halo_nm()
    layers = [layer for layer in ORDER if geometry.boxes[net].get(layer)]

    # Read the constants of every layer drawn, and of every pair, so that a missing one is refused
    drawn = [layer for layer in ORDER if any(geometry.index(layer).values())]
    for index, layer in enumerate(drawn):
        constants.layer(layer)
        for lower in drawn[:index]:
            constants.crossing(layer, lower)
    own = {layer: geometry.boxes[net][layer] for layer in layers}

    def everything_near(layer, boxes):
        found = geometry.near(layer, boxes, 0)
        return region_of([box for group in found.values() for box in group])

    for layer in layers:
        rules = constants.layer(layer)
        level = ORDER.index(layer)
        boxes = own[layer]

        # Area over no lower conductor; Magic's poly area rule takes in the gates too
        uncovered = geometry.region(net, layer).dup()
        for lower in ORDER[:level]:
            uncovered -= everything_near(lower, boxes)
        load.substrate_ff[layer]["area"] += uncovered.area() / 1e6 * rules.area_af_per_um2 / 1000

        # Overlap with other nets on other layers, with no layer between; metal over a gate couples to it
        full = geometry.region(net, layer)
        for other_layer in ORDER:
            if other_layer == layer:
                continue
            other_level = ORDER.index(other_layer)
            found = {other: group for other, group in geometry.near(other_layer, boxes, 0).items() if other != net}
            if not found:
                continue
            upper, lower = (layer, other_layer) if level > other_level else (other_layer, layer)
            shield = db.Region()
            for middle in ORDER[min(level, other_level) + 1:max(level, other_level)]:
                shield += everything_near(middle, boxes)
            exposed = full - shield
            coefficient = constants.crossing(upper, lower)["overlap_af_per_um2"]
            for other, group in found.items():
                area = (exposed & region_of(group)).area() / 1e6
                if area:
                    load.coupling_ff[other]["overlap"] += area * coefficient / 1000

        # Field of the net's own edges: sidewall, fringe to the substrate and onto other nets' shapes
        for edge in geometry.edges(net, layer).each():
            found = edge_field(geometry, edge, layer, net, constants, halo)
            load.substrate_ff[layer]["fringe"] += found.kept_nm / 1000 * rules.perimeter_af_per_um / 1000
            for term in ("sidewall", "edge"):
                for other, value in getattr(found, term).items():
                    load.coupling_ff[other][term] += value / 1000

    # Fringe of other nets' edges that lands on the net's shapes
    for layer in ORDER:
        targets = [box for other_layer in layers if other_layer != layer for box in own[other_layer]]
        if not targets:
            continue
        near = geometry.near(layer, targets, halo + 1)
        others = region_of([box for other, group in near.items() if other != net for box in group])
        if layer == "poly":
            others = others.edges() - region_of([box for other in near if other != net
                                                 for box in geometry.channels.get(other, [])])
        else:
            others = others.edges()
        for edge in others.each():
            strip = Strip(edge, halo)
            if not any(entry[0] == net for other_layer in layers if other_layer != layer
                       for entry in geometry.inside(other_layer, strip.box)):
                continue
            other = geometry.owner(layer, inward(edge))
            if other is None:
                raise LoadError(f"{net}: no net owns the {layer} edge {edge} near it")
            found = edge_field(geometry, edge, layer, other, constants, halo, targets={net})
            if found.edge.get(net):
                load.coupling_ff[other]["edge"] += found.edge[net] / 1000
    return load


# Command

def natural(name):
    """Sort key that puts WWL2 before WWL10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def pick_nets(geometry, patterns):
    """Tile nets that each pattern names, in natural order; a pattern that names none is refused."""
    picked = []
    for pattern in patterns:
        regex = pattern_regex(pattern)
        found = sorted((net for net in geometry.known if regex.fullmatch(net)), key=natural)
        if not found:
            raise LoadError(f"{geometry.name}: pattern '{pattern}' matches no net")
        picked += [net for net in found if net not in picked]
    return picked


def extracted_name(netlist, net):
    """The extracted netlist's name of a tile net: Magic joins instance and net with _ and lower-cases them."""
    found = netlist.match(net.replace("/", "_"))
    if len(found) != 1:
        raise LoadError(f"{netlist.path}: {len(found)} nets match {net}")
    return found[0]


def report(tile, patterns, constants, extracted=None, terms=False, out=print):
    """Print the wiring and load of each named net; return the loads by net."""
    geometry = tile.geometry()
    nets = pick_nets(geometry, patterns)
    header = f"{'net':<14}" + "".join(f"{layer + ' um':>10}" for layer in ORDER) + f"{'per um fF':>11}"
    if terms:
        header += "".join(f"{term:>10}" for term in TERMS)
    header += f"{'supplies':>10}{'coupling':>10}{'total fF':>10}"
    if extracted:
        header += f" |{'supplies':>10}{'coupling':>10}{'total fF':>10}{'ratio':>8}"
    out(header)
    loads, ratios = {}, []
    for net in nets:
        wiring = tile.wiring(net)
        load = net_load(geometry, net, constants)
        loads[net] = load
        line = f"{net:<14}" + "".join(f"{wiring.length_um.get(layer, 0):10.2f}" for layer in ORDER)
        line += f"{sum(isolated(wiring, constants).values()):11.2f}"
        if terms:
            line += "".join(f"{load.term(term):10.2f}" for term in TERMS)
        line += f"{load.supplies:10.2f}{load.coupling:10.2f}{load.total:10.2f}"
        if extracted:
            name = extracted_name(extracted, net)
            supplies, coupling = extracted.ground_ff.get(name, 0.0), extracted.coupling(name)
            if supplies + coupling <= 0:
                raise LoadError(f"{extracted.path}: net {name} has no wiring capacitance to compare with")
            ratio = load.total / (supplies + coupling)
            ratios.append((ratio, net))
            line += f" |{supplies:10.2f}{coupling:10.2f}{supplies + coupling:10.2f}{ratio:8.3f}"
        out(line)
    if ratios:
        low, high = min(ratios), max(ratios)
        out(f"estimate over extraction: {low[0]:.3f} ({low[1]}) to {high[0]:.3f} ({high[1]}) over {len(ratios)} nets")
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m argsizer.loads",
        description="Wiring and wiring capacitance of a tile's nets from its drawn geometry, and, with "
                    "--extracted, the extracted wiring capacitance of the same nets beside it.")
    parser.add_argument("--words", type=int, required=True)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--sizes", required=True, help="sizes file (JSON), as compile takes it")
    parser.add_argument("--nets", nargs="+", required=True, metavar="PATTERN",
                        help="tile nets or patterns (* and ?, case-blind), such as 'WWL*' CKW PW4")
    parser.add_argument("--extracted", metavar="NETLIST",
                        help="extracted netlist, such as build/signoff/hub16x8/netlists/hub16x8.spice")
    parser.add_argument("--terms", action="store_true", help="also print the five terms of each load")
    parser.add_argument("--constants", default=str(CONSTANTS), help="device constants file (JSON)")
    arguments = parser.parse_args(argv)
    try:
        constants = WireConstants.load(arguments.constants)
        tile = Tile(f"hub{arguments.words}x{arguments.bits}", arguments.words, arguments.bits,
                    load_sizes(arguments.sizes))
        extracted = read_netlist(arguments.extracted) if arguments.extracted else None
        print(f"{tile.name}: {len(tile.geometry().known)} nets drawn; constants {constants.source}")
        report(tile, arguments.nets, constants, extracted, arguments.terms)
    except (LoadError, WiringError, NetlistError, SizesError, TileError, CellError) as error:
        print(f"loads: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
