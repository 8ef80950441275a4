units internal
snap internal
drc off
crashbackups stop

# SIZES
set PITCH 0.5 ;# m2 track pitch
set GAP 0.35 ;# diffusion gap between devices
set XZ 83.1 ;# left edge of the riser zone beside Cplaced, whose risers keep 1.34 um from capm
set XC 91.2 ;# left edge of the Cplaced bottom plate
set RES {w 0.35 long 50 mid 40 short 10} ;# res_high_po units
set MIM {w 50 l 50 ccov +10}
# Out1 and group 1, 2 and 4 widths, equal to the trims in circuits/out_mirror.py
set OUT1N 7.03 ;# each device of the two NMOS strings
set OUT1P 5.11
set GROUP1N 7.21
set GROUP1P 5.05
set GROUP2N 7.68
set GROUP2P 5.38
set GROUP4N 7.84
set GROUP4P 5.49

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
# Two columns share an x only where their heights do not overlap.
set RISERS {
    k0 0.6  ready 1  e0b 1.4  vss 2.4  e0 3.15  gn0 4.6  on 5.35  gnm0 6.4  cn0 8.2
    vin 9  gp0 10.8  gpm0 11.8  cp0 12.8  dn2 14  k1 14.6  e1b 15.8  e1 17  o1nd 17.6
    x 18.8  readyb 19.5  gn 20.25  dp2 21  gn1 21.75  gnm1 22.5  cn1 23.25  gp1 24  gpm1 25
    cp1 26.4  k2 27.2  e2b 28.4  e2 29.6  o1pd 30  gn2 30.6  gnm2 32.4  vdd 33.4  gn3 34.2
    cn2 35  vdn 36.2  vcn 36.25  dn2 37  gp2 37  nd1 37.75  gpm2 38  cp2 39  fa 39.4
    k3 39.8  pinp 40.15  e3 42  vcp 44.85  gnm3 45.6  cp3 46.85  fb 46.85  cn3 47.6  e3b 48.6
    da 49.35  gp3 49.6  fr 50.6  gpm3 51.35  onb 51.85  gp 52.6  onb 57  on 60  fxd 60.75
    isrc 62  fx 63.8  vpc 65.05  fr 65.8  vdd 67.6  vcgm 68.6  vss 70.6  isnk 71.35  ref 83.5
    vref 84.22  nc 84.94  vcap 85.66  refq 86.38  xg 87.1  pinp 87.82  vss 88.54  vdd 89.26  x 91.1
    vcg 98.2  vdd 103  isnk 105  dxs 127.2  drs 129  xg 131.4  refq 132.4  tail 134.6
}
foreach {net x} $RISERS { lappend RX($net) $x }
# BUSES
# Metal4 joins the risers of a net at one height; none passes over Cplaced but the one onto its top plate.
set BUSES {
    vdd 3.5  x 47.9  isnk 48.7  xg 49.5  refq 50.3  pinp 76.0
}

# P UNITS
# Out1 and Out2 about one centre, with a dummy at each end of a row
set y0 0.0
set t1 [row pua 0 $y0 [subst -nocommands {
    {xpad1 p 5.6 8.4 1 vdd vdd vdd}
    {xp30 p 5.6 8.4 1 dp2 gp3 vdd}
    {xp20 p $GROUP4P 8.4 1 dp2 gp2 vdd}
    {xp31 p 5.6 8.4 1 dp2 gp3 vdd}
    {xo1p0 p $OUT1P 8.4 1 o1pd gp vdd}
    {xp10 p $GROUP2P 8.4 1 dp2 gp1 vdd}
    {xp32 p 5.6 8.4 1 dp2 gp3 vdd}
    {xp21 p $GROUP4P 8.4 1 dp2 gp2 vdd}
    {xp33 p 5.6 8.4 1 dp2 gp3 vdd}
    {xpad2 p 5.6 8.4 1 vdd vdd vdd}
}] vdd]
set t1 [row pub 0 $t1 [subst -nocommands {
    {xpbd1 p 5.6 8.4 1 vdd vdd vdd}
    {xp34 p 5.6 8.4 1 dp2 gp3 vdd}
    {xp22 p $GROUP4P 8.4 1 dp2 gp2 vdd}
    {xp35 p 5.6 8.4 1 dp2 gp3 vdd}
    {xp11 p $GROUP2P 8.4 1 dp2 gp1 vdd}
    {xp00 p $GROUP1P 8.4 1 dp2 gp0 vdd}
    {xp36 p 5.6 8.4 1 dp2 gp3 vdd}
    {xp23 p $GROUP4P 8.4 1 dp2 gp2 vdd}
    {xp37 p 5.6 8.4 1 dp2 gp3 vdd}
    {xpbd2 p 5.6 8.4 1 vdd vdd vdd}
}] vdd]

# TAIL
set xt [lindex $ROW(pua) 2]
set t2 [row ptaila $xt $y0 {
    {xta p 4 4 13 tail isnk vdd}
} vdd]
set t2 [row ptailb $xt $t2 {
    {xtb p 4 4 12 tail isnk vdd}
} vdd]
set t2 [row pbias $xt $t2 {
    {xcgb p 4 4 1 vcg isnk vdd}
    {xpref p 4 4 2 isnk isnk vdd}
} vdd]
set y1 [expr {max($t1, $t2) + 0.3}]

# P CASCODES, FOLD
set t2 [row pcasc 0 $t1 {
    {xgpclamp p 0.42 0.35 1 gp on vdd}
    {xtiep p 1 0.35 1 x ready vin}
    {xpcd1 p 1 0.5 1 vdd vdd vdd}
    {xpc p 1 0.5 15 dp2 {cp3 cp2 cp3 cp1 cp3 cp2 cp3 cp0 cp3 cp2 cp3 cp1 cp3 cp2 cp3} vin}
    {xo1pc p 1 0.5 1 x vcp o1pd}
    {xpcd2 p 1 0.5 1 vdd vdd vdd}
    {xmpa p 1 3 2 fr {gp gpm0} vdd}
    {xmpb p 2 3 7 fr {gpm1 gpm2 gpm2 gpm3 gpm3 gpm3 gpm3} vdd}
} vdd]
# The two sides of the fold alternate along both rows and start on opposite sides, so both have
# the same centroid. The gap lines xcg up with xnref to keep the arrays in register.
set xf [lindex $ROW(pcasc) 2]
set t3 [row folda $xf $y1 {
    {xbx0 n 2 4 1 fx isrc vss}
    {xbx12 n 2 4 2 {fx vss} isrc -}
    {xnref n 2 4 2 isrc isrc vss}
    {xsa n 2 4 17 {dxs drs dxs drs dxs drs dxs drs dxs} isrc vss}
} vss]
set t3 [row foldb $xf [expr {$t3 + 0.3}] {
    {xcgr n 2 0.5 1 fr vcg drs}
    {xcgx n 2 0.5 1 fxd vcg dxs}
    {xcgclamp n 0.42 0.15 1 vcg onb vss}
    {gap 5.28}
    {xcg n 2 4 2 {vcg vss} {vcg vcgm} vcgm}
    {xsb n 2 4 17 {drs dxs drs dxs drs dxs drs dxs drs} isrc vss}
} vss]
set y2 [expr {$t3 + 0.3}]

# SWITCHES, CAPACITORS, PAIR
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
# psw clears the fold rows, which reach under its right end
set t1 [row psw 0 [expr {max($t2, $t3 + 0.3)}] $items vdd]
# cmp has its own well on fr, so it keeps 1.5 um from the vdd wells
set t2 [row cmp [expr {[lindex $ROW(psw) 2] + 1.5}] $y2 {{xcmp p 8 3 1 fr vdd fr}} fr]
set t3 [row capc [lindex $ROW(cmp) 2] $y2 {
    {xcdec4 n 10 10.5 1 vss vcap vss}
    {xcdec5 n 10 10.5 1 vss vcap vss}
    {xcc n 10 10.5 1 nc vref nc}
    {xcrf n 10 20 1 refq vref refq}
} vss]
set t4 [row pair [lindex $ROW(capc) 2] $y2 {
    {xpd1 p 10 0.5 1 tail tail tail}
    {xp p 10 0.5 8 {dxs drs dxs drs dxs} {xg refq refq xg xg refq refq xg} tail}
    {xpd2 p 10 0.5 1 tail tail tail}
} tail]
set y3 [expr {max($t1, $t2, $t3, $t4) + 1.3}]

# N SWITCHES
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
set t1 [row nsw 0 $y3 $items vss]
set t2 [row pmisc [lindex $ROW(nsw) 2] $y3 {
    {xbr0 p 4 4 1 fr isnk vdd}
    {xbr12 p 4 4 2 {fr vdd} isnk -}
    {xflip p 4 2 2 {fxd fx} fxd vdd}
    {xflipclamp p 0.42 0.35 1 fxd on vdd}
    {xpbclamp p 0.42 0.35 1 isnk on vdd}
    {xvpcd p 0.42 4 1 vpc vpc vdd}
} vdd]

# N CASCODES, OTAS
set t1 [row ncasc 0 [expr {max($t1, $t2) + 0.3}] {
    {xpdv n 0.42 0.15 1 vin onb vss}
    {xpdx n 0.42 0.15 1 x onb vss}
    {xnbclamp n 0.42 0.15 1 isrc onb vss}
    {xncd1 n 1 0.5 1 vss vss vss}
    {xnc n 1 0.5 15 dn2 {cn3 cn2 cn3 cn1 cn3 cn2 cn3 cn0 cn3 cn2 cn3 cn1 cn3 cn2 cn3} vin}
    {xo1nc n 1 0.5 1 x vcn o1nd}
    {xncd2 n 1 0.5 1 vss vss vss}
    {xtien n 1 0.15 1 x readyb vin}
    {xotanclamp n 0.42 0.15 1 vcn onb vss}
    {xotann n 1 2 2 {nd1 vcn} nd1 vss}
    {xotappair n 4 1 2 {fa fb} {pinp dp2} ptail}
    {xotaptail n 2 4 4 {ptail - vss} isrc -}
    {xotapmirror n 1 2 2 {da vcp} da vss}
    {xotapbias n 2 4 3 {vpc pinp} isrc vss}
} vss]

# N UNITS, FOLLOWERS
# Out1 is two strings of two, one in each row and turned about the array's centre. The inner dummy
# xnbd3 is the partner of xn00.
set t1 [row nua 0 [expr {$t1 + 0.3}] [subst -nocommands {
    {xnad1 n 8 2 1 vss vss vss}
    {xn30 n 8 2 1 dn2 gn3 vss}
    {xn20 n $GROUP4N 2 1 dn2 gn2 vss}
    {xn31 n 8 2 1 dn2 gn3 vss}
    {xo1n01 n $OUT1N 2 2 {vss o1nd} gn -}
    {xn00 n $GROUP1N 2 1 dn2 gn0 vss}
    {xn10 n $GROUP2N 2 1 dn2 gn1 vss}
    {xn32 n 8 2 1 dn2 gn3 vss}
    {xn21 n $GROUP4N 2 1 dn2 gn2 vss}
    {xn33 n 8 2 1 dn2 gn3 vss}
    {xnad2 n 8 2 1 vss vss vss}
    {xfn n 10 0.5 4 vdd fx gn}
    {xin n 7 2 4 gn isrc vss}
    {xmna n 3.5 1 2 fx {gn gnm0} vss}
    {xmnb n 7 1 7 fx {gnm1 gnm2 gnm2 gnm3 gnm3 gnm3 gnm3} vss}
    {xcmn n 3.3 3 1 e3b fx e3b}
    {xcmn4 n 3.3 1.5 1 e2b fx e2b}
    {xfxclamp n 0.42 0.15 1 fx onb vss}
    {xfrclamp n 0.42 0.15 1 fr onb vss}
    {xfp n 10 0.5 4 vdd fr gp}
    {xip n 7 2 4 gp isrc vss}
}] vss]
set y5 [expr {$t1 + 0.3}]
set t1 [row nub 0 $y5 [subst -nocommands {
    {xnbd1 n 8 2 1 vss vss vss}
    {xn34 n 8 2 1 dn2 gn3 vss}
    {xn22 n $GROUP4N 2 1 dn2 gn2 vss}
    {xn35 n 8 2 1 dn2 gn3 vss}
    {xn11 n $GROUP2N 2 1 dn2 gn1 vss}
    {xnbd3 n 8 2 1 vss vss vss}
    {xo1n23 n $OUT1N 2 2 {o1nd vss} gn -}
    {xn36 n 8 2 1 dn2 gn3 vss}
    {xn23 n $GROUP4N 2 1 dn2 gn2 vss}
    {xn37 n 8 2 1 dn2 gn3 vss}
    {xnbd2 n 8 2 1 vss vss vss}
}] vss]
set t2 [row pota [lindex $ROW(nub) 2] $y5 {
    {xotanpair p 4 1 2 {nd1 vcn} {vdn dn2} ntail}
    {xotapsrc p 4 4 2 {fa fb} isnk vdd}
    {xca p 2 0.5 1 da vpc fa}
    {xcb p 2 0.5 1 vcp vpc fb}
    {xotapclamp p 0.42 0.35 1 vcp on vdd}
    {xotantail p 4 4 6 {ntail - - vdd} isnk -}
} vdd]
set ytop [expr {max($t1, $t2)}]

# UNDER CPLACED
set y [expr {$y3 + 0.4}]
set xr [expr {$XC - 0.7}]
lassign [resarray resl 30 [dict get $RES long] $xr $y] ysl xll xrl
chain $ysl $xll $xrl 0 19 {0 x 14 xg 20 nc}
chain $ysl $xll $xrl 20 29 {0 ref 10 refq}
set y [expr {[lindex $ysl end] + 1.6}]
lassign [resarray resm 4 [dict get $RES mid] $xr $y] ysm xlm xrm
chain $ysm $xlm $xrm 0 3 {0 vdd 4 pinp}
set y [expr {[lindex $ysm end] + 1.6}]
lassign [resarray ress 1 [dict get $RES short] $xr $y] yss xls xrs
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
} vss]
set y [row capa $XZ $y {
    {gap 8.4}
    {xcx0 n 10.8 9.5 1 x vcap x}
    {xcx1 n 10.8 9.5 1 x vcap x}
    {xcx2 n 10.8 9.5 1 x vcap x}
    {xcx3 n 10.8 9.5 1 x vcap x}
    {xcx4 n 10.8 9.5 1 x vcap x}
    {xcx5 n 10.8 9.5 1 x vcap x}
} vss]
set ytop [expr {max($ytop, $y)}]

# CPLACED
set top $ytop
cellname create cplaced
pushstack cplaced
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $MIM]
popstack
set xc [expr {$XC + 25.93}]
set yc [expr {$top - 25.2}]
box values [um $xc] [um $yc] [um $xc] [um $yc]
getcell cplaced child 0 0 parent [um $xc] [um $yc]
identify xcp
# The x riser at the zone's right edge overlaps the bottom plate, which starts at XC.
lappend EXTRA(x,[expr {$XC - 0.1}]) [expr {$top - 1.0}]
lappend BUSES vin $yc
set REACH(vin) [expr {$XC + 4.3}]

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
