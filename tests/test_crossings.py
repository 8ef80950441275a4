import importlib.util
import shutil
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/crossings"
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
    for (bench, crossing), case in logs.items():
        run = Path(folder) / "spec" / bench / crossing
        run.mkdir(parents=True)
        if case is not None:
            shutil.copy(CASES / f"{case}.log", run / "run.log")


def judge(logs, benches=("comparator",), faults=None, pending=()):
    with tempfile.TemporaryDirectory() as folder:
        make_runs(folder, logs)
        runs = crossings.collect(folder, benches, ["hot", "cold"], faults or {})
    return crossings.report(runs, CONFIG, list(pending), "signoff sim ...", {"schematic"})


class Table(unittest.TestCase):
    def test_known_figures_give_the_known_table_and_misses(self):
        text, misses, failures = judge({("comparator", "hot"): "known_hot", ("comparator", "cold"): "known_cold"})
        self.assertIn("| Figure | Limit | hot | cold |", text)
        self.assertIn("| delay_us | at most 0.15 us | 0.04 | **0.2** |", text)
        self.assertIn("| idd_ua |  | 2.9 | 3.1 |", text)
        self.assertIn("| cold | ff | 1.98 | -40 | high |", text)
        self.assertEqual(misses, [("comparator.delay_us at cold: 0.2 against at most 0.15 us (row delay)", True)])
        self.assertEqual(failures, [])
        self.assertNotIn("t_in", text)

    def test_pending_and_stretch_misses_gate_nothing(self):
        _, misses, _ = judge({("comparator", "hot"): "delay_0.2", ("comparator", "cold"): "delay_0.1"},
                             pending=["delay"])
        self.assertEqual(misses, [("comparator.delay_us at hot: 0.2 against at most 0.15 us (row delay, on the pending list)", False)])

    def test_worst_in_both_orders(self):
        high, low, window = {"max": 4}, {"min": 4}, {"min": 7.52, "max": 8.48}
        for values in ([3.0, 5.0], [5.0, 3.0]):
            self.assertEqual(crossings.worst(values, high), 5.0)
            self.assertEqual(crossings.worst(values, low), 3.0)
        for values in ([7.4, 8.5], [8.5, 7.4]):
            self.assertEqual(crossings.worst(values, window), 7.4)
        for order in ("pm_50_then_40", "pm_40_then_50"):
            text, misses, _ = judge({("stability", "hot"): order, ("stability", "cold"): "pm_60"},
                                    benches=("stability",))
            self.assertIn("| pm_deg | at least 45 deg | **40 to 50** | 60 |", text)
            self.assertEqual([line for line, _ in misses], ["stability.pm_deg at hot: 40 against at least 45 deg (row margin)"])

    def test_negative_value_under_a_lone_max_is_a_miss(self):
        _, misses, _ = judge({("comparator", "hot"): "delay_negative", ("comparator", "cold"): "delay_0.1"})
        self.assertEqual(len(misses), 1)


class Failures(unittest.TestCase):
    def test_missing_log_fails(self):
        text, _, failures = judge({("comparator", "hot"): None, ("comparator", "cold"): "delay_0.1"})
        self.assertEqual(failures, ["comparator at hot: no run.log, so the run did not start"])
        self.assertIn("| delay_us | at most 0.15 us | failed | 0.1 |", text)

    def test_run_never_made_fails(self):
        _, _, failures = judge({("comparator", "cold"): "delay_0.1"})
        self.assertEqual(len(failures), 1)
        self.assertTrue(failures[0].startswith("comparator at hot:"))

    def test_garbled_or_non_finite_value_fails(self):
        for case in ("delay_garbled", "delay_nan", "delay_empty"):
            text, misses, failures = judge({("comparator", "hot"): case, ("comparator", "cold"): "delay_0.1"})
            self.assertEqual(len(failures), 1, case)
            self.assertIn("delay_us", failures[0])
            self.assertEqual(misses, [])

    def test_ngspice_error_fails(self):
        _, _, failures = judge({("comparator", "hot"): "measure_error", ("comparator", "cold"): "delay_0.1"})
        self.assertEqual(failures, ["comparator at hot: ngspice: Error: measure  r2  when(WHEN) : out of interval"])

    def test_figure_of_another_plot_keeps_its_name(self):
        text, misses, failures = judge({("comparator", "hot"): "delay_of_const_plot", ("comparator", "cold"): "delay_of_tran2_plot"})
        self.assertEqual(failures, [])
        self.assertEqual(len(misses), 1)
        self.assertIn("comparator.delay_us at cold: 0.2", misses[0][0])

    def test_no_analysis_fails(self):
        _, _, failures = judge({("comparator", "hot"): "no_analysis", ("comparator", "cold"): "delay_0.1"})
        self.assertEqual(failures, ["comparator at hot: ngspice ran no analysis"])

    def test_missing_figure_fails(self):
        text, _, failures = judge({("comparator", "hot"): "delay_and_idd", ("comparator", "cold"): "idd_only"})
        self.assertEqual(failures, ["comparator at cold: printed no delay_us"])
        self.assertIn("| delay_us | at most 0.15 us | 0.1 | missing |", text)

    def test_figure_of_a_row_that_no_run_printed_fails(self):
        _, _, failures = judge({("stability", "hot"): "pm_without_ratio", ("stability", "cold"): "pm_without_ratio"}, benches=("stability",))
        self.assertEqual(failures, ["stability at hot: printed no ratio", "stability at cold: printed no ratio"])

    def test_fault_from_the_deck_or_signoff_fails(self):
        _, _, failures = judge({("comparator", "hot"): "deck_fault", ("comparator", "cold"): "delay_0.1"},
                               faults={("comparator", "cold"): "ngspice: timestep too small; see run.log"})
        self.assertEqual(failures, ["comparator at hot: the deck reported 'comparator: the clock stalled'",
                                    "comparator at cold: signoff: ngspice: timestep too small; see run.log"])

    def test_signoff_output_names_void_runs_only(self):
        output = (CASES / "signoff_output.txt").read_text()
        self.assertEqual(crossings.signoff_faults(output), {("pd", "cold"): "ngspice: singular matrix; see build/crossings/spec/pd/cold/run.log"})


class Sources(unittest.TestCase):
    def test_printed_names(self):
        deck = (CASES / "print_commands.sp").read_text()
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
