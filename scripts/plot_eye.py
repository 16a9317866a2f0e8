#!/usr/bin/env python3
# Generates doc/plots/eye_<corner>.png from the lane bench's eye_traces.csv
# usage: plot_eye.py RUN_DIR CORNER OUT.png [RUN]
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

if len(sys.argv) not in (4, 5):
    sys.exit("usage: plot_eye.py RUN_DIR CORNER OUT.png [RUN]")
run_dir, corner, out = sys.argv[1:4]
run = sys.argv[4] if len(sys.argv) == 5 else ""
traces = defaultdict(lambda: ([], []))
with open(f"{run_dir}/eye_traces.csv") as table:
    for row in csv.DictReader(table):
        t, v = traces[int(row["trace"])]
        t.append(float(row["t_ps"]))
        v.append(float(row["mv"]))
if not traces:
    sys.exit(f"plot_eye: no traces in {run_dir}/eye_traces.csv")

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for t, v in traces.values():
    axes.plot(t, v, color="tab:blue", alpha=0.25, linewidth=0.8)
axes.axvline(0, color="tab:red", linewidth=0.8)
axes.set_xlabel("time from the switch-clock edge at the slicer (ps)")
axes.set_ylabel("slicer input, differential (mV)")
axes.set_title(f"Slicer input eye, transistor lane, {corner}, {len(traces)} samples"
               + (f"\n{run}" if run else ""), fontsize=9)
axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(out)
