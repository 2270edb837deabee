import math
import os
import re
import sys

import klayout.db as db

LATCH_UP = 20.0  # LU.b, the longest reach from any part of N+ outside NWell to a substrate tie
# Each tier is (line wider than, parallel run above, space). Metal1 takes the run of the kit's M1.e and M1.f.
WIDE = {"metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
        **{f"metal{n}": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)] for n in range(2, 6)},
        "topmetal2": [(5.0, 50.0, 5.0)]}


def kit_layers():
    """The layer numbers, as the kit's DRC deck defines them."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "layers_def.drc")
    if not os.path.isfile(path):
        sys.exit(f"rules: cannot find the kit's layer definitions at {path} (is PDK_ROOT set?)")
    found = dict((name, (int(layer), int(kind))) for name, layer, kind in
                 re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", open(path).read(), re.M))
    wanted = ["activ_drw", "psd_drw", "nsd_block", "nwell_drw", *(f"{name}_drw" for name in WIDE)]
    if missing := [name for name in wanted if name not in found]:
        sys.exit(f"rules: the kit's deck does not define {', '.join(missing)}")
    return found


def read(path, name):
    if not os.path.isfile(path):
        sys.exit(f"rules: no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"rules: cannot read {path}: {error}")
    cells = [layout.cell(name)] if name else list(layout.top_cells())
    if len(cells) != 1 or cells[0] is None:
        sys.exit(f"rules: {path} needs exactly one top cell, or name one")
    return layout, cells[0]


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def latch_up(region, dbu):
    """N+ active outside NWell that lies more than LATCH_UP from every p+ tie."""
    well = region("nwell_drw")
    n_plus = (region("activ_drw") - region("psd_drw") - region("nsd_block") - well).merged()
    ties = (region("activ_drw") & region("psd_drw")) - well
    if n_plus.is_empty():
        return 0, []
    # A polygon inscribed in the circle keeps the reach on the safe side of 20 um.
    radius = LATCH_UP / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
                         for k in range(64)]).sized(-1)
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    far = n_plus - reach
    return n_plus.count(), [f"LU.b: N+ active at {where(part.bbox(), dbu)} lies more than {LATCH_UP:g} um from a substrate tie"
                            for part in far.each()]


def wide_spacing(region, dbu):
    checked, findings = 0, []
    for name, tiers in WIDE.items():
        metal = region(f"{name}_drw").merged()
        checked += metal.count()
        for width, run, space in tiers:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            # Unshielded, since a neighbour that is wide too lies on both layers. Each gap is then found from both sides.
            pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None, False)
            for box, gap in sorted({(pair.bbox(), pair.distance()) for pair in pairs.each()}, key=str):
                findings.append(f"{name}: {gap * dbu:.3f} um at {where(box, dbu)} beside a line wider than {width:g} um "
                                f"over a run above {run:g} um, where {space:g} um is needed")
    return checked, findings


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: rules.py FILE.gds [CELL]")
    layers = kit_layers()
    layout, cell = read(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)

    def region(name):
        index = layout.find_layer(*layers[name])
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    areas, latch = latch_up(region, layout.dbu)
    lines, spacing = wide_spacing(region, layout.dbu)
    for finding in latch + spacing:
        print(finding)
    if areas + lines == 0:
        sys.exit(f"rules: {cell.name} has no N+ active and no metal to check")
    print(f"rules: {cell.name}: {areas} N+ areas and {lines} metal shapes checked, {len(latch) + len(spacing)} violations")
    sys.exit(1 if latch or spacing else 0)


if __name__ == "__main__":
    main()
