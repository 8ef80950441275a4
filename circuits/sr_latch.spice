.subckt sr_latch vdd vss hi lo ready up dn

* Every pfet is l=0.25, because an off pfet at l=0.15 leaks about 57 nA per um
* at ff_hot and the latch stays powered in power-down.

* READY INVERSION
Xrdy_n readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrdy_p readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* UP STATE, NOT ((HI AND READY) OR DOWN)
Xup_hi_n state_up hi up_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xup_rdy_n up_x ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xup_dn_n state_up state_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xup_dn_p up_y state_dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
Xup_hi_p state_up hi up_y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
Xup_rdy_p state_up ready up_y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series

* DOWN STATE, NOT (LO OR READYB OR UP)
Xdn_lo_n state_dn lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdn_rdy_n state_dn readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdn_up_n state_dn state_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdn_rdy_p dn_y readyb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series
Xdn_up_p dn_z state_up dn_y vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series
Xdn_lo_p state_dn lo dn_z vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series

* UP OUTPUT
Xupg_a_n upb state_up up_w vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xupg_b_n up_w ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xupg_a_p upb state_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one of two in parallel
Xupg_b_p upb ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one of two in parallel
Xup_n up upb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ramp switches and clock driver
Xup_p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ramp switches and clock driver

* DOWN OUTPUT
Xdng_a_n dnb state_dn dn_w vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xdng_b_n dn_w ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xdng_a_p dnb state_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one of two in parallel
Xdng_b_p dnb ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one of two in parallel
Xdn_n dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ramp switches, matched to up
Xdn_p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ramp switches, matched to up
.ends
