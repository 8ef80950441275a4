GATMO oscillator from power-down at M = 16, to the end of its first period
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/gatmo.spice"

.include "supplies.spice"
.include "trim_pins.spice"

* CONTROLS
* K = 15 throughout, en high at 5 us
ven ena 0 pwl(0 0 5u 0 5.002u {vdd})
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 vddb 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 vddb 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 vddb 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 vddb 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MACRO AND LOAD
xdut vdd 0 en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out gatmo
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

.save v(clk_out) v(en) v(xdut.vin) v(xdut.vth_lo)
.option method=gear
.control
* Room for a first period 20% over the ideal 128 us, after en at 5 us and a 6 us wake
tran 20n 170u 0 20n

* EDGES
let n = length(time)
let high = v(clk_out) gt 0.9
let change = abs(high[1,n-1] - high[0,n-2])
let clk_edges = mean(change) * length(change)
let toggled = clk_edges ge 2
print clk_edges toggled

* FIRST PERIOD
if clk_edges >= 3
  meas tran t_en when v(en)=0.9 rise=1
  meas tran r1 when v(clk_out)=0.9 rise=1
  meas tran f1 when v(clk_out)=0.9 fall=1
  meas tran r2 when v(clk_out)=0.9 rise=2
  meas tran start find v(xdut.vin) at=r1
  meas tran lower find v(xdut.vth_lo) at=r1
  meas tran top max v(xdut.vin) from=r1 to=r2
  let wake_us = (r1 - t_en)*1e6
  let first_half_us = (f1 - r1)*1e6
  let first_low_us = (r2 - f1)*1e6
  let first_period_us = (r2 - r1)*1e6
  let start_offset_mv = (start - lower)*1e3
  let first_top_mv = top*1e3
  print wake_us first_half_us first_low_us first_period_us start_offset_mv first_top_mv
  * Both ramps run on matched IB sources, so halves a factor of two apart can only be a false start.
  if first_low_us < first_half_us/2 or first_low_us > first_half_us*2
    echo "start16: the first up-ramp took $&first_half_us us and the first down-ramp $&first_low_us us"
  end
else
  echo "start16: clk_out did not rise, fall and rise again after enable"
end
.endc
