.subckt cmult vdd vss vin ref vdn vref k0 k1 k2 k3 on onb ready readyb isrc isnk

* CORE
xgm vdd vss xg refq on onb isnk isrc fr fx gm_core
xout vdd vss x vin fr fx fr fx vcn vcp dn2 dp2 isrc on onb k0 k1 k2 k3 out_mirror
xotan vdd vss vdn dn2 vcn isnk on onb cascode_ota_n
xotap vdd vss dp2 vcp isnk isrc on onb cascode_ota_p

* LAG NETWORK
* The pair sees x through a lag-lead: unity gain in the band, 0.3 above 500 kHz, so the loop crosses
* over near 2 MHz on a small Cx. Each resistor unit is 50 kohm.
xrl0 x lr0 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ fourteen units, 0.7 Mohm
xrl1 lr0 lr1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl2 lr1 lr2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl3 lr2 lr3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl4 lr3 lr4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl5 lr4 lr5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl6 lr5 lr6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl7 lr6 lr7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl8 lr7 lr8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl9 lr8 lr9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl10 lr9 lr10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl11 lr10 lr11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl12 lr11 lr12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrl13 lr12 xg vss sky130_fd_pr__res_high_po w=0.35 l=50
xrz0 xg lz0 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ six units, 0.3 Mohm: alpha 0.3
xrz1 lz0 lz1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrz2 lz1 lz2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrz3 lz2 lz3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrz4 lz3 lz4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrz5 lz4 nc vss sky130_fd_pr__res_high_po w=0.35 l=50
xcc nc vref nc vss sky130_fd_pr__nfet_01v8 w=10 l=10.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 pF in inversion, zero at 500 kHz

* COMPENSATION
xcx0 x vcap x vss sky130_fd_pr__nfet_01v8 w=10.8 l=9.5 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ Cx 5.6 pF in six fingers, channel on x so it stays in inversion from 0 V
xcx1 x vcap x vss sky130_fd_pr__nfet_01v8 w=10.8 l=9.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
xcx2 x vcap x vss sky130_fd_pr__nfet_01v8 w=10.8 l=9.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
xcx3 x vcap x vss sky130_fd_pr__nfet_01v8 w=10.8 l=9.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
xcx4 x vcap x vss sky130_fd_pr__nfet_01v8 w=10.8 l=9.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
xcx5 x vcap x vss sky130_fd_pr__nfet_01v8 w=10.8 l=9.5 ad=3.132 as=3.132 pd=22.18 ps=22.18

* QUIET LINES
* The lag capacitor and the reference filter return to vref, whose own source holds them. Cx
* returns to vcap, vref behind 10 kohm with local decoupling, so the loop's current stays inside.
* vref stays up in power-down, so these capacitors are in inversion from the first edge of en,
* and vdd reaches none of them.
xriso vref vcap vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm
xcdec0 vss vcap vss vss sky130_fd_pr__nfet_01v8 w=10 l=10.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 pF, so vcap moves with x by less than half at the crossover
xcdec1 vss vcap vss vss sky130_fd_pr__nfet_01v8 w=10 l=10.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcdec2 vss vcap vss vss sky130_fd_pr__nfet_01v8 w=10 l=10.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcdec3 vss vcap vss vss sky130_fd_pr__nfet_01v8 w=10 l=10.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcdec4 vss vcap vss vss sky130_fd_pr__nfet_01v8 w=10 l=10.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcdec5 vss vcap vss vss sky130_fd_pr__nfet_01v8 w=10 l=10.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* REFERENCE FILTER
* The pair's reference is vth_lo behind 0.5 Mohm and 2 pF. comparator_lo shares vth_lo, and its
* input pair couples a vdd step into the tap; straight into the pair, x and vin would follow it.
xrf0 ref rf0 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ ten units, 0.5 Mohm: 1 us, inside the wake
xrf1 rf0 rf1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrf9 rf8 refq vss sky130_fd_pr__res_high_po w=0.35 l=50
xcrf refq vref refq vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 pF

* CAPACITOR
xcp vin x sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ Cplaced 5 pF, bottom plate on x so its parasitic lands on the virtual ground

* PLATES
xpdx x onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom plate to vss in power-down
xpdv vin onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ top plate to vss in power-down
xtien x readyb vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plates tied until ready
xtiep x ready vin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmult
