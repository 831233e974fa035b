# ==============================================================================
# ties.py  Tie contact and tap distances of a cell GDS
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from vorsa.layout import LAYERS, read_cell, read_layer

GRID_UM = 0.010
TILE_UM = 1.0
PAIRS   = 1 << 22
WELLS   = ("p", "n")
NEEDED  = ("Activ", "Cont", "pSD", "NWell", "prBoundary")


class TieError(Exception):
    pass


@dataclass(frozen=True)
class WellTies:
    ring_contact_um: float
    tap_distance_um: float | None


@dataclass(frozen=True)
class CellTies:
    cell: str
    p: WellTies
    n: WellTies

    def well(self, name):
        return {"p": self.p, "n": self.n}[name]


# ------------------------------------------------------------------------------
# Layout reading
# ------------------------------------------------------------------------------

def read(path):
    return read_cell(path, TieError)


def layer(layout, top, name, path):
    return read_layer(layout, top, name, path, NEEDED, TieError).merged()


def boxes(region, what):
    for polygon in region.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise TieError(f"{what}: shape {polygon} is not a box")
        yield polygon.bbox()


# ------------------------------------------------------------------------------
# Distance along a tie
# ------------------------------------------------------------------------------

def raster(region, frame, step, what):
    """Pixels of a step-sized grid from the frame corner whose centres lie in the region."""
    columns = math.ceil(frame.width() / step)
    rows = math.ceil(frame.height() / step)
    pixels = np.zeros((rows, columns), dtype=bool)

    def span(low, high, origin):
        # first and past-last pixel index with low <= centre < high
        first = -((step - 2 * (low - origin)) // (2 * step))
        last = -((step - 2 * (high - origin)) // (2 * step))
        return max(first, 0), last

    for box in boxes(region, what):
        i1, i2 = span(box.left, box.right, frame.left)
        j1, j2 = span(box.bottom, box.top, frame.bottom)
        pixels[j1:j2, i1:i2] = True
    return pixels


def ring_contact(tie, contacts, step, unit, what):
    """Largest step count from a contact over the tie pixels, in dbu.

    Steps go to the 4 neighbours, so a path is counted as its x and y legs.
    An oblique path across the tie is overstated by at most its shorter leg,
    never understated.
    """
    frame = tie.bbox()
    inside = raster(tie, frame, step, what)
    seed = raster(contacts, frame, step, what) & inside

    # tie pixels as a graph of 4-neighbours
    number = np.full(inside.shape, -1)
    number[inside] = np.arange(np.count_nonzero(inside))
    padded = np.pad(number, 1, constant_values=-1)
    neighbours = np.stack([
        padded[:-2, 1:-1][inside],
        padded[2:, 1:-1][inside],
        padded[1:-1, :-2][inside],
        padded[1:-1, 2:][inside],
    ])

    # breadth-first front from the contacts
    steps = np.full(neighbours.shape[1], -1)
    front = number[seed]
    if not front.size:
        raise TieError(f"{what}: no contact on the tie")
    steps[front] = 0
    count = 0
    while True:
        candidates = neighbours[:, front].ravel()
        candidates = candidates[candidates >= 0]
        front = np.unique(candidates[steps[candidates] < 0])
        if not front.size:
            break
        count += 1
        steps[front] = count

    stranded = np.flatnonzero(steps < 0)
    if stranded.size:
        row, column = np.argwhere(inside)[stranded[0]]
        x = (frame.left + (column + 0.5) * step) * unit
        y = (frame.bottom + (row + 0.5) * step) * unit
        raise TieError(f"{what}: tie Activ near ({x:.3f}, {y:.3f}) um has no contact")
    return count * step


# ------------------------------------------------------------------------------
# Straight-line distance to the tie contacts of a well
# ------------------------------------------------------------------------------

def lattice(low, high, step):
    points = np.arange(low, high, step, dtype=float)
    return np.append(points, float(high))


def tiles(box, size):
    for x in range(box.left, box.right, size):
        for y in range(box.bottom, box.top, size):
            yield db.Box(x, y, min(x + size, box.right), min(y + size, box.top))


def tap_distance(diffusion, contacts, step, size, what):
    """Largest distance from the diffusion to its nearest contact, in dbu.

    The diffusion is sampled on a full lattice of the step, edges and corners
    included, rather than on its outline alone. Contacts both above and below a
    row can put the farthest point at a Voronoi vertex inside the box, which
    corners and edge points miss. No point lies more than step / sqrt(2) from a
    sample.
    """
    squares = np.array([(b.left, b.bottom, b.right, b.top) for b in boxes(contacts, what)], dtype=float)
    if not len(squares):
        raise TieError(f"{what}: no tie contact")
    left, bottom, right, top = squares.T

    worst = 0.0
    for box in (tile for piece in boxes(diffusion, what) for tile in tiles(piece, size)):
        # A contact farther from the tile than the nearest one plus the tile
        # diagonal is never the nearest, so it is dropped to save time.
        gap = np.hypot(
            np.maximum(np.maximum(left - box.right, box.left - right), 0.0),
            np.maximum(np.maximum(bottom - box.top, box.bottom - top), 0.0),
        )
        near = gap <= gap.min() + math.hypot(box.width(), box.height())
        near_left, near_bottom, near_right, near_top = squares[near].T
        chunk = max(PAIRS // len(near_left), 1)

        xs, ys = np.meshgrid(lattice(box.left, box.right, step), lattice(box.bottom, box.top, step))
        xs, ys = xs.ravel(), ys.ravel()
        for start in range(0, len(xs), chunk):
            x = xs[start:start + chunk, None]
            y = ys[start:start + chunk, None]
            dx = np.maximum(np.maximum(near_left - x, x - near_right), 0.0)
            dy = np.maximum(np.maximum(near_bottom - y, y - near_top), 0.0)
            nearest = np.hypot(dx, dy).min(axis=1)
            worst = max(worst, float(nearest.max()))
    return worst


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(path):
    layout, top = read(path)
    shapes = {name: layer(layout, top, name, path) for name in NEEDED + ("GatPoly",)}
    step = round(GRID_UM / layout.dbu)
    tile = round(TILE_UM / layout.dbu)
    if step < 1:
        raise TieError(f"{path}: database unit {layout.dbu} um is coarser than the grid")

    activ, gates, cont = shapes["Activ"], shapes["GatPoly"], shapes["Cont"]
    psd, nwell = shapes["pSD"], shapes["NWell"]
    ties = activ.not_interacting(gates)
    mos = activ.interacting(gates)
    tie = {"p": (ties & psd) - nwell, "n": (ties & nwell) - psd}
    diffusion = {"p": mos - nwell, "n": mos & nwell}

    # Tie cells such as tap hold no transistor and so no tap distance.
    # A cell with transistors must have them in both wells.
    if not mos.is_empty():
        for well in WELLS:
            if diffusion[well].is_empty():
                raise TieError(f"{path}: no MOS diffusion in the {well} well")

    # The vertical ring sides reach half their width past the cell edges and
    # the strips reach past them. Those parts are shared with the neighbour
    # and are measured in the neighbour, so the tie is cut at prBoundary.
    frame = db.Region(shapes["prBoundary"].bbox())

    wells = {}
    for well in WELLS:
        what = f"{path}: {well} tie"
        if tie[well].is_empty():
            raise TieError(f"{what}: no tie Activ")
        inner = tie[well] & frame
        if inner.is_empty():
            raise TieError(f"{what}: no tie Activ inside prBoundary")
        along = ring_contact(inner, inner & cont, step, layout.dbu, what)

        across = None
        if not mos.is_empty():
            across = tap_distance(diffusion[well], tie[well] & cont, step, tile, what) * layout.dbu
        wells[well] = WellTies(round(along * layout.dbu, 6), None if across is None else round(across, 6))
    return CellTies(top.name, wells["p"], wells["n"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def lines(figures):
    for well in WELLS:
        entry = figures.well(well)
        tap = "-" if entry.tap_distance_um is None else f"{entry.tap_distance_um:.3f}"
        yield (f"{figures.cell:<10} {well}  ring_contact_um {entry.ring_contact_um:6.3f}"
               f"  tap_distance_um {tap:>6}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vorsa.ties")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        try:
            figures = measure(path)
        except TieError as error:
            print(f"ties: {error}", file=sys.stderr)
            failed += 1
            continue
        for line in lines(figures):
            print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
