GATMO multiplier impedance phase at M = 2 and M = 16, top plate at 0.5 V, for the datasheet plot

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
* the comparators' and the ramp's load on vin, as in the zin bench
cvin vin 0 150f

* AC DRIVE
* The inductor only holds the top plate's operating point.
lvin vin vinb 1e9
vinb vinb 0 0.5
iac 0 vin dc 0 ac 1

.save v(vin)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* M = 2
alterparam khigh = 0
reset
ac dec 40 100 1meg
let phase_m2 = 180*cph(v(vin))/pi
let error_m2 = abs(phase_m2 + 90)
meas ac phase_err_m2_deg max error_m2 from=6.25k to=62.5k
* The band's edges fall between points, so they are also read by interpolation.
meas ac low_err_m2_deg find error_m2 at=6.25k
meas ac high_err_m2_deg find error_m2 at=62.5k
print phase_err_m2_deg low_err_m2_deg high_err_m2_deg
wrdata zin_m2.txt phase_m2

* M = 16
alterparam khigh = 1
reset
ac dec 40 100 1meg
let phase_m16 = 180*cph(v(vin))/pi
let error_m16 = abs(phase_m16 + 90)
meas ac phase_err_m16_deg max error_m16 from=0.78k to=7.8k
meas ac low_err_m16_deg find error_m16 at=0.78k
meas ac high_err_m16_deg find error_m16 at=7.8k
print phase_err_m16_deg low_err_m16_deg high_err_m16_deg
wrdata zin_m16.txt phase_m16
.endc
