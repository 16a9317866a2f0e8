#!/usr/bin/env python3
"""Tests of scripts/wire_doubling.py on made-up runs."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "wire_doubling.py"

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {wire = 1.0}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 105
params = {wire = 1.0}

[[bench]]
name = "edges"
deck = "bench/blocks/edges.sp"

[[bench]]
name = "lane"
command = "build/bin/jelvar_bench lane"

[[bench]]
name = "model"
command = "build/bin/jelvar_bench model"

[[spec]]
name = "edge"
figure = "edges.edge_ps"
max = 15
unit = "ps"

[[spec]]
name = "edge_wire2"
figure = "edges.edge_ps"
max = 15
unit = "ps"
corners = ["ss_hot"]
at = {wire = 2}

[[spec]]
name = "edge_hot"
figure = "edges.edge_ps"
max = 15
unit = "ps"
corners = ["tt"]
at = {temp = 105}

[[spec]]
name = "errors"
figure = "edges.errors"
max = 0

[[spec]]
name = "own_pass"
figure = "edges.edge_w2_ps"
max = 15
unit = "ps"

[[spec]]
name = "eye"
figure = "lane.eye_mv"
min = 45
unit = "mV"
corners = ["ss_hot"]

[[spec]]
name = "full_scale"
figure = "model.full_scale_mv"
min = 300
unit = "mV"
corners = ["ss_hot"]
"""


def write_run(root, bench, corner, wire, case, logs, ran=True):
    base = root / bench / corner / f"wire{wire}"
    folder = base / "spec" / bench / case
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / name).write_text(text)
    word = "ran" if ran else "FAILED, see the log"
    base.with_suffix(".result").write_text(f"wire-doubling {bench} {corner} wire{wire}: {word}\n")


def deck_logs(edge, edge_w2, errors=0, cpu=2.0):
    run = f"edge_ps = {edge}\nedge_w2_ps = {edge_w2}\nerrors = {errors}\nTotal elapsed time (seconds) = {cpu}\n"
    return {"run.log": run, "post.log": f"cpu_s = {cpu}\n"}


class WireDoubling(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        self.config = self.root / "config.toml"
        self.config.write_text(CONFIG)
        self.runs = self.root / "runs"
        self.out = self.root / "page.rst"

    def tearDown(self):
        self.folder.cleanup()

    def script(self, *args):
        return subprocess.run([sys.executable, str(SCRIPT), *args, "--config", str(self.config)],
                              capture_output=True, text=True, cwd=SCRIPT.parent.parent)

    def report(self, benches="edges lane model"):
        result = self.script("report", "--corners", "tt ss_hot", "--benches", benches, "--runs", str(self.runs),
                             "--out", str(self.out), "--command", "make wire-doubling")
        return result, self.out.read_text() if self.out.exists() else ""

    def good_runs(self):
        write_run(self.runs, "edges", "tt", 1, "tt_wire_1.0", deck_logs(10.0, 11.0))
        write_run(self.runs, "edges", "tt", 2, "tt_wire_2.0", deck_logs(11.0, 12.5))
        write_run(self.runs, "edges", "tt", 2, "tt_temp_105_wire_2.0", deck_logs(14.0, 14.5, cpu=3.0))
        write_run(self.runs, "edges", "ss_hot", 1, "ss_hot", deck_logs(12.5, 14.5))
        write_run(self.runs, "edges", "ss_hot", 2, "ss_hot_wire_2.0", deck_logs(14.5, 16.0))
        lane = "eye_mv = 60\ndemux_margin_ps = 50\ncpu_s = 300\n"
        write_run(self.runs, "lane", "ss_hot", 1, "ss_hot_wire_1.0", {"command.log": lane})
        lane = "eye_mv = 58\ndemux_margin_ps = 49\ncpu_s = 400\n"
        write_run(self.runs, "lane", "ss_hot", 2, "ss_hot_wire_2.0", {"command.log": lane})
        write_run(self.runs, "model", "ss_hot", 1, "ss_hot_wire_1.0",
                  {"command.log": "full_scale_mv = 310\ncpu_s = 60\n"})
        write_run(self.runs, "model", "ss_hot", 2, "ss_hot_wire_2.0",
                  {"command.log": "full_scale_mv = 290\ncpu_s = 60\n"})

    def table_line(self, page, name, corner):
        """Cells after the row name of its last line in the page, where the tables by bench stand."""
        lines = page.splitlines()
        found = None
        for k, line in enumerate(lines):
            if line == f"   * - {name}" and lines[k + 1] == f"     - {corner}":
                found = []
                for cell in lines[k + 1:]:
                    if not cell.startswith("     - "):
                        break
                    found.append(cell[7:])
        if found is None:
            self.fail(f"no line for {name} at {corner}")
        return found

    def test_runs_follow_the_rows(self):
        result = self.script("runs", "--corners", "tt ss_hot")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split(), ["edges/tt", "edges/ss_hot", "lane/ss_hot", "model/ss_hot"])

    def test_unknown_bench_fails(self):
        result = self.script("runs", "--corners", "tt", "--benches", "edges nosuch")
        self.assertNotEqual(result.returncode, 0)

    def test_margins_and_verdicts(self):
        self.good_runs()
        result, page = self.report()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.table_line(page, "edge", "tt")[1:], ["at most 15 ps", "10", "11", "1", "met, margin 27%"])
        self.assertEqual(self.table_line(page, "edge", "ss_hot")[4:],
                         ["2", "thin, margin 3%, row edge_wire2"])
        self.assertEqual(self.table_line(page, "full_scale", "ss_hot")[2:],
                         ["310", "290", "-20", "**FAILS at wire 2**"])
        self.assertEqual(self.table_line(page, "errors", "tt")[-1], "met")
        own = self.table_line(page, "own_pass", "ss_hot")
        self.assertEqual(own[2:6], ["14.5", "14.5", "16", "thin"])
        self.assertIn("The runs took 13.8 CPU minutes in all.", page)
        self.assertIn("edge_hot", page)

    def test_failed_run_fails_and_is_listed(self):
        self.good_runs()
        (self.runs / "edges" / "tt" / "wire2.result").write_text("wire-doubling edges tt wire2: FAILED, see log\n")
        result, page = self.report()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("run failed", self.table_line(page, "edge", "tt")[-1])
        self.assertIn("**failed**", page)

    def test_missing_run_fails(self):
        self.good_runs()
        (self.runs / "edges" / "tt" / "wire2.result").unlink()
        result, _ = self.report()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not run", result.stderr)

    def test_missing_figure_fails(self):
        self.good_runs()
        log = self.runs / "edges" / "ss_hot" / "wire2" / "spec" / "edges" / "ss_hot_wire_2.0" / "run.log"
        log.write_text(log.read_text().replace("edge_ps = 14.5\n", ""))
        result, _ = self.report()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no figure edge_ps", result.stderr)

    def test_own_pass_must_match_the_wire2_run(self):
        self.good_runs()
        log = self.runs / "edges" / "tt" / "wire1" / "spec" / "edges" / "tt_wire_1.0" / "run.log"
        log.write_text(log.read_text().replace("edge_w2_ps = 11.0", "edge_w2_ps = 11.5"))
        result, _ = self.report()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("deck's own pass", result.stderr)

    def test_run_without_its_case_fails(self):
        self.good_runs()
        case = self.runs / "lane" / "ss_hot" / "wire2" / "spec" / "lane" / "ss_hot_wire_2.0"
        case.rename(case.with_name("ss_hot"))
        result, _ = self.report()
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
