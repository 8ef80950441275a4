GATMO window comparators into the latch and clock driver

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.param vth_lo = {vref*3/12}
.param vth_hi = {vref*7/12}
.param rtap = 110k

* SUPPLIES
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vmeas_lo vdd vdd_lo 0
Vmeas_hi vdd vdd_hi 0
Vmeas_logic vdd vdd_logic 0

* ENABLE AND READY
Ven en_src 0 pwl(0 0 2u 0 2.002u {vdd})
Vready ready_src 0 pwl(0 0 3.5u 0 3.502u {vdd})
Xbuf_on en_src 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xinv_on en_src 0 0 vdd vdd onb sky130_fd_sc_hd__inv_2
Xbuf_ready ready_src 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2

* BIAS MIRRORS
* Simple mirrors from 1 uA, switched off in power-down like the bias outputs.
Iref_lo vdd nref_lo {2*ib}
Xref_lo nref_lo nref_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink_lo sw_lo nref_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_lo ibias_lo on sw_lo 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Iref_hi pref_hi 0 {2*ib}
Xref_hi pref_hi pref_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsrc_hi sw_hi pref_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_hi ibias_hi onb sw_hi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLD TAPS
* Each tap is a Thevenin source behind the ladder impedance, with the ladder's
* 0.5 pF decoupling at vth_lo and only wiring at vth_hi.
Vtap_lo tap_lo_src 0 {vth_lo}
Rtap_lo tap_lo_src tap_lo {rtap}
Ctap_lo tap_lo 0 0.5p
Vtap_hi tap_hi_src 0 {vth_hi}
Rtap_hi tap_hi_src tap_hi {rtap}
Ctap_hi tap_hi 0 20f

* INPUT
* Wake at the lower threshold, steps of 20 mV each side of a threshold, then
* ramps at 50 and 6.25 mV/us.
Vin vin_src 0 pwl(
+ 0 0 2u 0 3u 0.3 4u 0.3 4.2u 0.5 5u 0.5 5.2u 0.68
+ 6u 0.68 6.001u 0.72 7u 0.72 7.001u 0.68
+ 7.5u 0.68 7.7u 0.32
+ 8.5u 0.32 8.501u 0.28 9.5u 0.28 9.501u 0.32
+ 10u 0.32 10.2u 0.62
+ 10.5u 0.62 13.7u 0.78 14u 0.38 17.2u 0.22
+ 17.5u 0.67 27.1u 0.73 27.4u 0.33 37u 0.27
+ 37.3u 0.5 38u 0.5)
Rin vin_src vin 1k
Cin vin 0 1p

* WINDOW
Xcmp_lo vdd_lo 0 tap_lo vin on onb ibias_lo lo comparator_lo
Xcmp_hi vdd_hi 0 vin tap_hi on onb ibias_hi hi comparator_hi
Xlatch vdd_logic 0 hi lo ready up dn sr_latch
Xdriver vdd_logic 0 up clk clock_driver
Xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
Cw_lo lo 0 2f
Cw_hi hi 0 2f
Cload_up up 0 5f $ ramp switch gates and wire
Cload_dn dn 0 5f $ ramp switch gates and wire
Cload_clk clk 0 20f

* Gear integration, because the trapezoidal rule rings by 50 mV at the rails
* after each edge.
.option method=gear

.control
save v(vin) v(hi) v(lo) v(up) v(dn) v(clk) v(half) v(tap_lo_src) v(tap_hi_src) i(Vmeas_lo) i(Vmeas_hi) i(Vmeas_logic)
tran 2n 38u

let half = v(half)[0]
let lo_th = v(tap_lo_src)[0]
let hi_th = v(tap_hi_src)[0]

* STEP DELAYS
meas tran step_hi_rise trig v(vin) val=$&hi_th rise=1 td=5.9u targ v(hi) val=$&half rise=1 td=5.9u
meas tran step_hi_fall trig v(vin) val=$&hi_th fall=1 td=6.9u targ v(hi) val=$&half fall=1 td=6.9u
meas tran step_lo_rise trig v(vin) val=$&lo_th fall=1 td=8.4u targ v(lo) val=$&half rise=1 td=8.4u
meas tran step_lo_fall trig v(vin) val=$&lo_th rise=1 td=9.4u targ v(lo) val=$&half fall=1 td=9.4u

* RAMP DELAYS
meas tran ramp50_hi_dn trig v(vin) val=$&hi_th rise=1 td=10.5u targ v(dn) val=$&half rise=1 td=10.5u
meas tran ramp50_hi_up trig v(vin) val=$&hi_th rise=1 td=10.5u targ v(up) val=$&half fall=1 td=10.5u
meas tran ramp50_lo_up trig v(vin) val=$&lo_th fall=1 td=14u targ v(up) val=$&half rise=1 td=14u
meas tran ramp50_lo_dn trig v(vin) val=$&lo_th fall=1 td=14u targ v(dn) val=$&half fall=1 td=14u
meas tran ramp6_hi_dn trig v(vin) val=$&hi_th rise=1 td=17.5u targ v(dn) val=$&half rise=1 td=17.5u
meas tran ramp6_hi_up trig v(vin) val=$&hi_th rise=1 td=17.5u targ v(up) val=$&half fall=1 td=17.5u
meas tran ramp6_lo_up trig v(vin) val=$&lo_th fall=1 td=27.4u targ v(up) val=$&half rise=1 td=27.4u
meas tran ramp6_lo_dn trig v(vin) val=$&lo_th fall=1 td=27.4u targ v(dn) val=$&half fall=1 td=27.4u

* SUPPLY CURRENTS
meas tran i_pd_lo avg i(Vmeas_lo) from=1u to=1.9u
meas tran i_pd_hi avg i(Vmeas_hi) from=1u to=1.9u
meas tran i_pd_logic avg i(Vmeas_logic) from=1u to=1.9u
meas tran i_on_lo avg i(Vmeas_lo) from=4.5u to=4.9u
meas tran i_on_hi avg i(Vmeas_hi) from=4.5u to=4.9u

let delay_lo_us = 1e6 * ((step_lo_rise gt step_lo_fall) * step_lo_rise + (step_lo_rise le step_lo_fall) * step_lo_fall)
let delay_hi_us = 1e6 * ((step_hi_rise gt step_hi_fall) * step_hi_rise + (step_hi_rise le step_hi_fall) * step_hi_fall)
let delay_lo_ramp50_us = 1e6 * ((ramp50_lo_up gt ramp50_lo_dn) * ramp50_lo_up + (ramp50_lo_up le ramp50_lo_dn) * ramp50_lo_dn)
let delay_hi_ramp50_us = 1e6 * ((ramp50_hi_dn gt ramp50_hi_up) * ramp50_hi_dn + (ramp50_hi_dn le ramp50_hi_up) * ramp50_hi_up)
let delay_lo_ramp6_us = 1e6 * ((ramp6_lo_up gt ramp6_lo_dn) * ramp6_lo_up + (ramp6_lo_up le ramp6_lo_dn) * ramp6_lo_dn)
let delay_hi_ramp6_us = 1e6 * ((ramp6_hi_dn gt ramp6_hi_up) * ramp6_hi_dn + (ramp6_hi_dn le ramp6_hi_up) * ramp6_hi_up)
let idd_cmp_lo_ua = i_on_lo * 1e6
let idd_cmp_hi_ua = i_on_hi * 1e6
let idd_cmp_pd_na = (i_pd_lo + i_pd_hi) * 1e9
let idd_logic_pd_na = i_pd_logic * 1e9

* EDGES ON THE SLOW RAMPS
* Every level change of a comparator output while its slow ramp passes is
* counted, so a clean crossing gives exactly one.
let n = length(time)
let slow_hi = (time ge 17.5u) * (time le 27.1u)
let slow_lo = (time ge 27.4u) * (time le 37u)
let above_lo = v(lo) gt half
let above_hi = v(hi) gt half
let change_lo = abs(above_lo[1,n-1] - above_lo[0,n-2]) * slow_lo[1,n-1]
let change_hi = abs(above_hi[1,n-1] - above_hi[0,n-2]) * slow_hi[1,n-1]
let edges_lo_ramp6 = mean(change_lo) * length(change_lo)
let edges_hi_ramp6 = mean(change_hi) * length(change_hi)

print delay_lo_us delay_hi_us
print delay_lo_ramp50_us delay_hi_ramp50_us delay_lo_ramp6_us delay_hi_ramp6_us
print idd_cmp_lo_ua idd_cmp_hi_ua idd_cmp_pd_na idd_logic_pd_na
print edges_lo_ramp6 edges_hi_ramp6
quit
.endc
.end
