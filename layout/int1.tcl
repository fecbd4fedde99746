# int1: the first integrator, drawn by Magic in batch (make layout)

# Sizes, from spice/int1.spice and the leaf schematics
set pair_w      1.25   ;# finger width of the input pair (35u = 14 units of 2 fingers)
set pair_l      1.0
set pair_units  14     ;# units of 2 fingers per input device, half in each row
set tail_w      5.0    ;# M9: 24 fingers
set tail_nf     24
set ref_w       5.0    ;# M10
set nl_l        1.0    ;# NMOS length of M7 to M10
set sink_w      2.5    ;# M7, M8: w7 = 80u in 32 fingers
set sink_nf     32
set load_w      10.0   ;# M3, M4: 50u in 5 fingers
set load_nf     5
set cross_w     2.6    ;# Mxa, Mxb
set pl_l        0.5    ;# PMOS length
set drive_w     5.0    ;# M5, M6: w5 = 160u in 32 fingers
set drive_nf    32
set rcm_w       0.5    ;# Ra, Rb: 190u long, in segments
set rcm_l       190.0
set rcm_seg     8
set rz_w        1.0    ;# Rz: lz = 2u
set rz_l        2.0
set cc_side     30.0   ;# Cc: wc = 30u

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

# A MOS row: one multi-finger device with its sources on a rail below, its drains on a
# metal2 bus across the diffusion at height dy (from the diffusion centre) and its gates
# joined by the generator's metal1 bar on top. Returns the geometry that routing needs.
proc mos {cell name device w l nf x y args} {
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

# Join strips to the rail below (metal1) or to a drain bus (metal2 at height y, width bw)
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

proc pair_row {cell row x0 y0 order xr} {
    global pair_w
    set y [row_origin $y0 $pair_w]
    set pitch 3.3
    set i 0
    set units {}
    foreach role $order {
        set x [expr {$x0 + 1.53 + $i * $pitch}]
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

    # Track columns: vss and vdd on metal1 at the left, signals on metal3
    set rowend [expr {3.3 * ($pair_units + 2)}]
    set xr [dict create vss -1.2 vdd -1.2 vcmfb -2.4 inp -3.3 inn -4.2]
    set k 0
    foreach net {outp outn tail ibias ap an cmg} {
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
        set gx [expr {[lindex [dict get $d xs] 0] + ($nl_l + 0.38) / 2.0}]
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
    set gx [expr {[lindex [dict get $d10 xs] 0] + ($nl_l + 0.38) / 2.0}]
    gate_up $d10 $gx 1
    set y0 [expr {$yl + 0.6}]

    # Input pair: two rows, cross-coupled, so that both devices share one centroid
    set half [expr {$pair_units / 2}]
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

    set ytop $y0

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
    set xend [expr {$xres + 2.0 * $n}]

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
    return $xr
}

if {$part eq "ota"} {
    draw_ota ota
    set top ota
} else {
    error "int1: only the ota part is drawn so far"
}

load $top
select top cell
file mkdir $outdir
gds write $outdir/$top.gds
quit -noprompt
