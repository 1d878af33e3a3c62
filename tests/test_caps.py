"""Tap capacitors, MOS-cap filler and VIN reservoir"""
import re
import subprocess
import sys
from pathlib import Path

import jinja2
import pya
import pytest

from conftest import run_layout
from lyncor.netlist import write

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "lyncor" / "layout"))

import moscap  # noqa: E402

DEVICE = re.compile(r"^XMCAP_\d+ VSSA TAP VSSA VSSA sg13_hv_nmos w=([\d.]+)u l=([\d.]+)u ng=1$")


def layer_area(path, layers):
    """Area in um2 of the overlap of the given layers in a GDS's top cell."""
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = None
    for layer in layers:
        shapes = pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        region = shapes if region is None else region & shapes
    return region.area() * layout.dbu ** 2, top.dbbox()


def devices(text):
    found = [DEVICE.match(line) for line in text.splitlines() if line.startswith("X")]
    assert all(found), text
    return [(float(match.group(1)), float(match.group(2))) for match in found]


def tap_sizes(area, max_finger_width=14.8):
    return {"tap_cap": {"area": area, "l": 1.0, "max_finger_width": max_finger_width}}


# finger plan

def test_finger_plan_fills_a_whole_number_of_wide_fingers():
    assert moscap.finger_plan(222.0, 1.0, 14.8) == (15, 14.8)


def test_finger_plan_just_past_a_whole_number_adds_a_finger():
    assert moscap.finger_plan(222.01, 1.0, 14.8) == (16, 13.88)


@pytest.mark.parametrize("area, l, widest", [(0.0, 1.0, 14.8), (-5.0, 1.0, 14.8), (222.0, 0.0, 14.8),
                                             (222.0, 1.0, 0.29), ("222", 1.0, 14.8)])
def test_finger_plan_refuses_bad_input(area, l, widest):
    with pytest.raises((ValueError, TypeError)):
        moscap.finger_plan(area, l, widest)


# rectangle plan

def test_plan_of_an_exact_extent_gives_back_its_fingers():
    width, height = moscap.extent(15, 14.8, 1.0)
    shape = moscap.plan(width, height, 1.0, 14.8)
    assert (shape.rows, shape.fingers, shape.w) == (1, 15, 14.8)
    assert shape.gate_area == pytest.approx(222.0)


def test_plan_one_grid_step_narrower_loses_a_finger():
    width, height = moscap.extent(15, 14.8, 1.0)
    assert moscap.plan(width - 0.005, height, 1.0, 14.8).fingers == 14


def test_plan_just_past_the_widest_finger_takes_two_rows():
    width, height = moscap.extent(15, 14.8, 1.0)
    assert moscap.plan(width, height + 0.01, 1.0, 14.8).rows == 2
    assert moscap.plan(width, height, 1.0, 14.8).rows == 1


def test_plan_of_two_rows_matches_their_extent():
    width, height = moscap.extent(6, 10.0, 1.0, rows=2)
    shape = moscap.plan(width, height, 1.0, 10.0)
    assert (shape.rows, shape.fingers, shape.w) == (2, 6, 10.0)


@pytest.mark.parametrize("width, height", [(1.5, 17.0), (20.0, 2.4), (-1.0, 17.0)])
def test_plan_refuses_a_rectangle_too_small(width, height):
    with pytest.raises(ValueError):
        moscap.plan(width, height, 1.0, 14.8)


# netlists

@pytest.mark.parametrize("area", [100.0, 222.0, 222.01, 244.2, 266.4, 300.3])
def test_tap_netlist_follows_the_finger_plan(area):
    fingers, w = moscap.finger_plan(area, 1.0, 14.8)
    found = devices(write.render("tap_cap", tap_sizes(area)))
    assert found == [(w, 1.0)] * fingers


def test_tap_netlists_of_the_design():
    sizes = write.load_sizes("tap_cap")
    for name, size in sizes.items():
        found = devices(write.render("tap_cap", sizes, name))
        assert sum(w * l for w, l in found) == pytest.approx(size["area"], rel=2e-3)
        assert f".subckt {name} TAP VSSA" in write.render("tap_cap", sizes, name)


def test_tap_netlist_of_a_missing_table_fails():
    with pytest.raises(jinja2.UndefinedError):
        write.render("tap_cap", tap_sizes(222.0), "tap_cap_9")


def test_reservoir_netlist_repeats_units_top_plate_first():
    text = write.render("vin_reservoir", {"vin_reservoir": {"w": 50.0, "l": 50.0, "units": 4}})
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines == [f"XC{unit} VIN VSSA cap_cmim w=50.000u l=50.000u" for unit in range(4)]
    assert " m=" not in text


def test_reservoir_netlist_of_a_garbled_table_fails():
    with pytest.raises(jinja2.UndefinedError):
        write.render("vin_reservoir", {"vin_reservoir": {"w": 50.0, "l": 50.0}})


# layouts

@pytest.mark.parametrize("name", ["tap_cap", "tap_cap_1", "tap_cap_2"])
def test_tap_layout_draws_the_netlist_gate_area(tmp_path, name):
    output = tmp_path / f"{name}.gds"
    code, log = run_layout("tap_cap.py", name, output)
    assert code == 0, log
    area, extent = layer_area(output, [(1, 0), (5, 0)])
    found = devices(write.render("tap_cap", write.load_sizes("tap_cap"), name))
    assert area == pytest.approx(sum(w * l for w, l in found), abs=1e-3)
    assert extent.height() <= 17.0


@pytest.mark.parametrize("widest, passes", [(14.81, True), (14.82, False)])
def test_tap_layout_height_limit(tmp_path, widest, passes):
    sizes = tmp_path / "tap_cap.toml"
    sizes.write_text(f"[tap_cap]\narea = {widest * 10}\nl = 1.0\nmax_finger_width = {widest}\n")
    code, log = run_layout("tap_cap.py", "tap_cap", tmp_path / "tap_cap.gds", sizes)
    assert (code == 0) == passes, log
    if not passes:
        assert "more than 17.0 um" in log


@pytest.mark.parametrize("text", ["[tap_cap]\narea = 222.0\nl = 1.0\n", "[tap_cap\narea = 222.0\n"])
def test_tap_layout_of_a_garbled_sizes_file_fails(tmp_path, text):
    sizes = tmp_path / "tap_cap.toml"
    sizes.write_text(text)
    code, log = run_layout("tap_cap.py", "tap_cap", tmp_path / "tap_cap.gds", sizes)
    assert code != 0, log
    assert not (tmp_path / "tap_cap.gds").exists()


def test_reservoir_layout_draws_the_units(tmp_path):
    output = tmp_path / "vin_reservoir.gds"
    code, log = run_layout("vin_reservoir.py", "vin_reservoir", output)
    assert code == 0, log
    size = write.load_sizes("vin_reservoir")["vin_reservoir"]
    area, _ = layer_area(output, [(36, 0)])
    assert area == pytest.approx(size["units"] * size["w"] * size["l"])


@pytest.mark.parametrize("w, passes", [(73.0, True), (73.1, False)])
def test_reservoir_unit_limit_of_8_pf(tmp_path, w, passes):
    sizes = tmp_path / "vin_reservoir.toml"
    sizes.write_text(f"[vin_reservoir]\nw = {w}\nl = 73.0\nunits = 1\n")
    code, log = run_layout("vin_reservoir.py", "vin_reservoir", tmp_path / "vin_reservoir.gds", sizes)
    assert (code == 0) == passes, log


def test_reservoir_layout_of_a_missing_sizes_file_fails(tmp_path):
    code, log = run_layout("vin_reservoir.py", "vin_reservoir", tmp_path / "vin_reservoir.gds", tmp_path / "none.toml")
    assert code != 0, log
