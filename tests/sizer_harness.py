"""Sizer bench on the schematic tile"""

import math
import re
import time
from pathlib import Path

from argsizer import bench
from argsizer.tile import compile_tile

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sizer.sp"
TILE = "hub16x8"

FIGURES = (
    "wwl_rise_ps", "wwl_fall_ps", "wwl_rise_slew_ps", "wwl_fall_slew_ps",
    "rwl_rise_ps", "rwl_fall_ps", "rwl_rise_slew_ps", "rwl_fall_slew_ps",
    "clock_ps", "precharge_ps", "write_settle_ps",
)
TROUBLE = re.compile(r"(?im)^\s*error|failed!|timestep too small")
TAIL = 2000


class SizerBenchError(RuntimeError):
    pass


def run_sizer_bench(sizes_path, work_folder, corner="tt", wires=()):
    """Compile hub16x8, load its wires, run benches/sizer.sp at one corner and return the figures in ps.

    Each wire is (net_a, net_b, femtofarads), a capacitor inside the tile
    subcircuit; net_b "VSS" puts it to ground.  The run is laid out and
    made by argsizer bench, as `argsizer bench` makes it, without the
    configuration's post script, which reads the project's own build.
    """
    work_folder = Path(work_folder)
    folder = work_folder / TILE
    compile_tile(16, 8, sizes_path, folder)
    netlist = folder / f"{TILE}.spice"
    netlist.write_text(add_wires(netlist.read_text(), TILE, wires))
    try:
        design = bench.open_design(folder)
        if corner not in design.corners:
            raise SizerBenchError(f"unknown corner {corner!r}, expected one of {', '.join(design.corners)}")
        sizer = bench.Bench("sizer", DECK)
        run = bench.Run(sizer, design.corners[corner], 0, 1)

        print(f"sizer bench: {TILE} at {corner} with {len(wires)} wire(s), in {work_folder}")
        started = time.monotonic()
        bench.run_all(design, [run], {"sizer": bench.read_deck(sizer, design)}, work_folder / "runs", 1,
                      report=print)
    except bench.BenchError as error:
        raise SizerBenchError(f"the run has an error ({error})") from None
    log = (work_folder / "runs" / run.folder_name / "run.log").read_text(errors="replace")
    figures = read_figures(log)
    print(f"sizer bench: {TILE} at {corner} took {time.monotonic() - started:.1f} s: "
          + ", ".join(f"{key} {value:.1f}" for key, value in figures.items()))
    return figures


def run_tile_decks(sizes_path, work_folder, decks, corner="tt", wires=()):
    """Compile hub16x8 with its wires, run each named deck at one corner, three at a time, as argsizer bench
    makes them; return each deck's run folder and log."""
    work_folder = Path(work_folder)
    folder = work_folder / TILE
    compile_tile(16, 8, sizes_path, folder)
    netlist = folder / f"{TILE}.spice"
    netlist.write_text(add_wires(netlist.read_text(), TILE, wires))
    try:
        design = bench.open_design(folder)
        if corner not in design.corners:
            raise SizerBenchError(f"unknown corner {corner!r}, expected one of {', '.join(design.corners)}")
        found = {name: bench.Bench(name, Path(deck)) for name, deck in decks.items()}
        runs = [bench.Run(found[name], design.corners[corner], 0, 1) for name in decks]
        print(f"{', '.join(decks)}: {TILE} at {corner} with {len(wires)} wire(s), in {work_folder}")
        bench.run_all(design, runs, {name: bench.read_deck(item, design) for name, item in found.items()},
                      work_folder / "runs", min(3, len(runs)), report=print)
    except bench.BenchError as error:
        raise SizerBenchError(f"the run has an error ({error})") from None
    result = {}
    for run in runs:
        run_folder = work_folder / "runs" / run.folder_name
        result[run.bench.name] = (run_folder, (run_folder / "run.log").read_text(errors="replace"))
    return result


def read_figures(log, names=FIGURES):
    """Every named figure from an ngspice log; an error line, a missing or a garbled figure raises."""
    trouble = TROUBLE.search(log)
    if trouble:
        raise SizerBenchError(f"the run has an error ({trouble.group(0).strip()}):\n{log[-TAIL:]}")
    figures = {}
    for figure in names:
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
