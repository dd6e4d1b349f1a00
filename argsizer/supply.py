"""Supply current of the worst edge, from a sizer bench run"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

GENERATED = "by python3 -m argsizer.supply; do not edit by hand"
CONSTANTS = Path(__file__).resolve().parent / "data" / "device_constants.json"
SUPPLY = Path(__file__).resolve().parent / "data" / "supply_current.json"
PMOS = "sg13_hv_pmos"

# Columns that the sizer bench writes into supply.txt
COLUMNS = ("time", "supply_a", "v(xdut.vddp)", "v(clk)", "v(xdut.pchb)", "v(xdut.rbl3)")

# The precharge counts as settled at this part of VDD, as the sizer bench measures it
SETTLED = 0.95

DEFINITIONS = {
    "vdd_ma": "Current drawn from the VDD port, -i(Vdd) of the run.",
    "header_ma": ("Current through the header, (VDD - VDDP) over the header's linear-region resistance: the "
                  "pmos linear_resistance_ohm_um of the device constants at the run's corner over the total "
                  "width of the header fingers in the run's netlist. The VDD current less this is the always-on "
                  "band's own, such as the clamps that drive CLKI and the Q ports."),
    "edges": ("Each CLK crossing of half VDD after the first rising one, with its window up to the next "
              "crossing or the end of the run."),
    "worst": "The edge whose window draws the most charge through the header, of those with a precharge.",
    "reads": "Whether RBL3 falls through half VDD or is precharged within the edge's window.",
    "write": ("The edge of the greatest header peak among those that neither read nor precharge, the edges of "
              "a write cycle alone, with its profile."),
    "precharge": ("PCHB falling through half VDD, RBL3 rising through the knee of the precharge law (VDD less "
                  "the pmos saturation current times its linear-region resistance) and RBL3 reaching 95 % of VDD, "
                  "each in ns after the edge. The tail runs from the knee to 95 %."),
    "profile": "after_ns, header_ma and vdd_ma at the run's time points through the worst edge's window.",
}


class SupplyError(ValueError):
    """A run folder or constants file that cannot give the supply current"""


def read_columns(path):
    """Columns of supply.txt by name, each a list of floats."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SupplyError(f"{path}: not found; the sizer bench writes it into its run folder") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SupplyError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise SupplyError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    if tuple(names) != COLUMNS:
        raise SupplyError(f"{path}: columns {' '.join(names) or 'none'}, expected {' '.join(COLUMNS)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise SupplyError(f"{path}:{number}: cannot read '{line.strip()}'")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SupplyError(f"{path}: time does not rise through {len(times)} rows")
    return columns


def read_run(folder):
    """Process, supply and temperature from the run's deck, and the header's total width from its netlist."""
    folder = Path(folder)
    deck = folder / "run.sp"
    try:
        text = deck.read_text(errors="replace")
    except FileNotFoundError:
        raise SupplyError(f"{deck}: not found") from None
    sections = re.findall(r"(?im)^\.lib\s+\S*cornerMOShv\.lib\s+mos_(\w+)\s*$", text)
    supplies = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text)
    temps = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", text)
    if len(set(sections)) != 1 or not supplies or not temps:
        raise SupplyError(f"{deck}: no single cornerMOShv.lib section, .param vdd and .temp")
    netlist = text
    for name in re.findall(r"(?im)^\.include\s+(\S+)\s*$", text):
        path = folder / name
        if path.is_file():
            netlist += path.read_text(errors="replace")
    fingers = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != PMOS:
            continue
        ends = {words[1].upper(), words[3].upper()}
        if ends == {"VDD", "VDDP"}:
            width = re.search(r"\bw=([0-9.eE+-]+)u\b", line)
            multiplier = re.search(r"\bm=([0-9]+)\b", line)
            if not width:
                raise SupplyError(f"{deck}: header finger without a width in um: {line.strip()}")
            fingers += [float(width.group(1))] * (int(multiplier.group(1)) if multiplier else 1)
    if not fingers:
        raise SupplyError(f"{deck}: no pmos between VDD and VDDP in the run's netlist")
    return {"process": sections[0].lower(), "vdd_v": float(supplies[-1]), "temp_c": float(temps[-1]),
            "header_um": round(sum(fingers), 4), "header_fingers": len(fingers)}


def constants_at(path, run):
    """The pmos constants of the corner measured at the run's process, supply and temperature."""
    try:
        corners = json.loads(Path(path).read_text())["corners"]
    except FileNotFoundError:
        raise SupplyError(f"{path}: device constants not found") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SupplyError(f"{path}: cannot read the device constants ({error})") from None
    for name, corner in corners.items():
        if (corner.get("process") == f"mos_{run['process']}" and abs(corner.get("vdd_v", 0) - run["vdd_v"]) < 1e-6
                and abs(corner.get("temp_c", 1e9) - run["temp_c"]) < 1e-6):
            try:
                pmos = corner["devices"][PMOS]
                return name, pmos["linear_resistance_ohm_um"], pmos["saturation_current_ua_per_um"]
            except KeyError as error:
                raise SupplyError(f"{path}: {name}.{PMOS} has no {error}") from None
    raise SupplyError(f"{path}: no corner at mos_{run['process']}, {run['vdd_v']:g} V and {run['temp_c']:g} C")


def crossing(times, values, level, start, rising, end=math.inf):
    """First time in [start, end] where values cross level in the given sense, by linear interpolation."""
    for k in range(len(times) - 1):
        if times[k + 1] < start or times[k] > end:
            continue
        a, b = values[k], values[k + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            at = times[k] + (level - a) / (b - a) * (times[k + 1] - times[k])
            if start <= at <= end:
                return at
    return None


def integral(times, values, start, end):
    """Trapezoid integral of values over [start, end]."""
    total = 0.0
    for k in range(len(times) - 1):
        a, b = max(times[k], start), min(times[k + 1], end)
        if b <= a:
            continue
        span = times[k + 1] - times[k]
        va = values[k] + (values[k + 1] - values[k]) * (a - times[k]) / span
        vb = values[k] + (values[k + 1] - values[k]) * (b - times[k]) / span
        total += (va + vb) / 2 * (b - a)
    return total


def within(times, values, start, end):
    return [value for time, value in zip(times, values) if start <= time <= end]


def edges_of(times, clock, vdd):
    """CLK crossings of half VDD from the first rising one on, as (time, 'rise' or 'fall')."""
    half = vdd / 2
    found, rising_seen = [], False
    for k in range(len(times) - 1):
        a, b = clock[k], clock[k + 1]
        for sense, crossed in (("rise", a < half <= b), ("fall", a > half >= b)):
            if crossed and (rising_seen or sense == "rise"):
                rising_seen = True
                found.append((times[k] + (half - a) / (b - a) * (times[k + 1] - times[k]), sense))
    if not found:
        raise SupplyError("CLK never rises through half VDD")
    return found


def greatest_edge(edges, taken, figure, none):
    """The edge of the greatest figure among those taken; of equal ones the first."""
    best = None
    for edge in edges:
        if taken(edge) and (best is None or edge[figure] > best[figure]):
            best = edge
    if best is None:
        raise SupplyError(none)
    return best


def worst_edge(edges):
    """The edge of the greatest header charge among those with a precharge."""
    return greatest_edge(edges, lambda edge: edge.get("precharge") is not None, "header_charge_pc",
                         "no edge of the run precharges RBL3")


def write_edge(edges):
    """The edge of the greatest header peak among those that neither read nor precharge."""
    return greatest_edge(edges, lambda edge: not edge["reads"], "header_peak_ma",
                         "every edge of the run reads or precharges, so none is a write cycle alone")


def profile(folder, constants=CONSTANTS, corner="ss"):
    """The supply document of one run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SupplyError(f"{folder}: run folder not found")
    run = read_run(folder)
    name, linear_ohm_um, saturation_ua_per_um = constants_at(constants, run)
    if name != corner:
        raise SupplyError(f"{folder}: the run is at corner {name}, not {corner}")
    columns = read_columns(folder / "supply.txt")
    vdd = run["vdd_v"]
    header_ohm = linear_ohm_um / run["header_um"]
    knee = vdd - saturation_ua_per_um * 1e-6 * linear_ohm_um
    times = columns["time"]
    vdd_a = columns["supply_a"]
    header_a = [(vdd - vddp) / header_ohm for vddp in columns["v(xdut.vddp)"]]

    # Windows of the edges, and the precharge in each
    crossings = edges_of(times, columns["v(clk)"], vdd)
    edges = []
    for index, (at, sense) in enumerate(crossings):
        end = crossings[index + 1][0] if index + 1 < len(crossings) else times[-1]
        header = within(times, header_a, at, end)
        supply = within(times, vdd_a, at, end)
        if len(header) < 2:
            continue
        peak = max(range(len(header)), key=lambda k: header[k])
        peak_time = within(times, times, at, end)[peak]
        entry = {"edge": sense, "at_ns": round(at * 1e9, 4), "end_ns": round(end * 1e9, 4),
                 "vdd_charge_pc": round(integral(times, vdd_a, at, end) * 1e12, 4),
                 "header_charge_pc": round(integral(times, header_a, at, end) * 1e12, 4),
                 "vdd_peak_ma": round(max(supply) * 1e3, 4), "header_peak_ma": round(header[peak] * 1e3, 4),
                 "header_peak_after_ns": round((peak_time - at) * 1e9, 4), "precharge": None}
        start = crossing(times, columns["v(xdut.pchb)"], vdd / 2, at, False, end)
        if start is not None:
            tail = crossing(times, columns["v(xdut.rbl3)"], knee, start, True, end)
            settled = crossing(times, columns["v(xdut.rbl3)"], SETTLED * vdd, start, True, end)
            if tail is None or settled is None:
                raise SupplyError(f"RBL3 does not reach {'the knee' if tail is None else '95 % of VDD'} after "
                                  f"PCHB falls at {start * 1e9:.3f} ns, within its edge's window")
            entry["precharge"] = {"start_after_ns": round((start - at) * 1e9, 4),
                                  "tail_after_ns": round((tail - at) * 1e9, 4),
                                  "end_after_ns": round((settled - at) * 1e9, 4)}
            entry["tail"] = {
                "header_greatest_ma": round(max(within(times, header_a, tail, settled)) * 1e3, 4),
                "header_mean_ma": round(integral(times, header_a, tail, settled) / (settled - tail) * 1e3, 4),
                "vdd_greatest_ma": round(max(within(times, vdd_a, tail, settled)) * 1e3, 4),
                "vdd_mean_ma": round(integral(times, vdd_a, tail, settled) / (settled - tail) * 1e3, 4)}
        falls = crossing(times, columns["v(xdut.rbl3)"], vdd / 2, at, False, end)
        entry["reads"] = start is not None or falls is not None
        edges.append(entry)

    # Profiles of the worst edge and of the worst write cycle
    picked = {}
    for pick, edge in (("worst", worst_edge(edges)), ("write", write_edge(edges))):
        picked[pick] = json.loads(json.dumps(edge))
        start, end = edge["at_ns"] * 1e-9, edge["end_ns"] * 1e-9
        points = [k for k, time in enumerate(times) if start <= time <= end]
        picked[pick]["profile"] = {"after_ns": [round((times[k] - start) * 1e9, 4) for k in points],
                                   "header_ma": [round(header_a[k] * 1e3, 4) for k in points],
                                   "vdd_ma": [round(vdd_a[k] * 1e3, 4) for k in points]}
    return {
        "generated": GENERATED,
        "command": None,
        "source": {"run": str(folder), "corner": name, "vdd_v": vdd, "temp_c": run["temp_c"],
                   "header_um": run["header_um"], "header_fingers": run["header_fingers"],
                   "header_ohm": round(header_ohm, 4), "knee_v": round(knee, 4)},
        "definitions": DEFINITIONS,
        "edges": edges,
        "worst": picked["worst"],
        "write": picked["write"],
    }


def load_supply(path=SUPPLY):
    """The committed supply document, checked for the figures the sizer reads."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise SupplyError(f"{path}: supply current file not found") from None
    except (OSError, ValueError) as error:
        raise SupplyError(f"{path}: cannot read the supply current ({error})") from None
    try:
        worst = document["worst"]
        precharge = worst["precharge"]
        window = (precharge["tail_after_ns"], precharge["end_after_ns"])
        numbers = [document["source"]["vdd_v"], *window]
    except (KeyError, TypeError) as error:
        raise SupplyError(f"{path}: the worst edge lacks {error}") from None
    if not 0 < window[0] < window[1]:
        raise SupplyError(f"{path}: the worst edge's precharge is garbled")
    for name in ("worst", "write"):
        try:
            after, header = document[name]["profile"]["after_ns"], document[name]["profile"]["header_ma"]
        except (KeyError, TypeError) as error:
            raise SupplyError(f"{path}: the {name} edge lacks {error}") from None
        values = [*numbers, *after, *header]
        if (len(after) != len(header) or len(after) < 2
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)
                or any(later <= earlier for earlier, later in zip(after, after[1:]))):
            raise SupplyError(f"{path}: the {name} edge's profile is garbled")
    return document


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m argsizer.supply",
                                     description="Write the worst edge's supply current of a sizer bench run")
    parser.add_argument("folder", metavar="RUN_FOLDER", help="a sizer bench run folder, such as "
                        "build/signoff/hub16x8.sim.sizer/spec/sizer/ss")
    parser.add_argument("--corner", default="ss", help="corner the run must be at (default: ss)")
    parser.add_argument("--constants", default=str(CONSTANTS), help="device constants file")
    parser.add_argument("--out", default=str(SUPPLY), help="supply current file to write")
    arguments = parser.parse_args(argv)
    try:
        document = profile(arguments.folder, arguments.constants, arguments.corner)
        document["command"] = f"python3 -m argsizer.supply {arguments.folder} --out {arguments.out}"
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(f".{out.name}.partial")
        partial.write_text(json.dumps(document, indent=1) + "\n")
        partial.replace(out)
    except (SupplyError, OSError) as error:
        print(f"supply: error: {error}", file=sys.stderr)
        return 2
    worst = document["worst"]
    print(f"supply: {len(document['edges'])} edges; the worst is the {worst['edge']} at {worst['at_ns']} ns, "
          f"{worst['header_charge_pc']} pC through the header, peak {worst['header_peak_ma']} mA "
          f"{worst['header_peak_after_ns']} ns after it; the precharge tail draws {worst['tail']['header_mean_ma']} mA "
          f"on average and {worst['tail']['header_greatest_ma']} mA at most")
    print(f"supply: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
