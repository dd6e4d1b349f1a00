"""Sizes files: read, check and describe"""

import json
from pathlib import Path

from .tech import MODEL_RANGE

FORMAT = "argsizer-sizes-1"

# Device kind of every sized device, by cell
DEVICE_KINDS = {
    "gaincell": {
        "mw": "sg13_hv_nmos",
        "ms": "sg13_hv_nmos",
        "mr": "sg13_hv_nmos",
    },
}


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
        for device, kind in kinds.items():
            sizes = entry["devices"].get(device)
            if not isinstance(sizes, dict):
                raise SizesError(f"{where}: {cell}.{device} is missing")
            for key in ("w_um", "l_um"):
                check_dimension(sizes.get(key), kind, key[0], f"{where}: {cell}.{device}.{key}")
    return cells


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
