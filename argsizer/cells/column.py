"""Column periphery: registers, write driver, precharge and read sense"""

from .devices import DeviceList, fingers
from .rowcell import RowCell, with_groups
from .tspc import flipflop_devices


def register_devices(flipflop_sizes, prefix, data, clock, output, reset=None):
    """A pointer flip-flop, cleared by reset = (RST, RSTB) or without reset, with its own clock inverter.

    The inverter stays local: a shared CLKB lagged CLK by over a nanosecond
    at ss, and the Y2 keeper it gates then fought the evaluation.
    """
    rename = {"D": data, "CLK": clock, "Q": output, "VDD": "VDD", "VSS": "VSS"}
    if reset:
        rename.update({"RST": reset[0], "RSTB": reset[1]})
    devices = []
    for device in flipflop_devices(flipflop_sizes, "clear" if reset else None):
        nets = [rename.get(net, prefix + net) for net in (device.drain, device.gate, device.source)]
        devices += fingers(prefix + device.name, device.kind, nets[0], nets[1], nets[2],
                           {"w_um": device.w_um, "l_um": device.l_um})
    return devices


def register_strips(prefix, reset=False):
    """Strips of a register from register_devices, substrate tap to well tap."""
    # The clear devices share a diffusion with M6 and M7, on Y2 and QB
    clear_n = [prefix + "MR1"] if reset else []
    clear_p = [prefix + "MR2"] if reset else []
    return [
        ("tap", "substrate"),
        ("strip", [prefix + "M3"]), ("strip", [prefix + "M5", prefix + "M6", *clear_n]),
        ("strip", [prefix + "M8"]), ("strip", [prefix + "M10"]), ("strip", [prefix + "KQN"]),
        ("strip", [prefix + "KY2N", prefix + "KC2N"]), ("strip", [prefix + "CBN"]),
        ("strip", [prefix + "CBP"]),
        ("strip", [prefix + "KY1P", prefix + "KC1P"]), ("strip", [prefix + "M1", prefix + "M2"]),
        ("strip", [prefix + "M4", prefix + "M7", *clear_p]), ("strip", [prefix + "M9"]),
        ("strip", [prefix + "KQP"]),
        ("tap", "well"),
    ]


class ColumnCell:
    """The periphery of one bit, drawn along its column.

    The D register captures D at the rising CLK edge.  Two slow inverters
    delay D, for the hold of the D register behind its buffered clock.  The
    write data latch is transparent while CW is high, which starts a fixed
    delay after the edge, so WBL changes only after the word line has
    fallen (design review, finding 1).  WBL is the latch's own output
    stage, and the latch closes through WBL.  RBL is precharged while PCHB
    is low and held by a weak keeper; the sense inverter drives SO, which
    the Q register samples at the rising edge.  The wake reset clears the
    Q register, so Q is 0 until the first read (design review, finding 24);
    Q goes on to the always-on part's clamp.
    """

    ports = ("D", "Q", "WBL", "RBL", "DCK", "QCK", "CW", "CWB", "PCHB", "RST", "RSTB", "VDD", "VSS")

    # Edge tracks: D and Q beside the rails, each at the far end, so that no
    # other net of the cell runs on both sides of D
    EDGES = {"WBL": ("left", 2), "RBL": ("left", 9), "D": ("right", 0), "Q": ("right", 11)}

    def __init__(self, sizes, flipflop_sizes, height):
        self.name = "column"
        devices = DeviceList(sizes["devices"])
        add = devices.add

        # Write data latch: transfer gates into LB and back from WBL, so that
        # no node of the latch hangs between two off transistors.  Such a
        # node in a clocked-inverter latch stopped runs at tt and ff on a
        # time step too small.
        add("TN", "nmos", "LB", "CW", "DR", "latch_n")
        add("TP", "pmos", "LB", "CWB", "DR", "latch_p")
        add("FN", "nmos", "LB", "CWB", "WBL", "latch_keep_n")
        add("FP", "pmos", "LB", "CW", "WBL", "latch_keep_p")
        add("BN", "nmos", "LBX", "LB", "VSS", "latch_n")
        add("BP", "pmos", "LBX", "LB", "VDD", "latch_p")

        # Write driver
        add("WN", "nmos", "WBL", "LBX", "VSS", "write_n")
        add("WP", "pmos", "WBL", "LBX", "VDD", "write_p")

        # Precharge, keepers and sense inverter.  The two keepers and the
        # sense inverter latch RBL at a rail: reads are gated, so RBL goes
        # unprecharged for many cycles, and a level between the rails,
        # left by power-up or by WBL coupling, would draw current through
        # the sense inverter.
        add("PC", "pmos", "RBL", "PCHB", "VDD", "precharge_p")
        add("KP", "pmos", "RBL", "SO", "VDD", "keep_p")
        add("KN", "nmos", "RBL", "SO", "VSS", "keep_n")
        add("SN", "nmos", "SO", "RBL", "VSS", "sense_n")
        add("SP", "pmos", "SO", "RBL", "VDD", "sense_p")

        # Hold delay of D: the D register's clock comes through the column
        # head's buffer, so D at the port may change before that edge ends
        add("IP1", "pmos", "DB", "D", "VDD", "hold_p")
        add("IN1", "nmos", "DB", "D", "VSS", "hold_n")
        add("IP2", "pmos", "DD", "DB", "VDD", "hold_p")
        add("IN2", "nmos", "DD", "DB", "VSS", "hold_n")

        # D and Q registers
        devices.extend(register_devices(flipflop_sizes, "D", "DD", "DCK", "DR"))
        devices.extend(register_devices(flipflop_sizes, "Q", "SO", "QCK", "Q", reset=("RST", "RSTB")))
        self.devices = devices

        def named(*prefixes):
            return [d.name for d in devices
                    if any(d.name == p or d.name.startswith(p + "_") for p in prefixes)]

        def register(prefix, reset=False):
            lanes = [("column", f"{prefix.lower()}_clock", prefix + "CK")]
            if reset:
                lanes += [("column", "reset", "RST"), ("column", "reset_bar", "RSTB")]
            return lanes + register_strips(prefix, reset)

        # From the array outwards: write latch and driver, D register,
        # read sense, Q register, so that DR and SO stay short
        items = [
            ("column", "vss", None),
            ("column", "write_clock", "CW"),
            ("column", "write_clock_bar", "CWB"),
            ("tap", "substrate"),
            ("strip", ["TN"]), ("strip", ["FN"]), ("strip", ["BN"]),
            ("strip", named("WN")),
            ("tap", "well"),
            ("strip", named("WP")),
            ("strip", ["BP"]), ("strip", ["FP"]), ("strip", ["TP"]),
            ("column", "vdd", None),
        ]
        items += [("tap", "substrate"), ("strip", ["IN1", "IN2"]),
                  ("tap", "well"), ("strip", ["IP2", "IP1"])]
        items += register("D")
        items += [
            ("column", "precharge", "PCHB"),
            ("tap", "substrate"),
            ("strip", named("SN")), ("strip", named("KN")),
            ("tap", "well"),
            ("strip", named("SP")),
            ("strip", named("KP")),
            ("strip", named("PC")),
        ]
        items += register("Q", reset=True)
        self.cell = RowCell(self.name, height, devices, items, self.EDGES, self.ports)

    def netlist(self):
        return self.cell.netlist()

    def drawing(self):
        return self.cell.drawing

    def geometry(self):
        return self.cell.geometry()

    def wiring(self, net):
        return self.cell.wiring(net)


class ColumnHead:
    """Gated clocks of the column cells, from the CLK port.

    Each clock is CLK gated by a latch that is transparent while CLK is low,
    as the pointer clock is, so an edge with no access switches no column
    register, latch or bit line.  CKW clocks the D registers on an edge that
    samples WE high.  CW is high while CKW and a copy delayed by four
    inverters are both high, so the write data latch opens only after the
    word line has fallen (design review, finding 1), and closes with CKW.
    PCHB is low while the RE-gated clock and a copy delayed by four
    inverters are both high, so RBL is precharged in the read's own cycle
    (design review, finding 15), after the Q register has sampled.  CKQ
    clocks the Q registers on the edge after a read: its enable is RE
    registered at the read's edge, which holds through that cycle.  The
    wake reset RST clears that register here and, through RSTQ and RSTQB,
    the Q registers of the column cells.
    """

    ports = ("CLK", "WE", "RE", "RST", "CKW", "CKQ", "CW", "CWB", "PCHB", "RSTQ", "RSTQB", "VDD", "VSS")
    PRECHARGE_TAP = 4
    WRITE_TAP = 4

    def __init__(self, sizes, flipflop_sizes, height, layout):
        self.name = "column_head"
        devices = DeviceList(sizes["devices"])
        add = devices.add

        # Clock inverter of the three latches
        add("CBP", "pmos", "CLKB", "CLK", "VDD", "clock_inv_p")
        add("CBN", "nmos", "CLKB", "CLK", "VSS", "clock_inv_n")

        # Three gates: D registers and write window, precharge, Q registers
        for letter, enable, output, buffer in (("W", "WE", "CKW", "data_clock"), ("R", "RE", "CKR", "precharge_clock"),
                                               ("Q", "ENR", "CKQ", "output_clock")):
            self.add_gate(add, letter, enable, output, buffer)

        # Reset buffers of the read registers
        add("SIP", "pmos", "RSTQB", "RST", "VDD", "reset_inv_p")
        add("SIN", "nmos", "RSTQB", "RST", "VSS", "reset_inv_n")
        add("SBP", "pmos", "RSTQ", "RSTQB", "VDD", "reset_buf_p")
        add("SBN", "nmos", "RSTQ", "RSTQB", "VSS", "reset_buf_n")

        # RE registered at the rising edge, the Q gate's enable
        devices.extend(register_devices(flipflop_sizes, "E", "RE", "CLK", "ENR", reset=("RSTQ", "RSTQB")))

        # Delay chains, each beside the window gate it feeds
        for chain, start, stages in (("P", "CKR", self.PRECHARGE_TAP), ("D", "CKW", self.WRITE_TAP)):
            for stage in range(1, stages + 1):
                before = start if stage == 1 else f"{chain}{stage - 1}"
                add(f"{chain}DP{stage}", "pmos", f"{chain}{stage}", before, "VDD", "delay_p")
                add(f"{chain}DN{stage}", "nmos", f"{chain}{stage}", before, "VSS", "delay_n")

        # Precharge window
        tap = f"P{self.PRECHARGE_TAP}"
        add("PP1", "pmos", "PCHB", "CKR", "VDD", "precharge_nand_p")
        add("PP2", "pmos", "PCHB", tap, "VDD", "precharge_nand_p")
        add("PN1", "nmos", "PCHB", "CKR", "PX", "precharge_nand_n")
        add("PN2", "nmos", "PX", tap, "VSS", "precharge_nand_n")

        # Write latch window
        tap = f"D{self.WRITE_TAP}"
        add("WP1", "pmos", "CWB", "CKW", "VDD", "write_nand_p")
        add("WP2", "pmos", "CWB", tap, "VDD", "write_nand_p")
        add("WN1", "nmos", "CWB", "CKW", "WX", "write_nand_n")
        add("WN2", "nmos", "WX", tap, "VSS", "write_nand_n")
        add("CWP", "pmos", "CW", "CWB", "VDD", "write_clock_p")
        add("CWN", "nmos", "CW", "CWB", "VSS", "write_clock_n")
        self.devices = devices

        def named(*prefixes):
            return [d.name for d in devices
                    if any(d.name == p or d.name.startswith(p + "_") for p in prefixes)]

        def latch(letter):
            return [("tap", "substrate"), ("strip", [f"{letter}LN1", f"{letter}LN2"]), ("strip", [f"{letter}IN"]),
                    ("strip", [f"{letter}KN1", f"{letter}KN2"]), ("tap", "well"),
                    ("strip", [f"{letter}KP1", f"{letter}KP2"]), ("strip", [f"{letter}IP"]),
                    ("strip", [f"{letter}LP1", f"{letter}LP2"])]

        def gate(letter):
            return [("tap", "substrate"), ("strip", [f"{letter}GN1", f"{letter}GN2"]), ("strip", named(f"{letter}BN")),
                    ("tap", "well"), ("strip", named(f"{letter}BP")), ("strip", [f"{letter}GP1", f"{letter}GP2"])]

        def chain(name, stages):
            return ([("tap", "substrate")] + [("strip", [f"{name}DN{s}"]) for s in range(1, stages + 1)]
                    + [("tap", "well")] + [("strip", [f"{name}DP{s}"]) for s in range(stages, 0, -1)])

        # Pieces in the order they should lie along the head, each with a
        # substrate tap and a well tap of its own
        self.pieces = {
            "clock": [("tap", "substrate"), ("strip", named("CBN")), ("tap", "well"), ("strip", named("CBP"))],
            "write_latch": latch("W"),
            "write_gate": gate("W"),
            "write": chain("D", self.WRITE_TAP) + [
                ("tap", "substrate"), ("strip", ["WN2", "WN1"]), ("strip", named("CWN")),
                ("tap", "well"), ("strip", named("CWP")), ("strip", ["WP1", "WP2"]),
            ],
            "read_latch": latch("R"),
            "read_gate": gate("R"),
            "precharge": chain("P", self.PRECHARGE_TAP) + [
                ("tap", "substrate"), ("strip", ["PN2", "PN1"]),
                ("tap", "well"), ("strip", ["PP1", "PP2"]),
            ],
            "register": register_strips("E", reset=True),
            "reset": [("tap", "substrate"), ("strip", named("SIN")), ("strip", named("SBN")),
                      ("tap", "well"), ("strip", named("SBP")), ("strip", named("SIP"))],
            "output_latch": latch("Q"),
            "output_gate": gate("Q"),
        }
        groups = self.pieces

        # The tiler gives the lanes that must line up with the column cells
        items = with_groups(layout, groups)
        self.cell = RowCell(self.name, height, devices, items, {}, self.ports)

    @staticmethod
    def add_gate(add, letter, enable, output, buffer):
        """Latch clock gate: CLK and the enable latched while CLK is low."""
        add(f"{letter}LP1", "pmos", f"{letter}X1", enable, "VDD", "latch_p")
        add(f"{letter}LP2", "pmos", f"{letter}LB", "CLK", f"{letter}X1", "latch_p")
        add(f"{letter}LN1", "nmos", f"{letter}LB", "CLKB", f"{letter}X2", "latch_n")
        add(f"{letter}LN2", "nmos", f"{letter}X2", enable, "VSS", "latch_n")
        add(f"{letter}IP", "pmos", f"{letter}L", f"{letter}LB", "VDD", "latch_inv_p")
        add(f"{letter}IN", "nmos", f"{letter}L", f"{letter}LB", "VSS", "latch_inv_n")
        add(f"{letter}KP1", "pmos", f"{letter}K1", f"{letter}L", "VDD", "latch_keep_p")
        add(f"{letter}KP2", "pmos", f"{letter}LB", "CLKB", f"{letter}K1", "latch_keep_p")
        add(f"{letter}KN1", "nmos", f"{letter}LB", "CLK", f"{letter}K2", "latch_keep_n")
        add(f"{letter}KN2", "nmos", f"{letter}K2", f"{letter}L", "VSS", "latch_keep_n")
        add(f"{letter}GP1", "pmos", f"{letter}GB", "CLK", "VDD", "gate_p")
        add(f"{letter}GP2", "pmos", f"{letter}GB", f"{letter}L", "VDD", "gate_p")
        add(f"{letter}GN1", "nmos", f"{letter}GB", "CLK", f"{letter}GX", "gate_n")
        add(f"{letter}GN2", "nmos", f"{letter}GX", f"{letter}L", "VSS", "gate_n")
        add(f"{letter}BP", "pmos", output, f"{letter}GB", "VDD", f"{buffer}_p")
        add(f"{letter}BN", "nmos", output, f"{letter}GB", "VSS", f"{buffer}_n")

    def netlist(self):
        return self.cell.netlist()

    def drawing(self):
        return self.cell.drawing

    def geometry(self):
        return self.cell.geometry()

    def wiring(self, net):
        return self.cell.wiring(net)
