GATMO bias, trim DAC, ladder and wake start-up from power-down

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* The default reltol lets a sub-uA output read 3% off at ss_cold while its nodes stand still, and
* trapezoidal integration leaves a ringing current in the ammeters after the enable edge.
.option reltol=1e-5 method=gear

* CONSUMER DIODES
* Each unit is a diode and one mirror copy of it, as at the input of the consumer.
.subckt nmos_consumer in vdd vss
Xdiode in in vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcopy copy in vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rcopy vdd copy 1meg
.ends

.subckt pmos_consumer in vdd vss
Xdiode in in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcopy copy in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rcopy copy vss 1meg
.ends

.include "supplies.spice"
.include "trim_pins.spice"

* ENABLE
Ven en_source 0 PWL(0 0 1u 0 1.002u {vdd})
Ren en_source en_in 1k
Xen_buffer en_in 0 0 vddb vddb en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xbias vdd 0 en ib on onb i_cmp_lo i_cmp_hi i_trim ngate ncas pcas i_wake bias
Vm_trim i_trim trim_in 0
Xtrim vdd 0 on onb tr0 tr1 tr2 tr3 tr4 tr5 trim_in ngate ncas pcas i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk trimdac
Xladder vdd 0 vref on onb vth_lo vth_hi vdn ladder
Xwake vdd 0 on onb wake_in ready readyb wake

* OTHER BLOCKS
Con on 0 200f
Conb onb 0 200f
Cready ready 0 50f
Creadyb readyb 0 50f

* LOADS
Vm_cmp_lo cmp_lo i_cmp_lo 0
Xcmp_lo_a cmp_lo vdd 0 pmos_consumer
Xcmp_lo_b cmp_lo vdd 0 pmos_consumer
Vm_ramp_snk ramp_snk i_ramp_snk 0
Xramp_snk ramp_snk vdd 0 pmos_consumer
Vm_cmult_snk cmult_snk i_cmult_snk 0
Xcmult_snk_a cmult_snk vdd 0 pmos_consumer
Xcmult_snk_b cmult_snk vdd 0 pmos_consumer
Vm_cmp_hi i_cmp_hi cmp_hi 0
Xcmp_hi_a cmp_hi vdd 0 nmos_consumer
Xcmp_hi_b cmp_hi vdd 0 nmos_consumer
Vm_ramp_src i_ramp_src ramp_src 0
Xramp_src ramp_src vdd 0 nmos_consumer
Vm_cmult_src i_cmult_src cmult_src 0
Xcmult_src_a cmult_src vdd 0 nmos_consumer
Xcmult_src_b cmult_src vdd 0 nmos_consumer
Vm_wake i_wake wake_in 0

.control
save v(en) v(ready) v(vth_lo) v(vth_hi) v(vdn) v(vdd) i(vm_cmp_lo) i(vm_ramp_snk) i(vm_cmult_snk) i(vm_cmp_hi) i(vm_ramp_src) i(vm_cmult_src) i(vm_wake) i(vm_trim)
tran 2n 14u

* ENABLE AND READY EDGES
let half = v(vdd)[0] / 2
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1

* BIAS AND TRIMMED CURRENTS
* A measure that fails keeps the 1 s it is preset to, and so does an output off its nominal by 10%.
* The trim DAC's outputs settle after its input from the bias, so they are timed apart.
let last = length(time) - 1
let settle = 0
let trim_settle = 0
* Groups 1, 2 and 5 are the bias's outputs, 3 and 4 the trim DAC's
foreach group 1 2 5 3 4
  if $group = 1
    let nominal = 1e-6
    set outputs = ( vm_cmp_lo vm_cmp_hi )
  end
  if $group = 2
    let nominal = 0.5e-6
    set outputs = ( vm_trim )
  end
  if $group = 5
    let nominal = 0.25e-6
    set outputs = ( vm_wake )
  end
  if $group = 3
    let nominal = 1e-6
    set outputs = ( vm_cmult_snk vm_cmult_src )
  end
  if $group = 4
    let nominal = 0.5e-6
    set outputs = ( vm_ramp_snk vm_ramp_src )
  end
  foreach name $outputs
    let current = i($name)
    let final = current[last]
    let t_in = 1
    let error = abs(current / final - 1)
    meas tran t_in when error=0.02 cross=last
    if abs(final / nominal - 1) > 0.1
      let t_in = 1
    end
    if $group = 3 | $group = 4
      if t_in > trim_settle
        let trim_settle = t_in
      end
    else
      if t_in > settle
        let settle = t_in
      end
    end
  end
end

* LADDER TAPS
let ladder = 0
foreach name vth_lo vth_hi vdn
  let tap = v($name)
  let t_in = 1
  let error = abs(tap - tap[last])
  meas tran t_in when error=1e-3 cross=last
  if t_in > ladder
    let ladder = t_in
  end
end

let settle_us = (settle - t_en) * 1e6
let wake_delay_us = (t_ready - t_en) * 1e6
let ladder_settle_us = (ladder - t_en) * 1e6
let trim_settle_us = (trim_settle - t_en) * 1e6
print settle_us wake_delay_us ladder_settle_us trim_settle_us
.endc

.end
