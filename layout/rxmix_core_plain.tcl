# magic writes its resistors without EXTBlock (and rhigh without nSD), so the GDS written here
# is completed by layout/gds_fixup.py before any check reads it

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists cell]} {set cell rxmix_core_plain}
if {![info exists sizes_file]} {set sizes_file [file join $root build sizes rxmix.tcl]}
if {![info exists gds_dir]} {set gds_dir [file join $root build layout]}
# rxmix_core sets these, and its own injector_plan and draw_injectors, before sourcing this script
if {![info exists injector_height]} {set injector_height 0.0}
if {![info exists load_key]} {set load_key RL_plain}

namespace path {::tcl::mathop ::tcl::mathfunc}

# layout choices: spacings in um, dummy and instance finger counts
set gap_inst 0.6
set dummy_fingers 2
set mt_max_fingers 40
set line_h 0.4
set ring_w 0.8
set ring_wb 1.6
set edge 0.2
set res_gap 1.0
set bus_h 1.0
set trunk_w 1.0
set tail_w 2.0
set tm1_w 1.64
set strap_h 1.0

# painting on the 5 nm grid

proc c {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc r {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    box values [c $x0] [c $y0] [c $x1] [c $y1]
    paint $layer
}

# via level n (1 to 4) with both metals
proc via {n x0 y0 x1 y1} {
    r m$n [- $x0 0.05] [- $y0 0.05] [+ $x1 0.05] [+ $y1 0.05]
    r m[+ $n 1] [- $x0 0.05] [- $y0 0.05] [+ $x1 0.05] [+ $y1 0.05]
    r via$n $x0 $y0 $x1 $y1
}

# via stack from metal lo to metal hi
proc stack {lo hi x0 y0 x1 y1} {
    for {set n $lo} {$n < $hi} {incr n} {
        if {$n == 5} {
            topvia [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
        } else {
            via $n $x0 $y0 $x1 $y1
        }
    }
}

# TopVia1 and its pads
proc topvia {x y} {
    global tm1_w
    r m5 [- $x 0.36] [- $y 0.36] [+ $x 0.36] [+ $y 0.36]
    r m6 [- $x [/ $tm1_w 2]] [- $y [/ $tm1_w 2]] [+ $x [/ $tm1_w 2]] [+ $y [/ $tm1_w 2]]
    r via5 [- $x 0.31] [- $y 0.31] [+ $x 0.31] [+ $y 0.31]
}

# Metal3 up to TopMetal2
proc feed {x y} {
    stack 3 5 [- $x 0.25] [- $y 0.15] [+ $x 0.25] [+ $y 0.15]
    topvia $x $y
    r m6 [- $x 1.0] [- $y 1.0] [+ $x 1.0] [+ $y 1.0]
    r m7 [- $x 1.0] [- $y 1.0] [+ $x 1.0] [+ $y 1.0]
    r via6 [- $x 1.0] [- $y 1.0] [+ $x 1.0] [+ $y 1.0]
}

# gate bias resistors turned upright at x, each fed from its gate feed to the west and tied to
# the trunk at x_trunk on the east
proc gate_bias {names x feeds x_trunk} {
    set cell [devcell rhigh [list w [size RB w] l [size RB l] bar 0 guard 0]]
    set term [expr {[size RB l] / 2.0 + 0.24}]
    foreach name $names feed $feeds {
        lassign $feed x_feed y_feed
        place $name $cell $x $y_feed 90
        set xg [- $x $term]
        r m3 [- $x_feed 0.3] [- $y_feed 0.2] [+ $xg 0.15] [+ $y_feed 0.2]
        r via2 [- $xg 0.1] [- $y_feed 0.1] [+ $xg 0.1] [+ $y_feed 0.1]
        r m2 [- $xg 0.45] [- $y_feed 0.185] [+ $xg 0.185] [+ $y_feed 0.185]
        set xv [+ $x $term]
        r m2 [- $xv 0.185] [- $y_feed 0.185] [+ $x_trunk 0.3] [+ $y_feed 0.185]
        stack 2 4 [- $x_trunk 0.25] [- $y_feed 0.1] [+ $x_trunk 0.25] [+ $y_feed 0.1]
    }
}

# capacitor top plate to a feed
proc plate_link {cx cy w l side x y} {
    set px0 [expr {$cx - $w / 2.0 + 0.2}]
    set px1 [expr {$cx + $w / 2.0 - 0.2}]
    set py0 [expr {$cy - $l / 2.0 + 0.2}]
    set py1 [expr {$cy + $l / 2.0 - 0.2}]
    set ya [expr {min(max($y - 1.0, $py0 + 0.1), $py1 - 2.1)}]
    if {$side eq "east"} {
        set xa [expr {$px1 - 2.1}]
    } else {
        set xa [expr {$px0 + 0.1}]
    }
    r via6 $xa $ya [+ $xa 2.0] [+ $ya 2.0]
    r m7 $xa $ya [+ $x 1.0] [+ $ya 2.0]
    r m7 [- $x 1.0] [expr {min($ya, $y - 1.0)}] [+ $x 1.0] [expr {max($ya + 2.0, $y + 1.0)}]
}

# P+ substrate tie
proc tie {x0 y0 x1 y1} {
    r psd $x0 $y0 $x1 $y1
    r m1 [+ $x0 0.02] [+ $y0 0.02] [- $x1 0.02] [- $y1 0.02]
    r psc [+ $x0 0.07] [+ $y0 0.07] [- $x1 0.07] [- $y1 0.07]
}

proc pin {name index layer x0 y0 x1 y1} {
    box values [c $x0] [c $y0] [c $x1] [c $y1]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# A net name for extraction, placed on one point of the net's own metal. A label that lands on
# another net's metal joins the two nets in extraction.
proc net_label {name layer x y} {
    box values [c $x] [c $y] [c $x] [c $y]
    label $name c $layer
}

# sizes

proc size {device key} {
    global sizes sizes_file
    if {![dict exists $sizes $device]} {error "$sizes_file has no entry $device"}
    set entry [dict get $sizes $device]
    if {![dict exists $entry $key]} {error "$sizes_file: $device has no $key"}
    return [dict get $entry $key]
}

proc read_sizes {} {
    global sizes sizes_file
    source $sizes_file
    foreach device {MT MG1 MG2 MS1 MS2 MS3 MS4} {
        if {[size $device kind] ne "sg13_lv_nmos"} {error "$device is [size $device kind], the layout draws sg13_lv_nmos"}
        set total [expr {[size $device wf] * [size $device ng]}]
        if {abs($total - [size $device w]) > 0.001 * $total} {
            error "$sizes_file: $device has w [size $device w] but wf times ng is $total"
        }
    }
    foreach device {MG1 MG2 MS1 MS2 MS3 MS4} {
        if {[size $device ng] % 2} {error "$device has an odd finger count, so it cannot be split into halves"}
    }
    foreach {a b} {MG1 MG2 MS1 MS2 MS3 MS4 MS1 MS3} {
        foreach key {wf l} {
            if {[size $a $key] != [size $b $key]} {error "$a and $b differ in $key and cannot share a row"}
        }
    }
}

# device cells

set cells [dict create]

proc devcell {kind params} {
    global cells
    set key [list $kind $params]
    if {![dict exists $cells $key]} {
        set p [dict merge [sg13g2::${kind}_defaults] $params]
        set p [sg13g2::${kind}_check $p]
        dict set cells $key [magic::gencell_makecell sg13g2::$kind {*}$p]
    }
    return [dict get $cells $key]
}

proc place {name cellname x y {orient 0}} {
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $cellname child 0 0 parent [c $x] [c $y]
    } else {
        getcell $cellname $orient child 0 0 parent [c $x] [c $y]
    }
    identify $name
    select clear
}

proc pitch {l} {return [expr {$l + 0.38}]}
proc inst_w {nf l} {return [expr {$nf * [pitch $l] + 0.3}]}
proc strip_x {k nf l} {return [expr {($k - $nf / 2.0) * [pitch $l]}]}
proc finger_x {k nf l} {return [expr {($k + 0.5 - $nf / 2.0) * [pitch $l]}]}

# Fingers too narrow for two straps between the gate lines take their straps outside the
# device. The generator then draws the gate bars on Metal1 alone, and the strips leave on
# Metal2 past them. Each gate bar is tapped on every other strip column, the one whose
# strip leaves on the far side.
proc outside {w} {
    global line_h
    return [expr {$w / 2.0 + 0.22 - $line_h / 2.0 - 0.3 - 0.2 < 0.5}]
}

# The generator centres its cell, so devices without top gate contacts sit 0.095 um high.
# Only the taps of outside straps need that, the pads grown in gate_line cover it otherwise.
proc lift {w l} {
    if {![outside $w] || $l < 0.42} {return 0.0}
    return 0.095
}

proc gate_y {y w l side} {
    set y [+ $y [lift $w $l]]
    return [expr {$side eq "top" ? $y + $w / 2.0 + 0.22 : $y - $w / 2.0 - 0.22}]
}

# from the row centre to the far edge of its metal
proc row_reach {w l} {
    global strap_h
    if {[outside $w]} {return [expr {$w / 2.0 + [lift $w $l] + 0.72 + $strap_h}]}
    return [expr {$w / 2.0 + 0.42}]
}

# strip k leaves upwards
proc rises {item k} {
    return [expr {[dict get $item rise] == ($k % 2 == 0)}]
}

proc band_span {segments band} {
    lassign [lsearch -inline -index 0 $segments $band] - - - b0 - b1
    return [list $b0 $b1]
}

# Devices shorter than 0.42 um get the generator's gate bars on Metal1 and Metal2. Longer ones
# keep single pads at the bottom only, because the generator puts their bars too close to the
# drain strips. The Metal2 strips cover only the half of the finger under their own strap, so
# that source and drain strips do not run side by side and load the switch-source nodes.
# upper is 1 when the generator's drains go to the upper strap, 0 for its sources, and empty
# for a dummy.
proc mos {kind name w l nf x y {upper ""}} {
    if {$l < 0.42} {
        set params [list w $w l $l nf $nf m 1 conn_gates 1]
        set strip [expr {$w - 0.36}]
    } else {
        set params [list w $w l $l nf $nf m 1 conn_gates 0 topc 0]
        set strip [expr {$w - 0.15}]
    }
    if {$upper ne ""} {
        set cover [expr {int(ceil(100.0 * ($strip / 2.0 - 0.195) / $strip))}]
        if {[outside $w]} {
            set params [dict merge $params {conn_gates 1 viagate 0}]
            set cover 50
        }
        set top -$cover
        set bottom +$cover
        if {$upper} {
            lappend params viadrn $top viasrc $bottom
        } else {
            lappend params viadrn $bottom viasrc $top
        }
    }
    place $name [devcell $kind $params] $x $y
}

proc nmos {args} {mos sg13_lv_nmos {*}$args}

# the generator's drains are the even strips from the left
proc upper_drain {item lowers} {
    if {[dict get $item role] ne "device"} {return ""}
    return [expr {[strip_net $item 0] ni $lowers}]
}

# A transistor row is a list of instances, each a dict of name, nf, role (device or dummy)
# and, once placed, x. A device also holds the nets of its even and odd strips (counted from
# the right when mirrored) and of its gate.
proc row_width {items l} {
    global gap_inst
    set total 0
    foreach item $items {set total [expr {$total + [inst_w [dict get $item nf] $l] + $gap_inst}]}
    return [expr {$total - $gap_inst}]
}

proc row_draw {items x0 y w l lowers {kind sg13_lv_nmos}} {
    global gap_inst
    set placed {}
    set x $x0
    foreach item $items {
        set nf [dict get $item nf]
        set width [inst_w $nf $l]
        set cx [expr {$x + $width / 2.0}]
        set rise [upper_drain $item $lowers]
        mos $kind [dict get $item name] $w $l $nf $cx $y $rise
        dict set item x $cx
        dict set item rise $rise
        lappend placed $item
        set x [expr {$x + $width + $gap_inst}]
    }
    return $placed
}

proc strip_net {item k} {
    set nf [dict get $item nf]
    set index $k
    if {[dict exists $item mirrored] && [dict get $item mirrored]} {set index [expr {$nf - $k}]}
    return [dict get $item [expr {$index % 2 ? "odd" : "even"}]]
}

# Metal3 straps, lower and upper, over a row of devices or outside it
proc straps {placed y w l lowers} {
    global line_h strap_h
    set outside [outside $w]
    if {$outside} {
        if {$w < 0.6} {error "finger width $w leaves no room for gate taps beside the strips"}
        set yd [+ $y [lift $w $l]]
        set y0 [gate_y $y $w $l bottom]
        set y1 [gate_y $y $w $l top]
        set bands [list lower [list [- $y0 0.5 $strap_h] [- $y0 0.5]] upper [list [+ $y1 0.5] [+ $y1 0.5 $strap_h]]]
        set sides {bottom}
        if {$l < 0.42} {lappend sides top}
    } else {
        set top [expr {$w / 2.0 + 0.22 - $line_h / 2.0 - 0.3}]
        set bands [list lower [list [expr {$y - $top}] [expr {$y - 0.2}]] upper [list [expr {$y + 0.2}] [expr {$y + $top}]]]
    }
    set segments {lower {} upper {}}
    foreach item $placed {
        if {[dict get $item role] ne "device"} continue
        set nf [dict get $item nf]
        set cx [dict get $item x]
        set lower [dict get $item odd]
        set upper [dict get $item even]
        if {$upper in $lowers} {lassign [list $upper $lower] lower upper}
        foreach band {lower upper} net [list $lower $upper] {
            lassign [dict get $bands $band] b0 b1
            for {set k 0} {$k <= $nf} {incr k} {
                if {[strip_net $item $k] ne $net} continue
                set sx [expr {$cx + [strip_x $k $nf $l]}]
                r via2 [- $sx 0.1] [+ $b0 0.05] [+ $sx 0.1] [- $b1 0.05]
                if {$outside} {
                    r m2 [- $sx 0.1] $yd [+ $sx 0.1] [expr {$band eq "upper" ? $b1 : $b0}]
                }
            }
            set s0 [expr {$cx + [strip_x 0 $nf $l] - 0.1}]
            set s1 [expr {$cx + [strip_x $nf $nf $l] + 0.1}]
            set list [dict get $segments $band]
            if {[llength $list] && [lindex $list end 2] eq $net} {
                lset list end 1 $s1
            } else {
                lappend list [list $s0 $s1 $net]
            }
            dict set segments $band $list
        }

        # gate taps, on both sides alike whichever line the gate takes
        if {!$outside} continue
        foreach side $sides {
            set yg [gate_y $y $w $l $side]
            set out [expr {$side eq "top" ? 1 : -1}]
            for {set k 0} {$k <= $nf} {incr k} {
                if {[rises $item $k] != ($side eq "bottom")} continue
                set sx [expr {$cx + [strip_x $k $nf $l]}]
                r m1 [- $sx 0.15] [- $yg 0.105] [+ $sx 0.15] [+ $yg 0.105]
                r via1 [- $sx 0.1] [- $yg 0.1] [+ $sx 0.1] [+ $yg 0.1]
                # grown away from the device to the Metal2 minimum area
                r m2 [- $sx 0.15] [- $yg [* $out 0.15]] [+ $sx 0.15] [+ $yg [* $out 0.35]]
            }
        }
    }
    set result {}
    foreach band {lower upper} {
        lassign [dict get $bands $band] b0 b1
        foreach segment [dict get $segments $band] {
            lassign $segment s0 s1 net
            r m3 $s0 $b0 $s1 $b1
            lappend result [list $band $net $s0 $b0 $s1 $b1]
        }
    }
    return $result
}

# Metal3 gate line over the top or bottom pads
proc gate_line {placed y w l side net x0 x1} {
    global line_h
    set yc [gate_y $y $w $l $side]
    foreach item $placed {
        if {[dict get $item role] ne "device" || [dict get $item gate] ne $net} continue
        if {[dict get $item x] < $x0 || [dict get $item x] > $x1} continue
        set nf [dict get $item nf]
        if {[outside $w]} {
            for {set k 0} {$k <= $nf} {incr k} {
                if {[rises $item $k] != ($side eq "bottom")} continue
                set sx [expr {[dict get $item x] + [strip_x $k $nf $l]}]
                r via2 [- $sx 0.1] [- $yc 0.1] [+ $sx 0.1] [+ $yc 0.1]
            }
            continue
        }
        for {set k 0} {$k < $nf} {incr k} {
            set fx [expr {[dict get $item x] + [finger_x $k $nf $l]}]
            r via2 [- $fx 0.1] [- $yc 0.1] [+ $fx 0.1] [+ $yc 0.1]
            # a single pad is below the Metal2 minimum area, so it grows away from the device
            if {$l >= 0.42} {
                set out [expr {$side eq "top" ? 1 : -1}]
                r m2 [- $fx 0.13] [- $yc [* $out 0.145]] [+ $fx 0.13] [+ $yc [* $out 0.415]]
            }
        }
    }
    r m3 $x0 [- $yc [/ $line_h 2]] $x1 [+ $yc [/ $line_h 2]]
    return $yc
}

# dummies tied by Metal2 over the whole device
proc dummy_plates {placed y w l} {
    set plates {}
    foreach item $placed {
        if {[dict get $item role] ne "dummy"} continue
        set half [expr {[inst_w [dict get $item nf] $l] / 2.0}]
        set cx [dict get $item x]
        set x0 [- $cx $half]
        set x1 [+ $cx $half]
        set y0 [expr {$y - $w / 2.0 - 0.37}]
        set y1 [expr {$y + $w / 2.0 + 0.37}]
        r m2 $x0 $y0 $x1 $y1
        lappend plates [list $x0 $y0 $x1 $y1]
    }
    return $plates
}

# dummy plates to the inner ring on Metal2
proc tie_dummies {placed y w l x_in0 x_in1 xc} {
    global ring_w
    foreach plate [dummy_plates $placed $y $w $l] {
        lassign $plate x0 y0 x1 y1
        if {$x0 < $xc} {
            r m2 [- $x_in0 $ring_w] $y0 $x1 $y1
            via 1 [- $x_in0 $ring_w -0.2] [+ $y0 0.2] [- $x_in0 0.2] [- $y1 0.2]
        } else {
            r m2 $x0 $y0 [+ $x_in1 $ring_w] $y1
            via 1 [+ $x_in1 0.2] [+ $y0 0.2] [+ $x_in1 $ring_w -0.2] [- $y1 0.2]
        }
    }
}


# centres between x0 and x1, pitch apart, clear by gap of each {centre halfwidth} in keep
proc free_positions {x0 x1 width keep gap pitch} {
    set found {}
    for {set x $x0} {$x <= $x1} {set x [expr {$x + 0.5}]} {
        if {[llength $found] && $x - [lindex $found end] < $pitch} continue
        set clear 1
        foreach k $keep {
            lassign $k centre half
            if {abs($x - $centre) < $width / 2.0 + $half + $gap} {set clear 0; break}
        }
        if {$clear} {lappend found $x}
    }
    return $found
}

proc split_fingers {total most} {
    set count [expr {int(ceil(double($total) / $most))}]
    set parts {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parts [expr {$total / $count + ($i < $total % $count ? 1 : 0)}]
    }
    return $parts
}

proc half_devices {first second nf1 nf2} {
    # ABBA, mirrored about the centre
    return [list \
        [list name ${first}a nf $nf1 role device mirrored 0] \
        [list name ${second}a nf $nf2 role device mirrored 0] \
        [list name ${second}b nf $nf2 role device mirrored 1] \
        [list name ${first}b nf $nf1 role device mirrored 1]]
}

proc with_nets {item nets} {return [dict merge $item $nets]}

proc main {} {
    global root cell gap_inst dummy_fingers mt_max_fingers ring_w ring_wb edge res_gap \
        bus_h trunk_w tail_w tm1_w injector_height load_key gds_dir

    read_sizes
    set mt_w [size MT wf]
    set mt_l [size MT l]
    set mg_w [size MG1 wf]
    set mg_l [size MG1 l]
    set ms_w [size MS1 wf]
    set ms_l [size MS1 l]
    set rl_w [size $load_key w]
    set rl_l [size $load_key l]
    set rt_w [size RT w]
    set rt_l [size RT l]
    set rb_w [size RB w]
    set rb_l [size RB l]

    # room for the injectors
    set plan [dict create width 0.0 height $injector_height channel 0.0 trunks {} column 0.0 above 0.0 below 0.0]
    if {[info procs injector_plan] ne ""} {set plan [dict merge $plan [injector_plan]]}
    set injector_height [dict get $plan height]

    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0

    # passive cells
    set crf_cell [devcell cap_cmim [list w [size CRF w] l [size CRF l] wmax [size CRF w] lmax [size CRF l]]]
    set clo_cell [devcell cap_cmim [list w [size CLO w] l [size CLO l] wmax [size CLO w] lmax [size CLO l]]]
    set rl_cell [devcell rppd [list w $rl_w l $rl_l bar 0 guard 0]]
    set rt_cell [devcell rppd [list w $rt_w l $rt_l bar 0 guard 0]]
    set rb_cell [devcell rhigh [list w $rb_w l $rb_l bar 0 guard 0]]
    set crf_w [expr {[size CRF w] + 1.2}]
    set crf_h [expr {[size CRF l] + 1.2}]
    set clo_w [expr {[size CLO w] + 1.2}]
    set clo_h [expr {[size CLO l] + 1.2}]
    # gate bias resistors lie turned by 90 degrees
    set rb_term [expr {$rb_l / 2.0 + 0.24}]
    set rb_len [expr {$rb_l + 1.22}]

    # transistor rows
    set mg_items [list [list name MGdl nf $dummy_fingers role dummy]]
    foreach item [half_devices MG1 MG2 [expr {[size MG1 ng] / 2}] [expr {[size MG2 ng] / 2}]] {
        set first [string match MG1* [dict get $item name]]
        lappend mg_items [with_nets $item [list even [expr {$first ? "XP" : "XN"}] odd T gate [expr {$first ? "GRP" : "GRN"}]]]
    }
    lappend mg_items [list name MGdr nf $dummy_fingers role dummy]

    # quad columns, shared with the loads above them
    set ms_nf [expr {max([size MS1 ng], [size MS2 ng], [size MS3 ng], [size MS4 ng]) / 2}]
    set column [expr {max([inst_w $ms_nf $ms_l] + $gap_inst, $rl_w + $res_gap)}]
    set q1_items {}
    set q2_items {}
    foreach item [half_devices MS1 MS2 [expr {[size MS1 ng] / 2}] [expr {[size MS2 ng] / 2}]] {
        set first [string match MS1* [dict get $item name]]
        lappend q1_items [with_nets $item [list even [expr {$first ? "IFP" : "IFN"}] odd XP gate [expr {$first ? "GLP" : "GLN"}]]]
    }
    foreach item [half_devices MS4 MS3 [expr {[size MS4 ng] / 2}] [expr {[size MS3 ng] / 2}]] {
        set first [string match MS4* [dict get $item name]]
        lappend q2_items [with_nets $item [list even [expr {$first ? "IFP" : "IFN"}] odd XN gate [expr {$first ? "GLN" : "GLP"}]]]
    }

    # horizontal plan
    set mg_width [row_width $mg_items $mg_l]
    set dummy_ms [inst_w $dummy_fingers $ms_l]
    set quad_width [expr {4 * $column + 2 * ($dummy_ms + $gap_inst)}]
    set rl_width [expr {6 * $column}]
    set inner [expr {max($mg_width + 2.0, $quad_width + 2.0, $rl_width + 2.0, [dict get $plan width])}]

    set x_crf [expr {$edge + $ring_w + 1.5}]
    set x_vcmrf [expr {$x_crf + $crf_w + 1.5}]
    set x_rbrf [expr {$x_vcmrf + $trunk_w / 2.0 + 1.0 + $rb_len / 2.0}]
    set x_feedrf [expr {$x_rbrf + $rb_len / 2.0 + 1.0 + $tm1_w / 2.0}]
    set x_in0 [expr {$x_feedrf + $tm1_w / 2.0 + 1.0 + $ring_w}]
    set x_in1 [expr {$x_in0 + $inner}]
    set x_channel [expr {$x_in1 + $ring_w + 1.0}]
    set x_glp [expr {$x_channel + [dict get $plan channel] + $tm1_w / 2.0}]
    set x_gln [expr {$x_glp + $tm1_w + 1.0}]
    set x_rblo [expr {$x_gln + $tm1_w / 2.0 + 1.0 + $rb_len / 2.0}]
    set x_vcmlo [expr {$x_rblo + $rb_len / 2.0 + 1.0 + $trunk_w / 2.0}]
    set x_clo [expr {$x_vcmlo + $trunk_w / 2.0 + 1.5 + max(0.0, [dict get $plan column] - $clo_w)}]
    set width [expr {$x_clo + $clo_w + 1.5 + $ring_w + $edge}]
    set xc [expr {($x_in0 + $x_in1) / 2.0}]

    # The tail device folds into as many rows as the width needs, each with its own dummies.
    set mt_room [expr {$width - 2 * ($edge + $ring_w + 1.0)}]
    for {set count 1} {$count <= [size MT ng]} {incr count} {
        set mt_rows {}
        set i 0
        foreach row_nf [split_fingers [size MT ng] [expr {int(ceil(double([size MT ng]) / $count))}]] {
            set items [list [list name MTd[llength $mt_rows]l nf $dummy_fingers role dummy]]
            foreach nf [split_fingers $row_nf $mt_max_fingers] {
                lappend items [list name MT[incr i] nf $nf role device even VSS odd T gate VTAIL]
            }
            lappend items [list name MTd[llength $mt_rows]r nf $dummy_fingers role dummy]
            lappend mt_rows $items
        }
        if {[max {*}[lmap items $mt_rows {row_width $items $mt_l}]] <= $mt_room} break
    }

    # vertical plan, south to north
    set y_ringb [expr {$edge + $ring_wb}]
    set mt_y {}
    set mt_band {}
    set y [expr {$edge}]
    foreach items $mt_rows {
        lappend mt_band $y
        set y [expr {$y + $ring_wb + 0.6 + [row_reach $mt_w $mt_l]}]
        lappend mt_y $y
        set y [expr {$y + [row_reach $mt_w $mt_l] + 0.6}]
    }
    set y_cap0 [expr {$y + 0.9}]
    set rt_pitch [expr {$rt_l + 1.22 + 0.4}]
    set gap_rf [expr {2 * $rt_pitch + 1.0}]
    set mg_reach [row_reach $mg_w $mg_l]
    set ms_reach [row_reach $ms_w $ms_l]
    set y_mg [expr {max($y_cap0 + $crf_h + $gap_rf / 2.0, $y_cap0 + 1.0 + $ring_w + 1.0 + $mg_reach)}]
    set y_in0 [expr {$y_mg - $mg_reach - 1.0}]
    set y_ch0 [expr {$y_mg + $mg_reach + 1.0}]
    set y_xp [expr {$y_ch0 + $bus_h / 2.0}]
    set y_xn [expr {$y_xp + $bus_h + 0.6}]
    # without injectors the bottom LO line would face the XN bus alone, so the quad keeps 4 um from it
    set y_inj [expr {$y_xn + $bus_h / 2.0 + ($injector_height > 0 ? 1.0 : 4.0)}]
    set y_q1 [expr {$y_inj + $injector_height + $ms_reach}]
    set y_q2 [expr {$y_q1 + 2 * $ms_reach + 0.8}]
    set y_lo [expr {($y_q1 + $y_q2) / 2.0}]
    set y_in1 [expr {$y_q2 + $ms_reach + 1.0}]
    set y_rl [expr {$y_in1 + $ring_w + 1.0 + $rl_l / 2.0 + 0.61}]
    set y_vdd [expr {$y_rl + $rl_l / 2.0 + 0.24}]
    set y_ifn [expr {$y_vdd + 1.0 + 0.6 + 0.4}]
    set y_ifp [expr {$y_ifn + 0.8 + 0.6}]
    set gap_lo 2.0
    # The LO capacitors sit beside the quad rows. A column that also holds the injectors'
    # capacitors moves down towards the tail rows, but only as far as the height needs.
    set top [expr {max($y_ifp + 0.4, $y_mg + $gap_rf / 2.0 + $crf_h)}]
    set above [expr {$gap_lo / 2.0 + $clo_h + [dict get $plan above]}]
    set below [expr {$gap_lo / 2.0 + $clo_h + [dict get $plan below]}]
    set y_lo [expr {min($y_lo, max($y_cap0 + $below, $top - $above))}]
    if {$y_lo - $below < $y_cap0 - 0.001} {error "the LO capacitor column reaches into the tail row"}
    set top [expr {max($top, $y_lo + $above)}]
    set height [expr {$top + 1.5 + $ring_w + $edge}]

    # outer P+ ring, wide on the south
    tie $edge $edge [- $width $edge] $y_ringb
    tie $edge [- $height $edge $ring_w] [- $width $edge] [- $height $edge]
    tie $edge $edge [+ $edge $ring_w] [- $height $edge]
    tie [- $width $edge $ring_w] $edge [- $width $edge] [- $height $edge]

    # inner P+ ring
    tie [- $x_in0 $ring_w] [- $y_in0 $ring_w] [+ $x_in1 $ring_w] $y_in0
    tie [- $x_in0 $ring_w] $y_in1 [+ $x_in1 $ring_w] [+ $y_in1 $ring_w]
    tie [- $x_in0 $ring_w] [- $y_in0 $ring_w] $x_in0 [+ $y_in1 $ring_w]
    tie $x_in1 [- $y_in0 $ring_w] [+ $x_in1 $ring_w] [+ $y_in1 $ring_w]

    # transconductor row
    set mg_x0 [expr {$xc - $mg_width / 2.0}]
    set mg [row_draw $mg_items $mg_x0 $y_mg $mg_w $mg_l {T}]
    set mg_dev [lrange $mg 1 end-1]
    set mg_straps [straps $mg $y_mg $mg_w $mg_l {T}]
    # the RF lines end with the row, short of a ring widened for the injectors
    set mg_end [expr {min($x_in1, $mg_x0 + $mg_width + 1.0) - 0.5}]
    # Each RF net takes the top line over one half of the row and the bottom line over the
    # other, so that both see the drain and tail straps alike. They cross at the centre.
    set mg_start [- [+ $x_rbrf $rb_term] 0.3]
    set x_a [- $xc 0.5]
    set x_b [+ $xc 0.5]
    set x_c [+ $xc 1.5]
    set y_grp [gate_line $mg $y_mg $mg_w $mg_l top GRP $mg_start [+ $x_a 0.3]]
    gate_line $mg $y_mg $mg_w $mg_l top GRN [- $x_b 0.3] $mg_end
    set y_grn [gate_line $mg $y_mg $mg_w $mg_l bottom GRN $mg_start [+ $x_b 0.3]]
    gate_line $mg $y_mg $mg_w $mg_l bottom GRP [- $x_c 0.3] $mg_end
    r m4 [- $x_a 0.2] [- $y_grn 1.2] [+ $x_a 0.2] [+ $y_grp 0.2]
    r m4 [- $x_a 0.2] [- $y_grn 1.2] [+ $x_c 0.2] [- $y_grn 0.8]
    r m4 [- $x_c 0.2] [- $y_grn 1.2] [+ $x_c 0.2] [+ $y_grn 0.2]
    r m4 [- $x_b 0.2] [- $y_grn 0.2] [+ $x_b 0.2] [+ $y_grp 0.2]
    foreach {x y} [list $x_a $y_grp $x_c $y_grn $x_b $y_grn $x_b $y_grp] {
        via 3 [- $x 0.15] [- $y 0.1] [+ $x 0.15] [+ $y 0.1]
    }
    tie_dummies $mg $y_mg $mg_w $mg_l $x_in0 $x_in1 $xc
    net_label GRP m3 [+ $mg_start 0.1] $y_grp
    net_label GRN m3 [+ $mg_start 0.1] $y_grn
    lassign [band_span $mg_straps lower] mg_lo0 mg_lo1
    lassign [band_span $mg_straps upper] mg_up0 mg_up1

    # tail row placement
    set edge_room [expr {$edge + $ring_w + 1.0}]
    set mt_x0 {}
    set dev0 -1e9
    set dev1 1e9
    set dummy_mt [expr {[inst_w $dummy_fingers $mt_l] + $gap_inst}]
    foreach items $mt_rows {
        set mt_width [row_width $items $mt_l]
        set x0 [expr {min(max($xc - $mt_width / 2.0, $edge_room), $width - $edge_room - $mt_width)}]
        lappend mt_x0 $x0
        set dev0 [expr {max($dev0, $x0 + $dummy_mt)}]
        set dev1 [expr {min($dev1, $x0 + $mt_width - $dummy_mt)}]
    }

    # tail trunks, clear of the RF crossing and the VTAIL riser
    set tail_tw $tail_w
    set mg_dev0 [expr {[dict get [lindex $mg_dev 0] x] - [inst_w [dict get [lindex $mg_dev 0] nf] $mg_l] / 2.0}]
    set mg_dev1 [expr {[dict get [lindex $mg_dev end] x] + [inst_w [dict get [lindex $mg_dev end] nf] $mg_l] / 2.0}]
    set centre [list [list [expr {($x_a + $x_c) / 2.0}] [expr {($x_c - $x_a) / 2.0 + 0.2}]]]
    set tail_x [free_positions [expr {max($dev0, $mg_dev0) + $tail_tw / 2.0 + 0.2}] \
        [expr {min($dev1, $mg_dev1) - $tail_tw / 2.0 - 0.2}] $tail_tw $centre 0.6 [* 3 $tail_w]]
    if {[llength $tail_x] < 2} {error "no room for the tail trunks between the tail and transconductor rows"}
    set pins_up [list [list $x_vcmrf [/ $trunk_w 2]] [list $x_vcmlo [/ $trunk_w 2]] [list $xc [/ $trunk_w 2]]]
    foreach dx [dict get $plan trunks] {lappend pins_up [list [+ $x_channel $dx] [/ $trunk_w 2]]}
    set tail_keep [lmap x $tail_x {list $x [/ $tail_tw 2]}]
    set vss_pin ""
    set vtail_y {}
    foreach items $mt_rows y $mt_y band $mt_band x0 $mt_x0 {
        set band_top [+ $band $ring_wb]
        if {$band > $edge} {tie $edge $band [- $width $edge] $band_top}
        set placed [row_draw $items $x0 $y $mt_w $mt_l {VSS}]
        set devices [lrange $placed 1 end-1]
        set row_straps [straps $placed $y $mt_w $mt_l {VSS}]
        set s0 [expr {[dict get [lindex $devices 0] x] - [inst_w [dict get [lindex $devices 0] nf] $mt_l] / 2.0}]
        set s1 [expr {[dict get [lindex $devices end] x] + [inst_w [dict get [lindex $devices end] nf] $mt_l] / 2.0}]
        lappend vtail_y [gate_line $placed $y $mt_w $mt_l bottom VTAIL [expr {min($s0, $xc - 0.5)}] [expr {max($s1, $xc + 0.5)}]]
        foreach plate [dummy_plates $placed $y $mt_w $mt_l] {
            lassign $plate x0 y0 x1 y1
            r m2 $x0 [+ $band 0.1] $x1 $y0
            via 1 [+ $x0 0.2] [+ $band 0.3] [- $x1 0.2] [- $band_top 0.3]
        }
        lassign [band_span $row_straps lower] lo0 lo1
        lassign [band_span $row_straps upper] up0 up1

        # VSS bridges down to the tie band
        set crossing $pins_up
        if {$band > $edge} {set crossing [concat $crossing $tail_keep]}
        set bridges [free_positions [+ $s0 $tail_w] [- $s1 $tail_w] $tail_w $crossing 1.0 [* 2.5 $tail_w]]
        if {![llength $bridges]} {error "no room for VSS bridges in the tail rows"}
        foreach x $bridges {
            if {$band == $edge && ($vss_pin eq "" || abs($x - $xc) < abs($vss_pin - $xc))} {set vss_pin $x}
            set x0 [- $x [/ $tail_w 2]]
            set x1 [+ $x [/ $tail_w 2]]
            r m4 $x0 [+ $band 0.1] $x1 $lo1
            via 3 [+ $x0 0.05] [+ $lo0 0.05] [- $x1 0.05] [- $lo1 0.05]
            stack 1 4 [+ $x0 0.1] [+ $band 0.3] [- $x1 0.1] [- $band_top 0.3]
        }

        # tail drains
        foreach x $tail_x {
            via 3 [- $x [/ $tail_tw 2] -0.05] [+ $up0 0.05] [+ $x [/ $tail_tw 2] -0.05] [- $up1 0.05]
        }
        if {![info exists tail_y0]} {set tail_y0 $up0}
    }
    foreach x $tail_x {
        set x0 [- $x [/ $tail_tw 2]]
        set x1 [+ $x [/ $tail_tw 2]]
        r m4 $x0 $tail_y0 $x1 $mg_lo1
        via 3 [+ $x0 0.05] [+ $mg_lo0 0.05] [- $x1 0.05] [- $mg_lo1 0.05]
    }
    # between the bottom RF gate line and the inner ring
    net_label T m4 [lindex $tail_x 0] [- $mg_lo0 1.0]

    # quad rows
    set q_x0 [expr {$xc - 2 * $column}]
    set quad_dummy_l [list name QDl nf $dummy_fingers role dummy]
    set quad_dummy_r [list name QDr nf $dummy_fingers role dummy]
    set q1 {}
    set q2 {}
    foreach row {1 2} y [list $y_q1 $y_q2] items [list $q1_items $q2_items] {
        set placed {}
        set x [expr {$q_x0 - $dummy_ms / 2.0 - $gap_inst}]
        nmos Q${row}dl $ms_w $ms_l $dummy_fingers $x $y
        lappend placed [dict merge $quad_dummy_l [list name Q${row}dl x $x]]
        set i 0
        foreach item $items {
            set x [expr {$q_x0 + ($i + 0.5) * $column}]
            set rise [upper_drain $item {XP XN}]
            nmos [dict get $item name] $ms_w $ms_l [dict get $item nf] $x $y $rise
            lappend placed [dict merge $item [list x $x rise $rise]]
            incr i
        }
        set x [expr {$q_x0 + 4 * $column + $dummy_ms / 2.0 + $gap_inst}]
        nmos Q${row}dr $ms_w $ms_l $dummy_fingers $x $y
        lappend placed [dict merge $quad_dummy_r [list name Q${row}dr x $x]]
        set q$row $placed
    }
    set q1_straps [straps $q1 $y_q1 $ms_w $ms_l {XP}]
    set q2_straps [straps $q2 $y_q2 $ms_w $ms_l {XN}]
    set lo_start [expr {$q_x0 - $dummy_ms - $gap_inst}]
    set lo_end [expr {$x_gln + 0.5}]
    set y_l1b [gate_line $q1 $y_q1 $ms_w $ms_l bottom GLP $lo_start $lo_end]
    set y_l1t [gate_line $q1 $y_q1 $ms_w $ms_l top GLN $lo_start $lo_end]
    net_label GLP m3 [+ $lo_start 0.1] $y_l1b
    net_label GLN m3 [+ $lo_start 0.1] $y_l1t
    # Both rows take GLP on the bottom line, beside their source straps, so that each LO net
    # lies beside XP and XN alike. Any difference is LO feedthrough that the switches turn
    # into an IF offset.
    set y_l2b [gate_line $q2 $y_q2 $ms_w $ms_l bottom GLP $lo_start $lo_end]
    set y_l2t [gate_line $q2 $y_q2 $ms_w $ms_l top GLN $lo_start $lo_end]
    foreach placed [list $q1 $q2] y [list $y_q1 $y_q2] {
        tie_dummies $placed $y $ms_w $ms_l $x_in0 $x_in1 $xc
    }
    set q_sources [dict create XP [band_span $q1_straps lower] XN [band_span $q2_straps lower]]
    set q_drains [list [band_span $q1_straps upper] [band_span $q2_straps upper]]

    # switch-source nodes
    set bus_x0 1e9
    set bus_x1 -1e9
    foreach item $mg_dev {
        set x [dict get $item x]
        set net [dict get $item even]
        set y_bus [expr {$net eq "XP" ? $y_xp : $y_xn}]
        set x0 [- $x [/ $trunk_w 2]]
        set x1 [+ $x [/ $trunk_w 2]]
        r m4 $x0 $mg_up0 $x1 [+ $y_bus [/ $bus_h 2]]
        via 3 [+ $x0 0.05] [+ $mg_up0 0.05] [- $x1 0.05] [- $mg_up1 0.05]
        via 3 [+ $x0 0.05] [- $y_bus [/ $bus_h 2] -0.05] [- $x1 0.05] [+ $y_bus [/ $bus_h 2] -0.05]
        set bus_x0 [expr {min($bus_x0, $x0)}]
        set bus_x1 [expr {max($bus_x1, $x1)}]
    }
    set quad_tw [expr {min($trunk_w, ([inst_w $ms_nf $ms_l] - 0.1 - 0.8) / 3.0)}]
    if {$quad_tw < 0.4} {error "quad halves of $ms_nf fingers are too narrow for three trunks"}
    set if_x {}
    set quad_trunks {}
    # XP trunks run on past their own row to the top of the XN strap, as the XN trunks do, so
    # that the LO lines between the rows cross both switch-source nodes alike
    set trunk_top [lindex [dict get $q_sources XN] 1]
    foreach col {0 1 2 3} {
        set x [expr {$q_x0 + ($col + 0.5) * $column}]
        set span [expr {([inst_w $ms_nf $ms_l] - 0.1) / 2.0 - $quad_tw / 2.0}]
        set left [expr {$col < 2 ? "XP" : "XN"}]
        foreach net {XP XN} dx [list [expr {$left eq "XP" ? -$span : $span}] [expr {$left eq "XP" ? $span : -$span}]] {
            set tx [expr {$x + $dx}]
            set x0 [- $tx [/ $quad_tw 2]]
            set x1 [+ $tx [/ $quad_tw 2]]
            set y_bus [expr {$net eq "XP" ? $y_xp : $y_xn}]
            lassign [dict get $q_sources $net] lo0 lo1
            r m4 $x0 [- $y_bus [/ $bus_h 2]] $x1 $trunk_top
            via 3 [+ $x0 0.05] [- $y_bus [/ $bus_h 2] -0.05] [- $x1 0.05] [+ $y_bus [/ $bus_h 2] -0.05]
            via 3 [+ $x0 0.05] [+ $lo0 0.05] [- $x1 0.05] [- $lo1 0.05]
            set bus_x0 [expr {min($bus_x0, $x0)}]
            set bus_x1 [expr {max($bus_x1, $x1)}]
            lappend quad_trunks [list $net $x0 $x1]
        }
        lappend if_x $x
    }
    # both buses span the same length, for equal wiring on the two sides
    r m3 [- $bus_x0 0.2] [- $y_xp [/ $bus_h 2]] [+ $bus_x1 0.2] [+ $y_xp [/ $bus_h 2]]
    r m3 [- $bus_x0 0.2] [- $y_xn [/ $bus_h 2]] [+ $bus_x1 0.2] [+ $y_xn [/ $bus_h 2]]
    net_label XP m3 [- $bus_x0 0.1] $y_xp
    net_label XN m3 [- $bus_x0 0.1] $y_xn

    # load row, D A B B A D
    set rl_term [expr {$rl_l / 2.0 + 0.24}]
    set rl_names {RLd1 RL1a RL2a RL2b RL1b RLd2}
    foreach col {-1 0 1 2 3 4} name $rl_names {
        set x [expr {$q_x0 + ($col + 0.5) * $column}]
        place $name $rl_cell $x $y_rl
        if {$col < 0 || $col > 3} {
            set x0 [expr {$x - $rl_w / 2.0 - 0.2}]
            set x1 [expr {$x + $rl_w / 2.0 + 0.2}]
            r m2 $x0 $y_in1 $x1 [expr {$y_rl + $rl_term + 0.185}]
            via 1 [+ $x0 0.2] [+ $y_in1 0.2] [- $x1 0.2] [+ $y_in1 $ring_w -0.2]
        }
    }
    set vdd_x0 [expr {$q_x0 - 0.5 * $column + $rl_w / 2.0 + 0.6}]
    set vdd_x1 [expr {$q_x0 + 4.5 * $column - $rl_w / 2.0 - 0.6}]
    r m3 $vdd_x0 [- $y_vdd 0.185] $vdd_x1 [+ $y_vdd 1.0]
    foreach col {0 1 2 3} {
        set x [expr {$q_x0 + ($col + 0.5) * $column}]
        r via2 [expr {$x - $rl_w / 2.0 + 0.2}] [- $y_vdd 0.1] [expr {$x + $rl_w / 2.0 - 0.2}] [+ $y_vdd 0.1]
    }

    # IF trunks and bars
    set if_tw [expr {min($quad_tw, $rl_w - 0.4)}]
    foreach col {0 1 2 3} x $if_x {
        set net [expr {$col == 0 || $col == 3 ? "IFP" : "IFN"}]
        set y_bar [expr {$net eq "IFP" ? $y_ifp : $y_ifn}]
        set x0 [- $x [/ $if_tw 2]]
        set x1 [+ $x [/ $if_tw 2]]
        r m4 $x0 [lindex $q_drains 0 0] $x1 [+ $y_bar 0.4]
        foreach span $q_drains {
            lassign $span up0 up1
            via 3 [+ $x0 0.05] [+ $up0 0.05] [- $x1 0.05] [- $up1 0.05]
        }
        set yb [expr {$y_rl - $rl_term}]
        via 2 [+ $x0 0.05] [- $yb 0.1] [- $x1 0.05] [+ $yb 0.1]
        via 3 [+ $x0 0.05] [- $yb 0.1] [- $x1 0.05] [+ $yb 0.1]
        via 3 [+ $x0 0.05] [- $y_bar 0.35] [- $x1 0.05] [+ $y_bar 0.35]
    }
    # the IF pins sit at the outer edges of the quad columns, one on each side
    lassign $if_x ifx0 ifx1 ifx2 ifx3
    set x_ifp $q_x0
    set x_ifn [expr {$q_x0 + 4 * $column}]
    r m3 [- $x_ifp [/ $if_tw 2]] [- $y_ifp 0.4] [+ $ifx3 [/ $if_tw 2]] [+ $y_ifp 0.4]
    r m3 [- $ifx1 [/ $if_tw 2]] [- $y_ifn 0.4] [+ $x_ifn [/ $if_tw 2]] [+ $y_ifn 0.4]

    # north pins
    set y_n [- $height $edge]
    foreach x [list $x_ifp $x_ifn] y [list $y_ifp $y_ifn] {
        r m4 [- $x [/ $if_tw 2]] [- $y 0.4] [+ $x [/ $if_tw 2]] $y_n
        via 3 [- $x [/ $if_tw 2] -0.05] [- $y 0.35] [+ $x [/ $if_tw 2] -0.05] [+ $y 0.35]
    }
    r m4 [- $xc [/ $tail_w 2]] [- $y_vdd 0.185] [+ $xc [/ $tail_w 2]] $y_n
    via 3 [- $xc [/ $tail_w 2] -0.05] [- $y_vdd 0.1] [+ $xc [/ $tail_w 2] -0.05] [+ $y_vdd 0.95]

    # RF capacitors and termination
    set y_crf2 [expr {$y_mg - $gap_rf / 2.0 - $crf_h / 2.0}]
    set y_crf1 [expr {$y_mg + $gap_rf / 2.0 + $crf_h / 2.0}]
    set cx_crf [expr {$x_crf + $crf_w / 2.0}]
    place XCRF1 $crf_cell $cx_crf $y_crf1
    place XCRF2 $crf_cell $cx_crf $y_crf2
    set y_rt1 [expr {$y_mg + $rt_pitch / 2.0}]
    set y_rt2 [expr {$y_mg - $rt_pitch / 2.0}]
    set cx_rt [expr {$x_crf + $rt_w / 2.0 + 0.2}]
    place XRT1 $rt_cell $cx_rt $y_rt1
    place XRT2 $rt_cell $cx_rt $y_rt2
    set rt_term [expr {$rt_l / 2.0 + 0.24}]
    set rt_x0 [expr {$cx_rt - $rt_w / 2.0 + 0.07}]
    set rt_x1 [expr {$cx_rt + $rt_w / 2.0 - 0.07}]
    # termination centre tap
    r m2 [+ $edge 0.1] [expr {$y_rt2 + $rt_term - 0.185}] $rt_x1 [expr {$y_rt1 - $rt_term + 0.185}]
    via 1 [+ $edge 0.2] [expr {$y_rt2 + $rt_term - 0.1}] [+ $edge $ring_w -0.2] [expr {$y_rt1 - $rt_term + 0.1}]
    # RF pins and bottom plates
    foreach y_term [list [+ $y_rt1 $rt_term] [- $y_rt2 $rt_term]] y_plate [list [expr {$y_crf1 - $crf_h / 2.0 + 1.0}] [expr {$y_crf2 + $crf_h / 2.0 - 1.0}]] {
        stack 2 5 [+ $rt_x0 0.2] [- $y_term 0.1] [- $rt_x1 0.2] [+ $y_term 0.1]
        r m5 0 [expr {$y_plate > $y_term ? $y_term - 0.3 : $y_term + 0.3}] $rt_x1 $y_plate
    }
    pin RFP 3 m5 0 [expr {$y_rt1 + $rt_term}] [+ $edge $ring_w] [expr {$y_crf1 - $crf_h / 2.0}]
    pin RFN 4 m5 0 [expr {$y_crf2 + $crf_h / 2.0}] [+ $edge $ring_w] [expr {$y_rt2 - $rt_term}]

    # The top plates reach the gate lines on TopMetal2, because TopMetal1 may not cross the MIM
    # edge (MIM.e). The two feeds stay 4 um apart for the TopMetal2 spacing.
    set spread [expr {max(0.0, (4.0 - ($y_grp - $y_grn)) / 2.0)}]
    foreach y_cap [list $y_crf1 $y_crf2] y_line [list $y_grp $y_grn] y_feed [list [+ $y_grp $spread] [- $y_grn $spread]] {
        plate_link $cx_crf $y_cap [size CRF w] [size CRF l] east $x_feedrf $y_feed
        feed $x_feedrf $y_feed
        r m3 [- $x_feedrf 0.3] $y_line [+ $x_feedrf 0.3] $y_feed
    }

    # RF gate bias
    foreach name {XRBR1 XRBR2} y_line [list $y_grp $y_grn] {
        place $name $rb_cell $x_rbrf $y_line 90
        set xt [+ $x_rbrf $rb_term]
        r via2 [- $xt 0.1] [- $y_line 0.1] [+ $xt 0.1] [+ $y_line 0.1]
        r m2 [- $xt 0.185] [- $y_line 0.185] [+ $xt 0.45] [+ $y_line 0.185]
        set xv [- $x_rbrf $rb_term]
        r m2 [- $x_vcmrf 0.3] [- $y_line 0.185] [+ $xv 0.185] [+ $y_line 0.185]
        stack 2 4 [- $x_vcmrf 0.25] [- $y_line 0.1] [+ $x_vcmrf 0.25] [+ $y_line 0.1]
    }
    r m4 [- $x_vcmrf [/ $trunk_w 2]] [+ $edge 0.1] [+ $x_vcmrf [/ $trunk_w 2]] [+ $y_grp 0.3]

    # LO capacitors
    set cx_clo [expr {$x_clo + $clo_w / 2.0}]
    set y_clo1 [expr {$y_lo + $gap_lo / 2.0 + $clo_h / 2.0}]
    set y_clo2 [expr {$y_lo - $gap_lo / 2.0 - $clo_h / 2.0}]
    place XCLO1 $clo_cell $cx_clo $y_clo1
    place XCLO2 $clo_cell $cx_clo $y_clo2
    set y_feedp [expr {$y_l2t + 2.0}]
    set y_feedn [expr {$y_l1b - 2.0}]
    # LO risers and feeds
    r m4 [- $x_glp 0.3] [- $y_l1b 0.3] [+ $x_glp 0.3] $y_feedp
    r m4 [- $x_gln 0.3] $y_feedn [+ $x_gln 0.3] [+ $y_l2t 0.3]
    foreach y [list $y_l1b $y_l2b] {via 3 [- $x_glp 0.2] [- $y 0.15] [+ $x_glp 0.2] [+ $y 0.15]}
    foreach y [list $y_l1t $y_l2t] {via 3 [- $x_gln 0.2] [- $y 0.15] [+ $x_gln 0.2] [+ $y 0.15]}
    foreach y_cap [list $y_clo1 $y_clo2] x_feed [list $x_glp $x_gln] y_feed [list $y_feedp $y_feedn] {
        plate_link $cx_clo $y_cap [size CLO w] [size CLO l] west $x_feed $y_feed
        feed $x_feed $y_feed
    }
    gate_bias {XRBL1 XRBL2} $x_rblo [list [list $x_glp $y_feedp] [list $x_gln $y_feedn]] $x_vcmlo
    r m4 [- $x_vcmlo [/ $trunk_w 2]] [+ $edge 0.1] [+ $x_vcmlo [/ $trunk_w 2]] [+ $y_feedp 0.3]
    # LO pins
    set x_e [expr {$cx_clo + $clo_w / 2.0}]
    foreach y_cap [list $y_clo1 $y_clo2] name {LOP LON} index {5 6} {
        set yp [expr {$y_cap - 1.0}]
        r m5 [- $x_e 0.5] $yp $width [+ $yp 2.0]
        pin $name $index m5 [- $width $edge $ring_w] $yp $width [+ $yp 2.0]
    }

    # VTAIL riser and south pins
    r m4 [- $xc [/ $trunk_w 2]] 0 [+ $xc [/ $trunk_w 2]] [+ [lindex $vtail_y end] 0.2]
    foreach y $vtail_y {
        via 3 [- $xc [/ $trunk_w 2] -0.05] [- $y 0.15] [+ $xc [/ $trunk_w 2] -0.05] [+ $y 0.15]
    }
    r m4 [- $vss_pin [/ $tail_w 2]] 0 [+ $vss_pin [/ $tail_w 2]] [+ $edge 0.1]
    r m4 [- $x_vcmrf [/ $trunk_w 2]] 0 [+ $x_vcmrf [/ $trunk_w 2]] [+ $edge 0.1]
    r m4 [- $x_vcmlo [/ $trunk_w 2]] 0 [+ $x_vcmlo [/ $trunk_w 2]] [+ $edge 0.1]
    pin VSS 2 m4 [- $vss_pin [/ $tail_w 2]] 0 [+ $vss_pin [/ $tail_w 2]] $y_ringb
    pin VTAIL 9 m4 [- $xc [/ $trunk_w 2]] 0 [+ $xc [/ $trunk_w 2]] $y_ringb
    pin VCMRF 10 m4 [- $x_vcmrf [/ $trunk_w 2]] 0 [+ $x_vcmrf [/ $trunk_w 2]] $y_ringb
    pin VCMLO 11 m4 [- $x_vcmlo [/ $trunk_w 2]] 0 [+ $x_vcmlo [/ $trunk_w 2]] $y_ringb
    pin VDDM 1 m4 [- $xc [/ $tail_w 2]] [- $y_n $ring_w] [+ $xc [/ $tail_w 2]] $y_n
    pin IFP 7 m4 [- $x_ifp [/ $if_tw 2]] [- $y_n $ring_w] [+ $x_ifp [/ $if_tw 2]] $y_n
    pin IFN 8 m4 [- $x_ifn [/ $if_tw 2]] [- $y_n $ring_w] [+ $x_ifn [/ $if_tw 2]] $y_n

    if {[info procs draw_injectors] ne ""} {
        set mg_trunks [lmap item $mg_dev {list [dict get $item even] [- [dict get $item x] [/ $trunk_w 2]] [+ [dict get $item x] [/ $trunk_w 2]]}]
        draw_injectors [dict create y0 $y_inj y1 [+ $y_inj $injector_height] x0 $x_in0 x1 $x_in1 \
            xp_bus [list [- $bus_x0 0.2] $y_xp [+ $bus_x1 0.2]] xn_bus [list [- $bus_x0 0.2] $y_xn [+ $bus_x1 0.2]] \
            bus_h $bus_h trunks $quad_trunks mg_trunks $mg_trunks xc $xc \
            channel $x_channel lo_lines [list $y_l1b $y_l2t] vdd [list $vdd_x0 $y_vdd] \
            west [expr {min($lo_start, $q_x0 - 0.5 * $column - $rl_w / 2.0 - 0.2)}] \
            x_e $x_e clo [list $y_clo1 $y_clo2 $clo_h] y_pin $y_ringb]
    }

    # output
    select top cell
    puts "rxmix layout: $cell [c $width] x [c $height] um"
    file mkdir $gds_dir
    gds write [file join $gds_dir $cell.gds]
}

if {[catch {main} message]} {
    puts stderr "rxmix layout: $message"
    puts stderr $::errorInfo
    exit 1
}
# keep_open leaves Magic running with the cell loaded, for its own drc check
if {![info exists keep_open]} {quit -noprompt}
