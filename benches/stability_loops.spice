* GATMO loop gains: the Gm loop at six codes at balance and under the ramp's current, the follower
* loops at K = 1, 3, 5, 7 and 15 and the cascode loops at K = 1 and 15. Included by benches/stability.py
* after cmult_open.


* CONVERGENCE
* In some mismatch seeds the operating point under the ramp's current needs more than the default
* DC iterations (seed 6 at tt failed at K = 1).
.option itl1=1000

* CONTROLS
.param code=1 ix=0

* RUN
* loops=1 reads the Gm loop alone (the mismatch seeds), and ends=1 fewer codes (the trim's ends).
.param loops=3 ends=0
.csparam loops={loops}
.csparam ends={ends}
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
xbias vdd 0 en ib on onb i_cmp_lo i_cmp_hi i_trim ngate ncas pcas i_wake bias
xtrim vdd 0 on onb tr0 tr1 tr2 tr3 tr4 tr5 i_trim ngate ncas pcas i_ramp_src i_ramp_snk i_cmult_src i_cmult_snk trimdac
xladder vdd 0 vref on onb vth_lo vth_hi vdn ladder
xwake vdd 0 on onb i_wake ready readyb wake
xramp vdd 0 vin up dn on onb i_ramp_src i_ramp_snk ramp
xcmphi vdd 0 vin vth_hi on onb i_cmp_hi hi comparator_hi
xcmplo vdd 0 vth_lo vin on onb i_cmp_lo lo comparator_lo
xlatch vdd 0 hi lo ready lup ldn sr_latch

* MULTIPLIER
* cmult_open is cmult as signoff gives it (extracted, or the schematic), written by
* benches/stability.py with five gates on nets of their own: the Gm pair's input (xgp), the two
* follower gates (frg, fxg) and the sense input of each cascode OTA (dn2s, dp2s).
xcm vdd 0 vin vth_lo vdn vref k0 k1 k2 k3 on onb ready readyb i_cmult_src i_cmult_snk
+ x xg xgp fx fxg fr frg dn2 dn2s dp2 dp2s cmult_open

* LOOP BREAKS
* The pair gate and the follower gates face high impedances on both sides, so each of those loops
* is read by two injections, a series voltage and a shunt current; the OTA inputs face the low
* impedance of a cascode source, and a series voltage alone serves.
.param avg=0 aig=0 avn=0 ain=0 avp=0 aip=0 acn=0 acp=0
vzg xg xgp dc 0 ac {avg}
izg 0 xgp dc 0 ac {aig}
vzn fx fxg dc 0 ac {avn}
izn 0 fxg dc 0 ac {ain}
vzp fr frg dc 0 ac {avp}
izp 0 frg dc 0 ac {aip}
vbcn dn2 dn2s dc 0 ac {acn}
vbcp dp2 dp2s dc 0 ac {acp}

* RAMP CURRENT
* On a settled ramp iC = IB/M flows through Cplaced into x; a DC source of that size puts the loop
* at the operating point of an up-ramp (ix > 0) or a down-ramp (ix < 0).
ixs 0 x dc {ix}

* The inductor only holds the top plate's operating point; above a few hertz vin sees the ramp's current source.
lvin vin vinb 1e9
vinb vinb 0 0.5

.control
let pm_gm = 180
let pm_ln = 180
let pm_lp = 180
let pm_cn = 180
let pm_cp = 180
set gm_codes = ( 1 2 4 6 8 15 )
set follower_codes = ( 1 3 5 7 15 )
set cascode_codes = ( 1 15 )
if ends = 1
  set gm_codes = ( 1 15 )
  set follower_codes = ( 1 15 )
  set cascode_codes = ( 15 )
end
if loops = 1
  set follower_codes = ( )
  set cascode_codes = ( )
end

* GM LOOP
foreach k $gm_codes
  foreach dir 0 1 -1
    alterparam code = $k
    let ixv = $dir*@iref[dc]/($k + 1)
    alterparam ix = $&ixv
    alterparam avg = 1
    alterparam aig = 0
    reset
    ac dec 20 10k 300meg
    let tv = -v(xg)/v(xgp)
    set first = $curplot
    alterparam avg = 0
    alterparam aig = 1
    reset
    ac dec 20 10k 300meg
    let ti = -i(vzg)/(i(vzg) + 1)
    let tvp = {$first}.tv
    let loop = (tvp*ti - 1)/(tvp + ti + 2)
    let mag = db(loop)
    let phase = 180*cph(loop)/pi
    meas ac fcross when mag=0 fall=1
    meas ac phcross find phase at=fcross
    let margin = 180 + phcross
    echo "Gm loop at K = $k, ramp current $dir: crossover $&fcross Hz, phase margin $&margin deg"
    if margin < const.pm_gm
      let const.pm_gm = margin
    end
    alterparam aig = 0
  end
end
alterparam ix = 0

* FOLLOWER LOOPS
foreach side 1 2
  foreach k $follower_codes
    alterparam code = $k
    if $side = 1
      alterparam avn = 1
    else
      alterparam avp = 1
    end
    reset
    ac dec 20 100k 1g
    if $side = 1
      let tv = -v(fx)/v(fxg)
    else
      let tv = -v(fr)/v(frg)
    end
    set first = $curplot
    alterparam avn = 0
    alterparam avp = 0
    if $side = 1
      alterparam ain = 1
    else
      alterparam aip = 1
    end
    reset
    ac dec 20 100k 1g
    if $side = 1
      let ib = i(vzn)
    else
      let ib = i(vzp)
    end
    let ti = -ib/(ib + 1)
    let tvp = {$first}.tv
    let loop = (tvp*ti - 1)/(tvp + ti + 2)
    let mag = db(loop)
    let phase = 180*cph(loop)/pi
    meas ac fcross when mag=0 fall=1
    meas ac phcross find phase at=fcross
    let margin = 180 + phcross
    echo "follower loop $side at K = $k: crossover $&fcross Hz, phase margin $&margin deg"
    if $side = 1 and margin < const.pm_ln
      let const.pm_ln = margin
    end
    if $side = 2 and margin < const.pm_lp
      let const.pm_lp = margin
    end
    alterparam ain = 0
    alterparam aip = 0
  end
end

* CASCODE LOOPS
foreach side 1 2
  foreach k $cascode_codes
    alterparam code = $k
    if $side = 1
      alterparam acn = 1
    else
      alterparam acp = 1
    end
    reset
    ac dec 20 1k 1g
    if $side = 1
      let loop = -v(dn2)/v(dn2s)
    else
      let loop = -v(dp2)/v(dp2s)
    end
    let mag = db(loop)
    let phase = 180*cph(loop)/pi
    meas ac fcross when mag=0 fall=1
    meas ac phcross find phase at=fcross
    let margin = 180 + phcross
    echo "cascode loop $side at K = $k: crossover $&fcross Hz, phase margin $&margin deg"
    if $side = 1 and margin < const.pm_cn
      let const.pm_cn = margin
    end
    if $side = 2 and margin < const.pm_cp
      let const.pm_cp = margin
    end
    alterparam acn = 0
    alterparam acp = 0
  end
end

let pm_gm_deg = const.pm_gm
let pm_follower_n_deg = const.pm_ln
let pm_follower_p_deg = const.pm_lp
let pm_cas_n_deg = const.pm_cn
let pm_cas_p_deg = const.pm_cp
print pm_gm_deg pm_follower_n_deg pm_follower_p_deg pm_cas_n_deg pm_cas_p_deg
.endc
