# Latch-up and wide-metal spacing check

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import numpy as np

# Layer numbers come from the kit's layer properties, libs.tech/klayout/tech/sg13g2.lyp
LAYER_FILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")

LATCHUP_LIMIT = 20.0
SAMPLE_STEP = 0.1

# Wide-metal spacing: width above, parallel run above, least space
WIDE_RULES = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}
SEARCH = 5.0

NEEDED = ["Activ", "pSD", "NWell"] + list(WIDE_RULES)


class RuleError(Exception):
    pass


def read_layers(path):
    """Drawing layer numbers by name from a KLayout layer properties file."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no layer map")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: unreadable layer map ({error})")
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0]
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("/")
            layers[name[:-len(".drawing")]] = (int(layer), int(datatype))
    missing = [name for name in NEEDED if name not in layers]
    if missing:
        raise RuleError(f"{path}: no drawing layer for {', '.join(missing)}")
    return layers


def read_layout(path, layers, cell_name=None):
    """Flattened regions of the needed layers in the top cell."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    regions = {}
    for name in NEEDED:
        index = layout.find_layer(*layers[name])
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


def sample_points(region, dbu, step):
    """Points on a grid inside every polygon, plus every vertex, in um."""
    points = []
    for polygon in region.each():
        hull = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        points.extend(hull)
        box = polygon.bbox()
        xs = np.arange(box.left * dbu, box.right * dbu + step / 2, step)
        ys = np.arange(box.bottom * dbu, box.top * dbu + step / 2, step)
        for x in xs:
            for y in ys:
                if polygon.inside(db.Point(round(x / dbu), round(y / dbu))):
                    points.append((x, y))
    return np.array(points, dtype=float).reshape(-1, 2)


def edge_array(region, dbu):
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return np.array(edges, dtype=float).reshape(-1, 4) * dbu


def distance_to_edges(points, edges):
    """Distance from each point to the nearest edge."""
    start = edges[None, :, 0:2]
    end = edges[None, :, 2:4]
    along = end - start
    length = np.maximum((along ** 2).sum(axis=2), 1e-18)
    offset = points[:, None, :] - start
    fraction = np.clip((offset * along).sum(axis=2) / length, 0.0, 1.0)
    nearest = start + fraction[:, :, None] * along
    return np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)


def latchup_distance(regions, dbu, step=SAMPLE_STEP):
    """Largest distance from N+ diffusion outside NWell to a substrate tie, in um, or None without N+."""
    outside = regions["Activ"] - regions["NWell"]
    nplus = outside - regions["pSD"]
    ties = outside & regions["pSD"]
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    points = sample_points(nplus, dbu, step)
    edges = edge_array(ties, dbu)
    # N+ and the ties are disjoint, so the distance to the nearest tie edge is the distance to the tie
    worst = 0.0
    for start in range(0, len(points), 2000):
        worst = max(worst, float(distance_to_edges(points[start:start + 2000], edges).max()))
    return worst


def inward_point(edge, dbu_step=2):
    """A point just inside the polygon that owns the edge (hulls run clockwise)."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy) or 1.0
    middle_x = (edge.p1.x + edge.p2.x) / 2
    middle_y = (edge.p1.y + edge.p2.y) / 2
    return db.Point(round(middle_x + dy / length * dbu_step), round(middle_y - dx / length * dbu_step))


def parallel_run(first, second):
    """Length over which two edges face each other."""
    dx, dy = first.p2.x - first.p1.x, first.p2.y - first.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length
    a = sorted([0.0, length])
    b = sorted([(second.p1.x - first.p1.x) * ux + (second.p1.y - first.p1.y) * uy,
                (second.p2.x - first.p1.x) * ux + (second.p2.y - first.p1.y) * uy])
    return max(0.0, min(a[1], b[1]) - max(a[0], b[0]))


def wide_margin(metal, dbu, width, run, space):
    """Least space less the rule's space over pairs beside a line wider than width with a run above run.

    Returns None when no such pair lies within the search distance.
    """
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    pairs = metal.space_check(round((space + SEARCH) / dbu), False, db.Metrics.Projection)
    worst = None
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if not any(wide.interacting(db.Region(db.Box(point, point + db.Vector(1, 1)))).count()
                   for point in (inward_point(first), inward_point(second))):
            continue
        if parallel_run(first, second) * dbu <= run:
            continue
        margin = pair.distance() * dbu - space
        worst = margin if worst is None else min(worst, margin)
    return worst


def check(path, layer_file, cell_name=None):
    """Print each figure; returns the number of failed rules."""
    layers = read_layers(layer_file)
    dbu, regions = read_layout(path, layers, cell_name)
    failed = 0

    # Latch-up distance
    print(f"reading {path}")
    distance = latchup_distance(regions, dbu)
    if distance is None:
        print("LU.b: no N+ diffusion outside NWell")
    else:
        verdict = "ok" if distance <= LATCHUP_LIMIT else "FAIL"
        failed += verdict != "ok"
        print(f"LU.b: largest distance from N+ to a substrate tie {distance:.2f} um "
              f"(limit {LATCHUP_LIMIT:.0f} um, grid {SAMPLE_STEP} um) {verdict}")

    # Wide-metal spacing
    for layer, rules in WIDE_RULES.items():
        margins = []
        for width, run, space in rules:
            margin = wide_margin(regions[layer], dbu, width, run, space)
            if margin is not None:
                margins.append(margin)
        if not margins:
            print(f"{layer}: no wide line within {SEARCH:.1f} um of a neighbour")
            continue
        worst = min(margins)
        verdict = "ok" if worst >= -1e-9 else "FAIL"
        failed += verdict != "ok"
        print(f"{layer}: worst wide-metal spacing margin {worst:+.3f} um {verdict}")
    return failed


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--layers", default=LAYER_FILE, help="KLayout layer properties file")
    parser.add_argument("--cell", help="cell to check, default the only top cell")
    arguments = parser.parse_args()
    try:
        failed = check(arguments.gds, arguments.layers, arguments.cell)
    except RuleError as error:
        print(f"rules error: {error}", file=sys.stderr)
        sys.exit(2)
    if failed:
        print(f"{failed} rule(s) failed")
        sys.exit(1)
    print("all rules met")


if __name__ == "__main__":
    main()
