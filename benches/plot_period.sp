GATMO settled period at one code from power-down, for the datasheet plot

* CONTROLS
* en rises at 5 us with the code held from the start. b0 to b3 are set by each run.
ven ena 0 pwl(0 0 5u 0 5.002u {vdd})
vk0 k0a 0 {vdd*b0}
vk1 k1a 0 {vdd*b1}
vk2 k2a 0 {vdd*b2}
vk3 k3a 0 {vdd*b3}
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
xdut vdd 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

* The run ends 3.25 nominal periods after a 20 us allowance for the wake, past the fourth rising edge.
.csparam stop={20u + 3.25*(1 + b0 + 2*b1 + 4*b2 + 8*b3)*8u}
.save v(clk_out)
.option method=gear
.control
set num_threads=1
tran 20n $&stop 0 20n
meas tran rise3 when v(clk_out)=0.9 rise=3
meas tran rise4 when v(clk_out)=0.9 rise=4
let period_us = (rise4 - rise3)*1e6
print rise3 rise4 period_us
.endc
