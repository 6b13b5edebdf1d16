set cell rxmix_core
set load_key RL

# injector layout choices, in um
set tap_gap 0.6
set well_edge 0.35
set well_clear 1.0
set cap_gap 2.0

# injector A west of the centre feeds XP, injector B mirrors it and feeds XN
set injector_devices {
    MP3 {even VDDM odd IA1 gate GIP}
    MP4 {even IA1 odd IA2 gate GIN}
    MP1 {even XP odd IA2 gate VB}
    MP2 {even XN odd IB2 gate VB}
    MP6 {even IB1 odd IB2 gate GIP}
    MP5 {even VDDM odd IB1 gate GIN}
}
set injector_lowers {IA1 XP IB1 XN}

proc injector_items {} {
    global dummy_fingers injector_devices
    set items [list [list name DPa nf $dummy_fingers role dummy]]
    foreach {name nets} $injector_devices {
        lappend items [dict merge [list name $name nf [size $name ng] role device] $nets]
    }
    lappend items [list name DPb nf $dummy_fingers role dummy]
    return $items
}

# space from the row's active area down and up to the band's edges
proc band_below {} {
    global tap_gap ring_w well_edge
    return [expr {0.37 + $tap_gap + $ring_w + $well_edge}]
}

# LO gate tracks over the active area, beyond the upper straps when those lie outside
proc lo_tracks {w} {
    global strap_h
    if {![outside $w]} {return {1.0 1.8}}
    set gip [expr {0.22 + 0.5 + $strap_h + 0.5}]
    return [list $gip [+ $gip 0.8]]
}

proc band_above {w} {
    return [expr {[lindex [lo_tracks $w] 1] + 0.6}]
}

# offsets in the channel east of the inner ring
proc channel_plan {} {
    global trunk_w tm1_w
    set rb_len [expr {[size RB l] + 1.22}]
    set vb 0.5
    set gip [expr {$vb + 2.0}]
    set gin [expr {$gip + 2.0}]
    set rbi [expr {$gin + $tm1_w / 2.0 + 1.0 + $rb_len / 2.0}]
    set vcm [expr {$rbi + $rb_len / 2.0 + 1.0 + $trunk_w / 2.0}]
    return [dict create vb $vb gip $gip gin $gin rbi $rbi vcm $vcm width [expr {$vcm + $trunk_w / 2.0 + 1.0}]]
}

# spans of x0 to x1 that keep space from every {net t0 t1} in blocked
proc free_spans {x0 x1 blocked space} {
    set cuts {}
    foreach item $blocked {
        lassign $item - t0 t1
        lappend cuts [list [- $t0 $space] [+ $t1 $space]]
    }
    set spans {}
    set start $x0
    foreach cut [lsort -real -index 0 $cuts] {
        lassign $cut c0 c1
        if {$c1 <= $start} continue
        if {$c0 > $x1} break
        if {$c0 > $start} {lappend spans [list $start $c0]}
        set start [max $start $c1]
    }
    if {$start < $x1} {lappend spans [list $start $x1]}
    return $spans
}

# N+ tie in the N-well
proc ntie {x0 y0 x1 y1} {
    r nsd $x0 $y0 $x1 $y1
    r m1 [+ $x0 0.02] [+ $y0 0.02] [- $x1 0.02] [- $y1 0.02]
    r nsc [+ $x0 0.07] [+ $y0 0.07] [- $x1 0.07] [- $y1 0.07]
}

proc injector_plan {} {
    global tap_gap ring_w well_edge well_clear cap_gap
    foreach device {MP1 MP2 MP3 MP4 MP5 MP6} {
        if {[size $device kind] ne "sg13_lv_pmos"} {error "$device is [size $device kind], the layout draws sg13_lv_pmos"}
        set total [expr {[size $device wf] * [size $device ng]}]
        if {abs($total - [size $device w]) > 0.001 * $total} {
            error "$device has w [size $device w] but wf times ng is $total"
        }
        foreach key {wf l} {
            if {[size $device $key] != [size MP1 $key]} {error "$device and MP1 differ in $key and cannot share a row"}
        }
    }
    set w [size MP1 wf]
    set l [size MP1 l]
    if {$l >= 0.42} {error "MP1 has l $l, but the injector row takes its LO gates from the gate bars drawn below 0.42 um"}
    set row [row_width [injector_items] $l]
    set channel [channel_plan]
    set cap_h [expr {[size CINJ l] + 1.2}]
    return [dict create \
        width [expr {$row + 2 * ($tap_gap + $ring_w + $well_edge + $well_clear)}] \
        height [expr {$w + [band_below] + [band_above $w]}] \
        channel [dict get $channel width] trunks [list [dict get $channel vb] [dict get $channel vcm]] \
        column [expr {[size CINJ w] + 1.2}] above [+ $cap_h $cap_gap] below [+ $cap_h $cap_gap]]
}

proc draw_injectors {band} {
    global tap_gap ring_w well_edge cap_gap injector_lowers trunk_w
    dict with band {}
    set w [size MP1 wf]
    set l [size MP1 l]
    set y [expr {$y0 + [band_below] + $w / 2.0}]

    # row
    set items [injector_items]
    set row_x0 [expr {$xc - [row_width $items $l] / 2.0}]
    set row_x1 [expr {2 * $xc - $row_x0}]
    set placed [row_draw $items $row_x0 $y $w $l $injector_lowers sg13_lv_pmos]
    set segments [straps $placed $y $w $l $injector_lowers]
    # inner stack nodes, named over the first finger's gate, clear of the strap vias
    foreach segment $segments {
        lassign $segment - net s0 b0 s1 b1
        if {$net in {IA1 IA2 IB1 IB2} && ![info exists named($net)]} {
            net_label $net m3 [expr {$s0 + 0.1 + [pitch $l] / 2.0}] [expr {($b0 + $b1) / 2.0}]
            set named($net) 1
        }
    }

    # N-well and its ring
    set rx0 [- $row_x0 $tap_gap]
    set rx1 [+ $row_x1 $tap_gap]
    set ry0 [expr {$y - $w / 2.0 - 0.37 - $tap_gap}]
    set ry1 [expr {$y + $w / 2.0 + 0.37 + $tap_gap}]
    r nwell [- $rx0 $ring_w $well_edge] [- $ry0 $ring_w $well_edge] [+ $rx1 $ring_w $well_edge] [+ $ry1 $ring_w $well_edge]
    ntie [- $rx0 $ring_w] [- $ry0 $ring_w] [+ $rx1 $ring_w] $ry0
    ntie [- $rx0 $ring_w] $ry1 [+ $rx1 $ring_w] [+ $ry1 $ring_w]
    ntie [- $rx0 $ring_w] [- $ry0 $ring_w] $rx0 [+ $ry1 $ring_w]
    ntie $rx1 [- $ry0 $ring_w] [+ $rx1 $ring_w] [+ $ry1 $ring_w]
    tie_dummies $placed $y $w $l $rx0 $rx1 $xc

    # supply straps out to the ring sides
    foreach segment $segments {
        lassign $segment - net s0 b0 s1 b1
        if {$net ne "VDDM"} continue
        # straps inside the active area meet the ring through the dummy plates, outer ones need their own via
        set from [expr {[outside $w] ? 1 : 2}]
        if {$s0 < $xc} {
            r m3 [- $rx0 $ring_w -0.1] $b0 $s1 $b1
            stack $from 3 [- $rx0 $ring_w -0.2] [+ $b0 0.1] [- $rx0 0.2] [- $b1 0.1]
        } else {
            r m3 $s0 $b0 [+ $rx1 $ring_w -0.1] $b1
            stack $from 3 [+ $rx1 0.2] [+ $b0 0.1] [+ $rx1 $ring_w -0.2] [- $b1 0.1]
        }
    }

    # ring to the loads' VDDM strap, west of the quads and loads
    lassign $vdd vdd_x0 y_vdd
    set x_v [expr {min($rx0 - $ring_w / 2.0, $west - 1.0 - $trunk_w / 2.0)}]
    set ry_mid [expr {$ry1 + $ring_w / 2.0}]
    stack 1 4 [- $rx0 $ring_w -0.2] [- $ry_mid 0.2] [- $rx0 0.2] [+ $ry_mid 0.2]
    r m4 [- $x_v [/ $trunk_w 2]] [- $ry_mid 0.3] [- $rx0 0.1] [+ $ry_mid 0.3]
    r m4 [- $x_v [/ $trunk_w 2]] [- $ry_mid 0.3] [+ $x_v [/ $trunk_w 2]] [+ $y_vdd 1.0]
    r m3 [- $x_v [/ $trunk_w 2]] [- $y_vdd 0.185] [+ $vdd_x0 0.5] [+ $y_vdd 1.0]
    via 3 [- $x_v [/ $trunk_w 2] -0.05] [- $y_vdd 0.1] [+ $x_v [/ $trunk_w 2] -0.05] [+ $y_vdd 0.95]

    # channel columns
    set plan [channel_plan]
    foreach key {vb gip gin rbi vcm} {set x_$key [+ $channel [dict get $plan $key]]}

    # VB on the bottom gate line of MP1 and MP2, out to its trunk
    set mp1 [lindex $placed [lsearch -index 1 $placed MP1]]
    set x_mp1 [expr {[dict get $mp1 x] - [inst_w [dict get $mp1 nf] $l] / 2.0}]
    set y_b1 [gate_line $placed $y $w $l bottom VB $x_mp1 [+ $x_vb 0.3]]
    r m4 [- $x_vb [/ $trunk_w 2]] 0 [+ $x_vb [/ $trunk_w 2]] [+ $y_b1 0.3]
    via 3 [- $x_vb 0.25] [- $y_b1 0.15] [+ $x_vb 0.25] [+ $y_b1 0.15]

    # LO gates reach their tracks over the ring on Metal2 plates from the top gate bars, or on
    # Metal2 stubs from the gate taps when the straps lie outside
    lassign [lo_tracks $w] gip_up gin_up
    set y_gip [expr {$y + $w / 2.0 + $gip_up}]
    set y_gin [expr {$y + $w / 2.0 + $gin_up}]
    set starts {}
    foreach item $placed {
        if {[dict get $item role] ne "device"} continue
        set net [dict get $item gate]
        if {$net ni {GIP GIN}} continue
        set track [expr {$net eq "GIP" ? $y_gip : $y_gin}]
        if {[outside $w]} {
            set nf [dict get $item nf]
            for {set k 0} {$k <= $nf} {incr k} {
                if {[rises $item $k]} continue
                set sx [expr {[dict get $item x] + [strip_x $k $nf $l]}]
                r m2 [- $sx 0.15] [gate_y $y $w $l top] [+ $sx 0.15] [+ $track 0.2]
                r via2 [- $sx 0.1] [- $track 0.1] [+ $sx 0.1] [+ $track 0.1]
                if {![dict exists $starts $net]} {dict set starts $net [- $sx 0.3]}
            }
            continue
        }
        set half [expr {[dict get $item nf] * [pitch $l] / 2.0}]
        set x0 [- [dict get $item x] $half]
        set x1 [+ [dict get $item x] $half]
        r m2 $x0 [expr {$y + $w / 2.0 + 0.12}] $x1 [+ $track 0.2]
        r via2 [+ $x0 0.1] [- $track 0.1] [- $x1 0.1] [+ $track 0.1]
        if {![dict exists $starts $net]} {dict set starts $net $x0}
    }
    r m3 [dict get $starts GIP] [- $y_gip 0.2] [+ $x_gip 0.3] [+ $y_gip 0.2]
    r m3 [dict get $starts GIN] [- $y_gin 0.2] [+ $x_gin 0.3] [+ $y_gin 0.2]
    via 3 [- $x_gip 0.25] [- $y_gip 0.15] [+ $x_gip 0.25] [+ $y_gip 0.15]
    via 3 [- $x_gin 0.25] [- $y_gin 0.15] [+ $x_gin 0.25] [+ $y_gin 0.15]
    net_label GIP m3 [- $x_gip 0.6] $y_gip
    net_label GIN m3 [- $x_gin 0.6] $y_gin

    # drain risers, in the widest slot between the quad and transconductor trunks that is free
    # on both sides of the centre
    foreach segment $segments {
        lassign $segment - net s0 b0 s1 b1
        if {$net eq "XP"} {set drain_a [list $s0 $b0 $s1 $b1]}
        if {$net eq "XN"} {set drain_b [list $s0 $b0 $s1 $b1]}
    }
    lassign $drain_a a0 d0 a1 d1
    lassign $drain_b b0 - b1 -
    set blocked [concat $trunks $mg_trunks]
    set slots {}
    foreach slot [free_spans [+ $a0 0.1] [- $a1 0.1] $blocked 0.3] {
        lassign $slot f0 f1
        foreach mirror [free_spans [expr {2 * $xc - $b1 + 0.1}] [expr {2 * $xc - $b0 - 0.1}] \
                [lmap trunk $blocked {lassign $trunk net t0 t1; list $net [expr {2 * $xc - $t1}] [expr {2 * $xc - $t0}]}] 0.3] {
            lassign $mirror m0 m1
            if {min($f1, $m1) - max($f0, $m0) >= 0.5} {lappend slots [list [max $f0 $m0] [min $f1 $m1]]}
        }
    }
    if {![llength $slots]} {error "no room for the injector drain risers between the quad and transconductor trunks"}
    set mid [expr {($a0 + $a1) / 2.0}]
    set best ""
    foreach slot $slots {
        lassign $slot f0 f1
        set riser [expr {min(1.0, $f1 - $f0)}]
        set x [expr {min(max($mid, $f0 + $riser / 2.0), $f1 - $riser / 2.0)}]
        if {$best eq "" || $riser > [lindex $best 1] + 0.01 || ($riser > [lindex $best 1] - 0.01 && abs($x - $mid) < abs([lindex $best 0] - $mid))} {
            set best [list $x $riser]
        }
    }
    lassign $best x_a riser
    set x_a [c $x_a]
    set x_b [expr {2 * $xc - $x_a}]
    set half [expr {$riser / 2.0}]
    lassign $xp_bus - y_xp -
    lassign $xn_bus - y_xn -
    foreach x [list $x_a $x_b] y_bus [list $y_xp $y_xn] {
        r m4 [- $x $half] [- $y_bus [/ $bus_h 2]] [+ $x $half] $d1
        via 3 [- $x $half -0.05] [+ $d0 0.05] [+ $x $half -0.05] [- $d1 0.05]
    }
    # Each drain bus meets its tail-node bus through one via, so that an open injector shows in LVS.
    via 3 [- $x_a $half -0.05] [- $y_xp 0.45] [+ $x_a $half -0.05] [+ $y_xp 0.45]
    via 3 [- $x_b $half -0.05] [- $y_xn 0.45] [+ $x_b $half -0.05] [+ $y_xn 0.45]

    # injection capacitors over and under the LO capacitors, joined to them on Metal5
    lassign $clo y_clo1 y_clo2 clo_h
    set cap_w [expr {[size CINJ w] + 1.2}]
    set cap_h [expr {[size CINJ l] + 1.2}]
    set cap_cell [devcell cap_cmim [list w [size CINJ w] l [size CINJ l] wmax [size CINJ w] lmax [size CINJ l]]]
    set cx_cap [expr {$x_e - $cap_w / 2.0}]
    set y_cap1 [expr {$y_clo1 + $clo_h / 2.0 + $cap_gap + $cap_h / 2.0}]
    set y_cap2 [expr {$y_clo2 - $clo_h / 2.0 - $cap_gap - $cap_h / 2.0}]
    place CINJ1 $cap_cell $cx_cap $y_cap1
    place CINJ2 $cap_cell $cx_cap $y_cap2
    r m5 [- $x_e 2.0] [expr {$y_clo1 + $clo_h / 2.0 - 0.5}] $x_e [expr {$y_cap1 - $cap_h / 2.0 + 0.5}]
    r m5 [- $x_e 2.0] [expr {$y_cap2 + $cap_h / 2.0 - 0.5}] $x_e [expr {$y_clo2 - $clo_h / 2.0 + 0.5}]

    # LO feeds and gate bias, GIP's feed kept clear of the quads' LO feeds on TopMetal2
    lassign $lo_lines - y_l2t
    set y_fgip [expr {max($y_cap1, $y_l2t + 6.0)}]
    set y_fgin $y_cap2
    r m4 [- $x_gip 0.3] [- $y_gip 0.3] [+ $x_gip 0.3] $y_fgip
    r m4 [- $x_gin 0.3] $y_fgin [+ $x_gin 0.3] [+ $y_gin 0.3]
    foreach y_cap [list $y_cap1 $y_cap2] x_feed [list $x_gip $x_gin] y_feed [list $y_fgip $y_fgin] {
        plate_link $cx_cap $y_cap [size CINJ w] [size CINJ l] west $x_feed $y_feed
        feed $x_feed $y_feed
    }
    gate_bias {RBI1 RBI2} $x_rbi [list [list $x_gip $y_fgip] [list $x_gin $y_fgin]] $x_vcm
    r m4 [- $x_vcm [/ $trunk_w 2]] 0 [+ $x_vcm [/ $trunk_w 2]] [+ $y_fgip 0.3]

    # south pins
    pin VB 12 m4 [- $x_vb [/ $trunk_w 2]] 0 [+ $x_vb [/ $trunk_w 2]] $y_pin
    pin VCMINJ 13 m4 [- $x_vcm [/ $trunk_w 2]] 0 [+ $x_vcm [/ $trunk_w 2]] $y_pin
}

source [file join [file dirname [info script]] rxmix_core_plain.tcl]
