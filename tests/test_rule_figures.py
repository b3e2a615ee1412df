import importlib.util
import math
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_figures.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def load_script():
    spec = importlib.util.spec_from_file_location("rule_figures", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rule_figures = load_script()


# Layout drawing

class Drawing:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        return self

    def polygon(self, layer, points):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DPolygon([db.DPoint(*p) for p in points]))
        return self

    def nplus(self, *box):
        return self.box(ACTIV, *box)

    def tie(self, *box, cell=None):
        self.box(ACTIV, *box, cell=cell)
        return self.box(PSD, *box, cell=cell)

    def transformed(self, transformation):
        """Copy with every shape moved by a DCplxTrans."""
        other = Drawing(self.top.name)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            target = other.top.shapes(other.layout.layer(info))
            for shape in self.top.shapes(index).each():
                target.insert(shape.dpolygon.transformed(transformation))
        return other

    def write(self, path):
        self.layout.write(str(path))
        return path


def lu_b_only(drawing):
    return rule_figures.lu_b_figure(drawing.layout, drawing.top)[0]


# Script runs

@pytest.fixture
def kit_python():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set; the figures must run under the PDK's Python with klayout")
    if not (Path(executable).is_file() and os.access(executable, os.X_OK)):
        pytest.fail(f"PYTHON_EXE={executable} is not an executable file")
    return executable


def run(kit_python, *args):
    return subprocess.run([kit_python, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        match = re.match(r"(\w+) = (-?\d+\.\d+)  \(rule ([\d.]+) um, margin (-?\d+\.\d+) um", line)
        if match:
            values[match[1]] = (float(match[2]), float(match[4]))
            continue
        match = re.match(r"(\w+): (no line of this class|lines of this class have no neighbour)", line)
        assert match, f"unparsed line: {line}"
        values[match[1]] = match[2]
    return values


def failure(result, message):
    assert result.returncode != 0
    assert " = " not in result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert message in lines[0]


def tie_and_strip(end):
    """Substrate tie at x 0..1 and an N+ strip from x 2 to `end`, both 1 um tall."""
    return Drawing().tie(0, 0, 1, 1).nplus(2, 0, end, 1)


# LU.b: tie distance

@pytest.mark.parametrize("end, distance, margin", [(20.9, 19.9, 0.1), (21.1, 20.1, -0.1)])
def test_lu_b_either_side_of_the_rule(kit_python, tmp_path, end, distance, margin):
    result = run(kit_python, tie_and_strip(end).write(tmp_path / "strip.gds"))
    value, reported_margin = figures(result)["lu_b_max_distance_um"]
    assert value == pytest.approx(distance, abs=0.001)
    assert reported_margin == pytest.approx(margin, abs=0.001)
    assert ("beyond the rule" in result.stdout) == (margin < 0)


def test_lu_b_is_euclidean_to_a_corner():
    drawing = Drawing().nplus(0, 0, 1, 1).tie(12, 9, 13, 10)
    assert lu_b_only(drawing) == pytest.approx(15.0, abs=0.001)


def test_lu_b_farthest_point_is_inside_the_area():
    drawing = Drawing().nplus(0, 0, 20, 20)
    for x, y in [(-1, -1), (20, -1), (-1, 20), (20, 20)]:
        drawing.tie(x, y, x + 1, y + 1)
    assert lu_b_only(drawing) == pytest.approx(10 * math.sqrt(2), abs=0.001)


def test_lu_b_farthest_point_is_between_two_ties():
    drawing = Drawing().tie(-1, 0, 0, 0.5).nplus(0, 0, 30, 0.5).tie(30, 0, 31, 0.5)
    assert lu_b_only(drawing) == pytest.approx(15.0, abs=0.001)


def test_lu_b_tie_in_a_hole():
    drawing = Drawing().tie(4.5, 4.5, 5.5, 5.5)
    ring = db.Region(db.Box(0, 0, 10000, 10000)) - db.Region(db.Box(4000, 4000, 6000, 6000))
    drawing.top.shapes(drawing.layout.layer(*ACTIV)).insert(ring)
    assert lu_b_only(drawing) == pytest.approx(4.5 * math.sqrt(2), abs=0.001)


def test_lu_b_slanted_area():
    drawing = Drawing().tie(-1, -1, 0, 0).polygon(ACTIV, [(0, 0), (8, 0), (8, 6)])
    assert lu_b_only(drawing) == pytest.approx(10.0, abs=0.001)


@pytest.mark.parametrize("transformation", [
    db.DCplxTrans(1, 0, False, 0, 0),
    db.DCplxTrans(1, 90, False, 0, 0),
    db.DCplxTrans(1, 180, False, 0, 0),
    db.DCplxTrans(1, 0, True, 0, 0),
    db.DCplxTrans(1, 270, True, 5, -3),
])
def test_lu_b_is_the_same_turned_or_mirrored(transformation):
    drawing = Drawing().nplus(0, 0, 20, 3).tie(-2, 0, -1, 1).tie(25, 2, 26, 3).nplus(0, 8, 4, 9)
    reference = lu_b_only(drawing)
    assert lu_b_only(drawing.transformed(transformation)) == pytest.approx(reference, abs=0.001)


def test_lu_b_ignores_the_well():
    drawing = Drawing().nplus(0, 0, 1, 1).tie(10, 0, 11, 1)
    reference = lu_b_only(drawing)
    drawing.box(ACTIV, 2, 0, 3, 1).box(PSD, 2, 0, 3, 1).box(NWELL, 1.5, -0.5, 3.5, 1.5)
    drawing.nplus(50, 0, 51, 1).box(NWELL, 49, -1, 52, 2)
    assert reference == pytest.approx(10.0, abs=0.001)
    assert lu_b_only(drawing) == pytest.approx(reference, abs=0.001)


def test_lu_b_sees_ties_in_subcells(kit_python, tmp_path):
    drawing = Drawing().nplus(0, 0, 1, 1)
    tap = drawing.layout.create_cell("tap")
    drawing.tie(0, 0, 1, 1, cell=tap)
    drawing.top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(9, 0))))
    value, _ = figures(run(kit_python, drawing.write(tmp_path / "tap.gds")))["lu_b_max_distance_um"]
    assert value == pytest.approx(8.0, abs=0.001)


def test_lu_b_against_dense_sampling():
    rng = np.random.default_rng(7)
    step = 0.05
    for _ in range(12):
        drawing = Drawing()
        for _ in range(3):
            x, y = rng.uniform(0, 30, 2).round(2)
            drawing.tie(x, y, x + 1, y + 1)
        for _ in range(4):
            x, y = rng.uniform(0, 30, 2).round(2)
            w, h = rng.uniform(0.3, 6, 2).round(2)
            drawing.nplus(x, y, x + w, y + h)
        nplus, ties = rule_figures.latchup_regions(drawing.layout, drawing.top)
        if nplus.is_empty():
            continue
        found = rule_figures.farthest_point(nplus, ties)[0] * 0.001

        points = []
        for polygon in nplus.each():
            box = polygon.bbox()
            for x in np.arange(box.left, box.right + 1, step * 1000):
                for y in np.arange(box.bottom, box.top + 1, step * 1000):
                    if polygon.inside(db.Point(int(x), int(y))):
                        points.append((x, y))
            for edge in polygon.each_edge():
                count = int(edge.length() // (step * 1000)) + 1
                for k in range(count + 1):
                    points.append((edge.p1.x + (edge.p2.x - edge.p1.x) * k / count,
                                   edge.p1.y + (edge.p2.y - edge.p1.y) * k / count))
        points = np.array(points) * 0.001
        tie_boxes = [polygon.bbox() for polygon in ties.each()]
        nearest = np.full(len(points), np.inf)
        for box in tie_boxes:
            dx = np.maximum(np.maximum(box.left * 0.001 - points[:, 0], points[:, 0] - box.right * 0.001), 0)
            dy = np.maximum(np.maximum(box.bottom * 0.001 - points[:, 1], points[:, 1] - box.top * 0.001), 0)
            nearest = np.minimum(nearest, np.hypot(dx, dy))
        sampled = nearest.max()
        assert sampled - 0.001 <= found <= sampled + step


# Wide-line space

def metal1_pair(width, space):
    return Drawing().tie(0, -5, 1, -4).nplus(2, -5, 3, -4) \
        .box(METAL1, 0, 0, width, 5).box(METAL1, width + space, 0, width + space + 0.2, 5)


@pytest.mark.parametrize("space, margin", [(0.23, 0.01), (0.21, -0.01)])
def test_metal1_wide_line_either_side_of_the_rule(kit_python, tmp_path, space, margin):
    result = run(kit_python, metal1_pair(0.31, space).write(tmp_path / "m1.gds"))
    value, reported = figures(result)["metal1_wide_space_um"]
    assert value == pytest.approx(space, abs=0.0005)
    assert reported == pytest.approx(margin, abs=0.0005)
    assert ("below the rule" in result.stdout) == (margin < 0)


@pytest.mark.parametrize("width", [0.29, 0.30])
def test_metal1_line_not_wide_enough(kit_python, tmp_path, width):
    values = figures(run(kit_python, metal1_pair(width, 0.21).write(tmp_path / "m1.gds")))
    assert values["metal1_wide_space_um"] == "no line of this class"


def metal2_run(run_length, space=0.23):
    return Drawing().tie(0, -5, 1, -4).nplus(2, -5, 3, -4) \
        .box(METAL2, 0, 0, 0.5, 5).box(METAL2, 0.5 + space, 1, 0.7 + space, 1 + run_length)


def test_metal2_short_run_is_not_of_the_class(kit_python, tmp_path):
    values = figures(run(kit_python, metal2_run(0.9).write(tmp_path / "m2.gds")))
    assert values["metal2_wide_space_um"] == "lines of this class have no neighbour"


def test_metal2_long_run(kit_python, tmp_path):
    values = figures(run(kit_python, metal2_run(1.1).write(tmp_path / "m2.gds")))
    assert values["metal2_wide_space_um"] == pytest.approx((0.23, -0.01), abs=0.0005)
    assert values["metal1_wide_space_um"] == "no line of this class"
    assert values["metal3_wide_space_um"] == "no line of this class"


def test_two_wide_lines_face_each_other():
    drawing = Drawing().box(METAL2, 0, 0, 0.5, 5).box(METAL2, 0.7, 0, 1.5, 5)
    metal = rule_figures.layer_region(drawing.layout, drawing.top, "Metal2")
    space, _ = rule_figures.wide_space(metal, metal, 390, 1000, 2400)
    assert space == 200


@pytest.mark.parametrize("order", [(0.30, 0.25), (0.25, 0.30)])
def test_smallest_neighbour_either_side(order):
    left, right = order
    drawing = Drawing().box(METAL1, 0, 0, 0.2, 5).box(METAL1, 0.2 + left, 0, 0.6 + left, 5) \
        .box(METAL1, 0.6 + left + right, 0, 0.8 + left + right, 5)
    metal = rule_figures.layer_region(drawing.layout, drawing.top, "Metal1")
    space, _ = rule_figures.wide_space(metal, metal, 300, 1000, 2200)
    assert space == 250


def test_notch_of_a_wide_line_counts():
    drawing = Drawing().box(METAL1, 0, 0, 1, 5).box(METAL1, 1, 0, 1.5, 0.2).box(METAL1, 1.3, 0, 1.5, 5)
    metal = rule_figures.layer_region(drawing.layout, drawing.top, "Metal1")
    space, _ = rule_figures.wide_space(metal, metal, 300, 1000, 2200)
    assert space == 300


@pytest.mark.parametrize("run_length, expected", [(12.0, (0.59, -0.01)), (9.9, None)])
def test_metal1_very_wide(kit_python, tmp_path, run_length, expected):
    drawing = Drawing().tie(0, -5, 1, -4).nplus(2, -5, 3, -4) \
        .box(METAL1, 0, 0, 10.5, 20).box(METAL1, 11.09, 0, 21.59, run_length)
    values = figures(run(kit_python, drawing.write(tmp_path / "m1f.gds")))
    if expected is None:
        assert values["metal1_very_wide_space_um"] == "lines of this class have no neighbour"
    else:
        assert values["metal1_very_wide_space_um"] == pytest.approx(expected, abs=0.0005)
    assert values["metal1_wide_space_um"] == pytest.approx((0.59, 0.37), abs=0.0005)


@pytest.mark.parametrize("inductor, expected", [(False, (4.9, -0.1)), (True, "no line of this class")])
def test_topmetal2(kit_python, tmp_path, inductor, expected):
    drawing = Drawing().tie(0, -5, 1, -4).nplus(2, -5, 3, -4) \
        .box(TOPMETAL2, 0, 0, 5.5, 60).box(TOPMETAL2, 10.4, 2, 12.4, 57)
    if inductor:
        drawing.box(IND, -1, -1, 6, 61)
    values = figures(run(kit_python, drawing.write(tmp_path / "tm2.gds")))
    if isinstance(expected, str):
        assert values["topmetal2_wide_space_um"] == expected
    else:
        assert values["topmetal2_wide_space_um"] == pytest.approx(expected, abs=0.0005)


# Files and layers that cannot be measured

def test_missing_file(kit_python, tmp_path):
    failure(run(kit_python, tmp_path / "absent.gds"), "no such file")


@pytest.mark.parametrize("content", [b"", b"this is not a layout\n", bytes(range(256)) * 8])
def test_garbled_file(kit_python, tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    failure(run(kit_python, path), "KLayout cannot read it")


def test_truncated_file(kit_python, tmp_path):
    whole = tie_and_strip(10).write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    failure(run(kit_python, path), "KLayout cannot read it")


def test_missing_top_cell(kit_python, tmp_path):
    failure(run(kit_python, tie_and_strip(10).write(tmp_path / "a.gds"), "--top", "hc_core"), "no cell hc_core")


def test_two_top_cells_need_a_choice(kit_python, tmp_path):
    drawing = tie_and_strip(10)
    drawing.layout.create_cell("other")
    path = drawing.write(tmp_path / "two.gds")
    failure(run(kit_python, path), "choose one with --top")
    assert figures(run(kit_python, path, "--top", "top"))["lu_b_max_distance_um"][0] == pytest.approx(9.0, abs=0.001)


def test_no_nplus(kit_python, tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(METAL1, 0, 0, 0.5, 5)
    failure(run(kit_python, drawing.write(tmp_path / "a.gds")), "no N+ Activ outside NWell")


def test_no_tie(kit_python, tmp_path):
    drawing = Drawing().nplus(0, 0, 1, 1).box(METAL1, 0, 0, 0.5, 5)
    failure(run(kit_python, drawing.write(tmp_path / "a.gds")), "no substrate tie")


def test_tie_inside_the_well_is_no_tie(kit_python, tmp_path):
    drawing = Drawing().nplus(0, 0, 1, 1).tie(5, 0, 6, 1).box(NWELL, 4, -1, 7, 2)
    failure(run(kit_python, drawing.write(tmp_path / "a.gds")), "no substrate tie")


# Layer numbers

def test_layer_numbers_match_the_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    assert path.is_file(), f"{path} is missing"
    sources = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        if name:
            sources[name] = properties.findtext("source")
    for name, (layer, datatype) in rule_figures.LAYERS.items():
        kit_name = name if "." in name else f"{name}.drawing"
        assert sources.get(kit_name) == f"{layer}/{datatype}", name
