"""Supply domains of a tile netlist"""

import argparse
import sys
from pathlib import Path

PMOS = "sg13_hv_pmos"
ALWAYS_ON = ("Xalways_on",)


class DomainError(ValueError):
    """A netlist whose supply domains cannot be read"""


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DomainError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Ports and body lines of every .subckt, by name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DomainError(f".subckt {words[1] if len(words) > 1 else ''} opens inside {current}")
            if len(words) < 2:
                raise DomainError("a .subckt line has no name")
            current = words[1]
            found[current] = {"ports": words[2:], "body": []}
        elif keyword == ".ends":
            if current is None:
                raise DomainError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current]["body"].append(words)
    if current is not None:
        raise DomainError(f".subckt {current} has no .ends")
    return found


def pmos_supplies(subcircuits, leaf):
    """Leaf ports that a pmos of the leaf takes as its bulk or as a source or drain tied to a port.

    A pmos line is X<name> drain gate source bulk sg13_hv_pmos ...
    """
    cell = subcircuits[leaf]
    ports = set(cell["ports"])
    bulks, rails = set(), set()
    for words in cell["body"]:
        if len(words) >= 6 and words[5] == PMOS:
            drain, _, source, bulk = words[1:5]
            if bulk not in ports:
                raise DomainError(f"{leaf}: {words[0]} has its n-well on {bulk}, which is not a port")
            bulks.add(bulk)
            rails.update(net for net in (drain, source) if net == bulk)
    return bulks, rails


def domains(text, top):
    """Tile nets of every instance's pmos n-wells and of the sources tied to them, by instance."""
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise DomainError(f"the netlist has no .subckt {top}")
    found = {}
    for words in subcircuits[top]["body"]:
        name, nets, leaf = words[0], words[1:-1], words[-1]
        if not name.upper().startswith("X"):
            continue
        if leaf not in subcircuits:
            raise DomainError(f"{name} is a {leaf}, which the netlist does not define")
        ports = subcircuits[leaf]["ports"]
        if len(ports) != len(nets):
            raise DomainError(f"{name} gives {len(nets)} nets to the {len(ports)} ports of {leaf}")
        mapping = dict(zip(ports, nets))
        bulks, rails = pmos_supplies(subcircuits, leaf)
        if bulks:
            found[name] = {"wells": {mapping[net] for net in bulks}, "sources": {mapping[net] for net in rails}}
    return found


def check(text, top, always_on=ALWAYS_ON, on="VDD", switched="VDDP"):
    """Faults of the supply domains: each always-on instance on `on` alone, every other on `switched` alone."""
    faults = []
    found = domains(text, top)
    for name in always_on:
        if name not in found:
            faults.append(f"{name}: no always-on instance with pmos devices")
    for name, supply in sorted(found.items()):
        wanted = on if name in always_on else switched
        for what in ("wells", "sources"):
            wrong = sorted(supply[what] - {wanted})
            if wrong:
                faults.append(f"{name}: pmos {what[:-1]} on {', '.join(wrong)}, not {wanted}")
    return faults, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m argsizer.domains",
                                     description="Check that the always-on part of a tile netlist is on VDD "
                                                 "and the rest of its periphery on VDDP")
    parser.add_argument("netlist", help="the tile netlist, such as build/hub16x8/hub16x8.spice")
    parser.add_argument("--top", help="the tile's .subckt (default: the netlist's file name)")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    top = args.top or path.stem
    try:
        faults, found = check(path.read_text(), top)
    except (OSError, DomainError) as error:
        print(f"domains: {path}: {error}", file=sys.stderr)
        return 2
    on = sum(1 for name in found if name in ALWAYS_ON)
    print(f"domains: {top}: {len(found)} instances with pmos devices, {on} always on")
    for fault in faults:
        print(f"domains: {fault}")
    print(f"domains: {'FAIL' if faults else 'PASS'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
