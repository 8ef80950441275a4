import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import ROOT, BenchError, compose, corner, extract, include, named_figures, run, start  # noqa: E402

TARGET = 16e-6
COSIM_SOURCES = ("rtl/gatmo_selftest.sv", "tb/trim_cosim.sv")
MODEL_SOURCES = ("rtl/gatmo_selftest.sv", "rtl/gatmo_model.sv", "tb/trim_search_tb.sv")
COSIM_FIGURES = ("done_at", "trim_rise2", "trim_rise3", "code_end", "fail_end", "end_us")
# A measure that finds no crossing is expected, and its figure stays at -1
ERRORS = re.compile(r"^\s*(error|fatal)\b(?!: measure)|cosim.*(error|fail)", re.I | re.M)


def error_pct(rise2, rise3):
    """The trimmed period between two rising edges against 16 us, in percent."""
    if min(rise2, rise3) < 0 or rise3 <= rise2:
        raise BenchError(f"no trimmed period between edges at {rise2:.6g} and {rise3:.6g} s")
    return 100 * abs((rise3 - rise2) / TARGET - 1)


def build(folder, sources, top, output, include_dir=None):
    command = ["iverilog", "-g2012", "-o", output, "-s", top, *([f"-I{include_dir}"] if include_dir else []),
               *[str(ROOT / name) for name in sources]]
    built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if built.returncode or re.search(r"(?i)\b(error|sorry)\b", built.stdout + built.stderr):
        raise BenchError(f"iverilog exit {built.returncode}: {(built.stdout + built.stderr)[-1500:]}")


def transistor_search(setting):
    """The whole search through d_cosim on the transistor macro: code, trimmed error and search time."""
    folder = setting["folder"]
    build(folder, COSIM_SOURCES, "trim_cosim", "trim_cosim.vvp")
    deck = compose(setting, "trim", top=["circuits/gatmo.spice"], pins=False)
    code = start(setting, deck).wait()
    text = deck.with_suffix(".log").read_text()
    errors = ERRORS.findall(text)
    if code or errors:
        raise BenchError(f"ngspice exit {code}, {len(errors)} error lines; see {deck.with_suffix('.log')}")
    run_figures = named_figures(text, COSIM_FIGURES)
    if run_figures["done_at"] < 0:
        raise BenchError(f"no trim_done in {run_figures['end_us']:.0f} us")
    return {"trim_code": int(run_figures["code_end"]), "trim_fail": int(run_figures["fail_end"]),
            "trim_err_pct": error_pct(run_figures["trim_rise2"], run_figures["trim_rise3"]),
            "trim_search_us": run_figures["done_at"] * 1e6}


def model_search(setting):
    """The search on the model with this corner's parameters, from the model's block runs."""
    folder = setting["folder"]
    parameters = include(setting, extract(setting))
    build(folder, MODEL_SOURCES, "trim_search_tb", "trim_search.vvp", parameters.parent)
    done = subprocess.run(["vvp", "-n", "trim_search.vvp", f"+ib={setting['ib']:.6e}", f"+vref={setting['vref']:.6e}"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "trim_search.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"vvp exit {done.returncode}; see {folder / 'trim_search.log'}")
    found = named_figures(done.stdout, ("trim_code", "trim_fail", "search_us"))
    return int(found["trim_code"]), int(found["trim_fail"])


def applied(setting, code):
    """The transistor macro's period error at M = 2 with a trim code on its pins."""
    deck = compose(setting, "trim_apply", extra=[f".param trim_code={code}"], top=["circuits/gatmo.spice"])
    found = run(setting, deck, ["trim_rise2", "trim_rise3"])
    return error_pct(found["trim_rise2"], found["trim_rise3"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--search", action="store_true", help="the whole search on transistors at every corner")
    whole = parser.parse_args().search
    try:
        setting = corner()
        setting["folder"].mkdir(parents=True, exist_ok=True)
        # The whole search on transistors at tt; elsewhere the model's code on transistors
        if whole or os.environ.get("SIGNOFF_CORNER") == "tt":
            figures = transistor_search(setting)
        else:
            code, failed = model_search(setting)
            figures = {"trim_code": code, "trim_fail": failed, "trim_err_pct": applied(setting, code)}
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
