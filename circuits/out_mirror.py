#!/usr/bin/env python3
"""Types out circuits/out_mirror.spice: the master, Out1 and Out2 unit arrays, the line followers and the code switches."""
from pathlib import Path

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def mos(name, d, g, s, b, w, l, note=""):
    kind = NFET if b == "vss" else PFET
    if kind == PFET and l == 0.15:
        l = 0.35  # l = 0.15 leaks about 57 nA/um when off at ff, 85 C
    line = f"{name} {d} {g} {s} {b} {kind} w={w:g} l={l:g} ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"
    return line + (f" $ {note}" if note else "")


# SIZES
SIDES = {  # gate line, rail, unit w and l, master w and l, drain node, cascode gate, master node, follower gate
    "n": ("gn", "vss", 8, 2, 7, 1, "dn2", "vcn", "fx", "fxg"),
    "p": ("gp", "vdd", 5.6, 8.4, 2, 3, "dp2", "vcp", "fr", "frg"),
}
UNIT_NOTE = {"n": "16 um2 unit, 2.3% current sigma at the K = 15 current",
             "p": "47 um2 unit, since the PMOS Out1's error set most of the DC current into vin"}
MASTER_NOTE = {"n": "short master at 2.3 times the unit's current density, so its drain-current lag stays above the line pole",
               "p": "short master at 4 times the unit's current density, and the unit's W/L, so gp leaves fr 0.18 V below vdd at ff_hot"}
W1 = {"n": 7.03, "p": 5.11}  # Out1 narrower: Out2/Out1 = K(1 + eps), eps about 0.06 on average, split so that the two halves of Out2 carry equal standing current at K = 15 (no DC current into vin)
# Unit widths of groups 1, 2 and 4; group 8 has the full unit. Out1's NMOS stack and the single PMOS
# unit gain more against a unit at the higher current of the low codes, so the groups that run alone
# there are narrower: group 1 sets M = 2 against M = 16, groups 2 and 4 the line through M = 3 and 5.
W_GROUP = {"n": (7.21, 7.68, 7.84), "p": (5.05, 5.38, 5.49)}
# M/2 masters at every code: a half master always on, half a master with k0 and 1, 2 and 4 with k1 to k3,
# so D = I_fold/(M/2) and G = M*Gm/(M/2) is the same at every code
MASTERS = [("", 0.5), ("e0", 0.5), ("e1", 1), ("e2", 1), ("e2", 1), ("e3", 1), ("e3", 1), ("e3", 1), ("e3", 1)]
GROUPS = [1, 2, 4, 8]
DECODE = """\
xe{g}a e{g}b k{g} e{g}m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe{g}c e{g}m on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe{g}d e{g}b k{g} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe{g}e e{g}b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe{g}f e{g} e{g}b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe{g}g e{g} e{g}b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"""


def side(key):
    line, rail, w, l, mw, ml, drain, vc, master, _ = SIDES[key]
    name = "NMOS" if key == "n" else "PMOS"
    out = [f"* {name} MASTERS"]
    for i, (enable, share) in enumerate(MASTERS):
        gate = f"{line}m{enable[1]}" if enable else line
        out.append(mos(f"xm{key}{i}", master, gate, rail, rail, mw * share, ml, MASTER_NOTE[key] if i == 0 else ""))
    out += ["", f"* {name} OUT1"]
    if key == "n":
        for string in range(2):
            middle = f"o1{key}m{string}"
            out.append(mos(f"xo1{key}{2 * string}", middle, line, rail, rail, W1[key], l,
                           "two strings of two units: the unit's W/L at four times its area" if string == 0 else ""))
            out.append(mos(f"xo1{key}{2 * string + 1}", f"o1{key}d", line, middle, rail, W1[key], l))
    else:
        out.append(mos(f"xo1{key}0", f"o1{key}d", line, rail, rail, W1[key], l, UNIT_NOTE[key]))
    out.append(mos(f"xo1{key}c", "x", vc, f"o1{key}d", rail, 1, 0.5, "unit cascode, same density as the Out2 cascodes"))
    out += ["", f"* {name} OUT2"]
    for g, size in enumerate(GROUPS):
        for u in range(size):
            width = W_GROUP[key][g] if g < 3 else w
            note = f"group {size}"
            out.append(mos(f"x{key}{g}{u}", drain, f"{line}{g}", rail, rail, width, l, note if u == 0 else ""))
        for u in range(size):
            out.append(mos(f"x{key}c{g}{u}", "vin", f"c{key}{g}", drain, rail, 1, 0.5,
                           "narrow cascode for each unit: 1 um of drain on vin" if g == u == 0 else ""))
    return out


def select(key, gate, source, on, off):
    """Transmission gate from source to gate with enable on, and a clamp to the off rail."""
    clamp = mos(f"x{gate}o", gate, off, "vss", "vss", 0.42, 0.15) if key == "n" else mos(f"x{gate}o", gate, on, "vdd", "vdd", 0.42, 0.15)
    return [mos(f"x{gate}n", source, on, gate, "vss", 3, 0.15), mos(f"x{gate}p", source, off, gate, "vdd", 3, 0.15), clamp]


def switches():
    out = []
    for g in range(4):
        out += ["", f"* GROUP {GROUPS[g]} SELECT"]
        for key in "np":
            line, vc = SIDES[key][0], SIDES[key][7]
            out += select(key, f"{line}{g}", line, f"e{g}", f"e{g}b")
            out += select(key, f"c{key}{g}", vc, f"e{g}", f"e{g}b")
            out += select(key, f"{line}m{g}", line, f"e{g}", f"e{g}b")
    return out


def lines():
    ports = "vdd vss x vin fr fx frg fxg vcn vcp dn2 dp2 isrc on onb k0 k1 k2 k3"
    out = ["* Generated by circuits/out_mirror.py", f".subckt out_mirror {ports}",
           "* frg and fxg are the follower gates, tied to fr and fx by cmult and opened by the stability bench", ""]
    out += side("n") + [""] + side("p") + [""]
    out += ["* LINE FOLLOWERS"]
    for key in "np":
        line, follower = SIDES[key][0], SIDES[key][9]
        out.append(mos(f"xf{key}", "vdd", follower, line, "vss", 40, 0.5, "line follower, weak inversion"))
        out.append(mos(f"xi{key}", line, "isrc", "vss", "vss", 28, 2, "14 uA, line pole near 40 MHz with all 24 gates on it"))
    out += ["", "* MASTER-NODE CAPACITORS",
            "* The follower loops need a slower master node once four or more masters share the fold current. fx",
            "* takes an nfet switched in with group 4 and one with group 8: each channel sits on its group's eNb,",
            "* at 0 V with the group on, so it is in inversion then and off otherwise. fr sits within 0.4 V of vdd,",
            "* where no MOS capacitor can be inverted, so a pfet in its own well on fr runs in accumulation with its",
            "* gate on vdd, always on."]
    out.append(f"xcmn e3b fx e3b vss {NFET} w=3.3 l=3 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 0.1 pF with group 8")
    out.append(f"xcmn4 e2b fx e2b vss {NFET} w=3.3 l=1.5 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 0.05 pF with group 4")
    out.append(f"xcmp fr vdd fr fr {PFET} w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.2 pF over fr's range, referred to vdd like the PMOS half")
    out += ["", "* POWER-DOWN CLAMPS"]
    out.append(mos("xfrclamp", "fr", "onb", "vss", "vss", 0.42, 0.15))
    out.append(mos("xfxclamp", "fx", "onb", "vss", "vss", 0.42, 0.15))
    out.append(mos("xgnclamp", "gn", "onb", "vss", "vss", 0.42, 0.15))
    out.append(mos("xgpclamp", "gp", "on", "vdd", "vdd", 0.42, 0.15))
    out += ["", "* CODE"] + [DECODE.format(g=g) for g in range(4)] + switches()
    out += [".ends out_mirror", ""]
    return out


Path(__file__).with_suffix(".spice").write_text("\n".join(lines()))
