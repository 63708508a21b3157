# polar_pa cell array: 63 unit cells and the spare in the bit table's grid, inside a ring of dummies.
# The unit cell is drawn once from the kit's generators and placed in one orientation. Its drains
# run on TopMetal1 straps to two TopMetal2 trunks at the top edge, the carrier lines reach it
# through four H-trees whose leaves are shorted by the row lines, and the supplies are grids.

# Device sizes as in xschem/pa_unit.sch: total width and length in um, fingers
set cascode_w 60;  set cascode_l 0.45; set cascode_nf 10
set switch_w 24;   set switch_l 0.13;  set switch_nf 12
set drivep_w 12;   set drivep_l 0.13;  set drivep_nf 4
set driven_w 6;    set driven_l 0.13;  set driven_nf 2
set nandp_w 4;     set nandp_l 0.13;   set nandp_nf 1
set nandn_w 4;     set nandn_l 0.13;   set nandn_nf 1
set pre_w 2;       set pre_l 0.13;     set pre_nf 1
set delayp1_w 0.5; set delayp1_l 0.13; set delayp1_nf 1
set delayn1_w 0.5; set delayn1_l 0.13; set delayn1_nf 1
set delayp2_w 3;   set delayp2_l 0.13; set delayp2_nf 1
set delayn2_w 1.5; set delayn2_l 0.13; set delayn2_nf 1
set load_w 6.5;    set load_l 0.13;    set load_nf 2
set loadcap_side 3.75
set sparecap_side 2.0

# Wires, in um
set tree_width 1.2
set twig_width 0.8
set tree_pitch 1.6
set tree_gap 2.0
set band_width 0.4
set band_pitch 0.65
set line_width 0.5
set track_width 0.4
set track_space 0.3
set rail_height 1.0
set jumper_width 0.3
set en_width 0.2
set en_pitch 0.92
set shield_width 0.2
set vcas_height 0.8
set drain_clearance 0.9
set vpre_height 0.6
set vss_strap_half 4.5
set strap_space 1.64
set trunk_width 10
set trunk_space 5
set lead_width 3
set lead_space 2
set bus_width 4
set bus_space 2
set riser_inner 1.0
set riser_width 4.8
set pad_inner 0.82
set pad_outer 6.66
set pad_half 5.0
set vss_trunk_width 10
set collector_width 2
set collector_space 0.6

set rows 8
set columns 8

set root [pwd]
set table $root/layout/array_map.csv
set out $root/build/layout

# Painting in um on the 5 nm grid. On the n side every x is mirrored about the cell's centre line.

set side p
set centre 0

proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc mx {x} {
    if {$::side eq "n"} { return [expr {2.0 * $::centre - $x}] }
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    set a [on_grid [mx $x1]]
    set b [on_grid [mx $x2]]
    if {$a > $b} { lassign [list $b $a] a b }
    set c [on_grid [expr {min($y1, $y2)}]]
    set d [on_grid [expr {max($y1, $y2)}]]
    box ${a}um ${c}um ${b}um ${d}um
    paint $layer
}

# A cut between metal n and n + 1 in the kit's way: the lower metal gets its end cap north and south,
# the upper one east and west. Cuts 5 and 6 are TopVia1 (0.62 um region) and TopVia2 (1.9 um region).
proc via {n x1 y1 x2 y2} {
    rect via$n $x1 $y1 $x2 $y2
    if {$n == 5} {
        rect metal6 [expr {min($x1, $x2) - 0.32}] [expr {$y1 - 0.32}] [expr {max($x1, $x2) + 0.32}] [expr {$y2 + 0.32}]
        return
    }
    if {$n == 6} { return }
    set low [expr {$n}]
    set high [expr {$n + 1}]
    if {$n == 1} {
        rect metal1 [expr {min($x1, $x2) - 0.05}] [expr {$y1 - 0.005}] [expr {max($x1, $x2) + 0.05}] [expr {$y2 + 0.005}]
    } else {
        rect metal$low $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]
    }
    rect metal$high [expr {min($x1, $x2) - 0.045}] $y1 [expr {max($x1, $x2) + 0.045}] $y2
}

# A via on one of the current paths that tools/pa_wires.py models; the p side's are recorded
proc path_via {path n x1 y1 x2 y2} {
    if {$n == 4} { rect via4 $x1 $y1 $x2 $y2 } else { via $n $x1 $y1 $x2 $y2 }
    if {$::side eq "p"} { lappend ::geometry(vias,$path) [list $n [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]] }
}

proc dot {n x y} { via $n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc hwire {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# Kit devices

# New devices are generated apart, since Magic refuses a copy of a cell on top of another
set generated 0

proc device {name type total length fingers {cover 90}} {
    global dev
    box [expr {100 * [incr ::generated]}]um 0um [expr {100 * $::generated}]um 0um
    set extra {}
    if {[string match *hv* $type]} { set extra [list viasrc $cover viadrn $cover] }
    set finger [expr {double($total) / $fingers}]
    # Below 0.58 um the kit's source and drain vias crowd the gate pad, so we contact those by hand.
    if {$finger < 0.58} { set extra {viasrc 0 viadrn 0} }
    magic::gencell sg13g2::$type $name w $finger l $length nf $fingers guard 1 conn_gates 1 {*}$extra
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set base [string range $name 0 end-1]
    set dev($base,bw) [expr {$x2 - $x1}]
    set dev($base,bh) [expr {$y2 - $y1}]
    set dev($base,w) $finger
    set dev($base,nf) $fingers
    set dev($base,hv) [string match *hv* $type]
    set dev($base,bare) [expr {$finger < 0.58}]
    set dev($base,pitch) [expr {($dev($base,bw) - 1.94) / $fingers}]
    if {abs($dev($base,bh) - 2.1 - $finger) > 0.01 || $dev($base,pitch) < 0.3} {
        error "$name: the generator drew a box of $dev($base,bw) x $dev($base,bh) um, not the expected shape"
    }
}

# Both sides' instances of one device, centred on (x, y) in p-side coordinates
proc place {base x y} {
    global dev side
    set dev($base,x) $x
    set dev($base,y) $y
    foreach s {p n} {
        set side $s
        select cell $base$s
        set left [on_grid [expr {[mx $x] - $dev($base,bw) / 2.0}]]
        set bottom [on_grid [expr {$y - $dev($base,bh) / 2.0}]]
        move to ${left}um ${bottom}um
    }
    set side p
}

proc stripe {base k} {
    global dev
    return [expr {$dev($base,x) + ($k - $dev($base,nf) / 2.0) * $dev($base,pitch)}]
}

# Largest offset of a via2 centre from the device's centre line on its metal2 stripes
proc reach {base} {
    global dev
    set w $dev($base,w)
    if {$dev($base,hv)} {
        set half [expr {($w - 0.15) * 0.9 / 2.0 + 0.045}]
    } elseif {$w >= 0.58} {
        set half [expr {($w - 0.36) / 2.0 + 0.045}]
    } else {
        set half [expr {($w - 0.15) / 2.0 + 0.045}]
    }
    return [expr {$half - 0.145}]
}

# Centre of the gate bar or pad on metal2, above (1) or below (-1) the channel
proc gate_y {base dir} {
    global dev
    return [expr {$dev($base,y) + $dir * ($dev($base,w) / 2.0 + 0.22)}]
}

proc gate_edge {base dir} {
    global dev
    return [expr {$dev($base,y) + $dir * ($dev($base,w) / 2.0 + 0.075)}]
}

proc top {base} { global dev; return [expr {$dev($base,y) + $dev($base,bh) / 2.0}] }
proc bottom {base} { global dev; return [expr {$dev($base,y) - $dev($base,bh) / 2.0}] }

# An outer stripe tied to the guard ring with metal1, where source and body share a net
proc tie {base k} {
    global dev
    set x [stripe $base $k]
    set half [expr {$dev($base,w) / 2.0 - 0.07}]
    set inner [expr {$dev($base,bw) / 2.0 - 0.54}]
    set stripe_edge [expr {$dev($base,hv) ? 0.15 : 0.13}]
    if {$k == 0} {
        rect metal1 [expr {$dev($base,x) - $inner}] [expr {$dev($base,y) - $half}] [expr {$x - $stripe_edge}] [expr {$dev($base,y) + $half}]
    } else {
        rect metal1 [expr {$x + $stripe_edge}] [expr {$dev($base,y) - $half}] [expr {$dev($base,x) + $inner}] [expr {$dev($base,y) + $half}]
    }
}

# A one-finger gate pad on metal2 is under the minimum area until it is lengthened outward
proc pad_grow {base dir} {
    set edge [gate_edge $base $dir]
    vwire metal2 $::dev($base,x) $edge [expr {$edge + $dir * 0.725}] 0.2
}

# x of the gate contact of finger j
proc gate_x {base j} {
    global dev
    return [expr {$dev($base,x) + ($j + 0.5 - $dev($base,nf) / 2.0) * $dev($base,pitch)}]
}

# metal2 from the gate contacts of a to those of b, at x. A multi-finger device has one metal2 pad
# per finger, so the pads are first joined into a bar at their own height.
proc gate_strip {x a adir b bdir} {
    global dev
    vwire metal2 $x [gate_edge $a $adir] [gate_edge $b $bdir] 0.2
    foreach {base dir} [list $a $adir $b $bdir] {
        if {$dev($base,nf) > 1} {
            set e [gate_edge $base $dir]
            set x0 [expr {min([gate_x $base 0], $x) - 0.1}]
            set x1 [expr {max([gate_x $base [expr {$dev($base,nf) - 1}]], $x) + 0.1}]
            rect metal2 $x0 $e $x1 [expr {$e + $dir * 0.29}]
        }
    }
}

# Two narrow metal1 stubs from a guard ring to the rail above (1) or below (-1)
proc rail_stub {base dir} {
    global dev
    set ring [expr {$dev($base,y) + $dir * ($dev($base,bh) / 2.0 - 0.38)}]
    set reach_x [expr {$dev($base,bw) / 2.0 - 0.6}]
    foreach side_x [list -$reach_x $reach_x] {
        set x [expr {$dev($base,x) + $side_x}]
        rect metal1 [expr {$x - 0.125}] [expr {$ring - $dir * 0.1}] [expr {$x + 0.125}] [expr {$ring + $dir * 0.35}]
    }
}

# via2 plus via3 side by side, so that metal3 joins a stripe or bar to a metal4 jumper
proc lift {x y jx} {
    dot 2 $x $y
    dot 3 $jx $y
    hwire metal3 [expr {min($x, $jx) - 0.15}] [expr {max($x, $jx) + 0.15}] $y 0.3
}

# The inner stripe of a one-finger device to a jumper at jx, toward the channel (-1 down, 1 up);
# returns the height used
proc drain_lift {base dir jx} {
    global dev
    if {$dev($base,bare)} {
        lift_bare $base $dev($base,y) $jx
        return $dev($base,y)
    }
    set y [expr {$dev($base,y) + $dir * min([reach $base], 0.4)}]
    lift [stripe $base 1] $y $jx
    return $y
}

# The same from the inner stripe of a device without stripe vias. The via1 has its metal2 end caps
# east and west, which keeps metal2 0.21 um from the gate pads; metal2 then runs out over the ring.
proc lift_bare {base y jx} {
    set x [stripe $base 1]
    if {$jx < $x} { error "$base: a bare drain is lifted toward the inner side only" }
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.8}] [expr {$y + 0.1}]
    dot 2 [expr {$x + 0.7}] $y
    dot 3 $jx $y
    hwire metal3 [expr {min($x + 0.7, $jx) - 0.15}] [expr {max($x + 0.7, $jx) + 0.15}] $y 0.3
}

# Floorplan of the unit cell, from the generated devices. Rows bottom up: E (pmos under the vdd
# rail), D (pmos on it), channel X (carrier row lines and local tracks), C (nmos under the vss
# rail), B (switch and pre-charge on it), A (cascode), then the vcas line. Columns of rows C, D and
# E, outer to inner: a driver, c lo gate, b enable, d first delay inverter, e second one.

proc floorplan {} {
    global dev fp
    foreach var {tree_width tree_pitch tree_gap band_width band_pitch line_width track_width track_space rail_height
                 vcas_height vpre_height loadcap_side} { set $var [set ::$var] }

    # The carrier tree's tracks pair in phase, lop with prp and lon with prn, and the two pairs keep
    # tree_gap apart, since lines in antiphase load each other twice over.
    set fp(inner) [expr {($tree_gap + $tree_width) / 2.0}]
    set fp(outer) [expr {$fp(inner) + $tree_pitch}]
    set fp(tree_half) [expr {$fp(outer) + $tree_width / 2.0}]
    set fp(band,vdd) [expr {$fp(tree_half) + $track_space + $band_width / 2.0}]
    set fp(band,vpre) [expr {$fp(band,vdd) + $band_pitch}]
    set fp(band,vcas) [expr {$fp(band,vpre) + $band_pitch}]
    set fp(side0) [expr {$fp(band,vcas) + $band_width / 2.0 + $track_space}]
    set x $fp(side0)
    foreach {col members} {a {m5 m6} c {m2 m3} b {m1 m4 m14} d {m10 m11} e {m12 m13}} {
        set width 0
        foreach m $members { set width [expr {max($width, $dev($m,bw))}] }
        set fp(col,$col) [expr {$x + $width / 2.0}]
        set fp(colw,$col) $width
        foreach m $members { set dev($m,x) $fp(col,$col) }
        set x [expr {$x + $width}]
    }
    set fp(side1) $x
    set fp(stack) [expr {$fp(tree_half) + 0.6}]
    set fp(plate) [expr {$loadcap_side + 1.2}]
    set fp(centre) [on_grid [expr {$fp(side1) + max($fp(stack) + 1.6, 0.3 + $fp(plate)) + 0.3}]]
    set fp(width) [expr {2.0 * $fp(centre)}]
    set ::centre $fp(centre)
    set dev(m7,x) [expr {($fp(side0) + $fp(side1)) / 2.0}]
    set dev(m8,x) $dev(m7,x)
    set dev(m9,x) [expr {$fp(side0) + $dev(m9,bw) / 2.0}]
    if {$dev(m8,x) - $dev(m8,bw) / 2.0 - $dev(m9,x) - $dev(m9,bw) / 2.0 < 0.6} {
        error "the pre-charge pmos does not fit beside the switch"
    }

    # rows E and D on the vdd rail, then channel X. A guard ring stays 0.3 um off its rail and is
    # joined to it by narrow stubs, since wide metal1 must keep 0.22 um from the gate bar inside.
    set rail $rail_height
    set hang 0.08
    set tallest 0
    foreach m {m14 m10 m12} { set tallest [expr {max($tallest, $dev($m,bh))}] }
    set fp(r2) [expr {0.4 + $tallest - $hang}]
    foreach m {m14 m10 m12} { set dev($m,y) [expr {$fp(r2) + $hang - $dev($m,bh) / 2.0}] }
    foreach m {m5 m2 m1} { set dev($m,y) [expr {$fp(r2) + $rail - $hang + $dev($m,bh) / 2.0}] }
    set low 0
    foreach m {m5 m2 m1} {
        set low [expr {max($low, $dev($m,y) + [reach $m] + 0.25 + $track_space)}]
    }
    # Carrier lines sit a tree track apart, so that the tree's horizontal tracks half a cell above
    # them clear each other, and in phase pairs with lop and lon outermost, so that the two see
    # alike neighbours. The local track and the enable line, midway, part the pairs.
    set pair [expr {max($tree_width + $track_space, $line_width + $track_space)}]
    set split [expr {max($tree_width + $tree_gap, $line_width + 2.0 * $track_width + 3.0 * $track_space)}]
    set fp(channel0) $low
    set fp(track,lop) [expr {$low + $line_width / 2.0}]
    set fp(track,prp) [expr {$fp(track,lop) + $pair}]
    set fp(track,prn) [expr {$fp(track,prp) + $split}]
    set fp(track,lon) [expr {$fp(track,prn) + $pair}]
    set fp(track,local) [expr {$fp(track,prp) + $line_width / 2.0 + $track_space + $track_width / 2.0}]
    set fp(track,en) [expr {($fp(track,prp) + $fp(track,prn)) / 2.0}]
    set fp(channel1) [expr {$fp(track,lon) + $line_width / 2.0}]

    # rows C and B on the vss rail
    set r1 0
    foreach m {m6 m3 m4 m11 m13} {
        set need [expr {$fp(channel1) + $track_space + 0.25 + [reach $m]}]
        set r1 [expr {max($r1, $need + $dev($m,bh) / 2.0 - $hang)}]
    }
    foreach {c d} {m6 m5 m3 m2 m4 m1} {
        set r1 [expr {max($r1, $dev($d,y) + $dev($d,bh) / 2.0 + 0.3 + $dev($c,bh) - $hang)}]
    }
    set fp(r1) $r1
    foreach m {m6 m3 m4 m11 m13} { set dev($m,y) [expr {$r1 + $hang - $dev($m,bh) / 2.0}] }
    set dev(m8,y) [expr {$r1 + $rail - $hang + $dev(m8,bh) / 2.0}]
    set dev(m9,y) [expr {max($dev(m8,y) + ($dev(m8,bh) - $dev(m9,bh)) / 2.0, $r1 + $rail - 0.1 + $dev(m9,bh) / 2.0)}]
    set y8 $dev(m8,y)
    set fp(vpre) [expr {$y8 + 2.75 + $vpre_height / 2.0}]

    # Row A. The tree's horizontal tracks lie half a cell above the carrier lines, between the vpre
    # line and the cascode's drain stack, so the gap under the cascode grows until they fit.
    set gap 0.6
    for {set i 0} {$i < 40} {incr i} {
        set bottom7 [expr {max($dev(m8,y) + $dev(m8,bh) / 2.0, $dev(m9,y) + $dev(m9,bh) / 2.0) + $gap}]
        set dev(m7,y) [expr {$bottom7 + $dev(m7,bh) / 2.0}]
        set height [on_grid [expr {$dev(m7,y) + $dev(m7,bh) / 2.0 + 0.2}]]
        set free0 [expr {$fp(vpre) + $vpre_height / 2.0 + 0.3}]
        set free1 [expr {$dev(m7,y) + $dev(m7,w) / 2.0 - $::drain_clearance - 0.8 - 0.3}]
        set band0 [expr {$fp(track,lop) + $height / 2.0 - $tree_width / 2.0}]
        set band1 [expr {$fp(track,lon) + $height / 2.0 + $tree_width / 2.0}]
        if {$band0 >= $free0 && $band1 <= $free1} { break }
        set gap [expr {$gap + max(0.1, 2.0 * max($free0 - $band0, $band1 - $free1))}]
    }
    set fp(height) $height
    set fp(vcas) [expr {$dev(m7,y) + $dev(m7,w) / 2.0 + $vcas_height / 2.0}]

    # vss stack and the load capacitor
    set fp(sx) [expr {$fp(centre) - $fp(stack)}]
    set fp(load) [expr {$dev(m14,y) - min([reach m14], 0.9)}]
    set dev(c1,x) [expr {$fp(centre) - 0.3 - $fp(plate) / 2.0}]
    set dev(c1,y) [expr {$fp(load) + 0.9 + $fp(plate) / 2.0}]
    set fp(island) [expr {$dev(c1,y) + $fp(plate) / 2.0 + 0.6}]
    set fp(riser) [expr {$fp(centre) - $fp(stack) - 0.1}]

    # Room above the load capacitor for two more MIMs of a side, each with its own landing
    set fp(room) [expr {$dev(m8,y) - 0.2 - 0.3 - ($fp(island) + 0.94 + $::strap_space)}]
    if {$fp(room) < 2.0 * ($::sparecap_side + 1.2 + 2.2)} {
        error "the centre channel keeps [format %.1f $fp(room)] um for the two spare MIMs of a side"
    }

    # TopMetal1 drain strap: clear of the vss stack's pad and of the capacitor's top plate
    set fp(strap0) [expr {$dev(m7,x) - $dev(m7,bw) / 2.0 + 0.2}]
    set fp(strap1) [expr {min($fp(centre) - $fp(stack) - 1.6, $dev(c1,x) - 0.97) - $::strap_space}]
}

proc capacitor {name side_length} {
    box [expr {100 * [incr ::generated]}]um 0um [expr {100 * $::generated}]um 0um
    magic::gencell sg13g2::cap_cmim $name w $side_length l $side_length
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set ::dev([string range $name 0 end-1],bw) [expr {$x2 - $x1}]
    set ::dev([string range $name 0 end-1],bh) [expr {$y2 - $y1}]
}

# Shared lines of a row of cells: rails, vcas and vpre lines, margin lines, vss strap
proc draw_lines {} {
    global fp dev side
    set width $fp(width)
    set height $fp(height)
    hwire metal1 0 $width [expr {$fp(r1) + $::rail_height / 2.0}] $::rail_height
    hwire metal1 0 $width [expr {$fp(r2) + $::rail_height / 2.0}] $::rail_height
    hwire metal3 0 $width $fp(vcas) $::vcas_height
    hwire metal5 0 $width $fp(vpre) $::vpre_height
    rect metal7 [expr {$fp(centre) - $::vss_strap_half}] 0 [expr {$fp(centre) + $::vss_strap_half}] $height
    foreach s {p n} {
        set side $s
        foreach net {vdd vpre vcas} { vwire metal4 $fp(band,$net) 0 $height $::band_width }
        dot 3 $fp(band,vcas) $fp(vcas)
        via 4 [expr {$fp(band,vpre) - 0.1}] [expr {$fp(vpre) - 0.1}] [expr {$fp(band,vpre) + 0.1}] [expr {$fp(vpre) + 0.1}]
        # vdd rail to its margin line
        set b $fp(band,vdd)
        set y [expr {$fp(r2) + $::rail_height / 2.0}]
        dot 1 [expr {$b + 1.2}] $y
        dot 2 [expr {$b + 0.65}] $y
        dot 3 $b $y
        hwire metal2 [expr {$b + 0.55}] [expr {$b + 1.3}] $y 0.3
        hwire metal3 [expr {$b - 0.15}] [expr {$b + 0.8}] $y 0.3
    }
    set side p
}

# vss bar to TopMetal2 at the centre stack, and to the vss rail below it. The vias of one level
# never overlap those of the next, as Magic keeps one contact type per plane.
proc draw_stack {{dummy 0}} {
    global fp dev
    set x $fp(sx)
    set y8 $dev(m8,y)
    set r1 $fp(r1)
    set left [expr {$x - 1.6}]
    set right [expr {$x + 0.3}]
    rect metal3 [expr {[stripe m8 0] - 0.15}] [expr {$y8 - 0.87}] $right [expr {$y8 - 0.15}]
    rect metal3 $left [expr {$r1 + 0.6}] $right [expr {$y8 - 0.15}]
    foreach dx {-1.2 -0.6 0.0} {
        dot 1 [expr {$x + $dx}] [expr {$r1 + 0.3}]
        dot 2 [expr {$x + $dx}] [expr {$r1 + 0.85}]
        vwire metal2 [expr {$x + $dx}] [expr {$r1 + 0.15}] [expr {$r1 + 1.0}] 0.2
    }
    set path [expr {$dummy ? "dummy" : "vss"}]
    path_via $path 3 [expr {$left + 0.15}] [expr {$r1 + 1.25}] [expr {$right - 0.15}] [expr {$y8 - 0.3}]
    rect metal4 $left [expr {$r1 + 1.15}] $right [expr {$y8 + 0.6}]
    path_via $path 4 [expr {$left + 0.15}] [expr {$y8 - 0.12}] [expr {$right - 0.15}] [expr {$y8 + 0.5}]
    rect metal5 $left [expr {$y8 - 0.2}] $right [expr {$y8 + 2.45}]
    path_via $path 5 [expr {$x - 1.28}] [expr {$y8 + 0.7}] [expr {$x + 0.28}] [expr {$y8 + 2.3}]
    rect metal6 $left [expr {$y8 + 0.38}] [expr {$x + 0.6}] [expr {$y8 + 6.65}]
    path_via $path 6 [expr {$x - 1.3}] [expr {$y8 + 2.7}] [expr {$x + 0.6}] [expr {$y8 + 6.56}]
    set ::geometry(vss_tap) [expr {$y8 + 4.6}]
}

# One side of the unit cell, in p-side coordinates
proc wire_side {} {
    global fp dev side
    set lo [expr {$side eq "p" ? "lop" : "lon"}]
    set pr [expr {$side eq "p" ? "prp" : "prn"}]
    set y7 $dev(m7,y)
    set y8 $dev(m8,y)
    set y9 $dev(m9,y)
    set w7 $dev(m7,w)
    set n7 $dev(m7,nf)
    set n8 $dev(m8,nf)

    # ties of sources to bodies, bodies to rails
    foreach m {m14 m10 m12 m6 m3 m4 m11 m13} { rail_stub $m 1 }
    foreach m {m5 m2 m1 m8} { rail_stub $m -1 }
    foreach {m k} {m8 0 m6 0 m4 1 m11 0 m13 0 m5 0 m2 0 m1 1 m14 0 m10 0 m12 0} { tie $m $k }
    foreach m {m8 m6 m5 m14} { tie $m $dev($m,nf) }
    foreach {m dir} {m3 1 m2 -1 m4 1 m11 1 m10 -1 m13 1 m12 -1 m9 -1 m9 1} { pad_grow $m $dir }

    # Cascode drain: metal2 and metal3 over the upper half of its own stripes only, since drain and
    # source plates across all stripes faced each other. The fingers rise into a metal4 and metal5
    # band kept clear of the vcas line, and the band reaches the TopMetal1 strap.
    set s0 [expr {[stripe m7 0] - 0.15}]
    set s1 [expr {[stripe m7 $n7] + 0.15}]
    set top4 [expr {$y7 + $w7 / 2.0 - $::drain_clearance}]
    set p0 [expr {$top4 - 0.8}]
    for {set k 1} {$k < $n7} {incr k 2} {
        set x [stripe m7 $k]
        rect metal3 [expr {$x - 0.15}] [expr {$y7 + 0.25}] [expr {$x + 0.15}] $top4
        path_via drain 2 [expr {$x - 0.1}] [expr {$y7 + 0.35}] [expr {$x + 0.1}] [expr {$p0 - 0.05}]
        path_via drain 1 [expr {$x - 0.1}] $p0 [expr {$x + 0.1}] [expr {$y7 + [reach m7]}]
        rect metal2 [expr {$x - 0.145}] [expr {$y7 + 0.3}] [expr {$x + 0.145}] [expr {$y7 + [reach m7]}]
        path_via drain 3 [expr {$x - 0.1}] [expr {$p0 + 0.1}] [expr {$x + 0.1}] [expr {$top4 - 0.1}]
    }
    for {set k 2} {$k < $n7} {incr k 2} {
        set x [stripe m7 $k]
        path_via drain 4 [expr {$x - 0.3}] [expr {$p0 + 0.09}] [expr {$x + 0.3}] [expr {$top4 - 0.09}]
    }
    rect metal4 $s0 $p0 $s1 $top4
    rect metal5 $s0 $p0 $s1 $top4
    for {set k 1} {$k < $n7} {incr k 2} {
        set x [stripe m7 $k]
        if {$x - 0.31 >= $fp(strap0) + 0.1 && $x + 0.31 <= $fp(strap1) - 0.1} {
            path_via drain 5 [expr {$x - 0.31}] [expr {$p0 + 0.09}] [expr {$x + 0.31}] [expr {$p0 + 0.71}]
        }
    }
    rect metal6 $fp(strap0) 0 $fp(strap1) $fp(height)
    set ::geometry(drain_tap) [expr {$p0 + 0.4}]
    via 2 [stripe m7 0] [expr {[gate_y m7 1] - 0.1}] [stripe m7 $n7] [expr {[gate_y m7 1] + 0.1}]

    # source over the lower half of its own stripes, down to the switch drains and pre-charge drain
    set m8_0 [expr {[stripe m8 0] - 0.15}]
    set m8_1 [expr {[stripe m8 $n8] + 0.15}]
    set foot [expr {$y7 - $w7 / 2.0 + 0.3}]
    rect metal3 $s0 [expr {$foot - 0.4}] $s1 $foot
    rect metal3 $m8_0 [expr {$y8 + 0.15}] $m8_1 $foot
    for {set k 0} {$k <= $n7} {incr k 2} {
        set x [stripe m7 $k]
        rect metal3 [expr {$x - 0.15}] $foot [expr {$x + 0.15}] [expr {$y7 - 0.25}]
        via 1 [expr {$x - 0.1}] [expr {$y7 - [reach m7]}] [expr {$x + 0.1}] [expr {$y7 - 1.3}]
        via 2 [expr {$x - 0.1}] [expr {$y7 - 1.25}] [expr {$x + 0.1}] [expr {$y7 - 0.35}]
        rect metal2 [expr {$x - 0.145}] [expr {$y7 - [reach m7]}] [expr {$x + 0.145}] [expr {$y7 - 0.3}]
    }
    set r8 [expr {[reach m8] + 0.1}]
    for {set k 1} {$k < $n8} {incr k 2} {
        set x [stripe m8 $k]
        via 2 [expr {$x - 0.1}] [expr {$y8 + 0.2}] [expr {$x + 0.1}] [expr {$y8 + $r8}]
    }
    set yc [expr {$y8 + 0.45}]
    if {abs($yc - $y9) > [reach m9]} { error "the pre-charge drain is out of reach of the source plate" }
    rect metal3 [expr {[stripe m9 1] - 0.15}] [expr {$y8 + 0.15}] $m8_0 [expr {$y8 + 0.75}]
    dot 2 [stripe m9 1] $yc
    set ::probe(source) [list metal3 [expr {[stripe m9 1] + 0.5}] $yc]

    # switch sources to the vss bar; cascode body to the switch's
    for {set k 0} {$k <= $n8} {incr k 2} {
        set x [stripe m8 $k]
        path_via vss 2 [expr {$x - 0.1}] [expr {$y8 - $r8}] [expr {$x + 0.1}] [expr {$y8 - 0.2}]
    }
    set ::geometry(vss_bar) [list [expr {$fp(sx) - $dev(m8,x)}] 0.72]
    set bx [expr {$dev(m8,x) + $dev(m8,bw) / 2.0 - 0.7}]
    rect metal1 [expr {$bx - 0.15}] [expr {$y8 + $dev(m8,bh) / 2.0 - 0.5}] [expr {$bx + 0.15}] [expr {$y7 - $dev(m7,bh) / 2.0 + 0.5}]
    draw_stack

    # gatep: driver drains up to the switch's gate bar
    set xr [expr {$fp(col,a) + $fp(colw,a) / 2.0 - 0.35}]
    set t5 [expr {$dev(m5,y) + min([reach m5], 0.8)}]
    for {set k 1} {$k < $dev(m5,nf)} {incr k 2} { dot 2 [stripe m5 $k] $t5 }
    hwire metal3 [expr {[stripe m5 1] - 0.15}] [expr {$xr + 0.15}] $t5 0.3
    dot 3 $xr $t5
    set t6 [expr {$dev(m6,y) - min([reach m6], 0.8)}]
    for {set k 1} {$k < $dev(m6,nf)} {incr k 2} { dot 2 [stripe m6 $k] $t6 }
    hwire metal3 [expr {[stripe m6 1] - 0.15}] [expr {$xr + 0.15}] $t6 0.3
    dot 3 $xr $t6
    # The switch's fingers share a metal1 gate bar, so the driver meets it at its outer end only
    set gb [gate_y m8 -1]
    via 2 [expr {[gate_x m8 0] - 0.1}] [expr {$gb - 0.1}] [expr {[gate_x m8 1] + 0.1}] [expr {$gb + 0.1}]
    hwire metal3 [expr {$xr - 0.15}] [expr {[gate_x m8 1] + 0.15}] $gb 0.2
    dot 3 $xr $gb
    vwire metal4 $xr [expr {$t5 - 0.15}] [expr {$gb + 0.15}] $::jumper_width
    set ::probe(gate) [list metal3 [expr {($xr + [stripe m8 0]) / 2.0}] $gb]
    # sources of the driver pmos
    set b5 [expr {$dev(m5,y) - min([reach m5], 0.8)}]
    for {set k 0} {$k <= $dev(m5,nf)} {incr k 2} { dot 2 [stripe m5 $k] $b5 }
    hwire metal3 [expr {[stripe m5 0] - 0.15}] [expr {[stripe m5 $dev(m5,nf)] + 0.15}] $b5 0.3

    # one well for the pmos rows
    set wb [expr {min([bottom m14], [bottom m10], [bottom m12])}]
    set wt [expr {max([top m5], [top m2], [top m1])}]
    rect nwell $fp(side0) $wb $fp(side1) $wt

    # driver gate from the NAND
    set xa [gate_x m6 0]
    gate_strip $xa m5 1 m6 -1
    dot 2 $xa $fp(track,local)
    set t3 [expr {$dev(m3,y) - min([reach m3], 0.6)}]
    set jn [expr {[stripe m3 0] - 0.35}]
    lift [stripe m3 0] $t3 $jn
    set t2 [expr {$dev(m2,y) + min([reach m2], 0.6)}]
    dot 2 [stripe m2 1] $t2
    dot 2 [stripe m1 0] $t2
    dot 3 $jn $t2
    hwire metal3 [expr {$jn - 0.15}] [expr {[stripe m1 0] + 0.15}] $t2 0.3
    vwire metal4 $jn [expr {$t2 - 0.15}] [expr {$t3 + 0.15}] $::jumper_width
    dot 3 $jn $fp(track,local)
    hwire metal3 [expr {$xa - 0.15}] [expr {$jn + 0.15}] $fp(track,local) $::track_width
    set ::probe(nand) [list metal3 [expr {($xa + $jn) / 2.0}] $fp(track,local)]
    # stack node of the NAND
    set u3 [expr {$dev(m3,y) + min([reach m3], 0.6)}]
    dot 2 [stripe m3 1] $u3
    dot 2 [stripe m4 0] $u3
    hwire metal3 [expr {[stripe m3 1] - 0.15}] [expr {[stripe m4 0] + 0.15}] $u3 0.3
    set ::probe(stack) [list metal3 [expr {([stripe m3 1] + [stripe m4 0]) / 2.0}] $u3]

    # lo, enable and pr gates
    gate_strip $fp(col,c) m2 1 m3 -1
    dot 2 $fp(col,c) $fp(track,$lo)
    gate_strip $fp(col,b) m1 1 m4 -1
    gate_strip $fp(col,b) m14 1 m1 -1
    dot 2 $fp(col,b) $fp(track,en)
    hwire metal3 [expr {$fp(col,b) - 0.3}] $fp(centre) $fp(track,en) $::track_width
    gate_strip $fp(col,d) m10 1 m11 -1
    dot 2 $fp(col,d) $fp(track,$pr)

    # first delay inverter output to the second one's gate
    set jp [expr {[stripe m11 1] + 0.35}]
    set t11 [drain_lift m11 -1 $jp]
    set t10 [drain_lift m10 1 $jp]
    vwire metal4 $jp [expr {$t10 - 0.15}] [expr {$t11 + 0.15}] $::jumper_width
    dot 3 $jp $fp(track,local)
    hwire metal3 [expr {$jp - 0.15}] [expr {$fp(col,e) + 0.15}] $fp(track,local) $::track_width
    set ::probe(preb) [list metal3 [expr {($jp + $fp(col,e)) / 2.0}] $fp(track,local)]
    gate_strip $fp(col,e) m12 1 m13 -1
    dot 2 $fp(col,e) $fp(track,local)

    # second delay inverter output to the pre-charge gate
    set jg [expr {[stripe m13 1] + 0.35}]
    set t13 [drain_lift m13 -1 $jg]
    set t12 [drain_lift m12 1 $jg]
    set yg [gate_y m9 1]
    vwire metal4 $jg [expr {$t12 - 0.15}] [expr {$yg + 0.15}] $::jumper_width
    hwire metal4 [expr {$dev(m9,x) + 0.5}] [expr {$jg + 0.15}] $yg $::jumper_width
    set ::probe(preg) [list metal4 [expr {($dev(m9,x) + $jg) / 2.0}] $yg]
    lift $dev(m9,x) $yg [expr {$dev(m9,x) + 0.5}]

    # pre-charge source to vpre, body to vdd
    set yv [expr {$y9 - min([reach m9], 0.5)}]
    dot 2 [stripe m9 0] $yv
    hwire metal3 [expr {$fp(band,vpre) - 0.15}] [expr {[stripe m9 0] + 0.15}] $yv 0.3
    dot 3 $fp(band,vpre) $yv
    set yb [expr {$y9 + 0.5}]
    set b $fp(band,vdd)
    rect metal1 [expr {$b + 1.0}] [expr {$yb - 0.2}] [expr {$dev(m9,x) - $dev(m9,bw) / 2.0 + 0.6}] [expr {$yb + 0.2}]
    dot 1 [expr {$b + 1.2}] $yb
    dot 2 [expr {$b + 0.65}] $yb
    dot 3 $b $yb
    hwire metal2 [expr {$b + 0.55}] [expr {$b + 1.3}] $yb 0.3
    hwire metal3 [expr {$b - 0.15}] [expr {$b + 0.8}] $yb 0.3

    # carrier load: drain to the capacitor's bottom plate, top plate to lo
    set yl $fp(load)
    dot 2 [stripe m14 1] $yl
    set xl $fp(riser)
    hwire metal3 [expr {[stripe m14 1] - 0.15}] [expr {$xl + 0.15}] $yl 0.3
    set ::probe(load) [list metal3 [expr {([stripe m14 1] + $xl) / 2.0}] $yl]
    dot 3 $xl $yl
    rect metal4 [expr {$xl - 0.15}] [expr {$yl - 0.15}] [expr {$xl + 0.15}] [expr {$yl + 0.65}]
    dot 4 $xl [expr {$yl + 0.5}]
    rect metal5 [expr {$xl - 0.31}] [expr {$yl + 0.25}] [expr {$xl + 0.31}] [expr {$dev(c1,y) - $::fp(plate) / 2.0 + 0.2}]
    set cx $dev(c1,x)
    set yi $fp(island)
    rect metal5 [expr {$xl - 0.25}] $yi [expr {$cx + 0.35}] [expr {$yi + 0.62}]
    via 5 [expr {$cx - 0.27}] $yi [expr {$cx + 0.35}] [expr {$yi + 0.62}]
    rect metal6 [expr {$cx - 0.97}] [expr {$dev(c1,y) - 0.97}] [expr {$cx + 0.97}] [expr {$yi + 0.94}]
    dot 4 $xl [expr {$yi + 0.31}]
    vwire metal4 $xl [expr {$yi + 0.1}] [expr {$fp(track,$lo) + 0.25}] $::jumper_width
    dot 3 $xl $fp(track,$lo)
}

proc place_all {bases} {
    global dev
    foreach base $bases { place $base $dev($base,x) $dev($base,y) }
}

proc build_unit {} {
    global dev fp side
    foreach var {cascode switch drivep driven nandp nandn pre delayp1 delayn1 delayp2 delayn2 load} {
        foreach part {w l nf} { set ${var}_$part [set ::${var}_$part] }
    }
    load pa_unit
    # The cascode gets its via1 by hand, over the upper half of the drain stripes and the lower half
    # of the source stripes, so that its drain and source never run side by side on metal2.
    foreach s {p n} { device m7$s sg13_hv_nmos $cascode_w $cascode_l $cascode_nf 0 }
    foreach {base type total length fingers} [list \
        m8 sg13_lv_nmos $switch_w $switch_l $switch_nf \
        m5 sg13_lv_pmos $drivep_w $drivep_l $drivep_nf  m6 sg13_lv_nmos $driven_w $driven_l $driven_nf \
        m1 sg13_lv_pmos $nandp_w $nandp_l $nandp_nf  m2 sg13_lv_pmos $nandp_w $nandp_l $nandp_nf \
        m3 sg13_lv_nmos $nandn_w $nandn_l $nandn_nf  m4 sg13_lv_nmos $nandn_w $nandn_l $nandn_nf \
        m9 sg13_lv_pmos $pre_w $pre_l $pre_nf  m10 sg13_lv_pmos $delayp1_w $delayp1_l $delayp1_nf \
        m11 sg13_lv_nmos $delayn1_w $delayn1_l $delayn1_nf  m12 sg13_lv_pmos $delayp2_w $delayp2_l $delayp2_nf \
        m13 sg13_lv_nmos $delayn2_w $delayn2_l $delayn2_nf  m14 sg13_lv_pmos $load_w $load_l $load_nf] {
        foreach s {p n} { device $base$s $type $total $length $fingers }
    }
    foreach s {p n} { capacitor c1$s $::loadcap_side }
    floorplan
    place_all {m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 c1}
    foreach s {p n} {
        set side $s
        wire_side
    }
    set side p
    draw_lines

    # Row lines from the side's first gate to its tree leaf, since the tree reaches every cell
    foreach {p n col offset} [list lop lon c $fp(inner) prp prn d $fp(outer)] {
        foreach s {p n} {
            set side $s
            hwire metal3 [expr {$fp(col,$col) - 0.25}] [expr {$fp(centre) - $offset + $::twig_width / 2.0 + 0.1}] $fp(track,[set $s]) $::line_width
        }
    }
    set side p
}

# Dummy: the cascode and the switch of each side, every terminal on vss
proc build_dummy {} {
    global dev fp side
    load pa_dummy
    foreach {base type total length fingers} [list m7 sg13_hv_nmos $::cascode_w $::cascode_l $::cascode_nf \
                                                   m8 sg13_lv_nmos $::switch_w $::switch_l $::switch_nf] {
        foreach s {p n} { device $base$s $type $total $length $fingers }
    }
    place_all {m7 m8}
    foreach s {p n} {
        set side $s
        set y7 $dev(m7,y)
        set y8 $dev(m8,y)
        tie m8 0
        tie m8 $dev(m8,nf)
        rail_stub m8 -1
        set bx [expr {$dev(m8,x) + $dev(m8,bw) / 2.0 - 0.7}]
        rect metal1 [expr {$bx - 0.15}] [expr {$y8 + $dev(m8,bh) / 2.0 - 0.5}] [expr {$bx + 0.15}] [expr {$y7 - $dev(m7,bh) / 2.0 + 0.5}]
        rect metal3 [expr {[stripe m7 0] - 0.15}] [expr {[gate_y m8 -1] - 0.15}] [expr {[stripe m7 $dev(m7,nf)] + 0.15}] [expr {$y7 + $dev(m7,w) / 2.0 - 0.3}]
        foreach m {m7 m8} {
            set r [reach $m]
            for {set k 0} {$k <= $dev($m,nf)} {incr k} {
                set x [stripe $m $k]
                via 2 [expr {$x - 0.1}] [expr {$dev($m,y) - $r - 0.1}] [expr {$x + 0.1}] [expr {$dev($m,y) + $r + 0.1}]
            }
            set g [gate_y $m -1]
            via 2 [stripe $m 0] [expr {$g - 0.1}] [stripe $m $dev($m,nf)] [expr {$g + 0.1}]
        }
        draw_stack 1
    }
    set side p
    draw_lines
}

# The array

proc read_table {path} {
    set handle [open $path]
    set cells {}
    foreach line [split [read $handle] "\n"] {
        if {$line eq "" || [string match "#*" $line] || [string match "name,*" $line]} { continue }
        lassign [split $line ","] name bit row column
        lappend cells [list $name $bit $row $column]
    }
    close $handle
    if {[llength $cells] != $::rows * $::columns} { error "$path places [llength $cells] cells, not [expr {$::rows * $::columns}]" }
    return $cells
}

proc label_port {text layer x y index} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $text c $layer
    select clear
    box [on_grid [expr {$x - 0.05}]]um [on_grid [expr {$y - 0.05}]]um [on_grid [expr {$x + 0.05}]]um [on_grid [expr {$y + 0.05}]]um
    select area label
    port make $index
    select clear
}

# An H-tree over the cells from column c0 and row r0: leaves on the carrier row lines, horizontal
# segments on metal5 and vertical ones on metal4. The three levels nearest the leaves carry an
# eighth of the current or less and are drawn narrower, to keep the lines' capacitance down.
# Returns the node, the kind of segment under it and that segment's width.
proc htree {net c0 r0 nc nr} {
    global fp tree
    set tw [expr {$nc * $nr >= 16 ? $::tree_width : $::twig_width}]
    if {$nc == 1 && $nr == 1} {
        set x [expr {($c0 + 1) * $fp(width) + $fp(centre) + $tree(offset,$net)}]
        set y [expr {($r0 + 1) * $fp(height) + $fp(track,$net)}]
        return [list $x $y leaf 0]
    }
    if {$nc >= $nr} {
        lassign [htree $net $c0 $r0 [expr {$nc / 2}] $nr] xa ya kind cw
        lassign [htree $net [expr {$c0 + $nc / 2}] $r0 [expr {$nc / 2}] $nr] xb yb
        hwire metal5 [expr {$xa - $cw / 2.0}] [expr {$xb + $cw / 2.0}] $ya $tw
        foreach x [list $xa $xb] { rect via4 [expr {$x - $cw / 2.0}] [expr {$ya - $tw / 2.0}] [expr {$x + $cw / 2.0}] [expr {$ya + $tw / 2.0}] }
        set tree(level,$net,$nc,$nr) [list [expr {$xb - $xa}] $tw]
        return [list [expr {($xa + $xb) / 2.0}] $ya h $tw]
    }
    lassign [htree $net $c0 $r0 $nc [expr {$nr / 2}]] xa ya kind cw
    lassign [htree $net $c0 [expr {$r0 + $nr / 2}] $nc [expr {$nr / 2}]] xb yb
    if {$kind eq "leaf"} {
        foreach y [list $ya $yb] {
            rect via3 [expr {$xa - $tw / 2.0}] [expr {$y - $::line_width / 2.0}] [expr {$xa + $tw / 2.0}] [expr {$y + $::line_width / 2.0}]
        }
        set end [expr {$::line_width / 2.0}]
    } else {
        foreach y [list $ya $yb] { rect via4 [expr {$xa - $tw / 2.0}] [expr {$y - $cw / 2.0}] [expr {$xa + $tw / 2.0}] [expr {$y + $cw / 2.0}] }
        set end [expr {$cw / 2.0}]
    }
    vwire metal4 $xa [expr {$ya - $end}] [expr {$yb + $end}] $tw
    set tree(level,$net,$nc,$nr) [list [expr {$yb - $ya}] $tw]
    return [list $xa [expr {($ya + $yb) / 2.0}] v $tw]
}

proc build_array {} {
    global fp dev side tree geometry
    set side p
    set width $fp(width)
    set height $fp(height)
    set cells [read_table $::table]
    load pa_array

    # unit cells in the table's places, dummies around them
    set grid [expr {$::rows + 2}]
    for {set gy 0} {$gy < $grid} {incr gy} {
        for {set gx 0} {$gx < [expr {$::columns + 2}]} {incr gx} {
            set core [expr {$gy > 0 && $gy <= $::rows && $gx > 0 && $gx <= $::columns}]
            box [expr {$gx * $width}]um [expr {$gy * $height}]um [expr {$gx * $width}]um [expr {$gy * $height}]um
            getcell [expr {$core ? "pa_unit" : "pa_dummy"}]
            identify [expr {$core ? "xr[expr {$gy - 1}]c[expr {$gx - 1}]" : "dummy_${gy}_$gx"}]
        }
    }

    # Inner nets that the benches probe carry their schematic names, so the extracted netlist
    # answers v(x.xr0c0.gatep) as it does on the schematic. Magic ties a label to paint of its own
    # cell only, so a 0.2 um square of the wire's own layer goes under each.
    foreach entry $cells {
        lassign $entry name bit row column
        set x0 [expr {($column + 1) * $width}]
        set y0 [expr {($row + 1) * $height}]
        foreach net {gate source nand stack preg preb load} {
            lassign $::probe($net) layer x y
            foreach s {p n} {
                set at [expr {$x0 + ($s eq "p" ? $x : 2.0 * $fp(centre) - $x)}]
                rect $layer [expr {$at - 0.1}] [expr {$y0 + $y - 0.1}] [expr {$at + 0.1}] [expr {$y0 + $y + 0.1}]
                box [on_grid $at]um [on_grid [expr {$y0 + $y}]]um [on_grid $at]um [on_grid [expr {$y0 + $y}]]um
                label xr${row}c${column}_$net$s c $layer
            }
        }
    }

    # below the array: vdd, vpre and vcas collectors on metal5 over the vss trunk on TopMetal1
    set right [expr {($::columns + 2) * $width}]
    set collector $::collector_width
    set pitch [expr {$collector + $::collector_space}]
    foreach net {vcas vpre vdd} k {0 1 2} {
        set yc($net) [expr {-$::collector_space - $collector / 2.0 - $k * $pitch}]
        hwire metal5 0 $right $yc($net) $collector
        for {set gx 0} {$gx < $::columns + 2} {incr gx} {
            foreach x [list [expr {$gx * $width + $fp(band,$net)}] [expr {($gx + 1) * $width - $fp(band,$net)}]] {
                vwire metal4 $x [expr {$yc($net) - 0.5}] 0 $::band_width
                rect via4 [expr {$x - 0.1}] [expr {$yc($net) - 0.5}] [expr {$x + 0.1}] [expr {$yc($net) + 0.5}]
            }
        }
    }
    set trunk1 [expr {-2.0}]
    set trunk0 [expr {$trunk1 - $::vss_trunk_width}]
    rect metal6 0 $trunk0 $right $trunk1
    for {set gx 0} {$gx < $::columns + 2} {incr gx} {
        set x [expr {$gx * $width + $fp(centre)}]
        set half $::vss_strap_half
        rect metal7 [expr {$x - $half}] [expr {$trunk0 + 0.2}] [expr {$x + $half}] 0
        via 6 [expr {$x - $half + 0.1}] [expr {$trunk0 + 0.5}] [expr {$x + $half - 0.1}] [expr {$trunk1 - 0.5}]
    }
    set bottom [expr {$trunk0 - 2.0}]

    # Enables: one metal2 track a row in each column's centre channel, down to the bottom edge. A
    # vss track runs beside every enable, tied to each row's vss rail, because neighbouring
    # enables lifted a held one above vdd. The rows take their slots so that the fan's length is
    # the same on both sides of the centre line, under the lop tree and the lon tree alike.
    set slots {0 3 4 7 6 5 2 1}
    set fan_top [expr {($::rows + 1) * $height + $fp(track,en) + 1.0}]
    for {set c 0} {$c < $::columns} {incr c} {
        for {set j 0} {$j <= $::rows} {incr j} {
            set x [expr {($c + 1) * $width + $fp(centre) + ($j - $::rows / 2.0) * $::en_pitch}]
            vwire metal2 $x $width $fan_top $::shield_width
            for {set r 0} {$r < $::rows} {incr r} { dot 1 $x [expr {($r + 1) * $height + $fp(r1) + $::rail_height / 2.0}] }
        }
    }
    set index 0
    foreach entry [lsort -integer -index 1 $cells] {
        lassign $entry name bit row column
        set x [expr {($column + 1) * $width + $fp(centre) + ([lsearch $slots $row] - 3.5) * $::en_pitch}]
        set y [expr {($row + 1) * $height + $fp(track,en)}]
        dot 2 $x $y
        if {$bit == 0} {
            # the spare's enable goes down to the vss trunk
            set s [expr {$trunk0 + 2.4}]
            vwire metal2 $x [expr {$s - 0.15}] [expr {$y + 0.15}] $::en_width
            dot 2 $x $s
            hwire metal3 [expr {$x - 0.15}] [expr {$x + 0.65}] $s 0.3
            dot 3 [expr {$x + 0.5}] $s
            rect metal4 [expr {$x + 0.35}] [expr {$s - 0.95}] [expr {$x + 0.65}] [expr {$s + 0.15}]
            dot 4 [expr {$x + 0.5}] [expr {$s - 0.8}]
            rect metal5 [expr {$x + 0.19}] [expr {$s - 1.7}] [expr {$x + 0.81}] [expr {$s - 0.65}]
            via 5 [expr {$x + 0.19}] [expr {$s - 1.65}] [expr {$x + 0.81}] [expr {$s - 1.03}]
            continue
        }
        vwire metal2 $x $bottom [expr {$y + 0.15}] $::en_width
        label_port en$bit metal2 $x [expr {$bottom + 0.3}] [incr index]
    }
    set geometry(en_tracks) $index

    # carrier trees
    set tw $::tree_width
    set tree(offset,lop) [expr {-$fp(inner)}]
    set tree(offset,lon) $fp(inner)
    set tree(offset,prp) [expr {-$fp(outer)}]
    set tree(offset,prn) $fp(outer)
    set middle [expr {($::columns / 2 + 1) * $width}]

    # lop and lon: each half of the array is a tree of its own, fed at the middle of its first
    # vertical. That node lies on a column boundary, between the drain straps, so a TopMetal2
    # riser lands on it through via arrays, and the two risers hang from a TopMetal1 bus under
    # the array whose middle is the port.
    set bus_top [expr {$bottom - 2.0}]
    foreach net {lop lon} sign {-1 1} k {0 1} {
        set bus1 [expr {$bus_top - $k * ($::bus_width + $::bus_space)}]
        set bus0 [expr {$bus1 - $::bus_width}]
        set risers {}
        foreach c0 [list 0 [expr {$::columns / 2}]] {
            lassign [htree $net $c0 0 [expr {$::columns / 2}] $::rows] xn yn
            set boundary [expr {$xn - $tree(offset,$net)}]
            # metal4 widened at the node up to its neighbours, and a metal5 landing along the track
            set a4 [expr {$boundary - $sign * ($fp(inner) - $tw / 2.0 - 0.24)}]
            set b4 [expr {$boundary + $sign * ($fp(outer) - $tw / 2.0 - 0.24)}]
            rect metal4 $a4 [expr {$yn - $tw / 2.0}] $b4 [expr {$yn + $tw / 2.0}]
            set pad0 [expr {$boundary + $sign * $::pad_inner}]
            set pad1 [expr {$boundary + $sign * $::pad_outer}]
            rect metal5 $a4 [expr {$yn - $tw / 2.0}] [expr {$pad1 - $sign * 0.1}] [expr {$yn + $tw / 2.0}]
            set v4 [expr {$b4 - $sign * 0.05}]
            path_via node_$net 4 [expr {$a4 + $sign * 0.05}] [expr {$yn - $tw / 2.0 + 0.05}] $v4 [expr {$yn + $tw / 2.0 - 0.05}]
            path_via node_$net 5 [expr {$b4 + $sign * 0.1}] [expr {$yn - 0.31}] [expr {$pad1 - $sign * 0.42}] [expr {$yn + 0.31}]
            rect metal6 $pad0 [expr {$yn - $::pad_half}] $pad1 [expr {$yn + $::pad_half}]
            set r0 [expr {$boundary + $sign * $::riser_inner}]
            set r1 [expr {$r0 + $sign * $::riser_width}]
            foreach {c d} [list [expr {$yn - $::pad_half}] [expr {$yn - 0.5}] [expr {$yn + 0.5}] [expr {$yn + $::pad_half}]] {
                path_via node_$net 6 $r0 $c $r1 $d
            }
            rect metal7 $r0 $bus0 $r1 [expr {$yn + $::pad_half}]
            rect metal6 $r0 $bus0 $r1 $bus1
            path_via foot_$net 6 $r0 $bus0 $r1 $bus1
            lappend risers [expr {($r0 + $r1) / 2.0}]
            set geometry(riser,$net) [list [expr {$yn - ($bus0 + $bus1) / 2.0}] $::riser_width]
            set geometry(stub,$net) [list [expr {abs(($a4 + $v4) / 2.0 - ($v4 + $pad1) / 2.0)}] $tw]
        }
        set left [expr {min([lindex $risers 0], [lindex $risers 1]) - $::riser_width / 2.0}]
        set right [expr {max([lindex $risers 0], [lindex $risers 1]) + $::riser_width / 2.0}]
        rect metal6 $left $bus0 $right $bus1
        set port [expr {($left + $right) / 2.0}]
        rect metal7 [expr {$port - 2.0}] $bus0 [expr {$port + 2.0}] $bus1
        via 6 [expr {$port - 2.0}] $bus0 [expr {$port + 2.0}] $bus1
        set feed($net) [list $port [expr {($bus0 + $bus1) / 2.0}]]
        set geometry(bus,$net) [list [expr {abs([lindex $risers 1] - [lindex $risers 0])}] $::bus_width]
    }
    set geometry(lowest) [expr {$bus_top - 2 * $::bus_width - $::bus_space}]

    # prp and prn: one tree each, the root brought down to a TopMetal2 lead at the bottom edge
    set base [expr {($::rows / 2) * $height + $fp(r1)}]
    foreach net {prp prn} {
        lassign [htree $net 0 0 $::columns $::rows] xr yr
        set sign [expr {$net eq "prp" ? -1 : 1}]
        set y $base
        set x5 [expr {$middle + $sign * 2.5}]
        set half [expr {$tw / 2.0}]
        rect via4 [expr {$xr - $half}] [expr {$yr - $half}] [expr {$xr + $half}] [expr {$yr + $half}]
        vwire metal4 $xr [expr {$y + 0.85}] [expr {$yr + $half}] $tw
        path_via root_$net 4 [expr {$xr - $half}] [expr {$y + 0.95}] [expr {$xr + $half}] [expr {$y + 0.95 + $tw}]
        rect metal5 [expr {min($x5 - 0.73, $xr - $half - 0.05)}] [expr {$y - 0.73}] \
            [expr {max($x5 + 0.73, $xr + $half + 0.05)}] [expr {$y + 1.0 + $tw}]
        path_via root_$net 5 [expr {$x5 - 0.73}] [expr {$y - 0.73}] [expr {$x5 + 0.73}] [expr {$y + 0.73}]
        rect metal6 [expr {$x5 - 1.05}] [expr {$y - 1.05}] [expr {$x5 + 1.05}] [expr {$y + 4.95}]
        path_via root_$net 6 [expr {$x5 - 1.05}] [expr {$y + 1.0}] [expr {$x5 + 1.05}] [expr {$y + 4.86}]
        set lead [expr {$middle + $sign * (2.5 + $::lead_width + $::lead_space)}]
        rect metal7 [expr {min($lead - $::lead_width / 2.0, $x5 - 1.05)}] [expr {$y + 1.0}] \
            [expr {max($lead + $::lead_width / 2.0, $x5 + 1.05)}] [expr {$y + 3.0}]
        rect metal7 [expr {$lead - $::lead_width / 2.0}] $bottom [expr {$lead + $::lead_width / 2.0}] [expr {$y + 3.0}]
        set geometry(root,$net) [list [expr {$yr - $y}] [expr {$y + 3.0 - $bottom}]]
    }

    # drain straps up through the top dummies to the TopMetal2 trunks, and the two leads
    set top [expr {($::rows + 2) * $height}]
    set trunk $::trunk_width
    set dp_trunk [expr {$top + 3.0}]
    set dn_trunk [expr {$dp_trunk + $trunk + $::trunk_space}]
    set first [expr {$width + $fp(strap0)}]
    set last [expr {($::columns + 1) * $width - $fp(strap0)}]
    rect metal7 $first $dp_trunk $last [expr {$dp_trunk + $trunk}]
    rect metal7 $first $dn_trunk $last [expr {$dn_trunk + $trunk}]
    for {set c 0} {$c < $::columns} {incr c} {
        set x0 [expr {($c + 1) * $width}]
        foreach {a b y} [list [expr {$x0 + $fp(strap0)}] [expr {$x0 + $fp(strap1)}] $dp_trunk \
                             [expr {$x0 + $width - $fp(strap1)}] [expr {$x0 + $width - $fp(strap0)}] $dn_trunk] {
            rect metal6 $a [expr {$top - $height}] $b [expr {$y + $trunk}]
            via 6 $a [expr {$y + 0.5}] $b [expr {$y + $trunk - 0.5}]
        }
    }
    # Each trunk reaches its lead through a TopMetal1 piece of the same length, under the dn trunk
    # for dp, so that both buses see the same vias and the same wire. Above the pieces the leads
    # widen.
    set zone [expr {$fp(strap0) - $::strap_space - 0.05}]
    set wide [expr {$zone + $::lead_width + 2.0 * $::lead_space}]
    set rise [expr {$dn_trunk - $dp_trunk + $trunk + 2.0}]
    foreach {net sign y} [list dp -1 $dp_trunk dn 1 $dn_trunk] {
        set a [expr {$middle + $sign * 1.2}]
        set lead0 [expr {$y + $rise}]
        set summit [expr {$lead0 + 12.0}]
        rect metal6 $a [expr {$y + 0.5}] [expr {$middle + $sign * $zone}] [expr {$lead0 + 1.0}]
        via 6 $a [expr {$y + 0.5}] [expr {$middle + $sign * $zone}] [expr {$y + $trunk - 0.5}]
        rect metal6 $a $lead0 [expr {$middle + $sign * $wide}] [expr {$lead0 + 9.0}]
        via 6 $a [expr {$lead0 + 0.5}] [expr {$middle + $sign * $wide}] [expr {$lead0 + 8.5}]
        rect metal7 $a [expr {$lead0 + 0.5}] [expr {$middle + $sign * $wide}] $summit
        set geometry(lead0,$net) $lead0
        set geometry(summit,$net) $summit
    }

    # ports, in the order of the array netlist
    foreach net {lop lon} { label_port $net metal7 {*}$feed($net) [incr index] }
    foreach net {prp prn} {
        set sign [expr {$net eq "prp" ? -1 : 1}]
        label_port $net metal7 [expr {$middle + $sign * (2.5 + $::lead_width + $::lead_space)}] [expr {$bottom + 1.0}] [incr index]
    }
    label_port dp metal7 [expr {$middle - ($wide + 1.2) / 2.0}] [expr {$geometry(summit,dp) - 1.0}] [incr index]
    label_port dn metal7 [expr {$middle + ($wide + 1.2) / 2.0}] [expr {$geometry(summit,dn) - 1.0}] [incr index]
    foreach net {vcas vpre vdd} { label_port $net metal5 1.0 $yc($net) [incr index] }
    label_port vss metal6 $middle [expr {($trunk0 + $trunk1) / 2.0}] [incr index]

    set geometry(bottom) $bottom
    set geometry(dp_trunk) $dp_trunk
    set geometry(dn_trunk) $dn_trunk
    set geometry(zone) $zone
    set geometry(wide) $wide
    set geometry(trunk0) $trunk0
    set geometry(trunk1) $trunk1
}

# Geometry for tools/pa_wires.py, which turns it into the series resistance of the array's wires
proc write_geometry {path} {
    global fp geometry tree
    set handle [open $path w]
    puts $handle "# written by layout/pa_array.tcl; lengths and widths in um"
    foreach {key value} [list cell_width $fp(width) cell_height $fp(height) rows $::rows columns $::columns \
        drain_strap_width [expr {$fp(strap1) - $fp(strap0)}] drain_strap_top [expr {$geometry(dn_trunk) + $::trunk_width}] \
        dp_trunk $geometry(dp_trunk) dn_trunk $geometry(dn_trunk) trunk_width $::trunk_width \
        trunk_length [expr {($::columns - 1) * $fp(width) + $fp(width) - 2.0 * $fp(strap0)}] \
        lead_width [expr {$geometry(zone) - 1.2}] lead_start_dp $geometry(lead0,dp) summit_dp $geometry(summit,dp) \
        lead_start_dn $geometry(lead0,dn) summit_dn $geometry(summit,dn) \
        wide_lead_width [expr {$geometry(wide) - 1.2}] \
        vss_strap_width [expr {2.0 * $::vss_strap_half}] vss_stack $fp(sx) vss_trunk_width $::vss_trunk_width \
        vss_trunk_top $geometry(trunk1) vss_trunk_length [expr {($::columns + 2) * $fp(width)}] bottom $geometry(bottom) \
        tree_width $::tree_width carrier_lead_width $::lead_width line_width $::line_width \
        drain_strap_left $fp(strap0) drain_tap $geometry(drain_tap) vss_tap $geometry(vss_tap) \
        vss_bar_length [lindex $geometry(vss_bar) 0] vss_bar_width [lindex $geometry(vss_bar) 1] \
        carrier_lead_jog [expr {$::lead_width + $::lead_space}] spare_mim_room $fp(room)] {
        puts $handle "$key $value"
    }
    foreach path {drain vss node_lop node_lon foot_lop foot_lon root_prp root_prn} {
        foreach region $geometry(vias,$path) { puts $handle "via_$path $region" }
    }
    foreach net {lop lon prp prn} {
        set levels {}
        set widths {}
        foreach key [lsort -decreasing -dictionary [array names tree level,$net,*]] {
            lappend levels [lindex $tree($key) 0]
            lappend widths [lindex $tree($key) 1]
        }
        puts $handle "tree_levels_$net [join $levels " "]"
        puts $handle "tree_widths_$net [join $widths " "]"
        if {$net in {lop lon}} {
            puts $handle "carrier_bus_$net [join $geometry(bus,$net) " "]"
            puts $handle "carrier_riser_$net [join $geometry(riser,$net) " "]"
            puts $handle "carrier_stub_$net [join $geometry(stub,$net) " "]"
        } else {
            puts $handle "carrier_root_$net [join $geometry(root,$net) " "]"
        }
    }
    close $handle
}

# Build: the unit cell, the dummy and the array, written under the build folder. Nothing is
# written unless every step finished, so make sees a failed run.

file mkdir $out
cd $out
drc off
units microns
snap internal
if {[catch {
    build_unit
    build_dummy
    build_array
    select top cell
    writeall force
    gds write pa_array.gds
    write_geometry pa_array_geometry.txt
} problem]} {
    puts "pa_array.tcl failed: $problem"
    file delete -force pa_array.gds pa_array_geometry.txt
}
quit -noprompt
