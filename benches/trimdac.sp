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
.include "trim_pins.spice"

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
* Every op makes a new plot, so the figures carried from code to code are shell variables.
op
let level = v(vdd)
set level = "$&level"
set previous = 0
set step_max = 0
set step_min = 100
set wrong = 0
set low = 0
set high = 0
set reset_current = 0
set cmult_current = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bits = $code
  foreach bit 0 1 2 3 4 5
    let on_level = $level*(bits - 2*floor(bits/2))
    alter vtr$bit dc = $&on_level
    let bits = floor(bits/2)
  end
  op
  let now = (i(vm_ramp_src) + i(vm_ramp_snk))/2
  if $code eq 0
    set low = "$&now"
  end
  if $code eq 29
    set reset_current = "$&now"
    let cmult_now = (i(vm_cmult_src) + i(vm_cmult_snk))/2
    set cmult_current = "$&cmult_now"
  end
  if $code eq 63
    set high = "$&now"
  end
  if $code gt 0
    let step = 100*(now/$previous - 1)
    if step gt $step_max
      set step_max = "$&step"
    end
    if step lt $step_min
      set step_min = "$&step"
    end
    if step le 0
      let wrong = $wrong + 1
      set wrong = "$&wrong"
    end
  end
  set previous = "$&now"
end

let trim_step_max_pct = $step_max
let trim_step_min_pct = $step_min
let trim_nonmonotonic = $wrong
let trim_lo_ratio = $low/$reset_current
let trim_hi_ratio = $high/$reset_current
let ib_bench = @iref[dc]
let trim_reset_err_pct = 100*abs($reset_current/ib_bench - 1)
let trim_cmult_err_pct = 100*abs($cmult_current/(2*ib_bench) - 1)
print trim_step_max_pct trim_step_min_pct trim_nonmonotonic trim_lo_ratio trim_hi_ratio trim_reset_err_pct trim_cmult_err_pct
.endc
