"""Transistors of the periphery cells"""

from dataclasses import dataclass

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
BULKS = {"nmos": "VSS", "pmos": "VDD"}


@dataclass(frozen=True)
class Device:
    """One transistor finger; sizes in um."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w_um: float
    l_um: float

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {BULKS[self.kind]} "
                f"{MODELS[self.kind]} w={self.w_um:g}u l={self.l_um:g}u ng=1")


def fingers(name, kind, drain, gate, source, size):
    """Return the fingers of one sized device, one Device each.

    Fingers alternate their drain and source, so that neighbours share a
    diffusion when they are drawn in one strip.
    """
    count = size.get("fingers", 1)
    if count == 1:
        return [Device(name, kind, drain, gate, source, size["w_um"], size["l_um"])]
    devices = []
    for index in range(count):
        ends = (drain, source) if index % 2 == 0 else (source, drain)
        devices.append(Device(f"{name}_{index}", kind, ends[0], gate, ends[1],
                              size["w_um"], size["l_um"]))
    return devices


class DeviceList(list):
    """Devices of one cell, each added by its key in the cell's sizes"""

    def __init__(self, sizes):
        super().__init__()
        self.sizes = sizes

    def add(self, name, kind, drain, gate, source, key):
        self.extend(fingers(name, kind, drain, gate, source, self.sizes[key]))


def netlist(name, ports, devices):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device.line() for device in devices]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
