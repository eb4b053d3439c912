# ============================================================================
# test_readback.py    GDS readback of generated and damaged cells
# ============================================================================

import copy
import json
import random
import subprocess
import sys

import klayout.db as db
import pytest

from char import readback
from conftest import CELLS, REPOSITORY, generated_gds

CASES = REPOSITORY / "tests" / "cases"

# nanometres
GRID = 5
SHORT = 300

DELETE = object()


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


def band_edges(layout, template, band):
    """Band limits in database units."""
    low, high = template["bands"][band]
    return database_units(layout, round(low * 1000)), database_units(layout, round(high * 1000))


def source_diffusion(layout, cell, template, band):
    """Activ shape of a band's source: the diffusion contacted to its rail."""
    def merged(name):
        return db.Region(cell.begin_shapes_rec(index_of(layout, template, name))).merged()

    height = database_units(layout, round(template["site"]["height"] * 1000))
    rail_y = 0 if band == "nmos" else height
    net = merged("Metal1.drawing").interacting(db.Region(db.Box(0, rail_y - 1, 1, rail_y + 1)))
    contacts = merged("Cont.drawing").inside(net)
    gate = merged("GatPoly.drawing")
    well = merged("NWell.drawing")
    found = []
    for shape in cell.shapes(index_of(layout, template, "Activ.drawing")).each():
        piece = db.Region(shape.bbox())
        in_well = not piece.overlapping(well).is_empty()
        if (shape.is_box() and in_well == (band == "pmos") and piece.overlapping(gate).is_empty()
                and not piece.interacting(contacts).is_empty()):
            found.append(shape)
    assert len(found) == 1, f"expected one {band} source diffusion, found {len(found)}"
    return found[0]


def place_diffusion(layout, cell, template, band, side, past):
    """Trim a band's source diffusion to SHORT and set one edge on the band edge.

    past moves it that many nanometres further, out of the band.
    """
    shape = source_diffusion(layout, cell, template, band)
    low, high = band_edges(layout, template, band)
    height = database_units(layout, SHORT)
    beyond = database_units(layout, past)
    bottom = high + beyond - height if side == "top" else low - beyond
    box = shape.box
    shape.box = db.Box(box.left, bottom, box.right, bottom + height)


def tie_shape(layout, cell, template, tie):
    """Activ shape of one of the tap cell's ties."""
    wanted = readback.box_from_micrometres(layout, *template["tap"][tie])
    shapes = cell.shapes(index_of(layout, template, "Activ.drawing"))
    found = [shape for shape in shapes.each() if shape.bbox() == wanted]
    assert len(found) == 1, f"expected one {tie} in the tap cell, found {len(found)}"
    return found[0]


def garbled_name(case):
    """Test id of a garbled template key."""
    keys, value = case
    return ".".join(keys) + (" deleted" if value is DELETE else f" = {value!r}")


def garbled(template, keys, value):
    """Deep copy of the template with one key changed, or deleted by DELETE."""
    changed = copy.deepcopy(template)
    parent = changed
    for key in keys[:-1]:
        parent = parent[key]
    if value is DELETE:
        del parent[keys[-1]]
    else:
        parent[keys[-1]] = value
    return changed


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
# Device bands
# ============================================================================

GARBLED_BANDS = [
    (("bands",), DELETE),
    (("well_edge",), DELETE),
    (("bands", "nmos"), DELETE),
    (("bands",), [[0.27, 0.94], [1.56, 2.63]]),
    (("bands", "pmos"), "1.56 2.63"),
    (("bands", "nmos"), [0.94, 0.27]),
    (("bands", "nmos"), [0.27, 0.60, 0.94]),
    (("bands", "pmos"), [1.56, float("nan")]),
    (("well_edge",), "1.25"),
    (("well_edge",), None),
    (("well_edge",), True),
    (("well_edge",), 0.5),
]

GARBLED_TAP = [
    (("tap",), DELETE),
    (("tap", "cell"), DELETE),
    (("tap", "ntie"), [0.52, 1.85, 0.92]),
    (("tap", "ptie"), [1.14, 0.27, 0.30, 0.57]),
]


def test_source_diffusion_in_gap_fails(tmp_path, template):
    layout, cell = load("vi_inv_1")
    shape = source_diffusion(layout, cell, template, "nmos")
    shape.box = shape.box.moved(0, database_units(layout, 200))
    top = shape.box.top * layout.dbu
    path = write(layout, tmp_path, "vi_inv_1")
    low, high = template["bands"]["nmos"]
    problems = readback.check_bands(path, template)
    assert mentions(problems, "nmos Activ of vi_inv_1 y "), problems
    assert mentions(problems, f"to {top:.3f} outside its band [{low}, {high}]"), problems


@pytest.mark.parametrize("band", ["nmos", "pmos"])
@pytest.mark.parametrize("side", ["bottom", "top"])
def test_diffusion_at_band_edge_passes(tmp_path, template, band, side):
    layout, cell = load("vi_inv_1")
    place_diffusion(layout, cell, template, band, side, 0)
    path = write(layout, tmp_path, "vi_inv_1")
    assert readback.check_bands(path, template) == []


@pytest.mark.parametrize("band", ["nmos", "pmos"])
@pytest.mark.parametrize("side", ["bottom", "top"])
def test_diffusion_past_band_edge_fails(tmp_path, template, band, side):
    layout, cell = load("vi_inv_1")
    place_diffusion(layout, cell, template, band, side, GRID)
    path = write(layout, tmp_path, "vi_inv_1")
    low, high = template["bands"][band]
    extent = f" to {high + GRID / 1000:.3f} " if side == "top" else f" y {low - GRID / 1000:.3f} to "
    problems = readback.check_bands(path, template)
    assert mentions(problems, f"{band} Activ of vi_inv_1 "), problems
    assert mentions(problems, extent), problems


@pytest.mark.parametrize("bottom, top, band", [(1000, 1200, "nmos"), (1300, 1500, "pmos"),
                                               (1150, 1350, "pmos")])
def test_diffusion_in_gap_fails(tmp_path, template, bottom, top, band):
    layout, cell = load("vi_inv_1")
    index = index_of(layout, template, "Activ.drawing")
    cell.shapes(index).insert(db.Box(database_units(layout, 100), database_units(layout, bottom),
                                     database_units(layout, 300), database_units(layout, top)))
    path = write(layout, tmp_path, "vi_inv_1")
    extent = f"{band} Activ of vi_inv_1 y {bottom / 1000:.3f} to {top / 1000:.3f} outside"
    assert mentions(readback.check_bands(path, template), extent)


def test_pmos_diffusion_without_well_fails(tmp_path, template):
    layout, cell = load("vi_inv_1")
    cell.shapes(index_of(layout, template, "NWell.drawing")).clear()
    path = write(layout, tmp_path, "vi_inv_1")
    assert mentions(readback.check_bands(path, template), "nmos Activ of vi_inv_1")


@pytest.mark.parametrize("keys, value", GARBLED_BANDS + GARBLED_TAP,
                         ids=map(garbled_name, GARBLED_BANDS + GARBLED_TAP))
def test_garbled_template_fails_band_check(template, keys, value):
    problems = readback.check_bands(generated_gds("vi_inv_1"), garbled(template, keys, value))
    assert mentions(problems, "template"), problems


@pytest.mark.parametrize("keys, value", GARBLED_BANDS, ids=map(garbled_name, GARBLED_BANDS))
def test_garbled_template_fails_channel_check(template, keys, value):
    with pytest.raises(readback.ReadbackError):
        readback.check_channel(0.3, 0.9, "nmos", garbled(template, keys, value))


# ============================================================================
# Tap cell ties
# ============================================================================

@pytest.mark.parametrize("tie", ["ntie", "ptie"])
def test_tie_moved_one_step_fails(tmp_path, template, tie):
    layout, cell = load("vi_tap")
    shape = tie_shape(layout, cell, template, tie)
    shape.box = shape.box.moved(database_units(layout, GRID), 0)
    path = write(layout, tmp_path, "vi_tap")
    problems = readback.check_bands(path, template)
    assert mentions(problems, "is not a tie of the template"), problems
    assert mentions(problems, f"vi_tap lacks its {tie}"), problems


def test_tie_removed_fails(tmp_path, template):
    layout, cell = load("vi_tap")
    shape = tie_shape(layout, cell, template, "ntie")
    cell.shapes(index_of(layout, template, "Activ.drawing")).erase(shape)
    path = write(layout, tmp_path, "vi_tap")
    assert readback.check_bands(path, template) == [
        "vi_tap lacks its ntie ({})".format(", ".join(map(str, template["tap"]["ntie"])))]


def test_tap_device_diffusion_fails(tmp_path, template):
    layout, cell = load("vi_tap")
    index = index_of(layout, template, "Activ.drawing")
    cell.shapes(index).insert(db.Box(database_units(layout, 300), database_units(layout, 700),
                                     database_units(layout, 500), database_units(layout, 900)))
    path = write(layout, tmp_path, "vi_tap")
    assert mentions(readback.check_bands(path, template), "is not a tie of the template")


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

def run_cli(*paths, template=REPOSITORY / "tech" / "template.json"):
    command = [sys.executable, "-m", "char.readback",
               "--template", str(template), *map(str, paths)]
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


def test_cli_source_diffusion_in_gap(tmp_path, template):
    layout, cell = load("vi_inv_1")
    shape = source_diffusion(layout, cell, template, "nmos")
    shape.box = shape.box.moved(0, database_units(layout, 200))
    result = run_cli(write(layout, tmp_path, "vi_inv_1"))
    assert result.returncode != 0
    assert result.stdout.startswith("vi_inv_1: FAIL: nmos Activ of vi_inv_1 "), result.stdout


@pytest.mark.parametrize("key", ["bands", "well_edge"])
def test_cli_template_without_key(tmp_path, template, key):
    path = tmp_path / "template.json"
    path.write_text(json.dumps(garbled(template, (key,), DELETE)), encoding="utf-8")
    result = run_cli(generated_gds("vi_inv_1"), template=path)
    assert result.returncode != 0
    assert "FAIL" in result.stdout
