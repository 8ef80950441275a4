import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/model"
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from agreement import errors  # noqa: E402


def ideal_figures(**changes):
    """Block figures of an ideal macro, whose period is exactly 2 Cplaced M dV/IB = M x 8 us."""
    figures = {"wake_delay_us": 9.0, "vth_hi_v": 0.7, "vth_lo_v": 0.3, "source_ua": 0.5, "sink_ua": 0.5,
               "cplaced_pf": 5.0, "cvin_pf": 0.0}
    figures.update({f"unit_gain_g{group}": 1.0 for group in model.GROUPS})
    figures.update({f"rs_k{code}_kohm": 0.0 for code in range(16)})
    figures.update({f"td_{edge}_m{m}_ns": 0.0 for edge in ("hi", "lo") for m in range(2, 17)})
    figures.update(changes)
    return figures


class Linearity(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(model.linearity({2: 16.8e-6, 16: 128e-6}, 8e-6), 5.0)
        self.assertAlmostEqual(model.linearity({2: 16e-6, 16: 121.6e-6}, 8e-6), 5.0)

    def test_factor_of_two_and_sign(self):
        self.assertAlmostEqual(model.linearity({4: 64e-6}, 8e-6), 100.0)
        self.assertAlmostEqual(model.linearity({4: 30.4e-6}, 8e-6), 5.0)

    def test_no_periods_fail(self):
        with self.assertRaises(model.BenchError):
            model.linearity({}, 8e-6)


class Agreement(unittest.TestCase):
    def test_each_code_in_both_orders(self):
        found = errors({2: 16.32e-6, 16: 128e-6}, {2: 16e-6, 16: 128e-6})
        self.assertAlmostEqual(found[2], 2.0)
        self.assertAlmostEqual(found[16], 0.0)
        found = errors({2: 16e-6, 16: 125.44e-6}, {2: 16e-6, 16: 128e-6})
        self.assertAlmostEqual(max(found.values()), 2.0)

    def test_missing_or_zero_period_fails(self):
        with self.assertRaises(model.BenchError):
            errors({2: 16e-6}, {2: 16e-6, 16: 128e-6})
        with self.assertRaises(model.BenchError):
            errors({2: 16e-6, 16: 128e-6}, {2: 16e-6, 16: 0.0})


class Logs(unittest.TestCase):
    def finished(self, case, names, code=0):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "block.sp"
            shutil.copy(CASES / case, deck.with_suffix(".log"))
            process = subprocess.Popen([sys.executable, "-c", f"raise SystemExit({code})"])
            return model.finish(process, deck, names)

    def test_last_value_is_read(self):
        self.assertEqual(self.finished("two_values.log", ["a"]), {"a": 2.5e-3})

    def test_missing_garbled_failed_or_crashed_runs_fail(self):
        for case, code in (("other_figure.log", 0), ("garbled.log", 0), ("measure_error.log", 0),
                           ("measure_failed.log", 0), ("one_value.log", 1)):
            with self.subTest(case=case, code=code), self.assertRaises(model.BenchError):
                self.finished(case, ["a"], code)


class Equation(unittest.TestCase):
    def periods(self, figures):
        with tempfile.TemporaryDirectory() as folder:
            setting = {"folder": Path(folder), "ib": 0.5e-6, "vref": 1.2}
            return model.simulate(setting, model.include(setting, figures))

    def test_ideal_macro_is_on_the_line(self):
        periods = self.periods(ideal_figures())
        self.assertEqual(sorted(periods), list(range(2, 17)))
        for m, period in periods.items():
            self.assertAlmostEqual(period, m * 8e-6, delta=1e-11)

    def test_step_delay_and_gain_terms(self):
        # 10 kohm takes 2 IB Rs = 10 mV off the 400 mV window; 100 ns on each comparator adds 4 x 100 ns
        periods = self.periods(ideal_figures(**{f"rs_k{code}_kohm": 10.0 for code in range(16)}))
        self.assertAlmostEqual(periods[2], 16e-6 * 0.975, delta=1e-11)
        delays = {f"td_{edge}_m{m}_ns": 100.0 for edge in ("hi", "lo") for m in range(2, 17)}
        periods = self.periods(ideal_figures(**delays))
        self.assertAlmostEqual(periods[16], 128e-6 + 0.4e-6, delta=1e-11)
        periods = self.periods(ideal_figures(unit_gain_g8=0.5))
        self.assertAlmostEqual(periods[9], 40e-6, delta=1e-11)


if __name__ == "__main__":
    unittest.main()
