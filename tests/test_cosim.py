import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cosim"
sys.path.insert(0, str(ROOT / "benches"))
import cosim  # noqa: E402
from model import BenchError  # noqa: E402


def run(ratio=1.5, **changes):
    """Figures of the healthy cosim run in seconds (M = 2 at 16.5 us), with code 2 at ratio times that period."""
    figures = cosim.figures_of((CASES / "healthy.log").read_text())
    figures["rise5"] = figures["rise4"] + ratio * 16.5e-6
    figures["code3_at"] = figures["rise5"] + 0.6e-6
    figures.update(changes)
    return figures


def failed_at_code_2(ratio):
    figures = run(ratio)
    return run(ratio, code3_at=-1, done_at=figures["rise5"] + 0.7e-6, fail_code_end=2)


class Judge(unittest.TestCase):
    def test_healthy_macro(self):
        self.assertEqual(cosim.judge(run()), [])

    def test_code_off_must_fail_either_way(self):
        self.assertEqual(cosim.judge(failed_at_code_2(1.5 * 1.1)), [])
        self.assertEqual(cosim.judge(failed_at_code_2(1.5 * 0.9)), [])
        self.assertEqual(len(cosim.judge(run(1.5 * 1.1))), 1)
        self.assertEqual(len(cosim.judge(run(1.5 * 0.9))), 1)

    def test_code_near_must_pass(self):
        self.assertEqual(cosim.judge(run(1.5 * 1.02)), [])
        self.assertEqual(len(cosim.judge(failed_at_code_2(1.5 * 1.02))), 1)
        self.assertEqual(len(cosim.judge(failed_at_code_2(1.5))), 1)

    def test_factor_of_two_in_the_ratio(self):
        self.assertEqual(len(cosim.judge(run(3.0))), 1)
        self.assertEqual(len(cosim.judge(run(0.75))), 1)

    def test_code_changes_follow_the_edges(self):
        figures = run()
        self.assertEqual(len(cosim.judge(run(code2_at=figures["rise3"] + 2e-6))), 1)
        self.assertEqual(len(cosim.judge(run(code2_at=figures["rise3"] - 0.1e-6))), 1)
        self.assertEqual(len(cosim.judge(run(code3_at=-1))), 1)
        self.assertEqual(len(cosim.judge(run(code2_at=figures["rise2"] + 0.6e-6))), 1)

    def test_wrong_outcomes(self):
        self.assertEqual(len(cosim.judge(run(done_at=40e-6, fail_code_end=1))), 1)
        self.assertEqual(len(cosim.judge(run(pass_end=1))), 1)
        self.assertEqual(len(cosim.judge(run(en_on=-1))), 1)

    def test_missing_edges_fail(self):
        self.assertTrue(cosim.judge(run(rise5=-1)))
        self.assertTrue(cosim.judge(run(rise1=-1, rise2=-1, rise3=-1, rise4=-1, rise5=-1)))


class Figures(unittest.TestCase):
    def test_reads_every_figure(self):
        self.assertEqual(cosim.figures_of((CASES / "healthy.log").read_text())["rise3"], 53e-6)

    def test_missing_or_garbled_figure_fails(self):
        for case in ("without_done_at.log", "garbled_end.log"):
            with self.assertRaises(BenchError, msg=case):
                cosim.figures_of((CASES / case).read_text())


if __name__ == "__main__":
    unittest.main()
