#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model import compose  # noqa: E402

FOLDER = ROOT / "build/plots"
CONFIG = "signoff/gatmo.toml"
CODES = range(1, 16)
CPLACED = 5e-12
WINDOW = 0.4
IB = 0.5e-6
BANDS = {2: (6.25e3, 62.5e3), 16: (0.78e3, 7.8e3)}  # M: impedance band (Hz)
CORES = 3
SIZE = (8, 5)  # inches at 100 dpi
RUN = "tt (1.8 V, 27 C), cmult extracted"

FAULT = re.compile(r"^\s*(error|fatal)\b|^\s*\.?meas\w*\s.*\bfailed|timestep too small|simulation\(s\) aborted|"
                   r"no such command|^\s*undefined parameter|unable to open|is not a valid .* line, ignored|"
                   r"too (few|many) parameters for subcircuit", re.I | re.M)


class PlotError(Exception):
    pass


# SIGNOFF RUN

def model_run(signoff):
    """The model's periods at tt, with the corner header and netlist that its bench was given."""
    out = FOLDER / "model"
    command = [signoff, "sim", CONFIG, "model", "--corner", "tt", "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (FOLDER / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise PlotError(f"{' '.join(command)} exited {done.returncode}; see {FOLDER / 'model.log'}")

    # signoff writes the bench's own files under spec/BENCH/CORNER and ngspice's start-up file under spice
    run = out / "spec/model/tt"
    expected = [run / "header.spice", run / "cells.spice", run / "command.log", out / "spice/.spiceinit"]
    missing = [str(path.relative_to(ROOT)) for path in expected if not path.is_file() or not path.stat().st_size]
    if missing:
        raise PlotError(f"signoff left no {', '.join(missing)}; its folder layout has changed")
    header, cells, log, init = (path.read_text() for path in expected)
    for card in (".temp 27", ".param vdd=1.8", ".param ib=5e-07", "corners/tt.spice"):
        if card not in header:
            raise PlotError(f"{expected[0]} is not the tt corner: no '{card}'")
    if not re.search(r"(?m)^\* cmult, extracted\b", cells) or not re.search(r"(?m)^\.subckt cmult\s", cells):
        raise PlotError(f"{expected[1]} holds no extracted cmult")
    for command in ("set num_threads=1", "set ngbehavior=hsa"):
        if command not in init.split("\n"):
            raise PlotError(f"{expected[3]} has no '{command}'")

    periods = {}
    for m in (code + 1 for code in CODES):
        found = re.findall(rf"(?m)^period_m{m}_us = (\S+)$", log)
        value = float(found[-1]) if found else math.nan
        if not math.isfinite(value) or value <= 0:
            raise PlotError(f"{expected[2]} gives no period at M = {m}")
        periods[m] = value
    return {"header": str(expected[0]), "netlist": str(expected[1]), "init": str(expected[3].parent)}, periods


# NGSPICE RUNS

def prepare(setting, folder, name, extra=(), top=()):
    folder = FOLDER / folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return compose(dict(setting, folder=folder), name, extra, top)


def simulate(setting, deck, names):
    """The named figures of one ngspice run, or PlotError on any error line, failed measure or missing figure."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=setting["init"], OMP_NUM_THREADS="1")
    log = deck.with_suffix(".log")
    # stdbuf keeps a message on stderr from landing inside a printed number
    with open(log, "w") as output:
        code = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                              stdout=output, stderr=subprocess.STDOUT, timeout=3600).returncode
    text = log.read_text(errors="replace")
    faults = [row.strip() for row in text.split("\n") if FAULT.search(row)]
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*(?:\w+\.)?{name}\s*=\s*(\S+)", text)
        try:
            values[name] = float(found[-1]) if found else math.nan
        except ValueError:
            values[name] = math.nan
    missing = [name for name in names if not math.isfinite(values[name])]
    if code or faults or missing:
        raise PlotError(f"{deck.relative_to(ROOT)}: exit {code}, {len(faults)} error lines "
                        f"({'; '.join(faults[:2]) or 'none'}), missing {', '.join(missing) or 'nothing'}; see {log.relative_to(ROOT)}")
    return values


def table(path, names):
    """Columns of a wrdata file by vector name, checked against the expected names."""
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} was not written")
    with open(path) as data:
        header = data.readline().split()
    if header != names:
        raise PlotError(f"{path.relative_to(ROOT)} has columns {header}, not {names}")
    columns = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(columns) < 100 or not np.all(np.isfinite(columns)):
        raise PlotError(f"{path.relative_to(ROOT)} holds {len(columns)} rows or a non-finite value")
    return dict(zip(names, columns.T))


def ideal_period(m):
    return 2 * CPLACED * m * WINDOW / IB * 1e6


# PLOTS

def caption(figure):
    figure.text(0.99, 0.01, f"doc/plots.py, {RUN}", ha="right", va="bottom", fontsize=7, color="0.5")


def save(figure, name):
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=100, metadata={"Software": "doc/plots.py",
                                              "Description": f"Generated by doc/plots.py from runs at {RUN}"})
    plt.close(figure)
    return path


def plot_periods(transistors, model):
    codes = list(CODES)
    ideal = [ideal_period(code + 1) for code in codes]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 2))
    upper.plot(codes, ideal, color="0.6", label="M × 8 µs (2·Cplaced·M·ΔV/IB)")
    upper.plot(codes, [transistors[code] for code in codes], "o", color="tab:blue", label="transistors")
    upper.plot(codes, [model[code + 1] for code in codes], "x", color="tab:red", label="real-number model")
    upper.set_ylabel("period (µs)")
    upper.set_ylim(0, 140)
    upper.legend(loc="upper left", fontsize=9)
    upper.grid(alpha=0.3)

    lower.axhline(0, color="0.6")
    lower.plot(codes, [100 * (transistors[code] / ideal_period(code + 1) - 1) for code in codes], "o-", color="tab:blue")
    lower.plot(codes, [100 * (model[code + 1] / ideal_period(code + 1) - 1) for code in codes], "x-", color="tab:red")
    lower.set_ylabel("from the line (%)")
    lower.set_xlabel("code K (M = K + 1)")
    lower.set_xticks(codes)
    lower.grid(alpha=0.3)
    figure.suptitle("Settled period against code")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    caption(figure)
    return save(figure, "period_code.png")


def plot_triangle(waves, figures):
    time_us = waves["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 1))
    upper.plot(time_us, waves["v(xdut.vth_hi)"], ":", color="0.5", linewidth=1, label="thresholds")
    upper.plot(time_us, waves["v(xdut.vth_lo)"], ":", color="0.5", linewidth=1)
    upper.plot(time_us, waves["v(xdut.vin)"], color="tab:blue", label="vin (top plate)")
    upper.set_ylabel("vin (V)")
    upper.set_ylim(0, 1.0)
    upper.legend(loc="upper right", ncol=2, fontsize=9)
    upper.grid(alpha=0.3)

    lower.plot(time_us, waves["v(clk_out)"], color="tab:green")
    lower.set_ylabel("clk_out (V)")
    lower.set_xlabel("time (µs)")
    lower.set_xlim(0, time_us[-1])
    lower.grid(alpha=0.3)
    for axis in (upper, lower):
        axis.axvline(5, color="tab:red", linewidth=0.8)
    upper.annotate("en rises", (5, 0.92), xytext=(6, 0.92), fontsize=8, color="tab:red", va="center")
    figure.suptitle(f"Wake-up and settled triangle at M = 2 (period {figures['period3_us']:.2f} µs)")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    caption(figure)
    return save(figure, "triangle_m2.png")


def plot_zin(phases):
    colours = {2: "tab:blue", 16: "tab:orange"}
    figure, axis = plt.subplots(figsize=SIZE)
    for m, (frequency, phase) in phases.items():
        low, high = BANDS[m]
        axis.fill_between([low, high], -100, -80, color=colours[m], alpha=0.15, linewidth=0)
        axis.semilogx(frequency, phase, color=colours[m], label=f"M = {m}, band {low / 1e3:g} to {high / 1e3:g} kHz ±10°")
    axis.axhline(-90, color="0.6", linewidth=0.8)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-120, 30)
    axis.set_yticks(range(-120, 31, 30))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("phase of Zin (°)")
    axis.legend(loc="lower left", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.set_title("Multiplier impedance phase, top plate at 0.5 V")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    caption(figure)
    return save(figure, "zin_phase.png")


# TABLES

def print_periods(transistors, model):
    print("Period against code (doc/period_code.png), deviations in percent")
    print(f"{'K':>3} {'M':>3} {'transistors (us)':>17} {'model (us)':>11} {'line (us)':>10} "
          f"{'transistors/line':>17} {'model/line':>11} {'model/transistors':>18}")
    spread = {"transistors": [], "model": []}
    for code in CODES:
        m = code + 1
        ideal = ideal_period(m)
        spread["transistors"].append(100 * (transistors[code] / ideal - 1))
        spread["model"].append(100 * (model[m] / ideal - 1))
        print(f"{code:>3} {m:>3} {transistors[code]:>17.3f} {model[m]:>11.3f} {ideal:>10.1f} "
              f"{spread['transistors'][-1]:>+17.2f} {spread['model'][-1]:>+11.2f} "
              f"{100 * (model[m] / transistors[code] - 1):>+18.2f}")
    print(f"worst from the line: transistors {max(map(abs, spread['transistors'])):.2f}%, "
          f"model {max(map(abs, spread['model'])):.2f}%")
    print()


def print_triangle(figures):
    print("Triangle at M = 2 (doc/triangle_m2.png), en rising at 5 us")
    rows = [("first clk_out rise", figures["wake_us"], "us"), ("first period", figures["first_us"], "us"),
            ("second period", figures["period2_us"], "us"), ("third period", figures["period3_us"], "us"),
            ("fourth period", figures["period4_us"], "us"), ("vin maximum", figures["vin_max"] * 1e3, "mV"),
            ("vin minimum", figures["vin_min"] * 1e3, "mV"), ("vin peak to peak", figures["vpp_mv"], "mV"),
            ("vth_hi", figures["vth_hi_v"] * 1e3, "mV"), ("vth_lo", figures["vth_lo_v"] * 1e3, "mV")]
    for name, value, unit in rows:
        print(f"{name:<20} {value:>9.3f} {unit}")
    print()


def print_zin(figures, worst_at):
    print("Impedance phase (doc/zin_phase.png), top plate at 0.5 V, |phase + 90| in degrees")
    print(f"{'M':>3} {'band (kHz)':>14} {'worst of the points':>20} {'at (kHz)':>9} {'low edge':>9} {'high edge':>10}")
    for m, (low, high) in BANDS.items():
        print(f"{m:>3} {f'{low / 1e3:g} to {high / 1e3:g}':>14} {figures[f'phase_err_m{m}_deg']:>20.2f} "
              f"{worst_at[m] / 1e3:>9.2f} {figures[f'low_err_m{m}_deg']:>9.2f} {figures[f'high_err_m{m}_deg']:>10.2f}")
    print()


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from fresh runs at tt on the extracted cmult")
    parser.add_argument("--signoff", default="signoff")
    signoff = parser.parse_args().signoff
    began = time.monotonic()
    try:
        if not (ROOT / "build/gds/cmult.gds").is_file():
            raise PlotError("build/gds/cmult.gds is missing; run make layout")
        FOLDER.mkdir(parents=True, exist_ok=True)
        setting, model = model_run(signoff)

        jobs = {}
        for code in reversed(CODES):  # longest runs first
            bits = " ".join(f"b{bit}={code >> bit & 1}" for bit in range(4))
            deck = prepare(setting, f"period/k{code:02d}", "plot_period", [f".param {bits}"], ["circuits/gatmo.spice"])
            jobs[code] = (deck, ["rise3", "rise4", "period_us"])
        jobs["triangle"] = (prepare(setting, "triangle", "plot_triangle", top=["circuits/gatmo.spice"]),
                            ["wake_us", "first_us", "period2_us", "period3_us", "period4_us",
                             "vin_max", "vin_min", "vpp_mv", "vth_lo_v", "vth_hi_v"])
        jobs["zin"] = (prepare(setting, "zin", "plot_zin"),
                       [f"{where}_err_m{m}_deg" for m in BANDS for where in ("phase", "low", "high")])

        results, failures = {}, []
        with concurrent.futures.ThreadPoolExecutor(CORES) as pool:
            running = {pool.submit(simulate, setting, deck, names): key for key, (deck, names) in jobs.items()}
            for future in concurrent.futures.as_completed(running):
                try:
                    results[running[future]] = future.result()
                except (PlotError, subprocess.TimeoutExpired) as error:
                    failures.append(str(error))
        if failures:
            raise PlotError("\n  ".join(["ngspice runs failed:", *failures]))

        transistors = {code: results[code]["period_us"] for code in CODES}
        waves = table(jobs["triangle"][0].parent / "triangle.txt",
                      ["time", "v(xdut.vin)", "v(clk_out)", "v(xdut.vth_lo)", "v(xdut.vth_hi)"])
        phases, worst_at = {}, {}
        for m, (low, high) in BANDS.items():
            columns = table(jobs["zin"][0].parent / f"zin_m{m}.txt", ["frequency", f"phase_m{m}"])
            frequency, phase = columns["frequency"], columns[f"phase_m{m}"]
            inside = (frequency >= low) & (frequency <= high)
            worst_at[m] = frequency[inside][np.argmax(np.abs(phase[inside] + 90))]
            plotted = np.max(np.abs(phase[inside] + 90))
            if abs(plotted - results["zin"][f"phase_err_m{m}_deg"]) > 0.01:
                raise PlotError(f"zin_m{m}.txt peaks at {plotted:.3f} deg in its band, "
                                f"the measure at {results['zin'][f'phase_err_m{m}_deg']:.3f}")
            phases[m] = (frequency, phase)

        written = [plot_periods(transistors, model), plot_triangle(waves, results["triangle"]), plot_zin(phases)]
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    print(f"Run: make plots at {commit or 'an unknown commit'}, tt (1.8 V, 27 C), cmult extracted from build/gds/cmult.gds, "
          f"model from {CONFIG} bench model, runs in {FOLDER.relative_to(ROOT)}")
    print()
    print_periods(transistors, model)
    print_triangle(results["triangle"])
    print_zin(results["zin"], worst_at)
    for path in written:
        print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} kB)")
    print(f"took {(time.monotonic() - began) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
