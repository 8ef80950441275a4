GATMO first period after enable at M = 2 at trim codes 0 and 63
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/gatmo.spice"

.include "supplies.spice"
.include "trim_pins.spice"

* CONTROLS
* K = 1, en high at 2 us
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

.save v(clk_out)
.option method=gear
.control
* Four rising edges after a wake of about 11 us, at periods of up to 21 us at code 0. The first
* period is taken between the first two edges and the settled one between the third and fourth.
let first_err_code0_pct = -1
let first_err_code63_pct = -1
let period_code0_us = -1
let period_code63_us = -1
foreach code 0 63
  alterparam trim_code = $code
  reset
  tran 20n 100u 0 20n
  meas tran r1 when v(clk_out)=0.9 rise=1
  meas tran r2 when v(clk_out)=0.9 rise=2
  meas tran r3 when v(clk_out)=0.9 rise=3
  meas tran r4 when v(clk_out)=0.9 rise=4
  let err = 100*abs((r2 - r1) - (r4 - r3))/(r4 - r3)
  let period_us = (r4 - r3)*1e6
  echo "trim code $code: first period $&err % off the settled $&period_us us"
  if $code = 0
    let const.first_err_code0_pct = err
    let const.period_code0_us = period_us
  else
    let const.first_err_code63_pct = err
    let const.period_code63_us = period_us
  end
end
let first_err_code0_pct = const.first_err_code0_pct
let first_err_code63_pct = const.first_err_code63_pct
let first_err_ends_pct = first_err_code0_pct
if first_err_code63_pct > first_err_ends_pct
  let first_err_ends_pct = first_err_code63_pct
end
let period_code0_us = const.period_code0_us
let period_code63_us = const.period_code63_us
print first_err_code0_pct first_err_code63_pct first_err_ends_pct period_code0_us period_code63_us
.endc
