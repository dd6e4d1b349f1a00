"""Row edge: word-line strap and substrate tie"""

from ..layout import Drawing
from ..tech import RULES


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
        def box(layer, x0, y0, x1, y1):
            if self.side == "read":
                x0, x1 = width - x1, width - x0
            return drawing.box(layer, x0, y0, x1, y1)

        # Substrate tie under the VSS rail, joined by a Metal2 spine
        vss_bottom, vss_top = bands["vss"]
        box("Metal1", 0, vss_bottom, width, vss_top)
        box("Activ", 200, -230, 500, 230)
        # Widen the implant past its enclosure rule to meet its area rule (pSD.k)
        box("pSD", 120, -300, 580, 300)
        box("Cont", 270, -80, 430, 80)
        box("Via1", 255, -95, 445, 95)
        spine = box("Metal2", 200, -150, 500, height)

        # Strap the word line to a Metal1 pad
        bottom, top = bands["wwl"] if self.side == "write" else bands["rwl"]
        middle = (bottom + top) // 2
        box("GatPoly", 650, bottom, width, top)
        box("GatPoly", 650, middle - 150, 950, middle + 150)
        box("Cont", 720, middle - 80, 880, middle + 80)
        pad = box("Metal1", 650, middle - 150, 950, middle + 150)

        # Meet the driver's Metal1 jog on its track
        if self.jog is not None:
            box("Metal1", 650, min(middle - 150, self.jog - 105), 950, max(middle + 150, self.jog + 105))
            box("Metal1", 0, self.jog - 105, 950, self.jog + 105)

        # Give the other word line its end cap past the last cell
        if self.side == "read":
            bottom, top = bands["wwl"]
            box("GatPoly", width - 200, bottom, width, top)

        # Thick oxide as in the gain cell
        margin = RULES["thick_oxide_margin"]
        drawing.box("ThickGateOx", -margin, -margin, width + margin, height + margin)

        drawing.pin(self.word_line, "Metal1", pad)
        drawing.pin("VSS", "Metal2", spine)
        return drawing

    def footprint(self):
        return self.drawing().footprint()
