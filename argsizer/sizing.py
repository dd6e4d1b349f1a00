"""Sizes files: read, check and describe"""

import json
from pathlib import Path

from .tech import MODEL_RANGE

FORMAT = "argsizer-sizes-1"

# Device kind of every sized device, by cell
N, P = "sg13_hv_nmos", "sg13_hv_pmos"
DEVICE_KINDS = {
    "gaincell": {"mw": N, "ms": N, "mr": N},
    "tspc": {
        "m1": P, "m2": P, "m3": N, "m4": P, "m5": N, "m6": N, "m7": P, "m8": N, "m9": P, "m10": N,
        "reset_n": N, "reset_p": P, "keep_n": N, "keep_p": P, "keep_clock_n": N, "keep_clock_p": P,
        "clock_n": N, "clock_p": P,
    },
    "wwl_driver": {"nand_n": N, "nand_p": P, "final_n": N, "final_p": P},
    "rwl_driver": {"nand_n": N, "nand_p": P, "final_n": N, "final_p": P},
    "pointer_head": {
        f"{stage}_{kind}": (N if kind == "n" else P)
        for stage in ("reset_inv", "reset_buf", "clock_inv", "latch", "latch_inv", "latch_keep",
                      "gate", "clock", "window_nand", "window")
        for kind in ("n", "p")
    },
    "column": {
        "latch_n": N, "latch_p": P, "latch_keep_n": N, "latch_keep_p": P, "write_n": N, "write_p": P,
        "precharge_p": P, "keep_p": P, "keep_n": N, "sense_n": N, "sense_p": P, "hold_n": N, "hold_p": P,
    },
    "column_register": {
        "m1": P, "m2": P, "m3": N, "m4": P, "m5": N, "m6": N, "m7": P, "m8": N, "m9": P, "m10": N,
        "keep_n": N, "keep_p": P, "keep_clock_n": N, "keep_clock_p": P, "clock_n": N, "clock_p": P,
        "reset_n": N, "reset_p": P,
    },
    "column_head": {
        f"{stage}_{kind}": (N if kind == "n" else P)
        for stage in ("clock_inv", "latch", "latch_inv", "latch_keep", "gate", "data_clock", "output_clock",
                      "precharge_clock", "delay", "precharge_nand", "write_nand", "write_clock", "reset_inv",
                      "reset_buf")
        for kind in ("n", "p")
    },
    "always_on": {
        **{f"{stage}_{kind}": (N if kind == "n" else P)
           for stage in ("en_inv", "en_buf", "gate_drive", "sense_nand", "release_inv", "release_delay",
                         "reset_nand", "reset_inv", "set_nand", "latch_nand", "ready_buf", "clock_nand",
                         "clock_buf", "enable_nand", "enable_buf", "output_nand", "output_buf")
           for kind in ("n", "p")},
        "header_p": P, "decap_n": N,
    },
}

# Devices that a cell may leave out, all of a group or none: the write
# driver's taper between its NAND and its final stage
OPTIONAL_GROUPS = {"wwl_driver": [("inv1_n", "inv1_p", "inv2_n", "inv2_p")]}

# The final write stage is one or two devices per polarity, wide enough
# that a twentieth of it is still a legal device (design review, findings
# 5 and 18)
FINAL_STAGE = {"cell": "wwl_driver", "devices": ("final_n", "final_p"), "most_fingers": 2, "least_total_um": 6.0}


class SizesError(ValueError):
    """A sizes file that cannot be used"""


def load_sizes(path):
    """Read a sizes file and return its cells after checking every device."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"{path}: sizes file not found") from None
    except OSError as error:
        raise SizesError(f"{path}: cannot read sizes file ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: not valid JSON at line {error.lineno}: {error.msg}") from None
    return check_sizes(data, str(path))


def check_sizes(data, where="sizes"):
    """Check a parsed sizes document and return its 'cells' table."""
    if not isinstance(data, dict):
        raise SizesError(f"{where}: expected a JSON object at the top")
    if data.get("format") != FORMAT:
        raise SizesError(f"{where}: format must be '{FORMAT}', found {data.get('format')!r}")
    cells = data.get("cells")
    if not isinstance(cells, dict):
        raise SizesError(f"{where}: missing 'cells' table")
    for cell, kinds in DEVICE_KINDS.items():
        entry = cells.get(cell)
        if not isinstance(entry, dict) or not isinstance(entry.get("devices"), dict):
            raise SizesError(f"{where}: cell '{cell}' has no 'devices' table")
        present = entry["devices"]
        wanted = dict(kinds)
        for group in OPTIONAL_GROUPS.get(cell, []):
            found = [device for device in group if device in present]
            if found and len(found) < len(group):
                missing = next(device for device in group if device not in present)
                raise SizesError(f"{where}: {cell}.{missing} is missing; {', '.join(group)} come all or none")
            wanted.update({device: (N if device.endswith("_n") else P) for device in found})
        for device, kind in wanted.items():
            sizes = present.get(device)
            if not isinstance(sizes, dict):
                raise SizesError(f"{where}: {cell}.{device} is missing")
            for key in ("w_um", "l_um"):
                check_dimension(sizes.get(key), kind, key[0], f"{where}: {cell}.{device}.{key}")
            check_fingers(sizes.get("fingers", 1), f"{where}: {cell}.{device}.fingers")
    for device in FINAL_STAGE["devices"]:
        check_final_stage(cells[FINAL_STAGE["cell"]]["devices"][device],
                          f"{where}: {FINAL_STAGE['cell']}.{device}")
    return cells


def check_fingers(value, where):
    """Raise SizesError unless value is a whole, positive finger count."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizesError(f"{where}: expected a whole number of fingers, found {value!r}")
    return value


def check_final_stage(sizes, where):
    """Raise SizesError unless the final write stage keeps a legal twentieth."""
    count = sizes.get("fingers", 1)
    if count > FINAL_STAGE["most_fingers"]:
        raise SizesError(f"{where}: {count} fingers; the final write stage is drawn as one or two devices "
                         "per polarity")
    total = count * sizes["w_um"]
    if total < FINAL_STAGE["least_total_um"] - 1e-9:
        raise SizesError(f"{where}: total width {total:g} um is under {FINAL_STAGE['least_total_um']:g} um, "
                         "so a twentieth of the stage would be narrower than a legal device")
    return total


def check_dimension(value, kind, dimension, where):
    """Raise SizesError unless value is a number inside the model's range."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{where}: expected a number in um, found {value!r}")
    low, high = MODEL_RANGE[kind][dimension]
    name = "width" if dimension == "w" else "length"
    if value < low - 1e-9:
        raise SizesError(f"{where}: {name} {value} um is under the {kind} minimum of {low:.2f} um")
    if value > high + 1e-9:
        raise SizesError(f"{where}: {name} {value} um is over the {kind} maximum of {high:.2f} um")
    if abs(value * 200 - round(value * 200)) > 1e-6:
        raise SizesError(f"{where}: {name} {value} um is off the 5 nm grid")
    return value
