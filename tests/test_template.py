# ============================================================================
# test_template.py    device bands and template numbers against kit rules
# ============================================================================

import copy
import json

import klayout.db as db
import pytest

from char import readback
from conftest import CELLS, REPOSITORY, TRANSISTOR_CELLS, generated_gds

STEP = 0.005


# ============================================================================
# Helpers
# ============================================================================

def nanometres(value):
    """Micrometres as whole nanometres."""
    return round(value * 1000)


def band_of(model, template):
    """Band name of a device model, from the template's kit models."""
    for band in ("nmos", "pmos"):
        if model == template["kit"][band]:
            return band
    raise AssertionError(f"model {model} is neither kit model of the template")


def band_width(template, band):
    low, high = template["bands"][band]
    return high - low


@pytest.fixture(scope="module")
def rules(template):
    path = readback.kit_path(template, "rules")
    with open(path, encoding="utf-8") as stream:
        return json.load(stream)["drc_rules"]


# ============================================================================
# Channels inside their bands
# ============================================================================

@pytest.mark.parametrize("name", TRANSISTOR_CELLS)
def test_channels_inside_bands(name, template):
    path = generated_gds(name)
    assert readback.channels(path, template), f"{name} has no channel"
    assert readback.check_bands(path, template) == []


@pytest.mark.parametrize("name", TRANSISTOR_CELLS)
def test_one_channel_per_device(name, template, schematics):
    _, _, devices = readback.read_schematic(schematics / f"{name}.spice")
    for band in ("nmos", "pmos"):
        drawn = sorted(nanometres(top - bottom) for kind, (_, bottom, _, top)
                       in readback.channels(generated_gds(name), template) if kind == band)
        drawn_widths = sorted(nanometres(device["w_um"]) for device in devices
                              if band_of(device["model"], template) == band)
        assert drawn == drawn_widths, f"{name} {band} channels {drawn} nm"


@pytest.mark.parametrize("name", CELLS)
def test_device_widths_within_bands(name, template, schematics):
    _, _, devices = readback.read_schematic(schematics / f"{name}.spice")
    for device in devices:
        band = band_of(device["model"], template)
        assert nanometres(device["w_um"]) <= nanometres(band_width(template, band)), (
            f"{name} {device['name']} w {device['w_um']} over the {band} band")


@pytest.mark.parametrize("name", CELLS)
def test_solver_band_limits(name, template, schematics):
    path = REPOSITORY / "build" / "solve" / f"{name}.json"
    assert path.is_file(), f"{path} is missing: run make cells"
    with open(path, encoding="utf-8") as stream:
        devices = json.load(stream).get("devices", [])
    _, _, listed = readback.read_schematic(schematics / f"{name}.spice")
    assert len(devices) == len(listed)
    for device in devices:
        band = band_of(device["type"], template)
        assert nanometres(device["band_limit_um"]) == nanometres(band_width(template, band))
        assert nanometres(device["w_um"]) <= nanometres(device["band_limit_um"])


# ============================================================================
# Band check just past the limit
# ============================================================================

@pytest.mark.parametrize("band", ["nmos", "pmos"])
def test_channel_at_band_edges_passes(band, template):
    low, high = template["bands"][band]
    assert readback.check_channel(low, high, band, template) == []


@pytest.mark.parametrize("band", ["nmos", "pmos"])
def test_channel_over_band_top_fails(band, template):
    low, high = template["bands"][band]
    assert readback.check_channel(low, high + STEP, band, template) != []


@pytest.mark.parametrize("band", ["nmos", "pmos"])
def test_channel_under_band_bottom_fails(band, template):
    low, high = template["bands"][band]
    assert readback.check_channel(low - STEP, high, band, template) != []


def test_nmos_channel_in_pmos_band_fails(template):
    low, high = template["bands"]["pmos"]
    assert readback.check_channel(low, high, "nmos", template) != []


def test_layout_channel_over_band_fails(tmp_path, template):
    layout = db.Layout()
    layout.read(str(generated_gds("vi_inv_1")))
    cell = layout.top_cell()
    number, datatype = readback.template_layers(template)["Activ.drawing"]
    shapes = cell.shapes(layout.layer(number, datatype))
    top = round(template["bands"]["nmos"][1] / layout.dbu)
    grown = 0
    for shape in list(shapes.each()):
        box = shape.bbox()
        if shape.is_box() and box.top == top:
            shape.box = db.Box(box.left, box.bottom, box.right, box.top + round(STEP / layout.dbu))
            grown += 1
    assert grown >= 1
    path = tmp_path / "vi_inv_1.gds"
    layout.write(str(path))
    problems = readback.check_bands(path, template)
    assert any("nmos channel" in problem for problem in problems), problems


def test_band_check_of_missing_file(tmp_path, template):
    assert readback.check_bands(tmp_path / "vi_inv_1.gds", template) != []


# ============================================================================
# Template numbers against kit rules
# ============================================================================

def numbers(template, rules):
    """Template and rule numbers used below, in whole nanometres."""
    bands = template["bands"]
    rows = {band: [nanometres(row["y"]) for row in template["rows"] if row["band"] == band]
            for band in ("nmos", "pmos")}
    named = {name: nanometres(rules[name])
             for name in ("M1_a", "M1_b", "Gat_b", "Gat_c", "NW_c", "NW_d", "Cnt_a", "Cnt_e")}
    return dict(
        named,
        height=nanometres(template["site"]["height"]),
        rail_edge=nanometres(template["supplies"]["rail_width"] / 2),
        lowest_nmos_row=min(rows["nmos"]),
        highest_pmos_row=max(rows["pmos"]),
        nmos_bottom=nanometres(bands["nmos"][0]),
        nmos_top=nanometres(bands["nmos"][1]),
        pmos_bottom=nanometres(bands["pmos"][0]),
        pmos_top=nanometres(bands["pmos"][1]),
        well_edge=nanometres(template["well_edge"]),
        gate_row=nanometres(template["gate_row"]),
    )


def rail_to_rows(template, rules):
    """Rail edge plus M1_b against the outer Metal1 rows."""
    size = numbers(template, rules)
    problems = []
    if size["rail_edge"] + size["M1_b"] > size["lowest_nmos_row"] - size["M1_a"] / 2:
        problems.append("lowest NMOS row too near the ground rail")
    ceiling = size["height"] - size["rail_edge"] - size["M1_b"]
    if size["highest_pmos_row"] + size["M1_a"] / 2 > ceiling:
        problems.append("highest PMOS row too near the power rail")
    return problems


def gate_ends(template, rules):
    """Gate end cap Gat_c keeps Gat_b / 2 inside the cell."""
    size = numbers(template, rules)
    problems = []
    if size["nmos_bottom"] - size["Gat_c"] < size["Gat_b"] / 2:
        problems.append("NMOS band bottom leaves no gate spacing")
    if size["pmos_top"] + size["Gat_c"] > size["height"] - size["Gat_b"] / 2:
        problems.append("PMOS band top leaves no gate spacing")
    return problems


def well_edge(template, rules):
    """NWell edge NW_c below PMOS and NW_d above NMOS."""
    size = numbers(template, rules)
    problems = []
    if size["pmos_bottom"] - size["well_edge"] < size["NW_c"]:
        problems.append("NWell edge too near the PMOS band")
    if size["well_edge"] - size["nmos_top"] < size["NW_d"]:
        problems.append("NWell edge too near the NMOS band")
    return problems


def gate_contact(template, rules):
    """Gate row contact keeps Cnt_e to both bands."""
    size = numbers(template, rules)
    problems = []
    if size["gate_row"] - size["Cnt_a"] / 2 - size["nmos_top"] < size["Cnt_e"]:
        problems.append("gate row contact too near the NMOS band")
    if size["pmos_bottom"] - size["gate_row"] - size["Cnt_a"] / 2 < size["Cnt_e"]:
        problems.append("gate row contact too near the PMOS band")
    return problems


def well_top(template, rules):
    """PMOS band top plus NW_c within the cell."""
    size = numbers(template, rules)
    if size["pmos_top"] + size["NW_c"] > size["height"]:
        return ["PMOS band top leaves no NWell enclosure"]
    return []


CHECKS = (rail_to_rows, gate_ends, well_edge, gate_contact, well_top)


# setters of one template number
def set_lowest_nmos_row(template, value):
    rows = [row for row in template["rows"] if row["band"] == "nmos"]
    min(rows, key=lambda row: row["y"])["y"] = value


def set_highest_pmos_row(template, value):
    rows = [row for row in template["rows"] if row["band"] == "pmos"]
    max(rows, key=lambda row: row["y"])["y"] = value


def set_nmos_bottom(template, value):
    template["bands"]["nmos"][0] = value


def set_pmos_top(template, value):
    template["bands"]["pmos"][1] = value


def set_well_edge(template, value):
    template["well_edge"] = value


def set_gate_row(template, value):
    template["gate_row"] = value


# limits in micrometres
def limit_lowest_nmos_row(template, rules):
    return template["supplies"]["rail_width"] / 2 + rules["M1_b"] + rules["M1_a"] / 2


def limit_highest_pmos_row(template, rules):
    rail_edge = template["supplies"]["rail_width"] / 2
    return template["site"]["height"] - rail_edge - rules["M1_b"] - rules["M1_a"] / 2


def limit_nmos_bottom(template, rules):
    return rules["Gat_b"] / 2 + rules["Gat_c"]


def limit_pmos_top_gate(template, rules):
    return template["site"]["height"] - rules["Gat_b"] / 2 - rules["Gat_c"]


def limit_well_edge_pmos(template, rules):
    return template["bands"]["pmos"][0] - rules["NW_c"]


def limit_well_edge_nmos(template, rules):
    return template["bands"]["nmos"][1] + rules["NW_d"]


def limit_gate_row_nmos(template, rules):
    return template["bands"]["nmos"][1] + rules["Cnt_e"] + rules["Cnt_a"] / 2


def limit_gate_row_pmos(template, rules):
    return template["bands"]["pmos"][0] - rules["Cnt_e"] - rules["Cnt_a"] / 2


def limit_pmos_top_well(template, rules):
    return template["site"]["height"] - rules["NW_c"]


# check, setter, limit, direction past it
LIMITS = {
    "nmos row to rail": (rail_to_rows, set_lowest_nmos_row, limit_lowest_nmos_row, -1),
    "pmos row to rail": (rail_to_rows, set_highest_pmos_row, limit_highest_pmos_row, +1),
    "nmos gate end": (gate_ends, set_nmos_bottom, limit_nmos_bottom, -1),
    "pmos gate end": (gate_ends, set_pmos_top, limit_pmos_top_gate, +1),
    "well edge to pmos": (well_edge, set_well_edge, limit_well_edge_pmos, +1),
    "well edge to nmos": (well_edge, set_well_edge, limit_well_edge_nmos, -1),
    "gate contact to nmos": (gate_contact, set_gate_row, limit_gate_row_nmos, -1),
    "gate contact to pmos": (gate_contact, set_gate_row, limit_gate_row_pmos, +1),
    "pmos band under well top": (well_top, set_pmos_top, limit_pmos_top_well, +1),
}


def test_rule_names_in_kit(rules):
    for name in ("M1_a", "M1_b", "Gat_b", "Gat_c", "NW_c", "NW_d", "Cnt_a", "Cnt_e"):
        assert isinstance(rules.get(name), (int, float)), f"kit rule {name} missing"


@pytest.mark.parametrize("check", CHECKS, ids=lambda check: check.__name__)
def test_template_meets_rule(check, template, rules):
    assert check(template, rules) == []


@pytest.mark.parametrize("case", sorted(LIMITS))
def test_rule_at_limit_passes(case, template, rules):
    check, setter, limit, _ = LIMITS[case]
    moved = copy.deepcopy(template)
    setter(moved, limit(template, rules))
    assert check(moved, rules) == []


@pytest.mark.parametrize("case", sorted(LIMITS))
def test_rule_past_limit_fails(case, template, rules):
    check, setter, limit, direction = LIMITS[case]
    moved = copy.deepcopy(template)
    setter(moved, limit(template, rules) + direction * STEP)
    assert check(moved, rules) != []
