"""Run statistics of signoff run folders"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pandas

TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")

# Lines of ngspice 45's `rusage all` that the table reads, by column
STATISTICS = {
    "newton_iterations": ("Total iterations", int),
    "accepted_points": ("Accepted timepoints", int),
    "rejected_points": ("Rejected timepoints", int),
    "elapsed_s": ("Total elapsed time (seconds)", float),
}

# Log lines that make a run's figures worthless
ERRORS = re.compile(r"^[ \t]*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|unable to open", re.I | re.M)

COLUMNS = ["bench", "corner", "transistors", "nmos", "pmos", "newton_iterations",
           "accepted_points", "rejected_points", "cpu_s", "elapsed_s"]


class RunStatsError(ValueError):
    """A run folder, deck or log that gives no statistics"""


def count_transistors(text, name="netlist"):
    """Instances of each kit transistor in a flat netlist, by model name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Find the subcircuits the netlist defines
    defined = {line.split()[1].lower() for line in lines if re.match(r"\s*\.subckt\s+\S", line, re.I)}

    # Count device lines by the name before their parameters
    counts = dict.fromkeys(TRANSISTORS, 0)
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            continue
        model = positional[-1].lower()
        if model in counts:
            counts[model] += 1
        elif model in defined:
            raise RunStatsError(f"{name}: {words[0]} instantiates subcircuit {model}; "
                                "the count needs a flat netlist")
    if not sum(counts.values()):
        raise RunStatsError(f"{name}: no instance of {', '.join(TRANSISTORS)}")
    return counts


def check_log(text, name="log"):
    """Raise on the first ngspice error in a log."""
    found = ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise RunStatsError(f"{name}: ngspice failed: {line[:200]}")


def parse_statistics(text, name="log"):
    """Newton iterations, accepted and rejected time points and elapsed seconds from `rusage all`."""
    figures = {}
    for column, (label, kind) in STATISTICS.items():
        found = re.findall(rf"^{re.escape(label)} = (.*)$", text, re.M)
        if not found:
            raise RunStatsError(f"{name}: no line '{label} = ...'; was `rusage all` run?")
        if len(found) > 1:
            raise RunStatsError(f"{name}: {len(found)} lines '{label} = ...', expected one")
        figures[column] = number(found[0].strip(), kind, f"{name}: {label}")
    return figures


def number(text, kind, where):
    """A count or a time of zero or more, or an error naming where it was read."""
    pattern = r"\d+" if kind is int else r"\d+(\.\d*)?([eE][-+]?\d+)?"
    if not re.fullmatch(pattern, text):
        raise RunStatsError(f"{where}: expected a {'whole ' if kind is int else ''}number, found '{text}'")
    value = kind(text)
    if not math.isfinite(value):
        raise RunStatsError(f"{where}: expected a finite number, found '{text}'")
    return value


def add_rusage(deck, name="deck"):
    """The deck with `rusage all` after its run, or with a control block that runs and prints it."""
    lines = deck.splitlines()
    lowered = [line.strip().lower() for line in lines]

    # Append after the one run of a control block
    if ".control" in lowered:
        start = lowered.index(".control")
        end = lowered.index(".endc", start) if ".endc" in lowered[start:] else None
        if end is None:
            raise RunStatsError(f"{name}: .control block has no .endc")
        runs = [index for index in range(start, end) if lowered[index] == "run"]
        if len(runs) != 1:
            raise RunStatsError(f"{name}: expected one 'run' line in the .control block, found {len(runs)}")
        lines.insert(runs[0] + 1, "rusage all")
        return "\n".join(lines) + "\n"

    # Add a control block before .end; the deck's .tran stays
    if not any(line.startswith(".tran") for line in lowered):
        raise RunStatsError(f"{name}: no .control block and no .tran line")

    # Quit before the batch run, which a .meas or .print card would start a second time
    block = [".control", "run", "rusage all", "quit", ".endc"]
    if ".end" in lowered:
        end = len(lowered) - 1 - lowered[::-1].index(".end")
        lines[end:end] = block
    else:
        lines += block + [".end"]
    return "\n".join(lines) + "\n"


def locate(folder):
    """Bench, corner, deck, netlist and start-up file of a signoff run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunStatsError(f"{folder}: run folder not found")
    if len(folder.resolve().parents) < 4:
        raise RunStatsError(f"{folder}: not a run folder of the form RUN/spec/BENCH/CORNER")
    spiceinit = folder.resolve().parents[2] / "spice" / ".spiceinit"
    for path in (folder / "run.sp", folder / "cells.spice", spiceinit):
        if not path.is_file():
            raise RunStatsError(f"{folder}: {path} not found")
    return folder.resolve().parent.name, folder.name, spiceinit


def simulate(folder, work):
    """Copy one run folder into work, run it with `rusage all` and return its row."""
    folder = Path(folder)
    bench, corner, spiceinit = locate(folder)
    counts = count_transistors((folder / "cells.spice").read_text(), str(folder / "cells.spice"))

    # Copy the folder, the start-up file and the deck with rusage
    target = Path(work) / bench / corner
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(folder, target)
    setup = spiceinit.read_text().rstrip("\n").split("\n")
    if "set num_threads=1" not in setup:
        setup.append("set num_threads=1")
    (target / ".spiceinit").write_text("\n".join(setup) + "\n")
    (target / "run.sp").write_text(add_rusage((folder / "run.sp").read_text(), str(folder / "run.sp")))

    # Run ngspice on one thread and take its CPU time from the kernel
    print(f"runstats: running {bench} at {corner} in {target}", flush=True)
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(target.resolve()),
                                "OMP_NUM_THREADS": "1"}
    log_path = target / "run.log"
    with open(log_path, "w") as log:
        # Without stdbuf a message on stderr can land in the middle of a printed number
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=target, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    check_log(text, str(log_path))
    if process.returncode:
        raise RunStatsError(f"{log_path}: ngspice exited with code {process.returncode}")
    figures = parse_statistics(text, str(log_path))

    nmos = counts["sg13_hv_nmos"] + counts["sg13_lv_nmos"]
    pmos = counts["sg13_hv_pmos"] + counts["sg13_lv_pmos"]
    row = {"bench": bench, "corner": corner, "transistors": nmos + pmos, "nmos": nmos, "pmos": pmos,
           **figures, "cpu_s": round(usage.ru_utime + usage.ru_stime, 2)}
    return {column: row[column] for column in COLUMNS}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m argsizer.runstats",
        description="Run signoff run folders again with `rusage all` and tabulate their statistics. "
                    "cpu_s is the kernel's user and system time of the ngspice process; elapsed_s is "
                    "ngspice's own 'Total elapsed time', the wall clock in this build.")
    parser.add_argument("folders", nargs="+", help="run folders, such as build/signoff/hub16x8.sim.idle/spec/idle/tt")
    parser.add_argument("--work", default="build/runstats", help="folder for the copies; each copy is emptied first")
    parser.add_argument("--csv", help="also write the table to this CSV file")
    arguments = parser.parse_args(argv)

    rows = []
    try:
        for folder in arguments.folders:
            rows.append(simulate(folder, arguments.work))
    except (RunStatsError, OSError) as error:
        print(f"runstats: error: {error}", file=sys.stderr)
        return 2

    table = pandas.DataFrame(rows, columns=COLUMNS)
    print(table.to_string(index=False))
    if arguments.csv:
        table.to_csv(arguments.csv, index=False)
        print(f"runstats: wrote {arguments.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
