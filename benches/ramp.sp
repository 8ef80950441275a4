ramp block: IB source and sink into 10 pF, window from bench comparators and kit-cell latch

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
vvhi vthhi 0 {vref*7/12}
vvlo vthlo 0 {vref*3/12}

* ENABLE AND READY
ven enin 0 pwl(0 0 1u 0 1.001u {vdd})
vready readyin 0 pwl(0 0 3u 0 3.001u {vdd})
xbon enin 0 0 vddb vddb on sky130_fd_sc_hd__buf_2
xbonb on 0 0 vddb vddb onb sky130_fd_sc_hd__inv_2
xbready readyin 0 0 vddb vddb ready sky130_fd_sc_hd__buf_2
xbreadyb ready 0 0 vddb vddb readyb sky130_fd_sc_hd__inv_2

* BIAS FEEDS
* Each ramp input gets its own simple mirror, switched with enable like the bias block.
ifeed1 pdia1 0 pwl(0 0 1u 0 1.01u {ib})
ifeed2 vddb ndia1 pwl(0 0 1u 0 1.01u {ib})
xpdia1 pdia1 pdia1 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout1 isrc1 pdia1 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndia1 ndia1 ndia1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout1 isnk1 ndia1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

ifeed3 pdia2 0 pwl(0 0 1u 0 1.01u {ib})
ifeed4 vddb ndia2 pwl(0 0 1u 0 1.01u {ib})
xpdia2 pdia2 pdia2 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout2 isrc2 pdia2 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndia2 ndia2 ndia2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout2 isnk2f ndia2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

ifeed5 pdia3 0 pwl(0 0 1u 0 1.01u {ib})
ifeed6 vddb ndia3 pwl(0 0 1u 0 1.01u {ib})
xpdia3 pdia3 pdia3 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout3 isrc3f pdia3 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndia3 ndia3 ndia3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout3 isnk3 ndia3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

vprobefs isrc3f isrc3 0
vprobefn isnk2 isnk2f 0

* TRIANGLE
xramp vddr 0 vin up dn on onb isrc1 isnk1 ramp
xcap vin 0 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.5

* WAKE CLAMP
* Holds vin at the lower threshold until ready, as the multiplier does.
vclamp vcl 0 {vref*3/12}
rclamp vcl vclr 10k
xclamp vin readyb vclr 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WINDOW COMPARATORS
* vin drives the diode side of each pair, so the swinging outputs do not kick charge into vin.
itail 0 ntb 2u
xntb ntb ntb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhtail htail ntb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhin hd1 vin htail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhref hout vthhi htail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhld hd1 hd1 vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhlo hout hd1 vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

iptail ptb 0 2u
xptb ptb ptb vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xltail ltail ptb vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlin ld1 vin ltail vddb sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlref loutb vthlo ltail vddb sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlld ld1 ld1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllo loutb ld1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH
xbhi hout 0 0 vddb vddb hi sky130_fd_sc_hd__buf_1
xblo loutb 0 0 vddb vddb lo sky130_fd_sc_hd__inv_1
xlohold lo readyb 0 0 vddb vddb loset sky130_fd_sc_hd__or2_1
xqup hi qdn 0 0 vddb vddb qup sky130_fd_sc_hd__nor2_1
xqdn loset qup 0 0 vddb vddb qdn sky130_fd_sc_hd__nor2_1
xgup qup ready 0 0 vddb vddb up sky130_fd_sc_hd__and2_1
xgdn qdn ready 0 0 vddb vddb dn sky130_fd_sc_hd__and2_1

* CURRENT PROBES
* vin held at 0.3, 0.5 and 0.7 V while one ramp sources and another sinks.
vforce vf 0 pwl(0 {vref*3/12} 8u {vref*3/12} 8.5u {vref*5/12} 14u {vref*5/12} 14.5u {vref*7/12})
vprobeu vf vinu 0
vprobed vf vind 0
xsource vddb 0 vinu on 0 on onb isrc2 isnk2 ramp
xsink vddb 0 vind 0 on on onb isrc3 isnk3 ramp

.option reltol=1e-4
.save v(vin) v(up) v(dn) i(vddr) i(vprobeu) i(vprobed) i(vprobefs) i(vprobefn)
.control
tran 5n 28u 0 20n

* currents at 0.3, 0.5 and 0.7 V
meas tran iu1 avg i(vprobeu) from=7u to=7.9u
meas tran iu2 avg i(vprobeu) from=13u to=13.9u
meas tran iu3 avg i(vprobeu) from=21u to=21.9u
meas tran id1 avg i(vprobed) from=7u to=7.9u
meas tran id2 avg i(vprobed) from=13u to=13.9u
meas tran id3 avg i(vprobed) from=21u to=21.9u
let i_up_lo = -iu1*1e6
let i_up_mid = -iu2*1e6
let i_up_hi = -iu3*1e6
let i_dn_lo = id1*1e6
let i_dn_mid = id2*1e6
let i_dn_hi = id3*1e6
meas tran ifs avg i(vprobefs) from=21u to=21.9u
meas tran ifn avg i(vprobefn) from=21u to=21.9u
let i_feed_src_ua = ifs*1e6
let i_feed_snk_ua = ifn*1e6

let err = unitvec(6)
let err[0] = abs(i_up_lo-0.5)
let err[1] = abs(i_up_mid-0.5)
let err[2] = abs(i_up_hi-0.5)
let err[3] = abs(i_dn_lo-0.5)
let err[4] = abs(i_dn_mid-0.5)
let err[5] = abs(i_dn_hi-0.5)
let i_err_pct = vecmax(err)/0.5*100

* own copy error, against the currents that the feeds deliver
let copy = unitvec(2)
let copy[0] = abs(i_up_mid/i_feed_snk_ua-1)*100
let copy[1] = abs(i_dn_mid/i_feed_src_ua-1)*100
let i_copy_err_pct = vecmax(copy)

* reversal times
let vmid = vecmax(v(up))/2
meas tran tstart when v(up)=vmid rise=1
meas tran thi when v(up)=vmid fall=1
meas tran tlo when v(up)=vmid rise=2

* settled ramps either side of each reversal, extrapolated to the edge
let ta = thi-2.5u
let tb = thi-0.5u
let tc = thi+0.5u
let td = thi+2.5u
meas tran va find v(vin) at=ta
meas tran vb find v(vin) at=tb
meas tran vc find v(vin) at=tc
meas tran vd find v(vin) at=td
let before = vb+(vb-va)/(tb-ta)*(thi-tb)
let after = vc-(vd-vc)/(td-tc)*(tc-thi)
let q_hi_fc = (after-before)*10e-12*1e15

let ta = tlo-2.5u
let tb = tlo-0.5u
let tc = tlo+0.5u
let td = tlo+2.5u
meas tran wa find v(vin) at=ta
meas tran wb find v(vin) at=tb
meas tran wc find v(vin) at=tc
meas tran wd find v(vin) at=td
let before = wb+(wb-wa)/(tb-ta)*(tlo-tb)
let after = wc-(wd-wc)/(td-tc)*(tc-tlo)
let q_lo_fc = (after-before)*10e-12*1e15
let steps = unitvec(2)
let steps[0] = abs(q_hi_fc)
let steps[1] = abs(q_lo_fc)
let q_step_fc = vecmax(steps)

* supply current over the first period, and in power-down
meas tran iddr avg i(vddr) from=tstart to=tlo
meas tran iddoff avg i(vddr) from=0.3u to=0.9u
let idd_ramp_ua = -iddr*1e6
let idd_off_na = -iddoff*1e9

echo "i_up_ua = $&i_up_lo"
echo "i_up_ua = $&i_up_mid"
echo "i_up_ua = $&i_up_hi"
echo "i_dn_ua = $&i_dn_lo"
echo "i_dn_ua = $&i_dn_mid"
echo "i_dn_ua = $&i_dn_hi"
print i_err_pct i_copy_err_pct i_feed_src_ua i_feed_snk_ua
print q_hi_fc q_lo_fc q_step_fc
print idd_ramp_ua idd_off_na
.endc
.end
