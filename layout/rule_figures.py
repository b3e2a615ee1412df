"""Latch-up tie distance and wide-line spaces of a layout, as datasheet figures."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# GDS layer and datatype, as in the PDK's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0


class WideClass:
    def __init__(self, figure, layer, rule_um, width_um, run_um, excluded=None):
        self.figure = figure
        self.layer = layer
        self.rule_um = rule_um
        self.width_um = width_um
        self.run_um = run_um
        self.excluded = excluded

        # Neighbours are looked for out to ten times the rule. A wide line with
        # nothing that close is reported as having no neighbour, with no figure.
        self.reach_um = 10 * rule_um


# Lines strictly wider than width_um, against any shape of the same layer over
# a parallel run strictly longer than run_um (rules M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
WIDE_CLASSES = (
    [WideClass("metal1_wide_space_um", "Metal1", 0.22, 0.3, 1.0)]
    + [WideClass(f"metal{n}_wide_space_um", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)]
    + [WideClass(f"metal{n}_very_wide_space_um", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(1, 6)]
    + [WideClass("topmetal2_wide_space_um", "TopMetal2", 5.0, 5.0, 50.0, excluded="IND")]
)

# The farthest point is found to within half a database unit
TOLERANCE_DBU = 0.5
NO_NEIGHBOUR = "no neighbour"
MAXIMUM_LEVELS = 64
MAXIMUM_CELLS = 4_000_000


class FigureError(Exception):
    """A figure that cannot be measured on the layout it was given."""


def read_layout(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown format"
        raise FigureError(f"{path}: KLayout cannot read it ({reason})") from None
    if layout.cells() == 0:
        raise FigureError(f"{path}: holds no cell")

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise FigureError(f"{path}: no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise FigureError(f"{path}: {len(tops)} top cells ({names}), choose one with --top")
    return layout, tops[0]


def layer_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# Layer derivation

def latchup_regions(layout, cell):
    """N+ Activ outside NWell and the substrate ties, derived as the PDK's deck does for LU.b."""
    activ = layer_region(layout, cell, "Activ")
    psd = layer_region(layout, cell, "pSD")
    nsd_block = layer_region(layout, cell, "nSD.block")
    digisub = layer_region(layout, cell, "DigiSub")

    # The deck's PWell is the cell extent less PWell.block, NWell and a 1 nm
    # ring along the DigiSub edge. Within the extent that is a plain subtraction.
    digisub_gap = digisub - digisub.sized(-1)
    not_pwell = (layer_region(layout, cell, "NWell") + layer_region(layout, cell, "PWell.block")
                 + digisub_gap)

    nplus = (activ - (psd + nsd_block)) - not_pwell
    ties = (activ & psd) - not_pwell
    nplus.merge()
    ties.merge()
    return nplus, ties


# Farthest point
#
# The distance to the ties is 1-Lipschitz, so over a box it exceeds its value
# at any point of the box by at most the distance from that point to the
# farthest corner. Every N+ polygon is cut into convex trapezoids, and each
# trapezoid's bounding box is split into quarters while a box can still hold a
# point farther than the best one found. Distances are taken from points inside
# the trapezoid to the tie edges. Because N+ never lies inside a tie, the
# distance to the tie edges equals the distance to the ties there. The search
# ends when no box can beat the best point by more than TOLERANCE_DBU.

def _edges(region):
    rows = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for polygon in region.each() for e in polygon.each_edge()]
    return np.array(rows, dtype=float).reshape(-1, 4)


def _distances(points, edges):
    ax, ay = edges[:, 0], edges[:, 1]
    dx, dy = edges[:, 2] - ax, edges[:, 3] - ay
    length2 = np.maximum(dx * dx + dy * dy, 1e-12)
    result = np.empty(len(points))
    step = max(1, 2_000_000 // max(1, len(edges)))
    for start in range(0, len(points), step):
        px = points[start:start + step, 0:1]
        py = points[start:start + step, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        ex = px - ax - t * dx
        ey = py - ay - t * dy
        result[start:start + step] = np.sqrt((ex * ex + ey * ey).min(axis=1))
    return result


def _nearest_in(points, corners):
    """Nearest point of the convex polygon `corners` to each point."""
    a = corners
    b = np.roll(corners, -1, axis=0)
    side = b - a
    area = np.sum(a[:, 0] * b[:, 1] - b[:, 0] * a[:, 1])
    px = points[:, 0:1]
    py = points[:, 1:2]
    cross = side[:, 0] * (py - a[:, 1]) - side[:, 1] * (px - a[:, 0])
    inside = np.all(cross * np.sign(area) >= 0, axis=1)

    length2 = side[:, 0] ** 2 + side[:, 1] ** 2
    safe = np.where(length2 > 0, length2, 1.0)
    t = np.clip(((px - a[:, 0]) * side[:, 0] + (py - a[:, 1]) * side[:, 1]) / safe, 0.0, 1.0)
    t = np.where(length2 > 0, t, 0.0)
    nx = a[:, 0] + t * side[:, 0]
    ny = a[:, 1] + t * side[:, 1]
    pick = np.argmin((nx - px) ** 2 + (ny - py) ** 2, axis=1)
    rows = np.arange(len(points))
    nearest = np.column_stack([nx[rows, pick], ny[rows, pick]])
    return np.where(inside[:, None], points, nearest)


def _overlaps(centers, half, corners):
    """Boxes that touch the convex polygon, by separating axes."""
    low = corners.min(axis=0)
    high = corners.max(axis=0)
    keep = np.all((centers - half <= high) & (centers + half >= low), axis=1)
    side = np.roll(corners, -1, axis=0) - corners
    for normal in np.column_stack([-side[:, 1], side[:, 0]]):
        projected = corners @ normal
        middle = centers @ normal
        spread = abs(normal[0]) * half[0] + abs(normal[1]) * half[1]
        keep &= (middle - spread <= projected.max()) & (middle + spread >= projected.min())
    return keep


def _farthest_in_trapezoid(corners, edges, best):
    low = corners.min(axis=0)
    high = corners.max(axis=0)
    centers = ((low + high) / 2)[None, :]
    half = (high - low) / 2
    offsets = np.array([[-1, -1], [-1, 1], [1, -1], [1, 1]], dtype=float)

    for _ in range(MAXIMUM_LEVELS):
        centers = centers[_overlaps(centers, half, corners)]
        if len(centers) == 0:
            return best
        if len(centers) > MAXIMUM_CELLS:
            raise FigureError("farthest-point search grew past its cell limit")
        samples = _nearest_in(centers, corners)
        distance = _distances(samples, edges)
        top = int(np.argmax(distance))
        if distance[top] > best[0]:
            best = (float(distance[top]), samples[top].copy())

        spread = np.abs(centers - samples) + half
        bound = distance + np.hypot(spread[:, 0], spread[:, 1])
        centers = centers[bound > best[0] + TOLERANCE_DBU]
        if len(centers) == 0:
            return best
        half = half / 2
        centers = (centers[:, None, :] + offsets[None, :, :] * half).reshape(-1, 2)
    raise FigureError(f"farthest-point search did not settle in {MAXIMUM_LEVELS} levels")


def _near(edges, low, high, margin):
    return ((np.minimum(edges[:, 0], edges[:, 2]) <= high[0] + margin)
            & (np.maximum(edges[:, 0], edges[:, 2]) >= low[0] - margin)
            & (np.minimum(edges[:, 1], edges[:, 3]) <= high[1] + margin)
            & (np.maximum(edges[:, 1], edges[:, 3]) >= low[1] - margin))


def farthest_point(sources, targets):
    """Largest distance (dbu) from any point of `sources` to `targets`, and that point."""
    edges = _edges(targets)
    if len(edges) == 0 or sources.is_empty():
        raise FigureError("farthest point needs both regions")
    trapezoids = [np.array([(p.x, p.y) for p in trapezoid.each_point()], dtype=float)
                  for polygon in sources.each() for trapezoid in polygon.decompose_trapezoids()]
    span = max(edges[:, [0, 2]].max(), sources.bbox().right) - min(edges[:, [0, 2]].min(), sources.bbox().left)
    span += max(edges[:, [1, 3]].max(), sources.bbox().top) - min(edges[:, [1, 3]].min(), sources.bbox().bottom)

    # Corner distances first, with tie edges searched in a growing window
    best = (-1.0, None)
    plans = []
    for corners in trapezoids:
        low = corners.min(axis=0)
        high = corners.max(axis=0)
        size = float(np.hypot(*(high - low)))
        window = max(size, 1.0)
        while True:
            near = _near(edges, low, high, window)
            if near.any():
                distance = _distances(corners, edges[near])
                if distance.max() <= window or window >= span:
                    break
            window *= 2
        top = int(np.argmax(distance))
        if distance[top] > best[0]:
            best = (float(distance[top]), corners[top].copy())
        plans.append((float(distance.min()) + size, corners, low, high))

    plans.sort(key=lambda plan: -plan[0])
    for bound, corners, low, high in plans:
        if bound <= best[0] + TOLERANCE_DBU:
            break
        best = _farthest_in_trapezoid(corners, edges[_near(edges, low, high, bound)], best)
    return best


def lu_b_figure(layout, cell):
    nplus, ties = latchup_regions(layout, cell)
    if nplus.is_empty():
        raise FigureError(f"{cell.name}: no N+ Activ outside NWell, so LU.b cannot be measured")
    if ties.is_empty():
        raise FigureError(f"{cell.name}: no substrate tie (P+ Activ outside NWell), so LU.b cannot be measured")
    distance, point = farthest_point(nplus, ties)
    return distance * layout.dbu, (point[0] * layout.dbu, point[1] * layout.dbu)


# Wide-line space

def wide_space(metal, wide_source, width_dbu, run_dbu, reach_dbu):
    """Smallest space (dbu) beside the lines wider than width_dbu, as (space, edge pair).

    Returns None when no line is that wide, and (None, None) when a wide line
    has no neighbour within reach_dbu over a long enough run.
    """
    half = width_dbu // 2
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Shielding is turned off because with it KLayout hides the space between
    # two wide lines, each being screened by its own copy in the wide region.
    # Zero-distance pairs are where a wide line meets the rest of its own shape.
    # A short reach is tried first, which is enough on any dense layout.
    for reach in (min(reach_dbu, 2 * width_dbu), reach_dbu):
        pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None,
                                       run_dbu + 1, None, False)
        found = [(pair.distance(), pair) for pair in pairs.each() if pair.distance() > 0]
        if found:
            return min(found, key=lambda item: item[0])
    return None, None


def wide_space_figures(layout, cell):
    """(class, space um, place) for every class. The space is None when no line is
    that wide and NO_NEIGHBOUR when the wide lines have no neighbour within reach."""
    dbu = layout.dbu
    regions = {}

    def region(name):
        if name not in regions:
            regions[name] = layer_region(layout, cell, name)
        return regions[name]

    figures = []
    for wide_class in WIDE_CLASSES:
        metal = region(wide_class.layer)
        source = metal - region(wide_class.excluded) if wide_class.excluded else metal
        result = wide_space(metal, source, round(wide_class.width_um / dbu),
                            round(wide_class.run_um / dbu), round(wide_class.reach_um / dbu))
        if result is None:
            figures.append((wide_class, None, None))
        elif result[0] is None:
            figures.append((wide_class, NO_NEIGHBOUR, None))
        else:
            space, pair = result
            center = pair.bbox().center()
            figures.append((wide_class, space * dbu, (center.x * dbu, center.y * dbu)))
    return figures


# Report

def report_lines(layout, cell):
    distance, point = lu_b_figure(layout, cell)
    margin = LU_B_UM - distance
    lines = [f"lu_b_max_distance_um = {distance:.3f}  (rule {LU_B_UM:g} um, margin {margin:.3f} um"
             f"{', beyond the rule' if margin < 0 else ''}, farthest N+ point at {point[0]:.3f}, {point[1]:.3f})"]

    for wide_class, space, where in wide_space_figures(layout, cell):
        if space is None:
            lines.append(f"{wide_class.figure}: no line of this class")
        elif space == NO_NEIGHBOUR:
            lines.append(f"{wide_class.figure}: lines of this class have no neighbour within "
                         f"{wide_class.reach_um:g} um over a run above {wide_class.run_um:g} um")
        else:
            margin = space - wide_class.rule_um
            lines.append(f"{wide_class.figure} = {space:.3f}  (rule {wide_class.rule_um:g} um, "
                         f"margin {margin:.3f} um{', below the rule' if margin < -1e-9 else ''}, "
                         f"at {where[0]:.3f}, {where[1]:.3f})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up tie distance and wide-line spaces of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the single top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_layout(args.gds, args.top)
        lines = report_lines(layout, cell)
    except FigureError as error:
        print(f"rule_figures: {error}", file=sys.stderr)
        return 1
    print(f"# {Path(args.gds).name}, cell {cell.name}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
