GATMO macro on transistors from power-down at M = 2 and then at M = 16, for the model's agreement

* CONTROLS
* en rises at 5 us with K = 1, falls at 90 us, K goes to 15 at 95 us, and en rises again at 100 us.
ven ena 0 pwl(0 0 5u 0 5.002u {vdd} 90u {vdd} 90.002u 0 100u 0 100.002u {vdd})
vk0 k0a 0 {vdd}
vk1 k1a 0 pwl(0 0 95u 0 95.002u {vdd})
vk2 k2a 0 pwl(0 0 95u 0 95.002u {vdd})
vk3 k3a 0 pwl(0 0 95u 0 95.002u {vdd})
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
tran 20n 440u 0 20n
* settled periods: third to fourth rising edge at M = 2, second to third at M = 16
meas tran m2_rise3 when v(clk_out)=0.9 rise=3
meas tran m2_rise4 when v(clk_out)=0.9 rise=4
meas tran m16_rise2 when v(clk_out)=0.9 rise=2 td=100u
meas tran m16_rise3 when v(clk_out)=0.9 rise=3 td=100u
let period_m2_us = (m2_rise4 - m2_rise3)*1e6
let period_m16_us = (m16_rise3 - m16_rise2)*1e6
if m2_rise4 > 90e-6
  echo "agreement: the fourth edge at M = 2 came after en fell"
  let period_m2_us = 0
end
print period_m2_us period_m16_us
.endc
