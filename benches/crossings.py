#!/usr/bin/env python3
import argparse
import dataclasses
import fnmatch
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
BENCHES = ("comparator", "reversal", "stability", "startup", "pd", "zin", "start16")
FOLDER = "build/crossings"
DOCUMENT = "doc/crossings.md"

FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (.*)$")  # print and echo lines, not the padded meas ones
PLOT = re.compile(r"^(const|[a-z]+\d+)\.")  # ngspice names a vector of another plot as const.x or tran2.x
FAULT = re.compile(r"^(\w+) (\S+): (.*; see \S+)$")  # a void run in the output of signoff sim


@dataclasses.dataclass
class Config:
    crossings: list
    rows: list
    decks: dict


@dataclasses.dataclass
class Run:
    values: dict = dataclasses.field(default_factory=dict)
    failure: str = ""  # a void run shows no figure
    reported: list = dataclasses.field(default_factory=list)  # lines 'BENCH: ...' that the deck echoed


def read_config(path, top=True):
    data = tomllib.loads((ROOT / path).read_text())
    rows, decks, corners = list(data.get("spec", [])), {}, list(data.get("corner", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = read_config(name, top=False)
        rows += inner.rows
        decks |= inner.decks
    # A command bench (no deck) is listed with None: its run log alone shows what it printed.
    decks |= {bench["name"]: bench.get("deck") for bench in data.get("bench", [])}
    # Corners of an included file are CI's and are not crossings.
    return Config(corners if top else [], rows, decks)


def pending_rows(path=ROOT / "signoff/pending"):
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    return [key.split(":", 2)[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"]


def printed_names(deck):
    """Names that the deck's print commands write, which every run must show."""
    names = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == "print":
            names += [word for word in words[1:] if re.fullmatch(r"[A-Za-z_][\w.]*", word)]
    return names


def read_log(log, bench):
    if not log.is_file():
        return Run(failure="no run.log, so the run did not start")
    run = Run()
    analysed = False
    for line in log.read_text(errors="replace").splitlines():
        text = line.strip()
        if text.lower().startswith("error"):
            return Run(failure=f"ngspice: {text}")
        analysed |= text.startswith("Doing analysis")
        if text.startswith(bench + ": "):
            run.reported.append(text)
        match = FIGURE.match(text)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            return Run(failure=f"unparsed line '{text}'")
        if not math.isfinite(value):
            return Run(failure=f"non-finite value in '{text}'")
        run.values.setdefault(PLOT.sub("", match.group(1)), []).append(value)
    if not analysed:
        return Run(failure="ngspice ran no analysis")
    return run


def signoff_faults(output):
    return {(match[1], match[2]): match[3] for match in map(FAULT.match, output.splitlines()) if match}


def collect(folder, benches, crossings, faults):
    runs = {}
    for bench in benches:
        for crossing in crossings:
            run = read_log(Path(folder) / "spec" / bench / crossing / "run.log", bench)
            if not run.failure and (bench, crossing) in faults:
                run.failure = f"signoff: {faults[bench, crossing]}"
            runs.setdefault(bench, {})[crossing] = run
    return runs


def margin(value, row):
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    # A lone maximum met only by a negative value is a sign error, not a pass.
    if "min" not in row and value < 0:
        return -math.inf
    return min(value - low, high - value)


def worst(values, row):
    return min(values, key=lambda value: margin(value, row))


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    text += f" {row['unit']}" * bool(row.get("unit"))
    if row.get("corners"):
        text += f" ({', '.join(row['corners'])} only)"
    return text + " (stretch)" * bool(row.get("stretch"))


def shown(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if f"{low:.4g}" == f"{high:.4g}" else f"{low:.4g} to {high:.4g}"


def crossing_table(crossings):
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in crossings:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else f"{corner.get('res')}, {corner.get('cap')}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return lines


def report(runs, config, pending, command, netlists, notes=()):
    crossings = [corner["name"] for corner in config.crossings]
    misses, failures, sections = [], list(notes), []
    for bench, by_crossing in runs.items():
        rows = {}
        for row in config.rows:
            if row["figure"].startswith(bench + "."):
                rows.setdefault(row["figure"].split(".", 1)[1], []).append(row)
        printed = printed_names((ROOT / config.decks[bench]).read_text()) if config.decks.get(bench) else []
        names = list(dict.fromkeys([*printed, *(name for run in by_crossing.values() if not run.failure for name in run.values), *rows]))

        lines = [f"## {bench}", "", "| Figure | Limit | " + " | ".join(crossings) + " |", "|---|---|" + "---|" * len(crossings)]
        for name in names:
            cells = []
            for crossing in crossings:
                run = by_crossing[crossing]
                if run.failure:
                    cells.append("failed")
                    continue
                if name not in run.values:
                    cells.append("missing")
                    continue
                values, missed = run.values[name], False
                for row in rows.get(name, []):
                    value = worst(values, row)
                    if margin(value, row) < 0:
                        missed = True
                        where = "stretch, gates nothing" if row.get("stretch") else "on the pending list" if any(
                            fnmatch.fnmatchcase(row["name"], key) for key in pending) else ""
                        misses.append((f"{bench}.{name} at {crossing}: {value:.4g} against {limit_text(row)} "
                                       f"(row {row['name']}{', ' + where if where else ''})", not where))
                cells.append(f"**{shown(values)}**" if missed else shown(values))
            limits = "; ".join(limit_text(row) for row in rows.get(name, []))
            lines.append(f"| {name} | {limits} | " + " | ".join(cells) + " |")
        sections += lines + [""]

        for crossing in crossings:
            run = by_crossing[crossing]
            absent = [name for name in names if name not in run.values]
            if run.failure:
                failures.append(f"{bench} at {crossing}: {run.failure}")
                continue
            problems = [f"the deck reported '{line}'" for line in run.reported]
            problems += [f"printed no {', '.join(absent)}"] * bool(absent)
            if problems:
                failures.append(f"{bench} at {crossing}: {'; '.join(problems)}")

    used = " and ".join(sorted(netlists)) or "unnamed"
    text = ["# Crossings", "",
            f"Generated by benches/crossings.py from the runs in {FOLDER}. Edit the generator, not this file, and renew it with `make crossings`.", "",
            "Each block's shortest bench was run once at each crossing of the specification's process, supply and temperature "
            f"ranges below, on {used} netlists and outside CI. The start16 bench enables the oscillator from power-down at "
            "K = 15 (M = 16) and runs to the end of its first period. Every figure is held to each specification row that it "
            "feeds, including rows that CI holds at named corners only. A run is listed as failed when it did not finish, "
            "printed a value that could not be read, left out a figure or reported a fault of its own. The tables hold "
            "the figures that each deck prints, and leave out its intermediate measures.", "",
            f"    {command}", ""]
    text += crossing_table(config.crossings) + ["", "## Misses", ""]
    text += [f"- {line}" for line, _ in misses] or ["Every figure meets every row that it feeds."]
    text += ["", "## Failed runs", ""]
    text += [f"- {line}" for line in failures] or ["Every run finished and printed all of its figures."]
    text += [""] + sections
    return "\n".join(text).rstrip() + "\n", misses, failures


def netlists_used(folder):
    """How the project's blocks were netlisted: a drawn block's netlist is extracted, the rest are schematics."""
    used = set()
    for netlist in sorted((Path(folder) / "netlists").glob("*.spice")):
        cell = netlist.name.split(".")[0]
        if cell.startswith("sky130_"):
            continue
        used.add("schematic" if netlist.name.endswith(".schematic.spice") else f"extracted {cell}")
    return used


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("-j", dest="cores", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/crossings")
    args = parser.parse_args(argv)
    config = read_config(CONFIG)
    crossings = [corner["name"] for corner in config.crossings]
    command = [args.signoff, "sim", CONFIG, *BENCHES, "--corner", ",".join(crossings), "--samples", "0",
               "-j", str(args.cores), "--out", FOLDER]
    output = ROOT / FOLDER / "sim.log"

    # SIMULATION
    # The old runs go first, so a signoff that stops early leaves no stale log to be read as new.
    status = None
    if not args.reuse:
        shutil.rmtree(ROOT / FOLDER, ignore_errors=True)
        start = time.monotonic()
        print("crossings: " + " ".join(command), flush=True)
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            status, said = done.returncode, done.stdout + done.stderr
        except OSError as error:
            status, said = 127, f"{args.signoff}: {error}\n"
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(said)
        print(said, end="")
        print(f"crossings: signoff sim took {time.monotonic() - start:.0f} s and exited {status}")

    # DOCUMENT
    logged = output.read_text() if output.is_file() else ""
    runs = collect(ROOT / FOLDER, BENCHES, crossings, signoff_faults(logged))
    arguments = (runs, config, pending_rows(), " ".join(command), netlists_used(ROOT / FOLDER))
    text, misses, failures = report(*arguments)
    # signoff also fails a run for reasons that the logs do not show, so its status must agree.
    if status and not misses and not failures:
        text, misses, failures = report(*arguments, [f"signoff sim exited {status} with no miss or failed run found here; see {FOLDER}/sim.log"])
    (ROOT / DOCUMENT).write_text(text)

    gating = [line for line, gates in misses if gates]
    print(f"crossings: {len(misses)} misses ({len(gating)} of rows not pending), {len(failures)} failed runs; see {DOCUMENT}")
    return 1 if gating or failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
