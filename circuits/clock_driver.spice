.subckt clock_driver vdd vss in out
Xinv1_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on up
Xinv1_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.25 for leakage at ff_hot
Xinv2_n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 25 fF of load
Xinv2_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ about 25 fF of load, l=0.25 for leakage
.ends
