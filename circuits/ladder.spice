.subckt ladder vdd vss vref on onb vth_lo vth_hi vdn

* SUPPLY SWITCH
Xswitch top onb vref vref sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.2 kohm at ss_cold, 0.2% of the string
* The switch well sits at vref, not vdd, because a well at vdd lifts |Vt| above vref at ss and 1.98 V.

* STRING
Xunit12 top tap11 vss sky130_fd_pr__res_high_po w=0.69 l=100 $ 47 kohm unit, 2 uA from 1.2 V
Xunit11 tap11 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit10 tap10 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit9 tap9 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit8 tap8 vth_hi vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit7 vth_hi tap6 vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit6 tap6 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit5 tap5 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit4 tap4 vth_lo vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit3 vth_lo tap2 vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit2_upper_a tap2 vdn vss sky130_fd_pr__res_high_po w=0.69 l=100 $ half unit as two units in parallel
Xunit2_upper_b tap2 vdn vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit2_lower_a vdn tap1 vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit2_lower_b vdn tap1 vss sky130_fd_pr__res_high_po w=0.69 l=100
Xunit1 tap1 vss vss sky130_fd_pr__res_high_po w=0.69 l=100

* TAP DECOUPLING
* nfet capacitors with their channel on the tap and vref, 0.9 V above, on the gate. vth_hi has none:
* at 0.7 V only vdd could invert one, and a vdd step then reached vin through the string.
Xdecouple_lo vth_lo vref vth_lo vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 pF, 1 fC of kickback gives 2 mV
Xdecouple_dn vdn vref vdn vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw_vth_hi vth_hi vss 5f $ wire
Cw_vth_lo vth_lo vss 5f $ wire
Cw_vdn vdn vss 5f $ wire

.ends
