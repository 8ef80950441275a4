import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
import trim_corners  # noqa: E402
from model import BenchError  # noqa: E402


class PeriodError(unittest.TestCase):
    def test_long_and_short_periods(self):
        self.assertAlmostEqual(trim.error_pct(100e-6, 116.16e-6), 1.0)
        self.assertAlmostEqual(trim.error_pct(100e-6, 115.84e-6), 1.0)
        self.assertAlmostEqual(trim.error_pct(0.0, 32e-6), 100.0)

    def test_missing_or_swapped_edges_fail(self):
        for rise2, rise3 in ((-1, 16e-6), (16e-6, -1), (32e-6, 16e-6), (16e-6, 16e-6)):
            with self.assertRaises(BenchError):
                trim.error_pct(rise2, rise3)


class Figures(unittest.TestCase):
    def test_last_value_read(self):
        text = "trim_code = 12\nnoise\ntrim_code = 30\ntrim_fail = 0\n"
        self.assertEqual(trim.named_figures(text, ("trim_code", "trim_fail")), {"trim_code": 30.0, "trim_fail": 0.0})

    def test_missing_or_garbled_fail(self):
        for text in ("trim_fail = 0\n", "trim_code = x1\ntrim_fail = 0\n", ""):
            with self.assertRaises(BenchError):
                trim.named_figures(text, ("trim_code", "trim_fail"))


class CornerRuns(unittest.TestCase):
    def write(self, folder, where, text):
        run = Path(folder) / "bench" / where
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)

    def test_runs_by_folder_and_count(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "tt", "trim_code = 29\ntrim_err_pct = 0.2\n")
            self.write(folder, "ss_cold", "trim_code = 47\ntrim_err_pct = 0.4\n")
            self.write(folder, "ff_hot", "trim_code = 12\n")
            runs = trim_corners.figures(folder, ("trim_code", "trim_err_pct"))
            self.assertEqual(runs["ss_cold"], {"trim_code": 47.0, "trim_err_pct": 0.4})
            self.assertEqual(sorted(trim_corners.complete(runs, ("trim_code", "trim_err_pct"), 2, "test")), ["ss_cold", "tt"])
            with self.assertRaises(trim_corners.RunError):
                trim_corners.complete(runs, ("trim_code", "trim_err_pct"), 3, "test")

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "tt", "trim_code = twelve\n")
            with self.assertRaises(trim_corners.RunError):
                trim_corners.figures(folder, ("trim_code",))


class Generated(unittest.TestCase):
    def test_trimdac_netlist_is_current(self):
        with tempfile.TemporaryDirectory() as folder:
            script = Path(folder) / "trimdac.py"
            script.write_text((ROOT / "circuits/trimdac.py").read_text())
            subprocess.run([sys.executable, str(script)], check=True)
            self.assertEqual((Path(folder) / "trimdac.spice").read_text(), (ROOT / "circuits/trimdac.spice").read_text())


if __name__ == "__main__":
    unittest.main()
