#!/usr/bin/env python3
"""Types out circuits/trimdac.spice: the trim DAC's unit arrays, its bit enables and the trimmed lines."""
from pathlib import Path

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def mos(name, d, g, s, b, w, l, note=""):
    kind = NFET if b == "vss" else PFET
    line = f"{name} {d} {g} {s} {b} {kind} w={w:g} l={l:g} ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"
    return line + (f" $ {note}" if note else "")


# SIZES
UNIT = (1, 20)  # DAC unit, about 1.9% current sigma at 15 nA
SWITCH = (0.42, 0.5)  # per unit; a group's switch is as wide as its units together, so every unit sees the same drop
DAC_CASCODE = (10, 0.5)
BIAS_N, BIAS_P, CASCODE = (2.8, 5.6), (2.8, 5.6), (2, 1)  # bias block's units and cascodes
INPUT_UNITS = 68  # 1 uA at the reset code gives 14.7 nA a unit
FIXED_UNITS = 5
BASE_UNITS = 3  # bias units on ngate, 1.5 uA
BITS = 6


def enables():
    out = ["* BIT ENABLES", "* Each bit closes its group's switches only while the macro is on."]
    for bit in range(BITS):
        out += [mos(f"xe{bit}a", f"e{bit}b", f"tr{bit}", f"e{bit}m", "vss", 0.42, 0.15),
                mos(f"xe{bit}c", f"e{bit}m", "on", "vss", "vss", 0.42, 0.15),
                mos(f"xe{bit}d", f"e{bit}b", f"tr{bit}", "vdd", "vdd", 0.42, 0.35),
                mos(f"xe{bit}e", f"e{bit}b", "on", "vdd", "vdd", 0.42, 0.35),
                mos(f"xe{bit}f", f"e{bit}", f"e{bit}b", "vss", "vss", 0.42, 0.15),
                mos(f"xe{bit}g", f"e{bit}", f"e{bit}b", "vdd", "vdd", 0.84, 0.35)]
    return out


def group(name, drain, enable, count, note=""):
    """count units with their sources joined, and one switch as wide as count unit switches."""
    out = [mos(f"x{name}u{n}", drain, "i_trim", f"s{name}", "vss", *UNIT, note if n == 0 else "") for n in range(count)]
    return out + [mos(f"x{name}s", f"s{name}", enable, "vss", "vss", SWITCH[0] * count, SWITCH[1])]


def dac():
    out = ["* DAC INPUT",
           "* i_trim takes 0.5 uA from the bias and a copy of a quarter of the trimmed current, so the",
           "* step follows the current and stays near 0.85% from code 0 to 63.",
           mos("xincas", "i_trim", "ncas", "dx", "vss", *DAC_CASCODE, "wide, so dx sits near 0.3 V, past the 4 Ut where a unit in weak inversion still follows its drain"),
           mos("xpark", "vdd", "onb", "i_trim", "vss", 0.42, 0.5,
               "parks the line a threshold below vdd in power-down, with every source open, so it settles from above"),
           mos("xfeed", "feedx", "pgate_t", "vdd", "vdd", *BIAS_P, "pmos unit on the trimmed line"),
           mos("xfeedc", "i_trim", "pcas", "feedx", "vdd", *CASCODE)]
    out += group("in", "dx", "on", INPUT_UNITS, "68 units")
    out += ["", "* DAC OUTPUT", mos("xoutcas", "pgate_t", "ncas", "dy", "vss", *DAC_CASCODE, "equal to xincas")]
    out += group("fixed", "dy", "on", FIXED_UNITS, "always on, so code 0 gives 0.78 of the reset current")
    for bit in range(BITS):
        out += group(f"b{bit}", "dy", f"e{bit}", 1 << bit)
    return out


def lines():
    out = ["* BASE", "* Three bias units on the untrimmed line carry 1.5 uA of the 2 uA at the reset code 29."]
    for n in range(BASE_UNITS):
        out += [mos(f"xbase{n}", "basex", "ngate", "vss", "vss", *BIAS_N, "nmos unit" if n == 0 else ""),
                mos(f"xbasec{n}", "pgate_t", "ncas", "basex", "vss", *CASCODE)]
    out += ["", "* TRIMMED PMOS LINE", "* Four pmos units take 2 uA at the reset code, so each copy is a bias unit at 0.5 uA."]
    for n in range(4):
        out += [mos(f"xtp{n}", "tpx", "pgate_t", "vdd", "vdd", *BIAS_P),
                mos(f"xtpc{n}", "pgate_t", "pcas", "tpx", "vdd", *CASCODE)]
    out += ["", "* TRIMMED NMOS LINE",
            mos("xtn_p", "tnpx", "pgate_t", "vdd", "vdd", *BIAS_P),
            mos("xtn_pc", "ngate_t", "pcas", "tnpx", "vdd", *CASCODE),
            mos("xtn_c", "ngate_t", "ncas", "tnx", "vss", *CASCODE),
            mos("xtn", "tnx", "ngate_t", "vss", "vss", *BIAS_N, "diode as the bias input")]
    out += ["", "* OUTPUTS"]
    for name, count in (("ramp_src", 1), ("cmult_src", 2)):
        for n in range(count):
            out += [mos(f"x{name}{n}", f"{name}_x", "pgate_t", "vdd", "vdd", *BIAS_P),
                    mos(f"x{name}c{n}", f"i_{name}", "pcas", f"{name}_x", "vdd", *CASCODE)]
    for name, count in (("ramp_snk", 1), ("cmult_snk", 2)):
        for n in range(count):
            out += [mos(f"x{name}{n}", f"{name}_x", "ngate_t", "vss", "vss", *BIAS_N),
                    mos(f"x{name}c{n}", f"i_{name}", "ncas", f"{name}_x", "vss", *CASCODE)]
    out += ["", "* POWER-DOWN CLAMPS",
            mos("xclamp_p", "pgate_t", "on", "vdd", "vdd", 0.5, 0.5),
            mos("xclamp_n", "ngate_t", "onb", "vss", "vss", 0.5, 0.5),
            "", "cw_i_trim i_trim vss 50f $ wire over the unit array",
            "cw_pgate_t pgate_t vss 10f $ wire", "cw_ngate_t ngate_t vss 5f $ wire"]
    return out


def netlist():
    ports = "vdd vss on onb " + " ".join(f"tr{bit}" for bit in range(BITS))
    ports += " i_trim ngate ncas pcas i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk"
    body = ["* Generated by circuits/trimdac.py", f".subckt trimdac {ports}", ""]
    for part in (enables(), dac(), lines()):
        body += part + [""]
    return "\n".join(body + [".ends trimdac"]) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("trimdac.spice").write_text(netlist())
