GATMO model parameters: ramp source and sink currents into a held top plate across the window

* CONTROLS
* The source runs from 10 to 16 us and the sink from 16 to 22 us, while vin steps through 0.3, 0.5
* and 0.7 V in each. The trim DAC's outputs settle within 6 us of en at 1 us.
ven ena 0 pwl(0 0 1u 0 1.002u {vdd})
vup upa 0 pwl(0 0 10u 0 10.002u {vdd} 16u {vdd} 16.002u 0)
vdn dna 0 pwl(0 0 16u 0 16.002u {vdd})
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbup upa 0 0 vddb vddb up sky130_fd_sc_hd__buf_2
xbdn dna 0 0 vddb vddb dn sky130_fd_sc_hd__buf_2
vlevel level 0 pwl(0 0.3 12u 0.3 12.1u 0.5 14u 0.5 14.1u 0.7 16u 0.7 16.1u 0.3 18u 0.3 18.1u 0.5 20u 0.5 20.1u 0.7)

* RAMP
xbias vdd 0 en ib on onb i_cmp_lo i_cmp_hi i_trim ngate ncas pcas i_wake bias
xtrim vdd 0 on onb tr0 tr1 tr2 tr3 tr4 tr5 i_trim ngate ncas pcas i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk trimdac
xramp vdd 0 vin up dn on onb i_ramp_src i_ramp_snk ramp
vprobe vin level 0

.option method=gear
.control
tran 10n 22u
meas tran up_300 avg i(vprobe) from=11u to=12u
meas tran up_500 avg i(vprobe) from=13u to=14u
meas tran up_700 avg i(vprobe) from=15u to=16u
meas tran down_300 avg i(vprobe) from=17u to=18u
meas tran down_500 avg i(vprobe) from=19u to=20u
meas tran down_700 avg i(vprobe) from=21u to=22u
* a ramp's time is the integral of dV/I, so each direction takes the harmonic mean over the window
let source_ua = 3e6/(1/up_300 + 1/up_500 + 1/up_700)
let sink_ua = -3e6/(1/down_300 + 1/down_500 + 1/down_700)
print source_ua sink_ua
.endc
