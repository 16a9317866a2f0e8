#!/usr/bin/env python3
# Generates doc/plots/layout.png from the routed GDS that flow/run.sh leaves in build/flow
# usage: plot_layout.py WORK_DIR OUT.png  (run with $PYTHON_EXE, which has the klayout module)
import os
import sys

import klayout.db as db
import klayout.lay as lay

work, out = sys.argv[1:3]
gds = os.path.join(work, "results/asap7/rx_logic/base/6_final.gds")
run_file = os.path.join(work, "run.txt")
for path in (gds, run_file):
    if not os.path.isfile(path):
        sys.exit(f"plot_layout: no {path}")
with open(run_file) as text:
    run = text.read().strip()
if not run:
    sys.exit(f"plot_layout: {run_file} is empty")

# KLayout's own layer colours, because the platform's layer file hides most drawn layers
view = lay.LayoutView()
view.load_layout(gds)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# caption with the run below the die
layout = view.active_cellview().layout()
top = view.active_cellview().cell
box = top.dbbox()
caption = layout.layer(db.LayerInfo(10000, 0, "caption"))
height = box.height() * 0.035
top.shapes(caption).insert(db.DText(f"rx_logic, {run}", box.left, box.bottom - 1.5 * height))
view.add_missing_layers()
view.max_hier()
view.zoom_box(db.DBox(box.left - 1, box.bottom - 3 * height, box.right + 1, box.top + 1))

view.save_image(out, 500, 520)
print(f"plot_layout: {out} from {gds}, {run}")
