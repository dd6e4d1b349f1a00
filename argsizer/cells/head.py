"""Pointer head: enable register, clock gate, access window and reset buffers"""

from .devices import DeviceList, fingers
from .rowcell import RowCell, with_groups
from .tspc import flipflop_devices


class PointerHead:
    """The shared logic at the foot of one pointer column.

    EN is WE or RE.  The enable register samples EN at the rising CLK edge
    and opens the access window WIN (CLK low and the registered enable) for
    the word-line drivers.  The clock gate's latch is transparent while CLK
    is low and gates CLK into the pointer clock CLKP; its output never
    qualifies a word line (design review, finding 2).
    """

    ports = ("CLK", "EN", "RST", "CLKP", "RSTI", "RSTB", "WIN", "VDD", "VSS")

    def __init__(self, sizes, flipflop_sizes, side, height, layout):
        self.side = side
        self.name = f"head_{side}"
        devices = DeviceList(sizes["devices"])
        add = devices.add

        # Reset buffers
        add("RBP", "pmos", "RSTB", "RST", "VDD", "reset_inv_p")
        add("RBN", "nmos", "RSTB", "RST", "VSS", "reset_inv_n")
        add("RIP", "pmos", "RSTI", "RSTB", "VDD", "reset_buf_p")
        add("RIN", "nmos", "RSTI", "RSTB", "VSS", "reset_buf_n")

        # Enable register: the pointer flip-flop, cleared by reset
        register = flipflop_devices(flipflop_sizes, "clear")
        rename = {"D": "EN", "CLK": "CLK", "RST": "RSTI", "RSTB": "RSTB", "Q": "ENR",
                  "VDD": "VDD", "VSS": "VSS"}
        for device in register:
            nets = [rename.get(net, "E" + net) for net in (device.drain, device.gate, device.source)]
            devices.extend(fingers("E" + device.name, device.kind, nets[0], nets[1], nets[2],
                                   {"w_um": device.w_um, "l_um": device.l_um}))

        # Clock inverter
        add("CBP", "pmos", "CLKB", "CLK", "VDD", "clock_inv_p")
        add("CBN", "nmos", "CLKB", "CLK", "VSS", "clock_inv_n")

        # Latch, transparent while CLK is low, and its keeper while CLK is high
        add("LP1", "pmos", "LX1", "EN", "VDD", "latch_p")
        add("LP2", "pmos", "LB", "CLK", "LX1", "latch_p")
        add("LN1", "nmos", "LB", "CLKB", "LX2", "latch_n")
        add("LN2", "nmos", "LX2", "EN", "VSS", "latch_n")
        add("LIP", "pmos", "L", "LB", "VDD", "latch_inv_p")
        add("LIN", "nmos", "L", "LB", "VSS", "latch_inv_n")
        add("KP1", "pmos", "KX1", "L", "VDD", "latch_keep_p")
        add("KP2", "pmos", "LB", "CLKB", "KX1", "latch_keep_p")
        add("KN1", "nmos", "LB", "CLK", "KX2", "latch_keep_n")
        add("KN2", "nmos", "KX2", "L", "VSS", "latch_keep_n")

        # Clock gate and pointer clock buffer
        add("GP1", "pmos", "GB", "CLK", "VDD", "gate_p")
        add("GP2", "pmos", "GB", "L", "VDD", "gate_p")
        add("GN1", "nmos", "GB", "CLK", "GX", "gate_n")
        add("GN2", "nmos", "GX", "L", "VSS", "gate_n")
        add("CKP", "pmos", "CLKP", "GB", "VDD", "clock_p")
        add("CKN", "nmos", "CLKP", "GB", "VSS", "clock_n")

        # Access window: CLK low and the registered enable, from its own
        # clock inverter so that CLKB stays inside the window group
        add("WBP", "pmos", "WCLKB", "CLK", "VDD", "clock_inv_p")
        add("WBN", "nmos", "WCLKB", "CLK", "VSS", "clock_inv_n")
        add("WP1", "pmos", "WB", "WCLKB", "VDD", "window_nand_p")
        add("WP2", "pmos", "WB", "ENR", "VDD", "window_nand_p")
        add("WN1", "nmos", "WB", "WCLKB", "WX", "window_nand_n")
        add("WN2", "nmos", "WX", "ENR", "VSS", "window_nand_n")
        add("WIP", "pmos", "WIN", "WB", "VDD", "window_p")
        add("WIN", "nmos", "WIN", "WB", "VSS", "window_n")
        self.devices = devices

        def named(*prefixes):
            return [d.name for d in devices
                    if any(d.name == p or d.name.startswith(p + "_") for p in prefixes)]

        groups = {
            "register": [
                ("tap", "substrate"),
                ("strip", ["EM3", "EM8"]), ("strip", ["EM5", "EM6"]), ("strip", ["EMR1"]),
                ("strip", ["EM10"]), ("strip", ["EKQN"]), ("strip", ["EKY2N", "EKC2N"]), ("strip", ["ECBN"]),
                ("strip", ["ECBP"]), ("strip", ["EKY1P", "EKC1P"]), ("strip", ["EM1", "EM2"]),
                ("strip", ["EM4", "EM7"]), ("strip", ["EMR2"]), ("strip", ["EM9"]), ("strip", ["EKQP"]),
                ("tap", "well"),
            ],
            "latch": [
                ("tap", "substrate"),
                ("strip", ["CBN"]), ("strip", ["LN1", "LN2"]), ("strip", ["LIN"]), ("strip", ["KN1", "KN2"]),
                ("tap", "well"),
                ("strip", ["KP1", "KP2"]), ("strip", ["LIP"]), ("strip", ["LP1", "LP2"]), ("strip", ["CBP"]),
            ],
            "gate": [
                ("tap", "substrate"),
                ("strip", ["GN1", "GN2"]), ("strip", named("CKN")),
                ("tap", "well"),
                ("strip", named("CKP")), ("strip", ["GP1", "GP2"]),
            ],
            "window": [
                ("tap", "substrate"),
                ("strip", ["RBN"]), ("strip", ["RIN"]), ("strip", ["WBN"]),
                ("strip", ["WN1", "WN2"]), ("strip", named("WIN")), ("strip", named("WIP")), ("strip", ["WP1", "WP2"]),
                ("strip", ["WBP"]), ("strip", ["RIP"]), ("strip", ["RBP"]),
                ("tap", "well"),
            ],
        }

        # The tiler gives the lanes that must line up with the columns above
        items = with_groups(layout, groups)
        self.cell = RowCell(self.name, height, devices, items, {}, self.ports)

    def netlist(self):
        return self.cell.netlist()

    def drawing(self):
        return self.cell.drawing

    def geometry(self):
        return self.cell.geometry()

    def wiring(self, net):
        return self.cell.wiring(net)
