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
               "cplaced_pf": 5.0, "cwiring_pf": 0.0, "cvin_pf": 0.0}
    figures.update({f"out2_gain_k{code}": float(code) for code in model.CODES})
    figures.update({f"out2_offset_k{code}_na": 0.0 for code in model.CODES})
    figures.update({f"rs_k{code}_kohm": 0.0 for code in range(16)})
    figures.update({f"trim_factor_c{code}": 1.0 for code in model.TRIM_CODES})
    figures.update({f"{name}_{edge}_m{m}_{unit}": 0.0 for name, unit in (("td", "ns"), ("qc", "fc"))
                    for edge in ("hi", "lo") for m in range(2, 17)})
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


class Mirror(unittest.TestCase):
    def test_gain_and_standing_current(self):
        gain, current = model.mirror_figures(15, 1.5e-6 + 20e-9, 20e-9, -1.5e-6 + 20e-9, 1e-7)
        self.assertAlmostEqual(gain, 15.0)
        self.assertAlmostEqual(current, 20e-9)

    def test_swapped_ends_half_swing_or_no_swing_fail(self):
        for case in ((-1.5e-6, 0.0, 1.5e-6, 1e-7), (1.5e-6, 0.0, -1.5e-6, 0.5e-7), (1.5e-6, 0.0, -1.5e-6, 0.0)):
            with self.subTest(case=case), self.assertRaises(model.BenchError):
                model.mirror_figures(15, *case)


class ComparatorCharge(unittest.TestCase):
    def test_excess_over_the_linear_load_on_both_taps(self):
        # 10 nA of linear load over 1 us is 10 fC, so 12 fC in all leaves 2 fC, slowing vin on either ramp
        self.assertAlmostEqual(model.comparator_charge("hi", 3e-6, 10e-9, 12e-15, 2e-6), 2e-15, delta=1e-20)
        self.assertAlmostEqual(model.comparator_charge("lo", 3e-6, -10e-9, -12e-15, 2e-6), 2e-15, delta=1e-20)
        self.assertAlmostEqual(model.comparator_charge("hi", 3e-6, 10e-9, 9e-15, 2e-6), -1e-15, delta=1e-20)

    def test_wrong_direction_order_or_edge_fails(self):
        for case in (("hi", 3e-6, -10e-9, -12e-15, 2e-6), ("lo", 3e-6, 10e-9, 12e-15, 2e-6),
                     ("hi", 2e-6, 10e-9, 12e-15, 3e-6), ("mid", 3e-6, 10e-9, 12e-15, 2e-6)):
            with self.subTest(case=case), self.assertRaises(model.BenchError):
                model.comparator_charge(*case)


class Wiring(unittest.TestCase):
    def test_only_capacitors_between_the_plates(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(".subckt cmult vdd vss vin\nC1 vin x 29f\nC2 x\n+ vin 1e-15\nC3 vin vss 5f\n"
                               "C4 vinb x 3f\nX9 vin x sky130_fd_pr__cap_mim_m3_1 w=50 l=50\n.ends\n"
                               ".subckt other vin x\nC5 vin x 7f\n.ends\n")
            self.assertEqual(model.wiring_lines(netlist), ["cwiring0 wtop 0 29f", "cwiring1 wtop 0 1e-15"])

    def test_netlist_without_cmult_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(".subckt other vin x\nC5 vin x 7f\n.ends\n")
            with self.assertRaises(model.BenchError):
                model.wiring_lines(netlist)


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


class TrimCurrents(unittest.TestCase):
    @staticmethod
    def log(currents):
        return "".join(f"trim code {code}: {value:.6E} A\n" for code, value in currents.items())

    def test_every_code_in_order_and_out_of_order(self):
        currents = {code: 4e-7 * (1 + code / 64) for code in model.TRIM_CODES}
        found = model.trim_currents("ngspice header\n" + self.log(currents))
        self.assertAlmostEqual(found[63] / found[0], 127 / 64, places=5)
        shuffled = dict(sorted(currents.items(), reverse=True))
        self.assertEqual(model.trim_currents(self.log(shuffled)), found)

    def test_missing_garbled_or_dead_codes_fail(self):
        currents = {code: 5e-7 for code in model.TRIM_CODES}
        short = dict(currents)
        del short[40]
        for text in (self.log(short), self.log(currents).replace("5.000000E-07 A\ntrim code 7", "5.0x0E-07 A\ntrim code 7"),
                     self.log({**currents, 12: 0.0}), self.log({**currents, 12: -5e-7}), ""):
            with self.assertRaises(model.BenchError):
                model.trim_currents(text)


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
        periods = self.periods(ideal_figures(out2_gain_k8=3.5))
        self.assertAlmostEqual(periods[9], 36e-6, delta=1e-11)

    def test_wiring_standing_current_and_comparator_charge(self):
        # wiring between the plates is multiplied with Cplaced: 5.05 pF x 2 at M = 2
        periods = self.periods(ideal_figures(cwiring_pf=0.05))
        self.assertAlmostEqual(periods[2], 16.16e-6, delta=1e-11)
        # 50 nA from Out2 into vin: 8 us x 0.5/0.55 up and 8 us x 0.5/0.45 down at M = 16
        periods = self.periods(ideal_figures(out2_offset_k15_na=50.0))
        self.assertAlmostEqual(periods[16], 32e-6 / 0.55 + 32e-6 / 0.45, delta=1e-11)
        # 10 fC at each tap, carried both ways by 0.5 uA: 4 x 20 ns
        charges = {f"qc_{edge}_m2_fc": 10.0 for edge in ("hi", "lo")}
        periods = self.periods(ideal_figures(**charges))
        self.assertAlmostEqual(periods[2], 16.08e-6, delta=1e-11)
        self.assertAlmostEqual(periods[3], 24e-6, delta=1e-11)


if __name__ == "__main__":
    unittest.main()
