.subckt bias vdd vss en ib on onb i_cmp_lo i_cmp_hi i_trim ngate ncas pcas i_wake

* ENABLE BUFFERS
Xonb_n onb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 200 fF in 1 ns
Xonb_p onb en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ l=0.35, since an off pfet at l=0.15 leaks 57 nA/um at ff_hot
Xon_n on onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 200 fF in 2 ns at ss_cold
Xon_p on onb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_on on vss 5f $ wire
Cw_onb onb vss 5f $ wire

* IB INPUT
Xib_switch ib on ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 mV drop on, 10 pA off at ff_hot
Xin_cas ngate ncas in_x vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input copy of the output cascode
Xin in_x ngate vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ nmos unit, 0.5 uA in weak inversion, 16 um2: the multiplier's fold current is a small remainder of its copies
Cw_ngate ngate vss 5f $ wire

* CASCODE BIAS
* Both cascode lines are copied forward from ngate, so no loop can rest at zero current.
Xpcas_sink pcas ngate vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ nmos unit
Xpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow diode, pmos unit drain held 0.2 V below vdd
Xncas_source ncas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the narrow diode
Xncas_diode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow diode, nmos unit drain held at 0.13 V
Cw_pcas pcas vss 5f $ wire
Cw_ncas ncas vss 5f $ wire

* PMOS REFERENCE
Xpref_n1 pref_nx ngate vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ two nmos units, 1 uA to slew pgate
Xpref_n2 pref_nx ngate vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18
Xpref_nc1 pgate ncas pref_nx vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos cascode
Xpref_nc2 pgate ncas pref_nx vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpref_pc1 pgate pcas pref_px vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos cascode
Xpref_pc2 pgate pcas pref_px vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpref_p1 pref_px pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ pmos unit, 0.5 uA, 1.26 V of vsg at ss_cold
Xpref_p2 pref_px pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18
Cw_pgate pgate vss 5f $ wire

* NMOS OUTPUTS
Xcmp_lo_n1 cmp_lo_x ngate vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ nmos unit
Xcmp_lo_n2 cmp_lo_x ngate vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18
Xcmp_lo_c1 i_cmp_lo ncas cmp_lo_x vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos cascode, in saturation from 0.3 V
Xcmp_lo_c2 i_cmp_lo ncas cmp_lo_x vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS OUTPUTS
Xcmp_hi_p1 cmp_hi_x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ pmos unit
Xcmp_hi_p2 cmp_hi_x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18
Xcmp_hi_c1 i_cmp_hi pcas cmp_hi_x vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos cascode, in saturation up to 1.2 V at ss_cold
Xcmp_hi_c2 i_cmp_hi pcas cmp_hi_x vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtrim_p trim_x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ pmos unit, the fixed half of the trim DAC's input
Xtrim_c i_trim pcas trim_x vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos cascode
Xwake_p1 wake_y pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ two units in series for half the unit current
Xwake_p2 wake_x pgate wake_y vdd sky130_fd_pr__pfet_01v8 w=2.8 l=5.6 ad=0.812 as=0.812 pd=6.18 ps=6.18
Xwake_c i_wake pcas wake_x vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos cascode

* POWER-DOWN CLAMPS
Xclamp_ngate ngate onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the lines carry no current when clamped
Xclamp_ncas ncas onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xclamp_pgate pgate on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xclamp_pcas pcas on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
