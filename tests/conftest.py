"""Shared helpers for the argsizer tests"""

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
