"""Bench deck placed on another tile"""

import argparse
import re
import sys
from pathlib import Path

from tile_netlist import TileError, port_names, read_tile

COMMAND = "python3 benches/deck_for_tile.py"
DECK_TILE = "hub16x8"


def placed(deck, tile, command):
    """The deck with its Xdut line on the tile, once every net and instance it probes is found there."""
    title, body = deck.split("\n", 1)

    # Find the one instance of the deck's tile
    instances = list(re.finditer(rf"(?im)^(xdut\s.*\s){DECK_TILE}[ \t]*$", body))
    if len(instances) != 1:
        raise TileError(f"the deck has {len(instances)} Xdut lines on {DECK_TILE}, not one")
    instance = instances[0]
    nodes = instance[1].split()[1:]
    if len(nodes) != len(tile.ports) or tile.ports != port_names(8):
        raise TileError(f"{tile.name} has the ports {' '.join(tile.ports)}, and the Xdut line of the deck "
                        f"takes {len(nodes)} nodes in the order of {DECK_TILE}")

    # Check each probe inside the tile: a net, or a net of one of its instances
    nets = {net.lower() for net in tile.nets}
    leaves = {name.lower() for name in tile.instances}
    probes = sorted(set(re.findall(r"(?i)\bxdut\.([\w.\[\]]+)", body)), key=str.lower)
    for probe in probes:
        parts = probe.lower().split(".")
        found = parts[0] in leaves if len(parts) > 1 else parts[0] in nets
        if not found:
            raise TileError(f"the deck probes xdut.{probe}, and {tile.name} has no "
                            + (f"instance {parts[0]}" if len(parts) > 1 else f"net {probe}"))
    print(f"{tile.name} holds the {len(probes)} nets that the deck probes: {', '.join(probes)}")

    note = f"* Placed on {tile.name} by {command}.  Edit the deck it names, not this copy."
    return "\n".join([title, note, body[:instance.start()] + instance[1] + tile.name + body[instance.end():]])


def main():
    parser = argparse.ArgumentParser(description=f"Write a copy of a bench deck on {DECK_TILE} into a tile's build "
                                                 "folder, with its Xdut line on that tile")
    parser.add_argument("deck", help="bench deck, such as benches/sizer.sp")
    parser.add_argument("--tile", required=True, help="build folder of a compiled tile, such as build/hub8x8")
    arguments = parser.parse_args()
    deck = Path(arguments.deck)
    try:
        if not deck.is_file():
            raise TileError(f"{deck} is missing")
        text = placed(deck.read_text(), read_tile(arguments.tile),
                      f"{COMMAND} {arguments.deck} --tile {arguments.tile}")
    except TileError as problem:
        sys.exit(f"deck_for_tile: {problem}")
    path = Path(arguments.tile) / deck.name
    path.write_text(text)
    print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
