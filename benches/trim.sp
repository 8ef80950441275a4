GATMO trim search in Icarus through d_cosim on the transistor macro, then the trimmed period at M = 2

* TESTER
* rst_n rises at 0.5 us and trim_en at 1 us; the 4 MHz tester clock runs from the start.
vtclk tclk_a 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
vrst rst_a 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_a 0 0
vtrim trim_a 0 pwl(0 0 1u 0 1.002u {vdd})

* TRIM LOGIC
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model to_pins dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
.model trimlogic d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"]
aadc [tclk_a rst_a test_a trim_a clk_buf] [tclk rst_n test_en trim_en osc_clk] to_logic
atrim [tclk rst_n test_en trim_en osc_clk] [en_d k3_d k2_d k1_d k0_d t5_d t4_d t3_d t2_d t1_d t0_d done_d fail_d c5_d c4_d c3_d c2_d c1_d c0_d] trimlogic
adac [en_d k3_d k2_d k1_d k0_d t5_d t4_d t3_d t2_d t1_d t0_d done_d fail_d c5_d c4_d c3_d c2_d c1_d c0_d] [ena k3a k2a k1a k0a t5a t4a t3a t2a t1a t0a done fail c5 c4 c3 c2 c1 c0] to_pins

* CODE AND TRIM PINS
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2
xbt0 t0a 0 0 vddb vddb tr0 sky130_fd_sc_hd__buf_2
xbt1 t1a 0 0 vddb vddb tr1 sky130_fd_sc_hd__buf_2
xbt2 t2a 0 0 vddb vddb tr2 sky130_fd_sc_hd__buf_2
xbt3 t3a 0 0 vddb vddb tr3 sky130_fd_sc_hd__buf_2
xbt4 t4a 0 0 vddb vddb tr4 sky130_fd_sc_hd__buf_2
xbt5 t5a 0 0 vddb vddb tr5 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
xdut vdd 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

.save v(vddb) v(clk_out) v(en) v(k0) v(done) v(fail) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(tr5)
.option method=gear
.control
* The search ends about 600 us in at 16 us a period, and the trimmed period is taken between the
* second and third rising edges after trim_done. Each figure starts at -1, which a failed measure
* leaves in place.
tran 20n 680u 0 20n
let threshold = 0.5*v(vddb)[0]
let done_at = -1
let trim_rise2 = -1
let trim_rise3 = -1
meas tran done_at when v(done)=$&threshold rise=1
meas tran trim_rise2 when v(clk_out)=$&threshold rise=2 td=$&done_at
meas tran trim_rise3 when v(clk_out)=$&threshold rise=3 td=$&done_at
let last = length(time) - 1
let code_end = (v(c0)[last] gt threshold) + 2*(v(c1)[last] gt threshold) + 4*(v(c2)[last] gt threshold)
let code_end = code_end + 8*(v(c3)[last] gt threshold) + 16*(v(c4)[last] gt threshold) + 32*(v(c5)[last] gt threshold)
let fail_end = v(fail)[last] gt threshold
let end_us = time[last]*1e6
print done_at trim_rise2 trim_rise3 code_end fail_end end_us
.endc
