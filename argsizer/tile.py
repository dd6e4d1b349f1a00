"""Tile: array, pointers, word-line drivers and column periphery, with its netlist, tiler script and build folder"""

import json
import shutil
import tempfile
from pathlib import Path

from .cells.column import ColumnCell, ColumnHead
from .cells.gaincell import GainCell
from .cells.head import PointerHead
from .cells.rowcell import CellError, RowCell
from .cells.rowedge import RowEdge
from .cells.tspc import Tspc
from .cells.wldriver import WordLineDriver
from .layout import leaf_script, tiler_script
from .netlist import bus, subckt, wrap
from .sizing import load_sizes
from .tech import check_kit

GAP = 1400          # between the lowest slot and the pointer head
HEAD_HEIGHT = 5880  # least head height, for the tracks the head's routing needs
HOP = 700           # ring hops run this far outside the slots
LINE = 105          # half width of a tile-level Metal1 line
LANDING = 145
VIA = 95
TRACK = 100
COLUMN_HEIGHT = 5670  # least width of a column group, for the tracks of its cells
COLUMN_HEAD_HEIGHT = 8400  # least width of the column head, for the tracks of its five clock lanes
JOG_START = 700     # first bit-line jog above the array
JOG_PITCH = 620
PAD = 195           # half side of a Metal2 landing between Via1 and Via2
STUB = 130          # half width of a bit line, as the gain cell draws it
CLEAR = 210         # Metal1 and Metal2 spacing, rounded up
INSET = {"WBL": 300, "RBL": 900, "D": 300, "Q": 900}  # Via2 from a column cell's end
HEAD_GAP = 1300     # between the column head and the first group: two NWell margins


class TileError(ValueError):
    """A tile that cannot be built"""


def orient(orientation, origin, point):
    """Map a leaf point into the tile."""
    (ox, oy), (x, y) = origin, point
    if orientation == "R90":
        return ox - y, oy + x
    if orientation == "M45":
        return ox + y, oy + x
    if orientation in ("M90", "R180"):
        x = -x
    if orientation in ("M0", "R180"):
        y = -y
    return ox + x, oy + y


class Side:
    """One pointer side: head, two flip-flop columns and two driver columns."""

    def __init__(self, side, cells, height, jog):
        self.side = side
        slot_tracks = RowCell.track_places(height)
        middle = len(slot_tracks) // 2
        outputs = (middle - 1, middle)
        index = {y: i for i, y in enumerate(slot_tracks)}
        lines = (index[jog], index[height - jog])
        if set(outputs) & set(lines):
            raise TileError(f"the {side} word-line jog falls on a pointer output track")
        driver_sizes = cells["wwl_driver" if side == "write" else "rwl_driver"]

        self.flipflop_first_set = Tspc(cells["tspc"], "set", "first", height, outputs)
        self.flipflop_first = Tspc(cells["tspc"], "clear", "first", height, outputs)
        self.flipflop_second = Tspc(cells["tspc"], "clear", "second", height, outputs)
        self.driver_first = WordLineDriver(driver_sizes, side, "first", height, outputs + lines)
        self.driver_second = WordLineDriver(driver_sizes, side, "second", height, outputs + lines)

        # Columns, left to right as drawn; the read side is placed mirrored
        self.columns = [("ff_a", self.flipflop_first), ("ff_b", self.flipflop_second),
                        ("drv_a", self.driver_first), ("drv_b", self.driver_second)]
        self.column_x = {}
        x = 0
        for key, cell in self.columns:
            self.column_x[key] = x
            x += cell.drawing().width
        self.width = x

        # Head lanes line up with the columns' lanes
        def lanes(key, cell, wanted):
            found = []
            for entry in cell.cell.placed:
                if entry[0] == "column" and entry[3] in wanted:
                    found.append((self.column_x[key] + entry[1], entry[3], wanted[entry[3]]))
            return found

        ff_lanes = {"vss": None, "vdd": None, "clock": "CLKP", "reset": "RSTI", "reset_bar": "RSTB"}
        drv_lanes = {"window": "WIN", "vdd": None, "vss": None}
        layout = []
        for x_lane, key, net in lanes("ff_a", self.flipflop_first, ff_lanes):
            layout += [("at", x_lane), ("column", f"a_{key}", net)]
        layout += [("column", "port_clk", "CLK"), ("column", "port_en", "EN"), ("column", "port_rst", "RST"),
                   ("group", "register")]
        for x_lane, key, net in lanes("ff_b", self.flipflop_second, ff_lanes):
            layout += [("at", x_lane), ("column", f"b_{key}", net)]
        layout.append(("group", "window"))
        self.head_height = max(height, HEAD_HEIGHT)

        # Clock gate: its latch, with the clock inverter beside it, and its
        # NAND take the two driver columns in whichever order fits beside
        # the narrower one.  The last group may reach past the side, under
        # the array.
        for first, second in (("latch", "gate"), ("gate", "latch")):
            tail = []
            for x_lane, key, net in lanes("drv_a", self.driver_first, drv_lanes):
                tail += [("at", x_lane), ("column", f"c_{key}", net)]
            tail.append(("group", first))
            for x_lane, key, net in lanes("drv_b", self.driver_second, drv_lanes):
                tail += [("at", x_lane), ("column", f"d_{key}", net)]
            tail.append(("group", second))
            try:
                self.head = PointerHead(cells["pointer_head"], cells["tspc"], side, self.head_height,
                                        layout + tail)
                break
            except CellError as error:
                failure = error
        else:
            raise failure
        self.leaves = [self.flipflop_first_set, self.flipflop_first, self.flipflop_second,
                       self.driver_first, self.driver_second, self.head]


class Columns:
    """Column periphery above the array: a column head and a column cell per bit.

    Each column cell is a periphery strip turned upright and as many columns
    wide as its tracks need (three gain cells of the hand-set sizes), so a
    group of that many columns holds as many cells, one per tier.
    Bit lines reach the upper tiers, and D and Q leave the lower ones, on
    Metal3 over the cells.  The head stands left of the first group and
    drives the clock lanes that run across every cell.
    """

    NETS = {"write_clock": "CW", "write_clock_bar": "CWB", "precharge": "PCHB",
            "d_clock": "CKW", "q_clock": "CKQ", "vss": None, "vdd": None}

    def __init__(self, cells, cell_width, bits):
        self.bits = bits
        self.per_group = -(-COLUMN_HEIGHT // cell_width)
        self.height = self.per_group * cell_width
        self.groups = -(-bits // self.per_group)
        count = min(self.per_group, bits)
        if count < 2:
            raise TileError("the column head needs two tiers of column cells, so at least two bits")
        self.tiers = [ColumnCell(cells["column"], cells["column_register"], self.height, tier, count, False)
                      for tier in range(count)]
        self.turned = [ColumnCell(cells["column"], cells["column_register"], self.height, tier, count, True)
                       for tier in range(count)]
        self.length = self.tiers[0].drawing().width
        self.lanes = sorted((entry[1], entry[3], entry[4]) for entry in self.tiers[0].cell.placed
                            if entry[0] == "column")

        # Head lanes line up with the lanes of every tier
        # Head groups go after the register lanes of the tiers in turn; what
        # is left goes after the last, where the head may run past the tiers
        places = [(tier, key) for tier in range(count) for key in ("d_clock", "q_clock")]
        groups = [[("column", "port_clk", "CLK"), ("column", "port_we", "WE"), ("column", "port_re", "RE"),
                   ("group", "data")], [("group", "read")], [("group", "precharge")], [("group", "register")],
                  [("group", "output")], [("group", "write")]]
        after = dict(zip(places, groups))
        for group in groups[len(places):]:
            after[places[-1]] += group
        layout = []
        for tier in range(len(self.tiers)):
            for x, key, _ in self.lanes:
                layout += [("at", tier * self.length + x), ("column", f"{key}_{tier}", self.NETS[key])]
                layout += after.get((tier, key), [])
        self.head_height = max(self.height, COLUMN_HEAD_HEIGHT)
        self.head = ColumnHead(cells["column_head"], cells["column_register"], self.head_height, layout)
        placed = {entry[3]: entry[1] for entry in self.head.cell.placed if entry[0] == "column"}
        for tier in range(len(self.tiers)):
            for x, key, _ in self.lanes:
                if placed[f"{key}_{tier}"] != tier * self.length + x:
                    raise TileError(f"column head lane {key} of tier {tier} is off its column cells")
        self.leaves = self.tiers + self.turned + [self.head]

    def cell(self, group, tier):
        """Even groups are turned, so that their VDD rail meets the head's."""
        return self.turned[tier] if group % 2 == 0 else self.tiers[tier]

    def bit_of(self, group, tier):
        bit = group * self.per_group + tier
        return bit if tier < len(self.tiers) and bit < self.bits else None


class Tile:
    """words x bits gain cells between a write side and a read side.

    Rows pair into slots two rows high.  In each slot the first flip-flop
    column holds pointer bit s and the second holds bit words-1-s, so the
    ring runs up one column and down the other (report, Figure 4.3).
    Even slots are drawn as the cells are, odd slots mirrored.
    """

    def __init__(self, name, words, bits, cells):
        if words < 4 or words % 2:
            raise TileError(f"words must be an even number of at least 4, not {words}")
        if bits < 1:
            raise TileError(f"bits must be at least 1, not {bits}")
        self.name, self.words, self.bits = name, words, bits
        self.slots = words // 2
        self.gaincell = GainCell(cells["gaincell"]["devices"])
        bands = self.gaincell.bands()
        self.row_height = bands["height"]
        self.slot_height = 2 * self.row_height

        # Each word line meets its driver on the slot track nearest its strap
        tracks = RowCell.track_places(self.slot_height)

        def nearest(band):
            middle = (band[0] + band[1]) // 2
            return min((y for y in tracks if y < self.row_height), key=lambda y: abs(y - middle))

        write_jog, read_jog = nearest(bands["wwl"]), nearest(bands["rwl"])
        self.write_edge = RowEdge("write", bands, write_jog)
        self.read_edge = RowEdge("read", bands, read_jog)
        self.write = Side("write", cells, self.slot_height, write_jog)
        self.read = Side("read", cells, self.slot_height, read_jog)
        self.columns = Columns(cells, self.gaincell.drawing().width, bits)
        self.leaves = ([self.gaincell, self.write_edge, self.read_edge] + self.write.leaves + self.read.leaves
                       + self.columns.leaves)
        self.drawings = {leaf.name: leaf.drawing() for leaf in self.leaves}
        self.cell_width = self.drawings["gaincell"].width

        # Across the tile: write side, row edge, array, row edge, read side
        self.array_x = self.write.width + self.write_edge.width
        self.read_edge_x = self.array_x + bits * self.cell_width
        self.read_x = self.read_edge_x + self.read_edge.width
        self.width = self.read_x + self.read.width
        self.wires = []
        self.plan_jogs()

    # Logical word of each physical row

    def word_of_row(self, row):
        slot = row // 2
        upper = row % 2 == 1
        first = upper if slot % 2 else not upper
        return slot if first else self.words - 1 - slot

    def ports(self):
        return ["CLK", "WE", "RE", "RST"] + bus("D", self.bits) + bus("Q", self.bits) + ["VDD", "VSS"]

    def column_x(self, bit):
        return self.array_x + bit * self.cell_width

    def row_place(self, row, x, y):
        if row % 2:
            return x, (row + 1) * self.row_height - y
        return x, row * self.row_height + y

    # Placements of every leaf

    def side_origin(self, side, key, slot=None):
        """Orientation and origin of a column cell of one side in a slot (None: the head)."""
        if key == "head":
            y, mirrored = -GAP, True
        else:
            mirrored = slot % 2 == 1
            y = (slot + 1) * self.slot_height if mirrored else slot * self.slot_height
        if side.side == "write":
            x = side.column_x.get(key, 0)
            return ("M0" if mirrored else "R0"), (x, y)
        x = self.read_x + side.width - side.column_x.get(key, 0)
        return ("R180" if mirrored else "M90"), (x, y)

    def placements(self):
        for row in range(self.words):
            orientation = "M0" if row % 2 else "R0"
            _, y = self.row_place(row, 0, 0)
            yield (self.write_edge.name, 0 + self.write.width, y, orientation)
            for bit in range(self.bits):
                yield ("gaincell", self.column_x(bit), y, orientation)
            yield (self.read_edge.name, self.read_edge_x, y, orientation)
        for side in (self.write, self.read):
            for slot in range(self.slots):
                for key, cell in side.columns:
                    if key == "ff_a" and slot == 0:
                        cell = side.flipflop_first_set
                    orientation, (x, y) = self.side_origin(side, key, slot)
                    yield (cell.name, x, y, orientation)
            orientation, (x, y) = self.side_origin(side, "head")
            yield (side.head.name, x, y, orientation)
        columns = self.columns
        for group in range(columns.groups):
            for tier in range(len(columns.tiers)):
                if columns.bit_of(group, tier) is not None:
                    orientation, (x, y) = self.column_origin(group, tier)
                    yield (columns.cell(group, tier).name, x, y, orientation)
        orientation, (x, y) = self.column_origin(None, 0)
        yield (columns.head.name, x, y, orientation)

    # Column periphery geometry

    def column_origin(self, group, tier):
        """Orientation and origin of a column cell (group None: the column head).

        Groups alternate their orientation, so that neighbours meet rail to
        rail on the same supply, VDD on the left of the first group.
        """
        columns = self.columns
        y = self.column_y + tier * columns.length
        if group is None:
            return "M45", (self.array_x - HEAD_GAP - columns.head_height, y)
        x = self.array_x + group * columns.height
        return ("R90", (x + columns.height, y)) if group % 2 == 0 else ("M45", (x, y))

    def column_pin(self, group, tier, name):
        columns = self.columns
        cell = columns.head if group is None else columns.cell(group, tier)
        x0, y0, x1, y1 = self.drawings[cell.name].pins[name].box
        orientation, origin = self.column_origin(group, tier)
        return orient(orientation, origin, ((x0 + x1) // 2, (y0 + y1) // 2))

    def plan_jogs(self):
        """Give every bit line a jog level between the array and the column cells.

        A line's Metal2 landing must not meet another line's bit line that is
        still rising, so such a line jogs below it.
        """
        columns, top = self.columns, self.slots * self.slot_height
        self.column_y = 0
        gaincell = self.drawings["gaincell"]
        lines = []
        for bit in range(self.bits):
            group, tier = divmod(bit, columns.per_group)
            for name in ("WBL", "RBL"):
                x0, _, x1, _ = gaincell.pins[name].box
                source = self.column_x(bit) + (x0 + x1) // 2
                target = self.column_pin(group, tier, f"{name}<")[0]
                lines.append({"bit": bit, "name": name, "tier": tier, "source": source, "target": target})
        # A landing, or a short jog drawn on Metal2, must not meet a bit line
        # still rising beside it
        reach = STUB + PAD + CLEAR
        for line in lines:
            line["metal2"] = abs(line["target"] - line["source"]) < reach
            ends = (line["source"], line["target"]) if line["metal2"] else (line["target"],)
            line["footprint"] = (min(ends) - PAD, max(ends) + PAD)
        below = {index: [other for other, line in enumerate(lines) if other != index
                         and lines[index]["footprint"][0] - STUB - CLEAR < line["source"]
                         < lines[index]["footprint"][1] + STUB + CLEAR]
                 for index in range(len(lines))}
        levels, spans = {}, {}
        while len(levels) < len(lines):
            ready = [index for index in range(len(lines))
                     if index not in levels and all(other in levels for other in below[index])]
            if not ready:
                raise TileError("the bit-line jogs above the array cannot be ordered")
            for index in ready:
                line = lines[index]
                span = (min(line["source"], line["target"]) - PAD, max(line["source"], line["target"]) + PAD)
                level = max([levels[other] + 1 for other in below[index]], default=0)
                while any(span[0] < b + 2 * CLEAR and a < span[1] + 2 * CLEAR for a, b in spans.get(level, [])):
                    level += 1
                levels[index] = level
                spans.setdefault(level, []).append(span)
        for index, line in enumerate(lines):
            line["y"] = top + JOG_START + levels[index] * JOG_PITCH
        self.jogs = lines
        self.column_y = top + JOG_START + (max(levels.values()) + 1) * JOG_PITCH + 500
        height = max(len(columns.tiers) * columns.length, self.drawings[columns.head.name].width)
        self.column_top = self.column_y + height + HOP

    def pin(self, side, key, slot, cell, name):
        """Tile point of a pin of a column cell or the head."""
        x0, y0, x1, y1 = self.drawings[cell.name].pins[name].box
        orientation, origin = self.side_origin(side, key, slot)
        return orient(orientation, origin, ((x0 + x1) // 2, (y0 + y1) // 2))

    # Wires drawn in the tile

    def line(self, x, y0, y1):
        y0, y1 = sorted((y0, y1))
        self.wires.append(("Metal1", (x - LINE, y0 - LANDING, x + LINE, y1 + LANDING)))

    def via(self, x, y):
        self.wires.append(("Via1", (x - VIA, y - VIA, x + VIA, y + VIA)))

    def track(self, x0, x1, y):
        x0, x1 = sorted((x0, x1))
        self.wires.append(("Metal2", (x0 - LANDING, y - TRACK, x1 + LANDING, y + TRACK)))

    def across(self, x0, x1, y):
        """Metal1 along x, at least as long as the Metal1 area rule needs."""
        x0, x1 = sorted((x0, x1))
        grow = max(0, 430 - (x1 - x0 + 2 * LANDING) + 1) // 2
        self.wires.append(("Metal1", (x0 - LANDING - grow, y - LINE, x1 + LANDING + grow, y + LINE)))

    def upper(self, x, y0, y1, vias=2):
        """Metal3 from y0 to y1, with a Via2 at y0 and, unless vias is 1, at y1."""
        self.wires.append(("Metal3", (x - TRACK, min(y0, y1) - LANDING, x + TRACK, max(y0, y1) + LANDING)))
        for y in (y0, y1)[:vias]:
            self.wires.append(("Via2", (x - VIA, y - VIA, x + VIA, y + VIA)))

    def lane_x(self, side, key, cell, lane):
        entry = next(e for e in cell.cell.placed if e[0] == "column" and e[3] == lane)
        orientation, origin = self.side_origin(side, key, 0)
        return orient(orientation, origin, (entry[1], 0))[0]

    def wire_side(self, side):
        head, slots = side.head, self.slots
        bottom = -GAP - side.head_height
        top = slots * self.slot_height

        # Pointer clock, resets and window: a line per column from the head
        for key, nets in (("ff_a", {"CLK": "CLKP", "RST": "RSTI", "RSTB": "RSTB"}),
                          ("ff_b", {"CLK": "CLKP", "RST": "RSTI", "RSTB": "RSTB"}),
                          ("drv_a", {"WIN": "WIN"}), ("drv_b", {"WIN": "WIN"})):
            cell = dict(side.columns)[key]
            lanes = {"CLK": "clock", "RST": "reset", "RSTB": "reset_bar", "WIN": "window"}
            prefix = {"ff_a": "a", "ff_b": "b", "drv_a": "c", "drv_b": "d"}[key]
            for net, global_net in nets.items():
                points = [self.pin(side, key, slot, cell, f"{net}@{lanes[net]}") for slot in range(slots)]
                points.append(self.pin(side, "head", None, head, f"{global_net}@{prefix}_{lanes[net]}"))
                x = points[0][0]
                self.line(x, min(p[1] for p in points), max(p[1] for p in points))
                for point in points:
                    self.via(*point)

        # Supply straps through every rail
        for key, prefix in (("ff_a", "a"), ("ff_b", "b"), ("drv_a", "c"), ("drv_b", "d")):
            cell = dict(side.columns)[key]
            for lane, net in (("vdd", "VDD"), ("vss", "VSS")):
                x = self.lane_x(side, key, cell, lane)
                self.line(x, bottom, top)
                rails = [k * self.slot_height for k in range(slots + 1)
                         if (k % 2 == 0) == (net == "VSS")]
                rails.append(-GAP if net == "VSS" else bottom)
                for y in rails:
                    self.via(x, y)

        # Ring: up the first column, down the second, hops outside the slots
        first, second = side.flipflop_first, side.flipflop_second

        def ring(slot):
            return "ring_even" if slot % 2 == 0 else "ring_odd"

        for slot in range(slots - 1):
            cell = side.flipflop_first_set if slot == 0 else first
            q = self.pin(side, "ff_a", slot, cell, f"Q@{ring(slot)}")
            d = self.pin(side, "ff_a", slot + 1, first, f"D@{ring(slot)}")
            self.line(q[0], q[1], d[1])
            self.via(*q)
            self.via(*d)
        for slot in range(slots - 1, 0, -1):
            q = self.pin(side, "ff_b", slot, second, f"Q@{ring(slot)}")
            d = self.pin(side, "ff_b", slot - 1, second, f"D@{ring(slot)}")
            self.line(q[0], q[1], d[1])
            self.via(*q)
            self.via(*d)
        last = slots - 1
        hops = [
            (self.pin(side, "ff_a", last, first if last else side.flipflop_first_set, f"Q@{ring(last)}"),
             self.pin(side, "ff_b", last, second, f"D@{ring(last + 1)}"), top + HOP),
            (self.pin(side, "ff_b", 0, second, f"Q@{ring(0)}"),
             self.pin(side, "ff_a", 0, side.flipflop_first_set, f"D@{ring(1)}"), -HOP),
        ]
        for start, end, y in hops:
            self.line(start[0], start[1], y)
            self.line(end[0], end[1], y)
            self.track(start[0], end[0], y)
            for point in (start, end, (start[0], y), (end[0], y)):
                self.via(*point)


    def wire_columns(self):
        columns, top = self.columns, self.slots * self.slot_height
        tiers = range(len(columns.tiers))
        ports = []

        # Bit lines: up from the array, across, up on Metal3.  A short jog
        # stays on Metal2, since two vias that close would touch.  Vias on
        # neighbouring tracks are staggered along the cell: Magic merges
        # two vias that are 220 nm apart into one contact.
        for line in self.jogs:
            source, target, y = line["source"], line["target"], line["y"]
            self.wires.append(("Metal2", (source - STUB, top - STUB, source + STUB, y + LANDING)))
            if line["metal2"]:
                left, right = sorted((source, target))
                self.wires.append(("Metal2", (left - PAD, y - PAD, right + PAD, y + PAD)))
            else:
                self.via(source, y)
                self.across(source, target, y)
                self.via(target, y)
                self.wires.append(("Metal2", (target - PAD, y - PAD, target + PAD, y + PAD)))
            self.upper(target, y, self.column_y + line["tier"] * columns.length + INSET[line["name"]])

        # D and Q: up on Metal3 from each cell's far end to the top
        for group in range(columns.groups):
            for tier in tiers:
                bit = columns.bit_of(group, tier)
                if bit is None:
                    continue
                for name in ("D", "Q"):
                    x = self.column_pin(group, tier, f"{name}>")[0]
                    start = self.column_y + (tier + 1) * columns.length - INSET[name]
                    self.upper(x, start, self.column_top - LANDING, vias=1)
                    ports.append((f"{name}[{bit}]", "Metal3",
                                  (x - TRACK, self.column_top - 600, x + TRACK, self.column_top)))

        # Clock lanes across the head and every cell
        for tier in tiers:
            for _, key, net in columns.lanes:
                if net is None:
                    continue
                points = [self.column_pin(None, 0, f"{columns.NETS[key]}@{key}_{tier}")]
                points += [self.column_pin(group, tier, f"{net}@{key}") for group in range(columns.groups)
                           if columns.bit_of(group, tier) is not None]
                self.across(min(p[0] for p in points), max(p[0] for p in points), points[0][1])
                for point in points:
                    self.via(*point)

        # Supply lanes: through every rail of their net, out to the write side's straps
        side, cell = self.write, self.write.driver_second
        strap = {net: self.lane_x(side, "drv_b", cell, net.lower()) for net in ("VDD", "VSS")}
        head_x = self.array_x - HEAD_GAP - columns.head_height
        jump = head_x - 800
        highest = top
        for tier in tiers:
            groups = [group for group in range(columns.groups) if columns.bit_of(group, tier) is not None]
            right = self.array_x + (max(groups) + 1) * columns.height
            for x_lane, key, net in columns.lanes:
                if key not in ("vss", "vdd"):
                    continue
                y = self.column_y + tier * columns.length + x_lane
                highest = max(highest, y)
                rails = [self.array_x + boundary * columns.height for boundary in range(columns.groups + 1)
                         if (boundary % 2 == 0) == (key == "vdd")
                         and (boundary in groups or boundary - 1 in groups)]
                if tier * columns.length + x_lane < columns.head.cell.width:
                    rails.append(head_x if key == "vss" else head_x + columns.head_height)
                if key == "vss":
                    self.across(strap["VSS"] + LANDING - LINE, right, y)
                else:
                    self.across(jump, right, y)
                    self.via(jump, y)
                    self.track(strap["VDD"], jump, y)
                    self.via(strap["VDD"], y)
                for x in rails:
                    self.via(x, y)
        for net in ("VDD", "VSS"):
            self.line(strap[net], top, highest)

        # CLK: from the port bus up to the column head on Metal3
        bottom = -GAP - self.write.head_height
        point = self.column_pin(None, 0, "CLK@port_clk")
        self.upper(point[0], bottom - HOP, point[1])

        # WE and RE: from their port lines under the bus, up to the column head on Metal3
        for level, (side, net) in ((5, (self.write, "WE")), (6, (self.read, "RE"))):
            start = self.pin(side, "head", None, side.head, "EN@port_en")
            target = self.column_pin(None, 0, f"{net}@port_{net.lower()}")
            y = bottom - level * HOP
            self.line(start[0], bottom - 3 * HOP, y)
            self.via(start[0], y)
            self.track(start[0], target[0], y)
            self.upper(target[0], y, target[1])
        return ports

    def wire(self):
        self.wires = []
        for side in (self.write, self.read):
            self.wire_side(side)

        # Clock and reset buses under both heads, port pins below them
        bottom = -GAP - self.write.head_height
        ports = []
        for net, y in (("CLK", bottom - HOP), ("RST", bottom - 2 * HOP)):
            points = [self.pin(side, "head", None, side.head, f"{net}@port_{net.lower()}")
                      for side in (self.write, self.read)]
            for point in points:
                self.line(point[0], point[1], y)
                self.via(*point)
                self.via(point[0], y)
            self.track(points[0][0], points[1][0], y)
            ports.append((net, "Metal2", (points[0][0] - LANDING, y - TRACK, points[0][0] + LANDING, y + TRACK)))
        for side, net in ((self.write, "WE"), (self.read, "RE")):
            point = self.pin(side, "head", None, side.head, "EN@port_en")
            y = bottom - 3 * HOP
            self.line(point[0], point[1], y)
            self.via(*point)
            ports.append((net, "Metal1", (point[0] - LINE, y - LANDING, point[0] + LINE, y + LANDING)))
        # Join the two sides' supplies under everything else
        y = bottom - 4 * HOP
        points = [self.lane_x(side, "ff_a", side.flipflop_first, "vdd") for side in (self.write, self.read)]
        for x in points:
            self.line(x, bottom, y)
            self.via(x, y)
        self.track(points[0], points[1], y)
        vdd_x = self.lane_x(self.write, "ff_a", self.write.flipflop_first, "vdd")
        ports.append(("VDD", "Metal1", (vdd_x - LINE, -GAP + 300, vdd_x + LINE, -300)))
        return ports + self.wire_columns()

    def port_boxes(self):
        ports = self.wire()

        def place(leaf, pin, row, x_offset):
            x0, y0, x1, y1 = self.drawings[leaf].pins[pin].box
            xa, ya = self.row_place(row, x0 + x_offset, y0)
            xb, yb = self.row_place(row, x1 + x_offset, y1)
            return (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

        boxes = list(ports)
        boxes.append(("VSS", "Metal2", place(self.write_edge.name, "VSS", 0, self.write.width)))
        return boxes

    def thick_oxide(self):
        """One thick-oxide region over the whole tile, so that no gap is left between cells."""
        margin = 600
        low = -GAP - self.write.head_height - 4 * HOP - margin
        high = self.column_top + margin
        return [("ThickGateOx", (-margin, low, self.width + margin, high))]

    # Netlist

    def netlist(self, source):
        body = []
        for row in range(self.words):
            word = self.word_of_row(row)
            for bit in range(self.bits):
                body.append(f"Xcell_{row}_{bit} WWL{word} WBL{bit} RWL{word} RBL{bit} VSS gaincell")
        for side, letter, enable, line in ((self.write, "W", "WE", "WWL"), (self.read, "R", "RE", "RWL")):
            nets = {name: f"{name}{letter}" for name in ("CLKP", "RSTI", "RSTB", "WIN")}
            body.append(f"Xhead{letter} CLK {enable} RST {nets['CLKP']} {nets['RSTI']} {nets['RSTB']} "
                        f"{nets['WIN']} VDD VSS {side.head.name}")
            words = self.words

            def pointer(k):
                return f"P{letter}{k % words}"

            for slot in range(self.slots):
                first_bit, second_bit = slot, words - 1 - slot
                first = side.flipflop_first_set if slot == 0 else side.flipflop_first
                control = f"{nets['CLKP']} {nets['RSTI']} {nets['RSTB']}"
                body.append(f"Xff{letter}{first_bit} {pointer(first_bit - 1)} {control} "
                            f"{pointer(first_bit)} VDD VSS {first.name}")
                body.append(f"Xff{letter}{second_bit} {pointer(second_bit - 1)} {control} "
                            f"{pointer(second_bit)} VDD VSS {pointer(first_bit)} {side.flipflop_second.name}")
                body.append(f"Xwl{letter}{first_bit} {pointer(first_bit)} {nets['WIN']} {line}{first_bit} "
                            f"{pointer(second_bit)} VDD VSS {side.driver_first.name}")
                body.append(f"Xwl{letter}{second_bit} {pointer(second_bit)} {nets['WIN']} {line}{second_bit} "
                            f"{line}{first_bit} VDD VSS {side.driver_second.name}")
        columns = self.columns
        body.append(f"Xcolumn_head CLK WE RE CKW CKQ CW CWB PCHB VDD VSS {columns.head.name}")
        for bit in range(self.bits):
            cell = columns.cell(*divmod(bit, columns.per_group))
            body.append(f"Xcolumn{bit} D[{bit}] Q[{bit}] WBL{bit} RBL{bit} CKW CKQ CW CWB PCHB VDD VSS "
                        f"{cell.name}")
        header = subckt(self.name, self.ports(), body).split("\n", 1)
        leaves = [self.gaincell.netlist()]
        seen = set()
        for leaf in self.write.leaves + self.read.leaves + columns.leaves:
            if leaf.name not in seen:
                seen.add(leaf.name)
                leaves.append(leaf.netlist())
        return "".join([
            f"* {self.name} tile netlist\n",
            f"* Generated by argsizer from {source}; do not edit.\n",
            "\n".join(leaves),
            "\n",
            wrap(header[0]) + "\n",
            header[1],
        ])

    def makefile(self):
        leaves = " ".join(sorted(self.drawings))
        return "\n".join([
            f"# {self.name} build",
            "# Generated by argsizer; do not edit.",
            "PYTHON ?= python3",
            f"LEAVES = {leaves}",
            "",
            f"all: {self.name}.gds",
            "",
            "%.gds: %.py",
            "\t$(PYTHON) $<",
            "",
            f"{self.name}.gds: tile.py $(LEAVES:=.gds)",
            "\t$(PYTHON) tile.py",
            "",
            ".PHONY: all",
            "",
        ])

    def files(self, source):
        files = {}
        for name, drawing in self.drawings.items():
            leaf = next(leaf for leaf in self.leaves if leaf.name == name)
            files[f"{name}.spice"] = (f"* {name} leaf netlist\n"
                                      f"* Generated by argsizer from {source}; do not edit.\n"
                                      + leaf.netlist())
            files[f"{name}.py"] = leaf_script(drawing, source)
        files[f"{self.name}.spice"] = self.netlist(source)
        ports = self.port_boxes()
        files["tile.py"] = tiler_script(self.name, sorted(self.drawings), list(self.placements()),
                                        ports, source, self.wires + self.thick_oxide())
        footprints = {name: vars(drawing.footprint()) for name, drawing in self.drawings.items()}
        files["footprints.json"] = json.dumps(footprints, indent=2, sort_keys=True) + "\n"
        files["Makefile"] = self.makefile()
        return files


def compile_tile(words, bits, sizes, out, kit="ihp-sg13g2", name=None):
    """Write the build folder of one tile, all of it or none."""
    check_kit(kit)
    out = Path(out)
    name = name or out.name
    cells = load_sizes(sizes)
    tile = Tile(name, words, bits, cells)
    files = tile.files(Path(sizes).name)

    # Write beside the target, then swap it in whole
    out.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        for filename, text in sorted(files.items()):
            (staging / filename).write_text(text)
        if out.exists():
            shutil.rmtree(out)
        staging.rename(out)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    return tile
