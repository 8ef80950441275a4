import importlib.util
import json
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CATEGORY = "<category><name>m1.1</name><description>m1.1 : min. m1 width</description></category>"
ITEM = "<item><category>'m1.1'</category><cell>gatmo_selftest</cell><values><value>box: (0,0;1,1)</value></values></item>"


def make_work(folder, route=0, drc=0, timing=None):
    work = Path(folder)
    logs = work / "logs" / flow.STAGE
    reports = work / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 40,
                                                     "detailedroute__route__drc_errors": route}))
    (reports / "6_drc.lyrdb").write_text(
        '<?xml version="1.0" encoding="utf-8"?>\n<report-database><top-cell>gatmo_selftest</top-cell>'
        f"<categories>{CATEGORY}</categories><items>{ITEM * drc}</items></report-database>\n")
    if timing is None:
        timing = "setup slow 114.0715\nhold slow 1.0349\nsetup fast 121.6697\nhold fast 0.1984\nantenna_nets 0\n"
    (reports / "derated_timing.rpt").write_text(timing)
    return work


class Figures(unittest.TestCase):
    def test_clean_run(self):
        with tempfile.TemporaryDirectory() as folder:
            values = flow.figures(make_work(folder))
        self.assertEqual(values, {"route_violations": 0, "setup_slack_ns": 114.0715, "hold_slack_ns": 0.1984})

    def test_violations_add_up(self):
        timing = "setup slow 1\nhold slow 1\nsetup fast 1\nhold fast 1\nantenna_nets 3\n"
        with tempfile.TemporaryDirectory() as folder:
            values = flow.figures(make_work(folder, route=2, drc=5, timing=timing))
        self.assertEqual(values["route_violations"], 10)

    def test_worst_corner_in_either_order(self):
        for slow, fast in ((-0.3, 0.2), (0.2, -0.3)):
            timing = f"setup slow {slow * 10}\nhold slow {slow}\nsetup fast {fast * 10}\nhold fast {fast}\nantenna_nets 0\n"
            with tempfile.TemporaryDirectory() as folder:
                values = flow.figures(make_work(folder, timing=timing))
            self.assertEqual(values["setup_slack_ns"], -3.0)
            self.assertEqual(values["hold_slack_ns"], -0.3)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            work = make_work(folder, timing="setup slow 100\nhold slow 1\nsetup fast 100\nantenna_nets 0\n")
            with self.assertRaises(flow.FlowError):
                flow.figures(work)

    def test_garbled_or_unconstrained_slack_fails(self):
        for value in ("1.2x", "nan", "100000000000000000000.0000", "inf"):
            timing = f"setup slow {value}\nhold slow 1\nsetup fast 100\nhold fast 1\nantenna_nets 0\n"
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(flow.FlowError, msg=value):
                    flow.figures(make_work(folder, timing=timing))

    def test_unknown_line_fails(self):
        timing = "setup slow 100\nhold slow 1\nsetup fast 100\nhold fast 1\nantenna_nets 0\nError: STA-1234\n"
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(flow.FlowError):
                flow.figures(make_work(folder, timing=timing))

    def test_missing_reports_fail(self):
        for name in ("logs/{}/5_2_route.json", "reports/{}/6_drc.lyrdb", "reports/{}/derated_timing.rpt"):
            with tempfile.TemporaryDirectory() as folder:
                work = make_work(folder)
                (work / name.format(flow.STAGE)).unlink()
                with self.assertRaises(flow.FlowError, msg=name):
                    flow.figures(work)

    def test_garbled_reports_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            work = make_work(folder)
            (work / "logs" / flow.STAGE / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
            with self.assertRaises(flow.FlowError):
                flow.figures(work)
        with tempfile.TemporaryDirectory() as folder:
            work = make_work(folder)
            (work / "logs" / flow.STAGE / "5_2_route.json").write_text('{"detailedroute__route__wirelength": 18606}')
            with self.assertRaises(flow.FlowError):
                flow.figures(work)
        with tempfile.TemporaryDirectory() as folder:
            work = make_work(folder)
            (work / "reports" / flow.STAGE / "6_drc.lyrdb").write_text("<report-database><items>")
            with self.assertRaises(flow.FlowError):
                flow.figures(work)
        with tempfile.TemporaryDirectory() as folder:
            work = make_work(folder)
            (work / "reports" / flow.STAGE / "6_drc.lyrdb").write_text(
                "<report-database><top-cell>gatmo_selftest</top-cell><categories/><items/></report-database>")
            with self.assertRaises(flow.FlowError):
                flow.figures(work)

    def test_failed_flow_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(flow.FlowError):
                flow.run_flow(Path(folder) / "flow", "/bin/false")


if __name__ == "__main__":
    unittest.main()
