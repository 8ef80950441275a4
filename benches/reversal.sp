GATMO reversal step of the multiplier and ramp at M = 2 and M = 16, both reversals, at the reset trim code and codes 0 and 63
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.include "supplies.spice"
.include "trim_pins.spice"

* CONTROLS
* en at 1 us; the ramp charges from 10 us for one segment, discharges for one and charges again.
* A segment is 6 us at M = 2 and 48 us at M = 16, so vin moves about 300 mV in each.
.param khigh=0 seg=6u
ven ena 0 pwl(0 0 1u 0 1.002u {vdd})
vk0 k0a 0 {vdd}
vk1 k1a 0 {vdd*khigh}
vk2 k2a 0 {vdd*khigh}
vk3 k3a 0 {vdd*khigh}
vup upa 0 pwl(0 0 10u 0 10.002u {vdd} {10u+seg} {vdd} {10.002u+seg} 0 {10u+2*seg} 0 {10.002u+2*seg} {vdd})
vdn dna 0 pwl(0 0 {10u+seg} 0 {10.002u+seg} {vdd} {10u+2*seg} {vdd} {10.002u+2*seg} 0)
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2
xbup upa 0 0 vddb vddb up sky130_fd_sc_hd__buf_2
xbdn dna 0 0 vddb vddb dn sky130_fd_sc_hd__buf_2

* MULTIPLIER, RAMP AND WINDOW LOAD
xbias vdd 0 en ib on onb i_cmp_lo i_cmp_hi i_trim ngate ncas pcas i_wake bias
xtrim vdd 0 on onb tr0 tr1 tr2 tr3 tr4 tr5 i_trim ngate ncas pcas i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk trimdac
xladder vdd 0 vref on onb vth_lo vth_hi vdn ladder
xwake vdd 0 on onb i_wake ready readyb wake
xdut vdd 0 vin vth_lo vdn vref k0 k1 k2 k3 on onb ready readyb i_cmult_src i_cmult_snk cmult
xramp vdd 0 vin up dn on onb i_ramp_src i_ramp_snk ramp
xcmphi vdd 0 vin vth_hi on onb i_cmp_hi hi comparator_hi
xcmplo vdd 0 vth_lo vin on onb i_cmp_lo lo comparator_lo
xlatch vdd 0 hi lo ready lup ldn sr_latch

.save v(vin) v(xdut.x)
.option method=gear
.control
* STEPS
* Each settled ramp is the line through its points at 1/6 and 5/6 of a segment from the reversal,
* clear of the 0.3 us that the lag network takes to settle. The step is the gap between the two
* lines at the reversal; the peak is how far vin strays from the new line in the first sixth.
let step_mv = 0
let peak_mv = 0
let step_m2_mv = 0
let step_m16_mv = 0
let gm_us = 0
let step_code0_mv = 0
let step_code63_mv = 0
* The reset code 29 gives the specification's figures, and codes 0 and 63 the trim's ends.
foreach code 29 0 63
  alterparam trim_code = $code
  foreach m 2 16
    if $m = 2
      alterparam khigh = 0
      alterparam seg = 6u
    else
      alterparam khigh = 1
      alterparam seg = 48u
    end
    reset
    let s = 6e-6
    if $m = 16
      let s = 48e-6
    end
    let dt = s/600
    let tend = 10e-6 + 3*s
    tran $&dt $&tend 0 $&dt
    foreach edge 1 2
      let tr = 10e-6 + $edge*s
      let p1 = tr - 5*s/6
      let p2 = tr - s/6
      let p3 = tr + s/6
      let p4 = tr + 5*s/6
      meas tran a1 find v(vin) at=$&p1
      meas tran a2 find v(vin) at=$&p2
      meas tran b1 find v(vin) at=$&p3
      meas tran b2 find v(vin) at=$&p4
      let before = a2 + (a2 - a1)/4
      let after = b1 - (b2 - b1)/4
      let gap = abs(before - after)*1e3
      let line = b1 + (b2 - b1)*(time - p3)/(p4 - p3)
      let stray = abs(v(vin) - line)
      meas tran far max stray from=$&tr to=$&p3
      let far_mv = far*1e3
      echo "reversal at code $code, M = $m, edge $edge: step $&gap mV, peak $&far_mv mV"
      if $code = 29
        if gap > const.step_mv
          let const.step_mv = gap
        end
        if far_mv > const.peak_mv
          let const.peak_mv = far_mv
        end
        if $m = 2 and gap > const.step_m2_mv
          let const.step_m2_mv = gap
        end
        if $m = 16 and gap > const.step_m16_mv
          let const.step_m16_mv = gap
        end
      end
      if $code = 0 and gap > const.step_code0_mv
        let const.step_code0_mv = gap
      end
      if $code = 63 and gap > const.step_code63_mv
        let const.step_code63_mv = gap
      end
    end
    if $m = 2 and $code = 29
      * x sits at ref + iC/(Gm/M), so its shift between the settled ramps gives the loop's Gm
      let tx1 = 10e-6 + 5*s/6
      let tx2 = 10e-6 + 11*s/6
      meas tran xup find v(xdut.x) at=$&tx1
      meas tran xdown find v(xdut.x) at=$&tx2
      let const.gm_us = 2*@iref[dc]/abs(xup - xdown)*1e6
    end
  end
end
let step_mv = const.step_mv
let step_m2_mv = const.step_m2_mv
let step_m16_mv = const.step_m16_mv
let step_peak_mv = const.peak_mv
let gm_us = const.gm_us
let step_code0_mv = const.step_code0_mv
let step_code63_mv = const.step_code63_mv
let step_ends_mv = step_code0_mv
if step_code63_mv > step_ends_mv
  let step_ends_mv = step_code63_mv
end
print step_mv step_m2_mv step_m16_mv step_peak_mv gm_us step_code0_mv step_code63_mv step_ends_mv
.endc
