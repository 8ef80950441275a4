* SUPPLIES
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100

* IB BENCH MIRROR
iref ibd 0 {ib}
xbm1 ibd ibd vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbm2 ibm ibd vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
vib ibm ib 0
cw_ib ib 0 20f
