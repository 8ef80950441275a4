#!/usr/bin/env python3
"""Writes doc/mismatch.md from a `signoff sim ... osc --samples N` run folder."""
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("period_ratio", "ceq_m2_pf", "ceq_m16_pf", "ceq_ratio", "period_m2_us", "period_m16_us",
           "step_top_m16_mv", "over_top_m2_mv", "x_over_pct", "idd_m16_ua")
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
# Edges as ngspice's measure prints them: clk_out rises at t3 and t4 (M = 2) and at u2 and u3
# (M = 16), and falls at f3 and g2 between them
EDGES = ("u2", "u3", "g2")
EDGES_M2 = ("t3", "t4", "f3")
EDGE = re.compile(r"^(u2|u3|g2|t3|t4|f3)\s+=\s+(\S+)$")
TCLK_EDGES_PER_US = 8  # both edges of the 4 MHz tester clock
SUPPLY_LIMIT_UA = 80


class RunError(Exception):
    pass


def limits(name="period_ratio"):
    rows = tomllib.loads((ROOT / "signoff/gatmo.limits.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == name)
    return row["min"], row["max"]


def read_sample(log):
    """Figures printed by one osc run; an unreadable value is an error, a missing figure is left out."""
    values = {}
    for line in log.read_text().splitlines():
        if line.startswith("Error"):
            # ngspice went on after a failed measure, so the figures of this run are void
            return {"error": line.strip()}
        match = LINE.match(line.strip()) or EDGE.match(line.strip())
        if not match or match.group(1) not in FIGURES + EDGES + EDGES_M2:
            continue
        values[match.group(1)] = number(log, line, match.group(2))
    return values


def number(log, line, text):
    """A printed figure as a float; an unreadable or non-finite one is an error of the run."""
    try:
        value = float(text)
    except ValueError as error:
        raise RunError(f"{log}: unreadable value in '{line.strip()}'") from error
    if not math.isfinite(value):
        raise RunError(f"{log}: non-finite value in '{line.strip()}'")
    return value


def sample_logs(folder, bench):
    """The run.log of every sample of a `signoff sim BENCH --samples N` run, by seed."""
    runs = sorted((Path(folder) / "spec" / bench).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise RunError(f"{folder}: no {bench} samples")
    logs = {}
    for run in runs:
        if not (run / "run.log").is_file():
            raise RunError(f"{run}: no run.log")
        logs[int(run.name.rsplit("_", 1)[1])] = run / "run.log"
    return logs


def read_run(folder):
    return {seed: read_sample(log) for seed, log in sample_logs(folder, "osc").items()}


def dc_share(values, edges=EDGES):
    """DC current into vin as a share of IB, from the up-ramp and down-ramp times (M = 16 by default)."""
    if not all(edge in values for edge in edges):
        return None
    start, end, turn = (values[edge] for edge in edges)
    up, down = turn - start, end - turn
    if up <= 0 or down <= 0:
        return None
    return (up - down) / (up + down)


def share_explained(ratio, part):
    """Share of the variance of ln(ratio) that a straight-line fit on ln(part) explains (R squared)."""
    x = [math.log(value) for value in part]
    y = [math.log(value) for value in ratio]
    if len(x) < 3 or statistics.pvariance(x) == 0 or statistics.pvariance(y) == 0:
        raise RunError("too few distinct samples to split the variance")
    return statistics.correlation(x, y) ** 2


def selftest_passes(t2_us, t16_us, m=16):
    """Whether the self-test's inequality passes code M - 1 for every count that the periods allow.

    A period of T counts T·8 edges of the tester clock, rounded down or up by the clock's phase.
    Returns True (passes at every phase), False (fails at every phase) or None (depends on it)."""
    outcomes = set()
    for n1 in (math.floor(t2_us * TCLK_EDGES_PER_US), math.ceil(t2_us * TCLK_EDGES_PER_US)):
        for nk in (math.floor(t16_us * TCLK_EDGES_PER_US), math.ceil(t16_us * TCLK_EDGES_PER_US)):
            outcomes.add(100 * (2 * nk + 2) <= 106 * m * (n1 - 1) and 100 * (2 * nk - 2) >= 94 * m * (n1 + 1))
    return outcomes.pop() if len(outcomes) == 1 else None


def signed(value):
    """Three decimals with a sign, and no -0.000 for a mean that rounds to zero."""
    return f"{round(value, 3) + 0.0:+.3f}"


def spread(values):
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


def report(samples, low, high, source):
    # A ratio far from 8 means the oscillator locked into another mode in that seed, which the
    # statistics leave out and the misses list.
    good = {seed: values for seed, values in samples.items()
            if 4 < values.get("period_ratio", 0) < 16 and "ceq_ratio" in values}
    failed = sorted(set(samples) - set(good))
    ratios = [good[seed]["period_ratio"] for seed in sorted(good)]
    if len(ratios) < 3:
        raise RunError("fewer than three samples gave a period ratio")
    mean, sigma = statistics.mean(ratios), statistics.stdev(ratios)
    outside = sorted(seed for seed in good if not low <= good[seed]["period_ratio"] <= high)
    order = sorted(good, key=lambda seed: good[seed]["period_ratio"])
    multiplier = share_explained(ratios, [good[seed]["ceq_ratio"] for seed in sorted(good)])
    dc = {seed: dc_share(good[seed]) for seed in good}
    with_dc = sorted(seed for seed in good if dc[seed] is not None)
    if len(with_dc) < 3:
        raise RunError("fewer than three samples gave both ramp times at M = 16")
    dc_mean = statistics.mean(dc[seed] for seed in with_dc)
    dc_rms = math.sqrt(statistics.mean(dc[seed] ** 2 for seed in with_dc))
    # T(M=16) grows as 1/(1 - d^2) for a DC current d·IB into vin
    dc_part = share_explained([good[seed]["period_ratio"] for seed in with_dc],
                              [1 / (1 - min(dc[seed] ** 2, 0.99)) for seed in with_dc])

    out = ["# Period ratio over fixed-seed mismatch", "",
           f"Generated by benches/mismatch.py from {source}, an osc run at tt with mismatch on, the multiplier core extracted from its layout.",
           f"{len(samples)} seeds were run; {len(good)} gave both periods.", "",
           "| Figure | Value |", "|---|---|",
           f"| mean of T16/T2 | {mean:.4f} ({100 * (mean / 8 - 1):+.2f}% from 8) |",
           f"| sigma | {sigma:.4f} ({100 * sigma / mean:.2f}%) |",
           f"| lowest, highest | {min(ratios):.4f}, {max(ratios):.4f} |",
           f"| seeds outside {low} to {high} | {len(outside)} |",
           f"| seeds that did not oscillate as measured (left out above) | {len(failed)} |", "",
           "## Dominant block", "",
           f"The ratio of the emulated capacitances at M = 16 and M = 2, taken from the ramp slopes in the same runs, "
           f"explains {100 * multiplier:.0f}% of the variance of ln(T16/T2). That part is the multiplier's own "
           f"mismatch, the Out2 to Out1 gain of out_mirror and the DC current into vin below, since both act through the slopes. The remaining {100 * (1 - multiplier):.0f}% comes from "
           "the timing terms, which are the comparators' overshoot, the reversal step and the ramp currents.", "",
           "The DC current into vin is read from the up-ramp and down-ramp times at M = 16, as (up - down)/(up + down) "
           "of IB. It comes from the mismatch between the two halves of Out2, which carry K times the units' standing "
           f"current. Its term 1/(1 - (delta/IB)^2) in T(M=16) explains {100 * dc_part:.0f}% of the variance of "
           "ln(T16/T2) by itself, and it raises the ratio in every seed.", "",
           *extra_sections(good, dc_mean, dc_rms, len(with_dc)),
           "## Lowest and highest seeds", "", "| Seed | T16/T2 | Ceq16/Ceq2 | T2 (us) | T16 (us) | DC current into vin (IB) |", "|---|---|---|---|---|---|"]
    for seed in order[:5] + order[-5:]:
        values = good[seed]
        out.append(f"| {seed} | {values['period_ratio']:.4f} | {values['ceq_ratio']:.4f} | "
                   f"{values.get('period_m2_us', float('nan')):.3f} | {values.get('period_m16_us', float('nan')):.2f} | "
                   f"{'n/a' if dc[seed] is None else format(dc[seed], '+.3f')} |")
    out += ["", "## Misses", ""]
    if not outside and not failed:
        out.append("Every seed lies inside the limits.")
    for seed in outside:
        shown = "" if dc[seed] is None else f", DC current into vin {dc[seed]:+.3f}·IB at M = 16"
        out.append(f"- seed {seed}: T16/T2 = {good[seed]['period_ratio']:.4f}{shown}")
    for seed in failed:
        values = samples[seed]
        ratio = values.get("period_ratio")
        if "error" in values:
            shown = f"the run stopped with '{values['error']}'"
        elif ratio is None:
            shown = "no period ratio"
        else:
            shown = f"T16/T2 = {ratio:.4g}, Ceq16/Ceq2 = {values.get('ceq_ratio', float('nan')):.4g}"
        out.append(f"- seed {seed}: {shown}; the oscillator did not run as measured in this seed")
    return "\n".join(out) + "\n"


def extra_sections(good, dc_mean, dc_rms, count):
    """DC current at M = 2, the M = 2 period's own spread, the supply current and the self-test."""
    seeds = sorted(good)
    dc2 = {seed: dc_share(good[seed], EDGES_M2) for seed in seeds}
    with_dc2 = [seed for seed in seeds if dc2[seed] is not None]
    if len(with_dc2) < 3:
        raise RunError("fewer than three samples gave both ramp times at M = 2")
    t2 = [good[seed]["period_m2_us"] for seed in seeds if "period_m2_us" in good[seed]]
    idd = [good[seed]["idd_m16_ua"] for seed in seeds if "idd_m16_ua" in good[seed]]
    if len(t2) < 3 or len(idd) < 3:
        raise RunError("fewer than three samples gave the M = 2 period and the supply current")
    slopes = [seed for seed in seeds if "period_m2_us" in good[seed] and "ceq_m2_pf" in good[seed]]
    slope_part = share_explained([good[seed]["period_m2_us"] for seed in slopes],
                                 [good[seed]["ceq_m2_pf"] for seed in slopes])
    verdicts = {seed: selftest_passes(good[seed]["period_m2_us"], good[seed]["period_m16_us"])
                for seed in seeds if "period_m2_us" in good[seed] and "period_m16_us" in good[seed]}
    mean2, sigma2, low2, high2 = spread(t2)
    mean_idd, sigma_idd, low_idd, high_idd = spread(idd)
    rms2 = math.sqrt(statistics.mean(dc2[seed] ** 2 for seed in with_dc2))
    return ["## Other figures over the same seeds", "",
            "| Figure | Value |", "|---|---|",
            f"| DC current into vin at M = 2, mean and rms ({len(with_dc2)} seeds) | "
            f"{signed(statistics.mean(dc2[seed] for seed in with_dc2))}·IB, {rms2:.3f}·IB |",
            f"| DC current into vin at M = 16, mean and rms ({count} seeds) | {signed(dc_mean)}·IB, {dc_rms:.3f}·IB |",
            f"| T(M=2), mean and sigma | {mean2:.3f} us, {100 * sigma2 / mean2:.2f}% |",
            f"| T(M=2), lowest and highest | {low2:.3f} us ({100 * (low2 / mean2 - 1):+.1f}%), "
            f"{high2:.3f} us ({100 * (high2 / mean2 - 1):+.1f}%) |",
            f"| supply current at M = 16, mean and sigma | {mean_idd:.2f} uA, {sigma_idd:.2f} uA |",
            f"| supply current at M = 16, lowest and highest | {low_idd:.2f} uA, {high_idd:.2f} uA |",
            f"| seeds over {SUPPLY_LIMIT_UA} uA at M = 16 | {sum(value > SUPPLY_LIMIT_UA for value in idd)} |",
            f"| seeds the self-test fails at M = 16, at every clock phase | {sum(v is False for v in verdicts.values())} |",
            f"| seeds the self-test passes or fails by the clock's phase | {sum(v is None for v in verdicts.values())} |",
            "",
            "The DC currents are read from the up-ramp and down-ramp times, so they hold the mismatch of the "
            "ramp's source and sink as well as Out2's.",
            f"The ramp slopes at M = 2, which are the ramp currents over the emulated capacitance, explain "
            f"{100 * slope_part:.0f}% of the variance of ln T(M=2); the rest is the travel between the "
            "reversals (the comparators' overshoot and the reversal step).",
            "The self-test columns apply its pass inequality at code 15, "
            "100·(2N(15) + 2) <= 106·16·(N(1) - 1) and 100·(2N(15) - 2) >= 94·16·(N(1) + 1), to each seed's "
            f"T(M=2) and T(M=16), counting {TCLK_EDGES_PER_US} tester-clock edges a microsecond, rounded "
            "down or up.", ""]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: mismatch.py RUN_FOLDER")
    low, high = limits()
    try:
        sys.stdout.write(report(read_run(argv[1]), low, high, argv[1]))
    except RunError as error:
        raise SystemExit(f"mismatch.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
