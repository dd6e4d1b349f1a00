"""Sizer bench on the schematic tile"""

import math
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

from argsizer.characterise import CORNERS
from argsizer.tile import compile_tile

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sizer.sp"
SIGNOFF = ROOT / "signoff" / "hub16x8.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = "cornerMOShv.lib"
DECK_TILE = "hub16x8"

FIGURES = (
    "wwl_rise_ps", "wwl_fall_ps", "wwl_rise_slew_ps", "wwl_fall_slew_ps",
    "rwl_rise_ps", "rwl_fall_ps", "rwl_rise_slew_ps", "rwl_fall_slew_ps",
    "clock_ps", "precharge_ps", "write_settle_ps",
)
TROUBLE = re.compile(r"(?im)^\s*error|failed!|timestep too small")
TAIL = 2000


class SizerBenchError(RuntimeError):
    pass


def run_sizer_bench(sizes_path, work_folder, corner="tt", wires=(), words=16, bits=8):
    """Compile the tile, load its wires, run benches/sizer.sp at one corner and return the figures in ps.

    Each wire is (net_a, net_b, femtofarads), a capacitor inside the tile
    subcircuit; net_b "VSS" puts it to ground.
    """
    if corner not in CORNERS:
        raise SizerBenchError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    work_folder = Path(work_folder)
    name = f"hub{words}x{bits}"
    compile_tile(words, bits, sizes_path, work_folder / name)
    netlist = (work_folder / name / f"{name}.spice").read_text()

    # Write the run folder: kit init, the loaded netlist and the deck behind its header
    folder = work_folder / f"sizer_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / f"{name}.spice").write_text(add_wires(netlist, name, wires))
    (folder / "run.sp").write_text(assemble(DECK.read_text(), name, netlist, corner))

    # Run ngspice into a log beside the deck, waiting on it alone for its CPU time
    print(f"sizer bench: {name} at {corner} with {len(wires)} wire(s), in {folder}")
    started = time.monotonic()
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, env=os.environ | {"PDK": "ihp-sg13g2"})
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text()
    if process.returncode:
        raise SizerBenchError(f"ngspice exited with {process.returncode}:\n{log[-TAIL:]}")
    figures = read_figures(log)
    print(f"sizer bench: {name} at {corner} took {time.monotonic() - started:.1f} s, "
          f"{usage.ru_utime:.1f} s of CPU: " + ", ".join(f"{key} {value:.1f}" for key, value in figures.items()))
    return figures


def read_figures(log):
    """Every figure of the deck from an ngspice log; an error line, a missing or a garbled figure raises."""
    trouble = TROUBLE.search(log)
    if trouble:
        raise SizerBenchError(f"the run has an error ({trouble.group(0).strip()}):\n{log[-TAIL:]}")
    figures = {}
    for figure in FIGURES:
        values = re.findall(rf"(?m)^{figure} = (.*)$", log)
        if not values:
            raise SizerBenchError(f"{figure} is missing:\n{log[-TAIL:]}")
        if len(values) > 1:
            raise SizerBenchError(f"{figure} is printed {len(values)} times:\n{log[-TAIL:]}")
        try:
            value = float(values[0])
        except ValueError:
            raise SizerBenchError(f"{figure} is garbled: {values[0]!r}\n{log[-TAIL:]}") from None
        if not math.isfinite(value):
            raise SizerBenchError(f"{figure} is not a number: {values[0]!r}\n{log[-TAIL:]}")
        figures[figure] = value
    return figures


def add_wires(netlist, tile, wires):
    """The netlist with one capacitor per wire before the .ends of the tile subcircuit."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(tile)}\s", line)), None)
    if start is None:
        raise SizerBenchError(f"the netlist has no subcircuit {tile}")
    end = next((index for index in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])), None)
    if end is None:
        raise SizerBenchError(f"the subcircuit {tile} has no .ends")
    nets = tile_nets(lines[start:end])

    # Check each wire before writing any, so that no capacitor hangs on a new node
    capacitors = []
    for number, wire in enumerate(wires):
        try:
            net_a, net_b, femtofarads = wire
            femtofarads = float(femtofarads)
        except (TypeError, ValueError):
            raise SizerBenchError(f"wire {number} is not (net_a, net_b, femtofarads): {wire!r}") from None
        for net in (net_a, net_b):
            if str(net).lower() not in nets:
                raise SizerBenchError(f"wire {number}: {tile} has no net {net!r}")
        if str(net_a).lower() == str(net_b).lower():
            raise SizerBenchError(f"wire {number} joins {net_a} to itself")
        if not math.isfinite(femtofarads) or femtofarads <= 0:
            raise SizerBenchError(f"wire {number}: {femtofarads} fF is not a capacitance")
        capacitors.append(f"Cwire{number} {net_a} {net_b} {femtofarads:g}f")
    return "\n".join(lines[:end] + capacitors + lines[end:]) + "\n"


def join_cards(lines):
    """SPICE cards with their continuation lines joined, comments and blank lines left out."""
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    return cards


def tile_nets(lines):
    """Lower-case names of the ports and inner nets of one subcircuit's lines."""
    nets = set()
    for card in join_cards(lines):
        words = [word for word in card.split() if "=" not in word]
        if card.lower().startswith(".subckt"):
            nets.update(word.lower() for word in words[2:])
        elif card[0] in "xX":
            nets.update(word.lower() for word in words[1:-1])
        elif card[0] in "cCrRvViI":
            nets.update(word.lower() for word in words[1:3])
    return nets


def port_count(netlist, tile):
    """Number of ports of one subcircuit."""
    for card in join_cards(netlist.splitlines()):
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == tile:
            return len([word for word in words[2:] if "=" not in word])
    raise SizerBenchError(f"the netlist has no subcircuit {tile}")


def assemble(deck, tile, netlist, corner):
    """The run deck: the title line, the corner's header, the netlist include and the deck's body."""
    settings = CORNERS[corner]
    title, body = deck.split("\n", 1)
    instance = re.search(rf"(?im)^(xdut\s.*\s){DECK_TILE}\s*$", body)
    if instance is None:
        raise SizerBenchError(f"{DECK.name} has no Xdut line for {DECK_TILE}")

    # Name the compiled tile on the Xdut line, whose port count must match
    ports = port_count(netlist, tile)
    nodes = len(instance.group(1).split()) - 1
    if ports != nodes:
        raise SizerBenchError(f"{tile} has {ports} ports, the Xdut line of {DECK.name} {nodes}")
    body = body[:instance.start()] + instance.group(1) + tile + body[instance.end():]

    # Take signoff's simulator options too, so that a figure here is that of `signoff sim`
    header = (f".lib {MODELS} {settings.section}\n.temp {settings.temp_c:g}\n.param vdd={settings.vdd:g}\n"
              f".include {tile}.spice\n")
    options = tomllib.loads(SIGNOFF.read_text()).get("spice", {}).get("options")
    if options:
        header += f".option {options}\n"
    return f"{title}\n{header}{body}"
