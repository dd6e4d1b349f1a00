"""Specification files: the committed ones, and inputs the reader refuses"""

import dataclasses
import math
import tomllib

import pytest

from argsizer.spec import SpecError, load_spec
from conftest import CASES, ROOT

SPECS = ROOT / "specs"
SMALLEST = math.ulp(0.0)


def limits(design):
    return tomllib.loads((ROOT / "signoff" / f"{design}.limits.toml").read_text())


def refuse(path, key, message):
    """Read a bad specification, check its one-line message and return it."""
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    text = str(caught.value)
    print(text)
    assert text.startswith(f"{path}: ")
    assert key in text and message in text
    assert "\n" not in text
    return text


@pytest.mark.parametrize("design, words", [("hub16x8", 16), ("hub8x8", 8)])
def test_committed_spec_reads_with_the_limits_corners(design, words):
    spec = load_spec(SPECS / f"{design}.toml")
    print(f"{design}: {spec.words} x {spec.bits} at {spec.vdd} V, {spec.clock_period_ns} ns clock,",
          f"hold {spec.hold_us} us at {spec.hold_temp} C, corners {[corner.name for corner in spec.corners]}")
    assert (spec.kit, spec.words, spec.bits, spec.vdd) == ("ihp-sg13g2", words, 8, 3.3)
    assert [dataclasses.asdict(corner) for corner in spec.corners] == limits(design)["corner"]


def test_hub16x8_sizes_for_the_stretch_clock_and_the_retention_hold():
    spec = load_spec(SPECS / "hub16x8.toml")
    rows = {row["name"]: row for row in limits("hub16x8")["spec"]}
    assert spec.clock_period_ns == rows["pattern_100mhz"]["at"]["period_ns"]
    assert (spec.hold_us, spec.hold_temp) == (rows["retention"]["at"]["hold_us"], rows["retention"]["at"]["temp"])


@pytest.mark.parametrize("case, key, message", [
    ("spec_absent.toml", "", "specification file not found"),
    ("spec_garbled.toml", "kit:", "not valid TOML at line 2"),
    ("spec_unknown_key.toml", "clock_period:", "unknown key"),
    ("spec_missing_hold_temp.toml", "hold_temp:", "missing key"),
    ("spec_corner_no_vdd.toml", "corner 2 ('ss'): corner.vdd:", "missing key"),
    ("spec_corner_no_temp.toml", "corner 3 ('ff'): corner.temp:", "missing key"),
    ("spec_nokit.toml", "kit:", "unknown kit 'nokit'"),
    ("spec_zero_words.toml", "words:", "expected a whole number above 0, found 0"),
    ("spec_negative_hold.toml", "hold_us:", "expected a number above 0 us, found -100"),
    ("spec_library_process.toml", "corner.process:", "expected one of tt, ss, ff, sf, fs, found 'mos_ss'"),
])
def test_bad_spec_fails_naming_file_and_key(tmp_path, monkeypatch, case, key, message):
    monkeypatch.chdir(tmp_path)
    refuse(CASES / case, key, message)
    assert list(tmp_path.iterdir()) == []


def write_spec(tmp_path, old, new):
    """Write hub16x8's specification with one line changed."""
    text = (SPECS / "hub16x8.toml").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    print(f"{old!r} -> {new!r}")
    return path


@pytest.mark.parametrize("key, old", [("words", "words = 16"), ("bits", "bits = 8")])
@pytest.mark.parametrize("value, accepted", [(0, False), (-1, False), (1, True)])
def test_size_limits(tmp_path, key, old, value, accepted):
    path = write_spec(tmp_path, old, f"{key} = {value}")
    if accepted:
        assert getattr(load_spec(path), key) == value
    else:
        refuse(path, f"{key}:", f"expected a whole number above 0, found {value}")


@pytest.mark.parametrize("key, old, unit", [
    ("clock_period_ns", "clock_period_ns = 10", "ns"),
    ("hold_us", "hold_us = 100", "us"),
    ("vdd", "vdd = 3.3\n# Sized", "V"),
    ("corner.vdd", "vdd = 2.97", "V"),
])
@pytest.mark.parametrize("value, accepted", [(0.0, False), (-1e-3, False), (SMALLEST, True)])
def test_time_and_supply_limits(tmp_path, key, old, unit, value, accepted):
    name = key.removeprefix("corner.")
    path = write_spec(tmp_path, old, old.replace(old.split("\n")[0], f"{name} = {value!r}"))
    if not accepted:
        refuse(path, f"{key}:", f"expected a number above 0 {unit}, found {value!r}")
    elif key == "corner.vdd":
        assert load_spec(path).corners[1].vdd == value
    else:
        assert getattr(load_spec(path), key) == value


@pytest.mark.parametrize("old, new, key, message", [
    ("words = 16", "words = 16.0", "words:", "expected a whole number above 0, found 16.0"),
    ("words = 16", "words = true", "words:", "expected a whole number above 0, found True"),
    ("hold_us = 100", "hold_us = inf", "hold_us:", "expected a number above 0 us, found inf"),
    ("hold_us = 100", 'hold_us = "100"', "hold_us:", "expected a number above 0 us, found '100'"),
    ("temp = 27", "temp = nan", "corner 1 ('tt'): corner.temp:", "expected a temperature in C, found nan"),
    ('name = "ff"', 'name = "tt"', "corner.name:", "'tt' is named twice"),
    ('name = "ff"', 'label = "ff"', "corner 3: corner.label:", "unknown key"),
    ('name = "ff"', 'name = ""', "corner 3: corner.name:", "expected a corner name, found ''"),
    ('kit = "ihp-sg13g2"', "kit = 13", "kit:", "expected a kit name, found 13"),
])
def test_wrong_types_and_repeats(tmp_path, old, new, key, message):
    refuse(write_spec(tmp_path, old, new), key, message)


def test_unreadable_specs(tmp_path):
    binary = tmp_path / "binary.toml"
    binary.write_bytes(b"kit = \"ihp-sg13g2\"\nwords = \xff\n")
    refuse(binary, "", "the file is not UTF-8 text")
    refuse(tmp_path, "", "cannot read specification file")

    # Refuse a value cut off at the end of the file
    cut = write_spec(tmp_path, 'temp = -40\n', 'temp = [-40,\n')
    refuse(cut, "", "not valid TOML: Invalid value (at end of document)")

    # Refuse a corner list with no corner in it
    text = (SPECS / "hub16x8.toml").read_text().split("[[corner]]")[0]
    empty = tmp_path / "empty.toml"
    empty.write_text(text + "corner = []\n")
    refuse(empty, "corner:", "expected one or more [[corner]] tables")
