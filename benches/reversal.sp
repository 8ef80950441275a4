GATMO reversal step of the multiplier and ramp at M = 2
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.include "supplies.spice"

* CONTROLS
* en at 1 us; the ramp charges from 10 to 16 us, discharges from 16 to 22 us and charges again to the end
ven ena 0 pwl(0 0 1u 0 1.002u {vdd})
vk0 k0a 0 {vdd}
vk1 k1a 0 0
vk2 k2a 0 0
vk3 k3a 0 0
vup upa 0 pwl(0 0 10u 0 10.002u {vdd} 16u {vdd} 16.002u 0 22u 0 22.002u {vdd})
vdn dna 0 pwl(0 0 16u 0 16.002u {vdd} 22u {vdd} 22.002u 0)
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2
xbup upa 0 0 vddb vddb up sky130_fd_sc_hd__buf_2
xbdn dna 0 0 vddb vddb dn sky130_fd_sc_hd__buf_2

* MULTIPLIER, RAMP AND WINDOW LOAD
xbias vdd 0 en ib on onb i_cmp_lo i_cmp_hi i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk i_wake bias
xladder vdd 0 vref on onb vth_lo vth_hi vdn ladder
xwake vdd 0 on onb i_wake ready readyb wake
xdut vdd 0 vin vth_lo vdn k0 k1 k2 k3 on onb ready readyb i_cmult_src i_cmult_snk cmult
xramp vdd 0 vin up dn on onb i_ramp_src i_ramp_snk ramp
xcmphi vdd 0 vin vth_hi on onb i_cmp_hi hi comparator_hi
xcmplo vdd 0 vth_lo vin on onb i_cmp_lo lo comparator_lo
xlatch vdd 0 hi lo ready lup ldn sr_latch

.save v(vin) v(xdut.x)
.option method=gear
.control
tran 10n 28u 0 10n
* Each settled ramp is extrapolated to the reversal from two points 1 us and 4 us away from it;
* the step is the gap between the two lines at the reversal.
meas tran a1 find v(vin) at=12u
meas tran a2 find v(vin) at=15u
meas tran b1 find v(vin) at=17u
meas tran b2 find v(vin) at=20u
meas tran d1 find v(vin) at=18u
meas tran d2 find v(vin) at=21u
meas tran c1 find v(vin) at=23u
meas tran c2 find v(vin) at=26u
let top_before = a2 + (a2 - a1)/3
let top_after = b1 - (b2 - b1)/3
let bottom_before = d2 + (d2 - d1)/3
let bottom_after = c1 - (c2 - c1)/3
let step_hi_mv = (top_before - top_after)*1e3
let step_lo_mv = (bottom_after - bottom_before)*1e3
let step_mv = step_hi_mv
if step_lo_mv > step_hi_mv
  let step_mv = step_lo_mv
end
* x sits at ref + iC/Gm, so its shift between the settled up and down ramps gives the loop's Gm
meas tran xup find v(xdut.x) at=15u
meas tran xdown find v(xdut.x) at=20u
let gm_us = @iref[dc]/(xup - xdown)*1e6
print step_mv step_hi_mv step_lo_mv gm_us
.endc
