GATMO oscillator from power-down at M = 2, then again at M = 16, and a supply step on an M = 16 ramp
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/gatmo.spice"

.include "supplies.spice"
.include "trim_pins.spice"

* CONTROLS
* First run: en low at 0, high at 5 us; low at 90 us while K goes from 1 to 15; high again at 100 us.
* Second run: K = 15 throughout, en high at 5 us, vdd 50 mV up at 45 us on the first up-ramp.
.param tcode=95u step=0
ven ena 0 pwl(0 0 5u 0 5.002u {vdd} 90u {vdd} 90.002u 0 100u 0 100.002u {vdd})
vk0 k0a 0 {vdd}
vk1 k1a 0 pwl(0 0 {tcode} 0 {tcode+2n} {vdd})
vk2 k2a 0 pwl(0 0 {tcode} 0 {tcode+2n} {vdd})
vk3 k3a 0 pwl(0 0 {tcode} 0 {tcode+2n} {vdd})
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
vstep vdd vddm pwl(0 0 45u 0 45.1u {-step})
xdut vddm 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

.save v(clk_out) v(xdut.vin) v(xdut.xcmult.x) v(xdut.vth_lo) v(xdut.vth_hi) i(vdd)
.option method=gear
.control
tran 20n 530u 0 20n

* PERIODS
meas tran t1 when v(clk_out)=0.9 rise=1
meas tran t2 when v(clk_out)=0.9 rise=2
meas tran t3 when v(clk_out)=0.9 rise=3
meas tran t4 when v(clk_out)=0.9 rise=4
meas tran f3 when v(clk_out)=0.9 fall=3
meas tran f4 when v(clk_out)=0.9 fall=4
meas tran u1 when v(clk_out)=0.9 rise=1 td=100u
meas tran u2 when v(clk_out)=0.9 rise=2 td=100u
meas tran u3 when v(clk_out)=0.9 rise=3 td=100u
meas tran g2 when v(clk_out)=0.9 fall=2 td=100u
meas tran g3 when v(clk_out)=0.9 fall=3 td=100u
meas tran vmax2 max v(xdut.vin) from=t3 to=t4
meas tran vmin2 min v(xdut.vin) from=t3 to=t4
meas tran idd16 avg i(vdd) from=u2 to=u3
meas tran vhi avg v(xdut.vth_hi) from=t3 to=t4
meas tran vlo avg v(xdut.vth_lo) from=t3 to=t4
let period_m2_us = (t4 - t3)*1e6
let period_m16_us = (u3 - u2)*1e6
let period_ratio = period_m16_us/period_m2_us
let first_err_m2_pct = 100*abs((t2 - t1)*1e6 - period_m2_us)/period_m2_us
let first_err_m16_pct = 100*abs((u2 - u1)*1e6 - period_m16_us)/period_m16_us
let vpp_m2_mv = (vmax2 - vmin2)*1e3
let idd_m16_ua = -idd16*1e6

* RAMP LINES
* Each settled ramp is fitted through its points at 20% and 80% of its length. Ceq is IB over the
* slope, the step is the gap between two lines at their reversal, and the overshoot is how far
* the line before a reversal has run past its threshold there.
foreach m 2 16
  if $m = 2
    let ra = t3
    let rb = f3
    let rc = t4
    let rd = f4
  else
    let ra = u2
    let rb = g2
    let rc = u3
    let rd = g3
  end
  let k = 0
  foreach edge 1 2 3
    if $edge = 1
      let ts = ra
      let te = rb
    end
    if $edge = 2
      let ts = rb
      let te = rc
    end
    if $edge = 3
      let ts = rc
      let te = rd
    end
    let t20 = ts + 0.2*(te - ts)
    let t80 = ts + 0.8*(te - ts)
    meas tran v20 find v(xdut.vin) at=$&t20
    meas tran v80 find v(xdut.vin) at=$&t80
    let slope = (v80 - v20)/(t80 - t20)
    if $edge = 1
      let up_slope = slope
      let up_at = v80 + slope*(rb - t80)
    end
    if $edge = 2
      let dn_slope = slope
      let dn_top = v20 + slope*(rb - t20)
      let dn_bottom = v80 + slope*(rc - t80)
    end
    if $edge = 3
      let up2_slope = slope
      let up2_at = v20 + slope*(rc - t20)
    end
  end
  let ceq_pf = 0.5*(@iref[dc]/up_slope - @iref[dc]/dn_slope)*1e12
  let step_top_mv = (up_at - dn_top)*1e3
  let step_bottom_mv = (up2_at - dn_bottom)*1e3
  let over_top_mv = (up_at - vhi)*1e3
  let over_bottom_mv = (vlo - dn_bottom)*1e3
  if $m = 2
    let ceq_m2_pf = ceq_pf
    let step_top_m2_mv = step_top_mv
    let step_bottom_m2_mv = step_bottom_mv
    let over_top_m2_mv = over_top_mv
    let over_bottom_m2_mv = over_bottom_mv
  else
    let ceq_m16_pf = ceq_pf
    let step_top_m16_mv = step_top_mv
    let step_bottom_m16_mv = step_bottom_mv
    let over_top_m16_mv = over_top_mv
    let over_bottom_m16_mv = over_bottom_mv
  end
end
let ceq_ratio = ceq_m16_pf/ceq_m2_pf

* BOTTOM PLATE AFTER A REVERSAL
* x moves by iC/Gm between the settled ramps; the overshoot is its largest excursion past the
* new settled level within 3 us of each reversal at M = 2, as a share of that move.
let x_over_pct = 0
foreach edge 1 2
  if $edge = 1
    let tr = f3
    let tb = t3 + 0.8*(f3 - t3)
    let ta = f3 + 0.8*(t4 - f3)
  else
    let tr = t4
    let tb = f3 + 0.8*(t4 - f3)
    let ta = t4 + 0.8*(f4 - t4)
  end
  let tw = tr + 3e-6
  meas tran xb find v(xdut.xcmult.x) at=$&tb
  meas tran xa find v(xdut.xcmult.x) at=$&ta
  meas tran xmax max v(xdut.xcmult.x) from=$&tr to=$&tw
  meas tran xmin min v(xdut.xcmult.x) from=$&tr to=$&tw
  let move = xa - xb
  let beyond = xmax - xa
  if move < 0
    let beyond = xa - xmin
  end
  let over = 100*beyond/abs(move)
  if over > x_over_pct
    let x_over_pct = over
  end
end

print period_m2_us period_m16_us period_ratio first_err_m2_pct first_err_m16_pct vpp_m2_mv idd_m16_ua
print ceq_m2_pf ceq_m16_pf ceq_ratio step_top_m2_mv step_bottom_m2_mv step_top_m16_mv step_bottom_m16_mv
print over_top_m2_mv over_bottom_m2_mv over_top_m16_mv over_bottom_m16_mv x_over_pct

* SUPPLY STEP
* The line through the ramp before the step is extrapolated over the 10 us after it; the jump is
* the largest distance of vin from that line.
alterparam tcode = 1n
alterparam step = 0.05
reset
tran 20n 56u 0 20n
meas tran s1 find v(xdut.vin) at=35u
meas tran s2 find v(xdut.vin) at=44.9u
let line_slope = (s2 - s1)/(44.9e-6 - 35e-6)
let off = v(xdut.vin) - s2 - line_slope*(time - 44.9e-6)
meas tran jmax max off from=44.9u to=55u
meas tran jmin min off from=44.9u to=55u
meas tran clk_low min v(clk_out) from=34e-6 to=55e-6
let vdd_jump_mv = 1e3*jmax
if -jmin > jmax
  let vdd_jump_mv = -1e3*jmin
end
if clk_low < 0.9
  echo "osc: the supply step missed the first M = 16 up-ramp"
  let vdd_jump_mv = 1e3
end
print vdd_jump_mv
.endc
