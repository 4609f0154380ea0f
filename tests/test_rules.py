import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "check_rules.py")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# a substrate tie, an N+ area beside it and a scrap of Metal1, far from any case below
BASE = [("Activ", (-200, -200, -199, -199)), ("Activ", (-197, -200, -196, -199)),
        ("pSD", (-197.2, -200.2, -195.8, -198.8)), ("Metal1", (-200, -190, -199, -189))]


def write(folder, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x0, y0, x1, y1) in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = os.path.join(folder, name)
    layout.write(path)
    return path


def run(path):
    done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)", done.stdout, re.M):
        figures[name] = None if value == "none" else float(value)
    return done.returncode, figures, done.stdout + done.stderr


def tie(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1)), ("pSD", (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


# LU.B

@pytest.mark.parametrize("distance, code", [(19.9, 0), (20.1, 1)])
def test_lu_b_both_sides_of_limit(tmp_path, distance, code):
    # the N+ area's far edge is at x = 0, the tie's near edge at x = distance
    path = write(tmp_path, [("Activ", (0, 0, 1, 1)), *tie(distance, 0, distance + 1, 1), ("Metal1", (0, 5, 1, 6))])
    rc, figures, text = run(path)
    assert rc == code, text
    assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.02)


def test_lu_b_counts_every_part_of_an_area(tmp_path):
    # a 30 um strip whose near end is 1 um from the tie
    path = write(tmp_path, [("Activ", (0, 0, 30, 1)), *tie(31, 0, 32, 1), ("Metal1", (0, 5, 1, 6))])
    rc, figures, text = run(path)
    assert rc == 1, text
    assert figures["lu_b_max_um"] == pytest.approx(31.0, abs=0.02)


def test_lu_b_is_euclidean(tmp_path):
    # corner to corner on the diagonal: 10 x sqrt(2), neither 10 nor 20
    path = write(tmp_path, [("Activ", (-0.2, -0.2, 0, 0)), *tie(10, 10, 10.2, 10.2), ("Metal1", (0, 5, 1, 6))])
    rc, figures, text = run(path)
    assert rc == 0, text
    assert figures["lu_b_max_um"] == pytest.approx(10 * math.hypot(1, 1) + 0.2 * math.hypot(1, 1), abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_worst_area_in_either_order(tmp_path, order):
    areas = [("Activ", (-6, 0, -5, 1)), ("Activ", (-16, 3, -15, 4))][::order]
    path = write(tmp_path, [*areas, *tie(0, 0, 1, 4), ("Metal1", (0, 5, 1, 6))])
    rc, figures, text = run(path)
    assert rc == 0, text
    assert figures["lu_b_max_um"] == pytest.approx(16.0, abs=0.02)


def test_lu_b_ignores_n_plus_in_the_well_and_p_plus_in_the_well(tmp_path):
    shapes = [("Activ", (0, 0, 1, 1)), *tie(15, 0, 16, 1), ("Metal1", (0, 5, 1, 6)),
              # N+ far away but inside an n-well: a well tie, not judged by LU.b
              ("Activ", (60, 0, 61, 1)), ("NWell", (59, -1, 62, 2)),
              # P+ beside the N+ but inside an n-well: no substrate tie
              *tie(2, 0, 3, 1), ("NWell", (1.6, -1, 3.5, 2))]
    rc, figures, text = run(write(tmp_path, shapes))
    assert rc == 0, text
    assert figures["lu_b_max_um"] == pytest.approx(15.0, abs=0.02)


def test_lu_b_without_a_tie_cannot_run(tmp_path):
    path = write(tmp_path, [("Activ", (0, 0, 1, 1)), ("pSD", (50, 50, 51, 51)), ("Metal1", (0, 5, 1, 6))])
    rc, _, text = run(path)
    assert rc == 2, text
    assert "no substrate tie" in text


# WIDE-LINE SPACE

def pair(layer, width, space, run, neighbour=0.2):
    """A line of width and length run, and a narrow neighbour of the same run above it."""
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + neighbour))]


@pytest.mark.parametrize("space, code", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space_both_sides(tmp_path, space, code):
    rc, figures, text = run(write(tmp_path, BASE + pair("Metal1", 0.35, space, 5)))
    assert rc == code, text
    assert figures["metal1_wide_space_um"] == pytest.approx(space, abs=0.002)


def test_metal1_wide_space_is_not_halved_or_doubled(tmp_path):
    rc, figures, text = run(write(tmp_path, BASE + pair("Metal1", 0.35, 0.12, 5)))
    assert rc == 1, text
    assert figures["metal1_wide_space_um"] == pytest.approx(0.12, abs=0.002)


@pytest.mark.parametrize("width, code", [(0.30, 0), (0.32, 1)])
def test_metal1_width_threshold(tmp_path, width, code):
    # 0.19 um is legal beside a line of 0.3 um, not beside one wider than 0.3 um
    rc, figures, text = run(write(tmp_path, BASE + pair("Metal1", width, 0.19, 5)))
    assert rc == code, text
    if code:
        assert figures["metal1_wide_space_um"] == pytest.approx(0.19, abs=0.002)


@pytest.mark.parametrize("run_length, code", [(0.9, 0), (1.1, 1)])
def test_metal1_run_threshold(tmp_path, run_length, code):
    shapes = BASE + [("Metal1", (0, 0, 5, 0.35)), ("Metal1", (2, 0.55, 2 + run_length, 0.75))]
    rc, _, text = run(write(tmp_path, shapes))
    assert rc == code, text


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_takes_the_nearer_neighbour_in_either_order(tmp_path, order):
    sides = [("Metal1", (0, 0.65, 5, 0.85)), ("Metal1", (0, -0.45, 5, -0.25))][::order]
    rc, figures, text = run(write(tmp_path, BASE + [("Metal1", (0, 0, 5, 0.35)), *sides]))
    assert rc == 0, text
    assert figures["metal1_wide_space_um"] == pytest.approx(0.25, abs=0.002)


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, code", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_space_both_sides(tmp_path, metal, space, code):
    rc, figures, text = run(write(tmp_path, BASE + pair(metal, 0.40, space, 5)))
    assert rc == code, text
    assert figures[f"{metal.lower()}_wide_space_um"] == pytest.approx(space, abs=0.002)


def test_upper_metal_width_threshold(tmp_path):
    rc, figures, text = run(write(tmp_path, BASE + pair("Metal2", 0.38, 0.22, 5)))
    assert rc == 0, text
    assert figures["metal2_wide_space_um"] is None


@pytest.mark.parametrize("space, code", [(0.58, 1), (0.62, 0)])
def test_ten_micron_lines_both_sides(tmp_path, space, code):
    rc, figures, text = run(write(tmp_path, BASE + pair("Metal3", 10.5, space, 11)))
    assert rc == code, text
    assert figures["metal3_wide10_space_um"] == pytest.approx(space, abs=0.002)


@pytest.mark.parametrize("width, run_length", [(9.8, 11), (10.5, 9.5)])
def test_ten_micron_rule_needs_both_width_and_run(tmp_path, width, run_length):
    rc, figures, text = run(write(tmp_path, BASE + pair("Metal1", width, 0.5, run_length)))
    assert rc == 0, text
    assert figures["metal1_wide10_space_um"] is None


@pytest.mark.parametrize("space, run_length, code", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 45, 0)])
def test_topmetal2_both_sides(tmp_path, space, run_length, code):
    rc, figures, text = run(write(tmp_path, BASE + pair("TopMetal2", 5.5, space, run_length, neighbour=2)))
    assert rc == code, text
    if run_length > 50:
        assert figures["topmetal2_wide_space_um"] == pytest.approx(space, abs=0.002)


# INPUTS THAT MUST FAIL

def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    rc, _, text = run(str(path))
    assert rc == 2, text
    assert "cannot read" in text


def test_missing_file_fails(tmp_path):
    rc, _, text = run(str(tmp_path / "absent.gds"))
    assert rc == 2, text
    assert "cannot read" in text


def test_missing_layer_fails(tmp_path):
    rc, _, text = run(write(tmp_path, [("Metal1", (0, 0, 1, 1))]))
    assert rc == 2, text
    assert "no shapes on Activ, pSD" in text
