.subckt gatmo vdd vss en k0 k1 k2 k3 tr0 tr1 tr2 tr3 tr4 tr5 ib vref clk_out

* BIAS, TRIM AND REFERENCES
xbias vdd vss en ib on onb i_cmp_lo i_cmp_hi i_trim ngate ncas pcas i_wake bias
xtrim vdd vss on onb tr0 tr1 tr2 tr3 tr4 tr5 i_trim ngate ncas pcas i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk trimdac
xladder vdd vss vref on onb vth_lo vth_hi vdn ladder
xwake vdd vss on onb i_wake ready readyb wake

* MULTIPLIER AND RAMP
xcmult vdd vss vin vth_lo vdn vref k0 k1 k2 k3 on onb ready readyb i_cmult_src i_cmult_snk cmult
xramp vdd vss vin up dn on onb i_ramp_src i_ramp_snk ramp

* WINDOW
xcmphi vdd vss vin vth_hi on onb i_cmp_hi hi comparator_hi
xcmplo vdd vss vth_lo vin on onb i_cmp_lo lo comparator_lo
xlatch vdd vss hi lo ready up dn sr_latch
xdrv vdd vss up clk_out clock_driver

cw_hi hi vss 5f $ wire
cw_lo lo vss 5f $ wire
cw_vth_lo vth_lo vss 10f $ wire
cw_vth_hi vth_hi vss 10f $ wire
.ends gatmo
