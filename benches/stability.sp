GATMO loop gains: Gm loop at K = 1, 4, 8, 15 and both cascode loops at K = 1 and 15
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.include "supplies.spice"

* CONTROLS
.param code=1
ven ena 0 {vdd}
vk0 k0a 0 {vdd*(code-2*floor(code/2))}
vk1 k1a 0 {vdd*(floor(code/2)-2*floor(code/4))}
vk2 k2a 0 {vdd*(floor(code/4)-2*floor(code/8))}
vk3 k3a 0 {vdd*floor(code/8)}
vup upa 0 {vdd}
vdn dna 0 0
xben ena 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbk0 k0a 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1a 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2a 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3a 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2
xbup upa 0 0 vddb vddb up sky130_fd_sc_hd__buf_2
xbdn dna 0 0 vddb vddb dn sky130_fd_sc_hd__buf_2

* BIAS, RAMP AND WINDOW
xbias vdd 0 en ib on onb i_cmp_lo i_cmp_hi i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk i_wake bias
xladder vdd 0 vref on onb vth_lo vth_hi vdn ladder
xwake vdd 0 on onb i_wake ready readyb wake
xramp vdd 0 vin up dn on onb i_ramp_src i_ramp_snk ramp
xcmphi vdd 0 vin vth_hi on onb i_cmp_hi hi comparator_hi
xcmplo vdd 0 vth_lo vin on onb i_cmp_lo lo comparator_lo
xlatch vdd 0 hi lo ready lup ldn sr_latch

* MULTIPLIER
* The lines of cmult, with each loop opened at a gate: the Gm pair's x input (xg)
* and the sense input of each cascode OTA (dn2s, dp2s). The gates draw no current,
* so a series voltage injection there gives the loop gain.
xgm vdd 0 xg vth_lo on onb i_cmult_snk i_cmult_src fr fx gm_core
xout vdd 0 x vin fr fx vcn vcp dn2 dp2 i_cmult_src on onb k0 k1 k2 k3 out_mirror
xotan vdd 0 vdn dn2s vcn i_cmult_snk on onb cascode_ota_n
xotap vdd 0 dp2s vcp i_cmult_snk i_cmult_src on onb cascode_ota_p
xcp vin x sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcx x 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xpdx x onb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdv vin onb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtien x readyb vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtiep x ready vin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_x x 0 100f
cw_vin vin 0 50f

* LOOP BREAKS
.param agm=1 acn=0 acp=0
vbgm x xg dc 0 ac {agm}
vbcn dn2 dn2s dc 0 ac {acn}
vbcp dp2 dp2s dc 0 ac {acp}

* The inductor only holds the top plate's operating point; above a few hertz vin sees the ramp's current source.
lvin vin vinb 1e9
vinb vinb 0 0.5

.control
let pm_gm = 180
let pm_cn = 180
let pm_cp = 180
foreach lp 0 1 2
  foreach k 1 4 8 15
    if $lp = 0 or $k = 1 or $k = 15
      alterparam agm = 0
      alterparam acn = 0
      alterparam acp = 0
      if $lp = 0
        alterparam agm = 1
      end
      if $lp = 1
        alterparam acn = 1
      end
      if $lp = 2
        alterparam acp = 1
      end
      alterparam code = $k
      reset
      ac dec 40 1k 1g
      if $lp = 0
        let gain = -v(x)/v(xg)
      end
      if $lp = 1
        let gain = -v(dn2)/v(dn2s)
      end
      if $lp = 2
        let gain = -v(dp2)/v(dp2s)
      end
      let mag = db(gain)
      let phase = 180*cph(gain)/pi
      meas ac fcross when mag=0 fall=1
      meas ac phcross find phase at=fcross
      let margin = 180 + phcross
      echo "loop $lp at K = $k: crossover $&fcross Hz, phase margin $&margin deg"
      if $lp = 0 and margin < const.pm_gm
        let const.pm_gm = margin
      end
      if $lp = 1 and margin < const.pm_cn
        let const.pm_cn = margin
      end
      if $lp = 2 and margin < const.pm_cp
        let const.pm_cp = margin
      end
    end
  end
end
let pm_gm_deg = const.pm_gm
let pm_cas_n_deg = const.pm_cn
let pm_cas_p_deg = const.pm_cp
print pm_gm_deg pm_cas_n_deg pm_cas_p_deg
.endc
