.subckt cascode_ota_n vdd vss inp inn out isnk on onb
xtail tail isnk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA from the 1 uA bias unit
xp1 d1 inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS pair, inputs near 0.15 V
xp2 out inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, long for gain
xn2 out d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp out onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascodes off in power-down
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF sets the loop crossover below the drain-node pole at K = 1
.ends cascode_ota_n
