"""Net capacitance of an extracted netlist"""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VDDP", "VSS", "0")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
DATA_NET = re.compile(r"([DQ])\[(\d+)\]", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist or a request that cannot be answered"""


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_um: float


@dataclass
class Netlist:
    path: Path
    supplies: frozenset
    nets: set = field(default_factory=set)
    ground_ff: dict = field(default_factory=lambda: defaultdict(float))
    coupling_ff: dict = field(default_factory=lambda: defaultdict(lambda: defaultdict(float)))
    transistors: list = field(default_factory=list)
    capacitors: int = 0

    def is_supply(self, net):
        return net.upper() in self.supplies

    def coupling(self, net):
        return sum(self.coupling_ff[net].values()) if net in self.coupling_ff else 0.0

    def wiring(self, net):
        return self.ground_ff.get(net, 0.0) + self.coupling(net)

    def between(self, first, second):
        return self.coupling_ff[first].get(second, 0.0) if first in self.coupling_ff else 0.0

    def match(self, pattern):
        """Nets that a pattern names, in name order; a pattern that names none is refused."""
        found = sorted(net for net in self.nets if pattern_regex(pattern).fullmatch(net))
        if not found:
            raise NetlistError(f"{self.path}: pattern '{pattern}' matches no net")
        return found


def pattern_regex(pattern):
    """Case-blind regex of a net pattern, where only * and ? are wildcards.

    Brackets are literal, because bus nets such as D[0] carry them and Magic lower-cases inner nets.
    """
    parts = [".*" if char == "*" else "." if char == "?" else re.escape(char) for char in pattern]
    return re.compile("".join(parts), re.IGNORECASE)


def spice_number(text):
    """Value of a SPICE number such as 2.46e-14, 37.5f or 1.5u; None when it is not one."""
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    value = float(found.group(1))
    return value * SCALES[found.group(2).lower()] if found.group(2) else value


def logical_lines(text):
    """Lines of a SPICE file with continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation line with nothing to continue")
            lines[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append([number, stripped])
    return lines


def read_netlist(path, supplies=SUPPLIES):
    """Read the capacitors and transistors of a flat, capacitance-only extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: netlist not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read netlist ({error})") from None
    netlist = Netlist(path=path, supplies=frozenset(name.upper() for name in supplies))

    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None
    for number, line in lines:
        where = f"{path}: line {number}"
        words = line.split()
        letter = words[0][0].upper()
        if letter == ".":
            directive = words[0].lower()
            if directive == ".subckt":
                netlist.nets.update(net for net in words[2:] if "=" not in net)
            elif directive not in (".ends", ".end"):
                raise NetlistError(f"{where}: directive {words[0]} is not read; a flat extracted netlist holds "
                                   f"one subcircuit")
            continue
        if letter == "C":
            read_capacitor(netlist, words, where)
        elif letter in "XM":
            read_transistor(netlist, words, where)
        else:
            raise NetlistError(f"{where}: element {words[0]} is not read; a capacitance-only extraction "
                               f"holds transistors and capacitors alone")

    netlist.nets = {net for net in netlist.nets if not netlist.is_supply(net)}
    if not netlist.capacitors and not netlist.transistors:
        raise NetlistError(f"{path}: no capacitor and no transistor in the netlist")
    return netlist


def read_capacitor(netlist, words, where):
    """Add one wiring capacitor, to the supplies or between two nets."""
    if len(words) < 4:
        raise NetlistError(f"{where}: capacitor {words[0]} needs two nets and a value, found "
                           f"{len(words) - 1} fields")
    first, second, text = words[1:4]
    value = spice_number(text)
    if value is None or value < 0:
        raise NetlistError(f"{where}: capacitor {words[0]} has the value '{text}', not a capacitance")
    femtofarads = value * 1e15
    netlist.capacitors += 1
    netlist.nets.update((first, second))

    # Book the value against the nets it joins
    first_supply, second_supply = netlist.is_supply(first), netlist.is_supply(second)
    if first == second or (first_supply and second_supply):
        return
    if first_supply or second_supply:
        net = second if first_supply else first
        netlist.ground_ff[net] += femtofarads
    else:
        netlist.coupling_ff[first][second] += femtofarads
        netlist.coupling_ff[second][first] += femtofarads


def read_transistor(netlist, words, where):
    """Add one transistor with its width."""
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 5:
        raise NetlistError(f"{where}: transistor {words[0]} needs drain, gate, source, bulk and model, found "
                           f"{len(nodes)} fields")
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    parameters = {key.lower(): value for key, value in parameters.items()}
    if "w" not in parameters:
        raise NetlistError(f"{where}: transistor {words[0]} has no w=")
    width = spice_number(parameters["w"])
    if width is None or not 0 < width < 1e-3:
        raise NetlistError(f"{where}: transistor {words[0]} has the width '{parameters['w']}', not a width in m")
    multiplier = spice_number(parameters.get("m", "1"))
    if multiplier is None or multiplier <= 0:
        raise NetlistError(f"{where}: transistor {words[0]} has the multiplier '{parameters['m']}'")
    drain, gate, source, bulk, model = nodes[:5]
    netlist.transistors.append(Transistor(words[0], drain, gate, source, bulk, model, width * multiplier * 1e6))
    netlist.nets.update((drain, gate, source, bulk))


def data_nets(netlist, letter):
    """D or Q bus nets, in bit order."""
    found = [(int(match.group(2)), net) for net in netlist.nets
             if (match := DATA_NET.fullmatch(net)) and match.group(1).upper() == letter]
    return [net for _, net in sorted(found)]


def data_couplings(netlist):
    """Coupling of every D net to every Q net, largest first."""
    d_nets, q_nets = data_nets(netlist, "D"), data_nets(netlist, "Q")
    if not d_nets or not q_nets:
        missing = " and ".join(name for name, nets in (("D", d_nets), ("Q", q_nets)) if not nets)
        raise NetlistError(f"{netlist.path}: no {missing} net such as {missing[0]}[0], so no D-to-Q coupling "
                           f"can be given")
    pairs = [(netlist.between(d, q), d, q) for d in d_nets for q in q_nets]
    pairs.sort(key=lambda pair: -pair[0])
    return pairs, d_nets, q_nets


def print_data_coupling(netlist, limit_ff, shown):
    """Print the largest D-to-Q couplings; return False when the largest exceeds the limit."""
    pairs, d_nets, q_nets = data_couplings(netlist)
    print(f"D-to-Q coupling over {len(pairs)} pairs of {len(d_nets)} D and {len(q_nets)} Q nets")
    for value, d, q in [pair for pair in pairs if pair[0] > 0][:shown]:
        print(f"  {d:<8} {q:<8} {value:9.3f} fF")
    largest, d, q = pairs[0]
    if largest > 0:
        print(f"largest D-to-Q coupling: {largest:.3f} fF, {d} to {q}")
    else:
        print("largest D-to-Q coupling: 0 fF, no capacitor joins a D net to a Q net")
    if limit_ff is None:
        return True
    # Round off the sum's last bits, so that 4 fF + 1 fF meets a 5 fF limit
    within = round(largest, 6) <= limit_ff
    print(f"limit {limit_ff:g} fF: {'within' if within else 'over'}")
    return within


def print_nets(netlist, patterns):
    """Print the wiring capacitance of each named net, and the sum of each pattern."""
    print(f"{'net':<20} {'supplies fF':>12} {'coupling fF':>12} {'total fF':>10}")
    for pattern in patterns:
        nets = netlist.match(pattern)
        for net in nets:
            print(f"{net:<20} {netlist.ground_ff.get(net, 0.0):12.3f} {netlist.coupling(net):12.3f} "
                  f"{netlist.wiring(net):10.3f}")
        if len(nets) > 1:
            ground = sum(netlist.ground_ff.get(net, 0.0) for net in nets)
            coupling = sum(netlist.coupling(net) for net in nets)
            print(f"{pattern + ' (' + str(len(nets)) + ' nets)':<20} {ground:12.3f} {coupling:12.3f} "
                  f"{ground + coupling:10.3f}")


def print_neighbours(netlist, net, shown):
    """Print one net's capacitance to the supplies and to each other net, largest first."""
    if net not in netlist.nets:
        raise NetlistError(f"{netlist.path}: no net '{net}'")
    print(f"{net}: {netlist.wiring(net):.3f} fF of wiring, {netlist.ground_ff.get(net, 0.0):.3f} fF to the supplies")
    neighbours = sorted(netlist.coupling_ff.get(net, {}).items(), key=lambda item: -item[1])
    for other, value in neighbours[:shown]:
        print(f"  {other:<20} {value:9.3f} fF")
    if len(neighbours) > shown:
        rest = sum(value for _, value in neighbours[shown:])
        print(f"  {len(neighbours) - shown} more nets     {rest:9.3f} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m argsizer.netcap",
        description="Wiring capacitance of the nets of a flat, capacitance-only extracted netlist, "
                    "split into capacitance to the supplies and coupling to other nets.")
    parser.add_argument("netlist", help="extracted netlist, such as build/signoff/hub16x8/netlists/hub16x8.spice")
    parser.add_argument("--dq", action="store_true", help="coupling of every D net to every Q net, and the largest")
    parser.add_argument("--limit-ff", type=float, help="with --dq, exit 1 when the largest coupling exceeds it")
    parser.add_argument("--nets", nargs="+", default=[], metavar="PATTERN",
                        help="nets or patterns (* and ?, case-blind) whose wiring capacitance is printed")
    parser.add_argument("--neighbours", metavar="NET", help="every coupling of one net")
    parser.add_argument("--shown", type=int, default=10, help="lines of the longest lists (default 10)")
    parser.add_argument("--supplies", default=",".join(SUPPLIES), help="supply nets (default VDD,VDDP,VSS,0)")
    arguments = parser.parse_args(argv)
    if not (arguments.dq or arguments.nets or arguments.neighbours):
        parser.error("ask for --dq, --nets or --neighbours")
    if arguments.limit_ff is not None and not arguments.dq:
        parser.error("--limit-ff needs --dq")

    try:
        netlist = read_netlist(arguments.netlist, arguments.supplies.split(","))
        print(f"read {netlist.path}: {len(netlist.transistors)} transistors, {netlist.capacitors} capacitors, "
              f"{len(netlist.nets)} nets besides the supplies")
        within = True
        if arguments.dq:
            within = print_data_coupling(netlist, arguments.limit_ff, arguments.shown)
        if arguments.nets:
            print_nets(netlist, arguments.nets)
        if arguments.neighbours:
            print_neighbours(netlist, arguments.neighbours, arguments.shown)
    except NetlistError as error:
        print(f"netcap: error: {error}", file=sys.stderr)
        return 2
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
