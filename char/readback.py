# ============================================================================
# readback.py    reads generated GDS back and checks it
# ============================================================================
"""Read generated cell layouts back with klayout.db and check them.

check_gds() checks the frame, the layers and the port labels of one cell;
check_bands() checks that every channel and every Activ piece lies inside
its band, and that the tap cell's Activ is the template's ties.
Both return a list of problems, empty when the cell is good.
"""

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

REPOSITORY = Path(__file__).resolve().parent.parent
TEMPLATE = REPOSITORY / "tech" / "template.json"
SCHEMATICS = REPOSITORY / "cells"

# limits in micrometres
TOLERANCE = 0.001
EPSILON = 1e-6

# layers by kit name
ALLOWED_LAYERS = (
    "Activ.drawing",
    "GatPoly.drawing",
    "Cont.drawing",
    "Metal1.drawing",
    "Metal1.pin",
    "Metal1.text",
    "pSD.drawing",
    "NWell.drawing",
    "prBoundary.boundary",
)
REQUIRED_LAYERS = ("Metal1.drawing", "NWell.drawing", "pSD.drawing")
LABEL_LAYERS = ("Metal1.text", "Metal1.pin")
METAL1_LAYERS = ("Metal1.drawing", "Metal1.pin", "Metal1.text")

GDS_HEADER = b"\x00\x06\x00\x02"

SPICE_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}


class ReadbackError(Exception):
    """An input that cannot be read at all."""


# ============================================================================
# Inputs
# ============================================================================

def load_template(template):
    """Return the template as a dict, from a dict or a JSON path."""
    if isinstance(template, dict):
        return template
    try:
        with open(template, encoding="utf-8") as stream:
            loaded = json.load(stream)
    except (OSError, ValueError) as error:
        raise ReadbackError(f"cannot read template {template}: {error}") from error
    if not isinstance(loaded, dict):
        raise ReadbackError(f"template {template} is not a JSON object")
    return loaded


def kit_path(template, key):
    """Expand a kit file path of the template."""
    raw = template["kit"][key]
    path = os.path.expandvars(raw)
    if "$" in path:
        raise ReadbackError(f"kit path {raw} needs an unset variable")
    return Path(path)


_LAYER_CACHE = {}


def read_layer_names(layer_file):
    """Map kit layer names to (layer, datatype) from a KLayout .lyp file."""
    key = str(layer_file)
    if key in _LAYER_CACHE:
        return _LAYER_CACHE[key]
    try:
        root = ElementTree.parse(layer_file).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReadbackError(f"cannot read layer file {layer_file}: {error}") from error
    names = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.match(r"^(\d+)/(\d+)", source)
        if name and match and name not in names:
            names[name] = (int(match.group(1)), int(match.group(2)))
    if not names:
        raise ReadbackError(f"layer file {layer_file} names no layers")
    _LAYER_CACHE[key] = names
    return names


def template_layers(template):
    """Kit layer names of the template's layer file."""
    return read_layer_names(kit_path(template, "layers"))


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix."""
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?",
                     text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def read_schematic(path):
    """Return (name, ports, devices) of the first subcircuit of a SPICE file.

    Each device is a dict with name, model, w_um and l_um.
    """
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ReadbackError(f"cannot read schematic {path}: {error}") from error
    # joined lines
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    name, ports, devices = None, None, []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and name is None:
            if len(words) < 2:
                raise ReadbackError(f"{path}: .subckt without a name")
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
        elif head.startswith(".ends") and name is not None:
            break
        elif head.startswith("m") and name is not None:
            fields = [word for word in words if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if len(fields) < 6:
                raise ReadbackError(f"{path}: device line too short: {line}")
            try:
                width = spice_number(values["w"]) * 1e6
                length = spice_number(values["l"]) * 1e6 if "l" in values else None
            except (KeyError, ValueError) as error:
                raise ReadbackError(f"{path}: device {fields[0]} has no width: {error}") from error
            devices.append({"name": fields[0], "model": fields[5],
                            "w_um": width, "l_um": length})
    if name is None:
        raise ReadbackError(f"{path}: no .subckt")
    return name, ports, devices


def read_layout(path):
    """Read a GDSII file; return (layout, top cell) or raise ReadbackError."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"no such file {path}")
    with open(path, "rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise ReadbackError(f"{path.name} is not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadbackError(f"klayout cannot read {path.name}: {error}") from error
    tops = layout.top_cells()
    if not tops:
        raise ReadbackError(f"{path.name} holds no cell")
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise ReadbackError(f"{path.name} has {len(tops)} top cells: {names}")
    return layout, tops[0]


# ============================================================================
# Geometry helpers
# ============================================================================

def layer_index(layout, names, name):
    """Layout layer index of a kit layer name, or None when absent."""
    number, datatype = names[name]
    return layout.find_layer(number, datatype)


def region_of(layout, cell, names, name):
    """Merged region of one kit layer under a cell."""
    index = layer_index(layout, names, name)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def used_layers(layout, cell):
    """(layer, datatype) of every layer holding a shape under the cell."""
    used = set()
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            used.add((info.layer, info.datatype))
    return used


def box_in_micrometres(box, unit):
    """Box corners in micrometres."""
    return (box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)


def near(first, second, tolerance=TOLERANCE):
    """Equal within a tolerance in micrometres."""
    return abs(first - second) <= tolerance + EPSILON


def same_box(first, second):
    """Equal corners within the tolerance."""
    return all(near(drawn, wanted) for drawn, wanted in zip(first, second))


def box_from_micrometres(layout, left, bottom, right, top):
    """Integer box from micrometre corners."""
    unit = layout.dbu
    return db.Box(round(left / unit), round(bottom / unit), round(right / unit), round(top / unit))


def point_on(region, point):
    """Point inside or on the edge of a merged region."""
    return any(polygon.inside(point) for polygon in region.each())


# ============================================================================
# Frame, layers and labels
# ============================================================================

def check_layers(layout, cell, names):
    """Problems with the set of layers the cell uses."""
    problems = []
    by_number = {}
    for name, number in names.items():
        by_number.setdefault(number, name)
    allowed = {names[name] for name in ALLOWED_LAYERS}
    used = used_layers(layout, cell)
    for number in sorted(used):
        label = f"{number[0]}/{number[1]}"
        if number not in by_number:
            problems.append(f"unknown layer {label}")
        elif number not in allowed:
            problems.append(f"layer {by_number[number]} ({label}) not allowed")
    for name in REQUIRED_LAYERS:
        if names[name] not in used:
            problems.append(f"no shape on {name}")
    return problems


def check_frame(layout, cell, names, template):
    """Problems with width, height, rails and extent; also the site count."""
    problems = []
    unit = layout.dbu
    site = template["site"]["width"]
    height = template["site"]["height"]
    rail = template["supplies"]["rail_width"]
    half = rail / 2

    metal = region_of(layout, cell, names, "Metal1.drawing")
    if metal.is_empty():
        return ["no Metal1 rails"], 0
    left, bottom, right, top = box_in_micrometres(metal.bbox(), unit)

    # width from rails
    width = right - left
    sites = round(width / site)
    if not near(left, 0.0):
        problems.append(f"Metal1 starts at x = {left:.3f}, not 0")
    if sites < 1 or not near(width, sites * site):
        problems.append(f"width {width:.3f} is not a whole number of {site} sites")

    # height from rails
    low_rail = bottom + half
    high_rail = top - half
    if not near(low_rail, 0.0):
        ground = template["supplies"]["ground"]
        problems.append(f"{ground} rail centred at y = {low_rail:.3f}, not 0")
    if not near(high_rail - low_rail, height):
        problems.append(f"height {high_rail - low_rail:.3f} is not {height}")

    # full rails
    supplies = template["supplies"]
    for label, centre in ((supplies["ground"], low_rail), (supplies["power"], high_rail)):
        strip = db.Region(box_from_micrometres(layout, left, centre - half, right, centre + half))
        if not (strip - metal).is_empty():
            problems.append(f"{label} rail is not a full-width {rail} strip")

    # shapes inside the frame
    frame = box_from_micrometres(layout, left, low_rail, right, high_rail)
    overhang = box_from_micrometres(layout, left, bottom, right, top)
    for name in ALLOWED_LAYERS:
        region = region_of(layout, cell, names, name)
        if region.is_empty():
            continue
        limit = overhang if name in METAL1_LAYERS else frame
        if not limit.contains(region.bbox().p1) or not limit.contains(region.bbox().p2):
            corners = box_in_micrometres(region.bbox(), unit)
            corners = ", ".join(f"{value:.3f}" for value in corners)
            problems.append(f"{name} extends outside the cell ({corners})")

    # boundary on the frame
    boundary = region_of(layout, cell, names, "prBoundary.boundary")
    if not boundary.is_empty():
        corners = box_in_micrometres(boundary.bbox(), unit)
        expected = (left, low_rail, right, high_rail)
        single = boundary.count() == 1 and boundary.is_box()
        if not single or not all(near(drawn, wanted) for drawn, wanted in zip(corners, expected)):
            text = ", ".join(f"{value:.3f}" for value in corners)
            problems.append(f"prBoundary.boundary ({text}) is not the cell frame")

    # pins on metal
    pins = region_of(layout, cell, names, "Metal1.pin")
    if not (pins - metal).is_empty():
        problems.append("Metal1.pin shapes not on Metal1.drawing")

    # well across the cell
    well = region_of(layout, cell, names, "NWell.drawing")
    if not well.is_empty():
        well_left, well_bottom, well_right, _ = box_in_micrometres(well.bbox(), unit)
        if not (near(well_left, left) and near(well_right, right)):
            problems.append(f"NWell spans x {well_left:.3f} to {well_right:.3f}, "
                            f"not the cell width {width:.3f}")
        if not near(well_bottom, template["well_edge"]):
            problems.append(f"NWell edge at y = {well_bottom:.3f}, "
                            f"not {template['well_edge']}")
    return problems, max(sites, 0)


def check_labels(layout, cell, names, ports):
    """Problems with the Metal1 port labels."""
    problems = []
    metal = region_of(layout, cell, names, "Metal1.drawing")
    found = {}
    for name in LABEL_LAYERS:
        index = layer_index(layout, names, name)
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.setdefault(text.string, []).append(text)
    for port in ports:
        texts = found.get(port, [])
        if not texts:
            problems.append(f"no Metal1 label for port {port}")
            continue
        for text in texts:
            point = db.Point(text.x, text.y)
            if not point_on(metal, point):
                problems.append(f"label {port} at ({text.x * layout.dbu:.3f}, "
                                f"{text.y * layout.dbu:.3f}) is not on Metal1.drawing")
    for string in sorted(set(found) - set(ports)):
        problems.append(f"label {string} is not a port of the schematic")
    return problems


def check_gds(path, template, schematic_dir=SCHEMATICS, layers=None, summary=None):
    """Problems of one generated cell; empty when the cell is good.

    summary, when a dict, receives the site and port counts.
    """
    path = Path(path)
    try:
        template = load_template(template)
        names = read_layer_names(layers) if layers else template_layers(template)
        layout, cell = read_layout(path)
    except ReadbackError as error:
        return [str(error)]
    missing = [name for name in ALLOWED_LAYERS if name not in names]
    if missing:
        return [f"layer file lacks {', '.join(missing)}"]
    problems = []
    if cell.name != path.stem:
        problems.append(f"top cell is {cell.name}, not {path.stem}")

    problems += check_layers(layout, cell, names)
    frame_problems, sites = check_frame(layout, cell, names, template)
    problems += frame_problems

    schematic = Path(schematic_dir) / f"{path.stem}.spice"
    try:
        subcircuit, ports, _ = read_schematic(schematic)
    except ReadbackError as error:
        problems.append(str(error))
        ports = []
    else:
        if subcircuit != path.stem:
            problems.append(f"{schematic.name} defines {subcircuit}, not {path.stem}")
        problems += check_labels(layout, cell, names, ports)
    if summary is not None:
        summary["sites"] = sites
        summary["ports"] = len(ports)
    return problems


# ============================================================================
# Device bands
# ============================================================================

BAND_LAYERS = ("Activ.drawing", "GatPoly.drawing", "NWell.drawing")


def is_number(value):
    """A finite int or float, not a bool."""
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def band_limits(template):
    """Bands and well edge of the template; ReadbackError when garbled.

    Returns ({band: (low, high)}, well_edge) in micrometres.
    """
    bands = template.get("bands")
    if not isinstance(bands, dict):
        raise ReadbackError(f"template bands are not a table: {bands!r}")
    limits = {}
    for band in ("nmos", "pmos"):
        pair = bands.get(band)
        if not (isinstance(pair, list) and len(pair) == 2 and all(map(is_number, pair))
                and pair[0] < pair[1]):
            raise ReadbackError(f"template band {band} is not [low, high]: {pair!r}")
        limits[band] = (float(pair[0]), float(pair[1]))
    edge = template.get("well_edge")
    if not is_number(edge):
        raise ReadbackError(f"template well_edge is not a number: {edge!r}")
    if not limits["nmos"][1] < edge < limits["pmos"][0]:
        raise ReadbackError(f"template well_edge {edge} is not in the gap between the bands")
    return limits, float(edge)


def tap_ties(template):
    """Tap cell name and tie rectangles of the template; ReadbackError when garbled.

    Returns (cell name, {"ntie": box, "ptie": box}), each box
    (left, bottom, right, top) in micrometres.
    """
    tap = template.get("tap")
    if not isinstance(tap, dict) or not isinstance(tap.get("cell"), str):
        raise ReadbackError("template names no tap cell")
    ties = {}
    for name in ("ntie", "ptie"):
        box = tap.get(name)
        if not (isinstance(box, list) and len(box) == 4 and all(map(is_number, box))
                and box[0] < box[2] and box[1] < box[3]):
            raise ReadbackError(f"template tie {name} is not [left, bottom, right, top]: {box!r}")
        ties[name] = tuple(float(value) for value in box)
    return tap["cell"], ties


def check_channel(bottom, top, band, template):
    """Problems of one channel's y-extent against its band, in micrometres."""
    low, high = band_limits(template)[0][band]
    if bottom < low - EPSILON or top > high + EPSILON:
        return [f"{band} channel y {bottom:.3f} to {top:.3f} "
                f"outside its band [{low}, {high}]"]
    return []


def band_of(polygon, well):
    """Band of an Activ piece or channel: pmos over NWell, nmos elsewhere."""
    return "pmos" if not db.Region(polygon).overlapping(well).is_empty() else "nmos"


def channel_boxes(layout, cell, names):
    """Channels of a read cell as (band, box) in micrometres."""
    gate = region_of(layout, cell, names, "GatPoly.drawing")
    active = region_of(layout, cell, names, "Activ.drawing")
    well = region_of(layout, cell, names, "NWell.drawing")
    found = []
    for polygon in (gate & active).merged().each():
        found.append((band_of(polygon, well), box_in_micrometres(polygon.bbox(), layout.dbu)))
    found.sort(key=lambda item: (item[1][0], item[1][1]))
    return found


def channels(gds_path, template, layers=None):
    """Channels (GatPoly AND Activ) of a cell as (band, box) in micrometres.

    A channel over NWell belongs to the PMOS band, any other to NMOS.
    """
    template = load_template(template)
    names = read_layer_names(layers) if layers else template_layers(template)
    layout, cell = read_layout(gds_path)
    return channel_boxes(layout, cell, names)


def check_active(layout, cell, names, limits):
    """Problems of every Activ piece of a device cell against its band."""
    problems = []
    active = region_of(layout, cell, names, "Activ.drawing")
    well = region_of(layout, cell, names, "NWell.drawing")
    for polygon in active.each():
        band = band_of(polygon, well)
        low, high = limits[band]
        left, bottom, right, top = box_in_micrometres(polygon.bbox(), layout.dbu)
        if bottom < low - EPSILON or top > high + EPSILON:
            problems.append(f"{band} Activ of {cell.name} y {bottom:.3f} to {top:.3f} "
                            f"outside its band [{low}, {high}] at x {left:.3f} to {right:.3f}")
    return problems


def check_ties(layout, cell, names, ties):
    """Problems of the tap cell's Activ against the template's tie rectangles."""
    problems = []
    active = region_of(layout, cell, names, "Activ.drawing")
    pieces = [(polygon.is_box(), box_in_micrometres(polygon.bbox(), layout.dbu))
              for polygon in active.each()]
    for is_box, corners in pieces:
        if not (is_box and any(same_box(corners, box) for box in ties.values())):
            text = ", ".join(f"{value:.3f}" for value in corners)
            problems.append(f"Activ of {cell.name} ({text}) is not a tie of the template")
    for name, box in ties.items():
        if not any(is_box and same_box(corners, box) for is_box, corners in pieces):
            text = ", ".join(f"{value}" for value in box)
            problems.append(f"{cell.name} lacks its {name} ({text})")
    return problems


def check_bands(gds_path, template, layers=None):
    """Problems of a cell's channels and Activ against the template bands.

    Every Activ piece, one polygon of the merged Activ, must lie inside its
    band: a piece over NWell inside the PMOS band, any other inside the NMOS
    band. The tap cell (the template's tap.cell) holds ties, not devices: its
    Activ must equal the template's tap.ntie and tap.ptie rectangles instead.
    """
    try:
        template = load_template(template)
        limits, _ = band_limits(template)
        tap, ties = tap_ties(template)
        names = read_layer_names(layers) if layers else template_layers(template)
        layout, cell = read_layout(gds_path)
    except ReadbackError as error:
        return [str(error)]
    missing = [name for name in BAND_LAYERS if name not in names]
    if missing:
        return [f"layer file lacks {', '.join(missing)}"]
    problems = []
    for band, (left, bottom, right, top) in channel_boxes(layout, cell, names):
        for problem in check_channel(bottom, top, band, template):
            problems.append(f"{problem} at x {left:.3f} to {right:.3f}")
    if cell.name == tap:
        problems += check_ties(layout, cell, names, ties)
    else:
        problems += check_active(layout, cell, names, limits)
    return problems


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m char.readback",
        description="Read generated cell GDS back and check frame, layers, labels and bands.")
    parser.add_argument("--template", default=str(TEMPLATE), help="template JSON")
    parser.add_argument("--cells", default=str(SCHEMATICS), help="folder of NAME.spice")
    parser.add_argument("--layers", default=None, help="KLayout .lyp (default: the template's)")
    parser.add_argument("gds", nargs="+", help="GDSII files, one cell each")
    options = parser.parse_args(argv)

    try:
        template = load_template(options.template)
        if options.layers:
            read_layer_names(options.layers)
        else:
            template_layers(template)
    except (ReadbackError, KeyError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 2

    failed = 0
    for path in options.gds:
        name = Path(path).stem
        summary = {}
        try:
            problems = check_gds(path, template, options.cells, options.layers, summary)
            if not problems:
                problems = check_bands(path, template, options.layers)
        except Exception as error:  # any crash fails
            problems = [f"{type(error).__name__}: {error}"]
        if problems:
            failed += 1
            print(f"{name}: FAIL: {'; '.join(problems)}")
        else:
            print(f"{name}: pass ({summary['sites']} sites, {summary['ports']} ports labelled)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
