.subckt wake vdd vss on onb ibias ready readyb

* CURRENT INPUT
Xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the discharge copy
Xclamp ibias onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, clamps a line with no current

* TIMING CAPACITOR
* The capacitor stands between vdd and ramp, empty in power-down, and the copy charges it until ramp
* falls below the trigger. A supply ramp with en already high starts it empty too, with ramp on vdd,
* so it runs the full delay; a capacitor to vss started at 0 V there, which read as a finished wake.
Xprecharge ramp on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor in power-down; every pfet at l=0.35 for leakage
Xdischarge ramp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy, 0.25 uA
Xcapacitor ramp vdd ramp ramp sky130_fd_pr__pfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2.1 pF in accumulation: about 10 us, so the multiplier settles with its plates tied in every seed

* SCHMITT TRIGGER
Xschmitt_p1 schmitt_p ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, the input falls at about 0.12 V/us
Xschmitt_p2 fire ramp schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xschmitt_n2 fire ramp schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xschmitt_n1 schmitt_n ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xschmitt_pf vss fire schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xschmitt_nf vdd fire schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT GATING
Xnand_p1 readyb fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ readyb and ready drive the latch and the plate switches
Xnand_p2 readyb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_n1 readyb fire nand_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_n2 nand_x on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_p ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv_n ready readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_ready ready vss 5f $ wire
Cw_readyb readyb vss 5f $ wire

.ends
