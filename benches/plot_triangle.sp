GATMO top plate and clock at M = 2 from power-down through wake-up, for the datasheet plot

* CONTROLS
* en rises at 5 us, K = 1.
ven ena 0 pwl(0 0 5u 0 5.002u {vdd})
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 vddb 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 0 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 0 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 0 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
xdut vdd 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

.save v(clk_out) v(xdut.vin) v(xdut.vth_lo) v(xdut.vth_hi)
.option method=gear
.control
set num_threads=1
tran 20n 90u 0 20n
meas tran rise1 when v(clk_out)=0.9 rise=1
meas tran rise2 when v(clk_out)=0.9 rise=2
meas tran rise3 when v(clk_out)=0.9 rise=3
meas tran rise4 when v(clk_out)=0.9 rise=4
meas tran rise5 when v(clk_out)=0.9 rise=5
meas tran vin_max max v(xdut.vin) from=rise2 to=rise5
meas tran vin_min min v(xdut.vin) from=rise2 to=rise5
meas tran vth_lo_v avg v(xdut.vth_lo) from=rise2 to=rise5
meas tran vth_hi_v avg v(xdut.vth_hi) from=rise2 to=rise5
let wake_us = rise1*1e6
let first_us = (rise2 - rise1)*1e6
let period2_us = (rise3 - rise2)*1e6
let period3_us = (rise4 - rise3)*1e6
let period4_us = (rise5 - rise4)*1e6
let vpp_mv = (vin_max - vin_min)*1e3
print wake_us first_us period2_us period3_us period4_us vin_max vin_min vpp_mv vth_lo_v vth_hi_v
set wr_singlescale
set wr_vecnames
wrdata triangle.txt v(xdut.vin) v(clk_out) v(xdut.vth_lo) v(xdut.vth_hi)
.endc
