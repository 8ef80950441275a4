.subckt cmult vdd vss vin ref vdn k0 k1 k2 k3 on onb ready readyb isrc isnk

* CORE
xgm vdd vss x ref on onb isnk isrc fr fx gm_core
xout vdd vss x vin fr fx vcn vcp dn2 dp2 isrc on onb k0 k1 k2 k3 out_mirror
xotan vdd vss vdn dn2 vcn isnk on onb cascode_ota_n
xotap vdd vss dp2 vcp isnk isrc on onb cascode_ota_p

* CAPACITORS
xcp vin x sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ Cplaced 5 pF, bottom plate on x so its parasitic lands on the virtual ground
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ Cx 6 pF keeps the Gm loop crossover below the line-follower loops

* PLATES
xpdx x onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom plate to vss in power-down
xpdv vin onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ top plate to vss in power-down
xtien x readyb vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plates tied until ready
xtiep x ready vin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_x x vss 100f $ wire and the bottom-plate parasitic of Cplaced
cw_vin vin vss 50f $ wire
.ends cmult
