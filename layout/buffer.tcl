# PRIMITIVES (um, on Magic's 5 nm grid)
# Each block proc draws its cell and notes its rail spots (rail); each
# <block>_pins returns its pins without drawing: a dict {net {x y}} of pin
# centres from the lower left.
namespace eval primitive {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable devices {}
    # kit finger devices: no guard ring, labels or kit vias (its stripe and gate
    # vias leave Metal2 0.15 apart, M2.b); every via is drawn here
    variable base {guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0}
    # via n: cut, lower and upper metal, half sizes of the cut and of the pads.
    # Magic cuts a 0.19 via from the 0.2 area; TopVia1 is a 0.42 cut with Metal5
    # 0.1 around and TopMetal1 at its 1.64 um minimum width; TopVia2 is a 0.9
    # cut 0.5 inside its area, which both top metals cover
    variable vias {
        1 {via1 m1 m2 0.1 0.16 0.16}
        2 {via2 m2 m3 0.1 0.2 0.2}
        3 {via3 m3 m4 0.1 0.2 0.2}
        4 {via4 m4 m5 0.1 0.2 0.2}
        5 {via5 m5 m6 0.31 0.5 0.82}
        6 {via6 m6 m7 0.95 0.95 0.95}
    }
}

# RECTANGLES AND STRAPS
proc primitive::coord {x} { format %.3f [expr {round($x * 200.0) / 200.0}] }

proc primitive::rect {layer x1 y1 x2 y2} {
    box values [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    paint $layer
}

# wd wide along a horizontal (y1 = y2) or vertical line
proc primitive::strap {layer wd x1 y1 x2 y2} {
    set h [/ $wd 2.0]
    if {$y1 == $y2} {
        rect $layer $x1 [- $y1 $h] $x2 [+ $y1 $h]
    } else {
        rect $layer [- $x1 $h] $y1 [+ $x1 $h] $y2
    }
}

proc primitive::newcell {name} {
    variable rails {}
    if {[cellname list exists $name]} { cellname delete $name }
    load $name -silent
    units microns
}

# rail spot of the cell being drawn, for the top cell's straps: net, lowest via,
# landing area on that via's lower metal and the area of the vias above
proc primitive::rail {net n land {up {}}} { variable rails; lappend rails [list $net $n $land [expr {$up eq {} ? $land : $up}]] }

# box {x1 y1 x2 y2} grown by g on every side
proc primitive::grow {box g} { lassign $box x1 y1 x2 y2; list [- $x1 $g] [- $y1 $g] [+ $x2 $g] [+ $y2 $g] }

# VIAS
# via n over a cut area, each metal as far around it as the point via's pads
proc primitive::vias {n x1 y1 x2 y2} {
    variable vias
    lassign [dict get $vias $n] cut lo hi c plo phi
    rect $lo {*}[grow [list $x1 $y1 $x2 $y2] [- $plo $c]]
    rect $hi {*}[grow [list $x1 $y1 $x2 $y2] [- $phi $c]]
    rect $cut $x1 $y1 $x2 $y2
}
proc primitive::via1 {x1 y1 x2 y2} { vias 1 $x1 $y1 $x2 $y2 }

# one cut of via n at a point, with square pads
proc primitive::via {n x y} { variable vias; vias $n {*}[grow [list $x $y $x $y] [lindex [dict get $vias $n] 3]] }

# vias n1 up to n2 at one point
proc primitive::stack {x y n1 n2} {
    for {set n $n1} {$n <= $n2} {incr n} { via $n $x $y }
}

# via n1 over a landing area, n1+1 .. n2 over an upper area; TopVia2 over the
# whole TopMetal1 pad of TopVia1
proc primitive::drop {n1 n2 land up} {
    vias $n1 {*}$land
    for {set n [+ $n1 1]} {$n <= $n2} {incr n} { vias $n {*}[grow $up [expr {$n == 6 ? 0.32 : 0}]] }
}

# TIES AND TAPS
# kind p or n over a diffusion box: one row of contacts along its long side,
# end in from its ends; Metal1 mx and my beyond the box (negative: inside)
proc primitive::tie {kind x1 y1 x2 y2 {end 0.07} {mx 0} {my 0}} {
    rect m1 [- $x1 $mx] [- $y1 $my] [+ $x2 $mx] [+ $y2 $my]
    rect ${kind}sd $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect ${kind}sc [+ $x1 $end] [- $ym 0.08] [- $x2 $end] [+ $ym 0.08]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect ${kind}sc [- $xm 0.08] [+ $y1 $end] [+ $xm 0.08] [- $y2 $end]
    }
}

# ptap under a Metal1 box; diffusion 0.17 inside it keeps pSD in the cell
proc primitive::tap {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect psd [+ $x1 0.17] [+ $y1 0.17] [- $x2 0.17] [- $y2 0.17]
    rect psc [+ $x1 0.24] [+ $y1 0.24] [- $x2 0.24] [- $y2 0.24]
}

# n-well tie band 0.46 high at yt inside a well a..b; vias up to a Metal2 track
proc primitive::band {a b yt {vias 1}} {
    tie n [+ $a 0.4] $yt [- $b 0.4] [+ $yt 0.46]
    if {$vias} { rect via1 [+ $a 0.7] [+ $yt 0.13] [- $b 0.7] [+ $yt 0.33] }
}

# RINGS around 0 0 W H
# ptaps: left side l wide (a bus), bottom b, top and right t
proc primitive::ring {W H l b t} {
    tap 0 0 $W $b
    tap 0 [- $H $t] $W $H
    tap 0 0 $l $H
    tap [- $W $t] 0 $W $H
}

# ptap strips under Metal1 sides t wide, the side strips clear of the corners,
# and the VSS pin at xv on the top edge
proc primitive::tiering {W H t xv} {
    foreach {x1 y1 x2 y2} [list 0 0 $W $t  0 [- $H $t] $W $H  0 0 $t $H  [- $W $t] 0 $W $H] {
        rect m1 $x1 $y1 $x2 $y2
    }
    # diffusion 0.17 inside the Metal1, so that its implant stays in the cell
    set i 0.17
    set o [- $t $i]
    foreach {x1 y1 x2 y2} [list $i $i [- $W $i] $o  $i [- $H $o] [- $W $i] [- $H $i] \
            $i [+ $o 0.3] $o [- $H $o 0.3]  [- $W $o] [+ $o 0.3] [- $W $i] [- $H $o 0.3]] {
        tie p $x1 $y1 $x2 $y2
    }
    pin VSS m2 $xv 1.0 $H 1.0
    via1 [- $xv 0.3] [- $H 0.6] [+ $xv 0.3] [- $H 0.2]
}

# KIT FINGER DEVICE
# nf fingers w x l of the kit's type, first contact column at x0, diffusion
# bottom at y0; topc, botc: gate contacts. Returns the x of its contact columns.
proc primitive::fet {type w l nf x0 y0 {topc 1} {botc 0} {more {}}} {
    variable devices
    variable base
    set key [list $type [dict merge $base [list w $w l $l nf $nf topc $topc botc $botc] $more]]
    if {![dict exists $devices $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type fettmp {*}[dict merge [sg13g2::${type}_defaults] [lindex $key 1]]
        dict set devices $key [instance list celldef fettmp]
        select cell fettmp
        delete
    }
    set p [+ $l 0.38]
    # the kit's cell is centred on its core; one gate contact shifts it 0.095
    set ox [expr {$x0 + $nf * $p / 2.0}]
    set oy [expr {$y0 + $w / 2.0 + ($topc - $botc) * 0.095}]
    box values [coord $ox] [coord $oy] [coord $ox] [coord $oy]
    getcell [dict get $devices $key] child 0 0
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$x0 + $k * $p}] }
    return $cols
}

# COLUMNS AND GATE LINES
# Metal1 on a column; the kit's stripe spans y0+0.07 .. y0+w-0.07
proc primitive::stripe {x y1 y2} { strap m1 0.26 $x $y1 $x $y2 }
# via from a column into a Metal2 track y1..y2
proc primitive::colvia {x y1 y2} { via1 [- $x 0.1] [+ $y1 0.12] [+ $x 0.1] [- $y2 0.12] }
# stripe into the gate strip above (top) or below the diffusion: diode or dummy
proc primitive::colgate {x y0 w {side top}} {
    if {$side eq "top"} { stripe $x [+ $y0 $w -0.1] [+ $y0 $w 0.3] } else { stripe $x [- $y0 0.3] [+ $y0 0.1] }
}
# dummy finger beyond a device's end column xe (side -1 left, 1 right): its gate
# contact on the side of yr, joined to both columns, the outer one run to yr
proc primitive::dummy {type w l xe y0 side yr} {
    set xo [expr {$xe + $side * ($l + 0.38)}] ; set up [expr {$yr > $y0}]
    fet $type $w $l 1 [min $xe $xo] $y0 $up [- 1 $up]
    set yg [expr {$up ? $y0 + $w + 0.22 : $y0 - 0.22}]
    rect m1 [- [min $xe $xo] 0.13] [- $yg 0.08] [+ [max $xe $xo] 0.13] [+ $yg 0.08]
    stripe $xo [min $yr [+ $y0 0.1]] [max $yr [+ $y0 $w -0.1]]
}
# Metal1 gate line, centre yg, from xa to xb
proc primitive::gline {xa xb yg} { strap m1 0.16 $xa $yg $xb $yg }
# gate line from xa to a via pad at xv; Metal2 on to the bus at xb
proc primitive::gatepad {xa xv yg xb} {
    gline [min $xa $xv] [max $xa $xv] $yg
    rect m1 [- $xv 0.2] [- $yg 0.2] [+ $xv 0.2] [+ $yg 0.2]
    via 1 $xv $yg
    track $xv $xb [- $yg 0.2] [+ $yg 0.2]
}
# via from a gate line to a Metal2 pin, 1 wide, from it up to the top edge H
proc primitive::gatepin {net x yg H} {
    via 1 $x $yg
    pin $net m2 $x 1.0 $H [- $H $yg -0.16]
}
# tab up from a gate line to a via; its Metal2 pad is yg+0.26 .. yg+0.58
proc primitive::gatetab {x yg} {
    rect m1 [- $x 0.2] [- $yg 0.08] [+ $x 0.2] [+ $yg 0.62]
    via1 [- $x 0.1] [+ $yg 0.32] [+ $x 0.1] [+ $yg 0.52]
}

# TRACKS AND BUSES
# Metal2 track y1..y2 from xa to the bus at xb (b wide), with a via on the bus
# no wider than two cuts (V1.b1 wants wider spacing in larger arrays)
proc primitive::track {xa xb y1 y2 {b 0.8}} {
    set h [/ $b 2.0]
    set v [min [- $h 0.1] 0.3]
    rect m2 [min $xa [- $xb $h]] $y1 [max $xa [+ $xb $h]] $y2
    via1 [- $xb $v] [+ $y1 0.06] [+ $xb $v] [- $y2 0.06]
}
# Metal1 bus b wide, centre xb, from y1 up to the pin at the top edge H
proc primitive::bus {xb y1 H {b 0.8}} { strap m1 $b $xb $y1 $xb [- $H 1.2] }

# PINS
# pad wd x ht on a layer, top edge at y, labelled as a port of this cell
proc primitive::pin {net layer xc wd y ht} {
    rect $layer [- $xc [/ $wd 2.0]] [- $y $ht] [+ $xc [/ $wd 2.0]] $y
    label $net c $layer
    port make
}
# Metal2 pin 1.6 high on the top edge H over the end of a bus
proc primitive::buspin {net xc H {wd 1.0}} {
    pin $net m2 $xc $wd $H 1.6
    set v [- [max [/ $wd 2.0] 0.4] 0.1]
    via1 [- $xc $v] [- $H 1.45] [+ $xc $v] [- $H 1.25]
}
# Metal2 VSS pin 1.2 high with vias down to the ring's top side (t high)
proc primitive::vsspin {xc wd H t} {
    set h [/ $wd 2.0]
    via1 [expr {$xc - $h + 0.12}] [expr {$H - $t + 0.12}] [expr {$xc + $h - 0.12}] [- $H 0.12]
    pin VSS m2 $xc $wd $H 1.2
}
# centre of a pin ht high at the top edge H
proc primitive::pinxy {xc H ht} { list [coord $xc] [coord [- $H [/ $ht 2.0]]] }

# PASSIVES
namespace eval passives {
    namespace path {::primitive ::tcl::mathop ::tcl::mathfunc}

    # BLOCK
    variable W 129.5
    variable H 44.5

    # ARRAY
    variable P 1.48           ;# rppd pitch: 1 um body + 0.48 um, as the generator tiles
    variable NS 51            ;# slots in a row: 49 active + 2 end dummies
    variable ax 49.0          ;# left edge of slot 0
    variable ry {2.5 6.1 9.7 13.3 16.9} ;# bottom of the poly of rows 0..4; 0 and 4 are dummies
    variable mid 25           ;# centre dummy of row 2
    # RC UNITS in row 2: slot, name, {C1 track, net} of the lower end, {C2 track, net}
    # of the upper. Symmetric about slot 25, as are the nominal set (xr1 xr2 xr3 xr6)
    # and the TRIM1 pair (xr4 xr5).
    # Row 2 has 48 active units in 51 slots: the spare one is the centre dummy.
    variable rc {
        5  xr1 {A nc}  {A f1}
        13 xr2 {A f2}  {A f1}
        21 xr4 {B t1}  {B nb}
        29 xr5 {B t1}  {A na}
        37 xr3 {A f2}  {B nb}
        45 xr6 {A OUT} {A na}
    }

    # TIES (y of the three substrate tie strips)
    variable tiey {0.8 19.85 34.5}

    # SWITCHES
    variable xsw 51.0         ;# left edge of the two switches
    variable ys1 22.2
    variable ys0 28.25
    variable nf 50

    # CORRIDORS (x of M2 verticals)
    variable xN1 42.1
    variable xns 43.8
    variable xT1 45.3
    variable xT0 46.8
    variable xvss 49.5
    variable xna 125.6
    variable xout 127.1
    variable xvdd 128.6

    # PINS (x of the 1 x 1 um Metal2 pads on the top edge)
    variable pinx {N1 42.1 ns 50.0 TRIM1 55.0 TRIM0 60.0 VSS 90.0 OUT 110.0 VDD 118.0}
}

# ARRAY GEOMETRY
proc passives::ux {s} { variable ax; variable P; return [expr {$ax + $s * $P}] }
proc passives::uc {s} { return [expr {[ux $s] + 0.5}] }
# pad centre of a unit: side b (bottom) or t (top)
proc passives::padc {row side} {
    variable ry
    set y [lindex $ry $row]
    return [expr {$side eq "b" ? $y + 0.15 : $y + 1.91}]
}
proc passives::channel {ch name} {
    variable ry
    set y2 [lindex $ry 2]
    return [dict get [dict create \
        C1A [expr {$y2 - 0.42}] C1B [expr {$y2 - 0.94}] \
        C2A [expr {$y2 + 2.45}] C2B [expr {$y2 + 2.97}]] $ch$name]
}

proc passives::rcslots {} { variable rc; lmap {slot name lo hi} $rc {set slot} }

# chain order of the RB units of a row
proc passives::chain {row} {
    variable NS; variable mid
    set units {}
    for {set s 1} {$s < $NS - 1} {incr s} {
        if {$row == 2 && ($s == $mid || $s in [rcslots])} continue
        lappend units $s
    }
    # rows 1 and 3 run right to left, row 2 left to right
    return [expr {$row == 2 ? $units : [lreverse $units]}]
}

# RPPD ROWS
proc passives::rows {} {
    variable ax; variable ry; variable NS
    set p [dict merge [sg13g2::rppd_defaults] \
        [list w 1 l 1.2 nx $NS m 1 guard 0 bar 0 vias 0 doports 0]]
    foreach row {0 1 2 3 4} y $ry {
        box $ax $y $ax $y
        magic::gencell sg13g2::rppd rrow$row {*}$p
    }
}

# RB SERIES LINKS: each row's first unit enters at the bottom, so link k (from 0)
# is on top when k is even. M1 between neighbours; M2 over an Rc unit or the dummy.
proc passives::links {} {
    foreach row {1 2 3} {
        set u [chain $row]
        for {set k 0} {$k < [llength $u] - 1} {incr k} {
            set a [lindex $u $k]; set b [lindex $u [expr {$k + 1}]]
            set side [expr {$k % 2 == 0 ? "t" : "b"}]
            set yc [padc $row $side]
            if {abs($b - $a) == 1} {
                set s [expr {min($a, $b)}]
                rect m1 [+ [ux $s] 0.02] [- $yc 0.08] [+ [ux [+ $s 1]] 0.98] [+ $yc 0.08]
            } else {
                via 1 [uc $a] $yc
                via 1 [uc $b] $yc
                rect m2 [- [uc [expr {min($a, $b)}]] 0.16] [- $yc 0.16] \
                        [+ [uc [expr {max($a, $b)}]] 0.16] [+ $yc 0.16]
            }
        }
    }
    # ROW 1 TO ROW 2 (slot 1, across C1)
    rect m1 [- [uc 1] 0.15] [padc 1 t] [+ [uc 1] 0.15] [padc 2 b]
    # ROW 2 TO ROW 3 (slot 49, Metal2 over the last unit of row 2)
    via 1 [uc 49] [padc 2 b]
    via 1 [uc 49] [padc 3 b]
    rect m2 [- [uc 49] 0.16] [padc 2 b] [+ [uc 49] 0.16] [padc 3 b]
}

# DUMMIES: both ends of the end dummies on VSS bars that join the tie strips,
# as are both ends of every unit of the dummy rows 0 and 4, by Metal1 over the
# row; the centre dummy of row 2 is shorted on itself and taken to VSS on
# Metal3, over the C1 tracks and rows 1 and 0, down to the bottom tie strip: a
# floating dummy leaves a node with no DC path, and the operating point fails on it
proc passives::dummies {} {
    variable NS; variable ry; variable mid; variable tiey
    foreach s [list 0 [expr {$NS - 1}]] {
        rect m1 [+ [ux $s] 0.02] [- [lindex $tiey 0] 0.13] [+ [ux $s] 0.98] [+ [lindex $tiey 1] 0.13]
    }
    foreach y [list [lindex $ry 0] [lindex $ry 4]] {
        rect m1 [+ [ux 0] 0.02] [+ $y 0.07] [+ [ux [- $NS 1]] 0.98] [+ $y 1.99]
    }
    set y [lindex $ry 2]
    rect m1 [+ [ux $mid] 0.02] [+ $y 0.07] [+ [ux $mid] 0.98] [+ $y 1.99]
    set x [uc $mid]; set yd [+ $y 1.03]; set t0 [lindex $tiey 0]
    stack $x $yd 1 2
    stack $x $t0 1 2
    rect m3 [- $x 0.2] [- $t0 0.2] [+ $x 0.2] [+ $yd 0.2]
}

# RC TAPS: each Rc end goes down (C1) or up (C2) on Metal1 to its track
proc passives::rctaps {} {
    variable rc
    foreach {slot name lo hi} $rc {
        set x [uc $slot]
        set yt [channel C1 [lindex $lo 0]]
        rect m1 [- $x 0.15] $yt [+ $x 0.15] [+ [padc 2 b] 0.08]
        via 1 $x $yt
        set yt [channel C2 [lindex $hi 0]]
        rect m1 [- $x 0.15] [- [padc 2 t] 0.08] [+ $x 0.15] $yt
        via 1 $x $yt
    }
}

# TRACKS: one M2 segment per net and channel, 0.3 um wide
proc passives::seg {ch name x1 x2} {
    set y [channel $ch $name]
    strap m2 0.3 $x1 $y $x2 $y
}
proc passives::tracks {} {
    variable xN1; variable xout
    seg C1 A [- $xN1 0.2] [+ [uc 5] 0.16]           ;# nc to the Cc stack
    seg C1 A [- [uc 13] 0.16] [+ [uc 37] 0.16]      ;# f2
    seg C1 A [- [uc 45] 0.16] [+ $xout 0.2]         ;# OUT to the right corridor
    seg C1 B [- [uc 21] 0.16] [+ [uc 29] 0.16]      ;# t1
    seg C2 A [- [uc 5] 0.16] [+ [uc 13] 0.16]       ;# f1
    seg C2 A [- [uc 29] 0.16] [+ [uc 45] 0.16]      ;# na
    seg C2 B [- [uc 21] 0.16] [+ [uc 37] 0.16]      ;# nb
}

# SWITCHES: one sg13_lv_nmos each, 50 fingers of 4 um, gate contacts on top joined
# by the generator's Metal1 strap. Even S/D stripes go down, odd ones up, on Metal2.
proc passives::switches {} {
    variable xsw; variable ys1; variable ys0; variable nf
    # the kit's own stripe vias; the cell's lower left at xsw, y
    foreach y [list $ys1 $ys0] {
        set cols [fet sg13_lv_nmos 4 1 $nf [+ $xsw 0.15] [+ $y 0.18] 1 0 {viasrc 100 viadrn 100}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [lindex $cols $i]
            if {$i % 2 == 0} {
                strap m2 0.2 $x [- $y 0.6] $x [+ $y 0.3]
            } else {
                strap m2 0.2 $x [+ $y 4.05] $x [+ $y 5.15]
            }
        }
    }
    set xe [+ [lindex $cols end] 0.15]
    variable xna; variable xout
    rect m2 $xsw [- $ys1 1.0] $xe [- $ys1 0.5]              ;# nb bus
    rect m2 $xsw [+ $ys1 5.05] [+ $xna 0.2] [+ $ys1 5.55]   ;# na bus
    rect m2 $xsw [+ $ys0 5.05] [+ $xout 0.2] [+ $ys0 5.55]  ;# OUT bus
}

# CC: the generator's defaults cap w and l at 30 um (lmax, wmax), below the
# deck's limit (MIM.g, 5625 um2), so raise them
proc passives::cc {} {
    box 0.5 0.5 0.5 0.5
    magic::gencell sg13g2::cap_cmim xcc {*}[dict merge [sg13g2::cap_cmim_defaults] \
        {w 39 l 39 lmax 39 wmax 39 doports 0}]
}

# CC TERMINALS: top plate (TopMetal1) out over the MIM edge to a stack down to M2 (N1);
# bottom plate (Metal5) tab to a stack down to the C1 track (nc)
proc passives::ccterms {} {
    variable xN1; variable H
    rect m6 39.0 37.0 [+ $xN1 0.9] 39.0
    stack $xN1 38.0 2 5
    strap m2 0.4 $xN1 38.0 $xN1 $H
    set y [channel C1 A]
    rect m5 40.5 [- $y 0.5] [+ $xN1 0.5] [+ $y 0.5]
    stack $xN1 $y 2 4
}

# TIES AND VSS
proc passives::ties {} {
    variable ax; variable xvss; variable tiey
    lassign $tiey t0 t1 t2
    set x1 [- $ax 0.4]; set x2 [+ [ux 50] 1.4]
    # strips 0.3 high, Metal1 0.05 inside their ends
    foreach y $tiey { tie p $x1 [- $y 0.15] $x2 [+ $y 0.15] 0.1 -0.05 -0.02 }
    via 1 $xvss $t1
    via 1 $xvss $t2
    strap m2 0.4 $xvss $t1 $xvss $t2
    set xc [coord [expr {($x1 + $x2) / 2.0}]]
    box $xc $t0 $xc $t0
    label VSS c m1
}

# ROUTES TO THE CORRIDORS AND PINS
proc passives::routes {} {
    variable ys1; variable ys0; variable xns; variable xT1; variable xT0
    variable xna; variable xout; variable xvdd; variable xsw; variable H
    variable pinx; variable mid; variable tiey
    # VDD: row 1 slot 49 bottom, along C0 (under row 1) to the right corridor
    via 1 [uc 49] [padc 1 b]
    rect m2 [- [uc 49] 0.15] 5.13 [+ [uc 49] 0.15] [padc 1 b]
    strap m2 0.4 [- [uc 49] 0.15] 5.33 [+ $xvdd 0.2] 5.33
    strap m2 0.4 $xvdd 5.13 $xvdd 37.9
    # ns: row 3 slot 1 top, along C3 to the left corridor
    via 1 [uc 1] [padc 3 t]
    rect m2 [- $xns 0.2] [- [padc 3 t] 0.16] [uc 1] [+ [padc 3 t] 0.16]
    strap m2 0.4 $xns [- [padc 3 t] 0.16] $xns 39.4
    # nb: up from its C2 track into the nb bus
    rect m2 [- [uc $mid] 0.2] [- [channel C2 B] 0.15] [+ [uc $mid] 0.2] [- $ys1 0.5]
    # na: up from C2 under the nb bus, right, then up into the na bus
    rect m2 [- [uc 45] 0.16] [- [channel C2 A] 0.15] [+ [uc 45] 0.16] 20.7
    rect m2 [- [uc 45] 0.16] 20.4 [+ $xna 0.2] 20.7
    strap m2 0.4 $xna 20.4 $xna [+ $ys1 5.55]
    # OUT: from its C1 track up the right corridor past the OUT bus
    strap m2 0.4 $xout [- [channel C1 A] 0.15] $xout 36.4
    # TRIM1, TRIM0: gate straps out to the left corridor
    foreach y [list $ys1 $ys0] x [list $xT1 $xT0] top {37.9 36.4} {
        rect m1 [- $x 0.16] [+ $y 4.32] [+ $xsw 0.5] [+ $y 4.48]
        via 1 $x [+ $y 4.4]
        strap m2 0.4 $x [+ $y 4.24] $x $top
    }
    # FAN-OUT to the pins over the empty area above the switches
    foreach {net x y} [list ns $xns 39.2 TRIM1 $xT1 37.7 TRIM0 $xT0 36.2 \
                           OUT $xout 36.2 VDD $xvdd 37.7] {
        set px [dict get $pinx $net]
        strap m2 0.4 [- [min $x $px] 0.2] $y [+ [max $x $px] 0.2] $y
        strap m2 0.4 $px [- $y 0.2] $px $H
    }
    # VSS pin from the top tie strip
    set px [dict get $pinx VSS]
    set yt [lindex $tiey 2]
    via 1 $px $yt
    strap m2 0.4 $px $yt $px $H
}

# PINS: 1 x 1 um Metal2 pads on the top edge, labelled in this cell
proc passives::pins {} {
    variable pinx; variable H
    foreach {net x} $pinx { pin $net m2 $x 1.0 $H 1.0 }
}

# {net {x y}}: pin centres in the cell's coordinates (um)
proc passives_pins {} {
    set d [dict create]
    foreach {net x} $passives::pinx { dict set d $net [primitive::pinxy $x $passives::H 1.0] }
    return $d
}

# the whole cell
proc passives_draw {} {
    primitive::newcell passives
    passives::rows
    passives::switches
    passives::cc
    passives::links
    passives::dummies
    passives::rctaps
    passives::tracks
    passives::ccterms
    passives::ties
    passives::routes
    passives::pins
    # fixed bounding box (um); Magic writes it as the boundary 189/4
    property FIXED_BBOX [list 0 0 $passives::W $passives::H]
}

# PMOS AND BIAS BLOCKS
# Rows of finger devices in the middle, Metal1 stripes on each finger, Metal2
# tracks along the rows, Metal1 buses in side channels, Metal2 pins on top.
namespace eval dv {
    namespace path {::primitive ::tcl::mathop ::tcl::mathfunc}
    namespace export bias_core bias_core_pins input_pair input_pair_pins pmos_mirror pmos_mirror_pins output_load output_load_pins
    variable ring 0.8      ;# ptap ring, Metal1 width
    variable bw 0.8        ;# bus width
    variable bp 1.4        ;# bus pitch
}

# PMOS MIRROR
# MP3 (diode, d3) in the middle of MP4 (N2), one VDD well; 4 um fingers, l 0.35.
# Halves of MP4 and MP3 meet on source columns, so nf3 and nf4 are even.
proc dv::mirror_geom {nf3 nf4} {
    variable bp ; variable bw ; variable ring
    if {$nf3 % 2 || $nf4 % 2} { error "pmos_mirror: nf3 and nf4 must be even" }
    set w 4.0 ; set l 0.35 ; set p [expr {$l + 0.38}]
    set nf [expr {$nf3 + $nf4}] ; set k [expr {$nf4 / 2}]
    # X: ring, left channel (VDD, d3), well, right channel (N2)
    set xvdd [expr {$ring + 0.6 + $bw / 2}]
    set xd3 [+ $xvdd $bp]
    set wl [expr {$xd3 + $bw / 2 + 0.8}]
    set x0 [expr {$wl + 0.5 + 0.15}]
    set xn [expr {$x0 + $nf * $p}]
    set wr [expr {$xn + 0.15 + 0.5}]
    set xn2 [expr {$wr + 0.8 + $bw / 2}]
    set W [expr {$xn2 + $bw / 2 + 0.6 + $ring}]
    # Y: tie band, fingers, gate strip
    set yt 2.0 ; set y0 [+ $yt 1.06] ; set yg [expr {$y0 + $w + 0.22}]
    set H [expr {$yg + 0.2 + 0.3 + 1.6 + 0.1}]
    set g [dict create]
    foreach v {w l nf k xvdd xd3 wl x0 xn wr xn2 W yt y0 yg H} { dict set g $v [set $v] }
    dict set g pins [dict create VDD [pinxy $xvdd $H 1.6] d3 [pinxy $xd3 $H 1.6] N2 [pinxy $xn2 $H 1.6] VSS [pinxy [/ $W 2.0] $H 1.0]]
    return $g
}

proc dv::pmos_mirror_pins {{nf3 2} {nf4 16}} { dict get [mirror_geom $nf3 $nf4] pins }

proc dv::pmos_mirror {{nf3 2} {nf4 16}} {
    variable ring
    set g [mirror_geom $nf3 $nf4]
    dict with g {}
    newcell pmos_mirror
    # WELL AND TIE; a rail spot over the whole tie, Metal3 up wider
    rect nwell $wl [- $yt 0.4] $wr [+ $y0 $w 0.5]
    band $wl $wr $yt
    rail VDD 2 [list [+ $wl 0.7] [+ $yt 0.13] [- $wr 0.7] [+ $yt 0.33]] [list [+ $wl 0.7] [- $yt 0.9] [- $wr 0.7] [+ $yt 1.36]]
    set cols [fet sg13_lv_pmos $w $l $nf $x0 $y0 1 0]
    # COLUMNS: VDD at an even distance from each inner boundary
    for {set c 0} {$c <= $nf} {incr c} {
        set x [lindex $cols $c]
        if {$c <= $k} {
            set net [expr {($k - $c) % 2 ? "N2" : "VDD"}]
        } elseif {$c <= $k + $nf3} {
            set net [expr {($c - $k) % 2 ? "d3" : "VDD"}]
        } else {
            set net [expr {($c - $k - $nf3) % 2 ? "N2" : "VDD"}]
        }
        switch $net {
            VDD { stripe $x [+ $yt 0.46] [+ $y0 0.1] }
            d3 { colgate $x $y0 $w }
            N2 { colvia $x [+ $y0 0.3] [+ $y0 $w -0.28] }
        }
    }
    # TRACKS AND BUSES
    track [- $wr 0.4] $xvdd $yt [+ $yt 0.46]
    track $x0 $xn2 [+ $y0 0.3] [+ $y0 $w -0.28]
    gatepad $x0 [- $x0 0.8] $yg $xd3
    bus $xvdd $yt $H
    bus $xd3 [- $yg 0.2] $H
    bus $xn2 [+ $y0 0.3] $H
    # PINS
    buspin VDD $xvdd $H
    buspin d3 $xd3 $H
    buspin N2 $xn2 $H
    tiering $W $H $ring [/ $W 2.0]
    return $pins
}

# OUTPUT LOAD
# MP8 as nr parallel rows of nf/nr fingers (4 um, l 1) in one VDD well, its
# gate on VBPO; the top row's last na fingers, one pitch on, are MP8A, the
# slice on VBPA, its gate out to the right.
# Per row: tie band, fingers, gate strip; VDD track over the tie band and the
# lower half of the fingers, OUT track over the upper half.
proc dv::load_geom {nf nr} {
    variable bp ; variable bw ; variable ring
    if {$nf % $nr} { error "output_load: $nf fingers do not split into $nr rows" }
    set w 4.0 ; set l 1.0 ; set p [expr {$l + 0.38}] ; set nfr [expr {$nf / $nr}]
    set bwide 3.0
    # X: ring, VDD and VBPO buses, well, VBPA and OUT buses
    set xvdd [expr {$ring + 0.6 + $bwide / 2}]
    set xvbpo [expr {$xvdd + $bwide / 2 + 0.6 + $bw / 2}]
    set wl [expr {$xvbpo + $bw / 2 + 0.8}]
    set x0 [expr {$wl + 0.5 + 0.15}]
    set xn [expr {$x0 + ($nfr + 1) * $p}]
    set wr [expr {$xn + 0.15 + 0.5}]
    set xvbpa [expr {$wr + 0.8 + $bw / 2}]
    set xout [expr {$xvbpa + $bw / 2 + 0.6 + $bwide / 2}]
    set W [expr {$xout + $bwide / 2 + 0.6 + $ring}]
    # Y: rows of pitch py from the first tie band at yb
    set yb 2.0 ; set py [expr {1.06 + $w + 0.8}]
    set ytop [expr {$yb + ($nr - 1) * $py + 1.06 + $w + 0.42}]
    set H [expr {$ytop + 0.3 + 1.6}]
    set g [dict create]
    foreach v {w l p nfr nr bwide xvdd xvbpo wl x0 xn wr xvbpa xout W yb py ytop H} { dict set g $v [set $v] }
    dict set g pins [dict create VDD [pinxy $xvdd $H 1.6] VBPO [pinxy $xvbpo $H 1.6] VBPA [pinxy $xvbpa $H 1.6] \
        OUT [pinxy $xout $H 1.6] VSS [pinxy [/ $W 2.0] $H 1.0]]
    return $g
}

proc dv::output_load_pins {{nf 350} {nr 7}} { dict get [load_geom $nf $nr] pins }

proc dv::output_load {{nf 350} {nr 7} {na 8}} {
    variable ring
    set g [load_geom $nf $nr]
    dict with g {}
    newcell output_load
    rect nwell $wl [- $yb 0.4] $wr [- $ytop 0.42 -0.5]
    for {set i 0} {$i < $nr} {incr i} {
        set yt [expr {$yb + $i * $py}] ; set y0 [+ $yt 1.06] ; set yg [+ $y0 $w 0.22]
        band $wl $wr $yt
        set parts [list $nfr $x0]
        if {$i == $nr - 1} { set parts [list [- $nfr $na] $x0 $na [expr {$x0 + ($nfr - $na + 1) * $p}]] }
        foreach {n xs} $parts {
            set cols [fet sg13_lv_pmos $w $l $n $xs $y0 1 0]
            # COLUMNS: odd ones are sources
            for {set c 0} {$c <= $n} {incr c} {
                set x [lindex $cols $c]
                if {$c % 2} {
                    stripe $x [+ $yt 0.46] [+ $y0 0.1]
                    colvia $x [+ $y0 0.3] [+ $y0 1.6]
                } else {
                    colvia $x [+ $y0 1.9] [+ $y0 $w -0.28]
                }
            }
        }
        # TRACKS; rail spots on the VDD track at the bus and over the fingers,
        # 2.2 Ohm a stack (30 cuts a level, 9 of TopVia1, one of TopVia2), so
        # 0.45 Ohm for a row's 50 uA: 22 uV
        track [- $wr 0.4] $xvdd $yt [+ $y0 1.6] $bwide
        foreach xc [concat $xvdd [lmap k {1 3 5 7} {expr {$x0 + $k * ($xn - $x0) / 8.0}}]] {
            rail VDD 2 [list [- $xc 1.5] [+ $yt 0.15] [+ $xc 1.5] [+ $yt 2.51]]
        }
        track $x0 $xout [+ $y0 1.9] [+ $y0 $w -0.28] $bwide
        gatepad $x0 [- $x0 0.8] $yg $xvbpo
    }
    gatepad [lindex $cols end] [+ $wr 0.3] $yg $xvbpa
    # BUSES AND PINS
    bus $xvdd $yb $H $bwide
    bus $xvbpo [+ $yb 1.06 $w 0.02] $H
    bus $xvbpa [- $yg 0.2] $H
    bus $xout [+ $yb 1.06 1.9] $H $bwide
    buspin VDD $xvdd $H $bwide
    buspin VBPO $xvbpo $H
    buspin VBPA $xvbpa $H
    buspin OUT $xout $H $bwide
    tiering $W $H $ring [/ $W 2.0]
    return $pins
}

# INPUT PAIR
# Two rows of four units of 5 fingers (4 um, l 2) in a VDD well, ABBA over
# BAAB, right half mirrored; a 1-finger dummy at each row end with gate,
# source and drain on tail.  A gates (INN) on the top strip, B gates (INP) on
# the bottom strip, so the two gate lines never cross.  MT above in a VDD well.
proc dv::pair_geom {} {
    variable bp ; variable bw ; variable ring
    set w 4.0 ; set l 2.0 ; set p [expr {$l + 0.38}] ; set nu 5 ; set gap 0.7
    # X: ring, buses VDD VBP tail INN, the rows, buses INP da N1
    set xb [expr {$ring + 0.6 + $bw / 2}]
    foreach n {VDD VBP tail INN} { dict set bx $n $xb ; set xb [+ $xb $bp] }
    set wl [expr {$xb - $bp + $bw / 2 + 0.8}]
    # first columns of Dl U0 U1 U2 U3 Dr
    set x [expr {$wl + 0.5 + 0.15}]
    set xs {}
    foreach nf {1 5 5 5 5 1} {
        lappend xs $x
        set x [expr {$x + $nf * $p + 0.3 + $gap}]
    }
    set xe [expr {$x - 0.3 - $gap}]
    set wr [expr {$xe + 0.15 + 0.5}]
    set xb [expr {$wr + 0.8 + $bw / 2}]
    foreach n {INP da N1} { dict set bx $n $xb ; set xb [+ $xb $bp] }
    set W [expr {$xb - $bp + $bw / 2 + 0.6 + $ring}]
    # Y: tie, row 2, row 1, tie; MT row in its own well 1.8 um above
    set yb 2.0 ; set y2 [+ $yb 1.36] ; set y1 [+ $y2 5.2] ; set ytt [+ $y1 $w 0.9]
    set ymt [expr {$ytt + 0.46 + 0.4 + 1.8 + 0.4}]
    set lmt 1.0
    set xmt [expr {($wl + $wr) / 2.0 - 2 * ($lmt + 0.38)}]
    set H [expr {$ymt + 1.06 + $w + 0.42 + 0.3 + 1.6}]
    set g [dict create]
    foreach v {w l p nu xs xe wl wr bx W yb y1 y2 ytt ymt xmt lmt H} { dict set g $v [set $v] }
    set pins [dict create]
    foreach n {VDD VBP INN INP da N1} { dict set pins $n [pinxy [dict get $bx $n] $H 1.6] }
    dict set g pins [dict set pins VSS [pinxy [/ $W 2.0] $H 1.0]]
    return $g
}

proc dv::input_pair_pins {} { dict get [pair_geom] pins }

proc dv::input_pair {} {
    variable ring
    set g [pair_geom]
    dict with g {}
    newcell input_pair
    # WELL AND TIES ON VDD
    rect nwell $wl [- $yb 0.4] $wr [+ $ytt 0.86]
    foreach yt [list $yb $ytt] {
        band $wl $wr $yt
        track [- $wr 0.4] [dict get $bx VDD] $yt [+ $yt 0.46]
    }
    # ROWS: unit letters; tracks tail, da, N1 over the fingers
    foreach y0 [list $y1 $y2] units {{A B B A} {B A A B}} {
        set tk [dict create tail {0.28 1.23} da {1.53 2.48} N1 {2.78 3.72}]
        set xa {} ; set xbl {}
        foreach u {0 1 2 3} t $units {
            set x0 [lindex $xs [+ $u 1]]
            set top [expr {$t eq "A"}]
            set cols [fet sg13_lv_pmos $w $l $nu $x0 $y0 $top [- 1 $top]]
            set dn [expr {$top ? "da" : "N1"}]
            for {set c 0} {$c <= $nu} {incr c} {
                # drains on even columns, odd ones in the mirrored half
                set n [expr {($c + ($u >= 2)) % 2 ? "tail" : $dn}]
                lassign [dict get $tk $n] ya yz
                colvia [lindex $cols $c] [+ $y0 $ya] [+ $y0 $yz]
            }
            if {$top} { lappend xa $x0 [lindex $cols end] } else { lappend xbl $x0 [lindex $cols end] }
        }
        # DUMMIES: gate strip joined to a stripe, all on tail
        set cl [fet sg13_lv_pmos $w $l 1 [lindex $xs 0] $y0 0 1]
        set cr [fet sg13_lv_pmos $w $l 1 [lindex $xs 5] $y0 1 0]
        colgate [lindex $cl 0] $y0 $w bottom
        colgate [lindex $cr 1] $y0 $w
        foreach x [concat $cl $cr] {
            lassign [dict get $tk tail] ya yz
            colvia $x [+ $y0 $ya] [+ $y0 $yz]
        }
        # GATE LINES: INN out to the left, INP out to the right
        set ygt [+ $y0 $w 0.22] ; set ygb [- $y0 0.22]
        gline [lindex [lsort -real $xa] 0] [lindex [lsort -real $xa] end] $ygt
        gline [lindex [lsort -real $xbl] 0] [lindex [lsort -real $xbl] end] $ygb
        gatepad [lindex [lsort -real $xa] end] [- [lindex $xs 0] 0.8] $ygt [dict get $bx INN]
        gatepad [lindex [lsort -real $xbl] 0] [+ $xe 0.8] $ygb [dict get $bx INP]
        # TRACKS
        foreach n {tail da N1} {
            lassign [dict get $tk $n] ya yz
            track [expr {$n eq "tail" ? $xe : [lindex $xs 0]}] [dict get $bx $n] [+ $y0 $ya] [+ $y0 $yz]
        }
    }
    # TAIL DEVICE: 4 fingers, drains tail, sources VDD
    set ml [- $xmt 0.65] ; set mr [expr {$xmt + 4 * ($lmt + 0.38) + 0.65}]
    set y0 [+ $ymt 1.06]
    rect nwell $ml [- $ymt 0.4] $mr [+ $y0 $w 0.5]
    band $ml $mr $ymt
    rail VDD 2 [list [+ $ml 0.7] [+ $ymt 0.13] [- $mr 0.7] [+ $ymt 0.33]] [list [+ $ml 0.7] [- $ymt 0.9] [- $mr 0.7] [+ $ymt 1.36]]
    set cols [fet sg13_lv_pmos $w $lmt 4 $xmt $y0 1 0]
    foreach x $cols c {0 1 2 3 4} {
        if {$c % 2} { stripe $x [+ $ymt 0.46] [+ $y0 0.1] } else { colvia $x [+ $y0 0.3] [+ $y0 $w -0.28] }
    }
    track [- $mr 0.4] [dict get $bx VDD] $ymt [+ $ymt 0.46]
    track [lindex $cols end] [dict get $bx tail] [+ $y0 0.3] [+ $y0 $w -0.28]
    gatepad [lindex $cols end] [- $xmt 0.8] [+ $y0 $w 0.22] [dict get $bx VBP]
    # BUSES AND PINS
    bus [dict get $bx VDD] $yb $H
    bus [dict get $bx VBP] [+ $y0 $w 0.02] $H
    rect m1 [- [dict get $bx tail] 0.4] $yb [+ [dict get $bx tail] 0.4] [+ $y0 $w -0.28]
    bus [dict get $bx INN] [+ $y2 $w 0.02] $H
    bus [dict get $bx INP] [- $y2 0.42] $H
    bus [dict get $bx da] [+ $y2 1.53] $H
    bus [dict get $bx N1] [+ $y2 2.78] $H
    foreach n {VDD VBP INN INP da N1} { buspin $n [dict get $bx $n] $H }
    tiering $W $H $ring [/ $W 2.0]
    return $pins
}

# BIAS CORE
# Bottom: NMOS rows of 2 um fingers, l 8, with sources at both ends and a
# dummy beyond each: MS, then MI with its limiter MIL over it; MN1 upside
# down, sharing the VBN gate line; a ptap strip; MN2, mirroring MN1 about the
# strip.  Middle: MP2a | MP1 | MP2b, unit 4 um fingers, l 1, sources at both
# ends and a dummy beyond each: MP2 in two halves of 8 fingers, each in its own
# well on ns, MP1 in a VDD well.  Top: the pull-up MPU in a VDD well, its
# gate on the PD line above it; over that line the clamps MCS and MCN on PD,
# and MCP on PDB in the pull-up's well.
proc dv::bias_geom {} {
    variable bp ; variable bw ; variable ring
    set w 4.0 ; set p [expr {1.0 + 0.38}] ; set wn 2.0 ; set pn [expr {8.0 + 0.38}]
    # X: ring, buses ns VBN su, the rows, buses VBP VDD
    set xb [expr {$ring + 0.6 + $bw / 2}]
    foreach n {ns VBN su} { dict set bx $n $xb ; set xb [+ $xb $bp] }
    set xl [expr {$xb - $bp + $bw / 2 + 0.8}]
    # P row: well edges and first active columns of MP2a MP1 MP2b
    set wells {} ; set xp {} ; set x $xl
    foreach nf {8 2 8} {
        lappend xp [expr {$x + 0.65 + $p}]
        set x2 [expr {$x + 0.65 + ($nf + 2) * $p + 0.65}]
        lappend wells [list $x $x2]
        set x [+ $x2 1.8]
    }
    set xr [- $x 1.8]
    set xb [expr {$xr + 0.8 + $bw / 2}]
    foreach n {VBP VDD} { dict set bx $n $xb ; set xb [+ $xb $bp] }
    set W [expr {$xb - $bp + $bw / 2 + 0.6 + $ring}]
    # NMOS rows: first active column; MI beyond the dummy of MS
    set xn [expr {$xl + 1.2 + $pn}] ; set xmi [expr {$xn + 3 * $pn + 1.56}]
    # Y: rows MS, MN1 (gate contacts on one Metal1 line, their poly 0.18
    # apart), ptap strip, MN2; P row tie band 0.8 above MN2's gate, MPU tie
    # band and channel centre
    set y0s 1.6 ; set y0a [expr {$y0s + $wn + 0.92}] ; set y0b [expr {$y0a + $wn + 1.5}]
    set yt [expr {$y0b + $wn + 1.26}] ; set y0p [+ $yt 1.06]
    set ym [expr {$y0p + $w + 0.5 + 1.8 + 0.4}] ; set yc [+ $ym 1.1]
    set xmpu [expr {([lindex $xp 1] + [lindex $xp 1] + 2 * $p) / 2.0}]
    # CLAMP ROW: gate lines at yg, diffusion from yk; MCS and MCN right of the
    # su bus, MCP left of the VBP bus; the PD and PDB pins beside them
    set yg [+ $yc 0.9] ; set yk [+ $yg 0.22]
    set xcs [+ [dict get $bx su] 1.2] ; set xpd [+ $xcs 3.7]
    set xcp [- [dict get $bx VBP] 7.6] ; set xpdb [- $xcp 1.5]
    set H [+ $yk 2.8]
    set g [dict create]
    foreach v {w p wn pn bx xl xr wells xp W xn xmi y0s y0a y0b yt y0p ym yc xmpu yg yk xcs xpd xcp xpdb H} { dict set g $v [set $v] }
    set pins [dict create PD [pinxy $xpd $H 1.6] PDB [pinxy $xpdb $H 1.6]]
    foreach n {VDD VBP VBN ns} { dict set pins $n [pinxy [dict get $bx $n] $H 1.6] }
    dict set g pins [dict set pins VSS [pinxy [/ $W 2.0] $H 1.0]]
    return $g
}

proc dv::bias_core_pins {} { dict get [bias_geom] pins }

proc dv::bias_core {} {
    variable ring
    set g [bias_geom]
    dict with g {}
    newcell bias_core
    foreach n {ns VBN su VBP VDD} { set b$n [dict get $bx $n] }
    # NMOS ROWS: gates on VBN; outer columns VSS, down to the ring (MS), up
    # (MN1) or down (MN2) to the strip, which Metal2 takes over the buses to
    # the ring; middle columns su, VBN, VBP
    set ys [list [+ $y0a $wn 0.12] [- $y0b 0.12]]
    set ysu [list [+ $y0s 0.25] [+ $y0s 0.85]] ; set yvbp [list [+ $y0s 1.1] [+ $y0s 1.75]]
    foreach y0 [list $y0s $y0a $y0b] yr [list $ring {*}$ys] {
        set up [expr {$yr > $y0}]
        set c [fet sg13_lv_nmos $wn 8.0 2 $xn $y0 [- 1 $up] $up]
        dummy sg13_lv_nmos $wn 8.0 [lindex $c 0] $y0 -1 $yr
        dummy sg13_lv_nmos $wn 8.0 [lindex $c 2] $y0 1 $yr
        foreach x [list [lindex $c 0] [lindex $c 2]] { stripe $x [min $yr [+ $y0 0.1]] [max $yr [+ $y0 $wn -0.1]] }
    }
    set xd [expr {$xn - $pn}] ; set xm [+ $xn $pn]
    rect m1 [- $xd 0.13] [lindex $ys 0] [expr {$xn + 3 * $pn + 0.13}] [lindex $ys 1]
    tap [- $xd 0.13] [+ [lindex $ys 0] 0.28] [expr {$xn + 3 * $pn + 0.13}] [- [lindex $ys 1] 0.28]
    colvia $xd [+ [lindex $ys 0] 0.2] [- [lindex $ys 1] 0.2]
    track $xd [/ $ring 2.0] [+ [lindex $ys 0] 0.2] [- [lindex $ys 1] 0.2]
    colvia $xm {*}$ysu
    colgate $xm $y0a $wn bottom
    colvia $xm [+ $y0b 0.3] [+ $y0b $wn -0.28]
    rect m1 $xn [+ $y0s $wn 0.14] [+ $xn $pn $pn] [- $y0a 0.14]
    gatepad [+ $xn $pn $pn] [- $xd 0.8] [+ $y0s $wn 0.46] $bVBN
    gatepad [+ $xn $pn $pn] [- $xd 0.8] [+ $y0b $wn 0.22] $bVBN
    rail VSS 1 [list [+ $xd 0.6] [+ [lindex $ys 0] 0.06] [expr {$xn + 3 * $pn}] [- [lindex $ys 1] 0.06]]
    rail VSS 1 [list $xd 0.06 [expr {$xn + 3 * $pn}] 0.74]
    # MI: drain up to VBP, source up to MIL's drain, gate via into su. MIL over
    # MI (l 4, its gate bar half its length, clear of the riser): source down
    # to the ring, gate to the VDD bus
    set yi [- $y0s 0.2] ; set yl [+ $yi 3.6]
    lassign [fet sg13_lv_nmos 0.3 0.13 1 $xmi $yi 1 0] d s
    rect m1 [- $d 0.7] [+ $yi 0.07] $d [+ $yi 0.23]
    rect m1 [- $d 0.7] [+ $yi 0.07] [- $d 0.44] [+ [lindex $yvbp 0] 0.5]
    via 1 [- $d 0.57] [+ [lindex $yvbp 0] 0.3]
    lassign [fet sg13_lv_nmos 0.15 4 1 [- $s 0.39] $yl 0 1 {conn_gates 0 polycov 50}] dl sl
    set dl [- $dl 0.03] ; set sl [+ $sl 0.03]
    rect m1 $s [+ $yi 0.07] [+ $s 0.52] [+ $yi 0.23]
    rect m1 [+ $s 0.26] [+ $yi 0.07] [+ $s 0.52] [+ $yl 0.6]
    rect m1 [- $dl 0.13] [+ $yl 0.44] [+ $s 0.52] [+ $yl 0.6]
    rect m1 [- $dl 0.13] $yl [+ $dl 0.13] [+ $yl 0.6]
    rect m1 [- $sl 0.13] $ring [+ $sl 0.13] [+ $yl 0.16]
    via 1 [+ $dl 2.22] [- $yl 0.225]
    track [+ $dl 2.22] $bVDD [- $yl 0.39] [- $yl 0.06]
    rect m1 $d [+ $yi 0.44] $s [+ $yi 0.95]
    via 1 [expr {($d + $s) / 2}] [+ $yi 0.75]
    track [expr {($d + $s) / 2 + 0.2}] $bsu {*}$ysu
    track [- $d 0.77] $bVBP {*}$yvbp
    track $xm $bVBP [+ $y0b 0.3] [+ $y0b $wn -0.28]
    # P ROW: wells and ties
    foreach wl $wells v {1 0 1} {
        lassign $wl a b
        rect nwell $a [- $yt 0.4] $b [+ $y0p $w 0.5]
        band $a $b $yt $v
    }
    set yvdd [list [+ $y0p 0.3] [+ $y0p 1.8]] ; set yvbn [list [+ $y0p 2.1] [+ $y0p $w -0.28]]
    # DEVICES: even columns sources (ns, VDD) down to their ties, odd ones
    # drains: VBN to its track, MP1's VBP to the gate strip; a dummy each end
    foreach x0 $xp nf {8 2 8} {
        set cols [fet sg13_lv_pmos $w 1.0 $nf $x0 $y0p 1 0]
        foreach x $cols c [lrange {0 1 2 3 4 5 6 7 8} 0 $nf] {
            if {$c % 2 == 0} { stripe $x [+ $yt 0.46] [+ $y0p 0.1] } elseif {$nf == 2} { colgate $x $y0p $w } else { colvia $x {*}$yvbn }
            if {$c % 2 == 0 && $nf == 2} { colvia $x {*}$yvdd }
        }
        dummy sg13_lv_pmos $w 1.0 $x0 $y0p -1 [+ $yt 0.46]
        dummy sg13_lv_pmos $w 1.0 [lindex $cols end] $y0p 1 [+ $yt 0.46]
    }
    set xe [lindex $wells 2 1]
    track [- $xe 0.4] $bns $yt [+ $yt 0.46]
    track [lindex $xp 1] $bVDD {*}$yvdd
    track [- $xe 0.65] $bVBN {*}$yvbn
    gatepad [lindex $xp 0] [+ $xe 0.15] [+ $y0p $w 0.22] $bVBP
    rail VDD 2 [list [+ [lindex $xp 1] 0.2] [+ $y0p 0.4] [- $xe 0.5] [+ $y0p 1.7]]
    # MPU: drain su on the left, source VDD on the right, gate up to the PD line.
    # Narrow device: the kit's cell is at ox oy, dogbone contacts at +-10.22;
    # conn_gates 0 and polycov 90 keep its gate Metal1 0.18 from them (M1.b).
    set ox $xmpu ; set oy [+ $yc 0.1]
    fet sg13_lv_pmos 0.15 20 1 [- $ox 10.19] [- $oy 0.17] 1 0 {conn_gates 0 polycov 90}
    set xd [- $ox 10.22] ; set xs [+ $ox 10.22]
    rect nwell [- $ox 10.9] [- $ym 0.4] [+ $ox 10.9] [+ $yc 0.6]
    tie n [+ $ox 2.0] $ym [+ $ox 10.5] [+ $ym 0.46]
    rect via1 [+ $ox 2.3] [+ $ym 0.13] [+ $ox 10.2] [+ $ym 0.33]
    rect m1 [- $xs 0.13] [+ $ym 0.3] [+ $xs 0.13] [- $oy 0.02]
    rect m1 [- $xd 0.13] [+ $ym 0.03] [+ $xd 0.13] [- $oy 0.02]
    via 1 $xd [+ $ym 0.23]
    track [+ $xd 0.1] $bsu $ym [+ $ym 0.46]
    track [+ $ox 2.0] $bVDD $ym [+ $ym 0.46]
    rect m1 [- $ox 0.3] [+ $oy 0.125] [+ $ox 0.3] [+ $yg 0.08]
    # CLAMPS: MCS drain to su beside its gate, MCN drain to VBN, both sources up
    # to the ring; MCP drain to VBP, source to VDD, its well joined to MPU's
    lassign [fet sg13_lv_nmos 0.3 0.13 1 $xcs $yk 0 1] ds ss
    rect m1 [- $ds 0.51] [+ $yk 0.07] $ds [+ $yk 0.23]
    via 1 [- $ds 0.35] [+ $yk 0.15]
    track [- $ds 0.35] $bsu [- $yk 0.01] [+ $yk 0.31]
    lassign [fet sg13_lv_nmos 1 0.13 1 [+ $xcs 1.4] $yk 0 1] sn dn
    via 1 $dn [+ $yk 0.75]
    track $dn $bVBN [+ $yk 0.57] [+ $yk 0.93]
    foreach x [list $ss $sn] { stripe $x [+ $yk 0.1] [- $H $ring] }
    gline $ds [+ $ox 0.3] $yg
    gatepin PD $xpd $yg $H
    lassign [fet sg13_lv_pmos 1 0.13 1 $xcp $yk 0 1] dp sp
    rect nwell [+ $ox 10.0] [- $ym 0.4] [+ $sp 0.8] [+ $yk 1.4]
    via 1 $dp [+ $yk 0.22]
    track $dp $bVBP [+ $yk 0.06] [+ $yk 0.38]
    via 1 $sp [+ $yk 0.78]
    track $sp $bVDD [+ $yk 0.62] [+ $yk 0.94]
    gline $xpdb $sp $yg
    gatepin PDB $xpdb $yg $H
    # BUSES AND PINS
    bus $bns $yt $H
    bus $bVBN [+ $y0s $wn 0.26] $H
    rect m1 [- $bsu 0.4] [lindex $ysu 0] [+ $bsu 0.4] [+ $yk 0.31]
    bus $bVBP [lindex $yvbp 0] $H
    bus $bVDD [- $yl 0.39] $H
    foreach n {ns VBN VBP VDD} { buspin $n [set b$n] $H }
    tiering $W $H $ring [/ $W 2.0]
    return $pins
}

namespace import dv::*

# NMOS GAIN BLOCKS
# Rows of kit finger devices (4 um fingers, gate contacts on top), Metal1
# stripes on the columns, Metal2 tracks along the rows, buses in side channels,
# a ptap ring and a ptap strap under every row, Metal2 pins on top.
namespace eval nm {
    namespace path {::primitive ::tcl::mathop}
    namespace export nmos_mirror nmos_mirror_pins stage2_nmos stage2_nmos_pins output_nmos output_nmos_pins
}

# FIRST-STAGE MIRROR
# One row Dl A B B A Dr of composite_mirror_unit (A: da side, B: N1 side),
# all units translated alike.  A unit: bottom 2/2.8 um beside top 4 x 4/1.5
# um, diffusion tops aligned so that one gate line runs over both.  Columns:
# VSS mid | mid D mid D mid; the mids join by a link beside the gate and a
# bar under the top device.  Dummy units: every column and the gate on VSS.
proc nm::mirror_geom {} {
    set t 0.8 ; set Y 1.5 ; set xa 1.8 ; set x0 3.0 ; set lb 2.8 ; set lt 1.5
    set pu [expr {$lb + 0.38 + 0.6 + 4 * ($lt + 0.38) + 0.8}] ;# bottom, 0.6, top, 0.8 to the next
    set xn [expr {$x0 + 6 * $pu + 0.35}] ;# 1.0 beyond the last diffusion
    set W [expr {$xn + 0.4 + 0.6 + $t}]
    set H 8.0
    set g [dict create]
    foreach v {t Y lb lt pu xa x0 xn W H} { dict set g $v [set $v] }
    dict set g pins [dict create da [pinxy $xa $H 1.2] N1 [pinxy $xn $H 1.2] VSS [pinxy [/ $W 2.0] $H 1.2]]
    return $g
}

proc nm::nmos_mirror_pins {} { dict get [mirror_geom] pins }

proc nm::nmos_mirror {} {
    set g [mirror_geom]
    dict with g {}
    newcell nmos_mirror
    set yg [+ $Y 4.22] ; set ys [+ $Y 3.93]
    # TRACKS: da low, N1 high
    set tk [dict create A [list [+ $Y 0.3] [+ $Y 1.1]] B [list [+ $Y 1.4] [+ $Y 2.2]]]
    foreach u {0 1 2 3 4 5} k {D A B B A D} {
        set xu [expr {$x0 + $u * $pu}]
        set bc [fet sg13_lv_nmos 2 $lb 1 $xu [+ $Y 2]]
        set tc [fet sg13_lv_nmos 4 $lt 4 [+ [lindex $bc 1] 0.6] $Y]
        set c [concat $bc $tc]
        if {$k eq "D"} {
            foreach x $c { stripe $x $t $ys }
            gline [+ $xu 0.3] [+ [lindex $c end] 0.13] $yg
            stripe [lindex $c end] $ys [+ $yg 0.08]
            continue
        }
        # one gate line over all four units
        gline [+ $xu 0.3] [expr {$u < 4 ? $xu + $pu + 0.3 : [lindex $c end]}] $yg
        # VSS, MID LINK AND BAR, DRAINS
        stripe [lindex $c 0] $t $ys
        rect m1 [- [lindex $c 1] 0.13] [+ $Y 3.07] [+ [lindex $c 2] 0.13] $ys
        rect m1 [- [lindex $c 2] 0.13] [- $Y 0.41] [+ [lindex $c 6] 0.13] [- $Y 0.13]
        foreach i {2 4 6} { stripe [lindex $c $i] [- $Y 0.41] $ys }
        foreach i {3 5} { colvia [lindex $c $i] {*}[dict get $tk $k] }
        lappend xd$k [lindex $c 3] [lindex $c 5]
        if {$u == 1} { set xtab [expr {$xu + ($lb + 0.38) / 2}] }
    }
    # GATE TO da, BUSES
    gatetab $xtab $yg
    rect m2 [- $xa 0.4] [+ $yg 0.22] [+ $xtab 0.2] [+ $yg 0.62]
    rect m2 [- $xa 0.4] [+ $Y 0.3] [+ [lindex [lsort -real $xdA] end] 0.3] [+ $Y 1.1]
    rect m2 [- [lindex [lsort -real $xdB] 0] 0.3] [+ $Y 1.4] [+ $xn 0.4] [+ $Y 2.2]
    rect m2 [- $xa 0.4] [+ $Y 0.3] [+ $xa 0.4] $H
    rect m2 [- $xn 0.4] [+ $Y 1.4] [+ $xn 0.4] $H
    # RING, RAIL SPOTS ON ITS BOTTOM, PINS
    ring $W $H $t $t $t
    foreach k {1 2 3} { rail VSS 1 [list [expr {$k * $W / 4.0 - 1.5}] 0.06 [expr {$k * $W / 4.0 + 1.5}] 0.74] }
    pin da m2 $xa 1.0 $H 1.2
    pin N1 m2 $xn 1.0 $H 1.2
    vsspin [/ $W 2.0] 1.0 $H $t
    return $pins
}

# STAGE 2 NMOS
# The sink MN6 as six rows of 8 8 8 8 7 7 fingers of 4/8 um (184 um in all,
# parallel devices that LVS merges), even columns VSS, odd columns N2, gates on
# vbs, whose diode is in the power-down block; MN3 (4/1 um) at the end of the
# top row, its pins straight above it.
proc nm::stage2_geom {} {
    set tl 1.2 ; set t 0.8 ; set xv 2.2 ; set x0 3.4 ; set Y0 1.6 ; set py 6.2
    set nfs {8 8 8 8 7 7}
    set xn [expr {$x0 + 8 * 8.38 + 0.15 + 1.0}]
    set W [expr {$xn + 0.4 + 0.6 + $t}]
    set Y5 [expr {$Y0 + 5 * $py}]
    set H [expr {$Y5 + 4.84 + 0.36 + $t}]
    set m0 [expr {$x0 + 7 * 8.38 + 0.8}]
    set xg1 [+ $m0 0.69] ; set xd3 [+ $m0 2.78]
    set g [dict create]
    foreach v {tl t xv x0 Y0 py nfs xn W Y5 H m0 xg1 xd3} { dict set g $v [set $v] }
    set pins [dict create VSS [pinxy [/ $tl 2.0] $H 1.2] vbs [pinxy $xv $H 1.2] N1 [pinxy $xg1 $H 1.2] d3 [pinxy $xd3 $H 1.2] N2 [pinxy $xn $H 1.2]]
    dict set g pins $pins
    return $g
}

proc nm::stage2_nmos_pins {} { dict get [stage2_geom] pins }

proc nm::stage2_nmos {} {
    set g [stage2_geom]
    dict with g {}
    newcell stage2_nmos
    # SINK ROWS: strap, fingers, vbs gate line
    foreach nf $nfs i {0 1 2 3 4 5} {
        set Y [expr {$Y0 + $i * $py}] ; set yg [+ $Y 4.22]
        if {$i > 0} { tap $tl [- $Y 1.6] [- $W $t] [- $Y 0.4] }
        foreach xc [list [+ $x0 16.76] [+ $x0 50.28]] { rail VSS 1 [list [- $xc 2] [- $Y 1.54] [+ $xc 2] [- $Y 0.46]] }
        set c [fet sg13_lv_nmos 4 8 $nf $x0 $Y]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [lindex $c $k]
            if {$k % 2} { colvia $x [+ $Y 1.5] [+ $Y 2.5] } else { stripe $x [- $Y 0.4] [+ $Y 3.93] }
        }
        rect m2 [- [lindex $c 1] 0.16] [+ $Y 1.5] [+ $xn 0.4] [+ $Y 2.5]
        gline [- $xv 0.2] [lindex $c end] $yg
        via 1 $xv $yg
    }
    rect m2 [- $xv 0.4] [+ $Y0 4.06] [+ $xv 0.4] $H
    rect m2 [- $xn 0.4] [+ $Y0 1.5] [+ $xn 0.4] $H
    # MN3: source down, drain and gate up to their pins
    set yg [+ $Y5 4.22]
    lassign [fet sg13_lv_nmos 4 1 1 $m0 $Y5] s d
    stripe $s [- $Y5 0.4] [+ $Y5 3.93]
    colvia $d [+ $Y5 2.8] [+ $Y5 3.7]
    rect m2 [- $d 0.16] [+ $Y5 2.8] [+ $xd3 0.5] [+ $Y5 3.7]
    rect m2 [- $xd3 0.5] [+ $Y5 2.8] [+ $xd3 0.5] $H
    gline [+ $s 0.3] [- $d 0.3] $yg
    gatetab $xg1 $yg
    rect m2 [- $xg1 0.5] [+ $yg 0.22] [+ $xg1 0.5] $H
    # RING AND PINS
    ring $W $H $tl 1.2 $t
    vsspin [/ $tl 2.0] $tl $H $t
    pin vbs m2 $xv 1.0 $H 1.2
    pin N1 m2 $xg1 1.0 $H 1.2
    pin d3 m2 $xd3 1.0 $H 1.2
    pin N2 m2 $xn 1.0 $H 1.2
    return $pins
}

# OUTPUT NMOS
# Three rows of three composite_output_unit, the N2 diode in the middle of
# the middle row.  A unit is one diffusion: bottom 4 x 4/0.5 um, then top
# 20 x 4/0.5 um sharing the bottom's last column (mid).  Columns: mid VSS mid
# VSS mid | D mid D ... mid.  OUT on a wide Metal2 track per row into a 2.4 um
# bus; VSS on the straps into the ring's 2.4 um left side.  A dummy group of
# two fingers at each row end, 0.8 from the units as they are from each other:
# the bottom device's length on the left, the top device's on the right.
proc nm::output_geom {} {
    set tl 2.4 ; set t 0.8 ; set xg 3.4 ; set xd 4.6 ; set py 6.2 ; set Y0 1.6 ; set lb 0.5 ; set lt 0.5
    set pu [expr {4 * ($lb + 0.38) + 20 * ($lt + 0.38) + 0.8}]
    set x0 [expr {$xd + 2 * ($lb + 0.38) + 0.8}]
    set xo [expr {$x0 + 3 * $pu + 2 * ($lt + 0.38) + 0.15 + 1.8}] ;# 1.8 beyond the right dummies
    set W [expr {$xo + 1.2 + 0.6 + $t}]
    set H [expr {$Y0 + 2 * $py + 4.3 + 0.4 + $t}]
    set g [dict create]
    foreach v {tl t xg xd x0 lb lt pu py Y0 xo W H} { dict set g $v [set $v] }
    dict set g pins [dict create VSS [pinxy [/ $tl 2.0] $H 1.2] N2 [pinxy $xg $H 1.2] OUT [pinxy $xo $H 1.2]]
    return $g
}

proc nm::output_nmos_pins {} { dict get [output_geom] pins }

proc nm::output_nmos {} {
    set g [output_geom]
    dict with g {}
    newcell output_nmos
    foreach i {0 1 2} {
        set Y [expr {$Y0 + $i * $py}] ; set yg [+ $Y 4.22]
        if {$i > 0} { tap $tl [- $Y 1.6] [- $W $t] [- $Y 0.4] }
        set xout {}
        foreach u {0 1 2} {
            set xu [expr {$x0 + $u * $pu}]
            set diode [expr {$i == 1 && $u == 1}]
            set bc [fet sg13_lv_nmos 4 $lb 4 $xu $Y]
            set tc [fet sg13_lv_nmos 4 $lt 20 [lindex $bc 4] $Y]
            # COLUMNS: VSS down, mid to its track, D to OUT or to the gate
            foreach k {1 3} { stripe [lindex $bc $k] [- $Y 0.4] [+ $Y 3.93] }
            set mids [lmap k {0 2 4} {lindex $bc $k}]
            for {set k 1} {$k <= 20} {incr k} {
                set x [lindex $tc $k]
                if {$k % 2 == 0} {
                    lappend mids $x
                } elseif {$diode} {
                    stripe $x [+ $Y 3.93] $yg
                } else {
                    colvia $x [+ $Y 0.25] [+ $Y 2.05]
                    lappend xout $x
                }
            }
            foreach x $mids { colvia $x [+ $Y 2.35] [+ $Y 3.75] }
            # rail spot on the strap under the unit's sources: 33 cuts a level, 5
            # of TopVia1, 1.5 Ohm up to the band, 65 uV at 43 uA
            rail VSS 1 [list [- $xu 0.9] [- $Y 1.54] [+ $xu 3.6] [- $Y 0.46]]
            rect m2 [- [lindex $bc 0] 0.16] [+ $Y 2.35] [+ [lindex $tc end] 0.16] [+ $Y 3.75]
            set xl [lindex $tc end]
        }
        # DUMMY GROUPS, every terminal on VSS: gates by their bottom contacts
        # and columns down into the strap below
        foreach x [list $xd [expr {$x0 + 3 * $pu}]] l [list $lb $lt] {
            foreach c [fet sg13_lv_nmos 4 $l 2 $x $Y 0 1] { stripe $c [- $Y 0.4] [+ $Y 3.93] }
            rect m1 [- $x 0.13] [- $Y 0.4] [expr {$x + 2 * ($l + 0.38) + 0.13}] [- $Y 0.14]
        }
        # OUT TRACK, N2 GATE LINE
        rect m2 [- [lindex $xout 0] 0.16] [+ $Y 0.25] $xo [+ $Y 2.05]
        gline [- $xg 0.2] $xl $yg
        via 1 $xg $yg
    }
    rect m2 [- $xg 0.4] [+ $Y0 4.06] [+ $xg 0.4] $H
    rect m2 [- $xo 1.2] [+ $Y0 0.25] [+ $xo 1.2] $H
    # RING AND PINS; the bus over a 1.2 um tie: a wider one's contacts leave the sides' grid (Cnt.b)
    ring $W $H 1.2 1.2 $t
    rect m1 0 0 $tl $H
    vsspin [/ $tl 2.0] $tl $H $t
    pin N2 m2 $xg 1.0 $H 1.2
    pin OUT m2 $xo 2.4 $H 1.2
    return $pins
}

namespace import nm::*

# POWER-DOWN BLOCK
# Drawn under the first-stage mirror, in the empty space below the row, and on
# beyond the mirror's end; its pins are Metal4 pads on its top edge that rise
# past that end to their tracks. Bottom: MND, the replica of the core's MN2
# (two 2 um fingers, l 8, sources at both ends, a dummy beyond each), on VBN;
# over it, upside down on a gate line of their own, MNX and the stage-2 sink's
# diode MNQ, on vbs; a ptap strip. Then a row of PMOS fingers, gates on top,
# sources down to their n-tie band; a channel of Metal2 tracks, one a net or a
# few apart along one level; a row of NMOS fingers upside down, gates at the
# bottom, sources up to a ptap strip. Both rows start with the PD trigger and
# its buffer. A column off a finger reaches its track up on Metal1 from the
# PMOS row and down on Metal3 from the NMOS row, so the two never meet. On the
# right: the columns of vbs, VBN, cu and VBPD, Rq's two bodies and the pins.
namespace eval pd {
    namespace path {::primitive ::tcl::mathop ::tcl::mathfunc}
    namespace export power_down power_down_pins
    # FINGERS: device, w, l, fingers, nets: left, right, gate for a single
    # finger, drain and gate for a group with sources at both ends. A right net
    # that is the next finger's left joins it; a gate on the left net, or on
    # the drain, makes a diode, and a diode group gets a dummy at each end
    variable prow {
        MTF 0.3 3    1 {VSS td st}
        MTE 0.6 1    1 {td st PD}
        MTD 0.6 8    1 {td VDD PD}
        MBP 2   0.13 1 {PDI VDD st}
        MPI 2   0.13 1 {PDB VDD PDI}
        MCU 0.3 0.13 1 {cu VDD PDB}
        MSP 0.5 0.13 1 {sub VDD cu}
        MY2 1   0.13 1 {rdy y1 rdyb}
        MY1 1   0.13 1 {y1 VDD PDI}
        MZ2 1   0.13 1 {rdyb z1 rdy}
        MZ1 1   0.13 1 {z1 VDD sub}
        MHA 1   0.13 1 {HOLD VDD PDB}
        MHB 1   0.13 1 {HOLD VDD rdy}
        MCD 1   0.13 1 {d3 VDD PDB}
        MHJ 0.5 0.13 1 {holdb VDD HOLD}
        MAP 0.15 4   1 {VBP VBPA HOLD}
        MAC 1   0.13 1 {VBPA VDD holdb}
        MGS 1   0.13 1 {G g1 wk}
        MPG 2   1    1 {g1 VDD VBP}
        MPE 1   0.35 1 {en VDD d3}
        MR2 1   0.13 1 {REL r1 RB}
        MR1 1   0.13 1 {r1 VDD HOLD}
        MB2 1   0.13 1 {RB b1 REL}
        MB1 1   0.13 1 {b1 VDD en}
        MKR 3   3    1 {VDD VDD REL}
        MPS 4   1    1 {wk VDD VBPO}
        MCQ 5   0.13 2 {VBPO REL}
        MPX 4   1    2 {cu VBP}
        MPK 4   1    2 {vbs VBP}
        MPD 4   1    2 {VBPD VBPD}
    }
    variable nrow {
        MTA 0.3 8    1 {VSS ta PD}
        MTB 0.3 1    1 {ta st PD}
        MTC 0.3 3    1 {ta VDD st}
        MBN 1   0.13 1 {PDI VSS st}
        MNI 1   0.13 1 {PDB VSS PDI}
        MCB 1   0.13 1 {vbs VSS PDI}
        MSN 0.5 0.13 1 {sub VSS cu}
        MY3 0.5 0.13 1 {rdy VSS PDI}
        MY4 0.5 0.13 1 {rdy VSS rdyb}
        MZ3 0.5 0.13 1 {rdyb VSS sub}
        MZ4 0.5 0.13 1 {rdyb VSS rdy}
        MHC 1   0.13 1 {HOLD hs PDB}
        MHD 1   0.13 1 {hs VSS rdy}
        MC1 1   0.13 1 {N1 VSS HOLD}
        MNK 2   1    1 {N1 VDD G}
        MC2 2   0.13 1 {N2 VSS HOLD}
        MHI 0.5 0.13 1 {holdb VSS HOLD}
        MAW 1   0.13 1 {VBPA VBP wk}
        MNG 2   1    1 {G fr G}
        MRF 1   4    1 {fr VSS fr}
        MGZ 0.3 0.13 1 {G VSS wk}
        MGH 0.3 0.13 1 {G VSS HOLD}
        MNE 1   5.5  1 {en VSS VBN}
        MEN 0.3 0.13 1 {en VSS HOLD}
        MR3 1   0.13 1 {REL VSS HOLD}
        MR4 0.5 0.13 1 {REL VSS RB}
        MB3 0.5 0.13 1 {RB VSS en}
        MB4 0.5 0.13 1 {RB VSS REL}
        MKB 3   3    1 {VSS VSS RB}
        MNS 0.5 7    1 {wk VSS VBN}
        MWK 0.3 0.13 1 {wk VSS HOLD}
    }
    # nets that only join two neighbouring fingers
    variable local {hs g1 r1 b1 fr y1 z1}
    # TRACKS, bottom to top, nets on one level apart along it, and the pins,
    # left to right
    variable tracks {{VSS rdyb VBPD} VBP cu PD PDB d3 VBPA {ta holdb en} {st HOLD} {td sub} {rdy G} wk PDI REL RB VDD N1 N2 VBN vbs VBPO}
    variable order {VBPO VBN VBP PD PDI PDB d3 N1 N2 VBPA vbs}
}

# the row as {name w l nf nets first-column right-joined right-column}, from x;
# and the row's end
proc pd::place {row x supply} {
    set out {}
    set entries [lmap {name w l nf nets} $row {list $name $w $l $nf $nets}]
    foreach e $entries next [lrange $entries 1 end] {
        lassign $e name w l nf nets
        set p [+ $l 0.38]
        if {$nf > 1} {
            set dummies [expr {[lindex $nets 0] eq [lindex $nets 1]}]
            lappend out [list $name $w $l $nf $nets [expr {$x + $dummies * $p}] 0 0]
            set x [expr {$x + ($nf + 2 * $dummies) * $p + 1.1}]
        } else {
            set r [lindex $nets 1]
            set joined [expr {$next ne {} && [lindex $next 3] == 1 && $r eq [lindex $next 4 0]}]
            set column [expr {$r ne $supply && !$joined}]
            lappend out [list $name $w $l $nf $nets $x $joined $column]
            set x [expr {$x + $p + 1.0 + 0.9 * $column}]
        }
    }
    return [list $out $x]
}

proc pd::geom {} {
    variable prow ; variable nrow ; variable tracks ; variable order
    set t 0.8 ; set xl 3.0 ; set xr 2.7
    # Y: MND, MNX, its strip, the PMOS band and row, the tracks, the NMOS row
    # and its strip
    set y1 1.6 ; set y2 4.6 ; set ys 7.2 ; set yb 8.5 ; set yp [+ $yb 1.06]
    set yt [+ $yp 5.89] ; set yn [expr {$yt + 0.66 * ([llength $tracks] - 1) + 1.27}]
    set ysn [+ $yn 3.46] ; set H [+ $ysn 1.26 $t]
    # X: both rows from xr; MND from xl; on the right the columns of vbs, VBN,
    # cu and VBPD, Rq's bodies and VBPO's column, then the pins 1.2 apart,
    # beyond the first-stage mirror's rail stack at three quarters of its width
    lassign [place $prow $xr VDD] pr ep ; lassign [place $nrow $xr VSS] nr en
    set wr [+ $ep 0.6]
    set xc [expr {max($wr, $en, $xl + 44.05) + 0.6}]
    set xq [+ $xc 3.1] ; set x1 [expr {max($xq + 3.1, 0.75 * [dict get [nm::mirror_geom] W] + 2.5)}]
    set W [expr {$x1 + 1.2 * ([llength $order] - 1) + 1.0 + $t}]
    set g [dict create]
    foreach v {t xl xr y1 y2 ys yb yp yt yn ysn H pr nr wr xc xq x1 W} { dict set g $v [set $v] }
    set pins [dict create] ; set i 0
    foreach net $order { dict set pins $net [pinxy [expr {$x1 + 1.2 * $i}] $H 1.0] ; incr i }
    dict set g pins $pins
    return $g
}

proc pd::power_down_pins {} { dict get [geom] pins }

# a row's fingers; returns their columns {net x y side}, side up (Metal1 from
# the PMOS row) or down (Metal3 from the NMOS row)
proc pd::fingers {row y0 ysup kind} {
    variable local
    set up [expr {$kind eq "p"}] ; set supply [expr {$up ? "VDD" : "VSS"}]
    set cols {} ; set prev {}
    foreach e $row {
        lassign $e name w l nf nets x joined column
        set p [+ $l 0.38]
        # the supply side: below the PMOS row, above the NMOS one
        set ys [expr {$up ? $ysup : $y0 + $w - 0.1}] ; set ye [expr {$up ? $y0 + 0.1 : $ysup}]
        if {$nf > 1} {
            lassign $nets d gn
            set c [fet sg13_lv_${kind}mos $w $l $nf $x $y0 $up [- 1 $up]]
            for {set i 0} {$i <= $nf} {incr i 2} { stripe [lindex $c $i] $ys $ye }
            if {$d eq $gn} {
                dummy sg13_lv_${kind}mos $w $l [lindex $c 0] $y0 -1 $ysup
                dummy sg13_lv_${kind}mos $w $l [lindex $c end] $y0 1 $ysup
                for {set i 1} {$i < $nf} {incr i 2} { colgate [lindex $c $i] $y0 $w }
                lappend cols [list $d [lindex $c 1] [+ $y0 $w 0.14] up]
                continue
            }
            set xd [+ [lindex $c end] 0.5]
            for {set i 1} {$i < $nf} {incr i 2} { colvia [lindex $c $i] [+ $y0 0.3] [+ $y0 1.1] }
            rect m2 [- [lindex $c 1] 0.16] [+ $y0 0.3] [+ $xd 0.16] [+ $y0 1.1]
            via 1 $xd [+ $y0 0.7]
            lappend cols [list $d $xd [+ $y0 0.7] up] [list $gn [lindex $c 1] [+ $y0 $w 0.14] up]
            continue
        }
        lassign $nets a b gn
        # a 0.15 um finger has dogbone contacts: its gate bar half its length
        set more [expr {$w < 0.3 ? {conn_gates 0 polycov 50} : {}}]
        lassign [fet sg13_lv_${kind}mos $w $l 1 $x $y0 $up [- 1 $up] $more] ca cb
        # feet at the contacts near the gate-free side: the bottom of a PMOS
        # finger, the top of an NMOS one
        set yf [expr {$up ? $y0 + 0.07 : $y0 + $w - 0.23}]
        if {$a eq $supply} {
            stripe $ca $ys $ye
        } elseif {$a ne $prev} {
            rect m1 [- $ca 0.66] $yf $ca [+ $yf 0.16]
        }
        if {$a ne $supply && $a ni $local} { lappend cols [list $a [- $ca 0.5] [+ $yf 0.08] [expr {$up ? "up" : "down"}]] }
        if {$b eq $supply} {
            stripe $cb $ys $ye
        } elseif {$joined} {
            rect m1 $cb [+ $y0 0.07] [+ $cb 1.0] [+ $y0 0.23]
        } elseif {$column} {
            rect m1 $cb $yf [+ $cb 0.66] [+ $yf 0.16]
            lappend cols [list $b [+ $cb 0.5] [+ $yf 0.08] [expr {$up ? "up" : "down"}]]
        }
        if {$gn eq $a} {
            colgate $ca $y0 $w [expr {$up ? "top" : "bottom"}]
        } else {
            set gx [+ $ca [/ $p 2.0]]
            lappend cols [list $gn $gx [expr {$up ? $y0 + $w + 0.14 : $y0 - 0.6}] [expr {$up ? "up" : "down"}]]
            if {!$up} { rect m1 [- $gx 0.16] [- $y0 0.76] [+ $gx 0.16] [- $y0 0.14] }
        }
        set prev [expr {$joined ? $b : {}}]
    }
    return $cols
}

proc pd::power_down {} {
    variable tracks
    set g [geom]
    dict with g {}
    newcell power_down
    # MND on VBN: sources and dummies down to the ring, drain on Metal2 to
    # VBPD's column
    set c [fet sg13_lv_nmos 2 8 2 [+ $xl 8.38] $y1 1 0]
    dummy sg13_lv_nmos 2 8 [lindex $c 0] $y1 -1 $t
    dummy sg13_lv_nmos 2 8 [lindex $c 2] $y1 1 $t
    foreach x [list [lindex $c 0] [lindex $c 2]] { stripe $x $t [+ $y1 1.9] }
    colvia [lindex $c 1] [+ $y1 0.3] [+ $y1 1.7]
    rect m2 [- [lindex $c 1] 0.16] [+ $y1 0.3] [+ $xc 2.6] [+ $y1 1.7]
    gline [lindex $c 0] [+ $xc 0.93] [+ $y1 2.22]
    # MNX and MNQ on vbs: sources up to the strip, MNX's drains on Metal2 to
    # cu's column, MNQ a diode
    set cx [fet sg13_lv_nmos 2 8 3 [+ $xl 0.5] $y2 0 1]
    set cq [fet sg13_lv_nmos 2 8 2 [+ [lindex $cx end] 1.5] $y2 0 1]
    foreach x [list [lindex $cx 0] [lindex $cx 2] [lindex $cq 0] [lindex $cq 2]] { stripe $x [+ $y2 1.9] $ys }
    foreach i {1 3} { colvia [lindex $cx $i] [+ $y2 0.3] [+ $y2 1.7] }
    rect m2 [- [lindex $cx 1] 0.16] [+ $y2 0.3] [+ $xc 1.76] [+ $y2 1.7]
    colgate [lindex $cq 1] $y2 2 bottom
    gline [lindex $cx 0] [+ $xc 0.13] [- $y2 0.22]
    tie p [- [lindex $cx 0] 0.3] $ys [+ [lindex $cq end] 0.3] [+ $ys 0.46]
    via 1 [- [lindex $cx 0] 0.1] [+ $ys 0.23]
    track [- [lindex $cx 0] 0.1] [/ $t 2.0] [+ $ys 0.07] [+ $ys 0.39]
    set cols [list [list vbs $xc [- $y2 0.3] up] [list VBN [+ $xc 0.8] [+ $y1 2.14] up] \
        [list cu [+ $xc 1.6] [+ $y2 1.0] up] [list VBPD [+ $xc 2.4] [+ $y1 1.0] up]]
    foreach x [list [+ $xc 1.6] [+ $xc 2.4]] y [list [+ $y2 1.0] [+ $y1 1.0]] { via 1 $x $y }
    # PMOS ROW in its well; the VDD column joins the band to VDD's track
    rect nwell [- $xr 1.1] [- $yb 0.4] $wr [+ $yp 5.5]
    band [- $xr 1.1] $wr $yb
    rect m2 [- $xr 0.5] [+ $yb 0.07] [- $wr 0.6] [+ $yb 0.39]
    set xm [expr {($xr + $wr) / 2.0}]
    rail VDD 2 [list [- $xr 0.4] [+ $yb 0.13] [- $wr 0.7] [+ $yb 0.33]] [list [- $xm 6.0] [- $yb 0.9] [+ $xm 6.0] [+ $yb 1.36]]
    lappend cols {*}[fingers $pr $yp [+ $yb 0.46] p] [list VDD [- $wr 0.7] [+ $yb 0.4] up]
    # the ring's left side is VSS's column
    lappend cols [list VSS [/ $t 2.0] $yt up]
    # NMOS ROW, its strip to the ring on Metal2
    lappend cols {*}[fingers $nr $yn $ysn n]
    tie p [- $xr 0.3] $ysn [expr {[lindex $nr end 5] + 1.0}] [+ $ysn 0.46]
    via 1 [- $xr 0.1] [+ $ysn 0.23]
    track [- $xr 0.1] [/ $t 2.0] [+ $ysn 0.07] [+ $ysn 0.39]
    # RQ: two 16.5 um bodies in series, joined at their heads; the first's foot
    # on VBPD's Metal2, the second's up VBPO's column to its track
    box values [coord $xq] [coord [+ $y1 0.6]] [coord $xq] [coord [+ $y1 0.6]]
    magic::gencell sg13g2::rhigh xrq {*}[dict merge [sg13g2::rhigh_defaults] \
        {w 0.5 l 16.5 nx 2 m 1 guard 0 bar 0 vias 0 doports 0}]
    set yf [+ $y1 0.75] ; set yh [+ $yf 17.06]
    foreach x [list [+ $xq 0.25] [+ $xq 1.23]] { rect m1 [- $x 0.25] [- $yf 0.2] [+ $x 0.25] [+ $yf 0.2] }
    rect m1 $xq [- $yh 0.2] [+ $xq 1.48] [+ $yh 0.2]
    via 1 [+ $xq 0.25] $yf
    rect m2 [+ $xc 2.2] [+ $y1 0.3] [+ $xq 0.41] [+ $y1 1.7]
    rect m1 [+ $xq 1.23] [- $yf 0.2] [+ $xq 2.3] [+ $yf 0.2]
    lappend cols [list VBPO [+ $xq 2.17] $yf up]
    # TRACKS, from each net's first column to its last, nets on one level apart
    # along it; the columns; the pins rise on Metal4 from their tracks
    set yc [dict create] ; set i 0
    foreach level $tracks { foreach net $level { dict set yc $net [expr {$yt + 0.66 * $i}] } ; incr i }
    dict for {net xy} $pins { lappend cols [list $net [lindex $xy 0] [dict get $yc $net] pin] }
    foreach level $tracks {
        set ends [lsort -real -index 0 [lmap net $level {
            set xs [lmap col $cols {if {[lindex $col 0] eq $net} {lindex $col 1} else continue}]
            list [min {*}$xs] [max {*}$xs] $net
        }]]
        foreach a [lrange $ends 0 end-1] b [lrange $ends 1 end] {
            if {[lindex $a 1] + 1.0 > [lindex $b 0]} { error "power_down: $level overlap on one level" }
        }
        foreach e $ends { lassign $e xa xb net ; strap m2 0.36 [- $xa 0.2] [dict get $yc $net] [+ $xb 0.2] [dict get $yc $net] }
    }
    foreach col $cols {
        lassign $col net x y side
        set yb [dict get $yc $net]
        switch $side {
            up { stripe $x $y [+ $yb 0.16] ; via 1 $x $yb }
            down { stack $x $y 1 2 ; strap m3 0.3 $x $yb $x $y ; via 2 $x $yb }
            pin { stack $x $yb 2 3 ; pin $net m4 $x 0.4 $H [- $H $yb -0.2] }
        }
    }
    # RING, a rail spot on its bottom under the pins, clear of the hole that the
    # PMOS band's stack cuts in the VSS band
    tiering $W $H $t [+ $xq 0.7]
    rail VSS 1 [list $x1 0.06 [+ $x1 3.0] 0.74]
    return $pins
}

namespace import pd::*

# TOP CELL
namespace eval top {
    namespace path {::primitive ::tcl::mathop ::tcl::mathfunc}
    variable gap 3.0
    # CHANNEL TRACKS: nets, width; bottom to top above the block row. Nets on
    # one level must not overlap along it
    variable tracks {
        VSS 2.5  N1 0.6  da 0.6  ns 0.6  {VBN vbs} 0.6  VBP 0.6  d3 0.6  N2 0.6
        OUT 2.0  {INP PD VBPA} 0.6  {INN VBPO} 0.6  {TRIM1 PDI} 0.6  {TRIM0 PDB} 0.6  VDD 2.5
    }
    variable ports {INP INN OUT TRIM1 TRIM0 PD}
    # STRAPS from x0, 2 um clear of Cc's TopMetal1: VSS on a TopMetal1 band over
    # the blocks' tops and the VSS track, VDD on TopMetal2 over the channel, both
    # under 30 um (no slits). Kit: TopMetal1 18, TopMetal2 11 mOhm/sq; 9 Ohm a
    # cut of Via1 to Via4, 2.2 of TopVia1, 1.1 of TopVia2.
    variable x0 45.0
    variable vss 24.5         ;# 0.73 mOhm/um: stage 2's 90 uA over 100 um, 7 uV
    variable vdd 19.0         ;# 0.58 mOhm/um: stage 2's 150 uA over 170 um, 15 uV
}

# CQ: 6.5 pF of cap_cmim beyond the last block, as high as the cell, over no
# device. Its top plate (TopMetal1, VBPO) goes out left to a stack down to the
# VBPO track; a Metal5 tab on its bottom plate takes one row of Via4 and Via3
# down to the VDD track. Returns the ends it adds to the tracks: {net x ...}
proc top::cq {x ty} {
    set xq [+ $x 2.0]
    box values [coord $xq] 0.5 [coord $xq] 0.5
    magic::gencell sg13g2::cap_cmim xcq {*}[dict merge [sg13g2::cap_cmim_defaults] \
        {w 66 l 66 lmax 66 wmax 66 doports 0}]
    set yv [dict get $ty VBPO] ; set xv [- $xq 1.2]
    rect m6 [- $xv 0.82] [- $yv 0.82] [+ $xq 1.5] [+ $yv 0.82]
    stack $xv $yv 3 5
    set yd [dict get $ty VDD] ; set xa [+ $xq 1.2] ; set xb [+ $xq 66.0]
    rect m5 $xa 67.5 $xb [+ $yd 1.0]
    vias 4 $xa [- $yd 0.1] $xb [+ $yd 0.1]
    vias 3 $xa [- $yd 0.1] $xb [+ $yd 0.1]
    return [list VBPO $xv VDD $xa VDD $xb]
}

proc top::draw {blocks} {
    variable gap; variable tracks; variable ports; variable x0; variable vss; variable vdd
    # BLOCKS IN ONE ROW, TOP EDGES ALIGNED; a block marked under sits below the
    # one before it, 0.5 over the cell's bottom (its rail spots' TopMetal1 pads
    # reach 0.45 under its ring), the next block beyond the wider of the two,
    # and its pins are Metal4 pads on its top edge. A block's renames map its
    # pins onto the nets of the top cell: {pin net ...}
    set cells {}
    foreach b $blocks {
        lassign $b name drawcmd pinscmd under renames
        eval $drawcmd
        select top cell
        set bb [box values]
        set p [dict create]
        dict for {pin xy} [eval $pinscmd] { dict set p [expr {[dict exists $renames $pin] ? [dict get $renames $pin] : $pin}] $xy }
        lappend cells [list $name [lindex $bb 2] [expr {[lindex $bb 3] - [lindex $bb 1]}] $p $primitive::rails $under]
    }
    set Y 0
    foreach c $cells { if {[lindex $c 5] eq ""} { set Y [expr {max($Y, [lindex $c 2])}] } }
    load buffer
    set x 0.0 ; set pins {} ; set spots {}
    foreach c $cells {
        lassign $c name w h p r under
        if {$under eq ""} { set bx $x ; set y0 [- $Y $h] ; set top {} } else { set bx $xl ; set y0 0.5 ; set top [+ $h 0.5] }
        box values [coord $bx] [coord $y0] [coord $bx] [coord $y0]
        getcell $name child 0 0
        dict for {net xy} $p { lappend pins $net [+ $bx [lindex $xy 0]] $top }
        foreach s $r {
            lassign $s net n land up
            lappend spots [list $net $n {*}[lmap b [list $land $up] {lmap a $b d [list $bx $y0 $bx $y0] {+ $a $d}}]]
        }
        if {$under eq ""} { set xl $x ; set x [expr {$x + $w + $gap}] } else { set x [expr {max($x, $bx + $w + $gap)}] }
    }
    # CHANNEL: one Metal3 track a net; Metal2 stubs up from each pin
    set yt [+ $Y 2.0]
    foreach {nets tw} $tracks {
        set yc [+ $yt [/ $tw 2.0]]
        foreach net $nets { dict set ty $net $yc ; dict set tw_ $net $tw }
        set yt [expr {$yt + $tw + 0.8}]
    }
    # STRAPS: the VSS band 0.46 over its track, ending half a gap before the last block
    set bvss [list $x0 [expr {[dict get $ty VSS] + 1.71 - $vss}] [- $xl [/ $gap 2.0]] [+ [dict get $ty VSS] 1.71]]
    set svdd [list $x0 [expr {$yt - 0.8 - $vdd}] [- $x $gap] [- $yt 0.8]]
    rect m6 {*}$bvss
    rect m7 {*}$svdd
    foreach {net px top} $pins {
        set yc [dict get $ty $net]
        set tw [dict get $tw_ $net]
        dict lappend span $net $px
        if {$top ne ""} {
            # a pin under the row rises on Metal4 to its track
            strap m4 0.4 $px $top $px [+ $yc 0.2]
            via 3 $px $yc
            continue
        }
        set sw [expr {$tw >= 2.0 ? 1.0 : 0.6}]
        rect m2 [- $px [/ $sw 2.0]] [- $Y 0.6] [+ $px [/ $sw 2.0]] [+ $yc [/ $tw 2.0]]
        # via2 cuts: three on a wide track
        set n [expr {$tw >= 2.0 ? 3 : 1}]
        for {set i 0} {$i < $n} {incr i} { via 2 $px [expr {$yc + ($i - ($n - 1) / 2.0) * 0.5}] }
        # rail tracks stacked up to their straps at each pin, inside the band
        if {$net eq "VDD" || ($net eq "VSS" && $px < [lindex $bvss 2] - 1.5)} {
            set land [list [- $px 0.9] [- $yc 0.65] [+ $px 0.9] [+ $yc 0.65]]
            lappend spots [list $net 3 $land $land]
        }
    }
    foreach {net xc} [cq $x $ty] { dict lappend span $net $xc }
    foreach {nets tw} $tracks {
        set ends [lsort -real -index 0 [lmap n [dict keys [dict filter $span key {*}$nets]] {
            list [min {*}[dict get $span $n]] [max {*}[dict get $span $n]]}]]
        foreach a [lrange $ends 0 end-1] b [lrange $ends 1 end] {
            if {[lindex $a 1] + 3.0 > [lindex $b 0]} { error "channel: $nets overlap on one level" }
        }
    }
    dict for {net xs} $span {
        set yc [dict get $ty $net]
        set tw [dict get $tw_ $net]
        set xa [- [min {*}$xs] 1.0]
        set xb [+ [max {*}$xs] 1.0]
        rect m3 $xa [- $yc [/ $tw 2.0]] $xb [+ $yc [/ $tw 2.0]]
        if {$net in $ports} { pin $net m3 [+ $xa 0.5] 1.0 [+ $yc [/ $tw 2.0]] $tw }
    }
    # RAIL STACKS, VSS first: up to the band, under it or through a TopMetal1
    # column. VDD: up to TopMetal2 through a hole in the band (its TopMetal1 pad
    # 0.51 around the upper area, then TM1.b, 1.64), a TopMetal2 column on up.
    foreach s [lsort -index 0 -decreasing $spots] {
        lassign $s net n land up
        if {$net eq "VSS"} {
            drop $n 5 $land $up
            lassign [grow $up 0.51] a b c d
            if {$b < [lindex $bvss 1]} { rect m6 $a $b $c [lindex $bvss 1] }
        } else {
            box values {*}[lmap v [grow $up 2.15] {coord $v}]
            erase m6
            drop $n 6 $land $up
            lassign [grow $up 0.32] a b c d
            if {$d < [lindex $svdd 1]} { rect m7 $a $b $c [lindex $svdd 1] }
        }
    }
    # PORTS OF THE RAILS at the output stage's end of their straps
    pin VSS m6 [- [lindex $bvss 2] 1.5] 2.0 [lindex $bvss 3] 2.0
    pin VDD m7 [- [lindex $svdd 2] 1.5] 2.0 [lindex $svdd 3] 2.0
}

set blocks {
    {passives {passives_draw} passives_pins}
    {bias_core {bias_core} bias_core_pins {} {PD PDI}}
    {input_pair {input_pair} input_pair_pins}
    {nmos_mirror {nmos_mirror} nmos_mirror_pins}
    {power_down {power_down} power_down_pins under}
    {stage2_nmos {stage2_nmos} stage2_nmos_pins}
    {pmos_mirror {pmos_mirror} pmos_mirror_pins}
    {output_nmos {output_nmos} output_nmos_pins}
    {output_load {output_load} output_load_pins}
}
cellname rename (UNNAMED) buffer
top::draw $blocks
select top cell
puts "BBOX [box values]"
gds write buffer.gds
quit -noprompt
