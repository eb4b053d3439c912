# ============================================================================
# test_readback.py    GDS readback of generated and damaged cells
# ============================================================================

import random
import subprocess
import sys

import klayout.db as db
import pytest

from char import readback
from conftest import CELLS, REPOSITORY, generated_gds

CASES = REPOSITORY / "tests" / "cases"


# ============================================================================
# Helpers
# ============================================================================

def load(name):
    """Layout, top cell and kit layer names of a generated cell."""
    layout = db.Layout()
    layout.read(str(generated_gds(name)))
    return layout, layout.top_cell()


def names_of(template):
    return readback.template_layers(template)


def index_of(layout, template, name):
    number, datatype = names_of(template)[name]
    return layout.layer(number, datatype)


def write(layout, folder, stem):
    path = folder / f"{stem}.gds"
    layout.write(str(path))
    return path


def database_units(layout, nanometres):
    """Nanometres in database units."""
    return round(nanometres * 0.001 / layout.dbu)


def rails(layout, cell, template, layer):
    """Full-width rail boxes of a Metal1 layer as (shape, box)."""
    index = index_of(layout, template, layer)
    width = round(template["supplies"]["rail_width"] / layout.dbu)
    frame = cell.bbox()
    found = []
    for shape in list(cell.shapes(index).each()):
        box = shape.bbox()
        if shape.is_box() and box.height() == width and box.width() == frame.width():
            found.append((shape, box))
    assert len(found) == 2, f"expected two rails on {layer}, found {len(found)}"
    return found


def all_rails(layout, cell, template):
    """Rails of Metal1.drawing and Metal1.pin, found before any change."""
    return [rails(layout, cell, template, layer) for layer in ("Metal1.drawing", "Metal1.pin")]


def stretch_rails(layout, cell, template, amount):
    """Move the right end of both rails by amount nanometres."""
    for found in all_rails(layout, cell, template):
        for shape, box in found:
            right = box.right + database_units(layout, amount)
            shape.box = db.Box(box.left, box.bottom, right, box.top)


def move_top_rail(layout, cell, template, amount):
    """Move the VDD rail up by amount nanometres."""
    for found in all_rails(layout, cell, template):
        shape, box = max(found, key=lambda item: item[1].top)
        shape.box = box.moved(0, database_units(layout, amount))


def mentions(problems, word):
    return any(word in problem for problem in problems)


# ============================================================================
# Generated cells
# ============================================================================

@pytest.mark.parametrize("name", CELLS)
def test_generated_cell_passes(name, template, schematics):
    path = generated_gds(name)
    assert readback.check_gds(path, template, schematics) == []
    assert readback.check_bands(path, template) == []


def test_summary_counts(template, schematics):
    summary = {}
    problems = readback.check_gds(generated_gds("vi_inv_1"), template, schematics,
                                  summary=summary)
    assert problems == []
    assert summary == {"sites": 3, "ports": 4}


def test_layer_file_names_allowed_layers(template):
    names = names_of(template)
    for name in readback.ALLOWED_LAYERS + ("Metal2.drawing",):
        assert name in names


# ============================================================================
# Unreadable inputs
# ============================================================================

def test_missing_file(tmp_path, template, schematics):
    problems = readback.check_gds(tmp_path / "vi_inv_1.gds", template, schematics)
    assert mentions(problems, "no such file")


def test_random_bytes(tmp_path, template, schematics):
    path = tmp_path / "vi_inv_1.gds"
    path.write_bytes(random.Random(7).randbytes(4000))
    assert mentions(readback.check_gds(path, template, schematics), "not a GDSII stream")


def test_random_bytes_after_header(tmp_path, template, schematics):
    path = tmp_path / "vi_inv_1.gds"
    path.write_bytes(readback.GDS_HEADER + random.Random(7).randbytes(4000))
    assert mentions(readback.check_gds(path, template, schematics), "klayout cannot read")


@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_truncated_copy(tmp_path, template, schematics, keep):
    data = generated_gds("vi_inv_1").read_bytes()
    path = tmp_path / "vi_inv_1.gds"
    path.write_bytes(data[: int(len(data) * keep)])
    assert mentions(readback.check_gds(path, template, schematics), "klayout cannot read")


def test_empty_file(tmp_path, template, schematics):
    path = tmp_path / "vi_inv_1.gds"
    path.write_bytes(b"")
    assert readback.check_gds(path, template, schematics) != []


def test_no_cell(tmp_path, template, schematics):
    path = write(db.Layout(), tmp_path, "vi_inv_1")
    assert mentions(readback.check_gds(path, template, schematics), "holds no cell")


def test_two_top_cells(tmp_path, template, schematics):
    layout, _ = load("vi_inv_1")
    layout.create_cell("stray")
    path = write(layout, tmp_path, "vi_inv_1")
    assert mentions(readback.check_gds(path, template, schematics), "2 top cells")


def test_cell_named_otherwise(tmp_path, template, schematics):
    layout, _ = load("vi_inv_1")
    path = write(layout, tmp_path, "vi_inv_2")
    problems = readback.check_gds(path, template, schematics)
    assert mentions(problems, "top cell is vi_inv_1")


def test_missing_schematic(tmp_path, template):
    problems = readback.check_gds(generated_gds("vi_inv_1"), template, tmp_path)
    assert mentions(problems, "cannot read schematic")


def test_unknown_kit(template, schematics):
    other = dict(template, kit=dict(template["kit"], layers="$PDK_ROOT/nokit/none.lyp"))
    problems = readback.check_gds(generated_gds("vi_inv_1"), other, schematics)
    assert mentions(problems, "cannot read layer file")


# ============================================================================
# Labels
# ============================================================================

@pytest.mark.parametrize("port", ["A", "Y", "VDD", "VSS"])
def test_label_removed(tmp_path, template, schematics, port):
    layout, cell = load("vi_inv_1")
    removed = 0
    for layer in readback.LABEL_LAYERS:
        shapes = cell.shapes(index_of(layout, template, layer))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == port:
                shapes.erase(shape)
                removed += 1
    assert removed >= 1
    path = write(layout, tmp_path, "vi_inv_1")
    problems = readback.check_gds(path, template, schematics)
    assert problems == [f"no Metal1 label for port {port}"]


def test_label_off_metal(tmp_path, template, schematics):
    layout, cell = load("vi_inv_1")
    shapes = cell.shapes(index_of(layout, template, "Metal1.text"))
    moved = 0
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == "A":
            # empty corner above the NMOS band
            corner = db.Point(database_units(layout, 5), database_units(layout, 1100))
            shape.text = db.Text("A", db.Trans(corner))
            moved += 1
    assert moved >= 1
    path = write(layout, tmp_path, "vi_inv_1")
    assert mentions(readback.check_gds(path, template, schematics), "not on Metal1.drawing")


def test_label_not_a_port(tmp_path, template, schematics):
    layout, cell = load("vi_inv_1")
    shapes = cell.shapes(index_of(layout, template, "Metal1.text"))
    shapes.insert(db.Text("Z", db.Trans(db.Point(database_units(layout, 720), 0))))
    path = write(layout, tmp_path, "vi_inv_1")
    assert mentions(readback.check_gds(path, template, schematics), "label Z is not a port")


# ============================================================================
# Width and height
# ============================================================================

@pytest.mark.parametrize("amount", [5, 2, -5])
def test_width_off_site_grid(tmp_path, template, schematics, amount):
    layout, cell = load("vi_inv_1")
    stretch_rails(layout, cell, template, amount)
    path = write(layout, tmp_path, "vi_inv_1")
    assert mentions(readback.check_gds(path, template, schematics), "not a whole number")


def test_width_inside_tolerance(tmp_path, template, schematics):
    layout, cell = load("vi_inv_1")
    stretch_rails(layout, cell, template, 1)
    path = write(layout, tmp_path, "vi_inv_1")
    assert readback.check_gds(path, template, schematics) == []


def test_shape_moved_off_grid(tmp_path, template, schematics):
    layout, cell = load("vi_fill_1")
    index = index_of(layout, template, "Metal1.drawing")
    cell.shapes(index).insert(db.Box(database_units(layout, 480), database_units(layout, -140),
                                     database_units(layout, 485), database_units(layout, 140)))
    path = write(layout, tmp_path, "vi_fill_1")
    assert mentions(readback.check_gds(path, template, schematics), "not a whole number")


@pytest.mark.parametrize("amount", [5, 2, -5])
def test_height_changed(tmp_path, template, schematics, amount):
    layout, cell = load("vi_inv_1")
    move_top_rail(layout, cell, template, amount)
    path = write(layout, tmp_path, "vi_inv_1")
    assert mentions(readback.check_gds(path, template, schematics), "height")


def test_height_inside_tolerance(tmp_path, template, schematics):
    layout, cell = load("vi_inv_1")
    move_top_rail(layout, cell, template, 1)
    path = write(layout, tmp_path, "vi_inv_1")
    assert readback.check_gds(path, template, schematics) == []


def test_shape_outside_frame(tmp_path, template, schematics):
    layout, cell = load("vi_inv_1")
    index = index_of(layout, template, "Activ.drawing")
    cell.shapes(index).insert(db.Box(database_units(layout, 200), database_units(layout, -100),
                                     database_units(layout, 400), database_units(layout, 100)))
    path = write(layout, tmp_path, "vi_inv_1")
    problems = readback.check_gds(path, template, schematics)
    assert mentions(problems, "Activ.drawing extends outside")


def test_boundary_off_frame(tmp_path, template, schematics):
    layout, cell = load("vi_fill_2")
    index = index_of(layout, template, "prBoundary.boundary")
    cell.shapes(index).clear()
    one_site = db.Box(0, 0, database_units(layout, 480), database_units(layout, 2940))
    cell.shapes(index).insert(one_site)
    path = write(layout, tmp_path, "vi_fill_2")
    assert mentions(readback.check_gds(path, template, schematics), "not the cell frame")


# ============================================================================
# Layers
# ============================================================================

def test_layer_not_allowed(tmp_path, template, schematics):
    layout, cell = load("vi_inv_1")
    index = index_of(layout, template, "Metal2.drawing")
    cell.shapes(index).insert(db.Box(database_units(layout, 100), database_units(layout, 1000),
                                     database_units(layout, 300), database_units(layout, 1200)))
    path = write(layout, tmp_path, "vi_inv_1")
    problems = readback.check_gds(path, template, schematics)
    assert mentions(problems, "layer Metal2.drawing")
    assert mentions(problems, "not allowed")


def test_unknown_layer(tmp_path, template, schematics):
    known = set(names_of(template).values())
    number = next(number for number in range(1, 256) if (number, 0) not in known)
    layout, cell = load("vi_inv_1")
    index = layout.layer(number, 0)
    cell.shapes(index).insert(db.Box(database_units(layout, 100), database_units(layout, 1000),
                                     database_units(layout, 300), database_units(layout, 1200)))
    path = write(layout, tmp_path, "vi_inv_1")
    assert mentions(readback.check_gds(path, template, schematics), f"unknown layer {number}/0")


@pytest.mark.parametrize("layer", readback.REQUIRED_LAYERS)
def test_required_layer_missing(tmp_path, template, schematics, layer):
    layout, cell = load("vi_fill_1")
    cell.shapes(index_of(layout, template, layer)).clear()
    path = write(layout, tmp_path, "vi_fill_1")
    assert mentions(readback.check_gds(path, template, schematics), layer)


# ============================================================================
# Schematic reader
# ============================================================================

def test_schematic_with_continuation():
    name, ports, devices = readback.read_schematic(CASES / "continued.spice")
    assert name == "vi_case"
    assert ports == ["A", "B", "Y", "VDD", "VSS"]
    widths = {device["name"]: round(device["w_um"], 6) for device in devices}
    assert widths == {"MN0": 0.67, "MN1": 0.3, "MP0": 0.92}


def test_schematic_without_subcircuit():
    with pytest.raises(readback.ReadbackError):
        readback.read_schematic(CASES / "no_subcircuit.spice")


# ============================================================================
# Command line
# ============================================================================

def run_cli(*paths):
    command = [sys.executable, "-m", "char.readback",
               "--template", str(REPOSITORY / "tech" / "template.json"), *map(str, paths)]
    return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True,
                          timeout=120, check=False)


def test_cli_good_file():
    result = run_cli(generated_gds("vi_inv_1"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "vi_inv_1: pass (3 sites, 4 ports labelled)"


def test_cli_bad_file(tmp_path):
    path = tmp_path / "vi_inv_1.gds"
    path.write_bytes(generated_gds("vi_inv_1").read_bytes()[:100])
    result = run_cli(generated_gds("vi_tie"), path)
    assert result.returncode != 0
    lines = result.stdout.splitlines()
    assert lines[0].startswith("vi_tie: pass")
    assert lines[1].startswith("vi_inv_1: FAIL: ")


def test_cli_missing_file(tmp_path):
    result = run_cli(tmp_path / "vi_inv_1.gds")
    assert result.returncode != 0
    assert "FAIL" in result.stdout
