#!/usr/bin/env python3
"""Types out circuits/out_mirror.spice: the Out1 and Out2 unit arrays, their cascodes and the group switches."""
from pathlib import Path

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def mos(name, d, g, s, b, w, l, note=""):
    kind = NFET if b == "vss" else PFET
    if kind == PFET and l == 0.15:
        l = 0.35  # l = 0.15 leaks about 57 nA/um when off at ff, 85 C
    line = f"{name} {d} {g} {s} {b} {kind} w={w:g} l={l:g} ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"
    return line + (f" $ {note}" if note else "")


SIDES = {  # line, rail, unit w, unit l, cascode w, drain node, cascode gate, size reason
    "n": ("gn", "vss", 4, 4, 4, "dn2", "vcn", "16 um2 unit, 1.9% current sigma in weak inversion"),
    "p": ("gp", "vdd", 4, 6, 4, "dp2", "vcp", "24 um2 unit, 2.0% current sigma in weak inversion"),
}
DECODE = """\
xe0a e0b k0 e0m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0c e0m on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0d e0b k0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0e e0b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0f e0 e0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0g e0 e0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe1a e1b k1 e1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1c e1m on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1d e1b k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1e e1b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1f e1 e1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1g e1 e1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2a e2b k2 e2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2c e2m on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2d e2b k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2e e2b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2f e2 e2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2g e2 e2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe3a e3b k3 e3m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3c e3m on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3d e3b k3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3e e3b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3f e3 e3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3g e3 e3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
"""
MASTERS = ["e0", "e1", "e2", "e2", "e3", "e3", "e3", "e3"]  # ceil(K/2) master units, so D and M*Gm follow 1/M
GROUPS = [1, 2, 4, 8]


def side(key):
    line, rail, w, l, wc, drain, vc, reason = SIDES[key]
    master = "fx" if key == "n" else "fr"
    out = [f"* {'NMOS' if key == 'n' else 'PMOS'} MASTERS"]
    for i, select in enumerate(MASTERS):
        note = f"master unit, on with {select}"
        out.append(mos(f"xm{key}{i}", f"m{key}d{i}", line, rail, rail, w, l, note))
        out.append(mos(f"xm{key}c{i}", master, f"c{key}{select}", f"m{key}d{i}", rail, wc, 0.5,
                       "unit cascode, same drain voltage as the output units" if i == 0 else ""))
    out += ["", f"* {'NMOS' if key == 'n' else 'PMOS'} OUT1"]
    out.append(mos(f"xo1{key}", f"o1{key}d", line, rail, rail, w, l, reason))
    out.append(mos(f"xo1{key}c", "x", vc, f"o1{key}d", rail, wc, 0.5, "unit cascode, holds the Out1 drain at the Out2 drain"))
    out += ["", f"* {'NMOS' if key == 'n' else 'PMOS'} OUT2"]
    for g, size in enumerate(GROUPS):
        for u in range(size):
            out.append(mos(f"x{key}{g}{u}", drain, f"{line}{g}", rail, rail, w, l, f"group {size}" if u == 0 else ""))
        for u in range(size):
            out.append(mos(f"x{key}c{g}{u}", "vin", f"c{key}{g}", drain, rail, wc, 0.5,
                           "one cascode for each unit keeps every enabled cascode at the Out1 density" if g == u == 0 else ""))
    return out


def select(key, gate, source, on, off):
    """Transmission gate from source to gate with enable on, and a clamp to the off rail."""
    clamp = mos(f"x{gate}o", gate, off if key == "n" else on, "vss", "vss", 0.42, 0.15) if key == "n" else \
        mos(f"x{gate}o", gate, on, "vdd", "vdd", 0.42, 0.15)
    return [mos(f"x{gate}n", source, on, gate, "vss", 1, 0.15), mos(f"x{gate}p", source, off, gate, "vdd", 1, 0.15), clamp]


def switches():
    out = []
    for g in range(4):
        out += ["", f"* GROUP {GROUPS[g]} SELECT"]
        for key in "np":
            line, vc = SIDES[key][0], SIDES[key][6]
            out += select(key, f"{line}{g}", line, f"e{g}", f"e{g}b")
            out += select(key, f"c{key}{g}", vc, f"e{g}", f"e{g}b")
            out += select(key, f"c{key}e{g}", vc, f"e{g}", f"e{g}b")
    return out


def lines():
    ports = "vdd vss x vin fr fx vcn vcp dn2 dp2 isrc on onb k0 k1 k2 k3"
    out = ["* Generated by circuits/out_mirror.py", f".subckt out_mirror {ports}", ""]
    out += side("n") + [""] + side("p") + [""]
    out += ["* LINE FOLLOWERS"]
    for key, node in (("n", "fx"), ("p", "fr")):
        line = SIDES[key][0]
        out.append(mos(f"xf{key}", "vdd", node, line, "vss", 40, 0.5, "line follower, weak inversion"))
        out.append(mos(f"xi{key}", line, "isrc", "vss", "vss", 28, 2, "14 uA, sized for a line pole near 20 MHz with all 24 units on it"))
        out.append(f"xc{node} {node} vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF: dominant pole of the follower loop")
    out += ["", "* POWER-DOWN CLAMPS"]
    out.append(mos("xfrclamp", "fr", "onb", "vss", "vss", 0.42, 0.15))
    out.append(mos("xfxclamp", "fx", "onb", "vss", "vss", 0.42, 0.15))
    out.append(mos("xgnclamp", "gn", "onb", "vss", "vss", 0.42, 0.15))
    out.append(mos("xgpclamp", "gp", "on", "vdd", "vdd", 0.42, 0.15))
    out += ["", "* CODE", *DECODE.strip().split("\n"), ""] + switches() + ["", "cw_gn gn vss 40f $ wire", "cw_gp gp vss 40f $ wire", "cw_dn2 dn2 vss 20f $ wire",
                                "cw_dp2 dp2 vss 20f $ wire", ".ends out_mirror", ""]
    return out


Path(__file__).with_suffix(".spice").write_text("\n".join(lines()))
