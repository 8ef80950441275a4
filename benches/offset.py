#!/usr/bin/env python3
"""Prints the offset section of doc/mismatch.md from a `signoff sim ... offset --samples N` run folder."""
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
SIDES = ("n", "p")
GROUPS = (1, 2, 4, 8)
CODES = (1, 15)


class RunError(Exception):
    pass


def ib_ua(corner="tt"):
    """IB of the corner, in uA, as the limits give it to every bench."""
    corners = tomllib.loads((ROOT / "signoff/gatmo.limits.toml").read_text())["corner"]
    return 1e6 * next(row for row in corners if row["name"] == corner)["params"]["ib"]


def names(code):
    out = [f"delta_k{code}"]
    for side in SIDES:
        out += [f"master_{side}_k{code}_ua", f"out1_{side}_k{code}_ua", f"out2_{side}_k{code}_ua"]
        out += [f"group{group}_{side}_k{code}_ua" for group in range(len(GROUPS))]
    return out


NAMES = tuple(name for code in CODES for name in names(code))


def read_sample(log):
    """Every figure of one run; a missing or unreadable figure makes the run void."""
    values = {}
    for line in log.read_text().splitlines():
        if line.startswith("Error"):
            raise RunError(f"{log}: {line.strip()}")
        match = LINE.match(line.strip())
        if not match or match.group(1) not in NAMES:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise RunError(f"{log}: unreadable value in '{line.strip()}'") from error
        if not math.isfinite(value):
            raise RunError(f"{log}: non-finite value in '{line.strip()}'")
        values[match.group(1)] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise RunError(f"{log}: no {', '.join(missing[:3])}")
    return values


def read_run(folder):
    runs = sorted((Path(folder) / "spec/offset").glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise RunError(f"{folder}: no offset samples")
    samples = {}
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise RunError(f"{run}: no run.log")
        samples[int(run.name.rsplit("_", 1)[1])] = read_sample(log)
    if len(samples) < 3:
        raise RunError(f"{folder}: fewer than three samples")
    return samples


def rms(values):
    return math.sqrt(statistics.mean(value * value for value in values))


def terms(samples, ib_ua, code=15):
    """Each seed's current into vin split into the parts that each unit's error adds, in IB.

    A unit's error is its share of all the output units of its half (Out1 and every enabled Out2
    unit), against that share's mean over the seeds, so the masters and the gate line, which are
    common to the half, drop out. With Out1's halves held equal by the Gm loop, the current into
    vin moves by Out2's current times the Out2 units' error less Out1's error."""
    groups = [group for group, size in enumerate(GROUPS) if code & size]
    parts = {f"Out1 {side}": [] for side in SIDES}
    parts.update({f"Out2 group {GROUPS[group]} {side}": [] for group in groups for side in SIDES})
    share = {}
    for side in SIDES:
        for name in ["out1"] + [f"group{group}" for group in groups]:
            share[side, name] = statistics.mean(
                values[f"{name}_{side}_k{code}_ua"] / (values[f"out1_{side}_k{code}_ua"] + values[f"out2_{side}_k{code}_ua"])
                for values in samples.values())
    for values in samples.values():
        scale = 1 / ib_ua
        for side in SIDES:
            sign = 1 if side == "p" else -1
            total = values[f"out1_{side}_k{code}_ua"] + values[f"out2_{side}_k{code}_ua"]
            out2 = values[f"out2_{side}_k{code}_ua"]
            error = {name: values[f"{name}_{side}_k{code}_ua"] / total / share[side, name] - 1
                     for name in ["out1"] + [f"group{group}" for group in groups]}
            parts[f"Out1 {side}"].append(-sign * out2 * error["out1"] * scale)
            for group in groups:
                parts[f"Out2 group {GROUPS[group]} {side}"].append(
                    sign * values[f"group{group}_{side}_k{code}_ua"] * error[f"group{group}"] * scale)
    return parts


def shares(samples, ib_ua, code=15):
    """Share of the variance of the current into vin that each part carries, and the rest."""
    delta = [values[f"delta_k{code}"] for values in samples.values()]
    variance = statistics.pvariance(delta)
    if variance == 0:
        raise RunError("every seed gave the same current into vin")
    mean = statistics.mean(delta)
    out = {}
    for name, part in terms(samples, ib_ua, code).items():
        part_mean = statistics.mean(part)
        out[name] = sum((p - part_mean) * (d - mean) for p, d in zip(part, delta)) / len(delta) / variance
    out["rest"] = 1 - sum(out.values())
    return out


def report(samples, source, ib_ua):
    seeds = len(samples)
    out = ["## DC current into vin (offset bench)", "",
           f"Generated by benches/offset.py from {source}, the offset bench at tt over {seeds} seeds on the "
           "schematic: cmult with its bias, vin held at 0.5 V through 10 kohm, the ramp off, read after a "
           "30 us transient settle. The current into vin is positive when Out2's PMOS half sources more "
           "than its NMOS half sinks.", "",
           "| Figure | K = 1 | K = 15 |", "|---|---|---|"]
    delta = {code: [values[f"delta_k{code}"] for values in samples.values()] for code in CODES}
    out.append("| current into vin, mean (IB) | " + " | ".join(f"{statistics.mean(delta[code]):+.4f}" for code in CODES) + " |")
    out.append("| current into vin, rms (IB) | " + " | ".join(f"{rms(delta[code]):.4f}" for code in CODES) + " |")
    out.append("| current into vin, largest (IB) | " + " | ".join(f"{max(delta[code], key=abs):+.4f}" for code in CODES) + " |")
    for side, label in (("n", "NMOS"), ("p", "PMOS")):
        for name, what in (("master", "masters"), ("out1", "Out1"), ("out2", "Out2")):
            cells = []
            for code in CODES:
                values = [sample[f"{name}_{side}_k{code}_ua"] for sample in samples.values()]
                cells.append(f"{statistics.mean(values):.3f} ({statistics.stdev(values):.3f})")
            out.append(f"| {label} {what}, mean (sigma) (uA) | " + " | ".join(cells) + " |")
    out += ["", "Share of the variance of the current into vin at K = 15 that each unit's error carries "
            "(its covariance with the current, over its variance):", "", "| Part | Share |", "|---|---|"]
    for name, value in shares(samples, ib_ua).items():
        out.append(f"| {name} | {100 * value:.1f}% |")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: offset.py RUN_FOLDER")
    try:
        sys.stdout.write(report(read_run(argv[1]), argv[1], ib_ua()))
    except RunError as error:
        raise SystemExit(f"offset.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
