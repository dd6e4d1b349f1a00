"""Sizer: device sizes from the specification, the device constants and the drawn geometry"""

import copy
import json
import math
from dataclasses import dataclass
from pathlib import Path

from .cells.rowcell import CellError
from .characterise import OFF_CURRENT_LENGTHS_UM as LENGTHS_UM
from .characterise import SATURATION_LENGTHS_UM
from .effort import best_stage_count
from .header import HeaderError, TurnOn, greatest_droop, least_width, ramp_delay
from .loads import SUPPLIES, WireConstants, isolated, net_load
from .settling import SettlingError, effective_load, settling_time
from .sizing import FINAL_STAGE, FORMAT, check_sizes
from .supply import SUPPLY, SupplyError, load_supply
from .tile import COLUMN_HEIGHT, POWER_HEIGHT, Tile, TileError

DATA = Path(__file__).resolve().parent / "data"
CONSTANTS = DATA / "device_constants.json"
FIXED = DATA / "fixed_sizes.json"

N, P = "sg13_hv_nmos", "sg13_hv_pmos"
KIND = {"n": N, "p": P}
LENGTH = {N: 0.45, P: 0.40}
LN2 = math.log(2)

# Drawing limits of a sized stage: widths on a 50 nm step and at most two
# fingers.  A finger reaches across its cell; a pmos finger keeps the
# NWell's margin and the Activ's distance from the rail inside the cell,
# so it may be 1.24 um shorter than the cell is high.
STEP = 0.05
LEAST_WIDTH = 0.30
FINGER_MOST = 4.0
FINGERS_MOST = 2
CELL_MARGIN_UM = 1.24

# Parasitic delay of an inverter and a NAND2 in units of the inverter's,
# as logical effort counts them for the stage count
INVERTER_PARASITIC = 1.0
NAND_PARASITIC = 2.0

# A 10-90 % edge of one RC stage is ln 9 RC
SLEW_PER_RC = math.log(9)

# 10-90 % edge of the CLK port, as the benches drive it (a 0.2 ns ramp)
CLOCK_EDGE_PS = 160.0

# The precharge counts as settled at this part of VDD, as the sizer bench measures it
SETTLED_PRECHARGE = 0.95

# Budgets, as fractions of the sizing clock's phases
WORD_LINE_BUDGET = 0.3    # word line past 90 % within this part of its phase
SETTLE_BUDGET = 0.2       # WBL within 5 % of its rail within a fifth of the write pulse
PRECHARGE_BUDGET = 0.5    # RBL at 95 % within half the high phase, for its delayed start

# Gain cell: the stored 1 may droop this much over the hold at 85 C, at every corner
DROOP_MOST_V = 0.10

# Read sense: the inverter trips at this fraction of VDD at tt
SENSE_TRIP = 0.6
# Alpha-power law of the saturation current against gate overdrive, for
# the sense threshold and the cell's read current (estimates, not proved)
ALPHA = 1.5

# Sizes and geometry are iterated until no size moves, at most this often
PASSES_MOST = 6

# Header: VDDP within this part of VDD through the tail of the precharge of the worst edge
DROOP_MOST = 0.015
# Greatest inrush of a wake at any corner, under the worst access edge's peak at ff
INRUSH_MOST_MA = 8.0
# Header length, the shortest pmos
HEADER_LENGTH = 0.40
# At rest about half of the periphery's nodes are high, and VDDP holds them
HELD_PART = 0.5
# The benches load READY with this
READY_LOAD_FF = 10.0
# The EN port's 10-90 % edge, as the benches drive it
ENABLE_EDGE_PS = 160.0


class SizerError(ValueError):
    """A specification or constants that the sizer cannot size"""


# Device constants

class Corner:
    """Device constants of one corner, as argsizer characterise measured them."""

    def __init__(self, name, entry, chain=None):
        self.name = name
        self.vdd = entry["vdd_v"]
        self.temp = entry["temp_c"]
        self.devices = entry["devices"]
        self.nand = entry.get("nand2", {})
        self.chain = chain or {"wn_um": 1.0, "wp_um": 2.0}

    def value(self, kind, key):
        try:
            return self.devices[kind][key]
        except KeyError:
            raise SizerError(f"device constants: {self.name}.{kind}.{key} is missing") from None

    def gate_ff(self, kind, width, length=None):
        """Gate capacitance, scaled with length from the drawn length."""
        return self.value(kind, "gate_capacitance_ff_per_um") * width * (length or LENGTH[kind]) / LENGTH[kind]

    def drain_ff(self, kind, width):
        return self.value(kind, "drain_capacitance_ff_per_um") * width

    def delay_ohm(self, kind, width, stack=1):
        return self.value(kind, "delay_resistance_ohm_um") * stack / width

    def nand_factor(self, switching, edge):
        """Delay of a NAND2 over that of an inverter of the same drive into the same load."""
        try:
            return self.nand[switching][f"{edge}_factor"]
        except KeyError:
            raise SizerError(f"device constants: {self.name}.nand2.{switching}.{edge}_factor is missing") from None

    def step_ohm(self, kind, width, stack=1):
        return self.value(kind, "step_delay_resistance_ohm_um") * stack / width

    def edge_weight(self, edge):
        """Part of the input's 10-90 % edge that a stage's 50 % delay adds to its own RC delay.

        In the characterisation chain each stage's delay is ln 2 R_step C
        plus this weight times the input edge, ln 9 R_step C of the stage
        before, which drives the other edge; both stages have the same
        R C per um, so the weight follows from the two resistances.
        """
        own, other = (N, P) if edge == "fall" else (P, N)
        widths = {N: self.chain["wn_um"], P: self.chain["wp_um"]}
        added = LN2 * (self.value(own, "delay_resistance_ohm_um") - self.value(own, "step_delay_resistance_ohm_um"))
        before = math.log(9) * self.value(other, "step_delay_resistance_ohm_um")
        return added / widths[own] / (before / widths[other])

    def saturation_ua_per_um(self, kind, length=None):
        """Saturation current per um at a drawn length, from the table by length.

        Between two entries the current is taken on a straight line in log
        current against log length; a length outside the table is refused.
        """
        if length is None or abs(length - LENGTH[kind]) < 1e-9:
            return self.value(kind, "saturation_current_ua_per_um")
        table = self.value(kind, "saturation_current_ua_per_um_by_length")
        points = sorted((float(key), value) for key, value in table.items())
        for key, value in points:
            if abs(key - length) < 1e-9:
                return value
        for (short, high), (long, low) in zip(points, points[1:]):
            if short - 1e-9 <= length <= long + 1e-9:
                part = math.log(length / short) / math.log(long / short)
                return math.exp(math.log(high) + part * (math.log(low) - math.log(high)))
        raise SizerError(f"device constants: {self.name}.{kind} has no saturation current at {length:g} um; "
                         f"the table runs from {points[0][0]:g} to {points[-1][0]:g} um")

    def saturation_a(self, kind, width, length=None):
        return self.saturation_ua_per_um(kind, length) * 1e-6 * width

    def drive_factor(self, kind, length=None):
        """Resistance of a device at this length over one at the drawn length, by their saturation currents."""
        return self.saturation_ua_per_um(kind) / self.saturation_ua_per_um(kind, length)

    def gate_off_ff(self, kind, width, length=None):
        """Gate capacitance up to the threshold, while the device is not yet on."""
        return self.value(kind, "gate_capacitance_off_ff_per_um") * width * (length or LENGTH[kind]) / LENGTH[kind]

    def linear_ohm(self, kind, width):
        return self.value(kind, "linear_resistance_ohm_um") / width

    def threshold(self, kind):
        return self.value(kind, "threshold_v")

    def ratio(self):
        """pmos to nmos width for equal rise and fall of one inverter."""
        return self.value(P, "delay_resistance_ohm_um") / self.value(N, "delay_resistance_ohm_um")

    def unit_ff(self, ratio):
        """Input of an inverter of 1 um nmos and ratio um pmos."""
        return self.gate_ff(N, 1.0) + self.gate_ff(P, ratio)


def load_constants(path=CONSTANTS, names=None):
    """Corners of the device constants file, by name."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizerError(f"{path}: device constants file not found") from None
    except (OSError, ValueError) as error:
        raise SizerError(f"{path}: cannot read device constants ({error})") from None
    corners = data.get("corners")
    if not isinstance(corners, dict):
        raise SizerError(f"{path}: no corners table")
    found = {}
    for name in names or corners:
        if name not in corners:
            raise SizerError(f"{path}: corner {name} is not characterised")
        found[name] = Corner(name, corners[name], data.get("chain"))
    return found


# Stages and chains

def finger_most(height_nm):
    """Widest finger that a cell of this height holds, on the width step."""
    return math.floor(round((height_nm / 1000 - CELL_MARGIN_UM) / STEP, 6)) * STEP


def drawn(width, most=FINGER_MOST):
    """Width and finger count of one stage's device, clamped to what the cell holds."""
    width = max(LEAST_WIDTH, min(width, most * FINGERS_MOST))
    fingers = 1 if width <= most + 1e-9 else 2
    each = math.ceil(round(width / fingers / STEP, 6)) * STEP
    return round(each, 2), fingers


def device(width, kind, length=None, most=FINGER_MOST):
    each, fingers = drawn(width, most)
    entry = {"w_um": each, "l_um": length or LENGTH[kind]}
    if fingers > 1:
        entry["fingers"] = fingers
    return entry


def total_width(entry):
    return entry["w_um"] * entry.get("fingers", 1)


@dataclass
class Stage:
    """One static gate of a chain: an inverter or a NAND2, with the load on its output."""

    name: str
    gate: str
    n: dict
    p: dict
    wire_ff: float = 0.0
    fixed_ff: float = 0.0
    branch: int = 1
    most: float = FINGER_MOST
    switching: str = "top"

    @property
    def wn(self):
        return total_width(self.n)

    @property
    def wp(self):
        return total_width(self.p)

    @property
    def inputs(self):
        return {"inverter": 1, "nand2": 2, "nand3": 3}[self.gate]

    def input_ff(self, corner):
        return corner.gate_ff(N, self.wn, self.n["l_um"]) + corner.gate_ff(P, self.wp, self.p["l_um"])

    def own_ff(self, corner):
        return corner.drain_ff(N, self.wn) + self.inputs * corner.drain_ff(P, self.wp)

    def step_rc_ps(self, corner, edge, load_ff):
        """The stage's own RC for one output edge: step resistance into load_ff and its own drains.

        A device longer than drawn has the resistance of its saturation
        current at that length.
        """
        stack = self.inputs if edge == "fall" else 1
        kind, width, length = (N, self.wn, self.n["l_um"]) if edge == "fall" else (P, self.wp, self.p["l_um"])
        ohm = corner.step_ohm(kind, width, stack) * corner.drive_factor(kind, length)
        return ohm * (load_ff + self.own_ff(corner)) * 1e-3

    def factor(self, corner, edge):
        """A NAND3 is taken as a NAND2 switched on its bottom input, with its third nmos in the stack."""
        if self.gate == "nand3":
            return corner.nand_factor("bottom", edge)
        return corner.nand_factor(self.switching, edge) if self.gate == "nand2" else 1.0

    def delay_ps(self, corner, edge, load_ff, input_edge_ps):
        """50 % delay of the output edge into load_ff, after an input edge of input_edge_ps (10-90 %)."""
        inverter = LN2 * self.step_rc_ps(corner, edge, load_ff) + corner.edge_weight(edge) * input_edge_ps
        return self.factor(corner, edge) * inverter

    def edge_ps(self, corner, edge, load_ff):
        """10-90 % output edge, that of the stage's own RC."""
        return self.factor(corner, edge) * SLEW_PER_RC * self.step_rc_ps(corner, edge, load_ff)


@dataclass
class Chain:
    """Stages from an input pin to a load, each stage's output driving the next stage's input."""

    name: str
    stages: list
    load_ff: float = 0.0

    def loads(self, corner):
        """External load on each stage's output."""
        found = []
        for index, stage in enumerate(self.stages):
            after = self.stages[index + 1] if index + 1 < len(self.stages) else None
            load = stage.wire_ff + stage.fixed_ff
            load += after.branch * after.input_ff(corner) if after else self.load_ff
            found.append(load)
        return found

    def timing(self, corner, input_edge, input_edge_ps=CLOCK_EDGE_PS):
        """Delay, the last stage's 10-90 % edge and each stage's delay, for one input edge."""
        edge, slew = input_edge, input_edge_ps
        delays = []
        for stage, load in zip(self.stages, self.loads(corner)):
            edge = "fall" if edge == "rise" else "rise"
            delays.append(stage.delay_ps(corner, edge, load, slew))
            slew = stage.edge_ps(corner, edge, load)
        return {"delay_ps": sum(delays), "slew_ps": slew, "edge": edge,
                "stages_ps": [round(value, 1) for value in delays]}

    def energy_pj(self, corner):
        """Supply energy of one rise and fall of every node of the chain."""
        capacitance = sum(load + stage.own_ff(corner) for stage, load in zip(self.stages, self.loads(corner)))
        return capacitance * 1e-3 * corner.vdd ** 2


def size_back(stages, load_ff, effort, ratio, corner, fixed=()):
    """Size each stage from the load backwards so that each has the stage effort given.

    A stage of drive a (an inverter of a um nmos and ratio * a um pmos, or
    a NAND2 with a doubled nmos stack) that drives C has effort
    C / (a * unit input).  Stages named in fixed keep their sizes.
    """
    unit = corner.unit_ff(ratio)
    downstream = load_ff
    for stage in reversed(stages):
        output = downstream + stage.wire_ff + stage.fixed_ff
        if stage.name not in fixed:
            drive = output / (effort * unit)
            stack = 2 if stage.gate == "nand2" else 1
            stage.n = device(stack * drive, N, most=stage.most)
            stage.p = device(ratio * drive, P, most=stage.most)
        downstream = stage.branch * stage.input_ff(corner)
    return stages


# Loads from the tile

class Netlist:
    """Every device terminal of a tile, by tile net; a leaf's own net is instance/net."""

    def __init__(self, tile):
        self.gates, self.drains = {}, {}
        for instance, nets, leaf in tile.connections():
            ports = dict(zip(leaf.ports, nets))
            for found in leaf_devices(leaf):
                name, kind, drain, gate, source, width, length = found
                for terminal, bucket in ((gate, self.gates), (drain, self.drains), (source, self.drains)):
                    net = ports.get(terminal, f"{instance}/{terminal}")
                    if net in SUPPLIES:
                        continue
                    bucket.setdefault(net, []).append((kind, width, length, name))

    def device_ff(self, corner, net, gates=True, drains=True):
        total = 0.0
        if gates:
            total += sum(corner.gate_ff(kind, width, length) for kind, width, length, _ in self.gates.get(net, []))
        if drains:
            total += sum(corner.drain_ff(kind, width) for kind, width, _, _ in self.drains.get(net, []))
        return total


def leaf_devices(leaf):
    """(name, kind, drain, gate, source, width, length) of every finger of a leaf."""
    if hasattr(leaf, "devices") and isinstance(leaf.devices, list):
        return [(d.name, N if d.kind == "nmos" else P, d.drain, d.gate, d.source, d.w_um, d.l_um)
                for d in leaf.devices]
    if leaf.name == "gaincell":
        return [("Mw", N, "WBL", "WWL", "SN", leaf.mw["w_um"], leaf.mw["l_um"]),
                ("Ms", N, "X", "SN", "VSS", leaf.ms["w_um"], leaf.ms["l_um"]),
                ("Mr", N, "RBL", "RWL", "X", leaf.mr["w_um"], leaf.mr["l_um"])]
    return []


@dataclass
class WireLoad:
    """Wiring capacitance of one net: to ground and supplies, and to each other net."""

    net: str
    ground_ff: float
    coupling_ff: dict

    @property
    def total_ff(self):
        return self.ground_ff + sum(self.coupling_ff.values())

    def coupling_to(self, pattern):
        return sum(value for other, value in self.coupling_ff.items() if other.startswith(pattern))


def wire_load(geometry, net, wires):
    load = net_load(geometry, net, wires)
    coupling = {other: load.to(other) for other in load.coupling_ff if other not in SUPPLIES}
    return WireLoad(net, load.supplies, coupling)


def greatest(values):
    """The greatest of (value, name) pairs; of equal values the first named."""
    best = None
    for value, name in values:
        if best is None or value > best[0]:
            best = (value, name)
    if best is None:
        raise SizerError("no value to pick the greatest of")
    return best


# The sizer

# Cells whose gates are drawn as named pairs in one strip take one finger per device
ONE_FINGER = {"pointer_head": ("gate", "window_nand", "clock_inv"), "wwl_driver": ("nand",),
              "rwl_driver": ("nand",), "tspc": ("m9", "m10")}

# Each pointer head loads CLKI with a clock inverter of this nmos width,
# and each clock gate with a NAND of this drive
CLOCK_INPUT_UM = 1.0
GATE_DRIVE_UM = 1.0

# The CLK port sees one input of the clamp's NAND, of this drive; the
# clamp's NAND and buffer drive CLKI
CLAMP_DRIVE_UM = 1.0
CLAMP = ("clock_nand", "clock_buf")

# The always-on part's instance, and the tile nets that only it drives or takes
ALWAYS_ON = "Xalways_on"
ALWAYS_ON_NETS = ("CLKI", "WEI", "REI", "RST", "READY", "EN", "CLK", "WE", "RE")

# Stage efforts tried above logical effort's, for less switched capacitance
EFFORTS = (4.0, 5.0, 6.0, 8.0)

# The pointer outputs settle within this part of the high phase after the rising edge
POINTER_BUDGET = 0.5



def one_finger(entry, most=FINGER_MOST):
    """A stage device limited to one finger."""
    width = min(total_width(entry), most)
    return {"w_um": round(math.ceil(round(width / STEP, 6)) * STEP, 2), "l_um": entry["l_um"]}


class Sizer:
    """Sizes of every sized device, from a specification and the device constants."""

    def __init__(self, spec, constants=CONSTANTS, fixed=FIXED, report=print, supply=SUPPLY):
        self.spec = spec
        self.report = report
        self.constants_path = Path(constants)
        self.corners = load_constants(constants, [corner.name for corner in spec.corners])
        for corner in spec.corners:
            measured = self.corners[corner.name]
            if abs(measured.vdd - corner.vdd) > 1e-6 or abs(measured.temp - corner.temp) > 1e-6:
                raise SizerError(f"{spec.path}: corner {corner.name} is at {corner.vdd:g} V and {corner.temp:g} C, "
                                 f"but the device constants were measured at {measured.vdd:g} V and "
                                 f"{measured.temp:g} C")
        self.wires = WireConstants.load(constants)
        try:
            self.fixed = json.loads(Path(fixed).read_text())["cells"]
        except (OSError, ValueError, KeyError) as error:
            raise SizerError(f"{fixed}: cannot read the fixed sizes ({error})") from None
        self.typical = self.corners.get("tt") or next(iter(self.corners.values()))
        self.ratio = round(self.typical.ratio() / STEP) * STEP
        self.period_ns = spec.clock_period_ns
        self.phase_ps = spec.clock_period_ns * 1e3 / 2
        self.picks = {}
        self.most = {"row": FINGER_MOST, "head": FINGER_MOST, "column": FINGER_MOST,
                     "band": finger_most(POWER_HEIGHT)}
        try:
            self.supply = load_supply(supply)
        except SupplyError as error:
            raise SizerError(str(error)) from None
        self.supply_path = Path(supply)
        self.supply_corner = self.corners.get(self.supply["source"]["corner"])
        if self.supply_corner is None:
            raise SizerError(f"{supply}: its run is at corner {self.supply['source']['corner']}, which the "
                             f"specification does not size for")
        self.header_room = None

    # Sizes document

    def start(self):
        """Fixed sizes with a first guess for every sized device."""
        cells = copy.deepcopy(self.fixed)
        guess = {
            "gaincell": {"mw": {"w_um": 0.30, "l_um": 1.0}},
            "tspc": {"m9": device(2.0, P), "m10": device(1.0, N)},
            "wwl_driver": {"nand_n": device(2.0, N), "nand_p": device(2.0, P),
                           "final_n": self.final_write(N), "final_p": self.final_write(P)},
            "rwl_driver": {"nand_n": device(1.0, N), "nand_p": device(1.0, P),
                           "final_n": device(1.5, N), "final_p": device(3.0, P)},
            "pointer_head": {f"{name}_{kind}": device(width, KIND[kind])
                             for name, widths in (("clock_inv", (1.0, 2.0)), ("window_nand", (2.0, 2.0)),
                                                  ("window", (4.0, 8.0)), ("gate", (2.0, 2.0)),
                                                  ("clock", (4.0, 8.0)))
                             for kind, width in zip("np", widths)},
            "column": {"precharge_p": device(2.0, P), "write_n": device(1.0, N), "write_p": device(2.0, P),
                       "sense_p": device(1.5, P)},
            "always_on": {"header_p": {"w_um": 5.85, "l_um": 0.4, "fingers": 43},
                          "gate_drive_n": {"w_um": 0.3, "l_um": 1.0},
                          "clock_nand_n": device(2.0, N), "clock_nand_p": device(2.0, P),
                          "clock_buf_n": device(4.0, N), "clock_buf_p": device(8.0, P)},
        }
        for cell, devices in guess.items():
            cells[cell]["devices"].update(devices)
        self.size_write_transistor(cells)
        return cells

    def final_write(self, kind):
        """The final write stage: two devices of half the least total width (design review, findings 5 and 18)."""
        half = FINAL_STAGE["least_total_um"] / 2
        return {"w_um": half, "l_um": LENGTH[kind], "fingers": 2}

    def tile(self, cells):
        document = {"format": FORMAT, "cells": cells}
        try:
            checked = check_sizes(document, "sizer")
            return Tile(f"hub{self.spec.words}x{self.spec.bits}", self.spec.words, self.spec.bits, checked)
        except (TileError, CellError, ValueError) as error:
            raise SizerError(f"the sized cells cannot be drawn: {error}") from None

    # Loads

    def measure(self, tile):
        """Wire and device loads of every net the equations use."""
        geometry = tile.geometry()
        netlist = Netlist(tile)
        words, bits = self.spec.words, self.spec.bits
        wires = {}

        def wire(net):
            if net not in wires:
                wires[net] = wire_load(geometry, net, self.wires)
            return wires[net]

        typical = self.typical
        loads = {"netlist": netlist}
        picks = self.picks

        def pick(key, nets):
            """The net of the greatest load, chosen once on the first geometry by its wires alone."""
            if key not in picks:
                _, picks[key] = greatest([(sum(isolated(tile.wiring(net), self.wires).values())
                                           + netlist.device_ff(typical, net, drains=False), index)
                                          for index, net in enumerate(nets)])
            return picks[key]

        for side, line in (("W", "WWL"), ("R", "RWL")):
            word = pick(line, [f"{line}{word}" for word in range(words)])
            loads[line] = {"word": word, "wire": wire(f"{line}{word}"),
                           "gates": lambda corner, net=f"{line}{word}": netlist.device_ff(corner, net, drains=False),
                           "internal": wire(f"Xwl{side}{word}/NB")}
            loads[f"WIN{side}"] = wire(f"WIN{side}")
            loads[f"WB{side}"] = wire(f"Xhead{side}/WB")
            loads[f"WCLKB{side}"] = wire(f"Xhead{side}/WCLKB")
            loads[f"GB{side}"] = wire(f"Xhead{side}/GB")
            loads[f"CLKP{side}"] = wire(f"CLKP{side}")
            word = pick(f"P{side}", [f"P{side}{word}" for word in range(words)])
            loads[f"P{side}"] = {"word": word, "wire": wire(f"P{side}{word}"), "net": f"P{side}{word}"}
        for line in ("WBL", "RBL"):
            bit = pick(line, [f"{line}{bit}" for bit in range(bits)])
            loads[line] = {"bit": bit, "wire": wire(f"{line}{bit}"), "net": f"{line}{bit}"}
        loads["CLKI"] = wire("CLKI")
        loads["GCB"] = wire(f"{ALWAYS_ON}/GCB")
        loads["wire"] = wire
        loads["periphery"] = self.periphery_nets(tile)
        loads["decap_fingers"] = tile.decap_fingers
        return loads

    def periphery_nets(self, tile):
        """Each net that a cell on VDDP drives or loads, with its wiring alone: the nodes VDDP holds up.

        The always-on part's own nets and those it drives, and the gain
        cells' storage nodes, are left out.
        """
        nets = set()
        for instance, tile_nets, leaf in tile.connections():
            if instance == ALWAYS_ON or instance.startswith("Xcell_"):
                continue
            ports = dict(zip(leaf.ports, tile_nets))
            for found in leaf_devices(leaf):
                for terminal in (found[2], found[3], found[4]):
                    nets.add(ports.get(terminal, f"{instance}/{terminal}"))
        nets -= set(SUPPLIES) | set(ALWAYS_ON_NETS)
        return {net: sum(isolated(tile.wiring(net), self.wires).values()) for net in sorted(nets)}

    # Word-line chains

    def nand_effort(self, switching):
        """Logical effort of a NAND2 input at tt: its input capacitance over an inverter's of the same
        drive, times its delay over the inverter's, the mean of both edges."""
        typical = self.typical
        capacitance = (typical.gate_ff(N, 2.0) + typical.gate_ff(P, self.ratio)) / typical.unit_ff(self.ratio)
        delay = (typical.nand_factor(switching, "fall") + typical.nand_factor(switching, "rise")) / 2
        return capacitance * delay

    def clamp_stages(self, cells, loads, after, corner=None):
        """The CLK clamp's NAND and the buffer that drives CLKI, ahead of the stage named after.

        CLKI carries every clock input of both heads and the column head;
        the chain adds the input of the stage after it, so the rest of
        CLKI's gates go in as a fixed load.
        """
        corner = corner or self.typical
        band = cells["always_on"]["devices"]
        gates = loads["netlist"].device_ff(corner, "CLKI", drains=False)
        return [Stage("clock_nand", "nand2", band["clock_nand_n"], band["clock_nand_p"],
                      wire_ff=loads["GCB"].total_ff, most=self.most["band"]),
                Stage("clock_buf", "inverter", band["clock_buf_n"], band["clock_buf_p"],
                      wire_ff=loads["CLKI"].total_ff, fixed_ff=gates - after.input_ff(corner), most=self.most["band"])]

    def word_line_chain(self, cells, loads, side, corner=None):
        """Stages from the CLK port to the word line of one side."""
        head = cells["pointer_head"]["devices"]
        driver = cells["wwl_driver" if side == "W" else "rwl_driver"]["devices"]
        line = "WWL" if side == "W" else "RWL"
        clock_inv = Stage("clock_inv", "inverter", head["clock_inv_n"], head["clock_inv_p"],
                          wire_ff=loads[f"WCLKB{side}"].total_ff, most=self.most["head"])
        stages = self.clamp_stages(cells, loads, clock_inv, corner) + [
            clock_inv,
            Stage("window_nand", "nand2", head["window_nand_n"], head["window_nand_p"],
                  wire_ff=loads[f"WB{side}"].total_ff, most=self.most["head"]),
            Stage("window", "inverter", head["window_n"], head["window_p"], wire_ff=loads[f"WIN{side}"].total_ff,
                  most=self.most["head"]),
            Stage("nand", "nand2", driver["nand_n"], driver["nand_p"], wire_ff=loads[line]["internal"].total_ff,
                  branch=self.spec.words, most=self.most["row"], switching="bottom"),
        ]
        if "inv1_n" in driver:
            stages += [Stage("inv1", "inverter", driver["inv1_n"], driver["inv1_p"], most=self.most["row"]),
                       Stage("inv2", "inverter", driver["inv2_n"], driver["inv2_p"], most=self.most["row"])]
        stages.append(Stage("final", "inverter", driver["final_n"], driver["final_p"],
                            wire_ff=loads[line]["wire"].total_ff, most=self.most["row"]))
        return stages

    def word_line(self, cells, loads, side, corner):
        line = "WWL" if side == "W" else "RWL"
        return Chain(line, self.word_line_chain(cells, loads, side, corner), loads[line]["gates"](corner))

    def word_line_load(self, corner, loads, line):
        return loads[line]["wire"].total_ff + loads[line]["gates"](corner)

    def size_word_lines(self, cells, loads):
        """The word-line chains at the largest stage effort that keeps both word lines within budget.

        Logical effort gives the fastest effort; a larger one draws smaller
        NANDs on the window nets, and so less energy, for some delay.  Each
        effort of EFFORTS above the fastest is tried, largest first.
        """
        fastest = self.size_word_lines_at(copy.deepcopy(cells), loads)
        floor = max(note["stage_effort"] for note in fastest.values())
        for effort in sorted((value for value in EFFORTS if value > floor), reverse=True):
            trial = copy.deepcopy(cells)
            notes = self.size_word_lines_at(trial, loads, effort)
            if self.word_lines_within_budget(trial, loads):
                cells.update(trial)
                return notes | {"within_budget": True}
        notes = self.size_word_lines_at(cells, loads)
        within = self.word_lines_within_budget(cells, loads)
        if not within:
            self.report(f"the word lines miss their budget of {WORD_LINE_BUDGET:g} of the phase even at the "
                        "fastest stage effort")
        return notes | {"within_budget": within}

    def word_line_edges(self, cells, loads):
        """CLK edge to each word line past 90 % (rise) and under 10 % (fall), at every corner."""
        found = []
        for corner in self.corners.values():
            for side in "WR":
                chain = self.word_line(cells, loads, side, corner)
                for edge in ("fall", "rise"):
                    timing = chain.timing(corner, edge)
                    found.append((timing["delay_ps"] + timing["slew_ps"] / 2, f"{corner.name} {side} {edge}"))
        return found

    def word_lines_within_budget(self, cells, loads):
        worst, _ = greatest(self.word_line_edges(cells, loads))
        return worst <= WORD_LINE_BUDGET * self.phase_ps

    def size_word_lines_at(self, cells, loads, at_least=0.0):
        """Both word-line drivers and the window stages of the heads they share, at a stage effort of
        logical effort's count or at_least, whichever is larger."""
        typical, notes = self.typical, {}
        unit = typical.unit_ff(self.ratio)
        clock_input = CLOCK_INPUT_UM * unit
        head = cells["pointer_head"]["devices"]
        head["clock_inv_n"] = device(CLOCK_INPUT_UM, N)
        head["clock_inv_p"] = device(self.ratio * CLOCK_INPUT_UM, P)
        sized_heads = []
        for side, cell, line in (("W", "wwl_driver", "WWL"), ("R", "rwl_driver", "RWL")):
            driver = cells[cell]["devices"]
            load = self.word_line_load(typical, loads, line)
            gates = loads[line]["gates"](typical)
            if side == "W":
                # The final stage is fixed; the chain ends at its input
                final = Stage("final", "inverter", driver["final_n"], driver["final_p"])
                # Clock inverter, window NAND, window inverter, driver NAND
                end_ff, inverting, fixed_stages = final.input_ff(typical), False, 4
            else:
                end_ff, inverting, fixed_stages = load, True, 5
            parasitic = 2 * NAND_PARASITIC + (fixed_stages - 2) * INVERTER_PARASITIC

            # Count the stages by logical effort, with the branch at WIN from the last pass
            stages = self.word_line_chain(cells, loads, side)
            nand = next(stage for stage in stages if stage.name == "nand")
            win = loads[f"WIN{side}"].total_ff
            branch = (self.spec.words * nand.input_ff(typical) + win) / nand.input_ff(typical)
            effort = self.nand_effort("top") * self.nand_effort("bottom") * branch * end_ff / clock_input
            count, _ = best_stage_count(effort, inverting, fixed_stages, parasitic)
            most = fixed_stages + (2 if side == "W" else 0)
            notes[line] = {"path_effort": round(effort, 1), "stages_by_effort": count,
                           "stages_drawn": min(count, most)}
            count = min(count, most)
            if side == "W":
                if count > fixed_stages:
                    for name in ("inv1", "inv2"):
                        driver.setdefault(f"{name}_n", device(1.0, N))
                        driver.setdefault(f"{name}_p", device(self.ratio, P))
                else:
                    for name in ("inv1_n", "inv1_p", "inv2_n", "inv2_p"):
                        driver.pop(name, None)

            # Size back from the load with the stage effort of the count
            stages = self.word_line_chain(cells, loads, side)
            stage_effort = max(effort ** (1 / count), at_least)
            fixed = set(CLAMP) | {"clock_inv"} | ({"final"} if side == "W" else set())
            body = stages if side == "R" else stages[:-1]
            size_back(body, end_ff if side == "W" else gates, stage_effort, self.ratio, typical, fixed)
            notes[line]["stage_effort"] = round(stage_effort, 2)
            for stage in stages:
                if stage.name in ("nand", "inv1", "inv2", "final"):
                    if stage.name == "final" and side == "W":
                        continue
                    wanted_n, wanted_p = stage.n, stage.p
                    if stage.name == "nand":
                        wanted_n, wanted_p = one_finger(wanted_n, stage.most), one_finger(wanted_p, stage.most)
                    driver[f"{stage.name}_n"], driver[f"{stage.name}_p"] = wanted_n, wanted_p
            sized_heads.append({stage.name: (stage.n, stage.p) for stage in stages
                                if stage.name in ("window_nand", "window")})

        # The heads share one set of sizes, so each stage takes the wider of the two sides
        for name in ("window_nand", "window"):
            for index, kind in enumerate("np"):
                choices = [(total_width(sized[name][index]), side) for sized, side in zip(sized_heads, "WR")]
                width, _ = greatest(choices)
                most = self.most["head"]
                entry = device(width, KIND[kind], most=most)
                head[f"{name}_{kind}"] = one_finger(entry, most) if name == "window_nand" else entry
        return notes

    # Pointer clock

    def clock_chain(self, cells, loads, side, corner=None):
        head = cells["pointer_head"]["devices"]
        gate = Stage("gate", "nand2", head["gate_n"], head["gate_p"], wire_ff=loads[f"GB{side}"].total_ff,
                     most=self.most["head"])
        return Chain(f"CLKP{side}", self.clamp_stages(cells, loads, gate, corner) + [
            gate,
            Stage("clock", "inverter", head["clock_n"], head["clock_p"], wire_ff=loads[f"CLKP{side}"].total_ff,
                  most=self.most["head"]),
        ])

    def clock_load(self, corner, loads, side):
        return loads["netlist"].device_ff(corner, f"CLKP{side}", drains=False)

    def size_clock(self, cells, loads):
        typical = self.typical
        head = cells["pointer_head"]["devices"]
        head["gate_n"] = one_finger(device(2 * GATE_DRIVE_UM, N))
        head["gate_p"] = one_finger(device(self.ratio * GATE_DRIVE_UM, P))
        choices = [(loads[f"CLKP{side}"].total_ff + self.clock_load(typical, loads, side), side) for side in "WR"]
        load, side = greatest(choices)
        gate_input = typical.gate_ff(N, 2 * GATE_DRIVE_UM) + typical.gate_ff(P, self.ratio * GATE_DRIVE_UM)
        effort = self.nand_effort("top") * load / gate_input
        count, _ = best_stage_count(effort, False, 1, NAND_PARASITIC)
        stage_effort = effort ** 0.5
        chain = self.clock_chain(cells, loads, side)
        size_back(chain.stages, load - loads[f"CLKP{side}"].total_ff, stage_effort, self.ratio, typical,
                  {"gate", *CLAMP})
        head["clock_n"], head["clock_p"] = chain.stages[-1].n, chain.stages[-1].p
        return {"path_effort": round(effort, 1), "stages_by_effort": count, "stages_drawn": 2,
                "stage_effort": round(stage_effort, 2), "side": side}

    # Pointer flip-flop

    def size_flipflop(self, cells, loads):
        """The flip-flop's output inverter at the largest effort of EFFORTS whose pointer output, clock
        tree included, settles within the budget at every corner."""
        for effort in sorted(EFFORTS, reverse=True):
            trial = copy.deepcopy(cells)
            note = self.size_flipflop_at(trial, loads, effort)
            worst, _ = greatest(self.pointer_edges(trial, loads))
            within = worst <= POINTER_BUDGET * self.phase_ps
            if within or effort == min(EFFORTS):
                cells.update(trial)
                if not within:
                    self.report(f"the pointer outputs miss their budget of {POINTER_BUDGET:g} of the phase "
                                f"by {worst - POINTER_BUDGET * self.phase_ps:.0f} ps even at effort {effort:g}")
                note.update({"effort": effort, "worst_ps": round(worst, 1), "within_budget": within})
                return note

    def pointer_edges(self, cells, loads):
        found = []
        for corner in self.corners.values():
            for side in "WR":
                chain = self.clock_chain(cells, loads, side, corner)
                chain.load_ff = self.clock_load(corner, loads, side)
                clock = chain.timing(corner, "rise")["delay_ps"]
                flipflop = self.flipflop_timing(corner, cells, loads, side)
                found.append((clock + max(flipflop["q_rise_ps"], flipflop["q_fall_ps"]), f"{corner.name} {side}"))
        return found

    def size_flipflop_at(self, cells, loads, effort):
        typical = self.typical
        choices = [(loads[f"P{side}"]["wire"].total_ff
                    + loads["netlist"].device_ff(typical, loads[f"P{side}"]["net"], drains=False), side)
                   for side in "WR"]
        load, side = greatest(choices)
        drive = load / (effort * typical.unit_ff(self.ratio))
        devices = cells["tspc"]["devices"]
        most = self.most["row"]
        devices["m10"] = one_finger(device(drive, N, most=most), most)
        devices["m9"] = one_finger(device(self.ratio * drive, P, most=most), most)
        return {"side": side}

    def flipflop_timing(self, corner, cells, loads, side):
        """Clock-to-output of the pointer flip-flop for each output edge, an estimate by three RC stages.

        Q falls through Y1 (M5 and M6 in series), QB rising through M7 and
        Q falling through M10; Q rises through Y2 (charged through M5 from
        Y1), QB falling through M8 and Q rising through M9.
        """
        devices = cells["tspc"]["devices"]
        netlist = loads["netlist"]
        word = loads[f"P{side}"]["word"]
        instance = f"Xff{side}{word}"
        out = loads[f"P{side}"]

        def node(name):
            return netlist.device_ff(corner, f"{instance}/{name}")

        # Take the output inverter at the sizes asked for, not those of the drawn tile
        inverter = {kind: total_width(devices[name]) for kind, name in ((N, "m10"), (P, "m9"))}
        drawn = sum(corner.gate_ff(kind, width, length) for kind, width, length, name in
                    netlist.gates.get(f"{instance}/QB", []) if name.split("_")[0] in ("M9", "M10"))
        quiet = node("QB") - drawn + corner.gate_ff(N, inverter[N]) + corner.gate_ff(P, inverter[P])
        output = (out["wire"].total_ff + netlist.device_ff(corner, out["net"], drains=False)
                  + corner.drain_ff(N, inverter[N]) + corner.drain_ff(P, inverter[P]))
        ohm = corner.delay_ohm
        fall = LN2 * 1e-3 * (ohm(N, total_width(devices["m5"]), 2) * node("Y1")
                             + ohm(P, total_width(devices["m7"])) * quiet
                             + ohm(N, total_width(devices["m10"])) * output)
        rise = LN2 * 1e-3 * (ohm(N, total_width(devices["m5"]), 2) * node("Y2")
                             + ohm(N, total_width(devices["m8"])) * quiet
                             + ohm(P, total_width(devices["m9"])) * output)
        return {"q_rise_ps": rise, "q_fall_ps": fall, "load_ff": output}

    # Bit lines

    def bit_line(self, corner, loads, cells, line):
        """Capacitance to ground and coupling to the other bit lines of the worst bit line."""
        entry = loads[line]
        wire = entry["wire"]
        other = "RBL" if line == "WBL" else "WBL"
        coupling = wire.coupling_to(other)
        devices = loads["netlist"].device_ff(corner, entry["net"])
        return {"ground_ff": wire.total_ff - coupling + devices, "coupling_ff": coupling}

    def settle_width(self, kind, swing_of, load_of, budget_ps, extra_current=lambda corner, width: 0.0,
                     within=0.05):
        """Least width whose settling meets the budget at every corner."""
        width, most = LEAST_WIDTH, self.most["column"]
        while width <= most * FINGERS_MOST + 1e-9:
            times = [self.settle_ps(corner, kind, width, swing_of(corner), load_of(corner, width),
                                    extra_current(corner, width), within) for corner in self.corners.values()]
            if max(times) <= budget_ps:
                return round(width, 2)
            width += STEP
        raise SizerError(f"no {kind} width up to {most * FINGERS_MOST:g} um settles within {budget_ps:g} ps")

    def settle_ps(self, corner, kind, width, swing, load_ff, opposing_a=0.0, within=0.05):
        current = corner.saturation_a(kind, width) - opposing_a
        if current <= 0:
            raise SizerError(f"{corner.name}: the keeper carries more than the {kind} driver")
        return settling_time(swing, current, corner.linear_ohm(kind, width), load_ff * 1e-15, within) * 1e12

    def keeper_a(self, corner, cells, name, kind):
        entry = cells["column"]["devices"][name]
        return corner.saturation_a(kind, total_width(entry), entry["l_um"])

    def size_bit_lines(self, cells, loads):
        column = cells["column"]["devices"]

        def load(line, kind, device_name):
            def of(corner, width):
                found = self.bit_line(corner, loads, cells, line)
                own = corner.drain_ff(kind, total_width(column[device_name]))
                return effective_load(found["ground_ff"] - own + corner.drain_ff(kind, width),
                                      found["coupling_ff"], "opposite")
            return of

        def swing(corner):
            return corner.vdd

        # Write driver: a fifth of the write pulse, each edge
        budget = SETTLE_BUDGET * self.phase_ps
        most = self.most["column"]
        column["write_n"] = device(self.settle_width(N, swing, load("WBL", N, "write_n"), budget), N, most=most)
        column["write_p"] = device(self.settle_width(P, swing, load("WBL", P, "write_p"), budget), P, most=most)

        # Precharge from a read 1, against the nmos keeper until the sense inverter flips
        budget = PRECHARGE_BUDGET * self.phase_ps
        droops = {name: self.droop(corner, cells, loads)["end_v"] for name, corner in self.corners.items()}
        width = LEAST_WIDTH
        while True:
            times = [self.precharge(corner, cells, loads, width, droops[name])["settle_ps"]
                     for name, corner in self.corners.items()]
            if max(times) <= budget:
                break
            width = round(width + STEP, 2)
            if width > most * FINGERS_MOST + 1e-9:
                raise SizerError(f"no precharge pmos up to {most * FINGERS_MOST:g} um settles within {budget:g} ps")
        column["precharge_p"] = device(width, P, most=most)

    def precharge_start(self, corner, cells, loads, width):
        """CLK rising to PCHB at 50 %, and PCHB's 10-90 % fall: the clamp, the read gate and its clock
        buffer, the four delay inverters and the precharge NAND, switched on its delayed input."""
        head = cells["column_head"]["devices"]
        netlist, wire = loads["netlist"], loads["wire"]
        column = cells["column"]["devices"]

        def gates(net):
            return netlist.device_ff(corner, net, drains=False)

        gate = Stage("read_gate", "nand2", head["gate_n"], head["gate_p"], wire_ff=wire("Xcolumn_head/RGB").total_ff)
        delays = [Stage(f"delay{stage}", "inverter", head["delay_n"], head["delay_p"],
                        wire_ff=wire(f"Xcolumn_head/P{stage}").total_ff) for stage in range(1, 5)]
        nand = Stage("precharge_nand", "nand2", head["precharge_nand_n"], head["precharge_nand_p"],
                     wire_ff=wire("PCHB").total_ff, switching="bottom")
        clock = Stage("precharge_clock", "inverter", head["precharge_clock_n"], head["precharge_clock_p"],
                      wire_ff=wire("Xcolumn_head/CKR").total_ff,
                      fixed_ff=gates("Xcolumn_head/CKR") - delays[0].input_ff(corner))
        delays[-1].fixed_ff = gates("Xcolumn_head/P4") - nand.input_ff(corner)

        # PCHB carries the precharge pmos of every bit at the width asked for
        drawn = corner.gate_ff(P, total_width(column["precharge_p"]), column["precharge_p"]["l_um"])
        pchb = gates("PCHB") + self.spec.bits * (corner.gate_ff(P, width) - drawn)
        chain = Chain("PCHB", self.clamp_stages(cells, loads, gate, corner) + [gate, clock] + delays + [nand], pchb)
        timing = chain.timing(corner, "rise")
        return {"delay_ps": timing["delay_ps"], "edge_ps": timing["slew_ps"]}

    def precharge(self, corner, cells, loads, width, droop_v, neighbour="opposite"):
        """RBL from low to 95 % of VDD after PCHB's 50 % point, by the settling law and three terms.

        The header's drop leaves the precharge pmos a rail of VDDP = VDD less
        the drop at the end of the precharge and a gate overdrive to match,
        and the target stays 95 % of VDD.  PCHB falls as a ramp, so the pmos
        reaches its full current only after its 50 % point: that adds the
        ramp's delay.  Where the read word line is still on at PCHB's 50 %
        point, the read cell draws its current from RBL until the word line
        falls past the cell's threshold.
        """
        column = cells["column"]["devices"]
        vdd, vtp, vtn = corner.vdd, corner.threshold(P), corner.threshold(N)
        split = self.bit_line(corner, loads, cells, "RBL")
        own = corner.drain_ff(P, total_width(column["precharge_p"]))
        load = effective_load(split["ground_ff"] - own + corner.drain_ff(P, width), split["coupling_ff"], neighbour)
        keeper = self.keeper_a(corner, cells, "keep_n", N)
        rail = vdd - droop_v
        if rail <= SETTLED_PRECHARGE * vdd:
            raise SizerError(f"{corner.name}: VDDP {droop_v * 1e3:.0f} mV low never lets RBL reach "
                             f"{SETTLED_PRECHARGE:.0%} of VDD")
        drive = ((rail - vtp) / (vdd - vtp)) ** ALPHA
        full = corner.saturation_a(P, width) * drive
        current = full - keeper
        if current <= 0:
            raise SizerError(f"{corner.name}: the keeper carries more than the precharge pmos")
        ohm = corner.linear_ohm(P, width) / drive ** (1 / ALPHA)
        try:
            settle = settling_time(rail, current, ohm, load * 1e-15, (rail - SETTLED_PRECHARGE * vdd) / rail) * 1e12
        except SettlingError as error:
            raise SizerError(f"{corner.name}: precharge: {error}") from None

        # The ramp of PCHB
        start = self.precharge_start(corner, cells, loads, width)
        ramp = ramp_delay(start["edge_ps"], vdd, vtp, ALPHA) * full / current

        # The read cell, while its word line is on after PCHB's 50 % point
        word_line = self.word_line(cells, loads, "R", corner).timing(corner, "rise")
        off = word_line["delay_ps"] + word_line["slew_ps"] * (0.5 - vtn / vdd) / 0.8
        overlap = max(0.0, off - start["delay_ps"])
        cell = self.read_timing(corner, cells, loads)["cell_current_ua"] * 1e-6
        read = cell * overlap / current
        return {"settle_ps": settle + ramp + read, "law_ps": settle, "ramp_ps": ramp, "read_ps": read,
                "pchb_ps": start["delay_ps"], "pchb_edge_ps": start["edge_ps"], "overlap_ps": overlap,
                "header_drop_mv": droop_v * 1e3}

    def bit_line_timing(self, corner, cells, loads):
        column = cells["column"]["devices"]
        found = {}
        droop_v = self.droop(corner, cells, loads)["end_v"]
        split = self.bit_line(corner, loads, cells, "RBL")
        width = total_width(column["precharge_p"])
        times = {neighbour: self.precharge(corner, cells, loads, width, droop_v, neighbour)
                 for neighbour in ("opposite", "still", "same")}
        found["precharge_p"] = {"ground_ff": split["ground_ff"], "coupling_ff": split["coupling_ff"],
                                "settle_ps": times["opposite"]["settle_ps"],
                                "settle_still_ps": times["still"]["settle_ps"],
                                "settle_same_ps": times["same"]["settle_ps"],
                                **{key: value for key, value in times["opposite"].items() if key != "settle_ps"},
                                "energy_pj": (split["ground_ff"] + split["coupling_ff"]) * 1e-3 * corner.vdd ** 2}
        for line, name, kind, opposing in (("WBL", "write_n", N, 0.0), ("WBL", "write_p", P, 0.0)):
            split = self.bit_line(corner, loads, cells, line)
            width = total_width(column[name])
            times = {}
            for neighbour in ("opposite", "still", "same"):
                load = effective_load(split["ground_ff"], split["coupling_ff"], neighbour)
                times[neighbour] = self.settle_ps(corner, kind, width, corner.vdd, load, opposing)
            found[name] = {"ground_ff": split["ground_ff"], "coupling_ff": split["coupling_ff"],
                           "settle_ps": times["opposite"], "settle_still_ps": times["still"],
                           "settle_same_ps": times["same"],
                           "energy_pj": (split["ground_ff"] + split["coupling_ff"]) * 1e-3 * corner.vdd ** 2}
        return found

    # Read sense

    def trip_v(self, corner, wn, wp, ln, lp):
        """Input level at which the sense inverter's two devices carry equal saturation currents."""
        vdd, vtn, vtp = corner.vdd, corner.threshold(N), corner.threshold(P)
        low, high = vtn, vdd - vtp
        for _ in range(60):
            middle = (low + high) / 2
            down = corner.saturation_a(N, wn, ln) * ((middle - vtn) / (vdd - vtn)) ** ALPHA
            up = corner.saturation_a(P, wp, lp) * ((vdd - middle - vtp) / (vdd - vtp)) ** ALPHA
            if down > up:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def size_sense(self, cells):
        column = cells["column"]["devices"]
        sense_n, sense_p = column["sense_n"], column["sense_p"]
        typical = self.typical
        target = SENSE_TRIP * typical.vdd
        width = LEAST_WIDTH
        while self.trip_v(typical, total_width(sense_n), width, sense_n["l_um"], sense_p["l_um"]) < target:
            width += STEP
            if width > self.most["column"]:
                raise SizerError(f"no sense pmos up to {self.most['column']:g} um trips at {target:.2f} V")
        column["sense_p"] = device(width, P, sense_p["l_um"])

    def stored_one_v(self, corner, droop=0.0):
        level = corner.devices[N].get("pass_level_v")
        if level is None:
            raise SizerError(f"device constants: {corner.name}.{N}.pass_level_v is missing")
        return level - droop

    def read_timing(self, corner, cells, loads):
        """Read delay: the cell's current, less the pmos keeper's, takes RBL from VDD to the trip level."""
        gain = cells["gaincell"]["devices"]
        column = cells["column"]["devices"]
        level = self.stored_one_v(corner)
        vtn = corner.threshold(N)
        cell = corner.saturation_a(N, gain["ms"]["w_um"], gain["ms"]["l_um"]) * (
            max(level - vtn, 0.0) / (corner.vdd - vtn)) ** ALPHA
        keeper = self.keeper_a(corner, cells, "keep_p", P)
        trip = self.trip_v(corner, total_width(column["sense_n"]), total_width(column["sense_p"]),
                           column["sense_n"]["l_um"], column["sense_p"]["l_um"])
        split = self.bit_line(corner, loads, cells, "RBL")
        load = (split["ground_ff"] + split["coupling_ff"]) * 1e-15
        if cell <= keeper:
            raise SizerError(f"{corner.name}: the read current {cell * 1e6:.1f} uA does not overcome the "
                             f"keeper's {keeper * 1e6:.1f} uA")
        return {"cell_current_ua": cell * 1e6, "keeper_current_ua": keeper * 1e6, "trip_v": trip,
                "read_delay_ps": load * (corner.vdd - trip) / (cell - keeper) * 1e12}

    # Retention

    def storage_ff(self, corner, cells):
        gain = cells["gaincell"]["devices"]
        return (corner.gate_ff(N, gain["ms"]["w_um"], gain["ms"]["l_um"])
                + corner.drain_ff(N, gain["mw"]["w_um"]))

    def droop_v(self, corner, cells, length):
        leakage = corner.devices[N].get("off_current_pa_per_um_85c_by_length")
        if not isinstance(leakage, dict) or length not in leakage:
            raise SizerError(f"device constants: {corner.name}.{N}.off_current_pa_per_um_85c_by_length "
                             f"has no length {length}")
        current = leakage[length] * 1e-12 * cells["gaincell"]["devices"]["mw"]["w_um"]
        return current * self.spec.hold_us * 1e-6 / (self.storage_ff(corner, cells) * 1e-15)

    def size_write_transistor(self, cells):
        """Shortest characterised Mw length whose droop over the hold stays within DROOP_MOST_V at every corner."""
        for length in LENGTHS_UM:
            droops = [(self.droop_v(corner, cells, length), corner.name) for corner in self.corners.values()]
            worst, _ = greatest(droops)
            if worst <= DROOP_MOST_V:
                cells["gaincell"]["devices"]["mw"]["l_um"] = float(length)
                return
        raise SizerError(f"no write transistor up to {LENGTHS_UM[-1]} um keeps the droop within {DROOP_MOST_V} V")

    # Write data path, for the write hold

    def data_delay_ps(self, cells, loads, corner):
        """CLK rising to WBL at 50 %: the clamp, the write gate, its clock buffer, the delay chain and the
        write window up to CW, then the write data latch's inverter and the write driver.  The latch's
        transfer gate is left out, which puts the change early, the safe side for the hold."""
        head = cells["column_head"]["devices"]
        column = cells["column"]["devices"]
        netlist, wire = loads["netlist"], loads["wire"]
        bit = loads["WBL"]["bit"]

        def gates(net):
            return netlist.device_ff(corner, net, drains=False)

        delay_stages = [Stage(f"delay{stage}", "inverter", head["delay_n"], head["delay_p"],
                              wire_ff=wire(f"Xcolumn_head/D{stage}").total_ff) for stage in range(1, 5)]
        window_clock = Stage("write_clock", "inverter", head["write_clock_n"], head["write_clock_p"],
                             wire_ff=wire("CW").total_ff)
        write_gate = Stage("write_gate", "nand2", head["gate_n"], head["gate_p"],
                           wire_ff=wire("Xcolumn_head/WGB").total_ff)
        stages = self.clamp_stages(cells, loads, write_gate, corner) + [
                  write_gate,
                  Stage("data_clock", "inverter", head["data_clock_n"], head["data_clock_p"],
                        wire_ff=wire("CKW").total_ff,
                        fixed_ff=gates("CKW") - delay_stages[0].input_ff(corner))]
        stages += delay_stages
        stages += [Stage("write_nand", "nand2", head["write_nand_n"], head["write_nand_p"], wire_ff=wire("CWB").total_ff,
                         fixed_ff=gates("CWB") - window_clock.input_ff(corner)),
                   window_clock]
        window = Chain("write_window", stages, gates("CW")).timing(corner, "fall")

        # Data either way through the latch's inverter and the driver
        latch = Stage("latch", "inverter", column["latch_n"], column["latch_p"],
                      wire_ff=wire(f"Xcolumn{bit}/LBX").total_ff)
        driver = Stage("write", "inverter", column["write_n"], column["write_p"])
        line = self.bit_line(corner, loads, cells, "WBL")
        line_ff = line["ground_ff"] + line["coupling_ff"] - driver.own_ff(corner)
        latch_load = latch.wire_ff + driver.input_ff(corner)
        data = max(latch.delay_ps(corner, first, latch_load, window["slew_ps"])
                   + driver.delay_ps(corner, second, line_ff, latch.edge_ps(corner, first, latch_load))
                   for first, second in (("fall", "rise"), ("rise", "fall")))
        return window["delay_ps"] + data

    # CLK clamp

    def size_clamp(self, cells, loads):
        """The clamp's NAND at the drive the CLK port sees, and its buffer by logical effort into CLKI."""
        typical = self.typical
        band = cells["always_on"]["devices"]
        most = self.most["band"]
        band["clock_nand_n"] = one_finger(device(2 * CLAMP_DRIVE_UM, N, most=most), most)
        band["clock_nand_p"] = one_finger(device(self.ratio * CLAMP_DRIVE_UM, P, most=most), most)
        load = loads["CLKI"].total_ff + loads["netlist"].device_ff(typical, "CLKI", drains=False)
        nand_input = typical.gate_ff(N, 2 * CLAMP_DRIVE_UM) + typical.gate_ff(P, self.ratio * CLAMP_DRIVE_UM)
        effort = self.nand_effort("top") * load / nand_input
        count, _ = best_stage_count(effort, False, 1, NAND_PARASITIC)
        stage_effort = effort ** 0.5
        nand = Stage("clock_nand", "nand2", band["clock_nand_n"], band["clock_nand_p"],
                     wire_ff=loads["GCB"].total_ff, most=most)
        buffer = Stage("clock_buf", "inverter", band["clock_buf_n"], band["clock_buf_p"],
                       wire_ff=loads["CLKI"].total_ff, most=most)
        size_back([nand, buffer], load - loads["CLKI"].total_ff, stage_effort, self.ratio, typical, {"clock_nand"})
        band["clock_buf_n"], band["clock_buf_p"] = buffer.n, buffer.p
        return {"load_ff": round(load, 2), "path_effort": round(effort, 1), "stages_by_effort": count,
                "stages_drawn": 2, "stage_effort": round(stage_effort, 2)}

    # VDDP

    def decap_ff(self, corner, cells, loads):
        entry = cells["always_on"]["devices"]["decap_n"]
        return loads["decap_fingers"] * corner.gate_ff(N, entry["w_um"], entry["l_um"])

    def vddp_ff(self, corner, cells, loads):
        """VDDP's capacitance: its wiring, the decoupling and the periphery's nodes that it holds up."""
        netlist = loads["netlist"]
        nodes = sum(wire + netlist.device_ff(corner, net) for net, wire in loads["periphery"].items())
        return loads["wire"]("VDDP").total_ff + self.decap_ff(corner, cells, loads) + HELD_PART * nodes

    def header_width(self, cells):
        return total_width(cells["always_on"]["devices"]["header_p"])

    def supply_profile(self, corner):
        """The worst edge's header current at a corner: the measured one at its own corner, else scaled.

        At another corner the same capacitances switch at that corner's
        supply and pmos speed: the charge scales with VDD, the times with the
        in-chain pmos delay resistance.
        """
        worst = self.supply["worst"]
        measured = self.supply_corner
        speed = corner.value(P, "delay_resistance_ohm_um") / measured.value(P, "delay_resistance_ohm_um")
        charge = corner.vdd / measured.vdd
        found = {}
        for name in ("worst", "write"):
            edge = self.supply[name]["profile"]
            found[name] = {"after_ns": [time * speed for time in edge["after_ns"]],
                           "header_ma": [value * charge / speed for value in edge["header_ma"]]}
        precharge = worst["precharge"]
        return found["worst"] | {"tail_ns": precharge["tail_after_ns"] * speed,
                                 "end_ns": precharge["end_after_ns"] * speed, "write": found["write"]}

    def droop(self, corner, cells, loads, width=None):
        """VDDP's drop at the worst edge's peak, greatest through the precharge tail, and at its end, in V."""
        profile = self.supply_profile(corner)
        ohm = corner.linear_ohm(P, width or self.header_width(cells))
        capacitance = self.vddp_ff(corner, cells, loads)
        try:
            peak, peak_ns, _ = greatest_droop(profile["after_ns"], profile["header_ma"], ohm, capacitance)
            tail, tail_ns, end = greatest_droop(profile["after_ns"], profile["header_ma"], ohm, capacitance,
                                                profile["tail_ns"], profile["end_ns"])
            write, _, _ = greatest_droop(profile["write"]["after_ns"], profile["write"]["header_ma"], ohm,
                                         capacitance)
        except HeaderError as error:
            raise SizerError(f"{self.supply_path}: {error}") from None
        return {"peak_v": peak, "peak_after_ns": peak_ns, "tail_v": tail, "tail_after_ns": tail_ns, "end_v": end,
                "write_v": write, "header_ohm": ohm, "vddp_ff": capacitance}

    def size_header(self, cells, loads):
        """Least header whose drop stays within DROOP_MOST of VDD through the tail of the worst edge's
        precharge, at the supply run's corner, in equal fingers as wide as the band holds."""
        corner = self.supply_corner
        profile = self.supply_profile(corner)
        capacitance = self.vddp_ff(corner, cells, loads)
        try:
            wanted = least_width(DROOP_MOST * corner.vdd, corner.value(P, "linear_resistance_ohm_um"),
                                 profile["after_ns"], profile["header_ma"], lambda width: capacitance,
                                 profile["tail_ns"], profile["end_ns"])
        except HeaderError as error:
            raise SizerError(f"{self.supply_path}: {error}") from None
        most = self.most["band"]
        fingers = max(1, math.ceil(round(wanted / most, 6)))
        each = round(math.ceil(round(wanted / fingers / STEP, 6)) * STEP, 2)
        band = cells["always_on"]["devices"]
        band["header_p"] = {"w_um": max(each, LEAST_WIDTH), "l_um": HEADER_LENGTH, "fingers": fingers}

        # Take as many fingers as the band holds, where it holds fewer
        drawn = fingers
        while drawn > 1:
            band["header_p"]["fingers"] = drawn
            try:
                self.tile(cells)
                break
            except SizerError:
                drawn -= 1
        if drawn < fingers:
            band["header_p"] = {"w_um": round(most, 2), "l_um": HEADER_LENGTH, "fingers": drawn}
            self.report(f"the header wants {fingers} fingers of {each:g} um ({wanted:.1f} um) but the always-on "
                        f"band holds {drawn} of {most:g} um")
        self.header_room = {"wanted_um": round(wanted, 2), "wanted_fingers": fingers, "fits": drawn == fingers}
        return self.header_room

    # Wake

    def turn_on(self, corner, cells, loads, drive=None):
        """The header's gate falling through the gate driver, and VDDP rising to the sense trip."""
        band = cells["always_on"]["devices"]
        drive = drive or band["gate_drive_n"]
        netlist = loads["netlist"]
        header = band["header_p"]
        width = self.header_width(cells)
        hg = f"{ALWAYS_ON}/HG"
        drawn = sum(corner.gate_ff(kind, each, length) for kind, each, length, name in netlist.gates.get(hg, [])
                    if name.split("_")[0] == "XH")
        others = loads["wire"](hg).total_ff + netlist.device_ff(corner, hg) - drawn
        drive_width = total_width(drive)
        pull_ohm = corner.linear_ohm(N, drive_width) * corner.drive_factor(N, drive["l_um"])
        sense_n, sense_p = band["sense_nand_n"], band["sense_nand_p"]
        trip = self.trip_v(corner, total_width(sense_n) / 2, total_width(sense_p), sense_n["l_um"], sense_p["l_um"])
        law = TurnOn(vdd=corner.vdd, pull_down_a=corner.saturation_a(N, drive_width, drive["l_um"]),
                     pull_down_ohm=pull_ohm, gate_off_ff=others + corner.gate_off_ff(P, width, header["l_um"]),
                     gate_on_ff=others + corner.gate_ff(P, width, header["l_um"]),
                     header_a=corner.saturation_a(P, width, header["l_um"]), header_ohm=corner.linear_ohm(P, width),
                     threshold=corner.threshold(P), alpha=ALPHA, vddp_ff=self.vddp_ff(corner, cells, loads), trip=trip)
        try:
            found = law.run()
        except HeaderError as error:
            raise SizerError(f"{corner.name}: {error}") from None
        found["trip_v"] = trip
        return found

    def band_stage(self, cells, name, gate, device_name, output, loads, switching="top"):
        band = cells["always_on"]["devices"]
        return Stage(name, gate, band[f"{device_name}_n"], band[f"{device_name}_p"],
                     wire_ff=loads["wire"](output).total_ff, most=self.most["band"], switching=switching)

    def band_chain(self, corner, cells, loads, name, links, load_net, extra_ff=0.0):
        """A chain of the always-on band: (stage, gate, devices, output net, switching input) per stage.

        Each output carries its wiring and every gate on it; the chain adds
        the next stage's input, so the rest are a fixed load.
        """
        netlist = loads["netlist"]
        stages = [self.band_stage(cells, *link[:3], self.band_net(link[3]), loads, *link[4:]) for link in links]
        for stage, after, link in zip(stages, stages[1:] + [None], links):
            gates = netlist.device_ff(corner, self.band_net(link[3]), drains=False)
            stage.fixed_ff = gates - (after.input_ff(corner) if after else 0.0)
        stages[-1].fixed_ff += extra_ff
        return Chain(name, stages, 0.0)

    @staticmethod
    def band_net(net):
        return net if net in ("RST", "READY") else f"{ALWAYS_ON}/{net}"

    def wake(self, corner, cells, loads, drive=None):
        """EN rising to READY: the EN buffer, the gate's fall and VDDP's rise to the sense trip, the sense
        gate, the release delay and the reset NAND, and the READY latch."""
        enable = self.band_chain(corner, cells, loads, "EN", [
            ("en_inv", "inverter", "en_inv", "ENB"), ("en_buf", "inverter", "en_buf", "ENO")], "ENO")
        enable_timing = enable.timing(corner, "rise", ENABLE_EDGE_PS)
        rise = self.turn_on(corner, cells, loads, drive)
        slope_edge = 0.8 * corner.vdd / rise["slope_v_per_ps"]
        release = self.band_chain(corner, cells, loads, "RST", [
            ("sense_nand", "nand2", "sense_nand", "NR"), ("release_inv", "inverter", "release_inv", "REL"),
            ("release_delay1", "inverter", "release_delay", "RD1"),
            ("release_delay2", "inverter", "release_delay", "RD2"),
            ("reset_nand", "nand2", "reset_nand", "RST", "bottom")], "RST")
        release_timing = release.timing(corner, "rise", slope_edge)
        ready = self.band_chain(corner, cells, loads, "READY", [
            ("reset_inv", "inverter", "reset_inv", "RELS"), ("set_nand", "nand3", "set_nand", "SB"),
            ("latch_x", "nand2", "latch_nand", "X"), ("latch_y", "nand2", "latch_nand", "Y"),
            ("ready_buf", "inverter", "ready_buf", "READY")], "READY", READY_LOAD_FF)
        ready_timing = ready.timing(corner, "fall", release_timing["slew_ps"])
        parts = {"enable_ps": enable_timing["delay_ps"], "rise_ps": rise["trip_ps"],
                 "release_ps": release_timing["delay_ps"], "ready_ps": ready_timing["delay_ps"]}
        return {"parts_ps": {key: round(value, 1) for key, value in parts.items()},
                "wake_ns": round(sum(parts.values()) * 1e-3, 3), "trip_v": round(rise["trip_v"], 3),
                "inrush_ma": round(rise["peak_a"] * 1e3, 3), "inrush_after_ns": round(rise["peak_ps"] * 1e-3, 3)}

    def size_gate_drive(self, cells, loads):
        """The strongest gate driver of the least width whose inrush stays within INRUSH_MOST_MA at every
        corner: the shortest characterised length that does."""
        lengths = sorted((float(length) for length in SATURATION_LENGTHS_UM[N]), reverse=True)
        chosen, worst = None, None
        for length in lengths:
            drive = {"w_um": LEAST_WIDTH, "l_um": length}
            inrush = greatest([(self.turn_on(corner, cells, loads, drive)["peak_a"] * 1e3, corner.name)
                               for corner in self.corners.values()])
            if inrush[0] > INRUSH_MOST_MA and chosen is not None:
                break
            chosen, worst = drive, inrush
            if inrush[0] > INRUSH_MOST_MA:
                break
        cells["always_on"]["devices"]["gate_drive_n"] = chosen
        within = worst[0] <= INRUSH_MOST_MA
        if not within:
            self.report(f"the inrush is {worst[0]:.1f} mA at {worst[1]} even with the weakest gate driver, "
                        f"{LEAST_WIDTH:g}/{chosen['l_um']:g} um")
        return {"inrush_ma": round(worst[0], 3), "corner": worst[1], "within_limit": within}

    # Passes

    def size_once(self, cells, loads):
        notes = {"clamp": self.size_clamp(cells, loads)}
        notes["clock"] = self.size_clock(cells, loads)
        notes["flipflop"] = self.size_flipflop(cells, loads)
        notes["word_lines"] = self.size_word_lines(cells, loads)
        self.size_bit_lines(cells, loads)
        self.size_sense(cells)

        # The header last, since it takes the room that the band's other devices leave
        notes["gate_drive"] = self.size_gate_drive(cells, loads)
        notes["header"] = self.size_header(cells, loads)
        return notes

    def run(self):
        """Size, draw and measure until no size moves; return the sizes document."""
        if abs(self.spec.hold_temp - 85) > 1e-6:
            raise SizerError(f"{self.spec.path}: hold_temp: the off currents are characterised at 85 C only, "
                             f"not at {self.spec.hold_temp:g} C")
        cells = self.start()
        states = []
        for number in range(1, PASSES_MOST + 1):
            before = json.dumps(cells, sort_keys=True)
            states.append(before)
            loads = self.draw(cells)
            notes = self.size_once(cells, loads)
            moved = [f"{cell}.{name}" for cell in cells for name in cells[cell]["devices"]
                     if cells[cell]["devices"][name] != json.loads(before)[cell]["devices"].get(name)]
            self.report(f"pass {number}: {len(moved)} devices moved"
                        + (f" ({', '.join(moved[:6])}{', ...' if len(moved) > 6 else ''})" if moved else ""))
            if not moved:
                return self.document(cells, loads, notes, number)

            # A device that returns to an earlier size alternates between the geometries it draws;
            # take the widest size each device had in the cycle, the safe side for every delay
            after = json.dumps(cells, sort_keys=True)
            if after in states:
                cycle = [json.loads(state) for state in states[states.index(after):]]
                for cell in cells:
                    for name in cells[cell]["devices"]:
                        sizes = [state[cell]["devices"][name] for state in cycle if name in state[cell]["devices"]]
                        cells[cell]["devices"][name] = max(sizes + [cells[cell]["devices"][name]], key=total_width)
                self.report(f"pass {number}: sizes alternate over {len(cycle)} passes; the widest of each is taken")
                loads = self.draw(cells)
                notes["cycle_passes"] = len(cycle)
                return self.document(cells, loads, notes, number + 1)
        raise SizerError(f"sizes still moved after {PASSES_MOST} passes")

    def draw(self, cells):
        """Draw the tile in memory at these sizes and measure its loads.

        Where the band's other devices have grown since the header was
        sized, the header takes the fingers the band still holds; its next
        sizing sees that.
        """
        header = cells["always_on"]["devices"]["header_p"]
        while True:
            try:
                tile = self.tile(cells)
                break
            except SizerError:
                if header.get("fingers", 1) <= 1:
                    raise
                header["fingers"] -= 1
        self.most = {"row": finger_most(tile.slot_height), "head": finger_most(tile.write.head_height),
                     "column": finger_most(COLUMN_HEIGHT), "band": finger_most(POWER_HEIGHT)}
        return self.measure(tile)

    # Predictions

    def predict(self, corner, cells, loads):
        found = {}
        for side, line in (("W", "wwl"), ("R", "rwl")):
            chain = self.word_line(cells, loads, side, corner)
            rise, fall = chain.timing(corner, "fall"), chain.timing(corner, "rise")
            found[line] = {"word": loads[line.upper()]["word"],
                           "load_ff": round(self.word_line_load(corner, loads, line.upper()), 2),
                           "rise_ps": round(rise["delay_ps"], 1), "fall_ps": round(fall["delay_ps"], 1),
                           "rise_slew_ps": round(rise["slew_ps"], 1), "fall_slew_ps": round(fall["slew_ps"], 1),
                           "rise_stages_ps": rise["stages_ps"], "fall_stages_ps": fall["stages_ps"],
                           "energy_pj": round(Chain(chain.name, chain.stages[len(CLAMP) + 1:],
                                                    chain.load_ff).energy_pj(corner), 3)}
        clock = {}
        for side in "WR":
            chain = self.clock_chain(cells, loads, side, corner)
            chain.load_ff = self.clock_load(corner, loads, side)
            timing = chain.timing(corner, "rise")
            clock[side] = {"load_ff": round(loads[f"CLKP{side}"].total_ff + chain.load_ff, 2),
                           "delay_ps": round(timing["delay_ps"], 1), "slew_ps": round(timing["slew_ps"], 1),
                           "energy_pj": round(Chain(chain.name, chain.stages[len(CLAMP):],
                                                    chain.load_ff).energy_pj(corner), 3)}
        found["clock"] = {"write": clock["W"], "read": clock["R"]}
        flipflop = self.flipflop_timing(corner, cells, loads, "W")
        found["flipflop"] = {key: round(value, 1) for key, value in flipflop.items()}
        bit_lines = self.bit_line_timing(corner, cells, loads)
        found["precharge"] = {key: round(value, 2) for key, value in bit_lines["precharge_p"].items()}
        found["write_settle"] = {"fall": {key: round(value, 2) for key, value in bit_lines["write_n"].items()},
                                 "rise": {key: round(value, 2) for key, value in bit_lines["write_p"].items()}}
        found["read"] = {key: round(value, 3) for key, value in self.read_timing(corner, cells, loads).items()}
        gain = cells["gaincell"]["devices"]
        found["retention"] = {"storage_ff": round(self.storage_ff(corner, cells), 3),
                              "droop_v": round(self.droop_v(corner, cells, self.length_key(gain)), 4)}
        found["write_hold"] = self.hold(corner, cells, loads)

        # Power switch: drop at the worst edge, inrush and wake
        droop = self.droop(corner, cells, loads)
        wake = self.wake(corner, cells, loads)
        found["power"] = {"header_ohm": round(droop["header_ohm"], 2), "vddp_pf": round(droop["vddp_ff"] * 1e-3, 3),
                          "decap_pf": round(self.decap_ff(corner, cells, loads) * 1e-3, 3),
                          "droop_peak_mv": round(droop["peak_v"] * 1e3, 1),
                          "droop_peak_after_ns": round(droop["peak_after_ns"], 3),
                          "droop_tail_mv": round(droop["tail_v"] * 1e3, 1),
                          "droop_end_mv": round(droop["end_v"] * 1e3, 1),
                          "droop_write_mv": round(droop["write_v"] * 1e3, 1), **wake}

        # Energy of the sized parts for one word written and one read
        vdd2 = corner.vdd ** 2 * 1e-3
        pointer = sum(loads[f"P{side}"]["wire"].total_ff + loads["netlist"].device_ff(corner, loads[f"P{side}"]["net"])
                      for side in "WR") * vdd2
        clamp = Chain("CLKI", self.word_line(cells, loads, "W", corner).stages[:len(CLAMP)])
        found["energy"] = {
            "clock_clamp_pj": round(2 * clamp.energy_pj(corner), 3),
            "word_lines_pj": round(found["wwl"]["energy_pj"] + found["rwl"]["energy_pj"], 3),
            "pointer_clocks_pj": round(clock["W"]["energy_pj"] + clock["R"]["energy_pj"], 3),
            "pointer_outputs_pj": round(pointer, 3),
            "write_bit_lines_pj": round(2 * found["write_settle"]["fall"]["energy_pj"], 3),
            "read_bit_lines_pj": round(4 * found["precharge"]["energy_pj"], 3),
        }
        found["energy"]["sized_parts_pj"] = round(sum(found["energy"].values()), 3)
        return found

    def length_key(self, gain):
        for key in LENGTHS_UM:
            if abs(float(key) - gain["mw"]["l_um"]) < 1e-9:
                return key
        raise SizerError(f"write transistor length {gain['mw']['l_um']} um is not characterised")

    def hold(self, corner, cells, loads):
        """Write hold: the word line below 10 % against the first WBL change, clean and with a
        twentieth of the final write stage left (design review, findings 1 and 11)."""
        data = self.data_delay_ps(cells, loads, corner)
        found = {"data_ps": round(data, 1)}
        for name, scale in (("clean", 1), ("twentieth", 20)):
            scaled = copy.deepcopy(cells)
            driver = scaled["wwl_driver"]["devices"]
            for kind in ("final_n", "final_p"):
                if scale > 1:
                    driver[kind] = {"w_um": total_width(driver[kind]) / scale, "l_um": driver[kind]["l_um"]}
            chain = self.word_line(scaled, loads, "W", corner)
            fall = chain.timing(corner, "rise")
            low = fall["delay_ps"] + fall["slew_ps"] / 2
            found[name] = {"fall_ps": round(fall["delay_ps"], 1), "fall_slew_ps": round(fall["slew_ps"], 1),
                           "below_tenth_ps": round(low, 1), "margin_ps": round(data - low, 1),
                           "margin_in_falls": round((data - low) / fall["slew_ps"], 2)}
            # A stored 1 keeps its level while the word line is low before WBL moves
            found[name]["stored_one_v"] = (round(self.stored_one_v(corner), 3) if data > low else None)
        return found

    def power_notes(self, cells, loads, notes):
        """The header, the decoupling, the gate driver and the supply run they were sized from."""
        band = cells["always_on"]["devices"]
        header = band["header_p"]
        typical = self.typical
        worst = self.supply["worst"]
        room = notes.get("header") or self.header_room or {}
        return {
            "header": {"w_um": header["w_um"], "l_um": header["l_um"], "fingers": header.get("fingers", 1),
                       "total_um": round(self.header_width(cells), 2), "wanted_um": room.get("wanted_um"),
                       "wanted_fingers": room.get("wanted_fingers"), "fits_band": room.get("fits"),
                       "droop_most": DROOP_MOST},
            "decap": {"fingers": loads["decap_fingers"], "w_um": band["decap_n"]["w_um"],
                      "l_um": band["decap_n"]["l_um"], "pf": round(self.decap_ff(typical, cells, loads) * 1e-3, 3)},
            "gate_drive_n": dict(band["gate_drive_n"], inrush_most_ma=INRUSH_MOST_MA),
            "supply": {"file": self.supply_path.name, "run": self.supply["source"]["run"],
                       "corner": self.supply["source"]["corner"], "edge": worst["edge"], "at_ns": worst["at_ns"],
                       "header_charge_pc": worst["header_charge_pc"], "tail_after_ns": [
                           worst["precharge"]["tail_after_ns"], worst["precharge"]["end_after_ns"]]},
        }

    def document(self, cells, loads, notes, passes):
        predictions = {corner.name: self.predict(corner, cells, loads) for corner in self.corners.values()}
        return {
            "format": FORMAT,
            "generated": "by argsizer size; do not edit by hand",
            "command": f"argsizer size --spec {self.spec.path}",
            "kit": self.spec.kit,
            "spec": {"words": self.spec.words, "bits": self.spec.bits, "clock_period_ns": self.period_ns,
                     "hold_us": self.spec.hold_us, "hold_temp": self.spec.hold_temp},
            "passes": passes,
            "rules": {"width_ratio": self.ratio, "word_line_budget": WORD_LINE_BUDGET,
                      "settle_budget": SETTLE_BUDGET, "precharge_budget": PRECHARGE_BUDGET,
                      "droop_most_v": DROOP_MOST_V, "sense_trip": SENSE_TRIP,
                      "pointer_budget": POINTER_BUDGET, "efforts": list(EFFORTS)},
            "chains": notes,
            "power": self.power_notes(cells, loads, notes),
            "loads_ff": {
                "CLKI": round(loads["CLKI"].total_ff, 2), "VDDP": round(loads["wire"]("VDDP").total_ff, 2),
                "WWL": {"net": f"WWL{loads['WWL']['word']}", "wire": round(loads["WWL"]["wire"].total_ff, 2)},
                "RWL": {"net": f"RWL{loads['RWL']['word']}", "wire": round(loads["RWL"]["wire"].total_ff, 2)},
                "WINW": round(loads["WINW"].total_ff, 2), "WINR": round(loads["WINR"].total_ff, 2),
                "CLKPW": round(loads["CLKPW"].total_ff, 2), "CLKPR": round(loads["CLKPR"].total_ff, 2),
                "WBL": {"net": loads["WBL"]["net"], "wire": round(loads["WBL"]["wire"].total_ff, 2),
                        "coupling_to_RBL": round(loads["WBL"]["wire"].coupling_to("RBL"), 2)},
                "RBL": {"net": loads["RBL"]["net"], "wire": round(loads["RBL"]["wire"].total_ff, 2),
                        "coupling_to_WBL": round(loads["RBL"]["wire"].coupling_to("WBL"), 2)},
            },
            "cells": cells,
            "predictions": predictions,
        }


def write_sizes(document, out):
    """Write a sizes document beside its target, then move it in, so a failure leaves nothing."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    staging = out.with_name(f".{out.name}.partial")
    staging.write_text(format_sizes(document))
    staging.replace(out)


def format_sizes(document):
    """JSON with each device on one line, as the hand-set file is written."""
    text = json.dumps(document, indent=2)
    # Fold every innermost object onto one line
    folded, stack = [], []
    for line in text.split("\n"):
        stripped = line.strip()
        if stack and not stripped.startswith(("}", "]")) and stripped.endswith(("{", "[")):
            folded.extend(stack)
            stack = []
        if stripped.endswith(("{", "[")):
            stack = [line]
            continue
        if stack:
            stack.append(line)
            if stripped.startswith(("}", "]")):
                inner = " ".join(part.strip() for part in stack[1:-1])
                closing = stack[-1].strip()
                folded.append(f"{stack[0]}{inner}{closing}".replace("{ ", "{").replace("[ ", "["))
                stack = []
            continue
        folded.append(line)
    return "\n".join(folded) + "\n"


# Report

SIZED = {
    "gaincell": ("mw",),
    "tspc": ("m9", "m10"),
    "wwl_driver": ("nand_n", "nand_p", "inv1_n", "inv1_p", "inv2_n", "inv2_p", "final_n", "final_p"),
    "rwl_driver": ("nand_n", "nand_p", "final_n", "final_p"),
    "pointer_head": ("clock_inv_n", "clock_inv_p", "window_nand_n", "window_nand_p", "window_n", "window_p",
                     "gate_n", "gate_p", "clock_n", "clock_p"),
    "column": ("precharge_p", "write_n", "write_p", "sense_p"),
    "always_on": ("clock_nand_n", "clock_nand_p", "clock_buf_n", "clock_buf_p", "header_p", "gate_drive_n"),
}

PREDICTED = (
    ("WWL rise after CLK falls, ps", ("wwl", "rise_ps")),
    ("WWL fall after CLK rises, ps", ("wwl", "fall_ps")),
    ("WWL 10-90 % rise, fall, ps", ("wwl", "rise_slew_ps"), ("wwl", "fall_slew_ps")),
    ("RWL rise after CLK falls, ps", ("rwl", "rise_ps")),
    ("RWL fall after CLK rises, ps", ("rwl", "fall_ps")),
    ("RWL 10-90 % rise, fall, ps", ("rwl", "rise_slew_ps"), ("rwl", "fall_slew_ps")),
    ("CLK to CLKPW, ps", ("clock", "write", "delay_ps")),
    ("Pointer clock-to-output, rise, fall, ps", ("flipflop", "q_rise_ps"), ("flipflop", "q_fall_ps")),
    ("RBL precharge to 95 %, opposite, still, same, ps", ("precharge", "settle_ps"),
     ("precharge", "settle_still_ps"), ("precharge", "settle_same_ps")),
    ("WBL fall to 5 %, opposite, ps", ("write_settle", "fall", "settle_ps")),
    ("WBL rise to 95 %, opposite, ps", ("write_settle", "rise", "settle_ps")),
    ("Read delay, ps", ("read", "read_delay_ps")),
    ("Sense trip, V", ("read", "trip_v")),
    ("Droop of a stored 1 over the hold at 85 C, V", ("retention", "droop_v")),
    ("Write hold margin, ps", ("write_hold", "clean", "margin_ps")),
    ("WWL fall 10-90 %, clean, twentieth, ps", ("write_hold", "clean", "fall_slew_ps"),
     ("write_hold", "twentieth", "fall_slew_ps")),
    ("Write hold margin with a twentieth, ps", ("write_hold", "twentieth", "margin_ps")),
    ("Stored 1 with a twentieth, V", ("write_hold", "twentieth", "stored_one_v")),
    ("Energy of the sized parts per word written and read, pJ", ("energy", "sized_parts_pj")),
    ("VDDP capacitance, decoupling, pF", ("power", "vddp_pf"), ("power", "decap_pf")),
    ("VDDP drop at the worst edge's peak, through the precharge tail, at its end, mV",
     ("power", "droop_peak_mv"), ("power", "droop_tail_mv"), ("power", "droop_end_mv")),
    ("Inrush of a wake, mA", ("power", "inrush_ma")),
    ("Wake, EN to READY, ns", ("power", "wake_ns")),
)


def tables(document):
    """Markdown tables of the sized devices and the predictions at each corner."""
    cells = document["cells"]
    lines = ["| Cell | Device | W (um) | L (um) | Fingers |", "|---|---|---|---|---|"]
    for cell, names in SIZED.items():
        for name in names:
            entry = cells[cell]["devices"].get(name)
            if entry:
                lines.append(f"| {cell} | {name} | {entry['w_um']:g} | {entry['l_um']:g} | {entry.get('fingers', 1)} |")
    corners = list(document["predictions"])
    lines += ["", "| Prediction | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, *paths in PREDICTED:
        row = []
        for corner in corners:
            values = []
            for path in paths:
                value = document["predictions"][corner]
                for key in path:
                    value = value[key]
                values.append("lost" if value is None else f"{value:g}")
            row.append(", ".join(values))
        lines.append(f"| {label} | " + " | ".join(row) + " |")
    return "\n".join(lines)
