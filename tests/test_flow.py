import importlib.util
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)
ROUTE = f"logs/{flow.STAGE}/5_2_route.json"
DRC = f"reports/{flow.STAGE}/6_drc.lyrdb"
TIMING = f"reports/{flow.STAGE}/derated_timing.rpt"


def make_work(folder, route="route_clean.json", drc="drc_clean.lyrdb", timing="timing_clean.rpt"):
    work = Path(folder)
    for case, report in ((route, ROUTE), (drc, DRC), (timing, TIMING)):
        (work / report).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, work / report)
    return work


class Figures(unittest.TestCase):
    def test_clean_run(self):
        with tempfile.TemporaryDirectory() as folder:
            values = flow.figures(make_work(folder))
        self.assertEqual(values, {"route_violations": 0, "setup_slack_ns": 114.0715, "hold_slack_ns": 0.1984})

    def test_violations_add_up(self):
        with tempfile.TemporaryDirectory() as folder:
            work = make_work(folder, route="route_two_errors.json", drc="drc_five_items.lyrdb", timing="timing_antenna_nets.rpt")
            values = flow.figures(work)
        self.assertEqual(values["route_violations"], 10)

    def test_worst_corner_in_either_order(self):
        for timing in ("timing_slow_worst.rpt", "timing_fast_worst.rpt"):
            with tempfile.TemporaryDirectory() as folder:
                values = flow.figures(make_work(folder, timing=timing))
            self.assertEqual(values["setup_slack_ns"], -3.0, timing)
            self.assertEqual(values["hold_slack_ns"], -0.3, timing)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            work = make_work(folder, timing="timing_without_hold_fast.rpt")
            with self.assertRaises(flow.FlowError):
                flow.figures(work)

    def test_garbled_or_unconstrained_slack_fails(self):
        for value in ("garbled", "nan", "unconstrained", "inf"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(flow.FlowError, msg=value):
                    flow.figures(make_work(folder, timing=f"timing_setup_{value}.rpt"))

    def test_unknown_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(flow.FlowError):
                flow.figures(make_work(folder, timing="timing_sta_error.rpt"))

    def test_missing_reports_fail(self):
        for name in (ROUTE, DRC, TIMING):
            with tempfile.TemporaryDirectory() as folder:
                work = make_work(folder)
                (work / name).unlink()
                with self.assertRaises(flow.FlowError, msg=name):
                    flow.figures(work)

    def test_garbled_reports_fail(self):
        for changes in ({"route": "route_truncated.json"}, {"route": "route_without_drc_errors.json"},
                        {"drc": "drc_truncated.lyrdb"}, {"drc": "drc_without_categories.lyrdb"}):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(flow.FlowError, msg=changes):
                    flow.figures(make_work(folder, **changes))

    def test_failed_flow_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(flow.FlowError):
                flow.run_flow(Path(folder) / "flow", "/bin/false")


if __name__ == "__main__":
    unittest.main()
