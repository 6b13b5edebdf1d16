set cell rxmix_core
set load_key RL

# injector layout choices, in um
set tap_gap 0.6
set well_edge 0.35
set well_clear 1.0
set cap_gap 2.0

# Injector A west of the centre feeds XP, injector B mirrors it and feeds XN. On each side the
# limit device sits between its two stacks, so that SA and SB take one lower strap each and the
# two lower drains of each injector lie at the ends.
set injector_devices {
    MPA2 {even XP odd IA1 gate GIN}
    MPA1 {even SA odd IA1 gate GIP}
    MPL1 {even VDDM odd SA gate VB}
    MPA3 {even SA odd IC1 gate GIN}
    MPA4 {even XP odd IC1 gate GIP}
    MPB4 {even XN odd ID1 gate GIP}
    MPB3 {even SB odd ID1 gate GIN}
    MPL2 {even VDDM odd SB gate VB}
    MPB1 {even SB odd IB1 gate GIP}
    MPB2 {even XN odd IB1 gate GIN}
}
set injector_lowers {SA XP SB XN}
set injector_labels {SA IA1 IC1 SB IB1 ID1}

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
    global tap_gap ring_w well_edge well_clear cap_gap injector_devices
    foreach {device -} $injector_devices {
        if {[size $device kind] ne "sg13_lv_pmos"} {error "$device is [size $device kind], the layout draws sg13_lv_pmos"}
        set total [expr {[size $device wf] * [size $device ng]}]
        if {abs($total - [size $device w]) > 0.001 * $total} {
            error "$device has w [size $device w] but wf times ng is $total"
        }
        if {[size $device ng] % 2} {error "$device has an odd finger count, so injector B is no mirror image of injector A"}
        foreach key {wf l} {
            if {[size $device $key] != [size MPL1 $key]} {error "$device and MPL1 differ in $key and cannot share a row"}
        }
    }
    set w [size MPL1 wf]
    set l [size MPL1 l]
    if {$l >= 0.42} {error "MPL1 has l $l, but the injector row takes its LO gates from the gate bars drawn below 0.42 um"}
    set row [row_width [injector_items] $l]
    set channel [channel_plan]
    set cap_h [expr {[size CINJ l] + 1.2}]
    return [dict create \
        width [expr {$row + 2 * ($tap_gap + $ring_w + $well_edge + $well_clear)}] \
        height [expr {$w + [band_below] + [band_above $w]}] \
        channel [dict get $channel width] trunks [list [dict get $channel vb] [dict get $channel vcm]] \
        column [expr {[size CINJ w] + 1.2}] above [+ $cap_h $cap_gap] below [+ $cap_h $cap_gap]]
}

# slots of x0 to x1 at least 0.5 wide that keep space from every {net t0 t1} in blocked, both
# there and in the mirror image about xc
proc clear_slots {x0 x1 blocked xc} {
    set mirrored [lmap item $blocked {lassign $item net t0 t1; list $net [expr {2 * $xc - $t1}] [expr {2 * $xc - $t0}]}]
    set slots {}
    foreach slot [free_spans $x0 $x1 $blocked 0.3] {
        lassign $slot f0 f1
        foreach mirror [free_spans $x0 $x1 $mirrored 0.3] {
            lassign $mirror m0 m1
            if {min($f1, $m1) - max($f0, $m0) >= 0.5} {lappend slots [list [max $f0 $m0] [min $f1 $m1]]}
        }
    }
    return $slots
}

# centre and width of a piece at most widest wide in the widest slot, nearest to target among equals
proc best_slot {slots target widest} {
    set best ""
    foreach slot $slots {
        lassign $slot f0 f1
        set width [expr {min($widest, $f1 - $f0)}]
        set x [expr {min(max($target, $f0 + $width / 2.0), $f1 - $width / 2.0)}]
        if {$best eq "" || $width > [lindex $best 1] + 0.01 || ($width > [lindex $best 1] - 0.01 && abs($x - $target) < abs([lindex $best 0] - $target))} {
            set best [list $x $width]
        }
    }
    return $best
}

# Metal3 up to Metal5 on a strap segment of side A, clear of the Metal4 trunks on both sides
proc strap_stack {segment blocked xc what} {
    lassign $segment - net s0 b0 s1 b1
    set slots [clear_slots [+ $s0 0.1] [- $s1 0.1] $blocked $xc]
    if {![llength $slots]} {error "no room for the $what stack on $net between the quad trunks"}
    set x [c [lindex [best_slot $slots [expr {($s0 + $s1) / 2.0}] 0.5] 0]]
    foreach side [list $x [expr {2 * $xc - $x}]] {
        stack 3 5 [- $side 0.25] [+ $b0 0.1] [+ $side 0.25] [- $b1 0.1]
    }
    return $x
}

proc draw_injectors {band} {
    global tap_gap ring_w well_edge cap_gap injector_lowers injector_labels trunk_w
    dict with band {}
    set w [size MPL1 wf]
    set l [size MPL1 l]
    set y [expr {$y0 + [band_below] + $w / 2.0}]

    # row
    set items [injector_items]
    set row_x0 [expr {$xc - [row_width $items $l] / 2.0}]
    set row_x1 [expr {2 * $xc - $row_x0}]
    set placed [row_draw $items $row_x0 $y $w $l $injector_lowers sg13_lv_pmos]
    set segments [straps $placed $y $w $l $injector_lowers]
    # nodes inside each injector, named over the first finger's gate, clear of the strap vias
    foreach segment $segments {
        lassign $segment - net s0 b0 s1 b1
        if {$net in $injector_labels && ![info exists named($net)]} {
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

    # The limit devices' supply straps lie between the stacks' inner nodes, so they reach the
    # ring sides on Metal5. A strap inside the active area meets the ring through the dummy
    # plate, an outer one needs its own via.
    set from [expr {[outside $w] ? 1 : 2}]
    set drains_a {}
    foreach segment $segments {
        lassign $segment - net s0 b0 s1 b1
        if {$net eq "VDDM" && $s0 < $xc} {set vdd_a $segment}
        if {$net eq "XP"} {lappend drains_a $segment}
    }
    if {![info exists vdd_a] || [llength $drains_a] != 2} {error "the injector row of side A has no supply strap or not two lower drain straps"}
    set x_vs [strap_stack $vdd_a $trunks $xc "supply"]
    lassign $vdd_a - - - b0 - b1
    foreach x_ring [list [- $rx0 [/ $ring_w 2]] [+ $rx1 [/ $ring_w 2]]] x_strap [list $x_vs [expr {2 * $xc - $x_vs}]] {
        stack $from 5 [- $x_ring [/ $ring_w 2] -0.2] [+ $b0 0.1] [+ $x_ring [/ $ring_w 2] -0.2] [- $b1 0.1]
        r m5 $x_ring $b0 $x_strap $b1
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

    # VB on the bottom gate line of MPL1 and MPL2, out to its trunk
    set limit [lindex $placed [lsearch -index 1 $placed MPL1]]
    set x_limit [expr {[dict get $limit x] - [inst_w [dict get $limit nf] $l] / 2.0}]
    set y_b1 [gate_line $placed $y $w $l bottom VB $x_limit [+ $x_vb 0.3]]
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

    # Both lower drain straps of an injector join one Metal5 bus, and one riser takes the bus
    # down to the switch-source bus, in a slot clear of the quad and transconductor trunks on
    # both sides of the centre.
    set pads {}
    foreach segment $drains_a {
        lappend pads [strap_stack $segment $trunks $xc "drain"]
    }
    lassign [lsort -real $pads] p0 p1
    lassign [lindex $drains_a 0] - - - d0 - d1
    foreach x0 [list $p0 [expr {2 * $xc - $p1}]] x1 [list $p1 [expr {2 * $xc - $p0}]] {
        r m5 [- $x0 0.3] $d0 [+ $x1 0.3] $d1
    }
    set blocked [concat $trunks $mg_trunks [lmap x $pads {list XP [- $x 0.3] [+ $x 0.3]}]]
    lassign $xp_bus bus0 - bus1
    set slots [clear_slots [max [+ $p0 0.3] $bus0] [min [- $p1 0.3] $bus1] $blocked $xc]
    if {![llength $slots]} {error "no room for the injector drain risers between the quad and transconductor trunks"}
    lassign [best_slot $slots [expr {($p0 + $p1) / 2.0}] 1.0] x_a riser
    set x_a [c $x_a]
    set x_b [expr {2 * $xc - $x_a}]
    set half [expr {$riser / 2.0}]
    lassign $xp_bus - y_xp -
    lassign $xn_bus - y_xn -
    foreach x [list $x_a $x_b] y_bus [list $y_xp $y_xn] {
        r m4 [- $x $half] [- $y_bus [/ $bus_h 2]] [+ $x $half] $d1
        via 4 [- $x $half -0.05] [+ $d0 0.05] [+ $x $half -0.05] [- $d1 0.05]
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
