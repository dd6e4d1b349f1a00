"""Stored 1 against the hand calculation: word-line level minus the body-affected threshold"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import HAND_SIZES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import write_post  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

VDD = 3.3
# Threshold current of the kit notes, 100 nA at W/L = 1/0.45, per square
THRESHOLD_PER_SQUARE = 100e-9 * 0.45
# Word-line edges of the extracted tile at tt, 10 to 90 % (pointer notes)
RISE, FALL = 0.26e-9, 0.21e-9
START, HIGH = 1e-9, 10e-9


def run(folder, deck):
    """Run a deck at tt with the kit's models, one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.parents[2]), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=environment)
    log = result.stdout + result.stderr
    if result.returncode or "Error" in log:
        raise RuntimeError("ngspice did not run cleanly:\n" + log[-2000:])
    return log


def hand_stored_one(folder, mw):
    """Source level at which Mw, gate and drain at VDD, passes only its threshold current.

    That level is VWWL minus the threshold at its own source bias, which the
    kit notes define by current.  A DC sweep of the one device gives it.
    """
    current = THRESHOLD_PER_SQUARE * mw["w_um"] / mw["l_um"]
    log = run(folder, f"""hand calculation of the stored 1
.lib cornerMOShv.lib mos_tt
.temp 27
X1 d d s 0 sg13_hv_nmos w={mw['w_um']}u l={mw['l_um']}u ng=1
Vd d 0 {VDD}
Vs s 0 0
.dc Vs 1.0 3.0 1m
.control
run
let drain = -i(Vd)
meas dc stored when drain={current} fall=1
.endc
.end
""")
    found = re.search(r"^stored\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RuntimeError("the threshold sweep printed no level:\n" + log[-2000:])
    return float(found.group(1))


def written_one(folder, build):
    """Write a 1 into one gain cell through the word-line edges of the tile; sample as the write bench does."""
    shutil.copy(build / "gaincell.spice", folder / "gaincell.spice")
    rise, fall = RISE / 0.8, FALL / 0.8
    run(folder, f"""one write of a 1
.lib cornerMOShv.lib mos_tt
.temp 27
.include gaincell.spice
X1 WWL WBL 0 RBL 0 gaincell
Vwbl WBL 0 {VDD}
Vrbl RBL 0 {VDD}
Vwwl WWL 0 pwl(0 0 {START} 0 {START + rise} {VDD} {START + HIGH} {VDD} {START + HIGH + fall} 0)
.ic v(x1.sn)=0
.save v(WWL) v(x1.sn)
.tran 10p {START + HIGH + 3e-9} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata cell.txt all
.endc
.end
""")
    table = write_post.read_table(folder / "cell.txt", ["wwl", "x1.sn"])
    time, line, node = table["time"], table["wwl"], table["x1.sn"]
    raised = write_post.crossing(time, line, VDD / 2, True, time[0], "WWL")
    closed = write_post.crossing(time, line, 0.1 * VDD, False, raised, "WWL")
    opened = write_post.crossing(time, line, 0.1 * VDD, True, time[0], "WWL")
    return write_post.value_at(time, node, closed), write_post.value_at(time, node, opened)


def test_stored_one_is_the_word_line_minus_the_body_affected_threshold(tmp_path, hub16x8):
    mw = json.loads(HAND_SIZES.read_text())["cells"]["gaincell"]["devices"]["mw"]
    (tmp_path / "dc").mkdir()
    (tmp_path / "write").mkdir()
    hand = hand_stored_one(tmp_path / "dc", mw)
    sampled, at_the_rise = written_one(tmp_path / "write", hub16x8)
    print(f"hand calculation {hand:.3f} V, sampled at the falling 10 % point {sampled:.3f} V, "
          f"at the rising one {at_the_rise:.3f} V")

    # The threshold at a 2 V source bias is near 1 V, so the hand figure
    # stands well above the 0.5 V threshold at no bias
    assert 2.0 < hand < 2.6

    # The word line's fall pulls the node down by its overlap charge, which
    # the hand calculation leaves out; a sample on the wrong edge reads 0 V
    assert sampled == pytest.approx(hand, abs=0.25)
    assert sampled < hand
    assert abs(at_the_rise - hand) > 1.0
