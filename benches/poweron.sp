GATMO oscillator with en high while its supply ramps from 0 V, at M = 2, then again at M = 16
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/gatmo.spice"

* SUPPLIES
* As supplies.spice, but vdd ramps from 0 V in 10 us, and vref and the ib reference ramp with it,
* so that no pin stands above the supply.
.param tramp=10u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref_source vref_source 0 pwl(0 0 {tramp} {vref})
rref vref_source vref 100

* IB BENCH MIRROR
iref ibd 0 pwl(0 0 {tramp} {ib})
xbm1 ibd ibd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbm2 ibm ibd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
vib ibm ib 0
cw_ib ib 0 20f

* CONTROLS
* en and k0 are buffers on the ramping supply with their inputs tied to it, so they are high from
* the start and never above vdd. k1 to k3 are low in the first run (K = 1) and high in the second
* (K = 15).
.param khigh=0
vk kin 0 pwl(0 0 {tramp} {khigh*vdd})
xben vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbk0 vdd 0 0 vdd vdd k0 sky130_fd_sc_hd__buf_2
xbk1 kin 0 0 vdd vdd k1 sky130_fd_sc_hd__buf_2
xbk2 kin 0 0 vdd vdd k2 sky130_fd_sc_hd__buf_2
xbk3 kin 0 0 vdd vdd k3 sky130_fd_sc_hd__buf_2

* TRIM PINS
* The reset code 29 (011101), each bit a buffer on the ramping supply
xbtr0 vdd 0 0 vdd vdd tr0 sky130_fd_sc_hd__buf_2
xbtr1 0 0 0 vdd vdd tr1 sky130_fd_sc_hd__buf_2
xbtr2 vdd 0 0 vdd vdd tr2 sky130_fd_sc_hd__buf_2
xbtr3 vdd 0 0 vdd vdd tr3 sky130_fd_sc_hd__buf_2
xbtr4 vdd 0 0 vdd vdd tr4 sky130_fd_sc_hd__buf_2
xbtr5 0 0 0 vdd vdd tr5 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
xdut vdd 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo
xload clk_out 0 0 vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

.save v(clk_out) v(vdd)
.option method=gear
.control
* Every measure below has its own name in each run, so a measure that fails leaves no value from
* the other run behind, and the lines that use it stop the run with an error.

* M = 2
* A wake of about 10 us from the bias start in the ramp, then the first rising edge near 17 to 18 us
* and three periods of about 16 us (19 us at ss_cold).
tran 20n 90u 0 20n
let v90 = 0.9*v(vdd)[length(time) - 1]
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran t1 when v(clk_out)=0.9 rise=1
meas tran t2 when v(clk_out)=0.9 rise=2
meas tran t3 when v(clk_out)=0.9 rise=3
meas tran t4 when v(clk_out)=0.9 rise=4
let period_m2_us = (t4 - t3)*1e6
let first_m2_us = (t2 - t1)*1e6
let first_err_m2_pct = 100*abs(first_m2_us - period_m2_us)/period_m2_us
let wake_m2_us = (t1 - t90)*1e6
print period_m2_us first_m2_us first_err_m2_pct wake_m2_us

* M = 16
* Three rising edges: the first period and one settled period of about 8 times the M = 2 one. The
* run stops where the M = 2 run puts the third edge with a ratio of 8.8, 10% over 8.
let tstop16 = t1 + 2*1.1*8*(t4 - t3)
alterparam khigh = 1
reset
tran 20n $&tstop16 0 20n
meas tran u1 when v(clk_out)=0.9 rise=1
meas tran u2 when v(clk_out)=0.9 rise=2
meas tran u3 when v(clk_out)=0.9 rise=3
let period_m16_us = (u3 - u2)*1e6
let first_m16_us = (u2 - u1)*1e6
let first_err_m16_pct = 100*abs(first_m16_us - period_m16_us)/period_m16_us
print period_m16_us first_m16_us first_err_m16_pct
.endc

.end
