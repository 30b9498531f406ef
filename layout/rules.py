"""Latch-up tie distance and wide-metal spacing of the kit, measured on a GDS."""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree

import gdstk

LAYER_TABLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                           "libs.tech", "klayout", "tech", "sg13g2.lyp")

# LU.b
TIE_DISTANCE_UM = 20.0

# wide-line spacing: (layer, rule, wider than, parallel run above, least space), in um
WIDE_SPACING = [
    ("Metal1", "M1.e", 0.3, 1.0, 0.22),
    ("Metal1", "M1.f", 10.0, 10.0, 0.6),
]
for _metal in (2, 3, 4, 5):
    WIDE_SPACING += [(f"Metal{_metal}", f"M{_metal}.e", 0.39, 1.0, 0.24),
                     (f"Metal{_metal}", f"M{_metal}.f", 10.0, 10.0, 0.6)]
WIDE_SPACING.append(("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0))

# a layout without these is not a drawn block
REQUIRED = ("Activ", "Metal1")

GRID = 1e-3
PRECISION = 1e-4
TOLERANCE = 1e-3


class RuleError(Exception):
    pass


def read_layer_table(path=LAYER_TABLE):
    """Drawing layers of the kit's KLayout layer table, name to (layer, datatype)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer table {path}: {error}") from None
    layers = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name", "")
        source = properties.findtext("source", "")
        if not name.endswith(".drawing") or "/" not in source:
            continue
        layer, _, datatype = source.split("@")[0].partition("/")
        layers[name[:-len(".drawing")]] = (int(layer), int(datatype))
    return layers


def layer_numbers(table, names):
    missing = [name for name in names if name not in table]
    if missing:
        raise RuleError(f"layer table has no drawing layer {', '.join(missing)}")
    return {name: table[name] for name in names}


def read_layout(path, cell_name=None):
    """Flattened polygons of the top cell (or the named one), by (layer, datatype)."""
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        cells = library.top_level()
        if len(cells) != 1:
            raise RuleError(f"{path} has {len(cells)} top cells; name one")
    top = cells[0].copy(cells[0].name + "_flat").flatten()
    shapes = {}
    for polygon in top.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for path_shape in top.paths:
        for polygon in path_shape.to_polygons():
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return shapes


def merged(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=GRID)


def tie_distance(shapes, numbers):
    """LU.b: parts of N+ Activ outside NWell farther than 20 um from a contacted substrate tie."""
    activ = merged(shapes.get(numbers["Activ"], []))
    psd = merged(shapes.get(numbers["pSD"], []))
    nwell = merged(shapes.get(numbers["NWell"], []))
    contacts = shapes.get(numbers["Cont"], [])
    outside = gdstk.boolean(activ, nwell, "not", precision=GRID) if nwell else activ
    n_plus = gdstk.boolean(outside, psd, "not", precision=GRID) if psd else outside
    p_plus = gdstk.boolean(outside, psd, "and", precision=GRID) if psd else []
    ties = [tie for tie in p_plus
            if contacts and gdstk.boolean([tie], contacts, "and", precision=GRID)]
    reach = gdstk.offset(ties, TIE_DISTANCE_UM, join="round", tolerance=TOLERANCE,
                         precision=GRID) if ties else []
    far = gdstk.boolean(n_plus, reach, "not", precision=GRID) if reach else n_plus
    violations = []
    for part in far:
        # the round offset is drawn with chords, so slivers under the tolerance are not real
        if part.area() < 10 * TOLERANCE ** 2:
            continue
        (x0, y0), (x1, y1) = part.bounding_box()
        violations.append(f"LU.b N+ Activ ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) "
                          f"lies over {TIE_DISTANCE_UM:g} um from a substrate tie")
    return violations


def edges(polygon):
    """Axis-parallel edges with their outward normal, as (axis, position, low, high, normal)."""
    points = polygon.points
    clockwise = _signed_area(points) < 0
    result = []
    for index in range(len(points)):
        (xa, ya), (xb, yb) = points[index], points[(index + 1) % len(points)]
        if abs(ya - yb) < GRID / 2:
            # horizontal edge, and counter-clockwise order puts the outside on the right
            direction = 1 if xb > xa else -1
            normal = -direction if not clockwise else direction
            result.append(("y", ya, min(xa, xb), max(xa, xb), normal))
        elif abs(xa - xb) < GRID / 2:
            direction = 1 if yb > ya else -1
            normal = direction if not clockwise else -direction
            result.append(("x", xa, min(ya, yb), max(ya, yb), normal))
        else:
            raise RuleError(f"edge ({xa:.3f}, {ya:.3f}) to ({xb:.3f}, {yb:.3f}) is not axis-parallel")
    return result


def _signed_area(points):
    area = 0.0
    for index in range(len(points)):
        (xa, ya), (xb, yb) = points[index], points[(index + 1) % len(points)]
        area += xa * yb - xb * ya
    return area / 2


def wide_part(polygon, width):
    """The parts of a polygon wider than `width`, by erosion and dilation."""
    shrunk = gdstk.offset([polygon], -width / 2 - GRID / 4, join="miter", precision=PRECISION)
    if not shrunk:
        return []
    grown = gdstk.offset(shrunk, width / 2 + GRID / 4, join="miter", precision=PRECISION)
    return gdstk.boolean(grown, [polygon], "and", precision=PRECISION)


def boundary_edges(region, polygon):
    """Edges of `region` that lie on the outline of `polygon`."""
    result = []
    for part in region:
        for axis, position, low, high, normal in edges(part):
            middle = (low + high) / 2
            step = 2 * GRID * normal
            if axis == "y":
                outside, inside = (middle, position + step), (middle, position - step)
            else:
                outside, inside = (position + step, middle), (position - step, middle)
            if not gdstk.inside([outside], [polygon])[0] and gdstk.inside([inside], [polygon])[0]:
                result.append((axis, position, low, high, normal))
    return result


def wide_spacing(shapes, number, layer_name, rule, width, run, space):
    """Pairs of facing edges closer than `space` over a run above `run`, where one line is wider than `width`."""
    outlines = merged(shapes.get(number, []))
    all_edges = [edges(outline) for outline in outlines]
    boxes = [outline.bounding_box() for outline in outlines]
    violations = []
    for index, outline in enumerate(outlines):
        region = wide_part(outline, width)
        if not region:
            continue
        (x0, y0), (x1, y1) = boxes[index]
        near = [other for other, ((u0, v0), (u1, v1)) in enumerate(boxes)
                if other != index and u0 < x1 + space and u1 > x0 - space and v0 < y1 + space and v1 > y0 - space]
        for axis, position, low, high, normal in boundary_edges(region, outline):
            for other in near:
                other_edges = all_edges[other]
                for other_axis, other_position, other_low, other_high, other_normal in other_edges:
                    if other_axis != axis or other_normal != -normal:
                        continue
                    gap = (other_position - position) * normal
                    overlap = min(high, other_high) - max(low, other_low)
                    if 0 < gap < space - GRID / 2 and overlap > run + GRID / 2:
                        where = (f"x {position:.3f}, y {max(low, other_low):.3f} to {min(high, other_high):.3f}"
                                 if axis == "x" else
                                 f"y {position:.3f}, x {max(low, other_low):.3f} to {min(high, other_high):.3f}")
                        violations.append(f"{rule} {layer_name} space {gap:.3f} um under {space:g} um "
                                          f"beside a line wider than {width:g} um over {overlap:.3f} um ({where})")
    return sorted(set(violations))


def check(path, cell_name=None, table_path=LAYER_TABLE):
    table = read_layer_table(table_path)
    names = ["Activ", "pSD", "NWell", "Cont"] + sorted({entry[0] for entry in WIDE_SPACING})
    numbers = layer_numbers(table, names)
    shapes = read_layout(path, cell_name)
    absent = [name for name in REQUIRED if numbers[name] not in shapes]
    if absent:
        raise RuleError(f"{path} has no shapes on {', '.join(absent)}")
    notes = [f"no shapes on {name}" for name in names if numbers[name] not in shapes and name not in REQUIRED]
    violations = tie_distance(shapes, numbers)
    for layer_name, rule, width, run, space in WIDE_SPACING:
        violations += wide_spacing(shapes, numbers[layer_name], layer_name, rule, width, run, space)
    return violations, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--layer-table", default=LAYER_TABLE)
    arguments = parser.parse_args(argv)
    try:
        violations, notes = check(arguments.gds, arguments.cell, arguments.layer_table)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(f"note: {note}")
    for violation in violations:
        print(violation)
    print(f"{len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
