"""Periphery cell drawing: strips between two rails"""

from dataclasses import dataclass

from ..layout import Drawing
from ..tech import RULES
from ..wiring import Geometry


def nm(um):
    return int(round(um * 1000))


# Places and spacings of the strip style, in nm
ACTIV_FROM_RAIL = 310        # Activ to the cell's top or bottom edge
END_DIFFUSION = 340          # contacted diffusion at a strip end
MIDDLE_DIFFUSION = 380       # contacted diffusion between two gates
SHARED_DIFFUSION = 250       # uncontacted diffusion between two gates (Gat.b1)
ENDCAP = 180                 # Gat.c
PAD_NEAR, PAD_FAR = 70, 370  # gate contact pad past the Activ edge (Cnt.e)
CONTACT_PITCH = 340
STUB = 105                   # half width of every Metal1 stub
LANDING = 145                # half height of a via landing, with its end cap
VIA = 95
TRACK = 100                  # half width of a Metal2 track
TRACK_PITCH = 410
TRACK_END = 145              # track end past its last via
TRACK_GAP = 210              # Mn.b
RAIL = 150                   # half width of the Metal2 rails
COLUMN_PITCH = 420
COLUMN_TO_ACTIV = 270
SAME_SIDE = {"strip-strip": 210, "strip-tap": 250, "wstrip-wtap": 500}
ACROSS_WELL = 1240           # NW.c1 plus NW.d1 inside thick oxide
WELL_MARGIN = 620
EDGE_MARGIN = {"substrate": 310, "well": 930, "column": 250}
PSD_GROW_X, PSD_GROW_Y = 300, 400
TAP_WIDTH, TAP_HEIGHT = 300, 600
MIN_METAL1_LENGTH = 430      # M1.d area rule for a 0.21 um wide piece


class CellError(ValueError):
    """A periphery cell that cannot be drawn"""


def with_groups(layout, groups):
    """Items of a layout whose ("group", name) entries stand for groups[name]."""
    items = []
    for entry in layout:
        if entry[0] == "group":
            items += groups[entry[1]]
        else:
            items.append(entry)
    return items


@dataclass
class Terminal:
    net: str
    x: int
    y0: int
    y1: int
    key: str = ""


class RowCell:
    """One periphery cell of the given height with VSS at the bottom and VDD at the top.

    items lists, from left to right, what the cell holds:
      ("column", key, net)   a lane kept free of Metal1 for a line the tiler draws;
                             net, if given, has its track run over the lane
      ("strip", [names])     devices in one diffusion strip, in order
      ("tap", "substrate" | "well")
      ("at", x)              move on to x in nm
    edges maps a net to (side, track index): "left", "right" or "through" reach
    that cell edge on Metal2, "jog" ends on Metal1 at the right edge from the
    lane named "jog".
    """

    def __init__(self, name, height, devices, items, edges=None, ports=(), trim_vdd_right=False,
                 vss_past_right=0):
        self.name = name
        self.height = height
        self.devices = {device.name: device for device in devices}
        if len(self.devices) < len(devices):
            names = [device.name for device in devices]
            twice = sorted({name for name in names if names.count(name) > 1})
            raise CellError(f"{name}: more than one device is named {', '.join(twice)}")
        self.items = items
        self.edges = edges or {}
        self.ports = tuple(ports)
        self.trim_vdd_right = trim_vdd_right
        self.vss_past_right = vss_past_right
        self.tracks = self.track_places(height)
        self.drawing = self.draw()

    @classmethod
    def span(cls, devices, items):
        """Width from the first diffusion to the last of items placed alone, in nm."""
        cell = cls.__new__(cls)
        cell.name, cell.devices = "span", {device.name: device for device in devices}
        cell.items, cell.edges, cell.ports = items, {}, ()
        cell.place()
        activ = [entry for entry in cell.placed if entry[0] in ("strip", "tap")]
        return activ[-1][2] - activ[0][1]

    @staticmethod
    def track_places(height):
        """Track heights, symmetric about the middle so that mirrored cells agree."""
        middle, places, offset = height // 2, [], TRACK_PITCH // 2
        while middle - offset - TRACK >= RAIL + TRACK_GAP + 10:
            places += [middle - offset, middle + offset]
            offset += TRACK_PITCH
        return sorted(places)

    # Placement along the cell

    def place(self):
        """Give every item its x range; return the cell width."""
        floor, last_column, last_activ = 0, None, None
        self.placed = []
        for item in self.items:
            kind = item[0]
            if kind == "at":
                reached = max([last_column or 0] + ([last_activ[2]] if last_activ else []))
                if item[1] < reached:
                    raise CellError(f"{self.name}: items already reach {reached} nm, past {item[1]} nm")
                floor = item[1]
                continue
            if kind == "column":
                start = max([floor, EDGE_MARGIN["column"]]
                            + ([last_column + COLUMN_PITCH] if last_column is not None else [])
                            + ([last_activ[2] + COLUMN_TO_ACTIV] if last_activ else []))
                self.placed.append(("column", start, start, item[1], item[2]))
                last_column = start
                continue
            if kind == "tap":
                pieces = [("tap", item[1], TAP_WIDTH, item[1])]
            elif kind == "strip":
                pieces = []
                for strip in self.split(item[1]):
                    side = "well" if strip[0].kind == "pmos" else "substrate"
                    pieces.append(("strip", side, self.strip_width(strip), strip))
            else:
                raise CellError(f"{self.name}: unknown item {kind!r}")
            for what, side, width, payload in pieces:
                candidates = [floor, EDGE_MARGIN[side]]
                if last_column is not None:
                    candidates.append(last_column + COLUMN_TO_ACTIV)
                if last_activ:
                    candidates.append(last_activ[2] + self.activ_gap(last_activ, (what, side)))
                start = max(candidates)
                self.placed.append((what, start, start + width, payload))
                last_activ = (what, side, start + width)
        ends = []
        if last_column is not None:
            ends.append(last_column + EDGE_MARGIN["column"])
        if last_activ:
            ends.append(last_activ[2] + EDGE_MARGIN[last_activ[1]])
        return max(ends)

    @staticmethod
    def activ_gap(before, after):
        if before[1] != after[1]:
            return ACROSS_WELL
        if before[0] == after[0] == "strip":
            return SAME_SIDE["strip-strip"]
        if after[1] == "well":
            return SAME_SIDE["wstrip-wtap"]
        return SAME_SIDE["strip-tap"]

    def split(self, names):
        """Split a list of devices into strips of equal width and kind."""
        strips, current = [], []
        expanded = []
        for name in names:
            if name in self.devices:
                expanded.append(name)
                continue
            found = [key for key in self.devices if key.startswith(name + "_")]
            if not found:
                raise CellError(f"{self.name}: no device {name}")
            expanded += found
        for name in expanded:
            device = self.devices[name]
            if current and (device.kind != current[0].kind or device.w_um != current[0].w_um):
                strips.append(current)
                current = []
            current.append(device)
        if current:
            strips.append(current)
        return strips

    def diffusions(self, strip):
        """Nets of the diffusions of a strip, left to right, with the devices' orientation."""
        nets = []
        for index, device in enumerate(strip):
            ends = (device.drain, device.source)
            if index == 0:
                following = strip[1] if len(strip) > 1 else None
                if following and device.drain in (following.drain, following.source) \
                        and device.source not in (following.drain, following.source):
                    ends = (device.source, device.drain)
                nets += list(ends)
                continue
            if ends[0] != nets[-1]:
                ends = (ends[1], ends[0])
            if ends[0] != nets[-1]:
                raise CellError(f"{self.name}: {device.name} shares no diffusion with the device before it")
            nets.append(ends[1])
        return nets

    def shared_only(self, net, strip):
        """True where a net touches nothing but the two devices around one diffusion."""
        if net in ("VDD", "VSS") or net in self.ports or net in self.edges:
            return False
        uses = 0
        for device in self.devices.values():
            uses += [device.drain, device.gate, device.source].count(net)
        for item in self.items:
            if item[0] == "column" and net in self.column_nets(item[2]):
                return False
        return uses == 2

    @staticmethod
    def column_nets(nets):
        if not nets:
            return []
        return [nets] if isinstance(nets, str) else list(nets)

    def strip_width(self, strip):
        nets = self.diffusions(strip)
        width = 2 * END_DIFFUSION + sum(nm(device.l_um) for device in strip)
        for net in nets[1:-1]:
            width += SHARED_DIFFUSION if self.shared_only(net, strip) else MIDDLE_DIFFUSION
        return width

    # Drawing

    def draw(self):
        width = self.place()
        height = self.height
        drawing = Drawing(self.name, width, height)
        self.width = width
        terminals = []
        wells = []

        for entry in self.placed:
            if entry[0] == "strip":
                terminals += self.draw_strip(drawing, entry[1], entry[3])
                if entry[3][0].kind == "pmos":
                    wells.append((entry[1], entry[2], height - ACTIV_FROM_RAIL - nm(entry[3][0].w_um)))
            elif entry[0] == "tap":
                terminals.append(self.draw_tap(drawing, entry[1], entry[3]))
                if entry[3] == "well":
                    wells.append((entry[1], entry[2], height - ACTIV_FROM_RAIL - TAP_HEIGHT))
            elif entry[0] == "column":
                for net in self.column_nets(entry[4]):
                    terminals.append(Terminal(net, entry[1], None, None, entry[3]))

        self.draw_wells(drawing, wells)
        self.draw_routes(drawing, terminals, width)
        self.draw_rails(drawing, width)
        margin = RULES["thick_oxide_margin"]
        drawing.box("ThickGateOx", -margin, -margin, width + margin, height + margin)
        return drawing

    def activ_range(self, kind, w):
        if kind == "nmos":
            return ACTIV_FROM_RAIL, ACTIV_FROM_RAIL + w
        return self.height - ACTIV_FROM_RAIL - w, self.height - ACTIV_FROM_RAIL

    def contacts(self, drawing, x, y0, y1):
        """Draw a column of contacts centred on x in y0..y1; return the Metal1 span."""
        room = y1 - y0 - 2 * RULES["activ_encl_cont"]
        count = max(1, (room + RULES["cont_space"]) // CONTACT_PITCH)
        used = count * RULES["cont"] + (count - 1) * RULES["cont_space"]
        first = y0 + ((y1 - y0 - used) // 2 // 5) * 5
        half = RULES["cont"] // 2
        for index in range(count):
            bottom = first + index * CONTACT_PITCH
            drawing.box("Cont", x - half, bottom, x + half, bottom + RULES["cont"])
        return first - RULES["metal1_endcap"], first + used + RULES["metal1_endcap"]

    def draw_strip(self, drawing, x0, strip):
        kind = strip[0].kind
        w = nm(strip[0].w_um)
        ya, yb = self.activ_range(kind, w)
        nets = self.diffusions(strip)
        terminals = []
        x = x0
        for index, net in enumerate(nets):
            if index == 0 or index == len(nets) - 1:
                span = END_DIFFUSION
                centre = x + RULES["activ_encl_cont"] + RULES["cont"] // 2 if index == 0 \
                    else x + RULES["cont_to_gate"] + RULES["cont"] // 2
                contacted = True
            else:
                contacted = not self.shared_only(net, strip)
                span = MIDDLE_DIFFUSION if contacted else SHARED_DIFFUSION
                centre = x + span // 2
            if contacted:
                m0, m1 = self.contacts(drawing, centre, ya, yb)
                terminals.append(Terminal(net, centre, m0, m1))
            x += span
            if index < len(strip):
                device = strip[index]
                length = nm(device.l_um)
                terminals.append(self.draw_gate(drawing, device, x, length, ya, yb))
                x += length
        drawing.box("Activ", x0, ya, x, yb)
        if kind == "pmos":
            drawing.box("pSD", x0 - PSD_GROW_X, ya - PSD_GROW_Y, x + PSD_GROW_X, yb + PSD_GROW_Y)
        return terminals

    def draw_gate(self, drawing, device, x, length, ya, yb):
        centre = x + length // 2
        half_pad = max(length, 300) // 2
        net = device.gate
        if device.kind == "nmos":
            drawing.box("GatPoly", x, ya - ENDCAP, x + length, yb + ENDCAP, net=net, along="y")
            pad = (yb + PAD_NEAR, yb + PAD_FAR)
        else:
            drawing.box("GatPoly", x, ya - ENDCAP, x + length, yb + ENDCAP, net=net, along="y")
            pad = (ya - PAD_FAR, ya - PAD_NEAR)
        drawing.box("GatPoly", centre - half_pad, pad[0], centre + half_pad, pad[1], net=net, along="y")
        contact = pad[0] + RULES["poly_encl_cont"]
        half = RULES["cont"] // 2
        drawing.box("Cont", centre - half, contact, centre + half, contact + RULES["cont"])
        return Terminal(device.gate, centre, contact - RULES["metal1_endcap"],
                        contact + RULES["cont"] + RULES["metal1_endcap"])

    def draw_tap(self, drawing, x0, side):
        if side == "substrate":
            y0, y1, net = ACTIV_FROM_RAIL, ACTIV_FROM_RAIL + TAP_HEIGHT, "VSS"
            drawing.box("pSD", x0 - 50, y0 - 30, x0 + TAP_WIDTH + 50, y1 + 30)
        else:
            y0, y1, net = self.height - ACTIV_FROM_RAIL - TAP_HEIGHT, self.height - ACTIV_FROM_RAIL, "VDD"
        drawing.box("Activ", x0, y0, x0 + TAP_WIDTH, y1)
        m0, m1 = self.contacts(drawing, x0 + TAP_WIDTH // 2, y0, y1)
        return Terminal(net, x0 + TAP_WIDTH // 2, m0, m1)

    def draw_wells(self, drawing, wells):
        """Draw one NWell over each run of well-side items."""
        runs, current = [], []
        order = [entry for entry in self.placed if entry[0] in ("strip", "tap")]
        well_starts = {start for start, _, _ in wells}
        for entry in order:
            if entry[1] in well_starts:
                current.append(next(w for w in wells if w[0] == entry[1]))
            elif current:
                runs.append(current)
                current = []
        if current:
            runs.append(current)
        for run in runs:
            x0 = run[0][0] - WELL_MARGIN
            x1 = run[-1][1] + WELL_MARGIN
            bottom = min(w[2] for w in run) - WELL_MARGIN
            if bottom < ACTIV_FROM_RAIL or x0 < 0 or x1 > self.width:
                raise CellError(f"{self.name}: an NWell reaches past the cell")
            drawing.box("NWell", x0, bottom, x1, self.height + ACTIV_FROM_RAIL)

    def draw_rails(self, drawing, width):
        drawing.box("Metal2", 0, -RAIL, width + self.vss_past_right, RAIL, net="VSS", along="x")
        right = width - TRACK_GAP if self.trim_vdd_right else width
        drawing.box("Metal2", 0, self.height - RAIL, right, self.height + RAIL, net="VDD", along="x")
        drawing.pin("VSS", "Metal2", (0, -RAIL, width, RAIL))
        drawing.pin("VDD", "Metal2", (0, self.height - RAIL, right, self.height + RAIL))

    # Routing: a Metal2 track per net, Metal1 stubs down to each terminal

    def draw_routes(self, drawing, terminals, width):
        by_net = {}
        for terminal in terminals:
            by_net.setdefault(terminal.net, []).append(terminal)
        jog_x = next((entry[1] for entry in self.placed if entry[0] == "column" and entry[3] == "jog"), None)

        # Rails take the supply stubs
        for net, rail_y in (("VSS", 0), ("VDD", self.height)):
            for terminal in by_net.pop(net, []):
                if terminal.y0 is not None:
                    self.stub(drawing, terminal.x, terminal.y0, terminal.y1, rail_y, net)

        # Span of every routed net
        spans = {}
        for net, members in by_net.items():
            xs = [t.x for t in members]
            left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
            side = self.edges.get(net, (None, None))[0]
            if side in ("left", "through"):
                left = 0
            if side in ("right", "through"):
                right = width
            if side == "jog":
                if jog_x is None:
                    raise CellError(f"{self.name}: {net} jogs but the cell has no jog lane")
                right = max(right, jog_x + TRACK_END)
            if len(members) < 2 and side is None:
                raise CellError(f"{self.name}: net {net} has one terminal and leaves the cell nowhere")
            spans[net] = (left, right)
        for net, (side, _) in self.edges.items():
            if net not in spans:
                if side == "through":
                    spans[net] = (0, width)
                elif side == "jog" and jog_x is not None:
                    spans[net] = (0, jog_x + TRACK_END)
                else:
                    raise CellError(f"{self.name}: edge net {net} has no terminal")

        # Fixed tracks first, then the rest by their left ends
        used = {index: [] for index in range(len(self.tracks))}
        chosen = {}
        for net, (side, index) in self.edges.items():
            chosen[net] = index
            used[index].append(spans[net])
        for net in sorted((n for n in spans if n not in chosen), key=lambda n: spans[n]):
            left, right = spans[net]
            centre = sum((t.y0 + t.y1) / 2 for t in by_net[net] if t.y0 is not None) / max(
                1, sum(1 for t in by_net[net] if t.y0 is not None))
            free = [index for index in used
                    if all(right + TRACK_GAP <= a or left >= b + TRACK_GAP for a, b in used[index])]
            if not free:
                raise CellError(f"{self.name}: no free track for net {net}")
            index = min(free, key=lambda i: abs(self.tracks[i] - centre))
            chosen[net] = index
            used[index].append((left, right))
        for index, segments in used.items():
            ordered = sorted(segments)
            for (a0, a1), (b0, b1) in zip(ordered, ordered[1:]):
                if b0 < a1 + TRACK_GAP:
                    raise CellError(f"{self.name}: two nets overlap on track {index}")

        # Draw tracks, vias and stubs
        for net, (left, right) in spans.items():
            y = self.tracks[chosen[net]]
            drawing.box("Metal2", left, y - TRACK, right, y + TRACK, net=net, along="x")
            for terminal in by_net.get(net, []):
                if terminal.y0 is None:
                    drawing.pin(f"{net}@{terminal.key}", "Metal2", (terminal.x - VIA, y - VIA, terminal.x + VIA, y + VIA))
                    continue
                self.stub(drawing, terminal.x, terminal.y0, terminal.y1, y, net)
            side = self.edges.get(net, (None,))[0]
            if side in ("left", "through"):
                drawing.pin(f"{net}<", "Metal2", (0, y - TRACK, TRACK_END, y + TRACK))
            if side in ("right", "through"):
                drawing.pin(f"{net}>", "Metal2", (width - TRACK_END, y - TRACK, width, y + TRACK))
            if side == "jog":
                drawing.box("Via1", jog_x - VIA, y - VIA, jog_x + VIA, y + VIA)
                drawing.box("Metal1", jog_x - LANDING, y - STUB, width, y + STUB, net=net, along="x")
                drawing.pin(f"{net}>", "Metal1", (width - TRACK_END, y - STUB, width, y + STUB))

    def stub(self, drawing, x, y0, y1, target, net):
        """Metal1 of one net from a terminal's span to a via at height target."""
        low, high = min(y0, target - LANDING), max(y1, target + LANDING)
        if high - low < MIN_METAL1_LENGTH:
            grow = (MIN_METAL1_LENGTH - (high - low) + 9) // 10 * 5
            low, high = low - grow, high + grow
        drawing.box("Metal1", x - STUB, low, x + STUB, high, net=net, along="y")
        drawing.box("Via1", x - VIA, target - VIA, x + VIA, target + VIA)

    # Wiring as drawn

    def nets(self):
        """Every net of the cell: its devices', its lanes' and its edges'."""
        found = {"VDD", "VSS"} | set(self.edges) | set(self.ports)
        for device in self.devices.values():
            found.update((device.drain, device.gate, device.source))
        for item in self.items:
            if item[0] == "column":
                found.update(self.column_nets(item[2]))
        return found

    def geometry(self):
        if not hasattr(self, "_geometry"):
            self._geometry = Geometry.of_drawing(self.drawing, self.nets())
        return self._geometry

    def wiring(self, net):
        """Metal2 tracks, Metal1 stubs and gate poly of one net as drawn, by layer in um."""
        return self.geometry().wiring(net)

    def netlist(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices.values()]
        lines.append(".ends")
        return "\n".join(lines) + "\n"
