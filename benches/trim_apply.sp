GATMO period at M = 2 with a trim code on the pins, from power-down
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/gatmo.spice"

.include "supplies.spice"
.include "trim_pins.spice"

* CONTROLS
* K = 1, en high at 2 us; trim_code is set by the run
ven ena 0 pwl(0 0 2u 0 2.002u {vdd})
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 vddb 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 0 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 0 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 0 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
xdut vdd 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

.save v(vddb) v(clk_out)
.option method=gear
.control
* Four periods of up to 21 us after a wake of about 11 us
tran 20n 110u 0 20n
let threshold = 0.5*v(vddb)[0]
let trim_rise2 = -1
let trim_rise3 = -1
meas tran trim_rise2 when v(clk_out)=$&threshold rise=3
meas tran trim_rise3 when v(clk_out)=$&threshold rise=4
let trimmed_us = (trim_rise3 - trim_rise2)*1e6
print trim_rise2 trim_rise3 trimmed_us
.endc
