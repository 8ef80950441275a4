.subckt ramp vdd vss vin up dn on onb isrc isnk

* SINK MIRROR
* Low-voltage cascode: the bottom drains sit near 0.17 V, so the sink holds down to about 0.24 V at vin.
xnic isrc vcn nxi vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input cascode, matched to xnoc
xni nxi isrc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 2 at 0.5 uA, near weak inversion for headroom
xno nxo isrc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with xni
xnoc ns vcn nxo vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 1 for output resistance, drain kept small for the reversal step

* SOURCE MIRROR
xpic isnk vcp pxi vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input cascode, matched to xpoc
xpi pxi isnk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 4 keeps isnk near 0.45 V at ss_cold
xpo pxo isnk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with xpi
xpoc ps vcp pxo vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 1 for output resistance

* CASCODE BIAS
* Each gate comes from a quarter copy of the other side's input into a stacked pair whose long lower device
* sits in triode, so the bottom drains follow the thermal voltage at about 5 Ut.
xncopy vcn isnk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of xpi, 0.125 uA
xnct vcn vcn nct vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as xnoc
xncb nct vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/19 of xnct sets the drop
xpcopy vcp isrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of xni, 0.125 uA
xpct vcp vcp pct vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the density of xpoc
xpcb pct vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/19 of xpct sets the drop

* STEERING
* All four switches are NMOS, because a PMOS gate at 0 V does not turn on at 0.3 to 0.7 V at ss_cold.
* The vin switches take up and dn directly and the dump switches their complements, so each node breaks
* from vin before its dump closes, and the short overlap at turn-on falls where the dump sits near vin.
xsup ps up vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1 passes 0.5 uA at vin 0.78 V at ss_cold
xsupd ps upb sdump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at W 0.42 the idle ps node rose to vdd at ss_cold
xsdn vin dn ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to xsup, so their edges cancel at vin
xsdnd kdump dnb ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ns has headroom

* DUMPS
xsdump sdump sdump vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for the lowest Vgs, 0.53 to 0.66 V
xkdump kdump kdump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.52 V at ss_cold, 1.15 V at ff_hot, small for little charge

* COMPLEMENTS
xupbp upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupbn upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnbp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnbn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
xnclamp isrc onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcnclamp vcn onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpclamp isnk on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcpclamp vcp on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_ps ps vss 2f $ wire
cw_ns ns vss 2f $ wire
.ends ramp
