# int1: the first integrator, drawn by Magic in batch (make layout)

# Sizes, from spice/int1.spice and the leaf schematics
set pair_w      2.5    ;# finger width of the input pair (wi = 70u = 14 units of 2 fingers)
set pair_l      0.5
set pair_units  14     ;# units of 2 fingers per input device, half in each row
set tail_w      5.0    ;# M9: 24 fingers
set tail_nf     24
set ref_w       5.0    ;# M10
set nl_l        1.0    ;# NMOS length of M7 to M10
set sink_w      5.0    ;# M7, M8: w7 = 160u in 32 fingers
set sink_nf     32
set load_w      10.0   ;# M3, M4: 50u in 5 fingers
set load_nf     5
set cross_w     4.4    ;# Mxa, Mxb: wx = 4.4u
set pl_l        0.5    ;# PMOS length
set drive_w     10.0   ;# M5, M6: w5 = 320u in 32 fingers
set drive_nf    32
set rcm_w       0.5    ;# Ra, Rb: 190u long, in segments
set rcm_l       190.0
set rcm_seg     8
set rz_w        1.0    ;# Rz: lz = 2u
set rz_l        2.0
set cc_side     30.0   ;# Cc: wc = 30u
set cs_side     16.0   ;# CMFB sense and switched capacitors
set ct_side     11.5
set r1_w        1.0    ;# R1: 53.6u a side, in segments
set r1_l        53.6
set r1_seg      4
set c1_unit     27.225 ;# C1: 77u x 77u a side as eight units of 741 um^2
set c1_cols     4      ;# columns A B B A, each of c1_rows units of one side
set c1_rows     4
set d1_wn       25.0   ;# d1 gates: nf fingers each
set d1_wp       50.0
set d1_l        0.3
set d1_nf       5
set rst_wn      1.5    ;# reset gates
set rst_wp      4.5
set rst_l       0.3
set cm_wn       1.0    ;# CMFB gates
set cm_wp       2.5
set cm_l        0.13
set cb_w        9.0    ;# gboost CB: cb = 9u, 5u long
set cb_l        5.0
# gboost devices: name, w, l, drain, gate, source (bulks on vss and vdd)
set gb_nmos {
    {mn1 1 0.4 n1 in vss} {mn2 1 0.4 n2 n1 vss} {mn3 1 0.8 n3 n2 vss} {mn4 1 0.8 n4 n3 vss}
    {mna 1 0.13 pre inb vss} {mnb 1 0.13 pre n2 vss} {mnc 2 0.13 kickb in nc}
    {mnd 2 0.13 nc n4 vss} {mnk 4 0.13 kick kickb vss} {mnh 6 0.13 h inb vss}
    {mnp 2 0.13 pg pre vss}
}
set gb_pmos {
    {mp1 2 0.4 n1 in vdd} {mp2 2 0.4 n2 n1 vdd} {mp3 2 0.8 n3 n2 vdd} {mp4 2 0.8 n4 n3 vdd}
    {mpa 2 0.13 pa inb vdd} {mpb 2 0.13 pre n2 pa} {mpc 2 0.13 kickb in vdd}
    {mpd 2 0.13 kickb n4 vdd} {mpk 8 0.13 kick kickb vdd} {mph 8 0.13 h pg vdd}
    {mpg 1 0.13 pg kickb h} {mpr 0.5 1.0 pg h vdd} {mpx 4 0.5 vdd vdd h}
}

# Part to draw: int1 (default) or ota alone
if {[info exists env(INT1_PART)]} { set part $env(INT1_PART) } else { set part int1 }
if {[info exists env(INT1_OUT)]} { set outdir $env(INT1_OUT) } else { set outdir build/layout }

# Drawing helpers (microns, snapped to the 5 nm grid)
proc s {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [s [expr {min($x1, $x2)}]] [s [expr {min($y1, $y2)}]] \
        [s [expr {max($x1, $x2)}]] [s [expr {max($y1, $y2)}]]
    paint $layer
}

proc hw {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vw {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# Via from metal n to n+1, with pads of the given size on both metals
proc via {n x y {lo {0.4 0.4}} {hi {0.4 0.4}}} {
    set m [expr {$n + 1}]
    rect m$n [expr {$x - [lindex $lo 0] / 2.0}] [expr {$y - [lindex $lo 1] / 2.0}] \
        [expr {$x + [lindex $lo 0] / 2.0}] [expr {$y + [lindex $lo 1] / 2.0}]
    rect m$m [expr {$x - [lindex $hi 0] / 2.0}] [expr {$y - [lindex $hi 1] / 2.0}] \
        [expr {$x + [lindex $hi 0] / 2.0}] [expr {$y + [lindex $hi 1] / 2.0}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# Place a generated kit device with its origin at (x, y)
proc place {cell name device x y args} {
    set g [magic::gencell_makecell sg13g2::$device {*}$args]
    load $cell
    box [s $x] [s $y] [s $x] [s $y]
    getcell $g child 0 0 parent [s $x] [s $y]
    identify $name
    return $g
}

# Tracks: vertical metal3 wires that join the rows; each records the heights it must reach
proc track_at {net y} {
    global track_y
    lappend track_y($net) $y
}

proc track_draw {xs} {
    global track_y
    foreach {net x} $xs {
        if {![info exists track_y($net)]} continue
        set ys [lsort -real $track_y($net)]
        vw m3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
    }
}

# A MOS row: one multi-finger device whose even strips (sources) go down to a rail, whose
# odd strips (drains) take a metal2 bus across the diffusion, and whose gates are joined by
# the generator's metal1 bar on top. Returns the geometry that routing needs.
proc mos {cell name device w l nf x y} {
    place $cell $name $device $x $y w $w l $l nf $nf guard 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
    set p [expr {$l + 0.38}]
    set yb [expr {$y - $w / 2.0 - 0.095}]
    set yt [expr {$y + $w / 2.0 - 0.095}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x + ($i - $nf / 2.0) * $p}] }
    return [dict create xs $xs yb $yb yt $yt yc [expr {($yb + $yt) / 2.0}] \
        bar [expr {$yt + 0.22}] left [expr {[lindex $xs 0] - 0.15}] \
        right [expr {[lindex $xs end] + 0.15}] nf $nf]
}

# Join strips to the rail below (metal1) or to a drain bus (a via1 each, bus at height y)
proc strips_to_rail {d idx} {
    set rt [expr {[dict get $d yb] - 0.12}]
    foreach i $idx {
        set x [lindex [dict get $d xs] $i]
        rect m1 [expr {$x - 0.13}] $rt [expr {$x + 0.13}] [expr {[dict get $d yb] + 0.1}]
    }
}

proc strips_to_bus {d idx y} {
    foreach i $idx {
        set x [lindex [dict get $d xs] $i]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc evens {n} { set r {}; for {set i 0} {$i <= $n} {incr i 2} { lappend r $i }; return $r }
proc odds {n} { set r {}; for {set i 1} {$i <= $n} {incr i 2} { lappend r $i }; return $r }

# Supply rail under a row, on a tap of the substrate (vss) or of the n-well (vdd)
proc rail {d x1 x2 tap} {
    set rt [expr {[dict get $d yb] - 0.12}]
    set rb [expr {$rt - 0.8}]
    rect m1 $x1 $rb $x2 $rt
    if {$tap ne ""} {
        rect ${tap}diff [expr {$x1 + 0.2}] [expr {$rb + 0.1}] [expr {$x2 - 0.2}] [expr {$rt - 0.23}]
        rect ${tap}diffcont [expr {$x1 + 0.3}] [expr {$rb + 0.17}] [expr {$x2 - 0.3}] [expr {$rt - 0.3}]
    }
    return [expr {($rt + $rb) / 2.0}]
}

# Gate bar to a metal2 lane above it (lane 1 = 0.7 um over the bar)
proc gate_via {x bar} { via 1 $x [expr {$bar + 0.03}] {0.3 0.22} {0.4 0.4} }

proc gate_up {d x lane} {
    set yb [dict get $d bar]
    gate_via $x $yb
    set yl [expr {$yb + 0.1 + 0.7 * $lane}]
    vw m2 $x $yb $yl 0.4
    return $yl
}

# Horizontal metal2 from x to a track at xt, with a via2 there
proc to_track {net x y xt {w 0.4}} {
    set dir [expr {$xt > $x ? 1 : -1}]
    hw m2 [expr {$x - 0.25 * $dir}] [expr {$xt + 0.2 * $dir}] $y $w
    via 2 $xt $y [list 0.4 [expr {max($w, 0.21)}]]
    track_at $net $y
}

proc label_at {layer x y net} {
    box [s $x] [s $y] [s $x] [s $y]
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

# Row heights: the device origin for a diffusion of width w whose rail starts at y0
proc row_origin {y0 w} { return [expr {$y0 + 0.92 + $w / 2.0 + 0.095}] }
proc lane {bar k} { return [expr {$bar + 0.1 + 0.7 * $k}] }

# Input pair unit: two fingers round a shared drain, sources outside
proc pair_unit {cell name x y role} {
    global pair_w pair_l
    set d [mos $cell $name sg13_lv_nmos $pair_w $pair_l 2 $x $y]
    strips_to_rail $d {0 2}
    set xs [dict get $d xs]
    set bar [dict get $d bar]
    set gx [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    switch $role {
        dummy {
            # Dummies: drain, gate and sources all on the tail, so the device is shorted
            strips_to_rail $d {1}
            set x0 [lindex $xs 0]
            rect m1 [expr {$x0 - 0.13}] [expr {[dict get $d yt] - 0.1}] [expr {$x0 + 0.13}] [expr {$bar + 0.08}]
        }
        p {
            strips_to_bus $d {1} [expr {[dict get $d yc] + 0.215}]
            gate_via $gx $bar
            vw m2 $gx $bar [lane $bar 1] 0.4
        }
        n {
            strips_to_bus $d {1} [expr {[dict get $d yc] - 0.215}]
            gate_via $gx $bar
            via 2 $gx $bar
            vw m3 $gx $bar [lane $bar 2] 0.4
        }
    }
    return $d
}

# Units sit 0.24 um apart, so that their gate bars keep the metal1 spacing
proc pair_pitch {} {
    global pair_l
    return [expr {2.0 * ($pair_l + 0.38) + 0.54}]
}

proc pair_row {cell row x0 y0 order xr} {
    global pair_w pair_l
    set y [row_origin $y0 $pair_w]
    set pitch [pair_pitch]
    set i 0
    set units {}
    foreach role $order {
        set x [expr {$x0 + $pair_l + 0.53 + $i * $pitch}]
        set d [pair_unit $cell m12_${row}_$i $x $y $role]
        lappend units $d
        incr i
    }
    set first [lindex $units 0]
    set last [lindex $units end]
    set yc [dict get $first yc]
    set bar [dict get $first bar]
    set left [dict get $first left]
    set right [dict get $last right]

    # Tail rail, the two drain buses, the gate lanes
    set rt [expr {[dict get $first yb] - 0.12}]
    rect m1 $left [expr {$rt - 0.5}] $right $rt
    set ry [expr {$rt - 0.25}]
    rect m1 $right [expr {$ry - 0.2}] [dict get $xr tail] [expr {$ry + 0.2}]
    via 1 [dict get $xr tail] $ry
    to_track tail [dict get $xr tail] $ry [dict get $xr tail]
    to_track ap $left [expr {$yc + 0.215}] [dict get $xr ap] 0.2
    to_track an $left [expr {$yc - 0.215}] [dict get $xr an] 0.2
    set l1 [lane $bar 1]
    set l2 [lane $bar 2]
    # inp on metal2 (lane 1); inn on metal3 (lane 2) over the row, then metal2 to its track
    set xi [expr {$left + 1.2}]
    set xe [expr {$right - 1.2}]
    hw m2 $xi $xe $l1 0.4
    to_track inp $xi $l1 [dict get $xr inp]
    hw m3 [expr {$left - 0.6}] $xe $l2 0.4
    via 2 [expr {$left - 0.6}] $l2
    to_track inn [expr {$left - 0.6}] $l2 [dict get $xr inn]
    return [expr {$l2 + 0.6}]
}

proc draw_ota {cell} {
    global pair_w pair_l pair_units tail_w tail_nf ref_w nl_l sink_w sink_nf
    global load_w load_nf cross_w pl_l drive_w drive_nf track_y
    global rcm_w rcm_l rcm_seg rz_w rz_l cc_side
    array unset track_y
    load $cell

    # Track columns: vss and vdd on metal1 at the left, the inputs on metal3 at the left,
    # the rest on metal3 at the right (vcmfb there too, on the CMFB's side of int1)
    set rowend [expr {max([pair_pitch] * ($pair_units + 2), $sink_nf * ($nl_l + 0.38) + 1.0,
        $drive_nf * ($pl_l + 0.38) + 1.0, $tail_nf * ($nl_l + 0.38) + 2.0 * ($nl_l + 2.18))}]
    set xr [dict create vss -1.2 vdd -1.2 inp -3.3 inn -4.2]
    set k 0
    foreach net {outp outn vcmfb tail ibias ap an cmg} {
        dict set xr $net [expr {$rowend + 1.0 + 0.9 * $k}]
        incr k
    }
    set xmid [expr {$rowend / 2.0}]

    # M7, M8: current sinks under the CMFB
    set y0 0.0
    foreach name {m7 m8} net {outp outn} {
        set y [row_origin $y0 $sink_w]
        set d [mos $cell $name sg13_lv_nmos $sink_w $nl_l $sink_nf $xmid $y]
        strips_to_rail $d [evens $sink_nf]
        strips_to_bus $d [odds $sink_nf] [dict get $d yc]
        track_at vss [rail $d [expr {[dict get $xr vss] - 0.4}] [dict get $d right] psub]
        to_track $net [lindex [dict get $d xs] 1] [dict get $d yc] [dict get $xr $net]
        set gx [expr {[lindex [dict get $d xs] end] - ($nl_l + 0.38) / 2.0}]
        set yl [gate_up $d $gx 1]
        to_track vcmfb $gx $yl [dict get $xr vcmfb]
        set y0 [expr {$yl + 0.6}]
    }

    # M9 tail and M10 reference diode, one rail
    set y [row_origin $y0 $tail_w]
    set d9 [mos $cell m9 sg13_lv_nmos $tail_w $nl_l $tail_nf $xmid $y]
    set x10 [expr {[dict get $d9 right] + 1.2}]
    set d10 [mos $cell m10 sg13_lv_nmos $ref_w $nl_l 1 $x10 $y]
    strips_to_rail $d9 [evens $tail_nf]
    strips_to_bus $d9 [odds $tail_nf] [dict get $d9 yc]
    strips_to_rail $d10 {0}
    set y10 [expr {[dict get $d10 yc] + 1.2}]
    strips_to_bus $d10 {1} $y10
    track_at vss [rail $d9 [expr {[dict get $xr vss] - 0.4}] [dict get $d10 right] psub]
    to_track tail [lindex [dict get $d9 xs] 1] [dict get $d9 yc] [dict get $xr tail]
    to_track ibias [lindex [dict get $d10 xs] 1] $y10 [dict get $xr ibias]
    set gx [expr {[lindex [dict get $d9 xs] end] - ($nl_l + 0.38) / 2.0}]
    set yl [gate_up $d9 $gx 1]
    to_track ibias $gx $yl [dict get $xr ibias]
    # M10's gate stub ends on M9's ibias lane, which passes over it
    set gx [expr {[lindex [dict get $d10 xs] 0] + ($nl_l + 0.38) / 2.0}]
    gate_up $d10 $gx 1
    set y0 [expr {$yl + 0.6}]

    # Input pair: two rows, cross-coupled, so that both devices share one centroid
    set ord1 {dummy}
    set ord2 {dummy}
    for {set i 0} {$i < $pair_units} {incr i} {
        lappend ord1 [expr {$i % 2 ? "n" : "p"}]
        lappend ord2 [expr {$i % 2 ? "p" : "n"}]
    }
    lappend ord1 dummy
    lappend ord2 dummy
    set y0 [pair_row $cell 1 0.0 $y0 $ord1 $xr]
    set y0 [pair_row $cell 2 0.0 $y0 $ord2 $xr]

    # PMOS: loads M3, M4 with the cross-coupled pair Mxa, Mxb, then the drivers M5, M6
    set y0 [expr {$y0 + 1.5}]
    set ywell $y0
    set p [expr {$pl_l + 0.38}]
    set yb [expr {$y0 + 0.92}]
    set x 2.0
    set devs {}
    foreach name {m3 m4 mxa mxb} w [list $load_w $load_w $cross_w $cross_w] \
            nf [list $load_nf $load_nf 1 1] {
        set xc [expr {$x + $nf * $p / 2.0 + 0.15}]
        set d [mos $cell $name sg13_lv_pmos $w $pl_l $nf $xc [expr {$yb + $w / 2.0 + 0.095}]]
        lappend devs $d
        set x [expr {[dict get $d right] + 1.0}]
    }
    foreach d $devs dy {1.0 2.0 1.0 2.0} {
        strips_to_rail $d [evens [dict get $d nf]]
        strips_to_bus $d [odds [dict get $d nf]] [expr {$yb + $dy}]
    }
    set dm3 [lindex $devs 0]
    set dxb [lindex $devs 3]
    track_at vdd [rail $dm3 [expr {[dict get $xr vdd] - 0.4}] [dict get $dxb right] nsub]
    to_track ap [lindex [dict get $dm3 xs] 1] [expr {$yb + 1.0}] [dict get $xr ap]
    to_track an [lindex [dict get [lindex $devs 1] xs] 1] [expr {$yb + 2.0}] [dict get $xr an]
    set bartop [dict get $dm3 bar]
    foreach d $devs net {cmg cmg an ap} k {3 3 2 1} {
        set gx [expr {[lindex [dict get $d xs] 0] + $p / 2.0}]
        gate_via $gx [dict get $d bar]
        set yl [lane $bartop $k]
        vw m2 $gx [dict get $d bar] $yl 0.4
        to_track $net $gx $yl [dict get $xr $net]
    }
    set y0 [expr {[lane $bartop 3] + 0.6}]

    foreach name {m5 m6} net {outp outn} gnet {ap an} {
        set y [row_origin $y0 $drive_w]
        set d [mos $cell $name sg13_lv_pmos $drive_w $pl_l $drive_nf $xmid $y]
        strips_to_rail $d [evens $drive_nf]
        strips_to_bus $d [odds $drive_nf] [dict get $d yc]
        track_at vdd [rail $d [expr {[dict get $xr vdd] - 0.4}] [dict get $d right] nsub]
        to_track $net [lindex [dict get $d xs] 1] [dict get $d yc] [dict get $xr $net]
        set gx [expr {[lindex [dict get $d xs] end] - $p / 2.0}]
        set yl [gate_up $d $gx 1]
        to_track $gnet $gx $yl [dict get $xr $gnet]
        set y0 [expr {$yl + 0.6}]
    }
    rect nwell -2.0 [expr {$ywell - 0.4}] [expr {$rowend + 0.2}] [expr {$y0 + 0.3}]

    # Ra, Rb: common-mode sense, in series segments side by side (ap, Ra, cmg, Rb, an)
    set xres [expr {[dict get $xr cmg] + 3.0}]
    set seg [expr {$rcm_l / $rcm_seg}]
    set yr [expr {$seg / 2.0 + 1.0}]
    set head [expr {$seg / 2.0 + 0.28}]
    set n [expr {2 * $rcm_seg}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$xres + 2.0 * $i}]
        place $cell rcm_$i rppd $x $yr w $rcm_w l $seg guard 0 bar 0 vias 0
        if {$i < $n - 1} {
            set yj [expr {$i % 2 == 0 ? $yr + $head : $yr - $head}]
            hw m1 [expr {$x - 0.2}] [expr {$x + 2.2}] $yj 0.3
        }
    }
    set yh [expr {$yr - $head}]
    foreach i [list 0 [expr {$rcm_seg - 1}] [expr {$n - 1}]] net {ap cmg an} k {1 2 3} {
        set x [expr {$xres + 2.0 * $i}]
        via 1 $x $yh
        vw m2 $x $yh [expr {-1.0 * $k}] 0.4
        to_track $net $x [expr {-1.0 * $k}] [dict get $xr $net]
    }

    # Cc: Miller capacitors, bottom plates (metal5) on the outputs
    set cs [expr {$cc_side / 2.0 + 0.6}]
    set ycap [expr {$yr + $seg / 2.0 + 3.0 + $cs}]
    set xcap1 [expr {$xres + $cs}]
    set xcap2 [expr {$xcap1 + 2.0 * $cs + 3.0}]
    foreach name {ccp ccn} xc [list $xcap1 $xcap2] net {outp outn} k {1 2} {
        place $cell $name cap_cmim $xc $ycap w $cc_side l $cc_side
        set yw [expr {$ycap - $cs - 1.0 * $k}]
        vw m5 $xc [expr {$ycap - $cs}] $yw 2.0
        via 4 $xc $yw {0.6 0.6} {0.6 0.6}
        hw m4 [dict get $xr $net] $xc $yw 0.6
        via 3 [dict get $xr $net] $yw
        track_at $net $yw
    }

    # Rz: nulling resistors from ap, an to the top plates (zp, zn) through TopMetal1
    set yz [expr {$ycap + $cs + 4.0}]
    set zhead [expr {$rz_l / 2.0 + 0.28}]
    foreach name {rzp rzn} xc [list $xcap1 $xcap2] net {ap an} k {1 2} {
        place $cell $name rppd $xc $yz w $rz_w l $rz_l guard 0 bar 0 vias 0
        # top plate up to a TopVia1, then down to the head
        set yv [expr {$yz + $zhead + 3.0}]
        vw m6 $xc [expr {$ycap + $cs - 2.0}] [expr {$yv + 1.0}] 2.0
        rect via5 [expr {$xc - 0.31}] [expr {$yv - 0.31}] [expr {$xc + 0.31}] [expr {$yv + 0.31}]
        rect m5 [expr {$xc - 0.6}] [expr {$yv - 0.6}] [expr {$xc + 0.6}] [expr {$yv + 0.6}]
        stack 1 5 $xc $yv
        vw m1 $xc [expr {$yz + $zhead}] $yv 0.4
        via 1 $xc [expr {$yz - $zhead}]
        set ya [expr {$yz - $zhead - 1.0 * $k}]
        vw m2 $xc [expr {$yz - $zhead}] $ya 0.4
        to_track $net $xc $ya [dict get $xr $net]
    }

    # Supply columns, tracks, ports
    foreach net {vss vdd} {
        set ys [lsort -real $track_y($net)]
        vw m1 [dict get $xr $net] [expr {[lindex $ys 0] - 0.4}] [expr {[lindex $ys end] + 0.4}] 0.8
    }
    track_draw [dict remove $xr vss vdd]
    foreach net {vss vdd} {
        label_at m1 [dict get $xr $net] [lindex [lsort -real $track_y($net)] 0] $net
    }
    foreach net {inp inn vcmfb outp outn ibias} {
        label_at m3 [dict get $xr $net] [lindex [lsort -real $track_y($net)] 0] $net
    }

    # What the level above needs: extent, supply rails, lowest end of each pin track
    global ota_info
    select top cell
    set bb [box values]
    set ota_info [dict create bottom [lindex $bb 1] right [lindex $bb 2] \
        vss [lindex [lsort -real $track_y(vss)] 0] vdd [lindex [lsort -real $track_y(vdd)] 0]]
    foreach net {inp inn vcmfb outp outn ibias} {
        dict set ota_info low_$net [expr {[lindex [lsort -real $track_y($net)] 0] + 0.2}]
    }
    select clear
    return $xr
}

# Transmission gate: NMOS row (sources on net a below, drains on a metal2 bus for net b),
# PMOS row above it in its own well, a substrate tap at the bottom and a well tap on top.
# Every pin leaves the bottom edge (y = 0) on metal3. Returns the pins as net -> x.
proc draw_tgate {cell wn wp l nf} {
    load $cell
    set p [expr {$l + 0.38}]
    set wfn [expr {$wn / $nf}]
    set wfp [expr {$wp / $nf}]
    set x0 3.5
    set xc [expr {$x0 + 0.15 + $nf * $p / 2.0}]

    # Substrate tap (vss)
    set xr [expr {$x0 + 0.3 + $nf * $p + 0.6}]
    set xpins [dict create vss 0.5 a 1.5 vdd 2.5 b [expr {$xr + 0.6}] en [expr {$xr + 1.5}] enb [expr {$xr + 2.4}]]
    rect m1 0.1 0 [expr {$xr + 2.8}] 0.6
    rect psubdiff 0.2 0.08 [expr {$xr + 2.7}] 0.52
    rect psubdiffcont 0.3 0.22 [expr {$xr + 2.6}] 0.38

    # NMOS
    set yb [expr {0.9 + 0.92}]
    set dn [mos $cell mn sg13_lv_nmos $wfn $l $nf $xc [expr {$yb + $wfn / 2.0 + 0.095}]]
    strips_to_rail $dn [evens $nf]
    strips_to_bus $dn [odds $nf] [dict get $dn yc]
    rect m1 1.1 0.9 [dict get $dn right] 1.7
    hw m2 [expr {[lindex [dict get $dn xs] 1] - 0.25}] [dict get $xpins b] [dict get $dn yc] 0.4
    via 2 [dict get $xpins b] [dict get $dn yc]
    set gx [expr {[lindex [dict get $dn xs] 0] + $p / 2.0}]
    set barn [dict get $dn bar]
    gate_via $gx $barn
    hw m2 $gx [expr {[dict get $xpins en] + 0.2}] [expr {$barn + 0.03}] 0.4
    via 2 [dict get $xpins en] [expr {$barn + 0.03}]
    vw m3 [dict get $xpins en] 0 [expr {$barn + 0.03}] 0.4

    # PMOS, in its well
    set ypr [expr {$barn + 0.35}]
    set yb [expr {$ypr + 0.92}]
    set dp [mos $cell mp sg13_lv_pmos $wfp $l $nf $xc [expr {$yb + $wfp / 2.0 + 0.095}]]
    strips_to_rail $dp [evens $nf]
    strips_to_bus $dp [odds $nf] [dict get $dp yc]
    rect m1 1.1 $ypr [dict get $dp right] [expr {$ypr + 0.8}]
    hw m2 [expr {[lindex [dict get $dp xs] 1] - 0.25}] [dict get $xpins b] [dict get $dp yc] 0.4
    via 2 [dict get $xpins b] [dict get $dp yc]
    vw m3 [dict get $xpins b] 0 [dict get $dp yc] 0.4
    set gx [expr {[lindex [dict get $dp xs] 0] + $p / 2.0}]
    set barp [dict get $dp bar]
    gate_via $gx $barp
    hw m2 $gx [expr {[dict get $xpins enb] + 0.2}] [expr {$barp + 0.03}] 0.4
    via 2 [dict get $xpins enb] [expr {$barp + 0.03}]
    vw m3 [dict get $xpins enb] 0 [expr {$barp + 0.03}] 0.4

    # Well tap (vdd) on top
    set yt [expr {$barp + 0.55}]
    rect m1 0.1 $yt [expr {$xr + 2.8}] [expr {$yt + 0.6}]
    rect nsubdiff 0.2 [expr {$yt + 0.08}] [expr {$xr + 2.7}] [expr {$yt + 0.52}]
    rect nsubdiffcont 0.3 [expr {$yt + 0.22}] [expr {$xr + 2.6}] [expr {$yt + 0.38}]
    rect nwell -0.2 [expr {$ypr - 0.2}] [expr {$xr + 3.1}] [expr {$yt + 0.9}]

    # Pins: a joins both rails on metal1; vss and vdd come down from their taps
    vw m1 1.5 0.9 [expr {$ypr + 0.8}] 0.8
    stack 1 3 1.5 1.3
    vw m3 1.5 0 1.3 0.4
    stack 1 3 0.5 0.3
    vw m3 0.5 0 0.3 0.4
    stack 1 3 2.5 [expr {$yt + 0.3}]
    vw m3 2.5 0 [expr {$yt + 0.3}] 0.4
    return [dict create pins $xpins width [expr {$xr + 2.9}] height [expr {$yt + 0.9}]]
}

# Gate booster: every device in one row, NMOS on the left and PMOS on the right in one well,
# each with three metal3 columns 0.9 um apart (source, gate, drain) down to a channel of
# metal4 lines inside the cell. The cell's own pins leave the bottom edge on metal3 at the
# right, next to CB, so that the boosted line h is short to the gates beside it.
proc gb_device {cell type dev x yb} {
    lassign $dev name w l drn gate src
    set xc [expr {$x + 1.35}]
    set d [mos $cell $name $type $w $l 1 $xc [expr {$yb + $w / 2.0 + 0.095}]]
    set xs [dict get $d xs]
    set yc [dict get $d yc]
    set xsrc [lindex $xs 0]
    set xdrn [lindex $xs 1]
    foreach xsd [list $xsrc $xdrn] {
        rect via1 [expr {$xsd - 0.1}] [expr {$yc - 0.1}] [expr {$xsd + 0.1}] [expr {$yc + 0.1}]
    }
    # the source and drain jogs stop 0.12 um past their vias, to keep the metal2 spacing
    rect m2 [expr {$xc - 1.1}] [expr {$yc - 0.2}] [expr {$xsrc + 0.12}] [expr {$yc + 0.2}]
    rect m2 [expr {$xdrn - 0.12}] [expr {$yc - 0.2}] [expr {$xc + 1.1}] [expr {$yc + 0.2}]
    via 2 [expr {$xc - 0.9}] $yc
    via 2 [expr {$xc + 0.9}] $yc
    pin $src [expr {$xc - 0.9}] $yc
    pin $drn [expr {$xc + 0.9}] $yc
    set bar [dict get $d bar]
    gate_via $xc $bar
    via 2 $xc $bar
    pin $gate $xc $bar
    return $bar
}

proc draw_gboost {cell cbw cbl} {
    global pins gb_nmos gb_pmos
    set saved $pins
    set pins {}
    load $cell
    set nets {h vss vdd in inb n1 n2 n3 n4 pa pre nc kickb kick pg}
    set pitch 0.9
    set ychan [expr {1.0 + $pitch * [llength $nets]}]
    set yb [expr {$ychan + 2.0}]
    set rt [expr {$yb - 0.35}]
    set rb [expr {$rt - 0.8}]

    # NMOS on a substrate tap
    set x 0.0
    set top $yb
    foreach dev $gb_nmos {
        set top [expr {max($top, [gb_device $cell sg13_lv_nmos $dev $x $yb])}]
        set x [expr {$x + 2.7}]
    }
    rect m1 -0.9 $rb [expr {$x - 0.2}] $rt
    rect psubdiff -0.7 [expr {$rb + 0.1}] [expr {$x - 0.4}] [expr {$rt - 0.23}]
    rect psubdiffcont -0.6 [expr {$rb + 0.17}] [expr {$x - 0.5}] [expr {$rt - 0.3}]
    set xtap -0.45
    stack 1 3 $xtap [expr {($rt + $rb) / 2.0}]
    pin vss $xtap [expr {($rt + $rb) / 2.0}]

    # PMOS on a well tap, one slot further
    set x [expr {$x + 2.7}]
    set xw $x
    foreach dev $gb_pmos {
        set top [expr {max($top, [gb_device $cell sg13_lv_pmos $dev $x $yb])}]
        set x [expr {$x + 2.7}]
    }
    rect m1 [expr {$xw + 0.2}] $rb [expr {$x + 0.5}] $rt
    rect nsubdiff [expr {$xw + 0.4}] [expr {$rb + 0.1}] [expr {$x + 0.3}] [expr {$rt - 0.23}]
    rect nsubdiffcont [expr {$xw + 0.5}] [expr {$rb + 0.17}] [expr {$x + 0.2}] [expr {$rt - 0.3}]
    set xtap [expr {$x + 0.45}]
    stack 1 3 $xtap [expr {($rt + $rb) / 2.0}]
    pin vdd $xtap [expr {($rt + $rb) / 2.0}]
    rect nwell [expr {$xw - 0.5}] [expr {$rb - 0.4}] [expr {$x + 1.2}] [expr {$top + 0.6}]

    # CB: bottom plate (metal5) on kick, top plate (TopMetal1) on h, both tabs down
    set xcap [expr {$x + 3.0 + $cbw / 2.0 + 0.6}]
    set pt [expr {$ychan + 5.5}]
    set ycap [expr {$pt + $cbl / 2.0 + 0.6}]
    place $cell cb cap_cmim $xcap $ycap w $cbw l $cbl
    set xbot [expr {$xcap - $cbw / 2.0 + 1.0}]
    vw m5 $xbot [expr {$pt - 1.6}] [expr {$pt + 0.5}] 1.0
    stack 3 5 $xbot [expr {$pt - 1.5}]
    pin kick $xbot [expr {$pt - 1.5}]
    set xtop [expr {$xcap + $cbw / 2.0 - 1.5}]
    vw m6 $xtop [expr {$pt - 4.0}] [expr {$pt + 2.0}] 2.0
    top_stack $xtop [expr {$pt - 3.0}]
    pin h $xtop [expr {$pt - 3.0}]

    # Pins at the bottom edge, right of CB. The boosted line h keeps supply neighbours in the
    # channels, because its own inverse (inb) beside it would load CB twice over.
    set x [expr {$xcap + $cbw / 2.0 + 1.6}]
    set xpins {}
    foreach net {in inb vdd vss h} {
        dict set xpins $net $x
        pin $net $x 0
        set x [expr {$x + 0.9}]
    }
    channel_draw $nets 1.0 $pitch
    set pins $saved
    return [dict create pins $xpins width [expr {$x + 0.5}]]
}

# Routing channel: one horizontal metal4 line a net; every block pin is a metal3 wire
# from the block's edge to its line, with a via3 there
proc pin {net x yedge} {
    global pins
    lappend pins [list $net $x $yedge]
}

proc channel_draw {nets y0 pitch} {
    global pins
    # Two pins of different nets on one column would short
    foreach a $pins {
        foreach b $pins {
            if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < 0.85} {
                error "channel: pins of [lindex $a 0] and [lindex $b 0] at x = [lindex $a 1], [lindex $b 1]"
            }
        }
    }
    set i 0
    foreach net $nets {
        set yline($net) [expr {$y0 + $pitch * $i}]
        incr i
    }
    foreach p $pins {
        lassign $p net x ye
        if {![info exists yline($net)]} { error "channel: no line for $net" }
        lappend xs($net) $x
        vw m3 $x $ye $yline($net) 0.4
        via 3 $x $yline($net)
    }
    foreach net $nets {
        if {![info exists xs($net)]} { error "channel: $net has no pin" }
        set l [lsort -real $xs($net)]
        hw m4 [expr {[lindex $l 0] - 0.2}] [expr {[lindex $l end] + 0.2}] $yline($net) 0.4
    }
    return [array get yline]
}

# TopVia1 with its pads, from TopMetal1 down to metal3
proc top_stack {x y} {
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    stack 3 5 $x $y
}

# A MIM capacitor below the channel, pins up: bottom plate (metal5 tab) on the left,
# top plate (TopMetal1 tab) on the right
proc cap_up {name xc yc side top bot} {
    place int1 $name cap_cmim $xc $yc w $side l $side
    set pt [expr {$yc + $side / 2.0 + 0.6}]
    set xb [expr {$xc - $side / 2.0 + 1.0}]
    vw m5 $xb [expr {$pt - 0.5}] [expr {$pt + 1.6}] 1.0
    stack 3 5 $xb [expr {$pt + 1.5}]
    pin $bot $xb [expr {$pt + 1.5}]
    set xt [expr {$xc + $side / 2.0 - 1.5}]
    vw m6 $xt [expr {$pt - 2.0}] [expr {$pt + 4.0}] 2.0
    top_stack $xt [expr {$pt + 3.0}]
    pin $top $xt [expr {$pt + 3.0}]
}

# R1: four segments a side, interleaved A B B A A B B A, with the terminals on top
proc draw_r1 {x0 ytop} {
    global r1_w r1_l r1_seg
    # an even count a side leaves both ends of each chain on top
    if {$r1_seg % 2} { error "r1_seg must be even" }
    set seg [expr {$r1_l / $r1_seg}]
    set head [expr {$seg / 2.0 + 0.28}]
    set yc [expr {$ytop - $head - 2.0}]
    set yt [expr {$yc + $head}]
    set yb [expr {$yc - $head}]
    set pitch 3.0
    set order {}
    for {set i 0} {$i < 2 * $r1_seg} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? "p" : "n"}]
    }
    set i 0
    foreach side $order {
        set x($i) [expr {$x0 + $pitch * $i}]
        place int1 r1_$i rppd $x($i) $yc w $r1_w l $seg guard 0 bar 0 vias 0
        lappend seglist($side) $i
        incr i
    }
    # Each side's chain alternates bottom and top joins; a join over the other side's
    # heads runs on metal2
    foreach side {p n} first {vinp vinn} last {g1p g1n} {
        set l $seglist($side)
        for {set k 0} {$k < [llength $l] - 1} {incr k} {
            set a [lindex $l $k]
            set b [lindex $l [expr {$k + 1}]]
            set y [expr {$k % 2 == 0 ? $yb : $yt}]
            if {$b == $a + 1} {
                hw m1 [expr {$x($a) - 0.2}] [expr {$x($b) + 0.2}] $y 0.3
            } else {
                via 1 $x($a) $y
                via 1 $x($b) $y
                hw m2 $x($a) $x($b) $y 0.4
            }
        }
        foreach i [list [lindex $l 0] [lindex $l end]] net [list $first $last] {
            stack 1 3 $x($i) $yt
            pin $net $x($i) $yt
        }
    }
    return [expr {$x0 + $pitch * 2 * $r1_seg}]
}

# C1: eight units a side in two rows; columns A B B A A B B A, both units of a column
# of one side. A columns (g1p over v1n) leave below, B columns (g1n over v1p) above.
proc draw_c1 {x0 ytop} {
    global c1_unit c1_cols c1_rows
    set u $c1_unit
    set plate [expr {$u + 1.2}]
    set px [expr {$plate + 2.0}]
    set y1 [expr {$ytop - 8.0 - $plate / 2.0}]
    set yn [expr {$y1 - ($c1_rows - 1) * $px}]
    set top1 [expr {$y1 + $plate / 2.0}]
    set bot2 [expr {$yn - $plate / 2.0}]
    set xl [expr {$x0 + 6.0}]
    for {set c 0} {$c < $c1_cols} {incr c} {
        set xc [expr {$xl + $plate / 2.0 + $c * $px}]
        set a [expr {($c % 4 == 0 || $c % 4 == 3)}]
        lappend cols($a) $xc
        for {set r 0} {$r < $c1_rows} {incr r} {
            place int1 c1_${c}_$r cap_cmim $xc [expr {$y1 - $r * $px}] w $u l $u
        }
        # the column's units: metal5 on the left, TopMetal1 on the right
        set xm [expr {$xc - $u / 4.0}]
        set xt [expr {$xc + $u / 4.0}]
        if {$a} {
            vw m5 $xm [expr {$bot2 - 3.0}] $y1 3.0
            vw m6 $xt [expr {$bot2 - 6.5}] $y1 3.0
            via 4 $xm [expr {$bot2 - 2.0}] {0.6 0.6} {0.6 0.6}
        } else {
            vw m5 $xm $yn [expr {$top1 + 3.0}] 3.0
            vw m6 $xt $yn [expr {$top1 + 6.5}] 3.0
            via 4 $xm [expr {$top1 + 2.0}] {0.6 0.6} {0.6 0.6}
        }
    }
    set xr [expr {$xl + $c1_cols * $px}]

    # B columns: v1p on metal4, g1n on TopMetal1, both above the array
    set bl [expr {[lindex $cols(0) 0] - $u / 4.0}]
    set br [expr {[lindex $cols(0) end] + $u / 4.0}]
    hw m4 [expr {$bl - 1.0}] [expr {$br - $u / 2.0 + 0.3}] [expr {$top1 + 2.0}] 0.6
    stack 3 4 [expr {$bl - 1.0}] [expr {$top1 + 2.0}]
    pin v1p [expr {$bl - 1.0}] [expr {$top1 + 2.0}]
    hw m6 [expr {$bl + $u / 2.0 - 1.5}] [expr {$br + 1.5}] [expr {$top1 + 5.5}] 2.0
    top_stack [expr {$bl + $u / 2.0}] [expr {$top1 + 5.5}]
    pin g1n [expr {$bl + $u / 2.0}] [expr {$top1 + 5.5}]

    # A columns: v1n on metal4 and g1p on TopMetal1 below, brought up the left side
    set ar [expr {[lindex $cols(1) end] - $u / 4.0}]
    hw m4 [expr {$x0 + 1.0}] [expr {$ar + 0.3}] [expr {$bot2 - 2.0}] 0.6
    vw m4 [expr {$x0 + 1.0}] [expr {$bot2 - 2.3}] [expr {$top1 + 2.0}] 0.6
    via 3 [expr {$x0 + 1.0}] [expr {$top1 + 2.0}]
    pin v1n [expr {$x0 + 1.0}] [expr {$top1 + 2.0}]
    hw m6 [expr {$x0 + 3.5}] [expr {$ar + $u / 2.0 + 1.5}] [expr {$bot2 - 5.5}] 2.0
    vw m6 [expr {$x0 + 3.5}] [expr {$bot2 - 6.5}] [expr {$top1 + 5.5}] 2.0
    top_stack [expr {$x0 + 3.5}] [expr {$top1 + 5.5}]
    pin g1p [expr {$x0 + 3.5}] [expr {$top1 + 5.5}]
    return $xr
}

proc pin_free {x} {
    global pins
    foreach p $pins {
        if {abs([lindex $p 1] - $x) < 0.85} { return 0 }
    }
    return 1
}

# Place a gate at the first x from the given one where none of its pins falls on a column in use
proc tgate_pins {name cell x ybot nets} {
    global tg
    while 1 {
        set ok 1
        dict for {role xp} [dict get $tg($cell) pins] {
            if {![pin_free [expr {$x + $xp}]]} { set ok 0 }
        }
        if {$ok} break
        set x [expr {$x + 0.5}]
    }
    load int1
    getcell $cell child 0 0 parent [s $x] [s $ybot]
    identify $name
    dict for {role xp} [dict get $tg($cell) pins] {
        pin [dict get $nets $role] [expr {$x + $xp}] $ybot
    }
    return [expr {$x + [dict get $tg($cell) width] + 1.5}]
}

proc draw_int1 {} {
    global tg pins ota_info d1_wn d1_wp d1_l d1_nf rst_wn rst_wp rst_l cm_wn cm_wp cm_l
    global cs_side ct_side cb_w cb_l
    set pins {}
    set xr [draw_ota ota]
    set tg(tgate_d1) [draw_tgate tgate_d1 $d1_wn $d1_wp $d1_l $d1_nf]
    set tg(tgate_rst) [draw_tgate tgate_rst $rst_wn $rst_wp $rst_l 1]
    set tg(tgate_cm) [draw_tgate tgate_cm $cm_wn $cm_wp $cm_l 1]
    set tg(gboost) [draw_gboost gboost $cb_w $cb_l]
    load int1

    set nets {vss vdd vinp vinn g1p g1n o1p o1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb
        ri rib p1 p1b p2 p2b vcm vb ib vcmfb tp tn bp bn d1bh d1ah}
    set pitch 0.9
    set ychan [expr {$pitch * [llength $nets] + 1.5}]
    set ybot [expr {$ychan + 1.0}]

    # Lower row: R1, C1, the CMFB capacitors. The row starts under the dump gates, past the
    # two gate boosters, so that the summing-node and C1 lines stay short.
    set ytop 0.0
    set x [draw_r1 [expr {2.0 + 2.0 * ([dict get $tg(gboost) width] + 1.5)}] $ytop]
    set x [draw_c1 [expr {$x + 2.0}] $ytop]
    set x [expr {$x + 4.0}]
    foreach name {csp csn ctp ctn} side [list $cs_side $cs_side $ct_side $ct_side] top {v1p v1n tp tn} \
            bot {vcmfb vcmfb bp bn} {
        set yc [expr {$ytop - 6.0 - $side / 2.0 - 0.6}]
        cap_up $name [expr {$x + $side / 2.0 + 0.6}] $yc $side $top $bot
        set x [expr {$x + $side + 1.2 + 4.0}]
    }

    # Upper row: the gate boosters, the dump and reset gates next to OTA1's inputs, OTA1,
    # the CMFB gates. Each block moves right until none of its pins falls on a column in use.
    set x 0.0
    foreach name {xbd1b xbd1a} in {d1b d1a} inb {d1bb d1ab} h {d1bh d1ah} {
        set x [tgate_pins $name gboost $x $ybot [dict create in $in inb $inb h $h vdd vdd vss vss]]
    }
    foreach name {xd1ap xd1an xd1bp xd1bn} a {coan coap cobn cobp} b {g1p g1n g1p g1n} \
            en {d1ah d1ah d1bh d1bh} enb {d1ab d1ab d1bb d1bb} {
        set x [tgate_pins $name tgate_d1 $x $ybot [dict create a $a b $b en $en enb $enb vdd vdd vss vss]]
    }
    foreach name {xrstp xrstn} a {g1p g1n} b {v1n v1p} {
        set x [tgate_pins $name tgate_rst $x $ybot [dict create a $a b $b en ri enb rib vdd vdd vss vss]]
    }

    set ota_pins [dict create vss -6.5 vdd -5.5]
    foreach net {inp inn vcmfb outp outn ibias} {
        dict set ota_pins $net [dict get $xr $net]
    }
    set xo [expr {$x + 7.0}]
    while 1 {
        set ok 1
        dict for {net xp} $ota_pins {
            if {![pin_free [expr {$xo + $xp}]]} { set ok 0 }
        }
        if {$ok} break
        set xo [expr {$xo + 0.5}]
    }
    set yo [expr {$ychan - [dict get $ota_info bottom] + 1.0}]
    load int1
    getcell ota child 0 0 parent [s $xo] [s $yo]
    identify xota
    foreach net {vss vdd} xp {-6.5 -5.5} {
        set yr [expr {$yo + [dict get $ota_info $net]}]
        hw m1 [expr {$xo - 1.2}] [expr {$xo + $xp - 0.3}] $yr 0.6
        stack 1 3 [expr {$xo + $xp}] $yr
        vw m3 [expr {$xo + $xp}] $ybot $yr 0.4
        pin $net [expr {$xo + $xp}] $ybot
    }
    foreach net {inp inn vcmfb outp outn ibias} to {g1p g1n vcmfb o1p o1n ib} {
        set x [expr {$xo + [dict get $xr $net]}]
        vw m3 $x $ybot [expr {$yo + [dict get $ota_info low_$net]}] 0.4
        pin $to $x $ybot
    }

    set x [expr {$xo + [dict get $ota_info right] + 3.0}]
    foreach name {xs1 xs2 xs3 xs4 xs5 xs6 xs7 xs8} a {tp bp tn bn tp bp tn bn} \
            b {vcm vb vcm vb v1p vcmfb v1n vcmfb} p {p1 p1 p1 p1 p2 p2 p2 p2} {
        set x [tgate_pins $name tgate_cm $x $ybot [dict create a $a b $b en $p enb ${p}b vdd vdd vss vss]]
    }

    # Channel, then the ports on their lines
    array set yline [channel_draw $nets 1.0 $pitch]
    foreach p $pins { lappend px([lindex $p 0]) [lindex $p 1] }
    foreach net {vinp vinn o1p o1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb
            ri rib p1 p1b p2 p2b vcm ib vb vdd vss} {
        label_at m4 [lindex [lsort -real $px($net)] 0] $yline($net) $net
    }
}

if {$part eq "ota"} {
    draw_ota ota
    set top ota
} else {
    draw_int1
    set top int1
}

load $top
select top cell
file mkdir $outdir
gds write $outdir/$top.gds
quit -noprompt
