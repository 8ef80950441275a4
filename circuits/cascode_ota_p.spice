.subckt cascode_ota_p vdd vss inn out isnk isrc on onb
xtail0 tail0 isrc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four bias units in series, 0.125 uA
xtail1 tail1 isrc tail0 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low gm sets the loop crossover, so the output needs no capacitor
xtail2 tail2 isrc tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail isrc tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 fa inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS pair, inputs near vdd-0.15 V
xn2 fb inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa fa isnk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA fold source
xsb fb isnk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA fold source
xca da vpc fa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ folding cascode
xcb out vpc fb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ folding cascode
xna da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain mirror, so out reaches 0.3 V at ss_cold
xnb out da vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvpcb vpc isrc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA into the cascode bias diode
xvpcd vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode puts vpc near vdd-1.2 V
xclamp out on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascodes off in power-down

* DRAIN REFERENCE
xr1 vdd vr1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 150 kohm at 1 uA holds the PMOS units at 0.15 V Vsd
xr2 vr1 vr2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr3 vr2 vr3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xr4 vr3 inp vss sky130_fd_pr__res_high_po w=0.35 l=40
xi0 inp isrc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units, 1 uA
xi1 inp isrc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cascode_ota_p
