"""Checks of benches/mismatch.py on run folders with known answers."""
import importlib.util
import math
import statistics
import tempfile
import unittest
from pathlib import Path

from runfolders import make_run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/mismatch"
SPEC = importlib.util.spec_from_file_location("mismatch", ROOT / "benches/mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)


def report_of(case):
    with tempfile.TemporaryDirectory() as folder:
        make_run(folder, CASES / case, "osc")
        return mismatch.report(mismatch.read_run(folder), 7.52, 8.48, folder)


class Mismatch(unittest.TestCase):
    def test_statistics_and_misses(self):
        ratios = {1: 7.9, 2: 8.1, 3: 7.5, 4: 8.6, 5: 8.0}
        text = report_of("two_misses")
        self.assertIn(f"| mean of T16/T2 | {statistics.mean(ratios.values()):.4f}", text)
        self.assertIn(f"| sigma | {statistics.stdev(ratios.values()):.4f}", text)
        self.assertIn("| seeds outside 7.52 to 8.48 | 2 |", text)
        self.assertIn("- seed 3: T16/T2 = 7.5000", text)
        self.assertIn("- seed 4: T16/T2 = 8.6000", text)
        self.assertIn("explains 100% of the variance", text)

    def test_dc_current_from_the_ramp_times(self):
        # each log splits a 130 us period at M = 16 into 65 us (1 + dc) up and 65 us (1 - dc) down
        dc = {1: 0.05, 2: -0.1, 3: 0.0, 4: 0.3, 5: -0.05}
        text = report_of("dc_current")
        rms = math.sqrt(statistics.mean(d * d for d in dc.values()))
        self.assertIn(f"| DC current into vin at M = 16, mean and rms (5 seeds) | {statistics.mean(dc.values()):+.3f}·IB, {rms:.3f}·IB |", text)
        self.assertIn("- seed 4: T16/T2 = 8.7000, DC current into vin +0.300·IB at M = 16", text)

    def test_ramp_times_missing_fail(self):
        with self.assertRaises(mismatch.RunError):
            report_of("no_ramp_times")

    def test_share_follows_the_capacitance_ratio(self):
        ratio = [7.8, 8.0, 8.2, 7.9, 8.1]
        self.assertAlmostEqual(mismatch.share_explained(ratio, [r * 1.03 for r in ratio]), 1.0)
        unrelated = [8.0, 7.8, 8.0, 8.2, 8.0]
        self.assertLess(mismatch.share_explained(ratio, unrelated), 0.2)
        self.assertAlmostEqual(mismatch.share_explained(ratio, unrelated), mismatch.share_explained(list(reversed(ratio)), list(reversed(unrelated))))

    def test_worst_seeds_in_order(self):
        ratios = {seed: 7.6 + 0.05 * ((seed * 7) % 12) for seed in range(1, 13)}
        text = report_of("twelve_seeds")
        rows = [line for line in text.splitlines() if line.startswith("| ") and line[2].isdigit()]
        listed = [float(row.split("|")[2]) for row in rows]
        self.assertEqual(listed[:5], [round(r, 4) for r in sorted(ratios.values())[:5]])
        self.assertEqual(listed[-5:], [round(r, 4) for r in sorted(ratios.values())[-5:]])

    def test_broken_seed_is_a_miss_not_a_statistic(self):
        text = report_of("broken_seeds")
        self.assertIn("| mean of T16/T2 | 8.0000", text)
        self.assertIn("| seeds that did not oscillate as measured (left out above) | 2 |", text)
        self.assertIn("- seed 4:", text)
        self.assertIn("- seed 5: no period ratio", text)

    def test_a_failed_measure_voids_the_sample(self):
        text = report_of("failed_measure")
        self.assertIn("| seeds outside 7.52 to 8.48 | 0 |", text)
        self.assertIn("- seed 4: the run stopped with 'Error: measure  g3", text)

    def test_garbled_or_missing_input_fails(self):
        for case in ("garbled_ratio", "non_finite_ratio"):
            with tempfile.TemporaryDirectory() as folder:
                make_run(folder, CASES / case, "osc")
                with self.assertRaises(mismatch.RunError, msg=case):
                    mismatch.read_run(folder)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(mismatch.RunError):
                mismatch.read_run(folder)
            (Path(folder) / "spec/osc/tt_sample_1").mkdir(parents=True)
            with self.assertRaises(mismatch.RunError):
                mismatch.read_run(folder)

    def test_other_figures(self):
        # T(M=2) 16, 16, 16, 16.4 and 15.8 us; supply 70, 81, 75, 79.9 and 80.5 uA; M = 2 ramps split by
        # 0.02, -0.04, 0, 0.1 and -0.08; T(M=16) passes, fails, depends on the clock's phase, passes, passes
        text = report_of("other_figures")
        self.assertIn("| DC current into vin at M = 2, mean and rms (5 seeds) | +0.000·IB, 0.061·IB |", text)
        self.assertIn("| T(M=2), mean and sigma | 16.040 us, 1.37% |", text)
        self.assertIn("| T(M=2), lowest and highest | 15.800 us (-1.5%), 16.400 us (+2.2%) |", text)
        self.assertIn("| supply current at M = 16, lowest and highest | 70.00 uA, 81.00 uA |", text)
        self.assertIn("| seeds over 80 uA at M = 16 | 2 |", text)
        self.assertIn("| seeds the self-test fails at M = 16, at every clock phase | 1 |", text)
        self.assertIn("| seeds the self-test passes or fails by the clock's phase | 1 |", text)
        self.assertIn("explain 100% of the variance of ln T(M=2)", text)

    def test_selftest_inequality(self):
        # N(1) = 128: code 15 passes from N(15) = 972 to 1075 counts, 121.5 to 134.375 us
        self.assertTrue(mismatch.selftest_passes(16.0, 128.0))
        self.assertTrue(mismatch.selftest_passes(16.0, 134.375))
        self.assertFalse(mismatch.selftest_passes(16.0, 134.5))
        self.assertIsNone(mismatch.selftest_passes(16.0, 134.4375))
        self.assertFalse(mismatch.selftest_passes(16.0, 121.0))
        self.assertTrue(mismatch.selftest_passes(16.0, 121.5))
        self.assertFalse(mismatch.selftest_passes(128.0, 16.0))

    def test_limits_come_from_the_lock(self):
        low, high = mismatch.limits()
        self.assertTrue(math.isclose(low, 7.52) and math.isclose(high, 8.48))


if __name__ == "__main__":
    unittest.main()
