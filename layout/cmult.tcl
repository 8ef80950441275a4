units internal
snap internal
drc off
crashbackups stop

# SIZES
set PITCH 0.5 ;# m2 track pitch
set GAP 0.35 ;# diffusion gap between devices
set XZ 73.6 ;# left edge of the riser zone beside Cplaced, whose risers keep 1.34 um from capm
set XC 81.7 ;# left edge of the Cplaced bottom plate
set RES {w 0.35 long 50 mid 40 short 10} ;# res_high_po units
set MIM {w 50 l 50 ccov +10}

# UNITS
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# VIAS
# via1 is drawn by hand so that its metal1 grows along the vertical stubs and its metal2 along the tracks.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}
proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

# DEVICE CELLS
proc devcell {kind w l nf} {
    set name [string map {. p} "${kind}fet_w${w}_l${l}_f${nf}"]
    if {[info exists ::GATE($name)]} { return $name }
    set device [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $kind]
    cellname create $name
    pushstack $name
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    select top cell
    set ::BBOX($name) [lmap v [box values] {magic::i2u $v}]
    select area [dict get {n nfet p pfet} $kind]
    set ::GATE($name) [lmap v [select bbox] {magic::i2u $v}]
    select clear
    popstack
    set span [expr {[lindex $::GATE($name) 2] - [lindex $::GATE($name) 0]}]
    if {abs($span - ($nf * $l + ($nf - 1) * 0.29)) > 0.003} { error "$name: finger pitch is not l + 0.29" }
    return $name
}

# ROWS
# A row of devices sits over its source and drain tracks and under its gate tracks, with a tap strip
# on top. Drain strips take the d nets in turn, source strips the s nets, fingers the g nets; "-" is
# an inner node with no stub. Nets whose spans do not overlap share a track.
proc pick {list i} { return [lindex $list [expr {min($i, [llength $list] - 1)}]] }

proc row {name x0 y0 items {tapnet ""} {xend 0}} {
    global PITCH GAP
    set x [expr {$x0 + $GAP}]
    set placed {}
    set stubs(sd) {}
    set stubs(g) {}
    set wmax 0
    set gtp 0
    foreach item $items {
        if {[lindex $item 0] eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        lassign $item inst kind w l nf d g s
        set cell [devcell $kind $w $l $nf]
        lassign $::BBOX($cell) bx0 - bx1 -
        lassign $::GATE($cell) gx0 gy0 - -
        set ox [expr {$x - $bx0}]
        set gx [expr {$ox + $gx0}]
        lappend placed [list $inst $cell $ox $gy0 $gx $w $l $kind]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [expr {$j % 2 ? [pick $s [expr {($j - 1) / 2}]] : [pick $d [expr {$j / 2}]]}]
            if {$net ne "-"} { lappend stubs(sd) [list $net [expr {$gx - 0.145 + $j * ($l + 0.29)}] 0] }
        }
        set lift [expr {$w + ($kind eq "n" ? 0.275 : 0.32) - 0.1}]
        for {set i 0} {$i < $nf} {incr i} {
            lappend stubs(g) [list [pick $g $i] [expr {$gx + $l / 2.0 + $i * ($l + 0.29)}] $lift]
        }
        set wmax [expr {max($wmax, $w)}]
        set gtp [expr {max($gtp, $kind eq "n" ? 0.275 : 0.32)}]
        set x [expr {$ox + $bx1 + $GAP}]
    }
    set x1 [expr {max($x, $xend)}]
    set kind [lindex $placed 0 7]
    if {$tapnet eq ""} { set tapnet [expr {$kind eq "n" ? "vss" : "vdd"}] }

    # track assignment
    foreach side {sd g} {
        set span [dict create]
        foreach stub $stubs($side) {
            lassign $stub net xs
            dict lappend span $net $xs
        }
        foreach net [dict keys $span] {
            if {[info exists ::RX($net)]} {
                foreach xr $::RX($net) {
                    if {$xr > $x0 && $xr < $x1} { dict lappend span $net $xr }
                }
            }
        }
        set order {}
        dict for {net xs} $span {
            set xs [lsort -real $xs]
            lappend order [list $net [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}]]
        }
        set ends {}
        foreach item [lsort -real -index 1 $order] {
            lassign $item net a b
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $a} { incr k }
            if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
            set slot($side,$net) $k
        }
        set count($side) [llength $ends]
    }

    set ydev [expr {$y0 + 0.25 + ($count(sd) - 1) * $PITCH + 0.13 + 0.32}]
    set ygate [expr {$ydev + $wmax + $gtp + 0.115 + 0.25 + 0.13}]
    set ytap [expr {$ygate + ($count(g) - 1) * $PITCH + 0.13 + 0.32 + 0.085}]
    set top [expr {$ytap + 0.085 + 0.3}]
    foreach key [array names slot] {
        lassign [split $key ,] side net
        set y [expr {$side eq "sd" ? $y0 + 0.25 + ($count(sd) - 1 - $slot($key)) * $PITCH : $ygate + $slot($key) * $PITCH}]
        set ::TY($name.$side,$net) $y
        set ::TX($name.$side,$net) {}
        lappend ::CHANNELS($net) $name.$side
    }

    foreach device $placed {
        lassign $device inst cell ox gy0 - - - -
        set oy [expr {$ydev - $gy0}]
        box values [um $ox] [um $oy] [um $ox] [um $oy]
        getcell $cell child 0 0 parent [um $ox] [um $oy]
        identify $inst
    }
    foreach stub $stubs(sd) {
        lassign $stub net xs
        stub $name.sd $net $xs [expr {$ydev + 0.2}]
    }
    foreach stub $stubs(g) {
        lassign $stub net xs lift
        stub $name.g $net $xs [expr {$ydev + $lift}]
    }

    box values [um [expr {$x0 + 0.3}]] [um [expr {$ytap - 0.085}]] [um [expr {$x1 - 0.3}]] [um [expr {$ytap + 0.085}]]
    if {$kind eq "n"} {
        sky130::subconn_draw
    } else {
        paint nsc
        rect li [expr {$x0 + 0.22}] [expr {$ytap - 0.085}] [expr {$x1 - 0.22}] [expr {$ytap + 0.085}]
        rect nsd [expr {$x0 + 0.18}] [expr {$ytap - 0.085}] [expr {$x1 - 0.18}] [expr {$ytap + 0.085}]
        rect nwell $x0 $y0 $x1 $top
    }
    lappend ::TAPS [list $tapnet $x0 $x1 $ytap]
    set ::ROW($name) [list $x0 $y0 $x1 $top]
    return $top
}

proc stub {channel net x yend} {
    set y $::TY($channel,$net)
    if {$y < $yend} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] $yend
    } else {
        rect m1 [expr {$x - 0.13}] $yend [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    via1 $x $y
    lappend ::TX($channel,$net) $x
}

# A point of a net on metal1 at (x, y) reaches the riser of that net at xr by a metal2 jog at y.
proc jog {net x y xr} {
    via1 $x $y
    rect m2 [expr {min($x, $xr) - 0.18}] [expr {$y - 0.15}] [expr {max($x, $xr) + 0.18}] [expr {$y + 0.15}]
    via2 $xr $y
    lappend ::EXTRA($net,$xr) $y
}

# RISERS, BUSES AND TRACKS
proc finish {} {
    foreach {net y} $::BUSES {
        set xs [lmap {n x} $::RISERS {expr {$n eq $net ? $x : [continue]}}]
        if {[info exists ::REACH($net)]} { lappend xs $::REACH($net) }
        set xs [lsort -real $xs]
        lappend ::BUS($net) [list $y [lindex $xs 0] [lindex $xs end]]
    }
    foreach terminal [expr {[info exists ::TERMINALS] ? $::TERMINALS : {}}] {
        lassign $terminal net x y
        set best {}
        foreach {rnet xr} $::RISERS {
            if {$rnet eq $net && $xr < $x && ($best eq {} || $xr > $best)} { set best $xr }
        }
        if {$best eq {}} { error "no riser left of the $net terminal at $x $y" }
        jog $net $x $y $best
    }
    foreach {net xr} $::RISERS {
        set ys {}
        foreach channel [lsort -unique [expr {[info exists ::CHANNELS($net)] ? $::CHANNELS($net) : {}}]] {
            lassign $::ROW([lindex [split $channel .] 0]) rx0 - rx1 -
            if {$xr <= $rx0 || $xr >= $rx1} { continue }
            lappend ::TX($channel,$net) $xr
            via2 $xr $::TY($channel,$net)
            lappend ys $::TY($channel,$net)
        }
        foreach tap $::TAPS {
            lassign $tap tnet tx0 tx1 ty
            if {$tnet ne $net || $xr <= $tx0 + 0.5 || $xr >= $tx1 - 0.5} { continue }
            mcon $xr $ty
            via1 $xr $ty
            via2 $xr $ty
            lappend ys $ty
        }
        if {[info exists ::BUS($net)]} {
            foreach bus $::BUS($net) {
                lassign $bus by bx0 bx1
                if {$xr < $bx0 || $xr > $bx1} { continue }
                via3 $xr $by
                lappend ys $by
            }
        }
        if {[info exists ::EXTRA($net,$xr)]} { set ys [concat $ys $::EXTRA($net,$xr)] }
        set ys [lsort -real $ys]
        if {[llength $ys] == 0} { error "riser $net at $xr reaches nothing" }
        if {[lindex $ys end] - [lindex $ys 0] < 0.6} { lappend ys [expr {[lindex $ys 0] + 0.6}] }
        rect m3 [expr {$xr - 0.19}] [expr {[lindex $ys 0] - 0.19}] [expr {$xr + 0.19}] [expr {[lindex $ys end] + 0.19}]
        lappend ::RISER($net) [list $xr [lindex $ys 0] [lindex $ys end]]
    }
    foreach key [array names ::TX] {
        set xs [lsort -real $::TX($key)]
        if {[llength $xs] == 0} { continue }
        lassign [split $key ,] channel net
        set y $::TY($channel,$net)
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.13}]
    }
    foreach net [array names ::BUS] {
        foreach bus $::BUS($net) {
            lassign $bus by bx0 bx1
            rect m4 [expr {$bx0 - 0.2}] [expr {$by - 0.2}] [expr {$bx1 + 0.2}] [expr {$by + 0.2}]
        }
    }
}

# PORTS
proc port {net} {
    lassign [lindex $::RISER($net) 0] x y
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c m3
}

# CONNECTIVITY
# Each net must end up in one piece: its channels, taps and jogs joined by its risers and buses.
proc check {} {
    set bad 0
    foreach net [lsort -unique [concat [array names ::CHANNELS] [dict keys $::RISERS]]] {
        set parts {}
        if {[info exists ::CHANNELS($net)]} { foreach channel [lsort -unique $::CHANNELS($net)] { lappend parts [list [list c $channel]] } }
        if {[info exists ::RISER($net)]} {
            foreach riser $::RISER($net) {
                lassign $riser xr ya yb
                set joined {}
                foreach channel [lsort -unique [expr {[info exists ::CHANNELS($net)] ? $::CHANNELS($net) : {}}]] {
                    lassign $::ROW([lindex [split $channel .] 0]) rx0 - rx1 -
                    if {$xr > $rx0 && $xr < $rx1} { lappend joined [list c $channel] }
                }
                if {[info exists ::BUS($net)]} {
                    foreach bus $::BUS($net) {
                        lassign $bus by bx0 bx1
                        if {$xr >= $bx0 && $xr <= $bx1} { lappend joined [list b $bus] }
                    }
                }
                lappend parts [concat [list [list r $xr]] $joined]
            }
        }
        # union of the groups that share an element
        set groups {}
        foreach part $parts {
            set merged $part
            set rest {}
            foreach group $groups {
                set common 0
                foreach element $group { if {[lsearch -exact $merged $element] >= 0} { set common 1; break } }
                if {$common} { set merged [lsort -unique [concat $merged $group]] } else { lappend rest $group }
            }
            set groups [concat $rest [list $merged]]
        }
        if {[llength $groups] > 1} {
            puts "SPLIT $net: [join [lmap group $groups {join $group { }}] { | }]"
            incr bad
        }
    }
    return $bad
}

# RESISTORS
# An array of n res_high_po units turned to lie along x, left pads from x0, the first unit at y.
proc resarray {name n l x0 y} {
    cellname create $name
    pushstack $name
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w [dict get $::RES w] l $l nx $n guard 0]]
    popstack
    set xc [expr {$x0 + $l / 2.0 + 2.05}]
    set yc [expr {$y + ($n - 1) * 0.83 / 2.0}]
    box values [um $xc] [um $yc] [um $xc] [um $yc]
    getcell $name 90 child 0 0 parent [um $xc] [um $yc]
    identify x$name
    set ys {}
    for {set k 0} {$k < $n} {incr k} { lappend ys [expr {$y + $k * 0.83}] }
    return [list $ys [expr {$x0 + 1.05}] [expr {$x0 + 2 * 2.05 + $l - 1.05}]]
}

# Units i0 to i1 in series, turning at alternate ends; nodes lists {node net ...} to bring out on the left.
proc chain {ys xl xr i0 i1 nodes} {
    for {set k $i0} {$k < $i1} {incr k} {
        set xb [expr {($k - $i0) % 2 ? $xl - 1.05 : $xr + 0.65}]
        rect m1 $xb [expr {[lindex $ys $k] - 0.125}] [expr {$xb + 0.4}] [expr {[lindex $ys [expr {$k + 1}]] + 0.125}]
    }
    foreach {node net} $nodes {
        set k [expr {$node == 0 ? $i0 : $i0 + $node - 1}]
        if {$node % 2} { error "node $node of a chain lies on the right" }
        terminal $net [expr {$xl + 0.4}] [lindex $ys $k]
    }
}

proc terminal {net x y} { lappend ::TERMINALS [list $net $x $y] }

# CMULT
cellname create cmult
load cmult

# RISERS
# Metal3 columns, one a net and part; each joins the tracks of its net in every row it crosses.
set RISERS {
    ready 0.4  k0 1.2  readyb 2.0  e0b 2.8  e0 3.6  vdd 6.0  gnm0 6.8  nd1 8.4
    cn0 9.2  gpm0 11.6  gp0 12.4  cp0 14.0  k1 16.4  e1b 17.2  gn1 18.0  e1 18.8
    vdn 20.4  gnm1 21.2  dp2 22.0  cn1 22.8  dn2 23.6  fa 24.4  vcn 25.2  gpm1 26.0
    k2 26.8  da 27.6  vss 28.4  fb 29.2  cp1 30.0  gn2 30.8  vcp 31.6  fx 32.4
    vpc 33.2  pinp 34.0  isrc 34.8  e2 35.6  e2b 36.4  gnm2 37.2  gp1 38.0  cn2 38.8
    gp2 39.6  gpm2 40.4  on 41.2  cp2 42.0  gn 42.8  gn3 43.6  isnk 44.4  k3 45.2
    gpm3 46.0  gp3 46.8  e3 47.6  cn3 48.4  cp3 49.2  vin 50.0  x 50.8  o1nd 51.6
    onb 52.4  gnm3 53.2  fxd 54.0  isrc 54.8  tail 55.6  o1pd 56.4  gn0 57.2  vss 58.0
    e3b 58.8  gp 59.6  dn2 60.4  fx 61.2  gn3 62.0  gn2 63.6  vdd 64.4  fr 66.0
    gn1 72.4  vcg 73.2  ref 74.0  vref 74.72  nc 75.44  vcap 76.16  refq 76.88  xg 77.6
    pinp 78.32  vss 79.04  vdd 79.76  x 81.6  isrc 91.6  onb 105.2  drs 119.6  refq 120.4
    xg 121.2  dxs 122.0  tail 122.8  vcgm 130.0
}
foreach {net x} $RISERS { lappend RX($net) $x }
# BUSES
# Metal4 joins the risers of a net at one height; none passes over Cplaced but the one onto its top plate.
set BUSES {
    onb 20.0  tail 14.0  x 46.0  pinp 44.8  vdd 71.4  vss 36.0  xg 42.0
}
# BANDS
set y0 0.0
set t3 [row pair 113 $y0 {
    {xpd1 p 10 0.5 1 tail tail tail}
    {xp p 10 0.5 8 {dxs drs dxs drs dxs} {xg refq refq xg xg refq refq xg} tail}
    {xpd2 p 10 0.5 1 tail tail tail}
} tail 133.5]
set t1 [row nua 0 $y0 {
    {xnbd1 n 8 2 1 vss vss vss}
    {xn34 n 8 2 1 dn2 gn3 vss}
    {xn22 n 8 2 1 dn2 gn2 vss}
    {xn35 n 8 2 1 dn2 gn3 vss}
    {xn11 n 8 2 1 dn2 gn1 vss}
    {xo1n n 7.64 2 1 o1nd gn vss}
    {xn36 n 8 2 1 dn2 gn3 vss}
    {xn23 n 8 2 1 dn2 gn2 vss}
    {xn37 n 8 2 1 dn2 gn3 vss}
    {xnbd2 n 8 2 1 vss vss vss}
    {xfn n 10 0.5 4 vdd fx gn}
    {xin n 7 2 4 gn isrc vss}
    {xmna n 3.5 1 2 fx {gn gnm0} vss}
    {xmnb n 7 1 7 fx {gnm1 gnm2 gnm2 gnm3 gnm3 gnm3 gnm3} vss}
} vss 56.5]
set t2 [row nub 56.5 $y0 {
    {xnad1 n 8 2 1 vss vss vss}
    {xn30 n 8 2 1 dn2 gn3 vss}
    {xn20 n 8 2 1 dn2 gn2 vss}
    {xn31 n 8 2 1 dn2 gn3 vss}
    {xn00 n 8 2 1 dn2 gn0 vss}
    {xn10 n 8 2 1 dn2 gn1 vss}
    {xn32 n 8 2 1 dn2 gn3 vss}
    {xn21 n 8 2 1 dn2 gn2 vss}
    {xn33 n 8 2 1 dn2 gn3 vss}
    {xnad2 n 8 2 1 vss vss vss}
    {xfp n 10 0.5 4 vdd fr gp}
    {xip n 7 2 4 gp isrc vss}
    {xcmn n 3.3 3 1 e3b fx e3b}
    {xfrclamp n 0.42 0.15 1 fr onb vss}
    {xfxclamp n 0.42 0.15 1 fx onb vss}
} vss 113]
set y1 [expr {max($t1, $t2, $t3) + 0.3}]
set t2 [row fold 53.5 $y1 {
    {xnref n 1 2 2 isrc isrc vss}
    {xs n 1 2 34 {dxs drs dxs drs dxs drs dxs drs dxs drs dxs drs dxs drs dxs drs dxs drs} isrc vss}
    {xbx n 1 2 1 fx isrc vss}
    {xcgx n 2 0.5 1 fxd vcg dxs}
    {xcgr n 2 0.5 1 fr vcg drs}
    {xcg n 1 2 2 {vcg vss} {vcg vcgm} vcgm}
    {xcgclamp n 0.42 0.15 1 vcg onb vss}
} vss 133.5]
set t1 [row ncasc 0 $y1 {
    {xpdv n 0.42 0.15 1 vin onb vss}
    {xtien n 1 0.15 1 x readyb vin}
    {xpdx n 0.42 0.15 1 x onb vss}
    {xnbclamp n 0.42 0.15 1 isrc onb vss}
    {xotann n 1 2 2 {nd1 vcn} nd1 vss}
    {xotanclamp n 0.42 0.15 1 vcn onb vss}
    {xotaptail n 1 2 4 {vss - ptail} isrc -}
    {xotappair n 4 1 2 {fa fb} {pinp dp2} ptail}
    {xotapmirror n 1 2 2 {da vcp} da vss}
    {xotapbias n 1 2 3 {vpc pinp} isrc vss}
    {xncd1 n 1 0.5 1 vss vss vss}
    {xnc n 1 0.5 15 dn2 {cn3 cn2 cn3 cn1 cn3 cn2 cn3 cn0 cn3 cn2 cn3 cn1 cn3 cn2 cn3} vin}
    {xo1nc n 1 0.5 1 x vcn o1nd}
    {xncd2 n 1 0.5 1 vss vss vss}
} vss 53.5]
set y2 [expr {max($t1, $t2) + 0.3}]
set items {}
foreach g {0 1 2 3} {
    lappend items \
        [list xe${g}a n 0.42 0.15 1 e${g}b k$g e${g}m] \
        [list xe${g}c n 0.42 0.15 1 e${g}m on vss] \
        [list xe${g}f n 0.42 0.15 1 e$g e${g}b vss] \
        [list xgn${g}n n 3 0.15 1 gn e$g gn$g] \
        [list xgn${g}o n 0.42 0.15 1 gn$g e${g}b vss] \
        [list xgnm${g}n n 3 0.15 1 gn e$g gnm$g] \
        [list xgnm${g}o n 0.42 0.15 1 gnm$g e${g}b vss] \
        [list xcn${g}n n 3 0.15 1 vcn e$g cn$g] \
        [list xcn${g}o n 0.42 0.15 1 cn$g e${g}b vss] \
        [list xgp${g}n n 3 0.15 1 gp e$g gp$g] \
        [list xgpm${g}n n 3 0.15 1 gp e$g gpm$g] \
        [list xcp${g}n n 3 0.15 1 vcp e$g cp$g]
}
lappend items {xgnclamp n 0.42 0.15 1 gn onb vss}
set t1 [row nsw 0 $y2 $items vss 60.5]
set t3 [row cmp 62 $y2 {{xcmp p 12 3 1 fr vdd fr}} fr 71.5]
set t2 [row capc $XZ $y2 {
    {xcdec4 n 10 10.5 1 vss vcap vss}
    {xcdec5 n 10 10.5 1 vss vcap vss}
    {xcc n 10 10.5 1 nc vref nc}
    {xcrf n 10 20 1 refq vref refq}
} vss 133]
set y3 [expr {max($t1, $t2, $t3) + 1.3}]
set items {}
foreach g {0 1 2 3} {
    lappend items \
        [list xe${g}de p 0.42 0.35 2 vdd [list k$g on] e${g}b] \
        [list xe${g}g p 0.84 0.35 1 e$g e${g}b vdd] \
        [list xgn${g}p p 3 0.35 2 [list gn$g gnm$g] e${g}b gn] \
        [list xcn${g}p p 3 0.35 1 vcn e${g}b cn$g] \
        [list xgp${g}p p 3 0.35 2 [list gp$g gpm$g] e${g}b gp] \
        [list xcp${g}p p 3 0.35 1 vcp e${g}b cp$g] \
        [list xgp${g}o p 0.42 0.35 2 [list gp$g cp$g] e$g vdd] \
        [list xgpm${g}o p 0.42 0.35 1 gpm$g e$g vdd]
}
set y [row psw 0 $y3 $items vdd $XZ]
set y [row pcasc 0 $y {
    {xtiep p 1 0.35 1 x ready vin}
    {xmpa p 1 3 2 fr {gp gpm0} vdd}
    {xmpb p 2 3 7 fr {gpm1 gpm2 gpm2 gpm3 gpm3 gpm3 gpm3} vdd}
    {xgpclamp p 0.42 0.35 1 gp on vdd}
    {xpcd1 p 1 0.5 1 vdd vdd vdd}
    {xpc p 1 0.5 15 dp2 {cp3 cp2 cp3 cp1 cp3 cp2 cp3 cp0 cp3 cp2 cp3 cp1 cp3 cp2 cp3} vin}
    {xo1pc p 1 0.5 1 x vcp o1pd}
    {xpcd2 p 1 0.5 1 vdd vdd vdd}
} vdd $XZ]
set y [row pua 0 $y {
    {xpad1 p 4 6 1 vdd vdd vdd}
    {xp30 p 4 6 1 dp2 gp3 vdd}
    {xp20 p 4 6 1 dp2 gp2 vdd}
    {xp31 p 4 6 1 dp2 gp3 vdd}
    {xp00 p 4 6 1 dp2 gp0 vdd}
    {xp10 p 4 6 1 dp2 gp1 vdd}
    {xp32 p 4 6 1 dp2 gp3 vdd}
    {xp21 p 4 6 1 dp2 gp2 vdd}
    {xp33 p 4 6 1 dp2 gp3 vdd}
    {xpad2 p 4 6 1 vdd vdd vdd}
} vdd $XZ]
set y [row pub 0 $y {
    {xpbd1 p 4 6 1 vdd vdd vdd}
    {xp34 p 4 6 1 dp2 gp3 vdd}
    {xp22 p 4 6 1 dp2 gp2 vdd}
    {xp35 p 4 6 1 dp2 gp3 vdd}
    {xp11 p 4 6 1 dp2 gp1 vdd}
    {xo1p p 3.65 6 1 o1pd gp vdd}
    {xp36 p 4 6 1 dp2 gp3 vdd}
    {xp23 p 4 6 1 dp2 gp2 vdd}
    {xp37 p 4 6 1 dp2 gp3 vdd}
    {xpbd2 p 4 6 1 vdd vdd vdd}
} vdd $XZ]
set y [row pmisc 0 $y {
    {xcgb p 2 2 1 vcg isnk vdd}
    {xpbclamp p 0.42 0.35 1 isnk on vdd}
    {xflip p 2 1 2 {fxd fx} fxd vdd}
    {xflipclamp p 0.42 0.35 1 fxd on vdd}
    {xotantail p 2 2 6 {vdd - - ntail} isnk -}
    {xotanpair p 4 1 2 {nd1 vcn} {vdn dn2} ntail}
    {xotapsrc p 2 2 2 {fa fb} isnk vdd}
    {xca p 2 0.5 1 da vpc fa}
    {xcb p 2 0.5 1 vcp vpc fb}
    {xvpcd p 0.42 4 1 vpc vpc vdd}
    {xotapclamp p 0.42 0.35 1 vcp on vdd}
    {xpref p 2 2 2 isnk isnk vdd}
    {xbr p 2 2 1 fr isnk vdd}
} vdd $XZ]
set y [row ptail 0 $y {
    {xt p 2 2 25 tail isnk vdd}
} vdd $XZ]

# UNDER CPLACED
set ytop $y
set y [expr {$y3 + 0.4}]
lassign [resarray resl 30 [dict get $RES long] 81.0 $y] ysl xll xrl
chain $ysl $xll $xrl 0 19 {0 x 14 xg 20 nc}
chain $ysl $xll $xrl 20 29 {0 ref 10 refq}
set y [expr {[lindex $ysl end] + 1.6}]
lassign [resarray resm 4 [dict get $RES mid] 81.0 $y] ysm xlm xrm
chain $ysm $xlm $xrm 0 3 {0 vdd 4 pinp}
set y [expr {[lindex $ysm end] + 1.6}]
lassign [resarray ress 1 [dict get $RES short] 81.0 $y] yss xls xrs
terminal vref $xls [lindex $yss 0]
# vcap leaves 1 um above riso, so that its jog clears the vref jog at the resistor's height.
rect m1 [expr {$xrs - 0.13}] [expr {[lindex $yss 0] - 0.1}] [expr {$xrs + 0.13}] [expr {[lindex $yss 0] + 1.1}]
terminal vcap $xrs [expr {[lindex $yss 0] + 1.0}]
set y [expr {[lindex $yss end] + 1.6}]
set y [row capb $XZ $y {
    {gap 8.4}
    {xcdec0 n 10 10.5 1 vss vcap vss}
    {xcdec1 n 10 10.5 1 vss vcap vss}
    {xcdec2 n 10 10.5 1 vss vcap vss}
    {xcdec3 n 10 10.5 1 vss vcap vss}
} vss 136.5]
set y [row capa $XZ $y {
    {gap 8.4}
    {xcx0 n 10 9.5 1 x vcap x}
    {xcx1 n 10 9.5 1 x vcap x}
    {xcx2 n 10 9.5 1 x vcap x}
    {xcx3 n 10 9.5 1 x vcap x}
    {xcx4 n 10 9.5 1 x vcap x}
    {xcx5 n 10 9.5 1 x vcap x}
} vss 136.5]
set ytop [expr {max($ytop, $y)}]

# CPLACED
set top [expr {max($ytop, $y)}]
cellname create cplaced
pushstack cplaced
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $MIM]
popstack
set xc [expr {$XC + 25.93}]
set yc [expr {$top - 25.2}]
box values [um $xc] [um $yc] [um $xc] [um $yc]
getcell cplaced child 0 0 parent [um $xc] [um $yc]
identify xcp
# The x riser at 81.6 overlaps the bottom plate, which starts at XC.
lappend EXTRA(x,81.6) [expr {$top - 1.0}]
lappend BUSES vin $yc
set REACH(vin) 86.0

# WIRES
finish
if {[check]} { error "a net is in more than one piece" }

# PORTS
foreach net {vdd vss vin ref vdn vref k0 k1 k2 k3 on onb ready readyb isrc isnk} { port $net }

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/cmult.gds
quit -noprompt
