#!/usr/bin/env python3
"""Run list of `make wire-doubling`, and doc/wire_doubling.rst from its runs."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

THIN = 0.20
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SELF_DOUBLED = re.compile(r"_w2(_|$)")

# Every row is read from its own bench's runs. The lane prints most of the model's figures too,
# but the model bench alone checks its DAC curve at codes off the trained ones.
PRINTED_BY = {}

# figures without a row that the design review asks to see with the wire loads doubled
UNROWED = {"lane": [("demux_margin_ps", "ps", "smallest setup or hold time at any demux capture flop (R7)")]}


class ReportError(Exception):
    pass


# configuration

def load_config(path):
    with open(path, "rb") as handle:
        top = tomllib.load(handle)
    included = top.get("include", [])
    if isinstance(included, str):
        included = [included]
    benches = list(top.get("bench", []))
    rows = list(top.get("spec", []))
    corners = list(top.get("corner", []))
    for name in included:
        part = load_config(Path(name))
        benches += part["benches"]
        rows += part["rows"]
        corners += part["corners"]
    return {"benches": benches, "rows": rows, "corners": corners}


def wire_benches(config):
    # the block benches, the model and the lane; the logic has no corners, and the offset and
    # ripple benches are whole-slice runs of their own
    return [bench["name"] for bench in config["benches"]
            if "deck" in bench or bench["name"] in ("model", "lane")]


def plain_case(row):
    # a row at the corner itself or with its wire loads set, not a crossed case
    return set(row.get("at", {})) <= {"wire"}


def row_corners(row, all_corners):
    return row.get("corners", all_corners)


def bench_of(row):
    bench = row["figure"].split(".")[0]
    return PRINTED_BY.get(bench, bench)


def bench_corners(config, bench, wanted):
    all_corners = [corner["name"] for corner in config["corners"]]
    used = set()
    for row in config["rows"]:
        if bench_of(row) == bench and plain_case(row):
            used.update(row_corners(row, all_corners))
    return [corner for corner in wanted if corner in used]


# runs

def case_folder(base, bench, corner, wire):
    # the wire-1 case is also the plain corner, as the locked rows run it
    names = [f"{corner}_wire_{wire}.0"] + ([corner] if wire == 1 else [])
    for name in names:
        if (base / "spec" / bench / name).is_dir():
            return base / "spec" / bench / name
    raise ReportError(f"{base}: run marked as ran but it has no case {names[0]}")


def parse_figures(folder):
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        log = folder / name
        if not log.exists():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                value = float(match.group(2))
                if math.isfinite(value):
                    figures.setdefault(match.group(1), []).append(value)
    return figures


def read_run(root, bench, corner, wire):
    base = root / bench / corner / f"wire{wire}"
    result = base.with_suffix(".result")
    run = {"result": result, "log": base.with_suffix(".log"), "figures": {}, "status": "not run", "cpu_s": None}
    if not result.exists():
        return run
    text = result.read_text().strip()
    if "FAILED" in text or not text:
        run["status"] = "failed"
        return run
    folder = case_folder(base, bench, corner, wire)
    run["status"] = "ran"
    run["figures"] = parse_figures(folder)

    # signoff sim also runs the crossed cases of the bench's rows, and they cost CPU too
    cases = [path for path in (base / "spec" / bench).iterdir() if path.is_dir()]
    run["cases"] = len(cases)
    run["cpu_s"] = 0.0
    for case in cases:
        printed = parse_figures(case).get("cpu_s")
        if not printed:
            raise ReportError(f"{case}: no cpu_s printed")
        run["cpu_s"] += printed[-1]
    return run


# margins

def limits_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ("stretch, " if row.get("stretch") else "") + " and ".join(parts)


def margin(row, value):
    """Distance to the nearer limit, negative when missed, in the figure's unit."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def is_count(row, values):
    limits = [row[key] for key in ("min", "max") if key in row]
    return (not row.get("unit") and all(float(limit).is_integer() for limit in limits)
            and all(float(value).is_integer() for value in values))


def relative_margin(row, value):
    limits = [abs(row[key]) for key in ("min", "max") if key in row and row[key] != 0]
    if not limits:
        return None
    return margin(row, value) / min(limits)


def judge(row, values):
    """Status words for a figure at wire 2: failed, thin (within THIN of the limit) or met."""
    value = worst(row, values)
    if margin(row, value) < 0:
        return "fails", value
    share = None if is_count(row, values) else relative_margin(row, value)
    if share is not None and share < THIN:
        return "thin", value
    return "met", value


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) >= 1e4 or abs(value) < 1e-3:
        return f"{value:.3g}"
    return f"{value:.4g}"


# page

def rst_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append("   * - " + (cells[0] or " "))
        out.extend("     - " + (cell or " ") for cell in cells[1:])
    return out + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def git_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, check=True)
    return commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def row_values(runs, bench, corner, figure, problems):
    """The values that each run printed for a figure, None where the run gave none."""
    cells = {}
    for wire in (1, 2):
        run = runs[bench, corner, wire]
        cells[wire] = run["figures"].get(figure) if run["status"] == "ran" else None
        if run["status"] == "ran" and not cells[wire]:
            problems.append(f"{bench} at {corner}, wire {wire}: no figure {figure} printed")
    return cells


def limit_cell(row):
    return f"{limits_text(row)} {row.get('unit', '')}".strip()


def report(args):
    config = load_config(Path(args.config))
    root = Path(args.runs)
    corners = args.corners.split()
    benches = args.benches.split() if args.benches else wire_benches(config)
    all_corners = [corner["name"] for corner in config["corners"]]
    problems = []

    runs = {}
    for bench in benches:
        for corner in bench_corners(config, bench, corners):
            for wire in (1, 2):
                runs[bench, corner, wire] = read_run(root, bench, corner, wire)

    own_wire2 = {}
    for row in config["rows"]:
        if set(row.get("at", {})) == {"wire"} and row["at"]["wire"] == 2:
            for corner in row_corners(row, all_corners):
                own_wire2.setdefault((row["figure"], corner), []).append(row["name"])

    # figures by bench, and the rows that fail or are thin at wire 2
    by_bench = {}
    self_doubled = {}
    flagged = []
    for row in config["rows"]:
        figure = row["figure"].split(".", 1)[1]
        bench = bench_of(row)
        if bench not in benches or "at" in row:
            continue
        for corner in row_corners(row, all_corners):
            if (bench, corner, 1) not in runs:
                continue
            cells = row_values(runs, bench, corner, figure, problems)
            if SELF_DOUBLED.search(figure):
                self_doubled.setdefault(bench, []).append((row, corner, cells, SELF_DOUBLED.sub(r"\1", figure)))
                continue
            one_value = worst(row, cells[1]) if cells[1] else None
            if cells[2]:
                verdict, two_value = judge(row, cells[2])
            else:
                verdict, two_value = runs[bench, corner, 2]["status"], None
                verdict = "run failed" if verdict == "failed" else verdict
            if verdict == "fails" and row.get("stretch"):
                verdict = "missed, stretch"
            change = two_value - one_value if None not in (one_value, two_value) else None
            status = {"fails": "**FAILS at wire 2**"}.get(verdict, verdict)
            if verdict == "fails" and one_value is not None and margin(row, one_value) < 0:
                status += " (and at wire 1)"
            share = relative_margin(row, two_value) if verdict in ("thin", "met") else None
            if share is not None and not is_count(row, cells[2]):
                status += f", margin {share:.0%}"
            kept = own_wire2.get((row["figure"], corner))
            if kept:
                status += ", row " + ", ".join(kept)
            line = [row["name"], corner, limit_cell(row), number(one_value), number(two_value), number(change),
                    status]
            by_bench.setdefault(bench, []).append(line)
            if verdict in ("fails", "thin"):
                flagged.append(line)

    for bench, extras in UNROWED.items():
        if bench not in benches:
            continue
        for figure, unit, about in extras:
            for corner in bench_corners(config, bench, corners):
                cells = row_values(runs, bench, corner, figure, problems)
                one_value, two_value = (min(cells[wire]) if cells[wire] else None for wire in (1, 2))
                change = two_value - one_value if None not in (one_value, two_value) else None
                by_bench.setdefault(bench, []).append(
                    [figure, corner, f"no row ({unit})", number(one_value), number(two_value), number(change),
                     about])

    self_tables = {}
    for bench, entries in self_doubled.items():
        for row, corner, cells, plain in entries:
            own = worst(row, cells[1]) if cells[1] else None
            fresh = runs[bench, corner, 2]["figures"].get(plain)
            fresh_value = worst(row, fresh) if fresh else None
            four = worst(row, cells[2]) if cells[2] else None
            if own is None:
                status = "run failed"
            else:
                verdict = judge(row, cells[1])[0]
                status = {"fails": "**FAILS at wire 2**"}.get(verdict, verdict)
                if verdict in ("fails", "thin"):
                    flagged.append([row["name"], corner, limit_cell(row), "", number(own), "", status])
            if None not in (own, fresh_value) and abs(own - fresh_value) > 1e-6 * max(1.0, abs(own)):
                problems.append(f"{bench} at {corner}: {row['figure']} at wire 2 is {own:g} in the deck's own "
                                f"pass and {fresh_value:g} in the wire-2 run")
            self_tables.setdefault(bench, []).append(
                [row["name"], corner, limit_cell(row), number(own), number(fresh_value), number(four), status])

    # runs and their CPU
    run_table = []
    total = 0.0
    for (bench, corner, wire), run in runs.items():
        total += run["cpu_s"] or 0.0
        status = run["status"]
        if status == "failed":
            status = f"**failed**, see {run['log']}"
            problems.append(f"{bench} at {corner}, wire {wire}: run failed")
        elif status == "not run":
            problems.append(f"{bench} at {corner}, wire {wire}: not run")
        run_table.append([bench, corner, str(wire), str(run.get("cases", "")), number(run["cpu_s"]), status])

    # page
    lines = [".. This page is generated by scripts/wire_doubling.py; edit the script, not the page.", ""]
    lines += heading("Wire loads doubled", "=")
    lines += [
        "Nothing of the slice is drawn on ASAP7, so we let doubled wire loads stand in for the layout. "
        "Every capacitor that stands for a wire is C times wire times cspread: 1 fF on each net between "
        "blocks in the lane and the benches, and 0.15 fF on each local net inside the block files. "
        "The corners set wire to 1, and each bench below was run once with ``--at wire=1``, as locked, "
        "and once with ``--at wire=2``. The figures come from the schematic (block benches and the transistor "
        "lane) or from the model, read from each run's own printed output. A row is called thin when its "
        f"margin at wire 2 is less than {THIN:.0%} of its limit. Every limit is the specification's.",
        "",
        f"This page was generated by scripts/wire_doubling.py from the runs of ``{args.command}`` on "
        f"commit {git_commit()}.",
        "",
    ]

    lines += heading("Rows that fail or are thin at wire 2", "-")
    if flagged:
        lines += rst_table(["Row", "Corner", "Limit", "Wire 1", "Wire 2", "Change", "At wire 2"], flagged)
    else:
        lines += ["No row fails at wire 2 and none is thin.", ""]

    lines += heading("Figures by bench", "-")
    lines += ["Each table gives the worst value that the run printed for the row's figure, the change from "
              "wire 1 to wire 2 in the row's unit, and the margin left at wire 2 as a share of the limit. "
              "The model's rows are read from the model bench's own runs.", ""]
    for bench in benches:
        if bench in by_bench:
            lines += heading(bench, "^")
            lines += rst_table(["Row", "Corner", "Limit", "Wire 1", "Wire 2", "Change", "At wire 2"],
                               by_bench[bench])

    if self_tables:
        lines += heading("Rows that the decks double themselves", "-")
        lines += ["The rx_cml2cmos and rx_demux benches run a second pass with the wire loads doubled and "
                  "print it under figures named ``_w2``. In the wire-1 run that pass is at wire 2, and it "
                  "must equal the plain figure of the wire-2 run. In the wire-2 run it is at wire 4.", ""]
        for bench, table in self_tables.items():
            lines += heading(bench, "^")
            lines += rst_table(["Row", "Corner", "Limit", "Own pass, wire 2", "Wire-2 run", "Wire 4",
                                "At wire 2"], table)

    lines += heading("Runs", "-")
    lines += [f"Each run is one ``signoff sim`` of one bench at one corner, kept in {root}/BENCH/CORNER/wireN "
              "with its log beside it. signoff sim also runs the crossed cases of the bench's rows (with "
              "the wire loads doubled in the wire-2 run), so the CPU time is the sum of the cpu_s that the "
              "bench printed in every case of the run.", ""]
    lines += rst_table(["Bench", "Corner", "Wire", "Cases", "cpu_s", "Run"], run_table)
    lines += [f"The runs took {total / 60:.1f} CPU minutes in all.", ""]

    lines += heading("What the runs leave out", "-")
    left_out = [row["name"] for row in config["rows"] if bench_of(row) in benches and not plain_case(row)]
    other = sorted({bench_of(row) for row in config["rows"]} - set(benches))
    text = ("The corners run are " + ", ".join(corners) + ", and a bench runs only at those of them where "
            "it has a row. The crossed cases (rows with ``at`` on temperature, supply or passive spread) "
            "are run but not tabled here")
    text += f" ({', '.join(left_out)})." if left_out else "."
    if other:
        text += " Rows of the benches " + ", ".join(other) + " are not part of these runs."
    lines += [text, ""]

    Path(args.out).write_text("\n".join(lines).rstrip() + "\n")
    for problem in problems:
        print(f"wire-doubling: {problem}", file=sys.stderr)
    print(f"wire-doubling: {len(flagged)} rows fail or are thin at wire 2; wrote {args.out}")
    return 1 if problems else 0


def runs(args):
    config = load_config(Path(args.config))
    benches = args.benches.split() if args.benches else wire_benches(config)
    known = wire_benches(config)
    for bench in benches:
        if bench not in known:
            raise ReportError(f"no block bench or lane named {bench}")
        for corner in bench_corners(config, bench, args.corners.split()):
            print(f"{bench}/{corner}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command_name", required=True)
    for name in ("runs", "report"):
        sub = commands.add_parser(name)
        sub.add_argument("--config", required=True)
        sub.add_argument("--corners", required=True)
        sub.add_argument("--benches", default="")
        if name == "report":
            sub.add_argument("--runs", required=True)
            sub.add_argument("--out", required=True)
            sub.add_argument("--command", required=True)
    args = parser.parse_args()
    try:
        return runs(args) if args.command_name == "runs" else report(args)
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError, subprocess.CalledProcessError) as error:
        print(f"wire-doubling: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
