GATMO period at M = 8 at -40 C and at 85 C
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/gatmo.spice"

.include "supplies.spice"
.include "trim_pins.spice"

* CONTROLS
* K = 7, en high at 2 us
ven ena 0 pwl(0 0 2u 0 2.002u {vdd})
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 vddb 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 vddb 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 vddb 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 0 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
xdut vdd 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

.save v(clk_out)
.option method=gear
.control
set temp = -40
tran 20n 220u 0 20n
meas tran ta when v(clk_out)=0.9 rise=2
meas tran tb when v(clk_out)=0.9 rise=3
let cold_us = (tb - ta)*1e6
set temp = 85
tran 20n 220u 0 20n
meas tran tc when v(clk_out)=0.9 rise=2
meas tran td when v(clk_out)=0.9 rise=3
let hot_us = (td - tc)*1e6
let period_change_pct = 100*abs(hot_us - tran1.cold_us)/tran1.cold_us
print tran1.cold_us hot_us period_change_pct
.endc
