"""Device and wire constants for the sizer"""

import json
import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .tech import MODEL_RANGE, RULES, check_kit

GENERATED = "by argsizer characterise; do not edit by hand"
CONSTANTS = Path(__file__).resolve().parent / "data" / "device_constants.json"
MODELS = "cornerMOShv.lib"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp_c: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 3.30, 27.0),
    "ss": Corner("ss", "mos_ss", 2.97, 85.0),
    "ff": Corner("ff", "mos_ff", 3.63, -40.0),
}

# Draw every device at the shortest length the project uses
LENGTH_UM = {device: MODEL_RANGE[device]["l"][0] for device in DEVICES}
WIDTH_UM = 1.0
LEAKAGE_TEMP_C = 85.0
LINEAR_VDS = 0.05
THRESHOLD_VDS = 0.1
# Threshold current of the kit notes, 100 nA at W/L = 1/0.45, per square
THRESHOLD_CURRENT_PER_SQUARE = 100e-9 * 0.45
# Write-transistor lengths in um, keyed as the sizer looks them up
OFF_CURRENT_LENGTHS_UM = ("0.45", "0.6", "0.8", "1.0", "1.3", "1.6", "2.0")
# Source sweep step for the pass level
PASS_LEVEL_STEP_V = 0.001
# Lengths in um of the saturation current by length, keyed as the sizer looks them up
SATURATION_LENGTHS_UM = {
    "sg13_hv_nmos": ("0.45", "0.6", "0.8", "1.0", "1.3", "1.6", "2.0", "2.5", "3.0", "4.0"),
    "sg13_hv_pmos": ("0.4", "0.6", "0.8", "1.0", "1.3", "1.6", "2.0"),
}

# Fan-out-of-four chain: each stage four times the one before
CHAIN_WN_UM, CHAIN_WP_UM = 1.0, 2.0
CHAIN_SIZES = (1, 4, 16, 64, 256)
MEASURED_STAGE = 3
FANOUT = 4
NAND_INPUTS = ("top", "bottom")

# Wire layers: Magic types, and where their width and spacing come from
WIRES = {
    "poly": {"types": "allpoly", "width": ("kit", "Gat_a"), "spacing": ("project", "poly_space")},
    "metal1": {"types": "allm1", "width": ("project", "metal1_width"), "spacing": ("project", "metal1_space")},
    "metal2": {"types": "allm2", "width": ("project", "metal2_width"), "spacing": ("project", "metal2_space")},
    "metal3": {"types": "allm3", "width": ("kit", "Mn_a"), "spacing": ("kit", "Mn_b")},
}

DEFINITIONS = {
    "delay_resistance_ohm_um": (
        "R*W = t50 * W / (ln 2 * C_load) for the edge the device drives (fall for sg13_hv_nmos, rise for "
        "sg13_hv_pmos), on the third stage of a fan-out-of-four chain, driven by the stage before it. "
        "W is that device's width in the stage and C_load = 4 * (Cg_n * Wn + Cg_p * Wp) + Cd_n * Wn + Cd_p * Wp "
        "with the stage's Wn and Wp and this file's gate and drain capacitance per um at the same corner. "
        "t50 runs from the input's 50 % crossing to the output's."),
    "step_delay_resistance_ohm_um": (
        "R*W as delay_resistance_ohm_um, on the same stage and load, with the stage driven by an ideal 1 ps step "
        "in place of the stage before it. The sizer takes it for a stage's own RC, and the difference from "
        "delay_resistance_ohm_um for the part of the delay that the input edge adds."),
    "nand2": (
        "Per corner, not per device. The chain's third stage replaced by a NAND2 of the same drive (each nmos "
        "2 * Wn in series, each pmos Wp), one input from the stage before and the other at VDD; top is the input "
        "whose nmos has its drain on the output, bottom the one whose nmos has its source on VSS. fall_factor "
        "and rise_factor are its t50 per fF of its own stage load over the inverter stage's t50 per fF, for the "
        "same edge: the NAND's delay is the factor times that of an inverter of the same drive into the same "
        "load. The stage load counts the NAND's one nmos and two pmos drains."),
    "gate_capacitance_ff_per_um": (
        "Charge drawn by the gate over a full swing, off rail to on rail, divided by VDD and W, "
        "with drain, source and bulk held at the source rail."),
    "gate_capacitance_off_ff_per_um": (
        "Charge drawn by the gate from the off rail to |Vgs| = threshold_v, divided by threshold_v and W, "
        "with drain, source and bulk held at the source rail: the gate of a device that is not yet on."),
    "saturation_current_ua_per_um_by_length": (
        "|Id| / W at |Vgs| = |Vds| = VDD at the corner's temperature, W = 1 um, keyed by the drawn length in um. "
        "The shortest entry is saturation_current_ua_per_um."),
    "drain_capacitance_ff_per_um": (
        "Charge drawn by the drain over a full swing, source rail to the other rail, divided by VDD and W, "
        "with the device off (gate, source and bulk at the source rail) and the kit's default drain area "
        "and perimeter for one finger."),
    "saturation_current_ua_per_um": "|Id| / W at |Vgs| = |Vds| = VDD.",
    "linear_resistance_ohm_um": f"|Vds| * W / |Id| at |Vds| = {LINEAR_VDS} V, |Vgs| = VDD.",
    "threshold_v": (
        f"|Vgs| at which |Id| = 45 nA * W / L (100 nA at W/L = 1/0.45), |Vds| = {THRESHOLD_VDS} V, "
        "at the corner's temperature."),
    "off_current_pa_per_um_85c": "|Id| / W at Vgs = 0, |Vds| = VDD, 85 C, with the corner's process and supply.",
    "off_current_pa_per_um_85c_by_length": (
        "sg13_hv_nmos only. |Id| / W at Vgs = 0, |Vds| = VDD, 85 C, with the corner's process and supply, W = 1 um, "
        "keyed by the drawn length in um. The 0.45 entry is off_current_pa_per_um_85c."),
    "pass_level_v": (
        "sg13_hv_nmos only. Source voltage at which Id = 45 nA * W / L (the threshold current above), with gate and "
        "drain at VDD, bulk at 0 V, W = 1 um and the drawn length, at the corner's temperature. It is the level a "
        "stored 1 approaches through the write transistor, body effect included."),
}


class CharacteriseError(RuntimeError):
    """A characterisation that could not be made"""


class KitNgspice(NGspiceSimulator):
    """ngspice as the kit expects it"""

    # Clear spicelib's default compatibility mode, because the kit's
    # .spiceinit and models are written for ngspice's own behaviour
    _compatibility_mode = None


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def spiceinit(self):
        return self.root / self.name / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def models(self):
        return self.root / self.name / "libs.tech" / "ngspice" / "models" / MODELS

    @property
    def extraction_rules(self):
        return self.root / self.name / "libs.tech" / "magic" / f"{self.name}-extract.tech"

    @property
    def layout_rules(self):
        return self.root / self.name / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def open_kit(name, root=None):
    """Return the kit after checking its name and the files characterisation reads."""
    check_kit(name)
    if root is None:
        if "PDK_ROOT" not in os.environ:
            raise CharacteriseError("PDK_ROOT is not set, so the kit's models cannot be found")
        root = os.environ["PDK_ROOT"]
    kit = Kit(name, Path(root))
    for path in (kit.spiceinit, kit.models):
        if not path.is_file():
            raise CharacteriseError(f"{path}: not found")
    return kit


def check_sections(kit, corners):
    """Raise CharacteriseError unless the model file has each corner's section."""
    text = kit.models.read_text(errors="replace")
    sections = set(re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", text))
    for corner in corners:
        if corner.section not in sections:
            raise CharacteriseError(f"{kit.models}: no section {corner.section} for corner {corner.name}")


# Decks

def header(title, kit, corner, temp_c):
    return f"{title}\n.lib {kit.models} {corner.section}\n.temp {temp_c:g}\n"


def device_line(name, device, drain, gate, source, bulk, length=None):
    length = LENGTH_UM[device] if length is None else length
    return f"{name} {drain} {gate} {source} {bulk} {device} w={WIDTH_UM:g}u l={length:g}u ng=1\n"


def off_current_figure(length):
    """Name of the leakage run's figure for one nmos length key."""
    if float(length) == LENGTH_UM["sg13_hv_nmos"]:
        return "off_current_a"
    return f"off_current_l{round(float(length) * 1000)}nm_a"


def device_deck(kit, corner, device):
    """DC figures at the corner's temperature, then the gate and drain charge over one swing."""
    vdd = corner.vdd
    nmos = device == "sg13_hv_nmos"
    rail = "0" if nmos else "vdd"
    on, off = (vdd, 0.0) if nmos else (0.0, vdd)
    sign = -1 if nmos else 1
    threshold_current = THRESHOLD_CURRENT_PER_SQUARE * WIDTH_UM / LENGTH_UM[device]

    def drain_at(vds):
        return vds if nmos else vdd - vds

    swing_gate = f"pwl(0 {off:g} 1n {off:g} 2n {on:g})"
    swing_drain = f"pwl(0 {0.0 if nmos else vdd:g} 1n {0.0 if nmos else vdd:g} 2n {vdd if nmos else 0.0:g})"
    deck = header(f"{device} at {corner.name}", kit, corner, corner.temp_c)
    deck += f"Vdd vdd 0 {vdd:g}\n"
    deck += device_line("X1", device, "d1", "g1", rail, rail)
    deck += f"Vd1 d1 0 {drain_at(vdd):g}\nVg1 g1 0 {on:g}\n"
    deck += device_line("X2", device, rail, "g2", rail, rail)
    deck += f"Vg2 g2 0 {swing_gate}\n"
    deck += device_line("X3", device, "d3", rail, rail, rail)
    deck += f"Vd3 d3 0 {swing_drain}\n"
    deck += f""".control
op
let current = {sign}*i(vd1)
echo saturation_current_a = $&current
alter vd1 dc={drain_at(LINEAR_VDS):g}
op
let resistance = {LINEAR_VDS:g}/({sign}*i(vd1))
echo linear_resistance_ohm = $&resistance
alter vd1 dc={drain_at(THRESHOLD_VDS):g}
dc vg1 {off:g} {on:g} {0.001 if nmos else -0.001:g}
let current = {sign}*i(vd1)
meas dc gate_at when current={threshold_current:.6g}
let threshold = abs(gate_at - {off:g})
echo threshold_v = $&threshold
let threshold_level = {off:g} {"+" if nmos else "-"} threshold
set threshold_level = "$&threshold_level"
tran 2p 3n
meas tran gate_charge integ i(vg2) from=0.5n to=3n
meas tran drain_charge integ i(vd3) from=0.5n to=3n
let gate = abs(gate_charge)
let drain = abs(drain_charge)
echo gate_charge_c = $&gate
echo drain_charge_c = $&drain
meas tran threshold_at when v(g2)=$threshold_level
meas tran off_charge integ i(vg2) from=0.5n to=$&threshold_at
let off_gate = abs(off_charge)
echo gate_charge_off_c = $&off_gate
.endc
.end
"""
    return deck


def leakage_deck(kit, corner, device):
    """Off current at 85 C with the corner's process and supply, for the nmos at each write length."""
    vdd = corner.vdd
    nmos = device == "sg13_hv_nmos"
    rail = "0" if nmos else "vdd"
    sign = -1 if nmos else 1
    deck = header(f"{device} off current at {corner.name}, 85 C", kit, corner, LEAKAGE_TEMP_C)
    deck += f"Vdd vdd 0 {vdd:g}\n"
    deck += device_line("X1", device, "d1", rail, rail, rail)
    deck += f"Vd1 d1 0 {vdd if nmos else 0.0:g}\n"
    echoes = f"let current = {sign}*i(vd1)\necho off_current_a = $&current\n"

    # Add the nmos at each further write length, each on its own drain source
    further = [length for length in OFF_CURRENT_LENGTHS_UM if nmos and off_current_figure(length) != "off_current_a"]
    for number, length in enumerate(further, 2):
        deck += device_line(f"X{number}", device, f"d{number}", rail, rail, rail, length=float(length))
        deck += f"Vd{number} d{number} 0 {vdd:g}\n"
        echoes += f"let current = {sign}*i(vd{number})\necho {off_current_figure(length)} = $&current\n"
    deck += f""".control
op
{echoes}.endc
.end
"""
    return deck


def saturation_figure(length):
    """Name of the length run's figure for one length key."""
    return f"saturation_l{round(float(length) * 1000)}nm_a"


def length_deck(kit, corner, device):
    """Saturation current at each length of SATURATION_LENGTHS_UM, at the corner's temperature."""
    vdd = corner.vdd
    nmos = device == "sg13_hv_nmos"
    rail = "0" if nmos else "vdd"
    sign = -1 if nmos else 1
    deck = header(f"{device} saturation current by length at {corner.name}", kit, corner, corner.temp_c)
    deck += f"Vdd vdd 0 {vdd:g}\nVg g 0 {vdd if nmos else 0.0:g}\n"
    echoes = ""
    for number, length in enumerate(SATURATION_LENGTHS_UM[device], 1):
        deck += device_line(f"X{number}", device, f"d{number}", "g", rail, rail, length=float(length))
        deck += f"Vd{number} d{number} 0 {vdd if nmos else 0.0:g}\n"
        echoes += f"let current = {sign}*i(vd{number})\necho {saturation_figure(length)} = $&current\n"
    deck += f""".control
op
{echoes}.endc
.end
"""
    return deck


def leakage_figures(device):
    if device == "sg13_hv_nmos":
        return tuple(off_current_figure(length) for length in OFF_CURRENT_LENGTHS_UM)
    return ("off_current_a",)


def pass_level_deck(kit, corner):
    """Source level at which an nmos with gate and drain at VDD carries the threshold current."""
    vdd = corner.vdd
    device = "sg13_hv_nmos"
    threshold_current = THRESHOLD_CURRENT_PER_SQUARE * WIDTH_UM / LENGTH_UM[device]
    deck = header(f"{device} pass level at {corner.name}", kit, corner, corner.temp_c)
    deck += device_line("X1", device, "d1", "g1", "s1", "0")
    deck += f"Vd1 d1 0 {vdd:g}\nVg1 g1 0 {vdd:g}\nVs1 s1 0 0\n"
    deck += f""".control
dc vs1 0 {vdd:g} {PASS_LEVEL_STEP_V:g}
let current = -i(vd1)
meas dc source_at when current={threshold_current:.6g} fall=1
echo pass_level_v = $&source_at
.endc
.end
"""
    return deck


def chain_deck(kit, corner, wn=CHAIN_WN_UM, wp=CHAIN_WP_UM, step=False, nand=None):
    """Fan-out-of-four chain; the third stage's fall and rise delays.

    With step set, an ideal 1 ps step drives the third stage in place of
    the stage before it, as a step-driven characterisation would.  With
    nand set, the third stage is a NAND2 of the same drive: each nmos twice
    the inverter's, in series, and each pmos as wide as the inverter's.
    One input comes from the stage before and the other is held at VDD;
    nand names the input that moves, "top", whose nmos has its drain on
    the output, or "bottom", whose nmos has its source on VSS.
    """
    vdd = corner.vdd
    half = vdd / 2
    n_length, p_length = LENGTH_UM["sg13_hv_nmos"], LENGTH_UM["sg13_hv_pmos"]
    title = "fan-out-of-four chain" + (f" with a NAND2, {nand} input," if nand else "")
    deck = header(f"{title} at {corner.name}", kit, corner, corner.temp_c)
    deck += ".subckt inverter in out vdd size=1\n"
    deck += f"Xp out in vdd vdd sg13_hv_pmos w={wp:g}u l={p_length:g}u ng=1 m={{size}}\n"
    deck += f"Xn out in 0 0 sg13_hv_nmos w={wn:g}u l={n_length:g}u ng=1 m={{size}}\n"
    deck += ".ends\n"
    if nand:
        deck += ".subckt nand top bottom out vdd size=1\n"
        deck += f"Xpt out top vdd vdd sg13_hv_pmos w={wp:g}u l={p_length:g}u ng=1 m={{size}}\n"
        deck += f"Xpb out bottom vdd vdd sg13_hv_pmos w={wp:g}u l={p_length:g}u ng=1 m={{size}}\n"
        deck += f"Xnt out top x 0 sg13_hv_nmos w={2 * wn:g}u l={n_length:g}u ng=1 m={{size}}\n"
        deck += f"Xnb x bottom 0 0 sg13_hv_nmos w={2 * wn:g}u l={n_length:g}u ng=1 m={{size}}\n"
        deck += ".ends\n"
    deck += f"Vdd vdd 0 {vdd:g}\n"
    deck += f"Vin n0 0 pwl(0 0 1n 0 1.1n {vdd:g} 11n {vdd:g} 11.1n 0)\n"
    driver, measured = f"n{MEASURED_STAGE - 1}", f"n{MEASURED_STAGE}"
    if step:
        driver = "step"
        deck += f"Vstep step 0 pwl(0 0 1n 0 1.001n {vdd:g} 11n {vdd:g} 11.001n 0)\n"
    for stage, size in enumerate(CHAIN_SIZES, 1):
        source = driver if stage == MEASURED_STAGE else f"n{stage - 1}"
        if stage == MEASURED_STAGE and nand:
            inputs = f"{source} vdd" if nand == "top" else f"vdd {source}"
            deck += f"X{stage} {inputs} n{stage} vdd nand size={size}\n"
        else:
            deck += f"X{stage} {source} n{stage} vdd inverter size={size}\n"
    deck += f""".control
tran 2p 21n
meas tran fall trig v({driver}) val={half:g} rise=1 targ v({measured}) val={half:g} fall=1
meas tran rise trig v({driver}) val={half:g} fall=1 targ v({measured}) val={half:g} rise=1
echo fall_delay_s = $&fall
echo rise_delay_s = $&rise
.endc
.end
"""
    return deck


# Runs

@dataclass(frozen=True)
class Run:
    corner: Corner
    name: str
    deck: str
    figures: tuple


def run_deck(run, kit, folder):
    """Run one deck in its own folder through spicelib; return its figures by name."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit.spiceinit.read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    netlist = folder / "run.sp"
    netlist.write_text(run.deck)
    code = KitNgspice.run(netlist, cwd=folder, exe_log=True)
    log = ""
    for path in (folder / "run.log", folder / "run.exe.log"):
        if path.is_file():
            log += path.read_text(errors="replace")
    if code:
        raise CharacteriseError(f"{run.corner.name} {run.name}: ngspice exited with {code} (see {folder / 'run.log'})")
    error = re.search(r"(?mi)^\s*error\b.*$", log)
    if error:
        raise CharacteriseError(f"{run.corner.name} {run.name}: ngspice reported '{' '.join(error.group(0).split())}' "
                                f"(see {folder / 'run.log'})")
    figures = {}
    for name in run.figures:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        try:
            value = float(found[0]) if len(found) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            shown = found[0] if len(found) == 1 else f"{len(found)} values" if found else "nothing"
            raise CharacteriseError(f"{run.corner.name} {run.name}: ngspice printed {shown} for {name} "
                                    f"(see {folder / 'run.log'})")
        figures[name] = value
    return figures


def plan_runs(kit, corners):
    """Every run the constants need: both devices at each corner, and its chain."""
    runs = []
    for corner in corners:
        for device in DEVICES:
            runs.append(Run(corner, f"{device} device", device_deck(kit, corner, device),
                            ("saturation_current_a", "linear_resistance_ohm", "threshold_v",
                             "gate_charge_c", "drain_charge_c", "gate_charge_off_c")))
            runs.append(Run(corner, f"{device} lengths", length_deck(kit, corner, device),
                            tuple(saturation_figure(length) for length in SATURATION_LENGTHS_UM[device])))
            runs.append(Run(corner, f"{device} leakage", leakage_deck(kit, corner, device), leakage_figures(device)))
            if device == "sg13_hv_nmos":
                runs.append(Run(corner, f"{device} pass level", pass_level_deck(kit, corner), ("pass_level_v",)))
        runs.append(Run(corner, "chain", chain_deck(kit, corner), ("fall_delay_s", "rise_delay_s")))
        runs.append(Run(corner, "step chain", chain_deck(kit, corner, step=True), ("fall_delay_s", "rise_delay_s")))
        for switching in NAND_INPUTS:
            runs.append(Run(corner, f"nand {switching}", chain_deck(kit, corner, nand=switching),
                            ("fall_delay_s", "rise_delay_s")))
    return runs


def run_all(runs, kit, work, jobs, report=print):
    """Run every deck, a worker per job, one progress line per run; return figures by run."""
    results = {}
    done = 0
    if not KitNgspice.is_available():
        raise CharacteriseError("ngspice was not found, so nothing can be measured")

    # Set the kit for every ngspice run, which inherits this environment
    os.environ.update({"PDK": kit.name, "PDK_ROOT": str(kit.root)})

    def one(run):
        folder = Path(work).resolve() / f"{run.corner.name}_{run.name.replace(' ', '_')}"
        if folder.exists():
            shutil.rmtree(folder)
        return run, run_deck(run, kit, folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for run, figures in pool.map(one, runs):
            done += 1
            report(f"characterise: run {done}/{len(runs)} {run.corner.name} {run.name}: "
                   + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
            results[(run.corner.name, run.name)] = figures
    return results


# Constants

def significant(value, digits=6):
    """Value, or each value of a table, rounded to a number of significant digits, for a stable file."""
    if isinstance(value, dict):
        return {key: significant(item, digits) for key, item in value.items()}
    return float(f"{value:.{digits}g}")


def device_constants(corner, device, results):
    """Per-um constants of one device at one corner from its runs."""
    figures = results[(corner.name, f"{device} device")]
    leakage = results[(corner.name, f"{device} leakage")]
    lengths = results[(corner.name, f"{device} lengths")]
    constants = {
        "gate_capacitance_ff_per_um": figures["gate_charge_c"] / corner.vdd / WIDTH_UM * 1e15,
        "gate_capacitance_off_ff_per_um": figures["gate_charge_off_c"] / figures["threshold_v"] / WIDTH_UM * 1e15,
        "drain_capacitance_ff_per_um": figures["drain_charge_c"] / corner.vdd / WIDTH_UM * 1e15,
        "saturation_current_ua_per_um": figures["saturation_current_a"] / WIDTH_UM * 1e6,
        "linear_resistance_ohm_um": figures["linear_resistance_ohm"] * WIDTH_UM,
        "threshold_v": figures["threshold_v"],
        "off_current_pa_per_um_85c": leakage["off_current_a"] / WIDTH_UM * 1e12,
        "saturation_current_ua_per_um_by_length": {
            length: lengths[saturation_figure(length)] / WIDTH_UM * 1e6 for length in SATURATION_LENGTHS_UM[device]},
    }
    if device == "sg13_hv_nmos":
        constants["off_current_pa_per_um_85c_by_length"] = {
            length: leakage[off_current_figure(length)] / WIDTH_UM * 1e12 for length in OFF_CURRENT_LENGTHS_UM}
        constants["pass_level_v"] = results[(corner.name, f"{device} pass level")]["pass_level_v"]
    return constants


def chain_load_ff(nmos, pmos, wn=CHAIN_WN_UM, wp=CHAIN_WP_UM, fanout=FANOUT):
    """Load of one chain stage of widths wn and wp, in fF."""
    gate = nmos["gate_capacitance_ff_per_um"] * wn + pmos["gate_capacitance_ff_per_um"] * wp
    drain = nmos["drain_capacitance_ff_per_um"] * wn + pmos["drain_capacitance_ff_per_um"] * wp
    return fanout * gate + drain


def corner_constants(corner, results, devices):
    """Every device's constants at one corner, with its in-chain delay resistance."""
    measured = {device: device_constants(corner, device, results) for device in DEVICES}
    chain = results[(corner.name, "chain")]
    step = results[(corner.name, "step chain")]
    load = chain_load_ff(measured["sg13_hv_nmos"], measured["sg13_hv_pmos"])
    edges = {"sg13_hv_nmos": ("fall", CHAIN_WN_UM), "sg13_hv_pmos": ("rise", CHAIN_WP_UM)}
    entry = {
        "process": corner.section,
        "vdd_v": corner.vdd,
        "temp_c": corner.temp_c,
        "chain": {
            "fall_t50_ps": significant(chain["fall_delay_s"] * 1e12),
            "rise_t50_ps": significant(chain["rise_delay_s"] * 1e12),
            "step_fall_t50_ps": significant(step["fall_delay_s"] * 1e12),
            "step_rise_t50_ps": significant(step["rise_delay_s"] * 1e12),
            "stage_load_ff": significant(load),
        },
        "devices": {},
    }
    # NAND2 stage: the nmos stack's fall and the pmos rise, each against the inverter's law
    nmos, pmos = measured["sg13_hv_nmos"], measured["sg13_hv_pmos"]
    nand_load = (FANOUT * (nmos["gate_capacitance_ff_per_um"] * CHAIN_WN_UM
                           + pmos["gate_capacitance_ff_per_um"] * CHAIN_WP_UM)
                 + nmos["drain_capacitance_ff_per_um"] * 2 * CHAIN_WN_UM
                 + 2 * pmos["drain_capacitance_ff_per_um"] * CHAIN_WP_UM)
    inverter = {"fall": chain["fall_delay_s"] / load, "rise": chain["rise_delay_s"] / load}
    entry["nand2"] = {"stage_load_ff": significant(nand_load)}
    for switching in NAND_INPUTS:
        found = results[(corner.name, f"nand {switching}")]
        entry["nand2"][switching] = {
            "fall_t50_ps": significant(found["fall_delay_s"] * 1e12),
            "rise_t50_ps": significant(found["rise_delay_s"] * 1e12),
            "fall_factor": significant(found["fall_delay_s"] / nand_load / inverter["fall"]),
            "rise_factor": significant(found["rise_delay_s"] / nand_load / inverter["rise"]),
        }
    for device in devices:
        edge, width = edges[device]
        t50 = chain[f"{edge}_delay_s"]
        constants = {"delay_edge": edge,
                     "delay_resistance_ohm_um": significant(t50 * width / (math.log(2) * load * 1e-15)),
                     "step_delay_resistance_ohm_um": significant(step[f"{edge}_delay_s"] * width
                                                                 / (math.log(2) * load * 1e-15))}
        constants.update({name: significant(value) for name, value in measured[device].items()})
        entry["devices"][device] = constants
    return entry


# Wire capacitance from the Magic extraction rules

KEYWORDS = ("defaultareacap", "defaultperimeter", "defaultsidewall")
CROSSING_KEYWORDS = ("defaultoverlap", "defaultsideoverlap")


class RulesError(CharacteriseError):
    """Extraction rules that cannot be read"""


def nominal_lines(path):
    """Lines of the extract section that apply to the nominal variant, as (line number, words, text).

    The extract section's first style variant, "()", is the nominal one.
    Lines under a "variants" line apply to the variants it lists, or to
    all of them for "*".
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RulesError(f"{path}: extraction rules not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RulesError(f"{path}: cannot read extraction rules ({error})") from None

    found = []
    in_extract = False
    seen_extract = False
    units = None
    active = True
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not in_extract:
            if words == ["extract"]:
                in_extract = seen_extract = True
            continue
        keyword = words[0]
        if keyword == "end":
            break
        if keyword == "units":
            units = words[1] if len(words) > 1 else ""
        elif keyword == "variants":
            listed = "".join(words[1:]).split(",")
            active = listed == ["*"] or "()" in listed
        elif active:
            found.append((number, words, line))
    if not seen_extract:
        raise RulesError(f"{path}: no extract section")
    if units != "microns":
        raise RulesError(f"{path}: extract section gives units {units or 'none'}, expected microns")
    return found


def read_extraction_rules(path, types):
    """Area, perimeter and sidewall coefficients of each Magic type list, nominal variant."""
    found = {name: {} for name in types}
    for number, words, line in nominal_lines(path):
        keyword = words[0]
        if keyword in KEYWORDS and len(words) > 1 and words[1] in types:
            values = words[3:]
            try:
                numbers = [float(value) for value in values]
            except ValueError:
                numbers = []
            if not numbers or len(numbers) > (2 if keyword == "defaultsidewall" else 1):
                raise RulesError(f"{path}:{number}: cannot read '{line.strip()}'")
            if keyword in found[words[1]]:
                raise RulesError(f"{path}:{number}: second {keyword} for {words[1]} in the nominal variant")

            # Take a missing sidewall offset as zero, as Magic does
            if keyword == "defaultsidewall" and len(numbers) == 1:
                numbers.append(0.0)
            found[words[1]][keyword] = numbers
    for name in types:
        for keyword in KEYWORDS:
            if keyword not in found[name]:
                raise RulesError(f"{path}: no {keyword} line for {name} in the nominal variant")
    return found


def read_crossing_rules(path, types):
    """Overlap and fringe coefficients between each two Magic type lists, and the side halo.

    types runs bottom up.  For each upper list over a lower one the
    result holds its defaultoverlap (aF/um2 of overlap), the
    defaultsideoverlap of the upper list's edges onto the lower list and
    that of the lower list's edges up to the upper one (aF/um of edge).
    """
    found, halo = {}, None
    for number, words, line in nominal_lines(path):
        keyword = words[0]
        if keyword == "sidehalo":
            try:
                halo = float(words[1])
            except (IndexError, ValueError):
                raise RulesError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            continue
        if keyword not in CROSSING_KEYWORDS or len(words) < 5 or words[1] not in types or words[3] not in types:
            continue
        try:
            value = float(words[5]) if len(words) == 6 else None
        except ValueError:
            value = None
        if value is None:
            raise RulesError(f"{path}:{number}: cannot read '{line.strip()}'")
        key = (keyword, words[1], words[3])
        if key in found:
            raise RulesError(f"{path}:{number}: second {keyword} for {words[1]} and {words[3]} in the nominal "
                             f"variant")
        found[key] = value
    if halo is None or halo <= 0:
        raise RulesError(f"{path}: no sidehalo in the extract section")

    crossings = {}
    for index, lower in enumerate(types):
        for upper in types[index + 1:]:
            wanted = {"overlap_af_per_um2": ("defaultoverlap", upper, lower),
                      "upper_edge_af_per_um": ("defaultsideoverlap", upper, lower),
                      "lower_edge_af_per_um": ("defaultsideoverlap", lower, upper)}
            for name, key in wanted.items():
                if key not in found:
                    raise RulesError(f"{path}: no {key[0]} line for {key[1]} to {key[2]} in the nominal variant")
            crossings[(upper, lower)] = {name: found[key] for name, key in wanted.items()}
    return crossings, halo


def read_layout_rule(kit, name):
    """One rule value in um from the kit's layout rules (techParams)."""
    try:
        value = json.loads(kit.layout_rules.read_text())["techParams"][name]
    except FileNotFoundError:
        raise RulesError(f"{kit.layout_rules}: not found") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise RulesError(f"{kit.layout_rules}: no techParams value {name}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise RulesError(f"{kit.layout_rules}: techParams {name} is {value!r}, expected a positive length")
    return float(value)


def wire_rule(kit, source):
    """Width or spacing in um, from the project's rules or the kit's."""
    origin, name = source
    if origin == "project":
        return RULES[name] / 1000, f"argsizer/tech.py RULES['{name}']"
    return read_layout_rule(kit, name), f"{kit.layout_rules.name} techParams {name}"


def wire_capacitance(coefficients, width, spacing):
    """Capacitance per um of wire to ground and to one neighbour, in fF/um."""
    area = coefficients["defaultareacap"][0]
    perimeter = coefficients["defaultperimeter"][0]
    sidewall, offset = coefficients["defaultsidewall"]
    if spacing + offset <= 0:
        raise RulesError(f"spacing {spacing} um with sidewall offset {offset} um leaves no distance")
    return (area * width + 2 * perimeter) / 1000, sidewall / (spacing + offset) / 1000


def wire_constants(kit):
    """Wire capacitance per um of poly, Metal1, Metal2 and Metal3 at drawn width and spacing, and of crossings."""
    types = [wire["types"] for wire in WIRES.values()]
    rules = read_extraction_rules(kit.extraction_rules, types)
    crossing_rules, halo = read_crossing_rules(kit.extraction_rules, types)
    names = {wire["types"]: layer for layer, wire in WIRES.items()}
    crossings = {f"{names[upper]} over {names[lower]}": values for (upper, lower), values in crossing_rules.items()}
    layers = {}
    for layer, wire in WIRES.items():
        width, width_source = wire_rule(kit, wire["width"])
        spacing, spacing_source = wire_rule(kit, wire["spacing"])
        coefficients = rules[wire["types"]]
        ground, neighbour = wire_capacitance(coefficients, width, spacing)
        layers[layer] = {
            "magic_types": wire["types"],
            "width_um": width,
            "width_from": width_source,
            "spacing_um": spacing,
            "spacing_from": spacing_source,
            "area_af_per_um2": coefficients["defaultareacap"][0],
            "perimeter_af_per_um": coefficients["defaultperimeter"][0],
            "sidewall_af_per_um": coefficients["defaultsidewall"][0],
            "sidewall_offset_um": coefficients["defaultsidewall"][1],
            "ground_ff_per_um": significant(ground),
            "neighbour_ff_per_um": significant(neighbour),
        }
    return {
        "source": f"{kit.extraction_rules.name}, extract section, nominal variant ()",
        "formula": {
            "ground_ff_per_um": "(defaultareacap * width + 2 * defaultperimeter) / 1000, an isolated wire",
            "neighbour_ff_per_um": "defaultsidewall / (spacing + offset) / 1000, to one neighbour",
            "units": ("units microns in the extract section: defaultareacap in aF/um2, defaultperimeter in aF/um "
                      "of edge, defaultsidewall in aF/um of facing run at 1 um of distance, its offset in um"),
            "crossings": ("for an upper layer over a lower one: defaultoverlap in aF/um2 of overlap, and "
                          "defaultsideoverlap in aF/um of the upper layer's edge over the lower layer and of the "
                          "lower layer's edge under the upper one"),
            "sidehalo_um": "the farthest facing run that Magic couples, in um",
        },
        "layers": layers,
        "crossings": crossings,
        "sidehalo_um": halo,
    }


# Command

def characterise(kit, corners, devices, work, jobs, command, report=print):
    """Measure and return the constants document; nothing is written here."""
    check_sections(kit, corners)
    wires = wire_constants(kit)
    runs = plan_runs(kit, corners)
    report(f"characterise: {len(runs)} runs at {', '.join(c.name for c in corners)}, {jobs} at a time")
    results = run_all(runs, kit, work, jobs, report)
    return {
        "generated": GENERATED,
        "command": command,
        "kit": kit.name,
        "models": MODELS,
        "definitions": DEFINITIONS,
        "drawn": {device: {"w_um": WIDTH_UM, "l_um": LENGTH_UM[device]} for device in DEVICES},
        "chain": {
            "wn_um": CHAIN_WN_UM,
            "wp_um": CHAIN_WP_UM,
            "stage_sizes": list(CHAIN_SIZES),
            "measured_stage": MEASURED_STAGE,
            "input_edge_ps": 100,
        },
        "corners": {corner.name: corner_constants(corner, results, devices) for corner in corners},
        "wires": wires,
    }


def parse_corners(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in CORNERS]
    if not names or unknown:
        raise CharacteriseError(f"unknown corner {', '.join(unknown) or '(none)'}: use {', '.join(CORNERS)}")
    return [CORNERS[name] for name in names]


def parse_devices(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in DEVICES]
    if not names or unknown:
        raise CharacteriseError(f"unknown device {', '.join(unknown) or '(none)'}: use {', '.join(DEVICES)}")
    return names


def write_constants(document, out):
    """Write the document whole, or not at all."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(out.suffix + ".partial")
    partial.write_text(json.dumps(document, indent=2) + "\n")
    partial.replace(out)
