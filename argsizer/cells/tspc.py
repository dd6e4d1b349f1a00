"""TSPC split-output-latch flip-flop with keepers"""

from .devices import DeviceList
from .rowcell import RowCell


class Tspc:
    """Positive-edge flip-flop of the ring pointers.

    The devices keep the names of the Hybrid Josephson CMOS FIFO report
    (Figures 4.2, 4.4 and 4.5).  reset is "set" (Q goes to 1 while RST is
    high) or "clear".  CLK may stop low for any time, so Y1, Y2 and QB,
    which float while CLK is low, each have a weak keeper.
    Where the cell stands in a pointer column decides its flavour: "first"
    sends Q out at the right edge on the output track, "second" carries the
    first cell's Q through on that track and sends its own Q out on the
    next one.
    """

    ports = ("D", "CLK", "RST", "RSTB", "Q", "VDD", "VSS")

    def __init__(self, sizes, reset, flavour, height, tracks):
        if reset not in ("set", "clear"):
            raise ValueError(f"flip-flop reset must be set or clear, not {reset!r}")
        self.reset, self.flavour = reset, flavour
        self.name = f"tspc_{reset}_{flavour}"
        self.devices = flipflop_devices(sizes, reset)

        reset_n = "MR2" if reset == "set" else "MR1"
        reset_p = "MR1" if reset == "set" else "MR2"
        items = [
            ("column", "ring_even", ["D", "Q"]),
            ("column", "ring_odd", ["D", "Q"]),
            ("column", "vss", None),
            ("column", "vdd", None),
            ("column", "clock", "CLK"),
            ("column", "reset", "RST"),
            ("column", "reset_bar", "RSTB"),
            ("tap", "substrate"),
            ("strip", ["M3", "M8"]),
            ("strip", ["M5", "M6"]),
            ("strip", [reset_n]),
            ("strip", ["M10"]),
            ("strip", ["KQN"]),
            ("strip", ["KY2N", "KC2N"]),
            ("strip", ["CBN"]),
            ("strip", ["CBP"]),
            ("strip", ["KY1P", "KC1P"]),
            ("strip", ["M1", "M2"]),
            ("strip", ["M4", "M7"]),
            ("strip", [reset_p]),
            ("strip", ["M9"]),
            ("strip", ["KQP"]),
            ("tap", "well"),
        ]
        output, through = tracks
        if flavour == "first":
            edges = {"Q": ("right", output)}
            self.ports = self.ports
        else:
            edges = {"Q": ("right", through), "THRU": ("through", output)}
            self.ports = self.ports + ("THRU",)
        self.cell = RowCell(self.name, height, self.devices, items, edges, self.ports)

    def netlist(self):
        return self.cell.netlist()

    def drawing(self):
        return self.cell.drawing

    def geometry(self):
        return self.cell.geometry()

    def wiring(self, net):
        return self.cell.wiring(net)


def flipflop_devices(sizes, reset):
    """Devices of one flip-flop, named as in the report; reset None leaves out the reset devices."""
    devices = DeviceList(sizes["devices"])
    add = devices.add

    # Input stage, split output X1 and X2
    add("M1", "pmos", "X1", "D", "VDD", "m1")
    add("M2", "pmos", "X2", "CLK", "X1", "m2")
    add("M3", "nmos", "X2", "D", "VSS", "m3")
    # Second stage, split output Y1 and Y2
    add("M4", "pmos", "Y1", "X1", "VDD", "m4")
    add("M5", "nmos", "Y1", "CLK", "Y2", "m5")
    add("M6", "nmos", "Y2", "X2", "VSS", "m6")
    # Output stage and output inverter
    add("M7", "pmos", "QB", "Y1", "VDD", "m7")
    add("M8", "nmos", "QB", "Y2", "VSS", "m8")
    add("M9", "pmos", "Q", "QB", "VDD", "m9")
    add("M10", "nmos", "Q", "QB", "VSS", "m10")
    # Reset devices
    if reset == "set":
        add("MR1", "pmos", "Y1", "RSTB", "VDD", "reset_p")
        add("MR2", "nmos", "QB", "RST", "VSS", "reset_n")
    elif reset == "clear":
        add("MR1", "nmos", "Y2", "RST", "VSS", "reset_n")
        add("MR2", "pmos", "QB", "RSTB", "VDD", "reset_p")
    # Keepers of the nodes that float while CLK is low.  QB has a full
    # keeper from Q.  Y1 is held high and Y2 low, the levels whose loss
    # would turn on M7 or M8 against QB; the other drift of each only
    # turns one of them off, which the QB keeper covers.  Both Y keepers
    # are switched off while CLK is high, so that they never fight the
    # evaluation at the rising edge while D is still changing.
    add("KQN", "nmos", "QB", "Q", "VSS", "keep_n")
    add("KQP", "pmos", "QB", "Q", "VDD", "keep_p")
    add("KY1P", "pmos", "Y1", "QB", "KX1", "keep_p")
    add("KC1P", "pmos", "KX1", "CLK", "VDD", "keep_clock_p")
    add("KY2N", "nmos", "Y2", "QB", "KX2", "keep_n")
    add("KC2N", "nmos", "KX2", "CLKB", "VSS", "keep_clock_n")
    add("CBP", "pmos", "CLKB", "CLK", "VDD", "clock_p")
    add("CBN", "nmos", "CLKB", "CLK", "VSS", "clock_n")
    return devices
