"""Always-on part: clamps, reset release and READY latch, simulated alone"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from argsizer.sizing import load_sizes
from argsizer.tile import Tile

from conftest import HAND_SIZES

BITS = 8
PORTS = (["EN", "CLK", "WE", "RE", "CLKI", "WEI", "REI", "RST", "READY", "PW0", "PR0"]
         + [f"QI{bit}" for bit in range(BITS)] + [f"Q{bit}" for bit in range(BITS)] + ["VDDP", "VDD", "VSS"])
OUTPUTS = ["CLKI", "WEI", "REI", "READY"] + [f"Q{bit}" for bit in range(BITS)]


@pytest.fixture(scope="module")
def cell():
    tile = Tile("hub16x8", 16, BITS, load_sizes(HAND_SIZES))
    assert tuple(tile.power.ports) == tuple(PORTS)
    return tile.power.netlist()


def run(folder, cell, sources, analysis, measures):
    """Run the always-on cell on its own at tt, 27 C, 3.3 V; return the printed figures."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    loads = "\n".join(f"C{net} {net} 0 10f" for net in OUTPUTS + ["RST"])
    deck = "\n".join([
        "always-on cell alone",
        ".lib cornerMOShv.lib mos_tt",
        ".temp 27",
        cell,
        "Xon " + " ".join(PORTS) + " always_on",
        "Vvss VSS 0 0",
        sources,
        loads,
        analysis,
        ".control",
        "run",
        measures,
        ".endc",
        ".end",
        "",
    ])
    (folder / "cell.sp").write_text(deck)
    print(f"running the always-on cell in {folder.name}")
    result = subprocess.run(["ngspice", "-b", "cell.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=os.environ | {"PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    if result.returncode or re.search(r"(?m)^\s*Error|failed!|Timestep too small", log):
        raise RuntimeError("the always-on cell did not run cleanly:\n" + log[-2000:])
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log):
        figures[name] = float(value)
    return figures


def test_a_middle_level_on_every_vddp_input_draws_no_current_while_en_is_low(cell, tmp_path):
    # Hold every input the periphery drives at half VDD, with VDDP there too
    middle = " ".join(["PW0", "PR0", "VDDP"] + [f"QI{bit}" for bit in range(BITS)])
    sources = "\n".join(["Vvdd VDD 0 3.3", "Ven EN 0 0", "Vclk CLK 0 3.3", "Vwe WE 0 3.3", "Vre RE 0 3.3"]
                        + [f"V{net} {net} 0 1.65" for net in middle.split()])
    prints = "\n".join(f"let level_{net.lower()} = v({net.lower()})\nprint level_{net.lower()}"
                       for net in OUTPUTS + ["RST"])
    figures = run(tmp_path, cell, sources, ".op", "let supply = -i(vvdd)\nprint supply\n" + prints)
    print(f"VDD current {figures['supply'] * 1e9:.3f} nA with EN low and VDDP inputs at 1.65 V")
    assert abs(figures["supply"]) < 1e-9
    for net in OUTPUTS:
        assert figures[f"level_{net.lower()}"] < 0.01, net
    assert figures["level_rst"] > 3.29


def test_reset_falls_once_vddp_is_up_and_ready_waits_for_both_pointers(cell, tmp_path):
    # EN rises at 5 ns with VDDP already up; PR0 rises only at 20 ns; EN falls at 40 ns
    sources = "\n".join([
        "Vvdd VDD 0 3.3", "Vvddp VDDP 0 pwl(0 0 5n 0 8n 3.3)", "Ven EN 0 pwl(0 0 5n 0 5.2n 3.3 40n 3.3 40.2n 0)",
        "Vclk CLK 0 pulse(0 3.3 1n 0.2n 0.2n 2n 5n)", "Vwe WE 0 3.3", "Vre RE 0 3.3",
        "Vpw0 PW0 0 3.3", "Vpr0 PR0 0 pwl(0 0 20n 0 20.2n 3.3)",
    ] + [f"Vqi{bit} QI{bit} 0 {3.3 if bit % 2 else 0}" for bit in range(BITS)])
    measures = "\n".join([
        "meas tran rst_fall when v(rst)=1.65 fall=1",
        "meas tran ready_rise when v(ready)=1.65 rise=1",
        "meas tran ready_fall when v(ready)=1.65 fall=1",
        "meas tran rst_rise when v(rst)=1.65 rise=1 from=30n",
        "meas tran wei_rise when v(wei)=1.65 rise=1",
        "meas tran q1_high find v(q1) at=30n",
        "meas tran q0_high find v(q0) at=30n",
        "meas tran q1_low find v(q1) at=45n",
        "meas tran clki_after find v(clki) at=47n",
    ])
    figures = run(tmp_path, cell, sources, ".tran 0.1n 50n uic", measures)
    print({name: figures[name] for name in ("rst_fall", "ready_rise", "ready_fall", "rst_rise", "wei_rise")})
    assert 8e-9 < figures["rst_fall"] < 15e-9
    assert 20e-9 < figures["ready_rise"] < 22e-9
    assert 20e-9 < figures["wei_rise"] < 23e-9
    assert 40e-9 < figures["ready_fall"] < 41e-9
    assert 40e-9 < figures["rst_rise"] < 42e-9
    assert figures["q1_high"] > 3.2 and figures["q0_high"] < 0.1
    assert figures["q1_low"] < 0.1 and figures["clki_after"] < 0.1


def test_decoupling_fills_the_room_a_shorter_header_leaves():
    document = json.loads(HAND_SIZES.read_text())
    devices = document["cells"]["always_on"]["devices"]
    fingers = {}
    for header in (43, 13):
        devices["header_p"]["fingers"] = header
        fingers[header] = Tile("hub16x8", 16, BITS, document["cells"]).decap_fingers
    print(f"decoupling fingers with a header of 43 and of 13 fingers: {fingers[43]} and {fingers[13]}")
    finger_um = devices["header_p"]["l_um"] + 0.38
    decap_um = devices["decap_n"]["l_um"] + 0.38
    assert fingers[13] >= fingers[43] + int(30 * finger_um / decap_um) - 1
