"""Three-transistor gain cell"""

from ..layout import Drawing
from ..tech import RULES
from ..wiring import Geometry


def nm(um):
    return int(round(um * 1000))


def up(value, step=10):
    return -(-value // step) * step


class GainCell:
    """Write transistor Mw, storage transistor Ms and read transistor Mr.

    The cell has VSS on its bottom edge and the WBL contact on its top edge,
    so rows mirrored about either edge share those contacts.  WWL and RWL
    are poly lines across the cell; WBL and RBL are Metal2 lines along it.
    """

    name = "gaincell"
    ports = ("WWL", "WBL", "RWL", "RBL", "VSS")

    def __init__(self, devices):
        self.mw = devices["mw"]
        self.ms = devices["ms"]
        self.mr = devices["mr"]

    def netlist(self):
        mw, ms, mr = self.mw, self.ms, self.mr
        return "\n".join([
            f".subckt {self.name} {' '.join(self.ports)}",
            f"XMw WBL WWL SN VSS sg13_hv_nmos w={mw['w_um']:g}u l={mw['l_um']:g}u ng=1",
            f"XMs X SN VSS VSS sg13_hv_nmos w={ms['w_um']:g}u l={ms['l_um']:g}u ng=1",
            f"XMr RBL RWL X VSS sg13_hv_nmos w={mr['w_um']:g}u l={mr['l_um']:g}u ng=1",
            ".ends",
            "",
        ])

    def bands(self):
        """Vertical places that the row edge cells must meet, in nm."""
        ms_l, mr_l, mw_l = nm(self.ms["l_um"]), nm(self.mr["l_um"]), nm(self.mw["l_um"])
        cont, to_gate = RULES["cont"], RULES["cont_to_gate"]
        ms_gate = (cont // 2 + to_gate, cont // 2 + to_gate + ms_l)

        # Widen the gap between Ms and Mr where their widths differ: the
        # step in the strip must lie a full extension past the wider gate
        # and a poly space before the narrower one (Act.c, Gat.d)
        gap = RULES["hv_gate_space"]
        if nm(self.ms["w_um"]) != nm(self.mr["w_um"]):
            gap = max(gap, RULES["activ_extension"] + RULES["poly_to_activ"])
        rwl = (ms_gate[1] + gap, ms_gate[1] + gap + mr_l)
        storage_top = rwl[1] + to_gate + cont + RULES["activ_encl_cont"]
        wwl_bottom = storage_top + RULES["poly_to_activ"]
        wwl = (wwl_bottom, wwl_bottom + mw_l)
        height = wwl[1] + to_gate + cont // 2
        return {"height": height, "ms_gate": ms_gate, "rwl": rwl, "wwl": wwl,
                "storage_top": storage_top, "vss": (-130, 130)}

    def drawing(self):
        rules = RULES
        cont, half = rules["cont"], rules["cont"] // 2
        enclosure = rules["activ_encl_cont"]
        bands = self.bands()
        height = bands["height"]
        ms_w, mr_w, mw_w = nm(self.ms["w_um"]), nm(self.mr["w_um"]), nm(self.mw["w_um"])
        storage_width = max(ms_w, mr_w)

        # Place the two diffusion strips side by side
        storage_left = rules["gate_endcap"] + rules["poly_space"] // 2
        write_left = storage_left + storage_width + rules["activ_space"]
        write_centre = write_left + mw_w // 2
        pad_half = 150
        width = up(max(write_left + mw_w + rules["activ_space"] // 2,
                       write_centre + pad_half + rules["poly_space"] // 2))
        drawing = Drawing(self.name, width, height)

        # Storage and read strip: VSS contact, Ms, X, Mr, RBL contact
        edge = half + enclosure
        if ms_w > mr_w:
            middle = bands["ms_gate"][1] + rules["activ_extension"]
        elif ms_w < mr_w:
            middle = bands["rwl"][0] - rules["activ_extension"]
        else:
            middle = (bands["ms_gate"][1] + bands["rwl"][0]) // 2
        drawing.box("Activ", storage_left, -edge, storage_left + ms_w, middle)
        drawing.box("Activ", storage_left, middle, storage_left + mr_w, bands["storage_top"])
        contact_x = storage_left + enclosure
        drawing.box("Cont", contact_x, -half, contact_x + cont, half)
        rbl_y = bands["rwl"][1] + rules["cont_to_gate"]
        drawing.box("Cont", contact_x, rbl_y, contact_x + cont, rbl_y + cont)

        # Write strip: SN contact, Mw, WBL contact on the top edge
        write_bottom = bands["rwl"][1] + rules["poly_to_activ"]
        drawing.box("Activ", write_left, write_bottom, write_left + mw_w, height + edge)
        sn_y = write_bottom + enclosure
        drawing.box("Cont", write_centre - half, sn_y, write_centre + half, sn_y + cont)
        drawing.box("Cont", write_centre - half, height - half, write_centre + half, height + half)

        # Word lines in poly, Ms gate with its contact under the write strip
        drawing.box("GatPoly", 0, bands["rwl"][0], width, bands["rwl"][1], net="RWL", along="x")
        drawing.box("GatPoly", 0, bands["wwl"][0], width, bands["wwl"][1], net="WWL", along="x")
        ms_bottom, ms_top = bands["ms_gate"]
        drawing.box("GatPoly", storage_left - rules["gate_endcap"], ms_bottom,
                    write_centre + pad_half, ms_top, net="SN", along="x")
        vss_top = bands["vss"][1]
        gate_contact_y = vss_top + rules["metal1_space"] + rules["metal1_endcap"]
        drawing.box("GatPoly", write_centre - pad_half, min(ms_bottom, gate_contact_y - 70),
                    write_centre + pad_half, max(ms_top, gate_contact_y + cont + 70), net="SN", along="y")
        drawing.box("Cont", write_centre - half, gate_contact_y, write_centre + half,
                    gate_contact_y + cont)

        # Metal1: VSS rail, storage node, bit-line landing pads
        drawing.box("Metal1", 0, bands["vss"][0], width, vss_top, net="VSS", along="x")
        drawing.box("Metal1", write_centre - 130, gate_contact_y - rules["metal1_endcap"],
                    write_centre + 130, sn_y + cont + rules["metal1_endcap"], net="SN", along="y")
        rbl_centre = (contact_x + half, rbl_y + half)
        wbl_centre = (write_centre, height)
        for net, (x, y) in (("RBL", rbl_centre), ("WBL", wbl_centre)):
            drawing.box("Metal1", x - 155, y - 155, x + 155, y + 155, net=net)
            drawing.box("Via1", x - 95, y - 95, x + 95, y + 95)

        # Metal2 bit lines along the column
        rbl = drawing.box("Metal2", rbl_centre[0] - 130, 0, rbl_centre[0] + 130, height, net="RBL", along="y")
        wbl = drawing.box("Metal2", write_centre - 130, 0, write_centre + 130, height, net="WBL", along="y")

        # Thick oxide over the whole cell, so that abutted cells merge
        margin = rules["thick_oxide_margin"]
        drawing.box("ThickGateOx", -margin, -margin, width + margin, height + margin)

        # Pins for the tiler
        drawing.pin("WBL", "Metal2", wbl)
        drawing.pin("RBL", "Metal2", rbl)
        drawing.pin("VSS", "Metal1", (0, bands["vss"][0], width, vss_top))
        return drawing

    def footprint(self):
        return self.drawing().footprint()

    def geometry(self):
        if not hasattr(self, "_geometry"):
            self._geometry = Geometry.of_drawing(self.drawing(), self.ports + ("SN", "X"))
        return self._geometry

    def wiring(self, net):
        """Poly word lines across the cell, Metal2 bit lines along it, by layer in um."""
        return self.geometry().wiring(net)
