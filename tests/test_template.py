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

RULE_NAMES = ("M1_a", "M1_b", "Gat_a1", "Gat_a2", "Gat_b", "Gat_c", "Gat_d", "NW_c", "NW_d",
              "Cnt_a", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "grid")

# widths each pad height must allow, None for a full band
PAD_WIDTHS = (
    (1.10, 0.61, None),
    (1.25, None, None),
    (1.44, None, 0.97),
    (1.78, None, 0.63),
)


def numbers(template, rules):
    """Template and rule numbers used below, in whole nanometres."""
    bands = template["bands"]
    kit = template["kit"]
    named = {name: nanometres(rules[name]) for name in RULE_NAMES}
    return dict(
        named,
        height=nanometres(template["site"]["height"]),
        rail_edge=nanometres(template["supplies"]["rail_width"] / 2),
        nmos_bottom=nanometres(bands["nmos"][0]),
        nmos_top=nanometres(bands["nmos"][1]),
        pmos_bottom=nanometres(bands["pmos"][0]),
        pmos_top=nanometres(bands["pmos"][1]),
        well_edge=nanometres(template["well_edge"]),
        gate_length=min(nanometres(rules[kit["nmos_length_rule"]]),
                        nanometres(rules[kit["pmos_length_rule"]])),
    )


def row_heights(template):
    return [nanometres(row["y"]) for row in template["rows"]]


def pad_half(size):
    """Half side of a gate pad: Cnt_a plus Cnt_d on each side."""
    return size["Cnt_a"] / 2 + size["Cnt_d"]


def pad_clearance(size):
    """Pad centre to Activ: Cnt_e from the contact, Gat_d from the poly."""
    return max(size["Cnt_a"] / 2 + size["Cnt_e"], pad_half(size) + size["Gat_d"])


def stated_widths(template, index):
    """NMOS and PMOS widths in micrometres that one pad height must allow."""
    _, nmos, pmos = PAD_WIDTHS[index]
    return (band_width(template, "nmos") if nmos is None else nmos,
            band_width(template, "pmos") if pmos is None else pmos)


def rail_to_rows(template, rules):
    """Rail edge plus M1_b against the outer Metal1 rows."""
    size = numbers(template, rules)
    rows = row_heights(template)
    problems = []
    if size["rail_edge"] + size["M1_b"] > min(rows) - size["M1_a"] / 2:
        problems.append("lowest row too near the ground rail")
    ceiling = size["height"] - size["rail_edge"] - size["M1_b"]
    if max(rows) + size["M1_a"] / 2 > ceiling:
        problems.append("highest row too near the power rail")
    return problems


def row_pitch(template, rules):
    """Rows rise on a uniform pitch of M1_a plus M1_b."""
    size = numbers(template, rules)
    rows = row_heights(template)
    if len(rows) < 2:
        return ["fewer than two rows"]
    pitch = size["M1_a"] + size["M1_b"]
    return [f"rows at {low} and {high} nm are not {pitch} nm apart"
            for low, high in zip(rows, rows[1:]) if high - low != pitch]


def row_bands(template, rules):
    """Band rows hold a contact with Cnt_c in their band, gap rows lie between."""
    size = numbers(template, rules)
    reach = size["Cnt_a"] / 2 + size["Cnt_c"]
    spans = {
        "nmos": (size["nmos_bottom"] + reach, size["nmos_top"] - reach),
        "gap":  (size["nmos_top"], size["pmos_bottom"]),
        "pmos": (size["pmos_bottom"] + reach, size["pmos_top"] - reach),
    }
    problems = []
    for row in template["rows"]:
        y, band = nanometres(row["y"]), row["band"]
        if band not in spans:
            problems.append(f"row at {y} nm has the unknown band {band}")
            continue
        low, high = spans[band]
        if not low <= y <= high:
            problems.append(f"{band} row at {y} nm lies outside {low:g} to {high:g} nm")
    for band in spans:
        if not any(row["band"] == band for row in template["rows"]):
            problems.append(f"no {band} row")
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


def pad_to_devices(template, rules):
    """Each pad height keeps Cnt_e and Gat_d from the devices it allows."""
    size = numbers(template, rules)
    heights = [nanometres(y) for y in template["pads"]["heights"]]
    if len(heights) != len(PAD_WIDTHS):
        return [f"{len(heights)} pad heights where {len(PAD_WIDTHS)} have stated widths"]
    clearance = pad_clearance(size)
    problems = []
    for index, height in enumerate(heights):
        nmos, pmos = (nanometres(width) for width in stated_widths(template, index))
        if size["nmos_bottom"] + nmos + clearance > height:
            problems.append(f"pad at {height} nm too near an NMOS of {nmos} nm")
        if size["pmos_top"] - pmos - clearance < height:
            problems.append(f"pad at {height} nm too near a PMOS of {pmos} nm")
    return problems


def pad_offsets(template, rules):
    """Pad poly overlaps its gate stripe by one grid step at least."""
    size = numbers(template, rules)
    offsets = [nanometres(dx) for dx in template["pads"]["offsets"]]
    if not offsets:
        return ["no pad offset"]
    most = pad_half(size) + size["gate_length"] / 2 - size["grid"]
    return [f"pad offset {dx} nm leaves its gate stripe" for dx in offsets if abs(dx) > most]


def well_top(template, rules):
    """PMOS band top plus NW_c within the cell."""
    size = numbers(template, rules)
    if size["pmos_top"] + size["NW_c"] > size["height"]:
        return ["PMOS band top leaves no NWell enclosure"]
    return []


CHECKS = (rail_to_rows, row_pitch, row_bands, gate_ends, well_edge, pad_to_devices,
          pad_offsets, well_top)


# setters of one template number
def set_outer_row(template, band, pick, value):
    rows = [row for row in template["rows"] if row["band"] == band]
    pick(rows, key=lambda row: row["y"])["y"] = value


def set_lowest_nmos_row(template, value):
    set_outer_row(template, "nmos", min, value)


def set_highest_nmos_row(template, value):
    set_outer_row(template, "nmos", max, value)


def set_lowest_gap_row(template, value):
    set_outer_row(template, "gap", min, value)


def set_highest_gap_row(template, value):
    set_outer_row(template, "gap", max, value)


def set_lowest_pmos_row(template, value):
    set_outer_row(template, "pmos", min, value)


def set_highest_pmos_row(template, value):
    set_outer_row(template, "pmos", max, value)


def set_nmos_bottom(template, value):
    template["bands"]["nmos"][0] = value


def set_pmos_top(template, value):
    template["bands"]["pmos"][1] = value


def set_well_edge(template, value):
    template["well_edge"] = value


def pad_height_setter(index):
    def setter(template, value):
        template["pads"]["heights"][index] = value
    return setter


def set_largest_offset(template, value):
    offsets = template["pads"]["offsets"]
    offsets[offsets.index(max(offsets))] = value


def set_smallest_offset(template, value):
    offsets = template["pads"]["offsets"]
    offsets[offsets.index(min(offsets))] = value


# limits in micrometres
def limit_lowest_nmos_row(template, rules):
    return template["supplies"]["rail_width"] / 2 + rules["M1_b"] + rules["M1_a"] / 2


def limit_highest_pmos_row(template, rules):
    rail_edge = template["supplies"]["rail_width"] / 2
    return template["site"]["height"] - rail_edge - rules["M1_b"] - rules["M1_a"] / 2


def limit_row_pitch(template, rules):
    gap = [row["y"] for row in template["rows"] if row["band"] == "gap"]
    return min(gap) + rules["M1_a"] + rules["M1_b"]


def limit_nmos_rows_low(template, rules):
    return template["bands"]["nmos"][0] + rules["Cnt_a"] / 2 + rules["Cnt_c"]


def limit_nmos_rows_high(template, rules):
    return template["bands"]["nmos"][1] - rules["Cnt_a"] / 2 - rules["Cnt_c"]


def limit_gap_rows_low(template, rules):
    return template["bands"]["nmos"][1]


def limit_gap_rows_high(template, rules):
    return template["bands"]["pmos"][0]


def limit_pmos_rows_low(template, rules):
    return template["bands"]["pmos"][0] + rules["Cnt_a"] / 2 + rules["Cnt_c"]


def limit_pmos_rows_high(template, rules):
    return template["bands"]["pmos"][1] - rules["Cnt_a"] / 2 - rules["Cnt_c"]


def limit_nmos_bottom(template, rules):
    return rules["Gat_b"] / 2 + rules["Gat_c"]


def limit_pmos_top_gate(template, rules):
    return template["site"]["height"] - rules["Gat_b"] / 2 - rules["Gat_c"]


def limit_well_edge_pmos(template, rules):
    return template["bands"]["pmos"][0] - rules["NW_c"]


def limit_well_edge_nmos(template, rules):
    return template["bands"]["nmos"][1] + rules["NW_d"]


def clearance_um(rules):
    return max(rules["Cnt_a"] / 2 + rules["Cnt_e"], rules["Cnt_a"] / 2 + rules["Cnt_d"] + rules["Gat_d"])


def pad_nmos_limit(index):
    """Lowest height of pad index over its NMOS."""
    def limit(template, rules):
        return template["bands"]["nmos"][0] + stated_widths(template, index)[0] + clearance_um(rules)
    return limit


def pad_pmos_limit(index):
    """Highest height of pad index under its PMOS."""
    def limit(template, rules):
        return template["bands"]["pmos"][1] - stated_widths(template, index)[1] - clearance_um(rules)
    return limit


def limit_offset(template, rules):
    kit = template["kit"]
    length = min(rules[kit["nmos_length_rule"]], rules[kit["pmos_length_rule"]])
    return rules["Cnt_a"] / 2 + rules["Cnt_d"] + length / 2 - rules["grid"]


def limit_offset_left(template, rules):
    return -limit_offset(template, rules)


def limit_pmos_top_well(template, rules):
    return template["site"]["height"] - rules["NW_c"]


# check, setter, limit, direction past it
LIMITS = {
    "nmos row to rail": (rail_to_rows, set_lowest_nmos_row, limit_lowest_nmos_row, -1),
    "pmos row to rail": (rail_to_rows, set_highest_pmos_row, limit_highest_pmos_row, +1),
    "row pitch short": (row_pitch, set_highest_gap_row, limit_row_pitch, -1),
    "row pitch long": (row_pitch, set_highest_gap_row, limit_row_pitch, +1),
    "nmos row over band bottom": (row_bands, set_lowest_nmos_row, limit_nmos_rows_low, -1),
    "nmos row under band top": (row_bands, set_highest_nmos_row, limit_nmos_rows_high, +1),
    "gap row over nmos band": (row_bands, set_lowest_gap_row, limit_gap_rows_low, -1),
    "gap row under pmos band": (row_bands, set_highest_gap_row, limit_gap_rows_high, +1),
    "pmos row over band bottom": (row_bands, set_lowest_pmos_row, limit_pmos_rows_low, -1),
    "pmos row under band top": (row_bands, set_highest_pmos_row, limit_pmos_rows_high, +1),
    "nmos gate end": (gate_ends, set_nmos_bottom, limit_nmos_bottom, -1),
    "pmos gate end": (gate_ends, set_pmos_top, limit_pmos_top_gate, +1),
    "well edge to pmos": (well_edge, set_well_edge, limit_well_edge_pmos, +1),
    "well edge to nmos": (well_edge, set_well_edge, limit_well_edge_nmos, -1),
    "pad offset right": (pad_offsets, set_largest_offset, limit_offset, +1),
    "pad offset left": (pad_offsets, set_smallest_offset, limit_offset_left, -1),
    "pmos band under well top": (well_top, set_pmos_top, limit_pmos_top_well, +1),
}
for index, (height, _, _) in enumerate(PAD_WIDTHS):
    LIMITS[f"pad {height:.2f} to nmos"] = (pad_to_devices, pad_height_setter(index), pad_nmos_limit(index), -1)
    LIMITS[f"pad {height:.2f} to pmos"] = (pad_to_devices, pad_height_setter(index), pad_pmos_limit(index), +1)


def test_rule_names_in_kit(rules):
    for name in RULE_NAMES:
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


def test_every_check_has_limits():
    limited = {check for check, _, _, _ in LIMITS.values()}
    assert limited == set(CHECKS)


# ============================================================================
# Rows and pads as stated
# ============================================================================

def test_pad_heights_as_stated(template):
    heights = [nanometres(y) for y in template["pads"]["heights"]]
    assert heights == [nanometres(height) for height, _, _ in PAD_WIDTHS]


def test_row_grid_is_full(template, rules):
    rows = [row["y"] for row in template["rows"]]
    pitch = rules["M1_a"] + rules["M1_b"]
    assert nanometres(min(rows) - pitch) < nanometres(limit_lowest_nmos_row(template, rules))
    assert nanometres(max(rows) + pitch) > nanometres(limit_highest_pmos_row(template, rules))


def test_offset_steps_free_contact_column(template, rules):
    size = numbers(template, rules)
    contact = size["gate_length"] / 2 + size["Cnt_f"] + size["Cnt_a"] / 2
    step = size["M1_a"] + size["M1_b"] - contact
    offsets = sorted(nanometres(dx) for dx in template["pads"]["offsets"])
    assert offsets == [-2 * step, -step, 0, step, 2 * step]


@pytest.mark.parametrize("name", ["Cnt_a", "Cnt_d", "Cnt_e", "Gat_d"])
def test_pad_check_reads_rule(name, template, rules):
    raised = dict(rules)
    raised[name] = rules[name] + rules["grid"]
    assert pad_to_devices(template, raised) != []


# ============================================================================
# Garbled and missing template entries
# ============================================================================

def removed(*path):
    def garble(template):
        entry = template
        for key in path[:-1]:
            entry = entry[key]
        del entry[path[-1]]
    return garble


def replaced(value, *path):
    def garble(template):
        entry = template
        for key in path[:-1]:
            entry = entry[key]
        entry[path[-1]] = value
    return garble


def old_gate_row(template):
    del template["pads"]
    template["gate_row"] = 1.25


def falling_rows(template):
    template["rows"].reverse()


# garbling and the checks that must not pass it
GARBLED = {
    "no pads": (removed("pads"), (pad_to_devices, pad_offsets)),
    "old gate row": (old_gate_row, (pad_to_devices, pad_offsets)),
    "pads as a list": (replaced([1.25], "pads"), (pad_to_devices, pad_offsets)),
    "no pad heights": (removed("pads", "heights"), (pad_to_devices,)),
    "empty pad heights": (replaced([], "pads", "heights"), (pad_to_devices,)),
    "extra pad height": (replaced([1.10, 1.25, 1.44, 1.78, 2.12], "pads", "heights"), (pad_to_devices,)),
    "pad heights as text": (replaced(["1.10", "1.25", "1.44", "1.78"], "pads", "heights"), (pad_to_devices,)),
    "no pad offsets": (removed("pads", "offsets"), (pad_offsets,)),
    "empty pad offsets": (replaced([], "pads", "offsets"), (pad_offsets,)),
    "pad offsets as text": (replaced(["-0.17", "0", "0.17"], "pads", "offsets"), (pad_offsets,)),
    "no rows": (removed("rows"), (rail_to_rows, row_pitch, row_bands)),
    "empty rows": (replaced([], "rows"), (rail_to_rows, row_pitch, row_bands)),
    "one row": (replaced([{"y": 0.42, "band": "nmos"}], "rows"), (row_pitch, row_bands)),
    "falling rows": (falling_rows, (row_pitch,)),
    "row without y": (removed("rows", 0, "y"), (rail_to_rows, row_pitch, row_bands)),
    "row without band": (removed("rows", 2, "band"), (row_bands,)),
    "old gate band": (replaced("gate", "rows", 2, "band"), (row_bands,)),
    "no bands": (removed("bands"), CHECKS),
    "no well edge": (removed("well_edge"), (well_edge,)),
    "no gate length rule": (removed("kit", "nmos_length_rule"), (pad_offsets,)),
}
GARBLED_CASES = [(name, check) for name, (_, checks) in GARBLED.items() for check in checks]


@pytest.mark.parametrize("name, check", GARBLED_CASES,
                         ids=[f"{name}-{check.__name__}" for name, check in GARBLED_CASES])
def test_garbled_template_fails(name, check, template, rules):
    garble, _ = GARBLED[name]
    moved = copy.deepcopy(template)
    garble(moved)
    try:
        problems = check(moved, rules)
    except (KeyError, IndexError, TypeError, ValueError):
        return
    assert problems != [], f"{check.__name__} passes a template with {name}"
