GATMO MOS capacitors over their nodes' ranges, from 0 V
* Each capacitor of the macro is copied with its own size and terminals. Its node steps from 0 V
* (power-down) over the range it holds in operation, with the other terminal at its line, and an
* AC probe on the node reads the capacitance. The figure for each is its smallest value over the
* operating range as a share of its value at the nominal operating point.

* LINES
vref_line vr 0 {vref}
vdd_line vd 0 {vdd}
vlow lo 0 0

* NODES
.param vx=0.3 vf=1.2 vr_fr=1.5
vxn xn 0 dc {vx} ac 1
vnc nc 0 dc {vx} ac 1
vrq rq 0 dc {vx} ac 1
vlt lt 0 dc {vx} ac 1
vdn dn 0 dc {vx/2} ac 1
vfx fx 0 dc {vf} ac 1
vfr fr 0 dc {vr_fr} ac 1
vcp cv 0 dc {vref} ac 1

* CAPACITORS
xcx xn vr xn 0 sky130_fd_pr__nfet_01v8 w=10 l=9.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcc nc vr nc 0 sky130_fd_pr__nfet_01v8 w=10 l=10.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcrf rq vr rq 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcdec 0 cv 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlo lt vr lt 0 sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdn dn vr dn 0 sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmn lo fx lo 0 sky130_fd_pr__nfet_01v8 w=3.3 l=3 ad=0.957 as=0.957 pd=7.18 ps=7.18
xcmp fr vd fr fr sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
let cmin_v = 1
let cnom_v = 0
* RANGES
* x, the lag node, the pair reference and vth_lo: 0.28 to 0.35 V; vdn: half of that;
* fx: 0.9 to 1.45 V; fr: vdd - 0.5 V to vdd - 0.15 V; vcap: vref.
let worst = 100
foreach cap 1 2 3 4 5 6 7
  if $cap = 1
    set src = vxn
    set name = cx
  end
  if $cap = 2
    set src = vnc
    set name = lag
  end
  if $cap = 3
    set src = vrq
    set name = reference
  end
  if $cap = 4
    set src = vlt
    set name = vth_lo
  end
  if $cap = 5
    set src = vdn
    set name = vdn
  end
  if $cap = 6
    set src = vfx
    set name = fx
  end
  if $cap = 7
    set src = vfr
    set name = fr
  end
  let lo_v = 0.28
  let hi_v = 0.35
  let nom_v = 0.3
  if $cap = 5
    let lo_v = 0.14
    let hi_v = 0.175
    let nom_v = 0.15
  end
  if $cap = 6
    let lo_v = 0.9
    let hi_v = 1.45
    let nom_v = 1.2
  end
  if $cap = 7
    let lo_v = @vdd_line[dc] - 0.5
    let hi_v = @vdd_line[dc] - 0.15
    let nom_v = @vdd_line[dc] - 0.3
  end
  foreach step 0 1 2 3 4 5 6
    let v = lo_v + (hi_v - lo_v)*$step/6
    if $step = 6
      let v = nom_v
    end
    alter $src dc = $&v
    ac lin 1 1meg 1meg
    let c = abs(imag(i($src)))/(2*pi*1e6)
    if $step = 6
      let const.cnom_v = c
    else
      if c < const.cmin_v
        let const.cmin_v = c
      end
    end
  end
  alter $src dc = 0
  ac lin 1 1meg 1meg
  let czero = abs(imag(i($src)))/(2*pi*1e6)
  let share = 100*const.cmin_v/const.cnom_v
  let cnom_pf = const.cnom_v*1e12
  let czero_pf = czero*1e12
  echo "$name: $&cnom_pf pF at its operating point, $&share% at the worst point of its range, $&czero_pf pF at 0 V"
  if share < const.worst
    let const.worst = share
  end
  let const.cmin_v = 1
end
let cdec = abs(imag(i(vcp)))/(2*pi*1e6)*1e12
echo "vcap decoupling: $&cdec pF a finger at vref"
let moscap_worst_pct = const.worst
print moscap_worst_pct
.endc
