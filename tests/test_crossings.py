import importlib.util
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches/crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

CONFIG = crossings.Config(
    crossings=[{"name": "hot", "process": "ss", "vdd": 1.62, "temp": 85},
               {"name": "cold", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"}],
    rows=[{"name": "delay", "figure": "comparator.delay_us", "max": 0.15, "unit": "us"},
          {"name": "margin", "figure": "stability.pm_deg", "min": 45, "unit": "deg"},
          {"name": "ratio", "figure": "stability.ratio", "min": 7.52, "max": 8.48, "unit": "ratio"}],
    decks={})


def make_runs(folder, logs):
    for (bench, crossing), text in logs.items():
        run = Path(folder) / "spec" / bench / crossing
        run.mkdir(parents=True)
        if text is not None:
            (run / "run.log").write_text(text)


def log(*lines):
    return "\n".join(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "t_in                =  1.5e-06", *lines]) + "\n"


def judge(logs, benches=("comparator",), faults=None, pending=()):
    with tempfile.TemporaryDirectory() as folder:
        make_runs(folder, logs)
        runs = crossings.collect(folder, benches, ["hot", "cold"], faults or {})
    return crossings.report(runs, CONFIG, list(pending), "signoff sim ...", {"schematic"})


class Table(unittest.TestCase):
    def test_known_figures_give_the_known_table_and_misses(self):
        text, misses, failures = judge({("comparator", "hot"): log("delay_us = 0.04", "idd_ua = 2.9"),
                                        ("comparator", "cold"): log("delay_us = 0.2", "idd_ua = 3.1")})
        self.assertIn("| Figure | Limit | hot | cold |", text)
        self.assertIn("| delay_us | at most 0.15 us | 0.04 | **0.2** |", text)
        self.assertIn("| idd_ua |  | 2.9 | 3.1 |", text)
        self.assertIn("| cold | ff | 1.98 | -40 | high |", text)
        self.assertEqual(misses, [("comparator.delay_us at cold: 0.2 against at most 0.15 us (row delay)", True)])
        self.assertEqual(failures, [])
        self.assertNotIn("t_in", text)

    def test_pending_and_stretch_misses_gate_nothing(self):
        _, misses, _ = judge({("comparator", "hot"): log("delay_us = 0.2"), ("comparator", "cold"): log("delay_us = 0.1")},
                             pending=["delay"])
        self.assertEqual(misses, [("comparator.delay_us at hot: 0.2 against at most 0.15 us (row delay, on the pending list)", False)])

    def test_worst_in_both_orders(self):
        high, low, window = {"max": 4}, {"min": 4}, {"min": 7.52, "max": 8.48}
        for values in ([3.0, 5.0], [5.0, 3.0]):
            self.assertEqual(crossings.worst(values, high), 5.0)
            self.assertEqual(crossings.worst(values, low), 3.0)
        for values in ([7.4, 8.5], [8.5, 7.4]):
            self.assertEqual(crossings.worst(values, window), 7.4)
        for order in (("pm_deg = 50", "pm_deg = 40"), ("pm_deg = 40", "pm_deg = 50")):
            text, misses, _ = judge({("stability", "hot"): log(*order, "ratio = 8"), ("stability", "cold"): log("pm_deg = 60", "ratio = 8")},
                                    benches=("stability",))
            self.assertIn("| pm_deg | at least 45 deg | **40 to 50** | 60 |", text)
            self.assertEqual([line for line, _ in misses], ["stability.pm_deg at hot: 40 against at least 45 deg (row margin)"])

    def test_negative_value_under_a_lone_max_is_a_miss(self):
        _, misses, _ = judge({("comparator", "hot"): log("delay_us = -0.01"), ("comparator", "cold"): log("delay_us = 0.1")})
        self.assertEqual(len(misses), 1)


class Failures(unittest.TestCase):
    def test_missing_log_fails(self):
        text, _, failures = judge({("comparator", "hot"): None, ("comparator", "cold"): log("delay_us = 0.1")})
        self.assertEqual(failures, ["comparator at hot: no run.log, so the run did not start"])
        self.assertIn("| delay_us | at most 0.15 us | failed | 0.1 |", text)

    def test_run_never_made_fails(self):
        _, _, failures = judge({("comparator", "cold"): log("delay_us = 0.1")})
        self.assertEqual(len(failures), 1)
        self.assertTrue(failures[0].startswith("comparator at hot:"))

    def test_garbled_or_non_finite_value_fails(self):
        for line in ("delay_us = 0.0x4", "delay_us = nan", "delay_us = "):
            text, misses, failures = judge({("comparator", "hot"): log(line), ("comparator", "cold"): log("delay_us = 0.1")})
            self.assertEqual(len(failures), 1, line)
            self.assertIn("delay_us", failures[0])
            self.assertEqual(misses, [])

    def test_ngspice_error_fails(self):
        _, _, failures = judge({("comparator", "hot"): log("Error: measure  r2  when(WHEN) : out of interval", "delay_us = 0.1"),
                                ("comparator", "cold"): log("delay_us = 0.1")})
        self.assertEqual(failures, ["comparator at hot: ngspice: Error: measure  r2  when(WHEN) : out of interval"])

    def test_figure_of_another_plot_keeps_its_name(self):
        text, misses, failures = judge({("comparator", "hot"): log("const.delay_us = 0.1"), ("comparator", "cold"): log("tran2.delay_us = 0.2")})
        self.assertEqual(failures, [])
        self.assertEqual(len(misses), 1)
        self.assertIn("comparator.delay_us at cold: 0.2", misses[0][0])

    def test_no_analysis_fails(self):
        _, _, failures = judge({("comparator", "hot"): "delay_us = 0.1\n", ("comparator", "cold"): log("delay_us = 0.1")})
        self.assertEqual(failures, ["comparator at hot: ngspice ran no analysis"])

    def test_missing_figure_fails(self):
        text, _, failures = judge({("comparator", "hot"): log("delay_us = 0.1", "idd_ua = 3"), ("comparator", "cold"): log("idd_ua = 3")})
        self.assertEqual(failures, ["comparator at cold: printed no delay_us"])
        self.assertIn("| delay_us | at most 0.15 us | 0.1 | missing |", text)

    def test_figure_of_a_row_that_no_run_printed_fails(self):
        _, _, failures = judge({("stability", "hot"): log("pm_deg = 50"), ("stability", "cold"): log("pm_deg = 50")}, benches=("stability",))
        self.assertEqual(failures, ["stability at hot: printed no ratio", "stability at cold: printed no ratio"])

    def test_fault_from_the_deck_or_signoff_fails(self):
        _, _, failures = judge({("comparator", "hot"): log("delay_us = 0.1", "comparator: the clock stalled"),
                                ("comparator", "cold"): log("delay_us = 0.1")},
                               faults={("comparator", "cold"): "ngspice: timestep too small; see run.log"})
        self.assertEqual(failures, ["comparator at hot: the deck reported 'comparator: the clock stalled'",
                                    "comparator at cold: signoff: ngspice: timestep too small; see run.log"])

    def test_signoff_output_names_void_runs_only(self):
        output = ("zin hot: phase_err_m2_deg=4.15, phase_err_m16_deg=5.62\n"
                  "pd cold: ngspice: singular matrix; see build/crossings/spec/pd/cold/run.log\n"
                  "row power_down, met on the schematic: 1.4 nA (at most 200) at cold\n")
        self.assertEqual(crossings.signoff_faults(output), {("pd", "cold"): "ngspice: singular matrix; see build/crossings/spec/pd/cold/run.log"})


class Sources(unittest.TestCase):
    def test_printed_names(self):
        deck = "title\n.control\nprint a b_us\n  print c tran1.d\n* print x\nprinted = 1\n.endc\n"
        self.assertEqual(crossings.printed_names(deck), ["a", "b_us", "c", "tran1.d"])

    def test_limits_and_crossings_come_from_the_configurations(self):
        config = crossings.read_config(crossings.CONFIG)
        own = tomllib.loads((ROOT / crossings.CONFIG).read_text())["corner"]
        self.assertEqual([corner["name"] for corner in config.crossings], [corner["name"] for corner in own])
        locked = tomllib.loads((ROOT / "signoff/gatmo.limits.toml").read_text())
        self.assertNotIn("tt", [corner["name"] for corner in config.crossings])
        for row in locked["spec"]:
            self.assertIn(row, config.rows)
        self.assertTrue(set(crossings.BENCHES) <= set(config.decks))
        commands = {bench["name"]: bench["command"].split()[-1]
                    for bench in tomllib.loads((ROOT / "signoff/gatmo.toml").read_text())["bench"] if "command" in bench}
        for bench in crossings.BENCHES:
            # a deck bench names its deck; a command bench runs a script of the project
            self.assertTrue((ROOT / (config.decks[bench] or commands[bench])).is_file(), bench)


if __name__ == "__main__":
    unittest.main()
