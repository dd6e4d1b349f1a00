"""Wiring of nets as drawn"""

from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

# Drawing layers that carry wiring, named as in the wire constants, bottom up
WIRED = {"GatPoly": "poly", "Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3"}
ORDER = ("poly", "metal1", "metal2", "metal3")
DIFFUSION = "Activ"
ORIENTATIONS = {"R0": db.Trans.R0, "M0": db.Trans.M0, "M90": db.Trans.M90, "R180": db.Trans.R180,
                "R90": db.Trans.R90, "M45": db.Trans.M45}
BUCKET = 5000  # nm, side of a square of the box index


class WiringError(ValueError):
    """A net that has no wiring to report"""


@dataclass
class Wiring:
    """Wiring of one net by layer, in um and um2.

    length_um sums the drawn pieces along the axis each runs on, so a via
    landing where a stub meets a track counts in both.  area_um2 and
    perimeter_um are those of the merged shapes.  Poly over diffusion is
    the gate of a device, not wiring, and counts in none of them.
    sources splits length_um by where it is drawn: "tile" for the tiler's
    wires, else the instance or cell.
    """

    net: str
    length_um: dict
    area_um2: dict
    perimeter_um: dict
    sources: dict

    def layers(self):
        return [layer for layer in ORDER if self.length_um.get(layer) or self.area_um2.get(layer)]

    def table(self):
        lines = [f"{self.net}: {'layer':<8} {'length um':>10} {'area um2':>9} {'edge um':>9}"]
        for layer in self.layers():
            lines.append(f"{'':{len(self.net) + 2}}{layer:<8} {self.length_um.get(layer, 0):10.3f} "
                         f"{self.area_um2.get(layer, 0):9.3f} {self.perimeter_um.get(layer, 0):9.3f}")
        return "\n".join(lines)


def piece_length(region, box, along):
    """Length of what is left of one drawn box, along its axis, in nm."""
    if along is None:
        along = "x" if box[2] - box[0] >= box[3] - box[1] else "y"
    total = 0
    for polygon in region.each():
        extent = polygon.bbox()
        total += extent.width() if along == "x" else extent.height()
    return total


class Geometry:
    """Wiring boxes of every net of a leaf cell or a tile, in nm.

    Each net holds boxes by layer, the part of its poly that lies over
    diffusion (its gates) and its drawn lengths by source and layer.
    region, channel and wire keep the regions they return, so a caller
    that changes one must change a copy.
    """

    def __init__(self, name):
        self.name = name
        self.boxes = defaultdict(lambda: defaultdict(list))
        self.channels = defaultdict(list)
        self.lengths = defaultdict(lambda: defaultdict(lambda: defaultdict(int)))
        self.known = set()
        self.regions = {}
        self.indexes = {}

    @classmethod
    def of_drawing(cls, drawing, nets=()):
        """Geometry of a leaf drawing; nets names those that exist even without a drawn wire."""
        geometry = cls(drawing.name)
        geometry.known.update(nets)
        diffusion = db.Region([db.Box(*entry[1:]) for entry in drawing.boxes if entry[0] == DIFFUSION])
        for tag in drawing.tagged:
            geometry.known.add(tag.net)
            layer = WIRED.get(tag.layer)
            if layer is None:
                continue
            geometry.boxes[tag.net][layer].append(tag.box)
            piece = db.Region(db.Box(*tag.box))

            # Take the gate out of the poly
            if layer == "poly":
                channel = (piece & diffusion).decompose_trapezoids_to_region()
                geometry.channels[tag.net] += [box_of(polygon.bbox()) for polygon in channel.each()]
                piece -= diffusion
            geometry.lengths[tag.net][drawing.name][layer] += piece_length(piece, tag.box, tag.along)
        return geometry

    @classmethod
    def flatten(cls, name, instances, wires):
        """Geometry of a tile from its instances and its own wires.

        instances holds (instance, geometry, x, y, orientation, nets), where
        nets maps a leaf net to the tile net; a leaf net it does not map
        becomes instance/net.  wires holds (net, layer, box, along).
        """
        tile = cls(name)
        for instance, leaf, x, y, orientation, nets in instances:
            trans = db.Trans(ORIENTATIONS[orientation], x, y)
            for net in leaf.known:
                global_net = nets.get(net, f"{instance}/{net}")
                tile.known.add(global_net)
                for layer, boxes in leaf.boxes[net].items():
                    tile.boxes[global_net][layer] += [transform(box, trans) for box in boxes]
                tile.channels[global_net] += [transform(box, trans) for box in leaf.channels[net]]
                for source, layers in leaf.lengths[net].items():
                    for layer, length in layers.items():
                        tile.lengths[global_net][instance][layer] += length
        for net, layer, box, along in wires:
            tile.known.add(net)
            layer = WIRED.get(layer)
            if layer is None:
                continue
            tile.boxes[net][layer].append(tuple(box))
            tile.lengths[net]["tile"][layer] += piece_length(db.Region(db.Box(*box)), box, along)
        return tile

    @property
    def nets(self):
        return sorted(self.known)

    def check(self, net):
        if net not in self.known:
            raise WiringError(f"{self.name}: no net {net!r}")

    def region(self, net, layer):
        """Merged shapes of one net on one layer, poly with its gates."""
        key = (net, layer)
        if key not in self.regions:
            region = db.Region([db.Box(*box) for box in self.boxes[net].get(layer, [])])
            region.merge()
            self.regions[key] = region
        return self.regions[key]

    def channel(self, net):
        """The net's poly over diffusion."""
        key = (net, "channel")
        if key not in self.regions:
            region = db.Region([db.Box(*box) for box in self.channels.get(net, [])])
            region.merge()
            self.regions[key] = region
        return self.regions[key]

    def wire(self, net, layer):
        """Merged wiring of one net on one layer, poly without its gates."""
        return self.region(net, layer) - self.channel(net) if layer == "poly" else self.region(net, layer)

    def edges(self, net, layer):
        """Edges of the net's wiring, without the gate edges along diffusion."""
        edges = self.region(net, layer).edges()
        return edges - self.channel(net) if layer == "poly" else edges

    def wiring(self, net):
        """Lengths, area and edge of one net's wiring, by layer."""
        self.check(net)
        length, area, perimeter, sources = {}, {}, {}, {}
        for source, layers in sorted(self.lengths[net].items()):
            sources[source] = {layer: layers[layer] / 1000 for layer in ORDER if layer in layers}
            for layer, value in layers.items():
                length[layer] = length.get(layer, 0) + value / 1000
        for layer in ORDER:
            if not self.boxes[net].get(layer):
                continue
            area[layer] = self.wire(net, layer).area() / 1e6
            perimeter[layer] = self.edges(net, layer).length() / 1000
        return Wiring(net, length, area, perimeter, sources)

    # Neighbours

    def index(self, layer):
        """Buckets of every box of a layer, with its net; layer "gate" holds the poly over diffusion."""
        if layer not in self.indexes:
            buckets = defaultdict(list)
            if layer == "gate":
                entries = [(net, box) for net, boxes in self.channels.items() for box in boxes]
            else:
                entries = [(net, box) for net, layers in self.boxes.items() for box in layers.get(layer, [])]
            for entry in entries:
                for key in bucket_keys(entry[1]):
                    buckets[key].append(entry)
            self.indexes[layer] = buckets
        return self.indexes[layer]

    def near(self, layer, boxes, margin):
        """Boxes of the layer within margin of any of boxes, by net."""
        buckets = self.index(layer)
        found = defaultdict(set)
        for box in boxes:
            grown = (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
            for key in bucket_keys(grown):
                for net, other in buckets.get(key, ()):
                    if overlaps(grown, other):
                        found[net].add(other)
        return found

    def inside(self, layer, area):
        """Every box of the layer that shares area with a box, with its net."""
        buckets, seen, found = self.index(layer), set(), []
        for key in bucket_keys(area):
            for entry in buckets.get(key, ()):
                if id(entry) in seen:
                    continue
                seen.add(id(entry))
                box = entry[1]
                if box[0] < area[2] and area[0] < box[2] and box[1] < area[3] and area[1] < box[3]:
                    found.append(entry)
        return found

    def owner(self, layer, point):
        """Net whose box on the layer holds a point, or None."""
        for net, box in self.index(layer).get((point[0] // BUCKET, point[1] // BUCKET), ()):
            if box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]:
                return net
        return None

    def shorts(self):
        """Pairs of different nets whose shapes on one layer overlap or touch."""
        found = set()
        for layer in ORDER:
            buckets = self.index(layer)
            for entries in buckets.values():
                for index, (net, box) in enumerate(entries):
                    for other_net, other in entries[index + 1:]:
                        if other_net != net and overlaps(box, other):
                            found.add((layer,) + tuple(sorted((net, other_net))))
        return sorted(found)


def box_of(box):
    return (box.left, box.bottom, box.right, box.top)


def transform(box, trans):
    return box_of(db.Box(*box).transformed(trans))


def bucket_keys(box):
    for bx in range(box[0] // BUCKET, box[2] // BUCKET + 1):
        for by in range(box[1] // BUCKET, box[3] // BUCKET + 1):
            yield bx, by


def overlaps(a, b):
    """True where two boxes overlap or touch."""
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]
