"""Word-line drivers"""

from .devices import DeviceList
from .rowcell import RowCell


class WordLineDriver:
    """AND of the pointer output P and the access window WIN, driving one word line.

    Each driver is a NAND2 and a final inverter.  The write driver may
    take two taper inverters between them, where its sizes name inv1 and
    inv2, so the path stays non-inverting.  Its final stage is one or two
    devices per polarity of at least 6.0 um in all, so that a twentieth of
    it is still a legal device (design review, findings 5 and 18).
    Where the driver stands in the driver column decides its flavour:
    "first" takes P on the first output track and carries the second
    pointer output through, "second" takes P on the second track and
    carries the first driver's word line through to the row edge.
    """

    def __init__(self, sizes, side, flavour, height, tracks):
        if side not in ("write", "read"):
            raise ValueError(f"word-line driver side must be write or read, not {side!r}")
        self.side, self.flavour = side, flavour
        self.name = f"{'wwl' if side == 'write' else 'rwl'}_{flavour}"
        devices = DeviceList(sizes["devices"])
        add = devices.add

        # NAND of pointer and window
        add("NP1", "pmos", "NB", "P", "VDD", "nand_p")
        add("NP2", "pmos", "NB", "WIN", "VDD", "nand_p")
        add("NN1", "nmos", "NB", "P", "NX", "nand_n")
        add("NN2", "nmos", "NX", "WIN", "VSS", "nand_n")
        stages = ["NB"]
        tapered = side == "write" and "inv1_n" in sizes["devices"]
        if tapered:
            add("I1P", "pmos", "A1", "NB", "VDD", "inv1_p")
            add("I1N", "nmos", "A1", "NB", "VSS", "inv1_n")
            add("I2P", "pmos", "A2", "A1", "VDD", "inv2_p")
            add("I2N", "nmos", "A2", "A1", "VSS", "inv2_n")
            stages += ["A1", "A2"]
        add("FP", "pmos", "WL", stages[-1], "VDD", "final_p")
        add("FN", "nmos", "WL", stages[-1], "VSS", "final_n")
        self.devices = devices
        self.final = [device for device in devices if device.name.startswith(("FP", "FN"))]

        def named(prefix):
            return [d.name for d in devices if d.name == prefix or d.name.startswith(prefix + "_")]

        # Keep the NAND and the taper beside the window lane, so that WIN,
        # P and the inner stages stay short; only A2 and WL span the final stage
        items = [("column", "window", "WIN"), ("column", "vdd", None), ("column", "vss", None),
                 ("tap", "substrate"), ("strip", ["NN1", "NN2"])]
        if tapered:
            items += [("strip", named("I1N")), ("strip", named("I2N"))]
        items += [("tap", "well"), ("strip", ["NP1", "NP2"])]
        if tapered:
            items += [("strip", named("I1P")), ("strip", named("I2P"))]
        items += [("strip", named("FP")), ("tap", "well"), ("strip", named("FN")), ("tap", "substrate")]

        first_out, second_out, first_line, second_line = tracks
        if flavour == "first":
            edges = {"P": ("left", first_out), "THRU": ("through", second_out), "WL": ("right", first_line)}
        else:
            items.append(("column", "jog", None))
            edges = {"P": ("left", second_out), "THRU": ("jog", first_line), "WL": ("jog", second_line)}
        self.ports = ("P", "WIN", "WL", "THRU", "VDD", "VSS")
        self.cell = RowCell(self.name, height, devices, items, edges, self.ports,
                            trim_vdd_right=(flavour == "second"),
                            vss_past_right=(350 if flavour == "second" else 0))

    def netlist(self):
        return self.cell.netlist()

    def drawing(self):
        return self.cell.drawing

    def geometry(self):
        return self.cell.geometry()

    def wiring(self, net):
        return self.cell.wiring(net)
