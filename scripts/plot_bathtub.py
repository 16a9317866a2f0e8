#!/usr/bin/env python3
# Generates doc/plots/bathtub_ss_cold.png from the model bench's bathtub.csv at ss_cold, with the
# transistor lane's runs either side of the chosen phase marked
# usage: plot_bathtub.py BATHTUB.csv OUT.png TITLE [OFFSET_UI:ERRORS:SYMBOLS ...]
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["phase_ui", "error_estimate", "noise_in_uv", "jitter_fs"]
FLOOR = 1e-30

if len(sys.argv) < 4:
    sys.exit("usage: plot_bathtub.py BATHTUB.csv OUT.png TITLE [OFFSET_UI:ERRORS:SYMBOLS ...]")
source, out, title = sys.argv[1:4]

rows = []
with open(source) as table:
    reader = csv.DictReader(table)
    if reader.fieldnames != COLUMNS:
        sys.exit(f"plot_bathtub: {source} has columns {reader.fieldnames}, expected {COLUMNS}")
    for line, row in enumerate(reader, start=2):
        try:
            rows.append([float(row[c]) for c in COLUMNS])
        except (TypeError, ValueError):
            sys.exit(f"plot_bathtub: {source}:{line}: not a row of numbers")
if len(rows) < 8:
    sys.exit(f"plot_bathtub: {source} holds fewer than eight phases")

lane = []
for mark in sys.argv[4:]:
    try:
        offset, errors, symbols = mark.split(":")
        lane.append((float(offset), int(errors), int(symbols)))
    except ValueError:
        sys.exit(f"plot_bathtub: '{mark}' is not OFFSET_UI:ERRORS:SYMBOLS")

phase = [row[0] for row in rows]
estimate = [max(row[1], FLOOR) for row in rows]
noise_uv, jitter_fs = rows[0][2], rows[0][3]

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
axes.semilogy(phase, estimate, marker=".", label="model estimate")
axes.axhline(1e-12, color="grey", linewidth=0.8, linestyle=":")
for offset, errors, symbols in lane:
    axes.axvline(offset, color="tab:red", linewidth=0.8, linestyle="--")
    axes.annotate(f"lane: {errors} errors\nin {symbols} symbols", (offset, 1e-3), xytext=(3, 0),
                  textcoords="offset points", fontsize=7, color="tab:red")
axes.set_ylim(FLOOR, 1.0)
axes.set_xlabel("sampling phase from the chosen phase (UI)")
axes.set_ylabel("symbol error estimate")
axes.set_title(title, fontsize=9)
axes.text(0.02, 0.02, f"{noise_uv:.0f} uV rms input noise, {jitter_fs:.0f} fs rms clock jitter",
          transform=axes.transAxes, fontsize=7)
axes.grid(alpha=0.3, which="both")
figure.tight_layout()
figure.savefig(out)
