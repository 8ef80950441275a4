GATMO oscillator from power-down at M = 2, then again at M = 16
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/gatmo.spice"

.include "supplies.spice"

* CONTROLS
* en low at 0, high at 5 us; low at 80 us while K goes from 1 to 15; high again at 90 us
ven ena 0 pwl(0 0 5u 0 5.002u {vdd} 80u {vdd} 80.002u 0 90u 0 90.002u {vdd})
vk0 k0a 0 {vdd}
vk1 k1a 0 pwl(0 0 85u 0 85.002u {vdd})
vk2 k2a 0 pwl(0 0 85u 0 85.002u {vdd})
vk3 k3a 0 pwl(0 0 85u 0 85.002u {vdd})
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
xdut vdd 0 en k0 k1 k2 k3 ib vref clk_out gatmo
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

.save v(clk_out) v(xdut.vin) i(vdd)
.option method=gear
.control
tran 20n 420u 0 20n
meas tran t1 when v(clk_out)=0.9 rise=1
meas tran t2 when v(clk_out)=0.9 rise=2
meas tran t3 when v(clk_out)=0.9 rise=3
meas tran t4 when v(clk_out)=0.9 rise=4
meas tran u1 when v(clk_out)=0.9 rise=1 td=90u
meas tran u2 when v(clk_out)=0.9 rise=2 td=90u
meas tran u3 when v(clk_out)=0.9 rise=3 td=90u
meas tran vmax2 max v(xdut.vin) from=t3 to=t4
meas tran vmin2 min v(xdut.vin) from=t3 to=t4
meas tran idd16 avg i(vdd) from=u2 to=u3
let period_m2_us = (t4 - t3)*1e6
let period_m16_us = (u3 - u2)*1e6
let period_ratio = period_m16_us/period_m2_us
let first_err_m2_pct = 100*abs((t2 - t1)*1e6 - period_m2_us)/period_m2_us
let first_err_m16_pct = 100*abs((u2 - u1)*1e6 - period_m16_us)/period_m16_us
let vpp_m2_mv = (vmax2 - vmin2)*1e3
let idd_m16_ua = -idd16*1e6
print period_m2_us period_m16_us period_ratio first_err_m2_pct first_err_m16_pct vpp_m2_mv idd_m16_ua
.endc
