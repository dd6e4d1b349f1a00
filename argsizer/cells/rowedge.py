"""Row edge: word-line strap and substrate tie"""

from ..layout import Drawing
from ..tech import RULES
from ..wiring import Geometry


class RowEdge:
    """End of a gain-cell row, on the write (left) or read (right) side.

    It contacts one poly word line to a Metal1 pad, ties the substrate
    under the VSS rail and joins the rails with a Metal2 spine.
    """

    width = 1200

    def __init__(self, side, bands, jog=None):
        if side not in ("write", "read"):
            raise ValueError(f"row edge side must be write or read, not {side!r}")
        self.side = side
        self.bands = bands
        self.jog = jog
        self.name = f"rowedge_{side}"
        self.word_line = "WWL" if side == "write" else "RWL"
        self.ports = (self.word_line, "VSS")

    def netlist(self):
        return "\n".join([
            f".subckt {self.name} {' '.join(self.ports)}",
            "* no devices: a poly strap and a substrate tie",
            ".ends",
            "",
        ])

    def drawing(self):
        width, bands = self.width, self.bands
        height = bands["height"]
        drawing = Drawing(self.name, width, height)

        # Draw the write side; the read side is its mirror image in x
        def box(layer, x0, y0, x1, y1, net=None, along=None):
            if self.side == "read":
                x0, x1 = width - x1, width - x0
            return drawing.box(layer, x0, y0, x1, y1, net=net, along=along)

        # Substrate tie under the VSS rail, joined by a Metal2 spine
        vss_bottom, vss_top = bands["vss"]
        box("Metal1", 0, vss_bottom, width, vss_top, net="VSS", along="x")
        box("Activ", 200, -230, 500, 230)
        # Widen the implant past its enclosure rule to meet its area rule (pSD.k)
        box("pSD", 120, -300, 580, 300)
        box("Cont", 270, -80, 430, 80)
        box("Via1", 255, -95, 445, 95)
        spine = box("Metal2", 200, -150, 500, height, net="VSS", along="y")

        # Strap the word line to a Metal1 pad
        bottom, top = bands["wwl"] if self.side == "write" else bands["rwl"]
        middle = (bottom + top) // 2
        line = self.word_line
        box("GatPoly", 650, bottom, width, top, net=line, along="x")
        box("GatPoly", 650, middle - 150, 950, middle + 150, net=line)
        box("Cont", 720, middle - 80, 880, middle + 80)
        pad = box("Metal1", 650, middle - 150, 950, middle + 150, net=line)

        # Meet the driver's Metal1 jog on its track
        if self.jog is not None:
            box("Metal1", 650, min(middle - 150, self.jog - 105), 950, max(middle + 150, self.jog + 105),
                net=line, along="y")
            box("Metal1", 0, self.jog - 105, 950, self.jog + 105, net=line, along="x")

        # Give the other word line its end cap past the last cell
        if self.side == "read":
            bottom, top = bands["wwl"]
            box("GatPoly", width - 200, bottom, width, top, net="WWL", along="x")

        # Thick oxide as in the gain cell
        margin = RULES["thick_oxide_margin"]
        drawing.box("ThickGateOx", -margin, -margin, width + margin, height + margin)

        drawing.pin(self.word_line, "Metal1", pad)
        drawing.pin("VSS", "Metal2", spine)
        return drawing

    def footprint(self):
        return self.drawing().footprint()

    @property
    def nets(self):
        """Drawn nets: the read edge also ends the write word line."""
        return self.ports + (("WWL",) if self.side == "read" else ())

    def geometry(self):
        if not hasattr(self, "_geometry"):
            self._geometry = Geometry.of_drawing(self.drawing(), self.nets)
        return self._geometry

    def wiring(self, net):
        """Word-line strap and VSS tie of the row edge, by layer in um."""
        return self.geometry().wiring(net)
