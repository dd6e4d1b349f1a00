"""Gain cell netlist and footprint"""

import json

import pytest

from argsizer.cells.gaincell import GainCell
from conftest import HAND_SIZES


def hand_devices():
    return json.loads(HAND_SIZES.read_text())["cells"]["gaincell"]["devices"]


def test_netlist_has_three_devices_with_ports_and_sizes():
    lines = GainCell(hand_devices()).netlist().splitlines()
    assert lines[0] == ".subckt gaincell WWL WBL RWL RBL VSS"
    assert lines[-1] == ".ends"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 3
    by_name = {fields[0]: fields for fields in devices}
    assert by_name["XMw"][1:6] == ["WBL", "WWL", "SN", "VSS", "sg13_hv_nmos"]
    assert by_name["XMs"][1:6] == ["X", "SN", "VSS", "VSS", "sg13_hv_nmos"]
    assert by_name["XMr"][1:6] == ["RBL", "RWL", "X", "VSS", "sg13_hv_nmos"]
    assert by_name["XMw"][6:8] == ["w=0.3u", "l=1u"]
    assert by_name["XMs"][6:8] == ["w=1u", "l=0.45u"]
    assert by_name["XMr"][6:8] == ["w=1u", "l=0.45u"]


def test_write_length_follows_sizes():
    devices = hand_devices()
    devices["mw"] = {"w_um": 0.3, "l_um": 0.45}
    short = GainCell(devices)
    long = GainCell(hand_devices())
    assert "l=0.45u" in short.netlist().splitlines()[1]
    assert long.footprint().height_um - short.footprint().height_um == pytest.approx(0.55)


def test_footprint_pins_lie_inside_the_cell():
    footprint = GainCell(hand_devices()).footprint()
    print(f"gaincell {footprint.width_um} x {footprint.height_um} um")
    assert set(footprint.pins) == {"WBL", "RBL", "VSS"}
    for name, pin in footprint.pins.items():
        assert 0 <= pin["x_um"] <= footprint.width_um, name
        assert 0 <= pin["y_um"] <= footprint.height_um, name


def test_unequal_storage_and_read_widths_step_clear_of_both_gates():
    for ms_w, mr_w in ((1.0, 0.3), (0.3, 1.0)):
        devices = hand_devices()
        devices["ms"]["w_um"], devices["mr"]["w_um"] = ms_w, mr_w
        cell = GainCell(devices)
        bands = cell.bands()
        lower_strip = next(box for box in cell.drawing().boxes if box[0] == "Activ")
        step = lower_strip[4]
        print(f"Ms {ms_w} um, Mr {mr_w} um: step at {step} nm")
        assert bands["rwl"][0] - bands["ms_gate"][1] == 300
        if ms_w > mr_w:
            assert step - bands["ms_gate"][1] == 230
        else:
            assert bands["rwl"][0] - step == 230
