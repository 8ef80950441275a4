import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import ROOT, BenchError, compose, corner, named_figures, start  # noqa: E402

SOURCES = ("rtl/gatmo_selftest.sv", "tb/selftest_cosim.sv")
FIGURES = ("rise1", "rise2", "rise3", "rise4", "rise5", "en_on", "code2_at", "code3_at", "done_at",
           "pass_end", "fail_code_end", "end_us")
TCLK = 250e-9
FOLLOW = 5 * TCLK  # sampling, edge detection and the check take four tester-clock cycles
WINDOW = 0.06
GUARD_COUNTS = 2  # the logic's guard band and the quantisation of each count, in half tester-clock cycles
# A measure that finds no crossing is expected, and its figure stays at -1
ERRORS = re.compile(r"^\s*(error|fatal)\b(?!: measure)|cosim.*(error|fail)", re.I | re.M)


def periods(run):
    """Periods at M = 2 and M = 3 between the edges that bound the self-test's two measurements."""
    return run["rise3"] - run["rise2"], run["rise5"] - run["rise4"]


def judge(run):
    """Each way the self-test's steps and verdict at codes 1 and 2 differ from the macro's own edges."""
    misses = []
    edges = [run[f"rise{n}"] for n in range(1, 6)]
    if run["en_on"] < 0:
        misses.append("the self-test never enabled the macro")
    if min(edges) < 0:
        misses.append(f"clk_out rose only {sum(edge >= 0 for edge in edges)} times")
        return misses

    period_m2, period_m3 = periods(run)
    deviation = abs(period_m3 / (1.5 * period_m2) - 1)
    band = GUARD_COUNTS * (TCLK / 2) * (1 / period_m2 + 1 / period_m3)
    failed_at = int(run["fail_code_end"]) if run["done_at"] >= 0 else 0

    # Edge 1 is found, 1 to 2 settles code 1, 2 to 3 measures it, 3 to 4 settles code 2 and 4 to 5 measures it
    steps = [(2, edges[2], "code2_at")] + ([(3, edges[4], "code3_at")] if failed_at == 0 else [])
    for code, edge, name in steps:
        if not edge <= run[name] <= edge + FOLLOW:
            misses.append(f"code {code} came at {run[name] * 1e6:.3f} us, not within "
                          f"{FOLLOW * 1e6:.2f} us of the edge at {edge * 1e6:.3f} us")

    if run["pass_end"] > 0:
        misses.append("the self-test passed before it reached code 15")
    if failed_at not in (0, 2):
        misses.append(f"the self-test failed code {failed_at}")
    elif failed_at == 2 and deviation < WINDOW - band:
        misses.append(f"code 2 failed at {100 * deviation:.2f}% off")
    elif failed_at == 0 and deviation > WINDOW + band:
        misses.append(f"code 2 passed at {100 * deviation:.2f}% off")
    return misses


def figures_of(text):
    return named_figures(text, FIGURES)


def main():
    try:
        setting = corner()
        folder = setting["folder"]
        folder.mkdir(parents=True, exist_ok=True)
        command = ["iverilog", "-g2012", "-o", "selftest_cosim.vvp", "-s", "selftest_cosim",
                   *[str(ROOT / name) for name in SOURCES]]
        built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if built.returncode or built.stdout.strip() or built.stderr.strip():
            raise BenchError(f"iverilog exit {built.returncode}: {(built.stdout + built.stderr)[-1500:]}")

        deck = compose(setting, "cosim", top=["circuits/gatmo.spice"])
        code = start(setting, deck).wait()
        text = deck.with_suffix(".log").read_text()
        errors = ERRORS.findall(text)
        if code or errors:
            raise BenchError(f"ngspice exit {code}, {len(errors)} error lines; see {deck.with_suffix('.log')}")
        run = figures_of(text)
    except (BenchError, OSError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1

    misses = judge(run)
    for miss in misses:
        print(f"cosim: {miss}", file=sys.stderr)
    if min(run[f"rise{n}"] for n in range(1, 6)) >= 0:
        period_m2, period_m3 = periods(run)
        print(f"period_m2_us = {period_m2 * 1e6:.5g}")
        print(f"period_m3_us = {period_m3 * 1e6:.5g}")
        print(f"ratio_m3 = {period_m3 / period_m2:.5g}")
    print(f"failures = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
