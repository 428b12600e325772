#!/usr/bin/env python3
import math
import os
import sys

import klayout.db as db

# gds layers, from the kit's layer table
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# wide-line spacing rules: layer, space, width above, parallel run above, in um
WIDE_RULES = [("Metal1", 0.22, 0.3, 1.0), ("Metal1", 0.6, 10.0, 10.0)]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(name, 0.24, 0.39, 1.0), (name, 0.6, 10.0, 10.0)]
WIDE_RULES.append(("TopMetal2", 5.0, 5.0, 50.0))

CIRCLE_POINTS = 256
USAGE = "usage: layout_rules.py GDS [TOPCELL] [GDS [TOPCELL] ...]"


def fail(message):
    sys.exit(f"layout_rules: {message}")


def top_cell(path, name):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        fail(f"{path}: unreadable: {str(error).splitlines()[0]}")

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            fail(f"{path}: no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        fail(f"{path}: no top cell")
    if len(tops) > 1:
        fail(f"{path}: {len(tops)} top cells, name one")
    return layout, tops[0]


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grown(region, distance):
    # grow by a 256-gon inscribed in the circle, not by Region.sized: its corners are square or
    # octagonal and read distances off the axes up to 29 % or 8 % short; this errs by under 0.01 %
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(distance * math.cos(i * step)), round(distance * math.sin(i * step)))
              for i in range(CIRCLE_POINTS)]
    return region.minkowski_sum(db.Polygon(points)).merged()


def farthest_distance(targets, sources):
    box = targets.bbox() + sources.bbox()
    low = 0
    high = 2 * math.ceil(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (targets - grown(sources, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def measure(path, name):
    layout, cell = top_cell(path, name)
    dbu = layout.dbu

    def to_dbu(microns):
        return round(microns / dbu)

    figures = []
    failure = None

    # lu.b: n+ is activ without psd or the nsd block layer (drawn nsd is not read), a tie is
    # activ under psd, and both count only outside nwell and the pwell block layer, as the
    # kit's DRC deck derives them
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    outside_wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    n_plus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - outside_wells).merged()
    ties = ((activ & psd) - outside_wells).merged()
    figures.append(("n_plus_areas", n_plus.count()))
    figures.append(("substrate_ties", ties.count()))
    # no n+ gives no distance line; n+ without a tie fails
    if not n_plus.is_empty():
        if ties.is_empty():
            failure = "N+ active outside NWell but no substrate tie"
        else:
            figures.append(("lub_distance_um", f"{farthest_distance(n_plus, ties) * dbu:.3f}"))

    # wide-line spacing
    wide_lines = {}
    measured = {}
    failing = {}
    margins = []
    for name, space, width, run in WIDE_RULES:
        # the kit leaves inductors out of wide topmetal2; a line exactly at the width vanishes
        # when shrunk by half of it, so only wider lines are wide
        metal = shapes(layout, cell, METALS[name])
        base = metal - shapes(layout, cell, INDUCTOR) if name == "TopMetal2" else metal
        half = to_dbu(width / 2)
        wide = base.sized(-half).sized(half)
        wide_lines.setdefault(name, db.Region()).insert(wide)

        # spaces up to twice the requirement count as next to the line
        required = to_dbu(space)
        pairs = metal.separation_check(wide, 2 * required, min_projection=to_dbu(run) + 1)
        for pair in pairs.each():
            margin = pair.distance() - required
            margins.append(margin)
            measured.setdefault(name, db.Region()).insert(pair.polygon(0))
            if margin < 0:
                failing.setdefault(name, db.Region()).insert(pair.polygon(0))

    # one space seen from both sides or under two rules counts once
    def count(regions):
        return sum(region.merged().count() for region in regions.values())

    figures.append(("wide_lines", count(wide_lines)))
    figures.append(("wide_pairs", count(measured)))
    # the margin is printed only where a pair was measured; wide_space_checked = 0 says none was
    figures.append(("wide_space_checked", 1 if margins else 0))
    if margins:
        figures.append(("wide_space_margin_um", f"{min(margins) * dbu:.3f}"))
    figures.append(("wide_space_violations", count(failing)))

    return figures, failure


# a GDS and, where it holds more than one top cell, the name of the one to read
def layouts(arguments):
    pairs = []
    for argument in arguments:
        if argument.endswith(".gds"):
            pairs.append([argument, None])
        elif pairs and pairs[-1][1] is None:
            pairs[-1][1] = argument
        else:
            fail(USAGE)
    if not pairs:
        fail(USAGE)
    return pairs


# over several layouts: each one's figures under its cell's name, then the
# farthest distance, the smallest margin and the sums over all of them
def combined(results):
    worst = {}
    for cell, figures, _ in results:
        for name, value in figures:
            print(f"{name}_{cell} = {value}")
            number = float(value)
            if name == "lub_distance_um":
                worst[name] = max(worst.get(name, number), number)
            elif name == "wide_space_margin_um":
                worst[name] = min(worst.get(name, number), number)
            else:
                worst[name] = worst.get(name, 0) + number
    order = ["n_plus_areas", "substrate_ties", "lub_distance_um", "wide_lines", "wide_pairs",
             "wide_space_checked", "wide_space_margin_um", "wide_space_violations"]
    for name in order:
        if name not in worst:
            continue
        value = worst[name]
        if name.endswith("_um"):
            print(f"{name} = {value:.3f}")
        elif name == "wide_space_checked":
            print(f"{name} = {1 if value else 0}")
        else:
            print(f"{name} = {int(value)}")


def main(arguments):
    pairs = layouts(arguments)
    results = []
    for path, name in pairs:
        figures, failure = measure(path, name)
        results.append((name or os.path.splitext(os.path.basename(path))[0], figures, failure))
    if len(results) == 1:
        for name, value in results[0][1]:
            print(f"{name} = {value}")
    else:
        combined(results)
    for (path, _), (_, _, failure) in zip(pairs, results):
        if failure:
            fail(f"{path}: {failure}" if len(pairs) > 1 else failure)


if __name__ == "__main__":
    main(sys.argv[1:])
