"""Checks of benches/mismatch.py on run folders with known answers."""
import importlib.util
import math
import statistics
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("mismatch", ROOT / "benches/mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)


def edges(dc):
    """Measure lines of an M = 16 run whose DC current into vin is dc·IB."""
    up, down = 65e-6 * (1 + dc), 65e-6 * (1 - dc)
    return [f"u2                  =  {100e-6:e}", f"g2                  =  {100e-6 + up:e}",
            f"u3                  =  {100e-6 + up + down:e}"]


def make_run(folder, samples, dc=None):
    for seed, values in samples.items():
        run = Path(folder) / "spec/osc" / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        lines = ["Doing analysis at TEMP = 27.000000"] + [f"{name} = {value}" for name, value in values.items()]
        # a small spread of DC current in every run, as in any mismatch run
        lines += edges((dc or {}).get(seed, 0.01 * (seed % 5 - 2))) if dc is not False else []
        (run / "run.log").write_text("\n".join(lines) + "\n")


class Mismatch(unittest.TestCase):
    def test_statistics_and_misses(self):
        ratios = {1: 7.9, 2: 8.1, 3: 7.5, 4: 8.6, 5: 8.0}
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, {seed: {"period_ratio": r, "ceq_ratio": r * 1.02} for seed, r in ratios.items()})
            text = mismatch.report(mismatch.read_run(folder), 7.52, 8.48, folder)
        self.assertIn(f"| mean of T16/T2 | {statistics.mean(ratios.values()):.4f}", text)
        self.assertIn(f"| sigma | {statistics.stdev(ratios.values()):.4f}", text)
        self.assertIn("| seeds outside 7.52 to 8.48 | 2 |", text)
        self.assertIn("- seed 3: T16/T2 = 7.5000", text)
        self.assertIn("- seed 4: T16/T2 = 8.6000", text)
        self.assertIn("explains 100% of the variance", text)

    def test_dc_current_from_the_ramp_times(self):
        ratios = {1: 7.9, 2: 8.1, 3: 7.6, 4: 8.7, 5: 8.0}
        dc = {1: 0.05, 2: -0.1, 3: 0.0, 4: 0.3, 5: -0.05}
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, {seed: {"period_ratio": r, "ceq_ratio": r} for seed, r in ratios.items()}, dc)
            text = mismatch.report(mismatch.read_run(folder), 7.52, 8.48, folder)
        rms = math.sqrt(statistics.mean(d * d for d in dc.values()))
        self.assertIn(f"| DC current into vin at M = 16, mean and rms (5 seeds) | {statistics.mean(dc.values()):+.3f}·IB, {rms:.3f}·IB |", text)
        self.assertIn("- seed 4: T16/T2 = 8.7000, DC current into vin +0.300·IB at M = 16", text)

    def test_ramp_times_missing_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, {seed: {"period_ratio": 8.0, "ceq_ratio": 8.0} for seed in range(1, 6)}, dc=False)
            with self.assertRaises(mismatch.RunError):
                mismatch.report(mismatch.read_run(folder), 7.52, 8.48, folder)

    def test_share_follows_the_capacitance_ratio(self):
        ratio = [7.8, 8.0, 8.2, 7.9, 8.1]
        self.assertAlmostEqual(mismatch.share_explained(ratio, [r * 1.03 for r in ratio]), 1.0)
        unrelated = [8.0, 7.8, 8.0, 8.2, 8.0]
        self.assertLess(mismatch.share_explained(ratio, unrelated), 0.2)
        self.assertAlmostEqual(mismatch.share_explained(ratio, unrelated), mismatch.share_explained(list(reversed(ratio)), list(reversed(unrelated))))

    def test_worst_seeds_in_order(self):
        ratios = {seed: 7.6 + 0.05 * ((seed * 7) % 12) for seed in range(1, 13)}
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, {seed: {"period_ratio": r, "ceq_ratio": r} for seed, r in ratios.items()})
            text = mismatch.report(mismatch.read_run(folder), 7.52, 8.48, folder)
        rows = [line for line in text.splitlines() if line.startswith("| ") and line[2].isdigit()]
        listed = [float(row.split("|")[2]) for row in rows]
        self.assertEqual(listed[:5], [round(r, 4) for r in sorted(ratios.values())[:5]])
        self.assertEqual(listed[-5:], [round(r, 4) for r in sorted(ratios.values())[-5:]])

    def test_broken_seed_is_a_miss_not_a_statistic(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, {1: {"period_ratio": 8.0, "ceq_ratio": 8.1}, 2: {"period_ratio": 7.9, "ceq_ratio": 8.0},
                              3: {"period_ratio": 8.1, "ceq_ratio": 8.2}, 4: {"period_ratio": 0.015, "ceq_ratio": 0.9},
                              5: {"period_m2_us": 16.0}})
            text = mismatch.report(mismatch.read_run(folder), 7.52, 8.48, folder)
        self.assertIn("| mean of T16/T2 | 8.0000", text)
        self.assertIn("| seeds that did not oscillate as measured (left out above) | 2 |", text)
        self.assertIn("- seed 4:", text)
        self.assertIn("- seed 5: no period ratio", text)

    def test_a_failed_measure_voids_the_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, {1: {"period_ratio": 8.0, "ceq_ratio": 8.1}, 2: {"period_ratio": 7.9, "ceq_ratio": 8.0},
                              3: {"period_ratio": 8.1, "ceq_ratio": 8.2}, 4: {"period_ratio": 7.0, "ceq_ratio": 7.0}})
            log = Path(folder) / "spec/osc/tt_sample_4/run.log"
            log.write_text("Error: measure  g3  when(WHEN) : out of interval\n" + log.read_text())
            text = mismatch.report(mismatch.read_run(folder), 7.52, 8.48, folder)
        self.assertIn("| seeds outside 7.52 to 8.48 | 0 |", text)
        self.assertIn("- seed 4: the run stopped with 'Error: measure  g3", text)

    def test_garbled_or_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, {1: {"period_ratio": "7.9x", "ceq_ratio": 8.0}})
            with self.assertRaises(mismatch.RunError):
                mismatch.read_run(folder)
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, {1: {"period_ratio": "nan", "ceq_ratio": 8.0}})
            with self.assertRaises(mismatch.RunError):
                mismatch.read_run(folder)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(mismatch.RunError):
                mismatch.read_run(folder)
            (Path(folder) / "spec/osc/tt_sample_1").mkdir(parents=True)
            with self.assertRaises(mismatch.RunError):
                mismatch.read_run(folder)

    def test_limits_come_from_the_lock(self):
        low, high = mismatch.limits()
        self.assertTrue(math.isclose(low, 7.52) and math.isclose(high, 8.48))


if __name__ == "__main__":
    unittest.main()
