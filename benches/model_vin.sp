GATMO model parameters: top-plate impedance at every code with its window load, and Cplaced alone

* CONTROLS
.param b0=0 b1=0 b2=0 b3=0
vena ena 0 {vdd}
vdis disa 0 0
vk0 k0a 0 {vdd*b0}
vk1 k1a 0 {vdd*b1}
vk2 k2a 0 {vdd*b2}
vk3 k3a 0 {vdd*b3}
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbready ena 0 0 vddb vddb ready sky130_fd_sc_hd__buf_2
xbreadyb disa 0 0 vddb vddb readyb sky130_fd_sc_hd__buf_2
xbup ena 0 0 vddb vddb up sky130_fd_sc_hd__buf_2
xbdn disa 0 0 vddb vddb dn sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

* MULTIPLIER WITH ITS LOAD ON VIN
xbias vdd 0 en ib on onb i_cmp_lo i_cmp_hi i_trim ngate ncas pcas i_wake bias
xtrim vdd 0 on onb tr0 tr1 tr2 tr3 tr4 tr5 i_trim ngate ncas pcas i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk trimdac
xladder vdd 0 vref on onb vth_lo vth_hi vdn ladder
xdut vdd 0 vin vth_lo vdn vref k0 k1 k2 k3 on onb ready readyb i_cmult_src i_cmult_snk cmult
xramp vdd 0 vin up dn on onb i_ramp_src i_ramp_snk ramp
xcmphi vdd 0 vin vth_hi on onb i_cmp_hi hi comparator_hi
xcmplo vdd 0 vth_lo vin on onb i_cmp_lo lo comparator_lo
cw_hi hi 0 5f
cw_lo lo 0 5f

* AC DRIVE
* The inductor holds the top plate's operating point and takes the ramp's current.
lhold vin vhold 1e9
vhold vhold 0 0.5
iac 0 vin dc 0 ac 1
