#!/usr/bin/env python3
# Generates doc/plots/training_ss_cold.png from the model bench's training_trace.csv at ss_cold,
# and plots any other training trace of the link simulator the same way
# usage: plot_training.py TRACE.csv OUT.png [TITLE]
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["time_ns"] + [f"code{s}" for s in range(6)] + ["status"]
NAMES = ["A lower", "A middle", "A upper", "B lower", "B middle", "B upper"]
STATUS = {0: "running", 1: "passed", 2: "calibration time-out", 3: "checker time-out",
          4: "tracking time-out", 5: "symbol check failed"}

if len(sys.argv) not in (3, 4):
    sys.exit("usage: plot_training.py TRACE.csv OUT.png [TITLE]")
trace, out = sys.argv[1:3]
title = sys.argv[3] if len(sys.argv) == 4 else "Training on the link model"

rows = []
with open(trace) as table:
    reader = csv.DictReader(table)
    if reader.fieldnames != COLUMNS:
        sys.exit(f"plot_training: {trace} has columns {reader.fieldnames}, expected {COLUMNS}")
    for line, row in enumerate(reader, start=2):
        try:
            rows.append([float(row["time_ns"])] + [int(row[c]) for c in COLUMNS[1:]])
        except (TypeError, ValueError):
            sys.exit(f"plot_training: {trace}:{line}: not a row of numbers")
if len(rows) < 2:
    sys.exit(f"plot_training: {trace} holds fewer than two rows")

time_us = [row[0] * 1e-3 for row in rows]
status = rows[-1][7]
ending = STATUS.get(status, f"slicer {status - 10} saturated" if 10 <= status <= 15 else f"status {status}")

figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
for s in range(6):
    axes.step(time_us, [row[1 + s] for row in rows], where="post", label=NAMES[s],
              linestyle="-" if s < 3 else "--")
axes.axvline(time_us[-1], color="black", linewidth=0.8)
axes.annotate(ending, (time_us[-1], 0), xytext=(-4, 4), textcoords="offset points",
              ha="right", fontsize=8)
axes.set_xlabel("time from reset release (us)")
axes.set_ylabel("DAC code")
axes.set_title(title)
axes.legend(fontsize=7, ncol=2)
axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(out)
