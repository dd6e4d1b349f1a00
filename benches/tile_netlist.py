"""Tile of a build folder, from its netlist"""

import re
from dataclasses import dataclass
from pathlib import Path


class TileError(Exception):
    pass


@dataclass(frozen=True)
class Tile:
    name: str
    words: int
    bits: int
    ports: tuple
    nets: frozenset
    instances: frozenset


def port_names(bits):
    """Ports of a tile of so many bits, in the order that the decks' Xdut lines follow."""
    return ("CLK", "WE", "RE", "EN", *(f"D[{bit}]" for bit in range(bits)),
            *(f"Q[{bit}]" for bit in range(bits)), "READY", "VDD", "VSS")


def cards(text):
    """SPICE cards with their continuation lines joined, comments and blank lines left out."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append(line.strip())
    return found


def count(path, names, prefix):
    """Number of nets prefix0 to prefixN-1; any gap is an error."""
    numbers = sorted(int(match[1]) for name in names if (match := re.fullmatch(rf"{prefix}(\d+)", name)))
    if not numbers:
        raise TileError(f"{path}: the tile has no {prefix} nets")
    if numbers != list(range(len(numbers))):
        raise TileError(f"{path}: the {prefix} nets are {prefix}{numbers[0]} to {prefix}{numbers[-1]} "
                        f"with gaps, not {prefix}0 to {prefix}{len(numbers) - 1}")
    return len(numbers)


def read_tile(folder):
    """Name, word and bit count, ports, nets and instances of the tile in a build folder."""
    folder = Path(folder)
    name = folder.name
    path = folder / f"{name}.spice"
    if not path.is_file():
        raise TileError(f"{path} is missing; build the tile first")

    # Find the tile's subcircuit
    body, ports = None, None
    for card in cards(path.read_text(errors="replace")):
        words = card.split()
        if body is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body, ports = [], tuple(words[2:])
        elif body is not None and words[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(words)
    else:
        if body is None:
            raise TileError(f"{path} defines no subcircuit {name}")
        raise TileError(f"{path}: the subcircuit {name} has no .ends")

    # Collect the nets of its instances
    nets, instances = set(ports), set()
    for words in body:
        if words[0][0] in "xX" and len(words) > 2:
            instances.add(words[0])
            nets.update(word for word in words[1:-1] if "=" not in word)

    # Count words and bits, which both pointers and the ports must agree on
    words = count(path, nets, "WWL")
    if (read_lines := count(path, nets, "RWL")) != words:
        raise TileError(f"{path}: {words} write word lines but {read_lines} read word lines")
    bits = len([port for port in ports if re.fullmatch(r"D\[\d+\]", port)])
    if ports != port_names(bits):
        raise TileError(f"{path}: the ports of {name} are {' '.join(ports)}, not {' '.join(port_names(bits))}")
    print(f"read {name} from {path}: {words} words of {bits} bits")
    return Tile(name, words, bits, ports, frozenset(nets), frozenset(instances))
