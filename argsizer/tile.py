"""Tile: array, pointers, word-line drivers, column periphery and always-on part, with its netlist, tiler script and build folder"""

import json
import math
import shutil
import tempfile
from collections import namedtuple
from pathlib import Path

from .cells.column import ColumnCell, ColumnHead
from .cells.gaincell import GainCell
from .cells.head import PointerHead
from .cells.power import AlwaysOn
from .cells.rowcell import ACROSS_WELL, EDGE_MARGIN, CellError, RowCell
from .cells.rowedge import RowEdge
from .cells.tspc import Tspc
from .cells.wldriver import WordLineDriver
from .layout import leaf_script, tiler_script
from .netlist import bus, subckt, wrap
from .sizing import load_sizes
from .tech import RULES, check_kit
from .wiring import Geometry

GAP = 1400          # between the lowest slot and the pointer head
HEAD_HEIGHT = 5880  # least head height, for the tracks the head's routing needs
HOP = 700           # ring hops run this far outside the slots
LINE = 105          # half width of a tile-level Metal1 line
LANDING = 145
VIA = 95
TRACK = 100
COLUMN_HEIGHT = 5670  # least width of a column group, for the tracks of its cells
COLUMN_HEAD_HEIGHT = 6300  # least height of the column head, for the tracks of its five clock lanes
COLUMN_PITCH = 420  # least distance between two lanes
HEAD_TRACKS_MORE = 3  # track pairs that the column head may add to route
TRACK_PITCH = 410
COLUMN_TO_ACTIV = 270  # lane to the nearest diffusion of the head
PIECE_GAP = 1240  # between two pieces of the head: a well tap to the next substrate tap
EDGE_LANE = 250  # least distance from the band's end to a lane
STUB = 130          # half width of a bit line, as the gain cell draws it
HEAD_GAP = 1300     # between the column head and the first tier: two NWell margins
BIT_LINE_VIA = 350  # Via2 under the array's lower edge, where the bit lines turn to Metal3
POWER_HEIGHT = 7100  # always-on band: 16 tracks, and header fingers of up to 5.85 um
POWER_TRACKS_MORE = 8  # track pairs that the always-on band may add to route
# A header strip reaches at most this far from its well tap, inside the
# 20 um that the latch-up rule LU.a allows from P+ diffusion to an n-well tie
HEADER_REACH = 18000
# Between the always-on band and the VDDP cells above and below it: their
# n-wells reach 310 nm past their VDD rails, and the band's nmos sits 310 nm
# inside its VSS rail, 620 nm from that well (NW.d1).  The band's own n-well
# faces the column head's VSS rail in the same way.
WELL_GAP = 620

class TileError(ValueError):
    """A tile that cannot be built"""



# A wire the tiler draws, with the tile net it belongs to and the axis it runs on
TileWire = namedtuple("TileWire", "layer box net along")

# A placed leaf cell, with the tile net on each of its nets
Instance = namedtuple("Instance", "name leaf x y orientation nets")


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
        self.letter = "W" if side == "write" else "R"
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

        # Flip-flop 0's output passes the head on its way to the READY latch.
        # The lines from the always-on band come in past the enable
        # register, which leaves the band's outer end to its output clamps.
        for x_lane, key, net in lanes("ff_a", self.flipflop_first, ff_lanes | {"ring_even": None}):
            layout += [("at", x_lane), ("column", f"a_{key}", net)]
        layout += [("group", "register"), ("column", "port_clk", "CLK"), ("column", "port_en", "EN"),
                   ("column", "port_rst", "RST")]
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
    """Column periphery in a band under the pointer heads: a column head and a column cell per bit.

    The column cells lie along the band, two to a tier, and face the channel
    under the array with their bit-line ends: the left one is mirrored.  D
    and Q leave at the band's ends.  Tiers alternate their orientation, so
    that neighbours share a rail.  The head sits above the first tier and
    drives the clock lanes that run down through every tier.
    """

    NETS = {"write_clock": "CW", "write_clock_bar": "CWB", "precharge": "PCHB", "reset": "RSTQ", "reset_bar": "RSTQB",
            "d_clock": "CKW", "q_clock": "CKQ", "vss": None, "vdd": None}
    ORDER = ("clock", "write_latch", "write_gate", "write", "read_latch", "read_gate", "precharge",
             "register", "reset", "output_latch", "output_gate")

    def __init__(self, cells, bits, channel, extra_lanes):
        if bits < 2:
            raise TileError(f"the column band needs a cell on each side of the channel, so at least 2 bits, "
                            f"not {bits}")
        self.bits = bits
        self.height = COLUMN_HEIGHT
        self.cell = ColumnCell(cells["column"], cells["column_register"], self.height)
        self.length = self.cell.drawing().width
        self.channel = channel
        self.left = channel[0] - self.length
        self.half = -(-bits // 2)
        self.tiers = self.half
        cell_lanes = sorted((entry[1], entry[3]) for entry in self.cell.cell.placed if entry[0] == "column")
        self.cell_nets = {entry[3]: entry[4] for entry in self.cell.cell.placed if entry[0] == "column"}

        # Lanes in tile x: the cells' on both sides, then those the tiler needs
        self.lanes = [(channel[0] - x, f"{key}_left", self.NETS[key]) for x, key in cell_lanes]
        self.lanes += [(channel[1] + x, f"{key}_right", self.NETS[key]) for x, key in cell_lanes]
        self.lanes += list(extra_lanes)
        self.lanes.sort()
        for (x0, key0, _), (x1, key1, _) in zip(self.lanes, self.lanes[1:]):
            if x1 - x0 < COLUMN_PITCH:
                raise TileError(f"column head lanes {key0} and {key1} are {x1 - x0} nm apart, under the "
                                f"{COLUMN_PITCH} nm pitch")
        if self.lanes[0][0] - self.left < EDGE_LANE:
            raise TileError(f"column head lane {self.lanes[0][1]} lies outside the band")
        # Take a taller head, a track above and below at a time, where the
        # lanes leave too little room for the head's own nets
        for extra_tracks in range(HEAD_TRACKS_MORE + 1):
            self.head_height = max(self.height, COLUMN_HEAD_HEIGHT) + extra_tracks * 2 * TRACK_PITCH
            try:
                self.head = self.place_head(cells)
                break
            except CellError as error:
                failure = error
        else:
            raise TileError(f"the column head cannot be routed between the lanes of the column cells, even "
                            f"{self.head_height} nm high ({failure})")
        self.right = self.left + max(self.head.drawing().width, 2 * self.length + channel[1] - channel[0])
        self.leaves = [self.cell, self.head]

    def place_head(self, cells):
        """Head with its pieces between the lanes, in order, each where it fits."""
        probe = ColumnHead(cells["column_head"], cells["column_register"], self.head_height,
                           [("column", "probe", None)] + [("group", name) for name in self.ORDER])
        widths = {name: RowCell.span(probe.devices, probe.pieces[name]) for name in self.ORDER}

        # Fill the gaps between lanes, and the room before the first, the
        # widest piece first into the tightest gap that takes it; the head
        # runs on past the last lane with whatever is left.  Gap -1 is the
        # room before the first lane, where a piece starts at its substrate
        # tap's edge margin.
        rooms = {index: end - start - 2 * COLUMN_TO_ACTIV + PIECE_GAP
                 for index, ((start, _, _), (end, _, _)) in enumerate(zip(self.lanes, self.lanes[1:]))}
        rooms[-1] = self.lanes[0][0] - self.left - EDGE_MARGIN["substrate"] - COLUMN_TO_ACTIV + PIECE_GAP
        chosen = {index: [] for index in range(-1, len(self.lanes))}
        for name in sorted(self.ORDER, key=lambda name: -widths[name]):
            need = widths[name] + PIECE_GAP
            fits = [index for index, room in rooms.items() if room >= need]
            index = min(fits, key=lambda index: rooms[index]) if fits else len(self.lanes) - 1
            chosen[index].append(name)
            if fits:
                rooms[index] -= need
        layout = [("group", name) for name in self.ORDER if name in chosen[-1]]
        for index, (x, key, net) in enumerate(self.lanes):
            layout += [("at", x - self.left), ("column", key, net)]
            layout += [("group", name) for name in self.ORDER if name in chosen[index]]
        head = ColumnHead(cells["column_head"], cells["column_register"], self.head_height, layout)
        placed = {entry[3]: entry[1] for entry in head.cell.placed if entry[0] == "column"}
        for x, key, _ in self.lanes:
            if placed[key] != x - self.left:
                raise TileError(f"column head lane {key} is off its column cells")
        return head

    def bits_of(self, tier):
        """Left and right bit of a tier; None where the tier has no cell on that side."""
        right = self.bits - 1 - tier
        return tier, (right if right >= self.half else None)

    def origin(self, tier, side, top):
        """Orientation and origin of a column cell; tiers go down from top, the first with VDD on top."""
        y_top = top - tier * self.height
        mirrored = tier % 2 == 1
        y = y_top if mirrored else y_top - self.height
        if side == "left":
            return ("R180" if mirrored else "M90"), (self.channel[0], y)
        return ("M0" if mirrored else "R0"), (self.channel[1], y)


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
        self.cell_width = self.gaincell.drawing().width

        # Across the tile: write side, row edge, array, row edge, read side
        self.array_x = self.write.width + self.write_edge.width
        self.read_edge_x = self.array_x + bits * self.cell_width
        self.read_x = self.read_edge_x + self.read_edge.width
        self.width = self.read_x + self.read.width

        # Down the tile: slots, pointer heads, always-on band, column band
        self.top = self.slots * self.slot_height
        self.bottom = -GAP - max(self.write.head_height, self.read.head_height)
        self.power_top = self.bottom - WELL_GAP

        # The column head's lanes also take the lines from the always-on band and two supply straps
        self.drawings = {leaf.name: leaf.drawing() for leaf in self.write.leaves + self.read.leaves}
        extra = [(self.lane_x(self.write, "ff_b", self.write.flipflop_second, "vss"), "strap_write", None),
                 (self.lane_x(self.read, "ff_b", self.read.flipflop_second, "vss"), "strap_read", None)]
        for side, pin, key, net in ((self.write, "CLK@port_clk", "port_clk", "CLK"),
                                    (self.write, "EN@port_en", "port_we", "WE"),
                                    (self.write, "RST@port_rst", "port_rst", "RST"),
                                    (self.read, "EN@port_en", "port_re", "RE")):
            extra.append((self.pin(side, "head", None, side.head, pin)[0], key, net))
        self.columns = Columns(cells, bits, (self.array_x, self.read_edge_x), extra)

        # Take a taller always-on band, a track above and below at a time,
        # where its ends carry more Q and QI lines than it has tracks
        for extra_tracks in range(POWER_TRACKS_MORE + 1):
            self.power_height = POWER_HEIGHT + extra_tracks * 2 * TRACK_PITCH
            try:
                self.power = self.place_power(cells)
                break
            except CellError as error:
                failure = error
        else:
            raise TileError(f"the always-on band cannot be routed even {self.power_height} nm high ({failure})")
        self.band_top = self.power_top - self.power_height - WELL_GAP
        self.tier_top = self.band_top - self.columns.head_height - HEAD_GAP
        self.band_bottom = self.tier_top - self.columns.tiers * self.columns.height

        self.leaves = ([self.gaincell, self.write_edge, self.read_edge] + self.write.leaves + self.read.leaves
                       + self.columns.leaves + [self.power])
        self.drawings = {leaf.name: leaf.drawing() for leaf in self.leaves}
        self.wires = []

    # Always-on band

    def power_lanes(self):
        """Lanes of the always-on band in tile x: key, and the band's net on each, or None."""
        columns = self.columns
        left, right = columns.left, columns.channel[1] + columns.length
        lanes = []

        # QI of each column cell, up the band's outer ends on Metal3, nearest tier outermost
        for tier in range(columns.tiers):
            for side, bit in zip(("left", "right"), columns.bits_of(tier)):
                if bit is not None:
                    x = left + EDGE_LANE + tier * COLUMN_PITCH if side == "left" \
                        else right - EDGE_LANE - tier * COLUMN_PITCH
                    lanes.append((x, f"qi{bit}", f"QI{bit}"))

        # Lines from the heads above, and the column band's supply lanes
        for side, pointer, enable in ((self.write, "PW0", "WEI"), (self.read, "PR0", "REI")):
            second = side.flipflop_second
            lanes += [(self.lane_x(side, "ff_a", side.flipflop_first, "ring_even"), f"pointer_{side.side}", pointer),
                      (self.lane_x(side, "ff_b", second, "vss"), f"strap_{side.side}", None),
                      (self.lane_x(side, "ff_b", second, "vdd"), f"supply_{side.side}", "VDDP")]
            for pin, key, net in (("CLK@port_clk", "clock", "CLKI"), ("EN@port_en", "enable", enable),
                                  ("RST@port_rst", "reset", "RST")):
                lanes.append((self.pin(side, "head", None, side.head, pin)[0], f"{key}_{side.side}", net))
        for side in ("left", "right"):
            lanes.append((self.column_pin_x(side, "vdd"), f"supply_{side}", "VDDP"))
        lanes.sort()
        for (x0, key0, _), (x1, key1, _) in zip(lanes, lanes[1:]):
            if x1 - x0 < COLUMN_PITCH:
                raise TileError(f"always-on lanes {key0} and {key1} are {x1 - x0} nm apart, under the "
                                f"{COLUMN_PITCH} nm pitch")
        return lanes

    def place_power(self, cells):
        """The always-on band with its pieces between its lanes, in order, and decoupling in the room left.

        The header's fingers may split over two gaps.  Decoupling fingers
        fill what the other pieces leave, so the netlist takes their count
        from the floorplan.
        """
        columns = self.columns
        left = columns.left
        lanes = self.power_lanes()
        half = columns.half
        # CLK takes the track beside the VDD rail and EN, quiet while the tile
        # works, the next one, so that no clock runs beside WE or a Q
        edges = {"CLK": ("left", 15), "EN": ("left", 14), "WE": ("left", 13),
                 "RE": ("right", 14), "READY": ("right", 15)}
        for index, bit in enumerate(range(half)):
            edges[f"Q{bit}"] = ("left", index)
        for index, bit in enumerate(range(half, self.bits)):
            edges[f"Q{bit}"] = ("right", index)
        sizes = {"devices": dict(cells["always_on"]["devices"])}
        header = sizes["devices"]["header_p"]
        decap = dict(sizes["devices"]["decap_n"], fingers=64)
        probe = AlwaysOn({"devices": sizes["devices"] | {"decap_n": decap}}, self.bits, self.power_height,
                         [("column", "probe", None)], {})

        def fingers(prefix, start, count, tap, total=2):
            names = [f"{prefix}_{index}" for index in range(start, start + count)] if total > 1 else [prefix]
            return [("tap", tap), ("strip", names)]

        # Keep half the well-to-well spacing from each lane, since the pieces
        # on either side of a lane may face each other across it with an
        # n-well and a substrate tap
        def room(items):
            return RowCell.span(probe.devices, items) + ACROSS_WELL if items else 0

        # Header fingers in strips of at most chunk, each behind its own well tap
        header_count = header.get("fingers", 1)
        chunk = 1
        while (chunk < header_count and RowCell.span(probe.devices, fingers("XH", 0, chunk + 1, "well", header_count))
               <= HEADER_REACH):
            chunk += 1

        def header_items(start, count):
            items = []
            for first in range(start, start + count, chunk):
                items += fingers("XH", first, min(chunk, start + count - first), "well", header_count)
            return items

        # Each group of output clamps takes the gap nearest its end of the
        # band, the other pieces the first gap with room, in order
        # The last gap runs on past the band's last lane, for tiles whose
        # pieces outgrow the column band
        gaps = [(start, end) for (start, _, _), (end, _, _) in zip(lanes, lanes[1:])]
        gaps.append((lanes[-1][0], math.inf))
        chosen = [[] for _ in gaps]

        def take(name, candidates):
            for gap in candidates:
                if room(chosen[gap] + probe.pieces[name]) <= gaps[gap][1] - gaps[gap][0]:
                    chosen[gap] += probe.pieces[name]
                    return
            raise TileError(f"the always-on band has no room for its {name} piece")

        from_right = [*range(len(gaps) - 2, -1, -1), len(gaps) - 1]
        take("outputs_left", range(len(gaps)))
        take("outputs_right", from_right)
        for name in ("enable", "clock", "write", "ready", "release"):
            take(name, range(len(gaps)))
        take("read", from_right)

        # The header takes the room that the other pieces leave between the
        # band's lanes, so that it never widens the tile
        header_done = 0
        for gap, (start, end) in enumerate(gaps[:-1]):
            count = header_count - header_done
            while count and room(chosen[gap] + header_items(header_done, count)) > end - start:
                count -= 1
            if count:
                chosen[gap] += header_items(header_done, count)
                header_done += count
        if header_done < header_count:
            raise TileError(f"the always-on band has room for {header_done} of the header's {header_count} fingers")

        # Decoupling in whatever room the gaps between lanes have left
        used = 0
        for gap, (start, end) in enumerate(gaps[:-1]):
            count = 0
            while room(chosen[gap] + fingers("XC", used, count + 1, "substrate")) <= end - start:
                count += 1
            if count:
                chosen[gap] += fingers("XC", used, count, "substrate")
                used += count
        self.decap_fingers = used
        decap["fingers"] = max(used, 1)
        sizes["devices"]["decap_n"] = decap
        if used == 1:
            chosen = [[("strip", ["XC"]) if entry == ("strip", ["XC_0"]) else entry for entry in items]
                      for items in chosen]

        layout = []
        for index, (x, key, net) in enumerate(lanes):
            layout += [("at", x - left), ("column", key, net)] + chosen[index]
        power = AlwaysOn(sizes, self.bits, self.power_height, layout, edges, with_decap=used > 0)
        placed = {entry[3]: entry[1] for entry in power.cell.placed if entry[0] == "column"}
        for x, key, _ in lanes:
            if placed[key] != x - left:
                raise TileError(f"always-on lane {key} is off the lines it meets")
        return power

    # Logical word of each physical row

    def word_of_row(self, row):
        slot = row // 2
        upper = row % 2 == 1
        first = upper if slot % 2 else not upper
        return slot if first else self.words - 1 - slot

    def ports(self):
        return ["CLK", "WE", "RE", "EN"] + bus("D", self.bits) + bus("Q", self.bits) + ["READY", "VDD", "VSS"]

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
        for instance in self.instances():
            yield (instance.leaf.name, instance.x, instance.y, instance.orientation)

    def instances(self):
        """Every placed leaf with its place and the tile net on each of its nets."""
        connections = {name: dict(zip(leaf.ports, nets)) for name, nets, leaf in self.connections()}

        def placed(name, leaf, x, y, orientation):
            return Instance(name, leaf, x, y, orientation, connections[name])

        for row in range(self.words):
            orientation = "M0" if row % 2 else "R0"
            _, y = self.row_place(row, 0, 0)
            word = self.word_of_row(row)

            # Row edges hold no device, so the netlist leaves them out
            yield Instance(f"Xedge_{row}_write", self.write_edge, 0 + self.write.width, y, orientation,
                           {"WWL": f"WWL{word}", "VSS": "VSS"})
            for bit in range(self.bits):
                yield placed(f"Xcell_{row}_{bit}", self.gaincell, self.column_x(bit), y, orientation)
            yield Instance(f"Xedge_{row}_read", self.read_edge, self.read_edge_x, y, orientation,
                           {"RWL": f"RWL{word}", "WWL": f"WWL{word}", "VSS": "VSS"})
        for side in (self.write, self.read):
            letter = side.letter
            for slot in range(self.slots):
                names = {"ff_a": f"Xff{letter}{slot}", "ff_b": f"Xff{letter}{self.words - 1 - slot}",
                         "drv_a": f"Xwl{letter}{slot}", "drv_b": f"Xwl{letter}{self.words - 1 - slot}"}
                for key, cell in side.columns:
                    if key == "ff_a" and slot == 0:
                        cell = side.flipflop_first_set
                    orientation, (x, y) = self.side_origin(side, key, slot)
                    yield placed(names[key], cell, x, y, orientation)
            orientation, (x, y) = self.side_origin(side, "head")
            yield placed(f"Xhead{letter}", side.head, x, y, orientation)
        columns = self.columns
        for tier in range(columns.tiers):
            for side, bit in zip(("left", "right"), columns.bits_of(tier)):
                if bit is not None:
                    orientation, (x, y) = columns.origin(tier, side, self.tier_top)
                    yield placed(f"Xcolumn{bit}", columns.cell, x, y, orientation)
        orientation, (x, y) = self.head_origin()
        yield placed("Xcolumn_head", columns.head, x, y, orientation)
        orientation, (x, y) = self.power_origin()
        yield placed("Xalways_on", self.power, x, y, orientation)

    # Column band geometry

    def head_origin(self):
        """The column head hangs below the buses with VSS on top, mirrored."""
        return "M0", (self.columns.left, self.band_top)

    def column_pin(self, tier, side, name):
        """Tile point of a pin of a column cell, or of the head where tier is None."""
        columns = self.columns
        cell = columns.head if tier is None else columns.cell
        x0, y0, x1, y1 = self.drawings[cell.name].pins[name].box
        orientation, origin = self.head_origin() if tier is None else columns.origin(tier, side, self.tier_top)
        return orient(orientation, origin, ((x0 + x1) // 2, (y0 + y1) // 2))

    def column_pin_box(self, tier, side, name):
        x0, y0, x1, y1 = self.drawings[self.columns.cell.name].pins[name].box
        orientation, origin = self.columns.origin(tier, side, self.tier_top)
        (xa, ya), (xb, yb) = (orient(orientation, origin, point) for point in ((x0, y0), (x1, y1)))
        return (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    def bit_lines(self):
        """Source and target of every bit line: array x, and the cell pin it ends on."""
        gaincell = self.drawings["gaincell"]
        lines = []
        for tier in range(self.columns.tiers):
            for side, bit in zip(("left", "right"), self.columns.bits_of(tier)):
                if bit is None:
                    continue
                for name in ("WBL", "RBL"):
                    x0, _, x1, _ = gaincell.pins[name].box
                    source = self.column_x(bit) + (x0 + x1) // 2
                    target = self.column_pin(tier, side, f"{name}<")
                    lines.append({"bit": bit, "name": name, "source": source, "target": target})
        return lines

    def pin(self, side, key, slot, cell, name):
        """Tile point of a pin of a column cell or the head."""
        x0, y0, x1, y1 = self.drawings[cell.name].pins[name].box
        orientation, origin = self.side_origin(side, key, slot)
        return orient(orientation, origin, ((x0 + x1) // 2, (y0 + y1) // 2))

    # Wires drawn in the tile

    def draw(self, layer, box, net, along):
        self.wires.append(TileWire(layer, box, net, along))

    def line(self, x, y0, y1, net):
        y0, y1 = sorted((y0, y1))
        self.draw("Metal1", (x - LINE, y0 - LANDING, x + LINE, y1 + LANDING), net, "y")

    def via(self, x, y, net):
        self.draw("Via1", (x - VIA, y - VIA, x + VIA, y + VIA), net, None)

    def track(self, x0, x1, y, net):
        x0, x1 = sorted((x0, x1))
        self.draw("Metal2", (x0 - LANDING, y - TRACK, x1 + LANDING, y + TRACK), net, "x")

    def across(self, x0, x1, y, net):
        """Metal1 along x, at least as long as the Metal1 area rule needs."""
        x0, x1 = sorted((x0, x1))
        grow = max(0, 430 - (x1 - x0 + 2 * LANDING) + 1) // 2
        self.draw("Metal1", (x0 - LANDING - grow, y - LINE, x1 + LANDING + grow, y + LINE), net, "x")

    def upper(self, x, y0, y1, net, vias=2):
        """Metal3 from y0 to y1, with a Via2 at y0 and, unless vias is 1, at y1."""
        self.draw("Metal3", (x - TRACK, min(y0, y1) - LANDING, x + TRACK, max(y0, y1) + LANDING), net, "y")
        for y in (y0, y1)[:vias]:
            self.draw("Via2", (x - VIA, y - VIA, x + VIA, y + VIA), net, None)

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
                tile_net = global_net + side.letter
                self.line(x, min(p[1] for p in points), max(p[1] for p in points), tile_net)
                for point in points:
                    self.via(*point, tile_net)

        # Supply straps through every rail
        for key, prefix in (("ff_a", "a"), ("ff_b", "b"), ("drv_a", "c"), ("drv_b", "d")):
            cell = dict(side.columns)[key]
            for lane, net in (("vdd", "VDDP"), ("vss", "VSS")):
                x = self.lane_x(side, key, cell, lane)
                self.line(x, bottom, top, net)
                rails = [k * self.slot_height for k in range(slots + 1)
                         if (k % 2 == 0) == (net == "VSS")]
                rails.append(-GAP if net == "VSS" else bottom)
                for y in rails:
                    self.via(x, y, net)

        # Ring: up the first column, down the second, hops outside the slots
        first, second = side.flipflop_first, side.flipflop_second

        def ring(slot):
            return "ring_even" if slot % 2 == 0 else "ring_odd"

        for slot in range(slots - 1):
            cell = side.flipflop_first_set if slot == 0 else first
            q = self.pin(side, "ff_a", slot, cell, f"Q@{ring(slot)}")
            d = self.pin(side, "ff_a", slot + 1, first, f"D@{ring(slot)}")
            net = self.pointer(side, slot)
            self.line(q[0], q[1], d[1], net)
            self.via(*q, net)
            self.via(*d, net)
        for slot in range(slots - 1, 0, -1):
            q = self.pin(side, "ff_b", slot, second, f"Q@{ring(slot)}")
            d = self.pin(side, "ff_b", slot - 1, second, f"D@{ring(slot)}")
            net = self.pointer(side, self.words - 1 - slot)
            self.line(q[0], q[1], d[1], net)
            self.via(*q, net)
            self.via(*d, net)
        last = slots - 1
        hops = [
            (self.pin(side, "ff_a", last, first if last else side.flipflop_first_set, f"Q@{ring(last)}"),
             self.pin(side, "ff_b", last, second, f"D@{ring(last + 1)}"), top + HOP, self.pointer(side, last)),
            (self.pin(side, "ff_b", 0, second, f"Q@{ring(0)}"),
             self.pin(side, "ff_a", 0, side.flipflop_first_set, f"D@{ring(1)}"), -HOP,
             self.pointer(side, self.words - 1)),
        ]
        for start, end, y, net in hops:
            self.line(start[0], start[1], y, net)
            self.line(end[0], end[1], y, net)
            self.track(start[0], end[0], y, net)
            for point in (start, end, (start[0], y), (end[0], y)):
                self.via(*point, net)


    def wire_columns(self):
        columns = self.columns
        ports = []

        # Bit lines: out of the array's lower edge on Metal2, down the channel
        # on Metal3, then along their tier on Metal2 to the cell's end.  The
        # bit line's own Metal2 and the tier's track enclose each Via2, so no
        # wider landing comes near a bit line 510 nm away.
        for line in self.bit_lines():
            source, (target, y) = line["source"], line["target"]
            net = f"{line['name']}{line['bit']}"
            self.draw("Metal2", (source - STUB, -BIT_LINE_VIA - LANDING, source + STUB, STUB), net, "y")
            self.upper(source, -BIT_LINE_VIA, y, net)
            left, right = sorted((source, target))
            self.draw("Metal2", (left - LANDING, y - TRACK, right + LANDING, y + TRACK), net, "x")

        # D: labelled where it leaves the band.  Q of each cell goes up the
        # band's outer end on Metal3 to its clamp in the always-on band.
        for tier in range(columns.tiers):
            for side, bit in zip(("left", "right"), columns.bits_of(tier)):
                if bit is not None:
                    ports.append((f"D[{bit}]", "Metal2", self.column_pin_box(tier, side, "D>")))
                    x, y = self.power_pin(f"QI{bit}@qi{bit}")
                    _, q0, _, q1 = self.column_pin_box(tier, side, "Q>")
                    self.upper(x, (q0 + q1) // 2, y, f"QI{bit}")

        # Clock lanes: one Metal1 line from the head down through every tier
        for side in ("left", "right"):
            tiers = [tier for tier in range(columns.tiers) if columns.bits_of(tier)[side == "right"] is not None]
            for key, net in columns.NETS.items():
                if net is None:
                    continue
                points = [self.column_pin(None, side, f"{net}@{key}_{side}")]
                points += [self.column_pin(tier, side, f"{columns.cell_nets[key]}@{key}") for tier in tiers]
                self.line(points[0][0], min(p[1] for p in points), max(p[1] for p in points), net)
                for point in points:
                    self.via(*point, net)

            # Supply lanes: through every rail of their net, up to the head's
            # VSS rail or on to the always-on band's VDDP track
            lowest = self.tier_top - (max(tiers) + 1) * columns.height
            for key, net in (("vss", "VSS"), ("vdd", "VDDP")):
                x = self.column_pin_x(side, key)
                rails = [self.tier_top - k * columns.height for k in range(max(tiers) + 2)
                         if (k % 2 == 1) == (net == "VSS")]
                rails.append(self.band_top if net == "VSS" else self.band_top - columns.head_height)
                end = self.band_top if net == "VSS" else self.power_pin(f"VDDP@supply_{side}")[1]
                self.line(x, lowest, end, net)
                for y in sorted(set(rails + [end])):
                    self.via(x, y, net)

        # Clamped CLK, WE and RE and the reset: up to the always-on band
        for key, net, lane in (("port_clk", "CLK", "CLKI@clock_write"), ("port_we", "WE", "WEI@enable_write"),
                               ("port_rst", "RST", "RST@reset_write"), ("port_re", "RE", "REI@enable_read")):
            point = self.column_pin(None, None, f"{net}@{key}")
            end = self.power_pin(lane)
            tile_net = lane.split("@")[0]
            self.line(point[0], point[1], end[1], tile_net)
            self.via(*point, tile_net)
            self.via(*end, tile_net)

        # Supply straps of both sides: through the always-on band's VSS rail on to the head's
        for side, key in ((self.write, "strap_write"), (self.read, "strap_read")):
            x = self.lane_x(side, "ff_b", side.flipflop_second, "vss")
            self.line(x, self.band_top, self.bottom, "VSS")
            self.via(x, self.power_top, "VSS")
            self.via(x, self.band_top, "VSS")
        return ports

    def column_pin_x(self, side, key):
        """Tile x of one of the column cells' lanes."""
        return next(x for x, lane, _ in self.columns.lanes if lane == f"{key}_{side}")

    def power_origin(self):
        """The always-on band hangs below the pointer heads with VSS on top, mirrored."""
        return "M0", (self.columns.left, self.power_top)

    def power_pin(self, name):
        """Tile point of a pin of the always-on band."""
        x0, y0, x1, y1 = self.drawings[self.power.name].pins[name].box
        orientation, origin = self.power_origin()
        return orient(orientation, origin, ((x0 + x1) // 2, (y0 + y1) // 2))

    def power_pin_box(self, name):
        x0, y0, x1, y1 = self.drawings[self.power.name].pins[name].box
        orientation, origin = self.power_origin()
        (xa, ya), (xb, yb) = (orient(orientation, origin, point) for point in ((x0, y0), (x1, y1)))
        return (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    def wire_power(self):
        """Lines from the heads down to the always-on band, and the ports on its ends."""
        ports = []
        for side, pointer, enable in ((self.write, "PW0", "WEI"), (self.read, "PR0", "REI")):
            for pin, lane in (("CLK@port_clk", f"CLKI@clock_{side.side}"), ("EN@port_en", f"{enable}@enable_{side.side}"),
                              ("RST@port_rst", f"RST@reset_{side.side}")):
                start, end = self.pin(side, "head", None, side.head, pin), self.power_pin(lane)
                net = lane.split("@")[0]
                self.line(start[0], start[1], end[1], net)
                self.via(*start, net)
                self.via(*end, net)

            # Flip-flop 0's output, through the head's lane
            start = self.pin(side, "ff_a", 0, side.flipflop_first_set, "Q@ring_even")
            end = self.power_pin(f"{pointer}@pointer_{side.side}")
            self.line(start[0], start[1], end[1], pointer)
            self.via(*end, pointer)

            # The side's VDDP strap on to the band's VDDP track
            x = self.lane_x(side, "ff_b", side.flipflop_second, "vdd")
            end = self.power_pin(f"VDDP@supply_{side.side}")
            self.line(x, self.bottom, end[1], "VDDP")
            self.via(*end, "VDDP")

        # Ports on the band's ends, VDD on its rail
        half = self.columns.half
        for net, pin in ([("EN", "EN<"), ("CLK", "CLK<"), ("WE", "WE<"), ("RE", "RE>"), ("READY", "READY>")]
                         + [(f"Q[{bit}]", f"Q{bit}{'<' if bit < half else '>'}") for bit in range(self.bits)]):
            ports.append((net, "Metal2", self.power_pin_box(pin)))
        x0, y0, _, y1 = self.power_pin_box("VDD")
        ports.append(("VDD", "Metal2", (x0, y0, x0 + 2000, y1)))
        return ports

    def wire(self):
        self.wires = []
        for side in (self.write, self.read):
            self.wire_side(side)
        return self.wire_power() + self.wire_columns()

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

    def blocks(self):
        """Box of every placed leaf in nm."""
        found = []
        for cell, x, y, orientation in self.placements():
            drawing = self.drawings[cell]
            corners = [orient(orientation, (x, y), point) for point in ((0, 0), (drawing.width, drawing.height))]
            xs, ys = sorted(p[0] for p in corners), sorted(p[1] for p in corners)
            found.append((cell, (xs[0], ys[0], xs[1], ys[1])))
        return found

    def box(self):
        """Bounding box of the leaves and the wires, grown by the thick-oxide margin."""
        boxes = [box for _, box in self.blocks()] + [wire.box for wire in self.wires]
        margin = RULES["thick_oxide_margin"]
        return (min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
                max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)

    def thick_oxide(self):
        """One thick-oxide region over the whole tile, so that no gap is left between cells."""
        return [("ThickGateOx", self.box())]

    def floorplan(self):
        """Blocks and bounding box of the tile, as the tiler places them."""
        box = self.box()
        return {"blocks": [{"cell": cell, "box_nm": list(block)} for cell, block in self.blocks()],
                "box_nm": list(box), "area_um2": round((box[2] - box[0]) * (box[3] - box[1]) / 1e6, 3)}

    # Connections

    def pointer(self, side, k):
        """Tile net of pointer output k of one side."""
        return f"P{side.letter}{k % self.words}"

    def connections(self):
        """Instance name, tile nets in port order and leaf of every instance of the netlist."""
        found = []
        for row in range(self.words):
            word = self.word_of_row(row)
            for bit in range(self.bits):
                found.append((f"Xcell_{row}_{bit}", [f"WWL{word}", f"WBL{bit}", f"RWL{word}", f"RBL{bit}", "VSS"],
                              self.gaincell))
        for side, enable, line in ((self.write, "WEI", "WWL"), (self.read, "REI", "RWL")):
            letter = side.letter
            nets = {name: f"{name}{letter}" for name in ("CLKP", "RSTI", "RSTB", "WIN")}
            found.append((f"Xhead{letter}", ["CLKI", enable, "RST", nets["CLKP"], nets["RSTI"], nets["RSTB"],
                                             nets["WIN"], "VDDP", "VSS"], side.head))
            control = [nets["CLKP"], nets["RSTI"], nets["RSTB"]]
            for slot in range(self.slots):
                first_bit, second_bit = slot, self.words - 1 - slot
                first = side.flipflop_first_set if slot == 0 else side.flipflop_first
                pointer = {k: self.pointer(side, k) for k in (first_bit - 1, first_bit, second_bit - 1, second_bit)}
                found.append((f"Xff{letter}{first_bit}",
                              [pointer[first_bit - 1], *control, pointer[first_bit], "VDDP", "VSS"], first))
                found.append((f"Xff{letter}{second_bit}",
                              [pointer[second_bit - 1], *control, pointer[second_bit], "VDDP", "VSS",
                               pointer[first_bit]], side.flipflop_second))
                found.append((f"Xwl{letter}{first_bit}",
                              [pointer[first_bit], nets["WIN"], f"{line}{first_bit}", pointer[second_bit], "VDDP",
                               "VSS"], side.driver_first))
                found.append((f"Xwl{letter}{second_bit}",
                              [pointer[second_bit], nets["WIN"], f"{line}{second_bit}", f"{line}{first_bit}", "VDDP",
                               "VSS"], side.driver_second))
        columns = self.columns
        found.append(("Xcolumn_head", ["CLKI", "WEI", "REI", "RST", "CKW", "CKQ", "CW", "CWB", "PCHB", "RSTQ",
                                       "RSTQB", "VDDP", "VSS"], columns.head))
        for bit in range(self.bits):
            found.append((f"Xcolumn{bit}", [f"D[{bit}]", f"QI{bit}", f"WBL{bit}", f"RBL{bit}", "CKW", "CKQ", "CW",
                                            "CWB", "PCHB", "RSTQ", "RSTQB", "VDDP", "VSS"], columns.cell))

        # The always-on part, the only one on VDD
        found.append(("Xalways_on", ["EN", "CLK", "WE", "RE", "CLKI", "WEI", "REI", "RST", "READY",
                                     self.pointer(self.write, 0), self.pointer(self.read, 0)]
                      + [f"QI{bit}" for bit in range(self.bits)] + bus("Q", self.bits) + ["VDDP", "VDD", "VSS"],
                      self.power))
        return found

    # Wiring of the tile's nets

    def geometry(self):
        """Wiring boxes of every net of the tile, the leaves' and the tiler's."""
        if not hasattr(self, "_geometry"):
            self.wire()
            parts = [(instance.name, instance.leaf.geometry(), instance.x, instance.y, instance.orientation,
                      instance.nets) for instance in self.instances()]
            wires = [(wire.net, wire.layer, wire.box, wire.along) for wire in self.wires]
            self._geometry = Geometry.flatten(self.name, parts, wires)
        return self._geometry

    def wiring(self, net):
        """Wiring of one tile net by layer in um: the tiler's wires and the leaves' on the net."""
        return self.geometry().wiring(net)

    # Netlist

    def netlist(self, source):
        body = [" ".join([name, *nets, leaf.name]) for name, nets, leaf in self.connections()]
        header = subckt(self.name, self.ports(), body).split("\n", 1)
        leaves = [self.gaincell.netlist()]
        seen = set()
        for leaf in self.write.leaves + self.read.leaves + self.columns.leaves + [self.power]:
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
                                        ports, source,
                                        [(wire.layer, wire.box) for wire in self.wires] + self.thick_oxide())
        footprints = {name: vars(drawing.footprint()) for name, drawing in self.drawings.items()}
        files["footprints.json"] = json.dumps(footprints, indent=2, sort_keys=True) + "\n"
        floorplan = self.floorplan()
        floorplan["placements"] = [list(placement) for placement in self.placements()]
        files["floorplan.json"] = json.dumps(floorplan, indent=1) + "\n"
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
    files["sizes.json"] = Path(sizes).read_text()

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
