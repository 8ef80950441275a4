GATMO multiplier impedance at M = 2 and M = 16, top plate at 0.3, 0.5 and 0.7 V
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.include "supplies.spice"
.include "trim_pins.spice"

* CONTROLS
ven ena 0 {vdd}
vk0 k0a 0 {vdd}
vk1 k1a 0 {vdd*khigh}
vk2 k2a 0 {vdd*khigh}
vk3 k3a 0 {vdd*khigh}
.param khigh=0
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MULTIPLIER WITH ITS BIAS
xbias vdd 0 en ib on onb i_cmp_lo i_cmp_hi i_trim ngate ncas pcas i_wake bias
xtrim vdd 0 on onb tr0 tr1 tr2 tr3 tr4 tr5 i_trim ngate ncas pcas i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk trimdac
xladder vdd 0 vref on onb vth_lo vth_hi vdn ladder
xwake vdd 0 on onb i_wake ready readyb wake
xdut vdd 0 vin vth_lo vdn vref k0 k1 k2 k3 on onb ready readyb i_cmult_src i_cmult_snk cmult
* the comparators' and the ramp's load on vin, which the impedance excludes
cvin vin 0 150f

* AC DRIVE
* The inductor only holds the top plate's operating point.
lvin vin vinb 1e9
vinb vinb 0 {level}
.param level=0.5
iac 0 vin dc 0 ac 1

.control
let worst2 = 0
let worst16 = 0
foreach code 0 1
  foreach level 0.3 0.5 0.7
    alterparam khigh = $code
    alterparam level = $level
    reset
    ac dec 20 500 100k
    let phase_err = abs(180*cph(v(vin))/pi + 90)
    * The grid misses the band edges, where the error is largest, so they are read as well.
    let err = -1
    let low_edge = -1
    let high_edge = -1
    if $code = 0
      meas ac err max phase_err from=6.25k to=62.5k
      meas ac low_edge find phase_err at=6.25k
      meas ac high_edge find phase_err at=62.5k
    else
      meas ac err max phase_err from=0.78k to=7.8k
      meas ac low_edge find phase_err at=0.78k
      meas ac high_edge find phase_err at=7.8k
    end
    if low_edge < 0 | high_edge < 0 | err < 0
      echo "zin: a phase measure failed"
      quit 1
    end
    if low_edge > err
      let err = low_edge
    end
    if high_edge > err
      let err = high_edge
    end
    if $code = 0
      if err > const.worst2
        let const.worst2 = err
      end
    else
      if err > const.worst16
        let const.worst16 = err
      end
    end
  end
end
let phase_err_m2_deg = const.worst2
let phase_err_m16_deg = const.worst16
print phase_err_m2_deg phase_err_m16_deg
.endc
