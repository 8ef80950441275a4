GATMO periods at K = 1, 2, 3, 4, 7 and 8 through the code pins, against the ideal line, and the outcome of K = 0
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/gatmo.spice"

.include "supplies.spice"
.include "trim_pins.spice"

* CONTROLS
* en at 5 us with K = 1; K steps to 2 at 50 us, 3 at 100 us, 4 at 170 us, 7 at 255 us, 8 at 390 us and 0 at 560 us.
* The period measured for each code is the first whole one after the switch.
ven ena 0 pwl(0 0 5u 0 5.002u {vdd})
vk0 k0a 0 pwl(0 {vdd} 50u {vdd} 50.002u 0 100u 0 100.002u {vdd} 170u {vdd} 170.002u 0 255u 0 255.002u {vdd} 390u {vdd} 390.002u 0)
vk1 k1a 0 pwl(0 0 50u 0 50.002u {vdd} 170u {vdd} 170.002u 0 255u 0 255.002u {vdd} 390u {vdd} 390.002u 0)
vk2 k2a 0 pwl(0 0 170u 0 170.002u {vdd} 390u {vdd} 390.002u 0)
vk3 k3a 0 pwl(0 0 390u 0 390.002u {vdd} 560u {vdd} 560.002u 0)
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
xdut vdd 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

.save v(clk_out)
.option method=gear
.control
tran 20n 620u 0 20n
meas tran a1 when v(clk_out)=0.9 rise=2
meas tran a2 when v(clk_out)=0.9 rise=3
meas tran b1 when v(clk_out)=0.9 rise=1 td=50u
meas tran b2 when v(clk_out)=0.9 rise=2 td=50u
meas tran c1 when v(clk_out)=0.9 rise=1 td=100u
meas tran c2 when v(clk_out)=0.9 rise=2 td=100u
meas tran d1 when v(clk_out)=0.9 rise=1 td=170u
meas tran d2 when v(clk_out)=0.9 rise=2 td=170u
meas tran e1 when v(clk_out)=0.9 rise=1 td=255u
meas tran e2 when v(clk_out)=0.9 rise=2 td=255u
meas tran f1 when v(clk_out)=0.9 rise=1 td=390u
meas tran f2 when v(clk_out)=0.9 rise=2 td=390u
meas tran z1 when v(clk_out)=0.9 rise=1 td=570u
meas tran z2 when v(clk_out)=0.9 rise=2 td=570u
let period_k1_us = (a2 - a1)*1e6
let period_k2_us = (b2 - b1)*1e6
let period_k3_us = (c2 - c1)*1e6
let period_k4_us = (d2 - d1)*1e6
let period_k7_us = (e2 - e1)*1e6
let period_k8_us = (f2 - f1)*1e6
* K = 0 runs the capacitor alone, at M = 1
let period_k0_us = (z2 - z1)*1e6
* The ideal line is M times half the period at M = 2.
let unit = period_k1_us/2
let err2 = abs(period_k2_us/(3*unit) - 1)
let err3 = abs(period_k3_us/(4*unit) - 1)
let err4 = abs(period_k4_us/(5*unit) - 1)
let err7 = abs(period_k7_us/(8*unit) - 1)
let err8 = abs(period_k8_us/(9*unit) - 1)
let code_err_pct = 100*err2
if err3 > err2
  let code_err_pct = 100*err3
end
if 100*err4 > code_err_pct
  let code_err_pct = 100*err4
end
if 100*err7 > code_err_pct
  let code_err_pct = 100*err7
end
if 100*err8 > code_err_pct
  let code_err_pct = 100*err8
end
print period_k1_us period_k2_us period_k3_us period_k4_us period_k7_us period_k8_us code_err_pct
print period_k0_us
.endc
