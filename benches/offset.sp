GATMO multiplier offset: DC current into the held top plate, and each half's standing currents, at K = 1 and K = 15
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.include "supplies.spice"
.include "trim_pins.spice"

* CONTROLS
.param khigh=0
ven ena 0 pwl(0 0 1u 0 1.002u {vdd})
vk0 k0a 0 {vdd}
vk1 k1a 0 {vdd*khigh}
vk2 k2a 0 {vdd*khigh}
vk3 k3a 0 {vdd*khigh}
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

* TOP PLATE
* Held at mid-window through 10 kohm with the ramp off. Once settled, Out1's halves carry equal
* current, so the current into vin is the imbalance of Out2's halves.
vhold vhold 0 0.5
rhold vhold vin 10k

.save v(vin) i(vhold)

* DEVICE CURRENTS
* Read from the devices, so the bench runs on the schematic only: the extracted core renumbers them.
.save @m.xdut.xout.xmn0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xmn3.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xout.xmn4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xmn5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xmn6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xmn7.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xout.xmn8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xo1n0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xo1n2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn00.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn10.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xout.xn11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn20.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn21.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn22.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xout.xn23.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn30.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn31.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn32.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xout.xn33.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn34.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn35.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xn36.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xout.xn37.msky130_fd_pr__nfet_01v8[id] @m.xdut.xout.xmp0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xmp2.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xout.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xmp4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xmp5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xmp6.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xout.xmp7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xmp8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xo1p0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp00.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xout.xp10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp20.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp21.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xout.xp22.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp23.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp30.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp31.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xout.xp32.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp33.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp34.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp35.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xout.xp36.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xp37.msky130_fd_pr__pfet_01v8[id]
.option method=gear
.control

foreach code 1 15
  if $code = 1
    alterparam khigh = 0
  else
    alterparam khigh = 1
  end
  reset
  tran 50n 30u 0 50n

  * positive: Out2's PMOS half sources more than its NMOS half sinks
  meas tran ihold avg i(vhold) from=26u to=30u
  let delta = ihold/@iref[dc]
  echo "delta_k{$code} = $&delta"

  foreach half 1 2
    set side = n
    set kind = nfet
    if $half = 2
      set side = p
      set kind = pfet
    end
    let master = 0
    foreach unit 0 1 2 3 4 5 6 7 8
      meas tran id avg @m.xdut.xout.xm{$side}{$unit}.msky130_fd_pr__{$kind}_01v8[id] from=26u to=30u
      let master = master + abs(id)*1e6
    end
    * Out1: the lower device of each NMOS string, and the single PMOS unit
    set strings = ( 0 2 )
    if $half = 2
      set strings = ( 0 )
    end
    let out1 = 0
    foreach string $strings
      meas tran id avg @m.xdut.xout.xo1{$side}{$string}.msky130_fd_pr__{$kind}_01v8[id] from=26u to=30u
      let out1 = out1 + abs(id)*1e6
    end
    let out2 = 0
    foreach group 0 1 2 3
      if $group = 0
        set units = ( 0 )
      end
      if $group = 1
        set units = ( 0 1 )
      end
      if $group = 2
        set units = ( 0 1 2 3 )
      end
      if $group = 3
        set units = ( 0 1 2 3 4 5 6 7 )
      end
      let total = 0
      foreach unit $units
        meas tran id avg @m.xdut.xout.x{$side}{$group}{$unit}.msky130_fd_pr__{$kind}_01v8[id] from=26u to=30u
        let total = total + abs(id)*1e6
      end
      echo "group{$group}_{$side}_k{$code}_ua = $&total"
      let out2 = out2 + total
    end
    echo "master_{$side}_k{$code}_ua = $&master"
    echo "out1_{$side}_k{$code}_ua = $&out1"
    echo "out2_{$side}_k{$code}_ua = $&out2"
  end
end
.endc
