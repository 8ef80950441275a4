import contextlib
import importlib.util
import io
import re
import shutil
import tempfile
import unittest
from pathlib import Path

from runfolders import make_run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/offset"
SPEC = importlib.util.spec_from_file_location("offset", ROOT / "benches/offset.py")
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)
OUT1, OUT2 = 0.9, 15.0  # standing currents at K = 15 in every case, uA


def report_of(case):
    with tempfile.TemporaryDirectory() as folder:
        make_run(folder, CASES / case, "offset")
        return offset.report(offset.read_run(folder), folder, offset.ib_ua())


def shares(text):
    return {name: float(value) for name, value in re.findall(r"^\| (.+) \| (-?[\d.]+)% \|$", text, re.M)}


class KnownAnswers(unittest.TestCase):
    # The logs cannot tell one unit's error from the opposite error in the rest of its half, so
    # offset.py measures each unit against its half's current-weighted mean. A lone error is then
    # spread over the half in proportion to current, and the shares below follow from that.
    def assert_shares(self, found, expected):
        self.assertEqual(len(found), 11)
        for name, value in found.items():
            self.assertAlmostEqual(value, 100 * expected.get(name, 0), delta=0.5, msg=name)

    def test_out1_n_error(self):
        # N Out2 scaled by 0.99 to 1.03 with Out1 held, the P half exact
        expected = {"Out1 n": OUT2 / (OUT1 + OUT2)}
        expected.update({f"Out2 group {group} n": OUT1 / (OUT1 + OUT2) * group / OUT2 for group in (1, 2, 4, 8)})
        self.assert_shares(shares(report_of("out1_n_error")), expected)

    def test_group_8_p_error(self):
        # P group 8 scaled by 0.97 to 1.02, every other unit exact
        expected = {"Out1 p": OUT2 / (OUT1 + OUT2), "Out2 group 8 p": 1 - 8 / (OUT1 + OUT2)}
        expected.update({f"Out2 group {group} p": -group / (OUT1 + OUT2) for group in (1, 2, 4)})
        self.assert_shares(shares(report_of("group_8_p_error")), expected)

    def test_mean_rms_and_largest(self):
        # delta at K = 1 is 0.02, -0.02, 0, 0.04 and -0.06, at K = 15 fifteen times that, so the
        # means are -0.004 and -0.06 and the rms values sqrt(0.0012) and sqrt(0.27)
        text = report_of("out1_n_error")
        self.assertIn("| current into vin, mean (IB) | -0.0040 | -0.0600 |", text)
        self.assertIn("| current into vin, rms (IB) | 0.0346 | 0.5196 |", text)
        self.assertIn("| current into vin, largest (IB) | -0.0600 | -0.9000 |", text)
        self.assertIn("| NMOS Out2, mean (sigma) (uA) | 1.002 (0.019) | 15.030 (0.289) |", text)

    def test_gain(self):
        # Out2 n is s·K uA for s = 0.99, 1.01, 1, 0.98 and 1.03, Out2 p is K uA and Out1 0.9 uA, so
        # the gain a unit is (1 + s)/1.8 at both codes: mean 1.1122, sigma 0.019235/2.002 = 0.96%,
        # and (1 + 15·gain)/(1 + gain) has a sigma of 0.40%
        text = report_of("out1_n_error")
        self.assertIn("| Out2 to Out1 gain a unit, mean (sigma) | 1.1122 (0.96%) | 1.1122 (0.96%) |", text)
        self.assertIn("has a sigma of 0.40% over the seeds.", text)


class Failures(unittest.TestCase):
    def failure(self, folder):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), self.assertRaises(SystemExit) as caught:
            offset.main(["offset.py", str(folder)])
        self.assertEqual(printed.getvalue(), "")
        return str(caught.exception)

    def test_broken_sample_fails(self):
        for case, reason in (("missing_figure", "no out1_p_k15_ua"), ("unreadable_value", "unreadable value"),
                             ("non_finite_value", "non-finite value"), ("error_line", "Error: measure")):
            with self.subTest(case), tempfile.TemporaryDirectory() as folder:
                make_run(folder, CASES / "out1_n_error", "offset")
                shutil.copy(CASES / f"broken/{case}.log", Path(folder) / "spec/offset/tt_sample_3/run.log")
                self.assertIn(reason, self.failure(folder))

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertIn("no offset samples", self.failure(folder))
            (Path(folder) / "spec/offset").mkdir(parents=True)
            self.assertIn("no offset samples", self.failure(folder))


class Deck(unittest.TestCase):
    def test_measured_devices_are_in_the_netlist(self):
        measured = set(re.findall(r"@m\.xdut\.xout\.(\w+)\.", (ROOT / "benches/offset.sp").read_text()))
        devices = {line.split()[0] for line in (ROOT / "circuits/out_mirror.spice").read_text().splitlines() if line.startswith("x")}
        self.assertEqual(measured - devices, set())


if __name__ == "__main__":
    unittest.main()
