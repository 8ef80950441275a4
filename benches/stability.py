import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("bias", "trimdac", "ladder", "wake", "ramp", "comparator_lo", "comparator_hi", "sr_latch")
OPENED = ("x", "xg", "xgp", "fx", "fxg", "fr", "frg", "dn2", "dn2s", "dp2", "dp2s")
TRIM_RESET, TRIM_ENDS = 29, (0, 63)
RETRY = ".option reltol=1e-4"
FIGURES = ("pm_gm_deg", "pm_follower_n_deg", "pm_follower_p_deg", "pm_cas_n_deg", "pm_cas_p_deg")

# LOOP OPENINGS
# cmult is copied as cmult_open with five gates moved onto nets of their own and brought out as
# ports, and benches/stability_loops.spice closes each loop through an injection source there.
# Every other device and every extracted wire capacitance stays where it was.

# Schematic cmult: the instance, the position of the node to open, what it is and what it becomes.
# Positions count the instance name as 0 (xgm vdd vss xg ...: the pair's input is node 3).
SCHEMATIC_BREAKS = (("xgm", 3, "xg", "xgp"), ("xout", 7, "fr", "frg"), ("xout", 8, "fx", "fxg"),
                    ("xotan", 4, "dn2", "dn2s"), ("xotap", 3, "dp2", "dp2s"))

# Extracted cmult is flat (X d g s b model ...): a device is opened by its type, gate and one
# drain or source net; each rule must match at least `least` devices.
EXTRACTED_BREAKS = (("pfet", "xg", None, "xgp", 2),          # the pair's fingers
                    ("nfet", "fx", "xout_gn", "fxg", 1),     # N line follower (source on gn)
                    ("nfet", "fr", "xout_gp", "frg", 1),     # P line follower (source on gp)
                    ("pfet", "dn2", None, "dn2s", 1),        # OTA_n sense input
                    ("nfet", "dp2", None, "dp2s", 1))        # OTA_p sense input


def cards(text):
    """Continuation lines joined."""
    return text.replace("\n+", " ").split("\n")


def cmult_block(text):
    """The .subckt cmult card, the cards inside it, and every card outside it."""
    lines = cards(text)
    start = next(i for i, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+cmult\s", line))
    end = next(i for i in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[i]))
    return lines[start], lines[start + 1:end], lines[:start] + lines[end + 1:]


def open_schematic(body):
    done = []
    for name, position, old, new in SCHEMATIC_BREAKS:
        hits = [i for i, line in enumerate(body) if line.split() and line.split()[0].lower() == name]
        if len(hits) != 1:
            raise SystemExit(f"stability: schematic cmult has {len(hits)} instances named {name}")
        words = body[hits[0]].split()
        if words[position] != old:
            raise SystemExit(f"stability: {name} node {position} is {words[position]}, not {old}")
        words[position] = new
        body[hits[0]] = " ".join(words)
        done.append(f"{name} node {position}")
    return done


def open_extracted(body):
    done = []
    for kind, gate, beside, new, least in EXTRACTED_BREAKS:
        count = 0
        for i, line in enumerate(body):
            words = line.split()
            if len(words) < 6 or not words[0].upper().startswith("X") or kind not in words[5]:
                continue
            if words[2] == gate and (beside is None or beside in (words[1], words[3])):
                words[2] = new
                body[i] = " ".join(words)
                count += 1
        if count < least:
            raise SystemExit(f"stability: extracted cmult has {count} {kind} gates on {gate} to open, not {least} or more")
        done.append(f"{count} {kind} gates {gate} to {new}")
    return done


def opened_cmult(text):
    """cmult_open and the other subcircuits of the netlist, as text, and a line on what was opened."""
    head, body, rest = cmult_block(text)
    nets = set(" ".join(body).split())
    missing = [net for net in ("x", "xg", "fx", "fr", "dn2", "dp2") if net not in nets]
    if missing:
        raise SystemExit(f"stability: cmult has no net {', '.join(missing)}")
    hierarchical = any(line.split() and line.split()[0].lower() == "xgm" for line in body)
    done = open_schematic(body) if hierarchical else open_extracted(body)
    words = head.split()
    head = " ".join([words[0], "cmult_open"] + words[2:] + list(OPENED))
    text = "\n".join(rest + [head] + body + [".ends cmult_open"]) + "\n"
    return text, ("schematic: " if hierarchical else "extracted: ") + "; ".join(done)


def loop_run(folder, code, settings=()):
    """The loops' margins with the trim code on the pins, or None with the reason printed."""
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    deck = ["GATMO loop gains on cmult opened at five gates",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{pdk}"',
            *[f'.include "{ROOT}/circuits/{block}.spice"' for block in BLOCKS],
            f'.include "{folder}/cmult_open.spice"',
            f'.include "{ROOT}/benches/supplies.spice"',
            f'.include "{ROOT}/benches/trim_pins.spice"',
            f'.include "{ROOT}/benches/stability_loops.spice"',
            f".param trim_code={code}", *settings,
            ".end"]
    name = ("run" if code == TRIM_RESET else f"run_code{code}") + ("_reltol" if RETRY in settings else "")
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    for line in text.splitlines():
        if line.startswith(("Gm loop", "follower loop", "cascode loop")):
            print(f"trim code {code}: {line}")
    figures = {}
    for figure in FIGURES:
        found = re.findall(rf"^{figure}\s*=\s*(\S+)", text, re.M)
        if found and float(found[-1]) < 180:
            figures[figure] = found[-1]
    wanted = FIGURES[:1] if ".param loops=1" in settings else FIGURES
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line)]
    if done.returncode or errors or sorted(figures) != sorted(wanted):
        if RETRY in settings:
            print("\n".join(errors[:5]) or text[-2000:], file=sys.stderr)
            print(f"stability: trim code {code}: ngspice exit {done.returncode}, {len(figures)} of {len(FIGURES)} figures",
                  file=sys.stderr)
            return None
        # Some points are found at one reltol and not at the other (ss_cold at K = 2 with the trim
        # DAC; two mismatch seeds the other way round), so a run without every figure is read again
        print(f"stability: trim code {code}: {len(figures)} of {len(wanted)} figures at the default reltol, "
              f"operating points missing in {name}.log; read again at reltol 1e-4")
        return loop_run(folder, code, [*settings, RETRY])
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text, note = opened_cmult(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (folder / "cmult_open.spice").write_text(text)
    print(f"stability: {note}")

    # A mismatch seed reads the Gm loop alone, which its row needs; nominal devices read every loop
    # at the reset code, and at the trim's ends at the binding codes K = 1 and 15
    if "MC_MM_SWITCH=1" in Path(os.environ["SIGNOFF_HEADER"]).read_text().replace(" ", ""):
        seed = loop_run(folder, TRIM_RESET, [".param loops=1"])
        if seed is None:
            return 1
        print(f"pm_gm_deg = {seed['pm_gm_deg']}")
        return 0
    runs = {TRIM_RESET: loop_run(folder, TRIM_RESET)}
    runs.update({code: loop_run(folder, code, [".param ends=1"]) for code in TRIM_ENDS})
    if any(figures is None for figures in runs.values()):
        return 1
    for figure in FIGURES:
        print(f"{figure} = {runs[TRIM_RESET][figure]}")
    print(f"pm_trim_ends_deg = {min(float(runs[code][figure]) for code in TRIM_ENDS for figure in FIGURES):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
