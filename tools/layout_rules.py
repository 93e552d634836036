#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS
# GDS layer and datatype from SG13G2 Layout Rules, chapter 2
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

# RULES
LU_B_MAX_UM = 20.0
CIRCLE_POINTS = 256

# name, layer, tiers of (wider than um, run above um, min space um), search um, wide part outside IND
METALS = [
    ('metal1', (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)], 2.0, False),    # M1.e, M1.f
    ('metal2', (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)], 2.0, False),  # Mn.e, Mn.f
    ('metal3', (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)], 2.0, False),
    ('metal4', (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)], 2.0, False),
    ('metal5', (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)], 2.0, False),
    ('topmetal2', (134, 0), [(5.0, 50.0, 5.0)], 20.0, True),                 # TM2.bR
]


class LayoutError(Exception):
    pass


def fail(message):
    print(f"layout_rules: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no GDS file at {path}")
    if not os.access(path, os.R_OK):
        raise LayoutError(f"cannot read {path}: permission denied")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} is not a readable GDS file: {error}")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ' '.join(sorted(top.name for top in tops)) or 'none'
        raise LayoutError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def format_um(value):
    return f"{value:.3f}"


# LU.B
def circle(radius):
    # Vertices sit on the circle, so the polygon lies inside it and a grown region never reaches
    # farther than the true distance; the shortfall is radius * (1 - cos(pi / 256)), 1.5 nm at 20 um.
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, distance):
    return nplus - ties.minkowski_sum(circle(distance))


def in_pwell(region, layers):
    # PWell = NOT (NWell OR PWell:block) OR PWell:drawing (SG13G2 Layout Rules, 4.2)
    return (region - (layers['nwell'] + layers['pwell_block'])) + (region & layers['pwell'])


def check_latchup(layers, dbu):
    activ = layers['activ']
    nplus = (activ - (layers['psd'] + layers['nsd_block'])) + (activ & layers['nsd'])
    nplus = in_pwell(nplus, layers).merged()
    pplus = in_pwell(activ & layers['psd'], layers).merged()
    ties = pplus.overlapping(layers['cont'])

    figures = [('lub_nplus_areas', str(nplus.count())), ('lub_substrate_ties', str(ties.count()))]
    if nplus.is_empty():
        figures.append(('lub_max_distance_um', 'none (no N+ Activ in PWell)'))
        figures.append(('lub_violations', '0'))
        return figures, 0
    if ties.is_empty():
        figures.append(('lub_max_distance_um', 'none (no contacted substrate tie)'))
        figures.append(('lub_violations', str(nplus.count())))
        return figures, nplus.count()

    # Bisect on the growth of the ties until no N+ is left uncovered, to 5 nm
    limit = round(LU_B_MAX_UM / dbu)
    beyond = uncovered(nplus, ties, limit)
    violations = nplus.overlapping(beyond).count()
    if beyond.is_empty():
        low, high = 0, limit
    else:
        box = (nplus + ties).bbox()
        low, high = limit, math.ceil(math.hypot(box.width(), box.height()) * 1.01) + 10
    resolution = max(1, round(0.005 / dbu))
    while high - low > resolution:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    figures.append(('lub_max_distance_um', format_um(high * dbu)))
    figures.append(('lub_violations', str(violations)))
    return figures, violations


# WIDE-LINE SPACING
def wide_part(metal, width):
    half = round(width / 2)
    return metal.sized(-half).sized(half)


def facing(metal, wide, space, run):
    # Shielding is off: with it on, KLayout finds no pair between two wide lines.
    return metal.separation_check(wide, space, min_projection=run + 1, shielded=False)


def check_metal(name, metal, tiers, search, ind, dbu):
    candidate = metal - ind if ind is not None else metal
    markers = db.Region()
    for width, run, space in tiers:
        wide = wide_part(candidate, round(width / dbu))
        markers += facing(metal, wide, round(space / dbu), round(run / dbu)).polygons()
    violations = markers.merged().count()

    # Smallest space beside a line of the first tier
    width, run, space = tiers[0]
    wide = wide_part(candidate, round(width / dbu))
    pairs = facing(metal, wide, round(search / dbu), round(run / dbu))
    distances = [pair.distance() for pair in pairs.each()]
    if wide.is_empty():
        shown = f"none (no line wider than {width:g} um)"
    elif not distances:
        shown = f"none (no line within {search:g} um beside a wide line)"
    else:
        shown = format_um(min(distances) * dbu)

    figures = [(f"{name}_wide_space_violations", str(violations)), (f"{name}_wide_space_min_um", shown)]
    return figures, violations


# MAIN
def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of SG13G2 on a GDS file")
    parser.add_argument('gds')
    parser.add_argument('--cell', help="cell to check (default: the single top cell)")
    options = parser.parse_args()

    try:
        layout, cell = load(options.gds, options.cell)
    except LayoutError as error:
        fail(str(error))
    dbu = layout.dbu

    named = {'activ': ACTIV, 'cont': CONT, 'nsd': NSD, 'nsd_block': NSD_BLOCK, 'psd': PSD,
             'nwell': NWELL, 'pwell': PWELL, 'pwell_block': PWELL_BLOCK}
    layers = {key: shapes(layout, cell, layer) for key, layer in named.items()}
    ind = shapes(layout, cell, IND)

    figures, violations = check_latchup(layers, dbu)
    for name, layer, tiers, search, outside_ind in METALS:
        metal = shapes(layout, cell, layer)
        more, count = check_metal(name, metal, tiers, search, ind if outside_ind else None, dbu)
        figures += more
        violations += count

    for name, value in figures:
        print(f"{name} = {value}")
    return 1 if violations else 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except Exception as error:
        # An unexpected error must not read as exit 1, which means a rule is violated
        fail(f"check could not run: {error}")
