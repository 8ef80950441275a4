GATMO multiplier core alone, impedance at M = 2 and M = 16, top plate at 0.3, 0.5 and 0.7 V
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.include "supplies.spice"

* CONTROLS
ven ena 0 {vdd}
vdis disa 0 0
vk0 k0a 0 {vdd}
vk1 k1a 0 {vdd*khigh}
vk2 k2a 0 {vdd*khigh}
vk3 k3a 0 {vdd*khigh}
.param khigh=0
xbon ena 0 0 vddb vddb on sky130_fd_sc_hd__buf_2
xbonb disa 0 0 vddb vddb onb sky130_fd_sc_hd__buf_2
xbready ena 0 0 vddb vddb ready sky130_fd_sc_hd__buf_2
xbreadyb disa 0 0 vddb vddb readyb sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* BENCH BIAS
* Two 0.5 uA units each way, as the bias block's cmult outputs, from bench mirrors.
isrc_ref psd 0 {2*ib}
xsrc_diode psd psd vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc_out isrc psd vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
isnk_ref vddb nsd {2*ib}
xsnk_diode nsd nsd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk_out isnk nsd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LADDER TAPS
* vth_lo and vdn as the ladder gives them, a quarter and an eighth of vref behind its tap resistance
eref reft 0 vref 0 0.25
rlo reft ref 106k
clo ref 0 0.5p
edn dnt 0 vref 0 0.125
rdn dnt vdn 59k
cdn vdn 0 0.5p

xdut vdd 0 vin ref vdn vref k0 k1 k2 k3 on onb ready readyb isrc isnk cmult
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
    if $code = 0
      meas ac err max phase_err from=6.25k to=62.5k
      if err > const.worst2
        let const.worst2 = err
      end
    else
      meas ac err max phase_err from=0.78k to=7.8k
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
