import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CODES = range(1, 16)
SLOPE_CAPACITANCE = 5e-12  # the comparator ramps run at IB/(M x 5 pF), the nominal slope of each code
SPAN = 0.02  # each comparator ramp starts and ends this far from its tap
SETTLE = 1.5e-6  # hold before each comparator ramp, as the comparator rests through a half period
VIN_RESISTANCE = 1e3  # rvin of model_window.sp
CHARGE_PARTS = ("at", "linear", "total", "from")
MIRROR_POINTS = ("low", "zero", "high", "swing")
TRIM_RESET = 29
TRIM_CODES = range(64)
TRIM_LINE = re.compile(r"^trim code (\d+): (\S+) A$", re.M)
RS_BAND = (1e3, 300e3)  # Rs is the least real part of the impedance here, clear of the leak and the loop
MODEL_SOURCES = (ROOT / "rtl/gatmo_model.sv", ROOT / "benches/model_codes.sv")
ERRORS = re.compile(r"^\s*(error|fatal)\b|^\s*meas\b.*\bfailed", re.I | re.M)


class BenchError(Exception):
    pass


def corner():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_IB", "SIGNOFF_VREF", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "ib": float(os.environ["SIGNOFF_IB"]),
            "vref": float(os.environ["SIGNOFF_VREF"]), "vdd": float(os.environ["SIGNOFF_VDD"])}


# DECKS

def compose(setting, name, extra=(), top=(), pins=True):
    """A run deck: the body's title, the corner's models and cells, the body and any lines the run adds.

    The trim pins stand at the reset code unless pins is false, for a run whose logic drives them or
    that drives them itself. A plain deck's own includes are left out, since these take their place."""
    body = [line for line in (ROOT / f"benches/{name}.sp").read_text().split("\n")
            if not line.lower().startswith(".include")]
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    deck = [body[0],
            f'.include "{setting["header"]}"',
            f'.include "{setting["netlist"]}"',
            *[f'.include "{ROOT / level}"' for level in top],
            f'.include "{cells}"',
            f'.include "{ROOT / "benches/supplies.spice"}"',
            *([f'.include "{ROOT / "benches/trim_pins.spice"}"'] if pins else []),
            *body[1:], *extra, ".end"]
    path = setting["folder"] / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def named_figures(text, names):
    """The last value of each named figure in a log, or BenchError for a missing or garbled one."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise BenchError(f"no figure {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{name} = {found[-1]} is not a number")
    return values


def start(setting, deck):
    log = open(deck.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)


def finish(process, deck, names):
    """The named figures of a finished run, or BenchError on any error, failed measure or missing figure."""
    code = process.wait()
    text = deck.with_suffix(".log").read_text()
    errors = ERRORS.findall(text)
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if found:
            try:
                values[name] = float(found[-1])
            except ValueError:
                raise BenchError(f"{deck.name}: {name} = {found[-1]} is not a number")
    missing = [name for name in names if name not in values]
    if code or errors or missing:
        raise BenchError(f"{deck.name}: ngspice exit {code}, {len(errors)} error lines, "
                         f"missing {', '.join(missing) or 'nothing'}; see {deck.with_suffix('.log')}")
    return values


def run(setting, deck, names):
    return finish(start(setting, deck), deck, names)


# BLOCK RUNS

def window_deck(setting):
    """Comparator ramps at each code's slope past each tap, with the measures of their delays and of the
    charge that each comparator takes from vin beyond its linear load before it trips."""
    high, low = setting["vref"] * 7 / 12, setting["vref"] * 3 / 12
    points = [(0, low), (14e-6, low)]
    control = [".option method=gear", ".control", "tran 10n {end}",
               "meas tran wake_at when v(ready)=0.9 rise=1",
               "meas tran vth_hi_v avg v(vth_hi) from=12u to=13u",
               "meas tran vth_lo_v avg v(vth_lo) from=12u to=13u",
               "let wake_delay_us = (wake_at - 1.001e-6)*1e6",
               f"let vin_current = (v(vin_source) - v(vin))/{VIN_RESISTANCE:g}",
               "print wake_delay_us vth_hi_v vth_lo_v"]
    t = 14e-6
    for code in CODES:
        slope = setting["ib"] / ((code + 1) * SLOPE_CAPACITANCE)
        length = 2 * SPAN / slope
        for edge, (begin, finish_at) in (("hi", (high - SPAN, high + SPAN)), ("lo", (low + SPAN, low - SPAN))):
            points += [(t + 0.2e-6, begin), (t + 0.2e-6 + SETTLE, begin)]
            ramp_from = t + 0.2e-6 + SETTLE
            t = ramp_from + length
            points.append((t, finish_at))
            name = f"td_{edge}_m{code + 1}"
            tap, cross, turn, leave = (("vth_hi_v", "rise", "dn", "up") if edge == "hi" else
                                        ("vth_lo_v", "fall", "up", "dn"))
            control += [f"meas tran {name}_on trig v(vin) val=$&{tap} {cross}=1 td={ramp_from:.9g} "
                        f"targ v({turn}) val=0.9 rise=1 td={ramp_from:.9g}",
                        f"meas tran {name}_off trig v(vin) val=$&{tap} {cross}=1 td={ramp_from:.9g} "
                        f"targ v({leave}) val=0.9 fall=1 td={ramp_from:.9g}",
                        f"let {name}_ns = ({name}_on + {name}_off)*0.5e9",
                        f"print {name}_ns"]
            # the linear load's current is read on the first half of the ramp's way to the tap
            charge = f"qc_{edge}_m{code + 1}"
            control += [f"meas tran {charge}_at when v(vin)=$&{tap} {cross}=1 td={ramp_from:.9g}",
                        f"meas tran {charge}_linear avg vin_current from={ramp_from + 0.05 * length:.9g} "
                        f"to={ramp_from + 0.25 * length:.9g}",
                        f"meas tran {charge}_total integ vin_current from={ramp_from:.9g} to=$&{charge}_at",
                        f"let {charge}_from = {ramp_from:.9g}",
                        f"print {charge}_at {charge}_linear {charge}_total {charge}_from"]
    control[2] = control[2].format(end=f"{t + 0.5e-6:.9g}")
    source = "vin_source_pwl vin_source 0 pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"
    names = ["wake_delay_us", "vth_hi_v", "vth_lo_v"]
    for code in CODES:
        for edge in ("hi", "lo"):
            names += [f"td_{edge}_m{code + 1}_ns"] + [f"qc_{edge}_m{code + 1}_{part}" for part in CHARGE_PARTS]
    return compose(setting, "model_window", [source] + control + [".endc"]), names


def mirror_deck(setting):
    """Out2's gain against Out1 and its current into the held top plate at every code, each at that code's capacitor current."""
    control = [".control"]
    names = []
    for code in CODES:
        control += [f"alterparam b{bit} = {code >> bit & 1}" for bit in range(4)]
        swing = setting["ib"] / (code + 1)
        control += ["reset", f"dc iinject {-swing:.6g} {swing:.6g} {swing:.6g}",
                    "let out2 = i(vtop)",
                    f"let out2_k{code}_low = out2[0]",
                    f"let out2_k{code}_zero = out2[1]",
                    f"let out2_k{code}_high = out2[2]",
                    f"let out2_k{code}_swing = {swing:.6g}",
                    f"print out2_k{code}_low out2_k{code}_zero out2_k{code}_high out2_k{code}_swing"]
        names += [f"out2_k{code}_{point}" for point in MIRROR_POINTS]
    return compose(setting, "model_mirror", control + [".endc"]), names


def cmult_block(netlist):
    text = Path(netlist).read_text().replace("\n+", " ")
    block = re.search(r"(?ims)^\.subckt\s+cmult\s.*?^\.ends", text)
    if not block:
        raise BenchError("the netlist has no cmult")
    return [line.split() for line in block.group(0).split("\n")]


def mim_line(netlist):
    """The one cap_mim_m3_1 of cmult, as the netlist places it, on the nodes mtop and 0."""
    mims = [words for words in cmult_block(netlist) if "sky130_fd_pr__cap_mim_m3_1" in words]
    if len(mims) != 1:
        raise BenchError(f"cmult holds {len(mims)} cap_mim_m3_1, not one")
    words = mims[0]
    where = words.index("sky130_fd_pr__cap_mim_m3_1")
    return " ".join(["xmim", "mtop", "0"] + words[where:])


def wiring_lines(netlist):
    """The extracted capacitors between the plates, vin and x, on the nodes wtop and 0."""
    lines = []
    for words in cmult_block(netlist):
        if len(words) >= 4 and words[0][0] in "cC" and {words[1].lower(), words[2].lower()} == {"vin", "x"}:
            lines.append(" ".join([f"cwiring{len(lines)}", "wtop", "0"] + words[3:]))
    return lines


def vin_deck(setting):
    """Impedance of the loaded top plate at K = 0 to 15, Cplaced alone and the wiring between the plates."""
    control = ["vmim mtop 0 dc 0.5 ac 1", mim_line(setting["netlist"]),
               "vwiring wtop 0 dc 0.5 ac 1", *wiring_lines(setting["netlist"]), ".control"]
    names = ["cplaced_pf", "cwiring_pf"]
    for code in range(16):
        control += [f"alterparam b{bit} = {code >> bit & 1}" for bit in range(4)]
        control += ["reset", f"ac dec 20 {RS_BAND[0]:g} {RS_BAND[1]:g}",
                    "let resistance = real(v(vin))",
                    f"let rs_k{code}_kohm = real(vecmin(resistance))/1e3",
                    f"let ceq_k{code}_pf = real(-1e12/(2*pi*frequency[0]*imag(v(vin))[0]))",
                    f"print rs_k{code}_kohm ceq_k{code}_pf"]
        names += [f"rs_k{code}_kohm", f"ceq_k{code}_pf"]
        if code == 0:
            control += ["let cplaced_pf = real(abs(imag(i(vmim))[0])*1e12/(2*pi*frequency[0]))",
                        "let cwiring_pf = real(abs(imag(i(vwiring))[0])*1e12/(2*pi*frequency[0]))",
                        "print cplaced_pf cwiring_pf"]
    return compose(setting, "model_vin", control + [".endc"]), names


def mirror_figures(code, low, zero, high, swing):
    """Out2's gain against Out1 and its current into vin with no capacitor current, from Out2's current
    into the held vin at -swing, 0 and +swing injected into x."""
    if swing <= 0:
        raise BenchError(f"K = {code}: no injected current")
    gain = -(high - low) / (2 * swing)
    if not 0.5 < gain / code < 2:
        raise BenchError(f"Out2 gives {gain:.4g} against Out1 at K = {code}, outside the sense of a mirror")
    return gain, zero


def comparator_charge(edge, at, linear, total, start):
    """Charge that a comparator takes from vin beyond its linear load, from the start of a ramp to the
    crossing of its tap, counted as the charge the ramp's current must bring (positive when it slows vin)."""
    if edge not in ("hi", "lo"):
        raise BenchError(f"no comparator {edge}")
    if not at > start:
        raise BenchError(f"comparator_{edge}: the crossing at {at:.6g} s is not after the ramp's start at {start:.6g} s")
    if linear == 0 or (linear > 0) != (edge == "hi"):
        raise BenchError(f"comparator_{edge}: the ramp's current {linear:.4g} A runs the wrong way")
    excess = total - linear * (at - start)
    return excess if edge == "hi" else -excess


def trim_currents(text):
    """The trim DAC bench's current at every code, from its log, by code."""
    currents = {}
    for code, value in TRIM_LINE.findall(text):
        try:
            currents[int(code)] = float(value)
        except ValueError:
            raise BenchError(f"trim code {code}: {value} is not a current")
    if sorted(currents) != list(TRIM_CODES) or min(currents.values()) <= 0:
        raise BenchError(f"the trim DAC bench gave {len(currents)} positive currents, not one for each of 64 codes")
    return currents


def trim_factors(setting):
    """Current at every trim code over the reset code's, from the trim DAC's block bench."""
    deck = compose(setting, "trimdac", pins=False)
    run(setting, deck, ["trim_step_max_pct"])
    currents = trim_currents(deck.with_suffix(".log").read_text())
    return {f"trim_factor_c{code}": currents[code] / currents[TRIM_RESET] for code in TRIM_CODES}


def extract(setting, together=True):
    """Every model parameter at this corner, from four block runs, the first two side by side if together."""
    folder = setting["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    window, window_names = window_deck(setting)
    vin, vin_names = vin_deck(setting)
    mirror, mirror_names = mirror_deck(setting)
    ramp = compose(setting, "model_ramp")
    waiting = [(vin, vin_names, start(setting, vin))]
    if together:
        waiting.append((window, window_names, start(setting, window)))
    figures = {}
    try:
        for deck, names, process in waiting:
            figures.update(finish(process, deck, names))
        if not together:
            figures.update(run(setting, window, window_names))
        figures.update(run(setting, mirror, mirror_names))
        figures.update(run(setting, ramp, ["source_ua", "sink_ua"]))
        figures.update(trim_factors(setting))
    finally:
        for _, _, process in waiting:
            if process.poll() is None:
                process.kill()
    for code in CODES:
        gain, current = mirror_figures(code, *(figures[f"out2_k{code}_{point}"] for point in MIRROR_POINTS))
        figures[f"out2_gain_k{code}"] = gain
        figures[f"out2_offset_k{code}_na"] = current * 1e9
        for edge in ("hi", "lo"):
            name = f"qc_{edge}_m{code + 1}"
            figures[f"{name}_fc"] = comparator_charge(edge, *(figures[f"{name}_{part}"] for part in CHARGE_PARTS)) * 1e15
    figures["cvin_pf"] = figures["ceq_k0_pf"] - figures["cplaced_pf"] - figures["cwiring_pf"]
    return figures


# MODEL

def include(setting, figures):
    """The model's parameter file for this corner."""
    def table(name, unit, key):
        lines = [f"    function automatic real {name}(input logic [3:0] code);", "        case (code)"]
        lines += [f"            4'd{code}: {name} = {key(code) * unit:.6e};" for code in range(16)]
        lines += ["        endcase", "    endfunction"]
        return lines

    delay = lambda edge: lambda code: figures[f"td_{edge}_m{max(code, 1) + 1}_ns"]
    charge = lambda edge: lambda code: figures[f"qc_{edge}_m{max(code, 1) + 1}_fc"]
    text = [f"    localparam real IB_EXTRACTED = {setting['ib']:.6e};",
            f"    localparam real VREF_EXTRACTED = {setting['vref']:.6e};",
            f"    localparam real WAKE_DELAY = {figures['wake_delay_us'] * 1e-6:.6e};",
            f"    localparam real THRESHOLD_HIGH = {figures['vth_hi_v']:.6e};",
            f"    localparam real THRESHOLD_LOW = {figures['vth_lo_v']:.6e};",
            f"    localparam real SOURCE_CURRENT = {figures['source_ua'] * 1e-6:.6e};",
            f"    localparam real SINK_CURRENT = {figures['sink_ua'] * 1e-6:.6e};",
            f"    localparam real CPLACED = {figures['cplaced_pf'] * 1e-12:.6e};",
            f"    localparam real CWIRING = {figures['cwiring_pf'] * 1e-12:.6e};",
            f"    localparam real CVIN = {figures['cvin_pf'] * 1e-12:.6e};",
            "",
            # K = 0 disables Out2
            *table("out2_gain", 1, lambda code: figures[f"out2_gain_k{code}"] if code else 0.0),
            "",
            *table("out2_current", 1e-9, lambda code: figures[f"out2_offset_k{code}_na"] if code else 0.0),
            "",
            *table("series_resistance", 1e3, lambda code: figures[f"rs_k{code}_kohm"]),
            "",
            # K = 0 is outside the specification, so it takes the delays and charges measured at K = 1
            *table("delay_high", 1e-9, delay("hi")),
            "",
            *table("delay_low", 1e-9, delay("lo")),
            "",
            *table("charge_high", 1e-15, charge("hi")),
            "",
            *table("charge_low", 1e-15, charge("lo")),
            "",
            f"    localparam logic [5:0] TRIM_RESET = 6'd{TRIM_RESET};",
            "",
            "    function automatic real trim_factor(input logic [5:0] code);",
            "        case (code)",
            *[f"            6'd{code}: trim_factor = {figures[f'trim_factor_c{code}']:.6e};" for code in TRIM_CODES],
            "        endcase",
            "    endfunction"]
    path = setting["folder"] / "gatmo_model_params.svh"
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(setting, parameters):
    """Settled periods of the model at every code, in seconds, by M."""
    folder = setting["folder"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), "-I", str(parameters.parent),
                            *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog: {build.stderr.strip()[-1000:]}")
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+ib={setting['ib']:.6e}",
                           f"+vref={setting['vref']:.6e}"], capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    periods = {int(m): float(value) * 1e-6 for m, value in re.findall(r"^period_m(\d+)_us = (\S+)$", done.stdout, re.M)}
    if done.returncode or sorted(periods) != [code + 1 for code in CODES]:
        raise BenchError(f"model run: vvp exit {done.returncode}, periods for M = {sorted(periods)}; see {folder / 'model.log'}")
    return periods


def linearity(periods, line_period):
    """Worst deviation, in percent, of the periods from line_period times M."""
    if not periods:
        raise BenchError("no periods")
    return max(100 * abs(period / (line_period * m) - 1) for m, period in periods.items())


def main():
    try:
        setting = corner()
        figures = extract(setting)
        periods = simulate(setting, include(setting, figures))
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    swing = figures["vth_hi_v"] - figures["vth_lo_v"]
    current = 2 / (1 / figures["source_ua"] + 1 / figures["sink_ua"]) * 1e-6
    line = 2 * figures["cplaced_pf"] * 1e-12 * swing / current
    for name in ("cplaced_pf", "cvin_pf", "rs_k1_kohm", "rs_k15_kohm", "td_hi_m2_ns", "td_lo_m2_ns",
                 "td_hi_m16_ns", "td_lo_m16_ns", "source_ua", "sink_ua", "wake_delay_us", "cwiring_pf",
                 "out2_gain_k1", "out2_gain_k15", "out2_offset_k1_na", "out2_offset_k15_na"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"window_mv = {swing * 1e3:.6g}")
    for m, period in sorted(periods.items()):
        print(f"period_m{m}_us = {period * 1e6:.6g}")
    print(f"linearity_err_pct = {linearity(periods, line):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
