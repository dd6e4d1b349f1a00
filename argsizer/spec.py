"""Specification files"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .tech import PROCESSES, KitError, check_kit

TOP_KEYS = ("kit", "words", "bits", "vdd", "clock_period_ns", "hold_us", "hold_temp", "corner")
CORNER_KEYS = ("name", "process", "vdd", "temp")


class SpecError(ValueError):
    """A specification file that cannot be used"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    words: int
    bits: int
    vdd: float
    clock_period_ns: float
    hold_us: float
    hold_temp: float
    corners: tuple[Corner, ...]


def load_spec(path):
    """Read a specification file and return it as a Spec."""
    path = Path(path)

    # Read and parse
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise SpecError(f"{path}: specification file not found") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot read specification file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not valid TOML, the file is not UTF-8 text") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(garbled(path, text, str(error))) from None
    return check_spec(data, path)


def garbled(path, text, message):
    """Name the key on the line that tomllib refused, when the line has one."""
    found = re.search(r" \(at line (\d+), column \d+\)$", message)
    if not found:
        return f"{path}: not valid TOML: {message}"
    lines = text.splitlines()
    number = int(found.group(1))
    line = lines[number - 1].strip() if number <= len(lines) else ""
    key = line.split("=", 1)[0].strip() if "=" in line and not line.startswith(("#", "[")) else ""
    where = f"{path}: {key}" if key else str(path)
    return f"{where}: not valid TOML at line {found.group(1)}: {message[:found.start()]}"


def check_spec(data, path):
    """Check a parsed specification and return it as a Spec."""
    where = str(path)
    check_keys(data, TOP_KEYS, where)

    # Check the kit
    kit = data["kit"]
    if not isinstance(kit, str):
        raise SpecError(f"{where}: kit: expected a kit name, found {kit!r}")
    try:
        check_kit(kit)
    except KitError as error:
        raise SpecError(f"{where}: kit: {error}") from None

    # Check the corners
    corners = data["corner"]
    if not isinstance(corners, list) or not corners or not all(isinstance(entry, dict) for entry in corners):
        raise SpecError(f"{where}: corner: expected one or more [[corner]] tables")
    checked = []
    for number, entry in enumerate(corners, 1):
        checked.append(check_corner(entry, f"{where}: corner {number}"))
    names = [corner.name for corner in checked]
    for name in names:
        if names.count(name) > 1:
            raise SpecError(f"{where}: corner.name: '{name}' is named twice")

    return Spec(
        path=Path(path),
        kit=kit,
        words=whole(data["words"], f"{where}: words"),
        bits=whole(data["bits"], f"{where}: bits"),
        vdd=positive(data["vdd"], "V", f"{where}: vdd"),
        clock_period_ns=positive(data["clock_period_ns"], "ns", f"{where}: clock_period_ns"),
        hold_us=positive(data["hold_us"], "us", f"{where}: hold_us"),
        hold_temp=temperature(data["hold_temp"], f"{where}: hold_temp"),
        corners=tuple(checked),
    )


def check_corner(entry, where):
    """Check one [[corner]] table and return it as a Corner."""
    name = entry.get("name")
    if isinstance(name, str) and name:
        where = f"{where} ('{name}')"
    check_keys(entry, CORNER_KEYS, where, prefix="corner.")
    if not isinstance(name, str) or not name:
        raise SpecError(f"{where}: corner.name: expected a corner name, found {name!r}")
    process = entry["process"]
    if process not in PROCESSES:
        raise SpecError(f"{where}: corner.process: expected one of {', '.join(PROCESSES)}, found {process!r}")
    return Corner(
        name=name,
        process=process,
        vdd=positive(entry["vdd"], "V", f"{where}: corner.vdd"),
        temp=temperature(entry["temp"], f"{where}: corner.temp"),
    )


def check_keys(table, known, where, prefix=""):
    """Raise SpecError for the first unknown or missing key of a table."""
    for key in table:
        if key not in known:
            raise SpecError(f"{where}: {prefix}{key}: unknown key")
    for key in known:
        if key not in table:
            raise SpecError(f"{where}: {prefix}{key}: missing key")


def whole(value, where):
    """Return value if it is a whole number above zero."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SpecError(f"{where}: expected a whole number above 0, found {value!r}")
    return value


def positive(value, unit, where):
    """Return value as a float if it is a finite number above zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise SpecError(f"{where}: expected a number above 0 {unit}, found {value!r}")
    return float(value)


def temperature(value, where):
    """Return value as a float if it is a finite temperature in C."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: expected a temperature in C, found {value!r}")
    return float(value)
