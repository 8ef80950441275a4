#!/usr/bin/env python3
import json
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = "sky130hd/gatmo_selftest/base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def number(text, source):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{source}: unreadable value '{text}'") from error
    # OpenSTA prints a huge slack for an endpoint that no constraint reaches
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{source}: value {text} is not a timed figure")
    return value


def count(text, source):
    value = number(text, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: '{text}' is not a count")
    return int(value)


def route_errors(work):
    path = work / "logs" / STAGE / "5_2_route.json"
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"{path}: no detailed-route violation count")
    return count(str(metrics["detailedroute__route__drc_errors"]), path)


def drc_errors(work):
    path = work / "reports" / STAGE / "6_drc.lyrdb"
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from error
    items = database.find("items")
    if database.tag != "report-database" or items is None or database.findtext("top-cell") != "gatmo_selftest":
        raise FlowError(f"{path}: not a DRC report of gatmo_selftest")
    if not database.findall("categories/category"):
        raise FlowError(f"{path}: the deck checked no rule")
    return len(items.findall("item"))


def timing(work):
    path = work / "reports" / STAGE / "derated_timing.rpt"
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("setup", "hold") and words[1] in CORNERS:
            figures[words[0], words[1]] = number(words[2], path)
        elif len(words) == 2 and words[0] == "antenna_nets":
            figures["antenna"] = count(words[1], path)
        elif words:
            raise FlowError(f"{path}: unexpected line '{line}'")
    needed = [(check, corner) for check in ("setup", "hold") for corner in CORNERS] + ["antenna"]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise FlowError(f"{path}: no figure for {missing}")
    return figures


def figures(work):
    slacks = timing(work)
    return {
        "route_violations": route_errors(work) + drc_errors(work) + slacks["antenna"],
        "setup_slack_ns": min(slacks["setup", corner] for corner in CORNERS),
        "hold_slack_ns": min(slacks["hold", corner] for corner in CORNERS),
    }


def run_flow(work, script=ROOT / "flow/run.sh"):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work.parent / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run([str(script), str(work)], stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError("the flow stopped with exit code %d\n%s" % (result.returncode, "\n".join(tail)))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow.py: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    work = Path(folder).resolve() / "flow"
    try:
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
