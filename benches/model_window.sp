GATMO model parameters: wake delay, ladder taps, and each comparator's delay into the latch on the ramp of every code

* ENABLE
ven ena 0 pwl(0 0 1u 0 1.002u {vdd})
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2

* WINDOW
xbias vdd 0 en ib on onb i_cmp_lo i_cmp_hi i_trim ngate ncas pcas i_wake bias
xtrim vdd 0 on onb tr0 tr1 tr2 tr3 tr4 tr5 i_trim ngate ncas pcas i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk trimdac
xladder vdd 0 vref on onb vth_lo vth_hi vdn ladder
xwake vdd 0 on onb i_wake ready readyb wake
xcmphi vdd 0 vin vth_hi on onb i_cmp_hi hi comparator_hi
xcmplo vdd 0 vth_lo vin on onb i_cmp_lo lo comparator_lo
xlatch vdd 0 hi lo ready up dn sr_latch
xdrv vdd 0 up clk_out clock_driver
cw_hi hi 0 5f
cw_lo lo 0 5f
cw_vth_lo vth_lo 0 10f
cw_vth_hi vth_hi 0 10f

* LOADS
* The ramp's steering switches load up and dn; its output sits on a held node so that its current
* leaves vin alone. clk_out drives the usual kit buffer.
xramp vdd 0 ramp_out up dn on onb i_ramp_src i_ramp_snk ramp
vramp_out ramp_out 0 0.5
xload clk_out 0 0 vddb vddb clk_buf sky130_fd_sc_hd__clkbuf_4
cload clk_buf 0 20f

* INPUT
* vin_source is a PWL of ramps at each code's slope, written with the deck.
rvin vin_source vin 1k
cvin vin 0 0.2p
