"""Always-on part: power switch, wake logic and clamps"""

from .devices import DeviceList
from .rowcell import RowCell, with_groups


class AlwaysOn:
    """The cells that stay on VDD while the periphery behind the header is off.

    EN drives the header's gate through a weak pull-down, so VDDP rises over
    nanoseconds.  The reset RST is high while EN is low, and falls once EN is
    high, VDDP has crossed the sense gate's threshold and the delay chain has
    passed that on; it rises again at once when EN falls (design review,
    finding 3).  READY is a latch, cleared while EN is low and set once reset
    is released and flip-flop 0 of both pointers, PW0 and PR0, is high
    (finding 4).  CLK passes once EN is high, WE and RE once READY is high,
    and each Q port is QI, the Q register's output, held low while EN is low.  In every gate that takes a
    VDDP signal, an input on EN, READY or the released reset alone decides
    the output while EN is low, so a VDDP node at a middle level switches no
    current path.  The header's n-well and sources are on VDD.
    """

    DELAY_STAGES = 2

    def __init__(self, sizes, bits, height, layout, edges, with_decap=True):
        self.name = "always_on"
        self.bits = bits
        self.ports = (("EN", "CLK", "WE", "RE", "CLKI", "WEI", "REI", "RST", "READY", "PW0", "PR0")
                      + tuple(f"QI{bit}" for bit in range(bits)) + tuple(f"Q{bit}" for bit in range(bits))
                      + ("VDDP", "VDD", "VSS"))
        devices = DeviceList(sizes["devices"])
        add = devices.add

        # EN input, inverted and buffered
        add("EIP", "pmos", "ENB", "EN", "VDD", "en_inv_p")
        add("EIN", "nmos", "ENB", "EN", "VSS", "en_inv_n")
        add("EBP", "pmos", "ENO", "ENB", "VDD", "en_buf_p")
        add("EBN", "nmos", "ENO", "ENB", "VSS", "en_buf_n")

        # Header gate: pulled up at once, pulled down through a weak device
        add("HDP", "pmos", "HG", "ENO", "VDD", "gate_drive_p")
        add("HDN", "nmos", "HG", "ENO", "VSS", "gate_drive_n")

        # Header, VDD to VDDP, and decoupling on VDDP
        add("XH", "pmos", "VDDP", "HG", "VDD", "header_p")
        if with_decap:
            add("XC", "nmos", "VSS", "VDDP", "VSS", "decap_n")

        # VDDP sense, release delay and reset
        add("SP1", "pmos", "NR", "ENO", "VDD", "sense_nand_p")
        add("SP2", "pmos", "NR", "VDDP", "VDD", "sense_nand_p")
        add("SN1", "nmos", "NR", "VDDP", "SX", "sense_nand_n")
        add("SN2", "nmos", "SX", "ENO", "VSS", "sense_nand_n")
        add("LIP", "pmos", "REL", "NR", "VDD", "release_inv_p")
        add("LIN", "nmos", "REL", "NR", "VSS", "release_inv_n")
        for stage in range(1, self.DELAY_STAGES + 1):
            before = "REL" if stage == 1 else f"RD{stage - 1}"
            add(f"DP{stage}", "pmos", f"RD{stage}", before, "VDD", "release_delay_p")
            add(f"DN{stage}", "nmos", f"RD{stage}", before, "VSS", "release_delay_n")
        last = f"RD{self.DELAY_STAGES}"
        add("RP1", "pmos", "RST", "REL", "VDD", "reset_nand_p")
        add("RP2", "pmos", "RST", last, "VDD", "reset_nand_p")
        add("RN1", "nmos", "RST", "REL", "RX", "reset_nand_n")
        add("RN2", "nmos", "RX", last, "VSS", "reset_nand_n")

        # READY latch: set by the released reset and both pointers at word 0,
        # cleared while EN is low.  In each nmos stack the device that is on
        # through normal operation sits at VSS: a stack node that only a
        # device above it can reach is never pulled below that device's
        # gate less a threshold, and in simulation it drifted far above
        # VDD and stopped runs on a time step too small.
        add("RIP", "pmos", "RELS", "RST", "VDD", "reset_inv_p")
        add("RIN", "nmos", "RELS", "RST", "VSS", "reset_inv_n")
        add("TP1", "pmos", "SB", "RELS", "VDD", "set_nand_p")
        add("TP2", "pmos", "SB", "PW0", "VDD", "set_nand_p")
        add("TP3", "pmos", "SB", "PR0", "VDD", "set_nand_p")
        add("TN1", "nmos", "SB", "PW0", "TX1", "set_nand_n")
        add("TN2", "nmos", "TX1", "PR0", "TX2", "set_nand_n")
        add("TN3", "nmos", "TX2", "RELS", "VSS", "set_nand_n")
        add("XP1", "pmos", "X", "SB", "VDD", "latch_nand_p")
        add("XP2", "pmos", "X", "Y", "VDD", "latch_nand_p")
        add("XN1", "nmos", "X", "Y", "XX", "latch_nand_n")
        add("XN2", "nmos", "XX", "SB", "VSS", "latch_nand_n")
        add("YP1", "pmos", "Y", "X", "VDD", "latch_nand_p")
        add("YP2", "pmos", "Y", "ENO", "VDD", "latch_nand_p")
        add("YN1", "nmos", "Y", "X", "YX", "latch_nand_n")
        add("YN2", "nmos", "YX", "ENO", "VSS", "latch_nand_n")
        add("YBP", "pmos", "READY", "Y", "VDD", "ready_buf_p")
        add("YBN", "nmos", "READY", "Y", "VSS", "ready_buf_n")

        # Input clamps: CLK on EN, WE and RE on READY
        for letter, source, enable, output, stage in (("GC", "CLK", "ENO", "CLKI", "clock"),
                                                      ("GW", "WE", "READY", "WEI", "enable"),
                                                      ("GR", "RE", "READY", "REI", "enable")):
            add(f"{letter}P1", "pmos", f"{letter}B", source, "VDD", f"{stage}_nand_p")
            add(f"{letter}P2", "pmos", f"{letter}B", enable, "VDD", f"{stage}_nand_p")
            add(f"{letter}N1", "nmos", f"{letter}B", source, f"{letter}X", f"{stage}_nand_n")
            add(f"{letter}N2", "nmos", f"{letter}X", enable, "VSS", f"{stage}_nand_n")
            add(f"{letter}IP", "pmos", output, f"{letter}B", "VDD", f"{stage}_buf_p")
            add(f"{letter}IN", "nmos", output, f"{letter}B", "VSS", f"{stage}_buf_n")

        # Output clamps: each Q is QI and EN
        for bit in range(bits):
            add(f"QP{bit}A", "pmos", f"QB{bit}", f"QI{bit}", "VDD", "output_nand_p")
            add(f"QP{bit}B", "pmos", f"QB{bit}", "ENO", "VDD", "output_nand_p")
            add(f"QN{bit}A", "nmos", f"QB{bit}", f"QI{bit}", f"QX{bit}", "output_nand_n")
            add(f"QN{bit}B", "nmos", f"QX{bit}", "ENO", "VSS", "output_nand_n")
            add(f"QBP{bit}", "pmos", f"Q{bit}", f"QB{bit}", "VDD", "output_buf_p")
            add(f"QBN{bit}", "nmos", f"Q{bit}", f"QB{bit}", "VSS", "output_buf_n")
        self.devices = devices

        def named(*prefixes):
            return [d.name for d in devices
                    if any(d.name == p or d.name.startswith(p + "_") for p in prefixes)]

        # Where a NAND and its inverter have one width, they share a strip
        def clamp(letter):
            return [("tap", "substrate"), ("strip", named(f"{letter}IN") + [f"{letter}N2", f"{letter}N1"]),
                    ("tap", "well"), ("strip", named(f"{letter}IP") + [f"{letter}P1", f"{letter}P2"])]

        # Output clamps alternate nmos and pmos pairs, so that each NAND's
        # output stays within its own bit
        def outputs(bits_here):
            items, kind = [], None
            for index, bit in enumerate(bits_here):
                pair = [("strip", [f"QBN{bit}", f"QN{bit}B", f"QN{bit}A"]),
                        ("strip", [f"QBP{bit}", f"QP{bit}A", f"QP{bit}B"])]
                for strip in (pair if index % 2 == 0 else pair[::-1]):
                    wanted = "substrate" if strip[1][0].startswith("QBN") else "well"
                    if wanted != kind:
                        items.append(("tap", wanted))
                        kind = wanted
                    items.append(strip)
            return items

        half = -(-bits // 2)
        delay_n = [("strip", [f"DN{stage}"]) for stage in range(1, self.DELAY_STAGES + 1)]
        delay_p = [("strip", [f"DP{stage}"]) for stage in range(self.DELAY_STAGES, 0, -1)]
        self.pieces = {
            "enable": [("tap", "substrate"), ("strip", ["EIN"]), ("strip", ["EBN"]), ("strip", named("HDN")),
                       ("tap", "well"), ("strip", named("HDP")), ("strip", ["EBP"]), ("strip", ["EIP"])],
            "clock": clamp("GC"),
            "write": clamp("GW"),
            "read": clamp("GR"),
            "outputs_left": outputs(range(half)),
            "outputs_right": outputs(range(half, bits)),
            "release": [("tap", "substrate"), ("strip", ["SN2", "SN1"]), ("strip", ["LIN"])] + delay_n + [
                ("strip", ["RN2", "RN1"]), ("strip", ["RIN"]),
                ("tap", "well"), ("strip", ["RIP"]), ("strip", ["RP1", "RP2"])] + delay_p + [
                ("strip", ["LIP"]), ("strip", ["SP1", "SP2"])],
            "ready": [("tap", "substrate"), ("strip", ["TN3", "TN2", "TN1"]), ("strip", ["XN2", "XN1"]),
                      ("strip", ["YN1", "YN2"]), ("strip", named("YBN")),
                      ("tap", "well"), ("strip", named("YBP")), ("strip", ["YP1", "YP2"]),
                      ("strip", ["XP1", "XP2"]), ("strip", ["TP1", "TP2", "TP3"])],
        }

        # The tiler gives the lanes that line up with the cells above and below
        items = with_groups(layout, self.pieces)
        self.cell = RowCell(self.name, height, devices, items, edges, self.ports)

    def netlist(self):
        return self.cell.netlist()

    def drawing(self):
        return self.cell.drawing

    def geometry(self):
        return self.cell.geometry()

    def wiring(self, net):
        return self.cell.wiring(net)
