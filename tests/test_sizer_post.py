"""Sizer proof post script: ratios, picks and refusals"""

import json
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

POST = ROOT / "benches" / "sizer_post.py"
LIMITS = (0.6667, 1.5)

# Simulated figures in ps, as the sizer bench prints them
SIMULATED = {"wwl_rise_ps": 600.0, "wwl_fall_ps": 500.0, "rwl_rise_ps": 550.0, "rwl_fall_ps": 620.0,
             "clock_ps": 530.0, "precharge_ps": 1900.0, "write_settle_ps": 620.0}


def predictions(wwl_rise=630.0, wwl_fall=550.0, rwl_rise=600.0, rwl_fall=600.0, clock=580.0, precharge=1530.0,
                settle=690.0):
    return {"wwl": {"rise_ps": wwl_rise, "fall_ps": wwl_fall}, "rwl": {"rise_ps": rwl_rise, "fall_ps": rwl_fall},
            "clock": {"write": {"delay_ps": clock}}, "precharge": {"settle_ps": precharge},
            "write_settle": {"fall": {"settle_ps": settle}}}


def run(tmp_path, corner="tt", sizes=None, simulated=None, sizes_text=None, log=None):
    """Write a run folder and a sizes file, run the post script as signoff does; return it and its figures."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    if log is None:
        log = "".join(f"{name} = {value}\n" for name, value in (simulated or SIMULATED).items())
    (folder / "run.log").write_text(log)
    path = tmp_path / "sizes.json"
    if sizes_text is not None:
        path.write_text(sizes_text)
    elif sizes is not False:
        path.write_text(json.dumps({"format": "argsizer-sizes-1", "predictions": sizes or {"tt": predictions()}}))
    result = subprocess.run([sys.executable, str(POST), str(path)], cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner})
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    print(f"exit {result.returncode}: {figures} {result.stderr.strip()}")
    return result, figures


def test_every_row_gets_its_ratio(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert set(figures) == {"wwl_delay_ratio", "rwl_delay_ratio", "clock_delay_ratio", "precharge_ratio",
                            "write_settle_ratio"}


def test_one_ratio_against_a_hand_division(tmp_path):
    # 580 ps predicted over 530 ps simulated; the inverse, 0.914, would fail the check
    _, figures = run(tmp_path)
    assert figures["clock_delay_ratio"] == pytest.approx(580.0 / 530.0, abs=1e-4)
    assert figures["precharge_ratio"] == pytest.approx(1530.0 / 1900.0, abs=1e-4)


@pytest.mark.parametrize("scale", [LIMITS[0] * 1.001, LIMITS[0] * 0.999, LIMITS[1] * 0.999, LIMITS[1] * 1.001])
def test_a_ratio_just_inside_or_past_each_limit_is_printed_as_computed(tmp_path, scale):
    _, figures = run(tmp_path, sizes={"tt": predictions(settle=620.0 * scale)})
    assert figures["write_settle_ratio"] == pytest.approx(scale, abs=1e-4)


@pytest.mark.parametrize("rise, fall, expected", [
    (1.3 * 600, 0.9 * 500, 1.3),     # the rise farther from 1
    (0.9 * 600, 1.3 * 500, 1.3),     # the fall farther from 1
    (0.7 * 600, 1.2 * 500, 0.7),     # under 1 and farther, as a factor
    (1.2 * 600, 0.7 * 500, 0.7),
])
def test_the_worse_of_two_edges_in_either_order(tmp_path, rise, fall, expected):
    _, figures = run(tmp_path, sizes={"tt": predictions(wwl_rise=rise, wwl_fall=fall)})
    assert figures["wwl_delay_ratio"] == pytest.approx(expected, abs=1e-4)


def test_a_factor_under_one_counts_as_far_as_its_inverse(tmp_path):
    # 0.8 is 1.25 the other way, so it is worse than 1.2
    _, figures = run(tmp_path, sizes={"tt": predictions(rwl_rise=0.8 * 550, rwl_fall=1.2 * 620)})
    assert figures["rwl_delay_ratio"] == pytest.approx(0.8, abs=1e-4)


def refused(result, figures, words):
    assert result.returncode != 0
    assert figures == {}
    assert words in result.stderr


def test_a_missing_sizes_file_fails(tmp_path):
    refused(*run(tmp_path, sizes=False), "sizes file not found")


def test_a_garbled_sizes_file_fails(tmp_path):
    refused(*run(tmp_path, sizes_text='{"predictions": {"tt": '), "cannot read the sizes file")


def test_a_corner_missing_from_the_sizes_file_fails(tmp_path):
    refused(*run(tmp_path, corner="ss"), "no predictions at corner ss")


def test_a_prediction_missing_from_the_sizes_file_fails(tmp_path):
    sizes = predictions()
    del sizes["precharge"]["settle_ps"]
    refused(*run(tmp_path, sizes={"tt": sizes}), "no prediction precharge.settle_ps")


@pytest.mark.parametrize("value", [0.0, -5.0, None])
def test_a_prediction_of_zero_or_nothing_fails(tmp_path, value):
    refused(*run(tmp_path, sizes={"tt": predictions(clock=value)}), "clock.write.delay_ps")


def test_a_measurement_that_did_not_happen_fails(tmp_path):
    simulated = dict(SIMULATED)
    del simulated["write_settle_ps"]
    refused(*run(tmp_path, simulated=simulated), "printed no write_settle_ps")


def test_a_garbled_measurement_fails(tmp_path):
    log = "".join(f"{name} = {value}\n" for name, value in SIMULATED.items()).replace("clock_ps = 530.0",
                                                                                        "clock_ps = failed")
    refused(*run(tmp_path, log=log), "clock_ps = failed")


def test_a_measurement_of_zero_fails(tmp_path):
    refused(*run(tmp_path, simulated=SIMULATED | {"precharge_ps": 0.0}), "precharge_ps = 0.0")


def test_a_missing_run_log_fails(tmp_path):
    (tmp_path / "sizes.json").write_text(json.dumps({"predictions": {"tt": predictions()}}))
    result = subprocess.run([sys.executable, str(POST), str(tmp_path / "sizes.json")], cwd=ROOT, capture_output=True,
                            text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path / "none"),
                                                         "SIGNOFF_CORNER": "tt"})
    refused(result, {}, "run log not found")


def test_the_committed_sizes_file_names_every_prediction_the_post_reads(sized_hub16x8, tmp_path):
    document, _ = sized_hub16x8
    for corner in ("tt", "ss", "ff"):
        result, figures = run(tmp_path, corner=corner, sizes=document["predictions"])
        assert result.returncode == 0 and len(figures) == 5
