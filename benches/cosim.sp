GATMO self-test in Icarus through d_cosim on the transistor macro, codes 1 and 2 (M = 2 and M = 3)

* TESTER
* rst_n rises at 0.5 us and test_en at 1 us; the 4 MHz tester clock runs from the start.
vtclk tclk_a 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
vrst rst_a 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_a 0 pwl(0 0 1u 0 1.002u {vdd})

* SELF-TEST LOGIC
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model to_pins dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
.model selftest d_cosim simulation="ivlng" sim_args=["selftest_cosim.vvp"]
aadc [tclk_a rst_a test_a clk_buf] [tclk rst_n test_en osc_clk] to_logic
aselftest [tclk rst_n test_en osc_clk] [en_d k3_d k2_d k1_d k0_d done_d pass_d f3_d f2_d f1_d f0_d] selftest
adac [en_d k3_d k2_d k1_d k0_d done_d pass_d f3_d f2_d f1_d f0_d] [ena k3a k2a k1a k0a done pass f3 f2 f1 f0] to_pins

* CODE PINS
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
xdut vdd 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

.save v(vddb) v(clk_out) v(en) v(k0) v(k1) v(done) v(pass) v(f0) v(f1) v(f2) v(f3)
.option method=gear
.control
tran 20n 125u 0 20n

* Each figure starts at -1, which a failed measure leaves in place.
let threshold = 0.5*v(vddb)[0]
foreach edge 1 2 3 4 5
  let rise$edge = -1
  meas tran rise$edge when v(clk_out)=$&threshold rise=$edge
end
let en_on = -1
let code2_at = -1
let code3_at = -1
let done_at = -1
meas tran en_on when v(en)=$&threshold rise=1
meas tran code2_at when v(k1)=$&threshold rise=1
meas tran code3_at when v(k0)=$&threshold rise=2
meas tran done_at when v(done)=$&threshold rise=1
let pass_end = v(pass)[length(time) - 1] gt threshold
let fail_code_end = (v(f0)[length(time) - 1] gt threshold) + 2*(v(f1)[length(time) - 1] gt threshold)
let fail_code_end = fail_code_end + 4*(v(f2)[length(time) - 1] gt threshold) + 8*(v(f3)[length(time) - 1] gt threshold)
let end_us = time[length(time) - 1]*1e6
print rise1 rise2 rise3 rise4 rise5 en_on code2_at code3_at done_at pass_end fail_code_end end_us
.endc
