#!/usr/bin/python3
"""Draws doc/plots/channel_loss.png from the channel_s21.csv that channel_gen writes."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    columns = {"frequency_ghz": [], "s21_db": [], "s11_db": []}
    with open(path, newline="") as handle:
        rows = csv.DictReader(handle)
        missing = set(columns) - set(rows.fieldnames or [])
        if missing:
            sys.exit(f"{path}: missing columns {', '.join(sorted(missing))}")
        for number, row in enumerate(rows, start=2):
            try:
                for name in columns:
                    columns[name].append(float(row[name]))
            except (TypeError, ValueError):
                sys.exit(f"{path}:{number}: not a number")
    if len(columns["frequency_ghz"]) < 2:
        sys.exit(f"{path}: fewer than two rows")
    return columns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="channel_s21.csv from channel_gen")
    parser.add_argument("--out", default="doc/plots/channel_loss.png")
    args = parser.parse_args()

    table = read_table(args.csv)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(table["frequency_ghz"], table["s21_db"], label="|S21|")
    axes.plot(table["frequency_ghz"], table["s11_db"], label="|S11|")

    # 8 GHz marks the Nyquist frequency at 16 GBd
    axes.axvline(8.0, color="grey", linewidth=0.8, linestyle=":")
    axes.axhline(-6.0, color="grey", linewidth=0.8, linestyle=":")
    axes.axhline(-15.0, color="grey", linewidth=0.8, linestyle="--")

    axes.set_xlim(0, table["frequency_ghz"][-1])
    axes.set_ylim(-50, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("Channel model from channel_gen, 50 ohm ports per side")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
