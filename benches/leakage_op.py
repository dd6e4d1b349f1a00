"""Operating-point check of the leakage bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from leakage_post import INPUTS, figures
from waveform import Unmeasurable, read_table

# Largest share by which an operating point may differ from its window's mean
TOLERANCE = 0.05

STATES = ("low", "high")
TROUBLE = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|unable to open|no such vector")
PRINTED = re.compile(r"(?m)^i\((\w+)\)\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    pass


def header_of(deck, name="run.sp"):
    """The run deck's lines before its tile instance: title, models, temperature, supply and netlist."""
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"(?i)xdut\s", line):
            if not any(re.match(r"(?i)\.(include|inc|lib)\s", line) for line in lines[:index]):
                raise CheckError(f"{name} loads no models or netlist before Xdut")
            return lines[:index], line
    raise CheckError(f"{name} has no Xdut line")


def point_deck(header, instance, state, vddp):
    """An operating-point deck of one input state with VDDP held at the window's mean."""
    level = "{vdd}" if state == "high" else "0"
    lines = [*header, instance, "Vdd VDD 0 {vdd}", "Ven EN 0 0"]
    lines += [f"V{name} {name.upper()} 0 {level}" for name in INPUTS]
    lines += [f"Vhold xdut.vddp 0 {vddp:.6g}", ".control", "op", "print i(vdd) i(vhold)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_up(folder):
    """The folder of the ngspice start-up file that the run used."""
    parents = folder.resolve().parents
    for place in [folder] + [parents[2] / "spice"] * (len(parents) > 2):
        if (place / ".spiceinit").is_file():
            return place
    raise CheckError(f"{folder}: no .spiceinit in the run folder or in signoff's spice folder")


def operating_point(folder, state, vddp):
    """VDD current in A of one state's operating point, run in the run folder."""
    header, instance = header_of((folder / "run.sp").read_text(), str(folder / "run.sp"))
    deck = folder / f"op_{state}.sp"
    deck.write_text(point_deck(header, instance, state, vddp))
    print(f"leakage_op: operating point with inputs {state} and VDDP held at {vddp:.4f} V", flush=True)
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(start_up(folder).resolve()),
                                "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"op_{state}.log").write_text(log)
    return read_current(log, f"{folder / f'op_{state}.log'}", done.returncode)


def read_current(log, name, code=0):
    """The VDD current of an operating-point log, in A, delivered positive."""
    trouble = TROUBLE.search(log)
    if code or trouble:
        line = trouble.group(0).strip() if trouble else f"exit code {code}"
        raise CheckError(f"{name}: ngspice failed: {line}")
    printed = dict(PRINTED.findall(log))
    if "vdd" not in printed:
        raise CheckError(f"{name}: no line i(vdd) = ...")
    try:
        current = -float(printed["vdd"])
    except ValueError:
        raise CheckError(f"{name}: i(vdd) = {printed['vdd']} is not a number") from None
    if not current > 0:
        raise CheckError(f"{name}: the supply delivers {current:.4g} A")
    return current


def agrees(transient, point, tolerance=TOLERANCE):
    """Whether an operating point's current lies within the tolerance of the transient's."""
    return abs(point / transient - 1) <= tolerance


def check(folder, tolerance=TOLERANCE):
    """Compare each state's window of the run with its operating point; return whether all agree."""
    folder = Path(folder)
    if not (folder / "run.sp").is_file():
        raise CheckError(f"{folder}: no run.sp")
    wanted = ["vdd", "vdd#branch", "xdut.vddp", "en"] + INPUTS
    try:
        transient = figures(read_table(folder / "leakage.txt", wanted))
    except Unmeasurable as problem:
        raise CheckError(str(problem)) from None

    # Hold VDDP at each window's mean, so that only the time derivatives differ
    every = True
    for state in STATES:
        window = transient[f"{state}_ua"] * 1e-6
        point = operating_point(folder, state, transient[f"vddp_{state}_v"])
        ratio = point / window
        verdict = "agrees" if agrees(window, point, tolerance) else "differs"
        print(f"inputs {state}: transient {window * 1e9:.4g} nA, operating point {point * 1e9:.4g} nA, "
              f"ratio {ratio:.4f}, {verdict}")
        every &= verdict == "agrees"
    return every


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/leakage_op.py",
                                     description="Compare each window of a leakage run with an operating point "
                                                 "of the same deck header and netlist, VDDP held at the window's mean.")
    parser.add_argument("folder", help="a run folder holding run.sp and leakage.txt")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest share of difference")
    arguments = parser.parse_args(argv)
    try:
        every = check(arguments.folder, arguments.tolerance)
    except (CheckError, OSError, subprocess.TimeoutExpired) as error:
        print(f"leakage_op: {error}", file=sys.stderr)
        return 2
    print("leakage_op: " + ("both states agree" if every else "a state differs"))
    return 0 if every else 1


if __name__ == "__main__":
    sys.exit(main())
