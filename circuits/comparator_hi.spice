.subckt comparator_hi vdd vss inp inn on onb ibias out

* BIAS
Xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit near weak inversion, 0.65 V at ss_cold
Xbias_off ibias onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* FIRST STAGE
Xtail1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 3 uA tail
Xtail2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 3 uA tail
Xtail3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 3 uA tail
Xin_n mir inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion for tail headroom at 0.7 V, 16 um2 for 1.2 mV sigma
Xin_p first inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion for tail headroom at 0.7 V, 16 um2 for 1.2 mV sigma
Xmir_d mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2 in strong inversion, 1 mV of offset sigma
Xmir_o first mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2 in strong inversion, 1 mV of offset sigma
Xfirst_off first on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.25 for leakage at ff_hot

* SECOND STAGE
* The load gates sit behind a long triode device. Tied straight to ibias, the
* swing of the second stage kicks the tail line through the load overlap, the
* tail couples into the 110 kohm tap and the output chatters on a slow ramp.
Xisolate load_gate vdd ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 300 kohm
Xdrive second first vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, trips near the first-stage balance
Xload1 second load_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 2 uA load
Xload2 second load_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 2 uA load
Xsecond_off second onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* OUTPUT
Xinv1_n x1 second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xinv1_p x1 second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.25 for leakage at ff_hot
Xinv2_n out x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xinv2_p out x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.25 for leakage at ff_hot
.ends
