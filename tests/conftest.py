"""Shared helpers for the argsizer tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HAND_SIZES = ROOT / "tests" / "cases" / "hand_sizes.json"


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


@pytest.fixture(scope="session")
def sized_hub16x8(tmp_path_factory):
    """hub16x8 sized from its specification once per session: the sizes document and its path."""
    import json

    from argsizer.cli import main

    out = tmp_path_factory.mktemp("sized") / "sizes.json"
    print("sizing hub16x8 from specs/hub16x8.toml")
    assert main(["size", "--spec", str(ROOT / "specs" / "hub16x8.toml"), "--out", str(out)]) == 0
    return json.loads(out.read_text()), out


# Bench timing: EN rises at 10 ns and the first rising CLK edge comes three cycles later
EN_AT = 10.0
LEAD_CYCLES = 3

# Stand-in wake: READY rises this long after EN, about as on the schematic at tt
WAKE = 7.5


def first_edge(period):
    """First rising CLK edge of a bench deck in ns, at a period in ns."""
    return EN_AT + LEAD_CYCLES * period


def stand_in_subcircuit(tile="hub16x8"):
    """The .subckt line of a stand-in tile, with its ports in the tile's order."""
    return (f".subckt {tile} CLK WE RE EN " + " ".join(f"D{bit}" for bit in range(8)) + " "
            + " ".join(f"Q{bit}" for bit in range(8)) + " READY VDD VSS")


def wake(vdd, delay=WAKE):
    """Lines of a stand-in's always-on part, as the tile behaves at its ports.

    READY rises delay ns after EN and falls with it.  The node enabled is 0
    while EN is low and 1 once it is high, and held() multiplies the
    stand-in's state by it, so the state is reset while EN is low.  wei and
    rei are WE and RE clamped low until READY is high.
    """
    return [
        "* Delay EN through a matched lossless line",
        f"Twake EN VSS en_late VSS z0=1k td={delay}n",
        "Rwake en_late VSS 1k",
        "Bready READY VSS v=min(v(EN), v(en_late))",
        f"Benabled enabled VSS v=min(max(v(EN)/{vdd}, 0), 1)",
        f"Bwei wei VSS v=v(WE)*min(max(v(READY)/{vdd}, 0), 1)",
        f"Brei rei VSS v=v(RE)*min(max(v(READY)/{vdd}, 0), 1)",
    ]


def held(net, wave):
    """Lines of a stand-in net that plays a wave while EN is high and is held at 0 while it is low.

    The wave is a list of PWL points in ns, or the value of a SPICE source such as pulse(...).
    """
    source = wave if isinstance(wave, str) else f"pwl({pwl(wave)})"
    return [f"V{net}_played {net}_played VSS {source}", f"B{net} {net} VSS v=v({net}_played)*v(enabled)"]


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


def pwl(points):
    """PWL pairs of (time in ns, value)."""
    return " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)


def value_at(points, at):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


def write_wrdata(path, columns, stop, garble=None, damage=("e-", "e-x")):
    """A data file as wrdata writes it, at every breakpoint of the waveforms."""
    times = sorted({time for points in columns.values() for time, _ in points if 0 < time < stop} | {stop})
    lines = [" ".join(["time", "time"] + list(columns))]
    for time in times:
        values = [time * 1e-9, time * 1e-9] + [value_at(points, time) for points in columns.values()]
        lines.append(" ".join(f"{value:.8e}" for value in values))
    if garble:
        lines[garble] = lines[garble].replace(*damage, 1)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote a {path.name} of {len(times)} time points and {len(columns)} vectors")


def run_post(post, folder, arguments=()):
    """Run a post script on a run folder as signoff does; return the result and its figures."""
    result = subprocess.run([sys.executable, str(post.relative_to(ROOT)), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    print(f"{post.stem} exit {result.returncode}", figures, result.stderr.strip())
    return result, figures
