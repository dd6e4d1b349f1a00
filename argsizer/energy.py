"""Supply energy of one cycle by part"""

import argparse
import json
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .netcap import NetlistError, read_netlist

CONSTANTS = Path(__file__).resolve().parent / "data" / "device_constants.json"
# clk_net is CLK behind the always-on clamp, which VDD now charges
PARTS = ("clk_net", "clock", "pointer", "word_line", "bit_lines", "registers", "other")
CYCLE_KEYS = ("extends",) + PARTS
ENTRY_KEYS = ("swings", "swing")


class EnergyError(ValueError):
    """An activity table, constants file or request that cannot be used"""


@dataclass(frozen=True)
class Entry:
    cycle: str
    part: str
    pattern: str
    swings: float
    swing: float


@dataclass(frozen=True)
class Activity:
    path: Path
    cycles: dict
    loads: dict
    mixes: dict


@dataclass(frozen=True)
class Constants:
    corner: str
    vdd: float
    gate_ff_per_um: dict
    drain_ff_per_um: dict


def read_document(path, parse, what):
    """Parse a file, or raise EnergyError naming it."""
    try:
        return parse(path.read_text())
    except FileNotFoundError:
        raise EnergyError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise EnergyError(f"{path}: cannot read {what} ({error})") from None


def load_constants(path, corner):
    """Supply, gate and drain capacitance per um of each device at one corner."""
    path = Path(path)
    data = read_document(path, json.loads, "constants file")
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict):
        raise EnergyError(f"{path}: no corners table")
    if corner not in corners:
        raise EnergyError(f"{path}: corner '{corner}' is not in the file, which has {', '.join(sorted(corners))}")

    # Take the figures of each device
    where = f"{path}: corners.{corner}"
    try:
        entry = corners[corner]
        vdd = positive(entry["vdd_v"], f"{where}.vdd_v")
        devices = entry["devices"]
        gate = {name: positive(device["gate_capacitance_ff_per_um"],
                               f"{where}.devices.{name}.gate_capacitance_ff_per_um")
                for name, device in devices.items()}
        drain = {name: positive(device["drain_capacitance_ff_per_um"],
                                f"{where}.devices.{name}.drain_capacitance_ff_per_um")
                 for name, device in devices.items()}
    except (KeyError, TypeError, AttributeError) as error:
        raise EnergyError(f"{where}: missing or garbled entry {error}") from None
    return Constants(corner, vdd, gate, drain)


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise EnergyError(f"{where}: expected a number above 0, found {value!r}")
    return float(value)


def load_activity(path):
    """Read an activity table: the nets that swing in each kind of cycle, by part."""
    path = Path(path)
    data = read_document(path, tomllib.loads, "activity table")
    unknown = set(data) - {"cycles", "loads", "mixes"}
    if unknown:
        raise EnergyError(f"{path}: unknown key {sorted(unknown)[0]}")
    if not isinstance(data.get("cycles"), dict) or not data["cycles"]:
        raise EnergyError(f"{path}: cycles: expected one or more [cycles.NAME] tables")

    # Check each cycle and its parts
    raw = data["cycles"]
    own = {}
    for name, cycle in raw.items():
        where = f"{path}: cycles.{name}"
        if not isinstance(cycle, dict):
            raise EnergyError(f"{where}: expected a table")
        for key in cycle:
            if key not in CYCLE_KEYS:
                raise EnergyError(f"{where}: unknown key {key}; parts are {', '.join(PARTS)}")
        own[name] = [entry for part in PARTS
                     for entry in entries(cycle.get(part, {}), name, part, f"{where}.{part}")]

    # Resolve extends, refusing unknown names and loops
    cycles = {}
    for name in raw:
        chain, current = [name], name
        while "extends" in raw[current]:
            current = raw[current]["extends"]
            if not isinstance(current, str) or current not in raw:
                raise EnergyError(f"{path}: cycles.{chain[-1]}.extends: no cycle named {current!r}")
            if current in chain:
                raise EnergyError(f"{path}: cycles.{name}.extends: the cycles extend each other")
            chain.append(current)
        cycles[name] = [entry for link in reversed(chain) for entry in own[link]]

    loads = data.get("loads", {})
    if not isinstance(loads, dict):
        raise EnergyError(f"{path}: loads: expected a table of pattern = fF")
    for pattern, value in loads.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise EnergyError(f"{path}: loads.{pattern}: expected a capacitance above 0 fF, found {value!r}")

    mixes = data.get("mixes", {})
    if not isinstance(mixes, dict):
        raise EnergyError(f"{path}: mixes: expected [mixes.NAME] tables")
    for name, mix in mixes.items():
        where = f"{path}: mixes.{name}"
        if not isinstance(mix, dict) or set(mix) != {"cycles", "words"} or not isinstance(mix["cycles"], dict):
            raise EnergyError(f"{where}: expected cycles = {{NAME = COUNT, ...}} and words = COUNT")
        for cycle, count in mix["cycles"].items():
            if cycle not in cycles:
                raise EnergyError(f"{where}.cycles: no cycle named {cycle!r}")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise EnergyError(f"{where}.cycles.{cycle}: expected a whole number above 0, found {count!r}")
        if isinstance(mix["words"], bool) or not isinstance(mix["words"], int) or mix["words"] < 1:
            raise EnergyError(f"{where}.words: expected a whole number above 0, found {mix['words']!r}")
    return Activity(path, cycles, loads, mixes)


def entries(table, cycle, part, where):
    """Entries of one part: pattern = swings, or pattern = {swings, swing}."""
    if not isinstance(table, dict):
        raise EnergyError(f"{where}: expected a table of net pattern = swings a cycle")
    checked = []
    for pattern, value in table.items():
        if isinstance(value, dict):
            unknown = set(value) - set(ENTRY_KEYS)
            if unknown or "swings" not in value:
                raise EnergyError(f"{where}.{pattern}: expected swings and, if below VDD, swing")
            swings, swing = value["swings"], value.get("swing", 1.0)
        else:
            swings, swing = value, 1.0
        if isinstance(swings, bool) or not isinstance(swings, (int, float)) or not swings > 0:
            raise EnergyError(f"{where}.{pattern}: swings: expected a number above 0, found {swings!r}")
        if isinstance(swing, bool) or not isinstance(swing, (int, float)) or not 0 < swing <= 1:
            raise EnergyError(f"{where}.{pattern}: swing: expected a fraction of VDD above 0 and at most 1, "
                              f"found {swing!r}")
        checked.append(Entry(cycle, part, pattern, float(swings), float(swing)))
    return checked


def switched_capacitance(netlist, constants, loads):
    """Wiring, gate, drain and load capacitance of every net that is not a supply, in fF."""
    nets = {net: {"wiring": netlist.wiring(net), "gate": 0.0, "drain": 0.0, "load": 0.0} for net in netlist.nets}
    for device in netlist.transistors:
        if device.model not in constants.gate_ff_per_um:
            raise EnergyError(f"{netlist.path}: transistor {device.name} is a {device.model}, which the constants "
                              f"at {constants.corner} do not hold")
        for net, kind, per_um in ((device.gate, "gate", constants.gate_ff_per_um),
                                  (device.drain, "drain", constants.drain_ff_per_um),
                                  (device.source, "drain", constants.drain_ff_per_um)):
            if net in nets:
                nets[net][kind] += device.width_um * per_um[device.model]
    for pattern, value in loads.items():
        for net in netlist.match(pattern):
            nets[net]["load"] += value
    return nets


def estimate(netlist, activity, constants):
    """Energy of each entry of each cycle, as rows of cycle, entry, nets, fF and pJ."""
    capacitance = switched_capacitance(netlist, constants, activity.loads)
    rows = []
    for cycle, listed in activity.cycles.items():
        claimed = {}
        for entry in listed:
            nets = netlist.match(entry.pattern)
            for net in nets:
                if net in claimed:
                    raise EnergyError(f"{activity.path}: cycles.{cycle}: net {net} is named by both "
                                      f"'{claimed[net]}' and '{entry.pattern}'")
                claimed[net] = entry.pattern
            femtofarads = sum(sum(capacitance[net].values()) for net in nets)
            picojoules = entry.swings * femtofarads * constants.vdd ** 2 * entry.swing * 1e-3
            rows.append((cycle, entry, nets, femtofarads, picojoules))
    return rows


def print_table(rows, activity, constants, detail):
    """Print pJ by part for each cycle, then for each mix."""
    cycles = list(activity.cycles)
    totals = {(cycle, part): 0.0 for cycle in cycles for part in PARTS}
    listed = set()
    for cycle, entry, nets, femtofarads, picojoules in rows:
        totals[cycle, entry.part] += picojoules
        listed.add((cycle, entry.part))
        if detail and entry.cycle == cycle:
            swing = f" at {entry.swing:g} VDD" if entry.swing < 1 else ""
            print(f"  {cycle:<8} {entry.part:<10} {entry.pattern:<22} {len(nets):4} nets "
                  f"{femtofarads:9.2f} fF x {entry.swings:g}{swing} = {picojoules:7.3f} pJ")

    # Mix the cycles of each named sequence
    columns = [(cycle, {cycle: 1}, 1) for cycle in cycles]
    columns += [(name, mix["cycles"], mix["words"]) for name, mix in activity.mixes.items()]

    def value(counts, part):
        return sum(count * totals[cycle, part] for cycle, count in counts.items()) / sum(counts.values())

    print(f"estimated supply energy at {constants.corner}, VDD {constants.vdd:g} V, pJ a cycle")
    print(f"{'part':<12}" + "".join(f"{name:>10}" for name, _, _ in columns))
    for part in PARTS:
        cells = []
        for name, counts, _ in columns:
            named = any((cycle, part) in listed for cycle in counts)
            cells.append(f"{value(counts, part):10.3f}" if named else f"{'-':>10}")
        print(f"{part.replace('_', ' '):<12}" + "".join(cells))
    print(f"{'total':<12}" + "".join(f"{sum(value(counts, part) for part in PARTS):10.3f}"
                                     for _, counts, _ in columns))
    for name, counts, words in columns[len(cycles):]:
        count = sum(counts.values())
        whole = sum(value(counts, part) for part in PARTS) * count
        mix = ", ".join(f"{number} {cycle}" for cycle, number in counts.items())
        print(f"{name}: {mix}, {count} cycles, {whole:.2f} pJ, {whole / words:.2f} pJ a word over {words} words")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m argsizer.energy",
        description="Estimate the supply energy of each kind of cycle by part, from the switched capacitance of "
                    "an extracted netlist and an activity table.")
    parser.add_argument("netlist", help="extracted netlist, such as build/signoff/hub16x8/netlists/hub16x8.spice")
    parser.add_argument("activity", help="activity table, such as benches/activity_hub16x8.toml")
    parser.add_argument("--corner", default="tt", help="corner of the device constants (default tt)")
    parser.add_argument("--constants", default=str(CONSTANTS), help="device constants file")
    parser.add_argument("--detail", action="store_true", help="print each entry of the table")
    arguments = parser.parse_args(argv)
    try:
        constants = load_constants(arguments.constants, arguments.corner)
        activity = load_activity(arguments.activity)
        netlist = read_netlist(arguments.netlist)
        print(f"read {netlist.path}: {len(netlist.transistors)} transistors, {netlist.capacitors} capacitors")
        rows = estimate(netlist, activity, constants)
        print_table(rows, activity, constants, arguments.detail)
    except (NetlistError, EnergyError) as error:
        print(f"energy: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
