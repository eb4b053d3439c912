# ============================================================================
# test_area.py    cell outline area against the specification's area rows
# ============================================================================

import pathlib
import tomllib

import klayout.db as db
import pytest

from char.readback import load_template, template_layers

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vialatch.limits.toml"
BUILT = ["vi_tie", "vi_inv_1"]
BOUNDARY = template_layers(load_template(ROOT / "tech" / "template.json"))["prBoundary.boundary"]

# ----------------------------------------------------------------------------
# Outline and limits
# ----------------------------------------------------------------------------


def outline_area(path):
    """Area in um2 of the cell's placement boundary, the abutment box."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    shapes = tops[0].shapes(layout.layer(*BOUNDARY))
    if shapes.size() != 1:
        raise ValueError(f"{path} has {shapes.size()} boundary shapes, not one")
    box = next(iter(shapes.each())).dbbox()
    return box.width() * box.height()


def area_limits(path=LIMITS):
    """Binding area rows of the locked limits: {cell: max um2}."""
    rows = tomllib.loads(pathlib.Path(path).read_text())["spec"]
    limits = {}
    for row in rows:
        cell, _, figure = row["figure"].partition(".")
        if figure == "area_um2" and not row.get("stretch", False):
            limits[cell] = row["max"]
    return limits


def meets(area, limit):
    return area <= limit + 1e-9


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("cell", BUILT)
def test_built_cell_meets_its_area_row(cell):
    limits = area_limits()
    area = outline_area(ROOT / "build" / "gds" / f"{cell}.gds")
    assert meets(area, limits[cell]), f"{cell}: {area:.4f} um2 over {limits[cell]} um2"


def test_rows_exist_for_built_cells():
    assert set(BUILT) <= set(area_limits())


def test_one_grid_step_wider_fails():
    limit = area_limits()["vi_inv_1"]
    assert meets(1.44 * 2.94, limit)
    assert not meets(1.445 * 2.94, limit)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        outline_area(tmp_path / "vi_inv_1.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "vi_inv_1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(Exception):
        outline_area(path)


def test_gds_without_boundary_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("vi_inv_1")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1440, 2940))
    path = tmp_path / "vi_inv_1.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        outline_area(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(tomllib.TOMLDecodeError):
        area_limits(path)
