import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "layout"))
from rules import kit_layers  # noqa: E402

LAYERS = kit_layers()


def write(folder, name, shapes):
    layout = db.Layout()
    cell = layout.create_cell("case")
    for layer, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(os.path.join(folder, f"{name}.gds"))


def tie_and_n_plus(gap, length=2.0):
    """A 1 um substrate tie and an N+ area that starts gap um to its right."""
    return {"activ_drw": [(0, 0, 1, 1), (1 + gap, 0, 1 + gap + length, 2)], "psd_drw": [(-0.1, -0.1, 1.1, 1.1)]}


def beside(layer, width, gap, run):
    """A line of the given width and a 1 um neighbour gap um away over a parallel run."""
    return {layer: [(0, 0, width, run), (width + gap, 0, width + gap + 1, run)]}


CASES = {
    "lu_far": tie_and_n_plus(25.0),
    "lu_partly_far": tie_and_n_plus(5.0, length=20.0),
    "lu_near": tie_and_n_plus(17.5),
    "lu_in_well": {**tie_and_n_plus(25.0), "nwell_drw": [(20, -5, 35, 7)], "metal2_drw": [(0, 10, 1, 20)]},
    "m2_wide_close": beside("metal2_drw", 12.0, 0.3, 20.0),
    "m2_wide_apart": beside("metal2_drw", 12.0, 0.6, 20.0),
    "m2_wide_short_run": beside("metal2_drw", 12.0, 0.3, 9.0),
    "m3_close": beside("metal3_drw", 0.5, 0.22, 5.0),
    "m3_apart": beside("metal3_drw", 0.5, 0.24, 5.0),
    "m1_close": beside("metal1_drw", 0.4, 0.2, 5.0),
    "tm2_close": beside("topmetal2_drw", 6.0, 4.0, 60.0),
    "tm2_apart": beside("topmetal2_drw", 6.0, 5.0, 60.0),
    "only_well": {"nwell_drw": [(0, 0, 5, 5)]},
}

if __name__ == "__main__":
    os.makedirs(sys.argv[1], exist_ok=True)
    for name, shapes in CASES.items():
        write(sys.argv[1], name, shapes)
