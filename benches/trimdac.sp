GATMO trim DAC at every code, DC, with the ramp and multiplier inputs as loads
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* CONSUMER DIODES
* The ramp's mirror inputs, without their cascodes
.subckt nmos_input in vdd vss
Xdiode in in vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
.subckt pmos_input in vdd vss
Xdiode in in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

.include "supplies.spice"

* TRIM PINS
* A swept code voltage sets each bit, which drives its pin through a standard-cell buffer.
vcode code 0 29
btr0 tr0a 0 v={vdd}*(floor((v(code) + 0.25)/1) - 2*floor((v(code) + 0.25)/2))
xbtr0 tr0a 0 0 vddb vddb tr0 sky130_fd_sc_hd__buf_2
btr1 tr1a 0 v={vdd}*(floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
xbtr1 tr1a 0 0 vddb vddb tr1 sky130_fd_sc_hd__buf_2
btr2 tr2a 0 v={vdd}*(floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
xbtr2 tr2a 0 0 vddb vddb tr2 sky130_fd_sc_hd__buf_2
btr3 tr3a 0 v={vdd}*(floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
xbtr3 tr3a 0 0 vddb vddb tr3 sky130_fd_sc_hd__buf_2
btr4 tr4a 0 v={vdd}*(floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))
xbtr4 tr4a 0 0 vddb vddb tr4 sky130_fd_sc_hd__buf_2
btr5 tr5a 0 v={vdd}*(floor((v(code) + 0.25)/32) - 2*floor((v(code) + 0.25)/64))
xbtr5 tr5a 0 0 vddb vddb tr5 sky130_fd_sc_hd__buf_2

ven en 0 {vdd}
xbias vdd 0 en ib on onb i_cmp_lo i_cmp_hi i_trim ngate ncas pcas i_wake bias
xtrim vdd 0 on onb tr0 tr1 tr2 tr3 tr4 tr5 i_trim ngate ncas pcas i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk trimdac

* LOADS
vm_ramp_src i_ramp_src ramp_src 0
xramp_src ramp_src vdd 0 nmos_input
vm_ramp_snk ramp_snk i_ramp_snk 0
xramp_snk ramp_snk vdd 0 pmos_input
vm_cmult_src i_cmult_src cmult_src 0
xcmult_src cmult_src vdd 0 nmos_input
vm_cmult_snk cmult_snk i_cmult_snk 0
xcmult_snk cmult_snk vdd 0 pmos_input
xcmp_lo i_cmp_lo vdd 0 pmos_input
xcmp_hi i_cmp_hi vdd 0 nmos_input
xwake i_wake vdd 0 nmos_input

.control
set num_threads=1
option reltol=1e-6

* CODES
* The ramp's source and sink move together, so their mean current stands for the period's current.
dc vcode 0 63 1
let now = (i(vm_ramp_src) + i(vm_ramp_snk))/2
let cmult_now = (i(vm_cmult_src) + i(vm_cmult_snk))/2
let step = 100*(now[1,63]/now[0,62] - 1)
let trim_step_max_pct = vecmax(step)
let trim_step_min_pct = vecmin(step)
let trim_nonmonotonic = 0
let index = 0
while index < 64
  let current = now[index]
  echo "trim code $&index: $&current A"
  if index < 63
    if step[index] le 0
      let trim_nonmonotonic = trim_nonmonotonic + 1
    end
  end
  let index = index + 1
end
let reset_current = now[29]
let trim_lo_ratio = now[0]/reset_current
let trim_hi_ratio = now[63]/reset_current
let ib_bench = @iref[dc]
let trim_reset_err_pct = 100*abs(reset_current/ib_bench - 1)
let trim_cmult_err_pct = 100*abs(cmult_now[29]/(2*ib_bench) - 1)
print trim_step_max_pct trim_step_min_pct trim_nonmonotonic trim_lo_ratio trim_hi_ratio trim_reset_err_pct trim_cmult_err_pct
.endc
