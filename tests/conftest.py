"""Shared helpers for the argsizer tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HAND_SIZES = ROOT / "specs" / "hand_sizes.json"


def build(out, words=16, bits=8, sizes=HAND_SIZES):
    """Compile a tile and run its Makefile; return the build folder."""
    from argsizer.tile import compile_tile

    compile_tile(words, bits, sizes, out)
    print(f"built {out.name}: running its Makefile")
    subprocess.run(["make", "-s", "-C", str(out), f"PYTHON={sys.executable}"],
                   check=True, capture_output=True, text=True)
    return out


@pytest.fixture(scope="session")
def hub16x8(tmp_path_factory):
    return build(tmp_path_factory.mktemp("first") / "hub16x8")


def run_on_stand_in(deck, folder, stand_in, vdd, period_ns=None, extra=""):
    """Run a bench deck as signoff lays it out, on a stand-in tile, with the row's parameters appended."""
    title, body = deck.read_text().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if line.strip().lower() != ".end")
    tail = f".param vdd={vdd}\n" + (f".param period_ns={period_ns}\n" if period_ns else "")
    tail += ".param " + " ".join(f"signoff_spare{n}=0" for n in range(3)) + "\n.end\n"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "standin.sp").write_text(stand_in)
    (folder / "run.sp").write_text(f"* {title}\n.param vdd={vdd}\n.include standin.sp\n{body}\n{extra}{tail}")
    print(f"running {deck.name} on the stand-in, period_ns {period_ns or 'default'}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode or re.search(r"(?m)^\s*Error|failed!|Timestep too small", log):
        raise RuntimeError(f"{deck.name} did not run cleanly:\n" + log[-2000:])


def read_columns(path):
    """Every column of a wrdata file with vector names, by name."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}
