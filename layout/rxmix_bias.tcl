# magic writes its rppd cells without EXTBlock, so the GDS written here is completed by
# layout/gds_fixup.py before any check reads it

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists cell]} {set cell rxmix_bias}
if {![info exists sizes_file]} {set sizes_file [file join $root build sizes rxmix.tcl]}
if {![info exists gds_dir]} {set gds_dir [file join $root build layout]}
# the output pins sit under the core's south pins, so the core is read first
if {![info exists core_gds]} {set core_gds [file join $root build gds rxmix_core.gds]}
if {![info exists python]} {set python python3}

namespace path {::tcl::mathop ::tcl::mathfunc}

# layout choices, in um
set gap_inst 0.6
set slot_min 1.6
set gap_group 2.0
set dummy_fingers 2
set ring_w 0.8
set edge 0.2
set row_gap 1.0
set well_edge 0.35
set well_clear 1.0
set res_gap 1.0
set end_step 0.8
set wire 0.3
set space 0.25
set track_pitch 0.6
set tie_reach 12.0
set trunk_w 1.0
set vss_w 2.0
set tm1_w 1.64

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

# one cut at x y whose metals reach half each side and 0.15 above and below
proc cut {n x y {half 0.15}} {
    r m$n [- $x $half] [- $y 0.15] [+ $x $half] [+ $y 0.15]
    r m[+ $n 1] [- $x $half] [- $y 0.15] [+ $x $half] [+ $y 0.15]
    r via$n [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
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

# a cmim at cx cy with its top plate on TopMetal2 to a feed west of it and its bottom plate on a
# Metal5 strap to a terminal, both kept clear up to x_east; returns the x of the feed and of the strap
proc plate_terminals {name top_group top_net bottom_group bottom_net cx cy x_east} {
    set w [expr {[size $name w] + 1.2}]
    set h [expr {[size $name l] + 1.2}]
    set x_feed [expr {$cx - $w / 2.0 - 2.5}]
    set y_top [expr {$cy + $h / 2.0 - 2.0}]
    plate_link $cx $cy [size $name w] [size $name l] west $x_feed $y_top
    feed $x_feed $y_top
    terminal $top_group $top_net [- $x_feed 0.3] [- $y_top 0.2] [+ $x_feed 0.3] [+ $y_top 0.2]
    set y_bottom [expr {$cy - $h / 2.0 + 2.0}]
    set x_bottom [expr {$cx - $w / 2.0 - 1.5}]
    stack 3 5 [- $x_bottom 0.25] [- $y_bottom 0.15] [+ $x_bottom 0.25] [+ $y_bottom 0.15]
    r m5 [- $x_bottom 0.4] [- $y_bottom 0.5] [expr {$cx - $w / 2.0 + 1.0}] [+ $y_bottom 0.5]
    terminal $bottom_group $bottom_net [- $x_bottom 0.3] [- $y_bottom 0.2] [+ $x_bottom 0.3] [+ $y_bottom 0.2]
    block m5 $name [- $x_feed 1.5] [expr {$cy - $h / 2.0}] $x_east [expr {$cy + $h / 2.0}]
    block m4 $top_net [- $x_feed 0.4] [- $y_top 0.4] [+ $x_feed 0.4] [+ $y_top 0.4]
    block m4 $bottom_net [- $x_bottom 0.4] [- $y_bottom 0.4] [+ $x_bottom 0.4] [+ $y_bottom 0.4]
    return [list $x_feed $x_bottom]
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

# N+ tie in the N-well
proc ntie {x0 y0 x1 y1} {
    r nsd $x0 $y0 $x1 $y1
    r m1 [+ $x0 0.02] [+ $y0 0.02] [- $x1 0.02] [- $y1 0.02]
    r nsc [+ $x0 0.07] [+ $y0 0.07] [- $x1 0.07] [- $y1 0.07]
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

set transistors {
    MRN1 sg13_lv_nmos MRN2 sg13_lv_nmos MRP1 sg13_lv_pmos MRP2 sg13_lv_pmos
    MSU1 sg13_lv_nmos MSU3 sg13_lv_nmos
    MPA sg13_lv_pmos MSR sg13_lv_nmos MGR sg13_lv_nmos MPB sg13_lv_pmos
    MPC sg13_lv_pmos MTR sg13_lv_nmos MPT sg13_lv_pmos MB1 sg13_lv_pmos MB2 sg13_lv_pmos
    MB3 sg13_lv_nmos MB4 sg13_lv_nmos MPD sg13_lv_pmos MND sg13_lv_nmos MVB sg13_lv_pmos
    MSB sg13_lv_nmos MVI sg13_lv_pmos MSI sg13_lv_nmos MPL sg13_lv_pmos
    MA1 sg13_lv_pmos MA2 sg13_lv_pmos MA3 sg13_lv_nmos MA4 sg13_lv_nmos MA5 sg13_lv_nmos
    MA6 sg13_lv_nmos MA7 sg13_lv_pmos MA8 sg13_lv_pmos MF sg13_lv_pmos MFS sg13_lv_nmos
}

proc read_sizes {} {
    global sizes sizes_file transistors
    source $sizes_file
    foreach {device kind} $transistors {
        if {[size $device kind] ne $kind} {error "$device is [size $device kind], the layout draws $kind"}
        set total [expr {[size $device wf] * [size $device ng]}]
        if {abs($total - [size $device w]) > 0.001 * $total} {
            error "$sizes_file: $device has w [size $device w] but wf times ng is $total"
        }
    }
    foreach {device kind} {RR rsil RRP rppd RSTR rppd RTR rppd RFR rppd CC cap_cmim CSU cap_cmim} {
        if {[size $device kind] ne $kind} {error "$device is [size $device kind], the layout draws $kind"}
    }
}

# the core's width and the x of each of its south pins, from its GDS
proc core_pins {} {
    global core_gds python
    if {![file exists $core_gds]} {error "no core layout at $core_gds, so the output pins have no place"}
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
print("width", top.dbbox().width())
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text.y * layout.dbu < 2.0:
            print(shape.text.string, shape.text.x * layout.dbu)
}
    set found [dict create]
    foreach line [split [exec $python -c $code $core_gds] \n] {
        lassign $line name value
        if {$name eq "width"} {set core_width $value} else {dict set found $name $value}
    }
    foreach name {VSS VTAIL VCMRF VCMLO VB VCMINJ} {
        if {![dict exists $found $name]} {error "$core_gds has no south pin $name"}
    }
    return [list $core_width $found]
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

# the generator widens a diffusion narrower than its contacts, which moves the strips apart
proc pitch {l {w 1.0}} {return [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]}
proc inst_w {nf l {w 1.0}} {return [expr {$nf * [pitch $l $w] + 0.3}]}
proc strip_x {k nf l {w 1.0}} {return [expr {($k - $nf / 2.0) * [pitch $l $w]}]}
proc finger_x {k nf l {w 1.0}} {return [expr {($k + 0.5 - $nf / 2.0) * [pitch $l $w]}]}

# A finger narrower than this leaves no room for source and drain bands over the device.
proc small {w} {return [expr {$w < 1.96}]}

# Devices shorter than 0.42 um get the generator's gate bars on Metal1 and Metal2, longer ones
# single pads at the bottom only. The Metal2 strips of a wide device cover only the half of the
# finger under their own band, drains up and sources down.
proc mos {kind name w l nf x y {banded 1}} {
    if {$l < 0.42} {
        set params [list w $w l $l nf $nf m 1 conn_gates 1]
        set strip [expr {$w - 0.36}]
    } else {
        set params [list w $w l $l nf $nf m 1 conn_gates 0 topc 0]
        set strip [expr {$w - 0.15}]
    }
    if {$banded} {
        set cover [expr {int(ceil(100.0 * ($strip / 2.0 - 0.195) / $strip))}]
        lappend params viadrn -$cover viasrc +$cover
    }
    # under a widened diffusion the full gate contact comes within 0.16 um of the strips' pads
    if {$w < 0.3} {lappend params polycov 50 viagate 50}
    place $name [devcell $kind $params] $x $y
}

# rows
#
# An item is a dict of name, key (the sizes entry), nf, role (device or dummy) and, for a
# device, the nets of its even strips (drains), odd strips (sources) and gate. A group is a
# list of items drawn side by side, and a row is a list of groups.

proc item {name key nf args} {
    return [dict create name $name key $key nf $nf role device {*}$args]
}

proc dummy {name key} {
    global dummy_fingers
    return [dict create name $name key $key nf $dummy_fingers role dummy]
}

# the two halves of a device placed apart, or the whole device when its count is odd
proc halves {device args} {
    set ng [size $device ng]
    if {$ng % 2} {return [list [item $device $device $ng {*}$args]]}
    return [list [item ${device}a $device [/ $ng 2] {*}$args] [item ${device}b $device [/ $ng 2] {*}$args]]
}

proc item_geometry {item} {
    set key [dict get $item key]
    set w [size $key wf]
    set l [size $key l]
    set nf [dict get $item nf]
    set width [inst_w $nf $l $w]
    if {[dict get $item role] eq "device" && [small $w]} {
        # room on the east for the gate pad
        return [dict create w $w l $l nf $nf width $width room [+ $width 1.2] \
            lo [expr {-$w / 2.0 - 1.6}] hi [expr {$w / 2.0 + 1.0}]]
    }
    # three stubs side by side need 1.4 um, so a narrow device's bands reach over a wider slot
    return [dict create w $w l $l nf $nf width $width room [max $width $::slot_min] \
        lo [expr {-$w / 2.0 - 0.64}] hi [expr {$w / 2.0 + 0.37}]]
}

proc group_width {items} {
    global gap_inst
    set total [- $gap_inst]
    foreach item $items {set total [expr {$total + [dict get [item_geometry $item] room] + $gap_inst}]}
    return $total
}

proc row_width {groups} {
    global gap_group
    set total [- $gap_group]
    foreach items $groups {set total [expr {$total + [group_width $items] + $gap_group}]}
    return $total
}

# groups into rows no wider than room, in order
proc pack {groups room} {
    set rows {}
    set row {}
    foreach items $groups {
        if {[group_width $items] > $room} {error "a group of [c [group_width $items]] um is wider than the [c $room] um of a row"}
        if {[llength $row] && [row_width [concat $row [list $items]]] > $room} {
            lappend rows $row
            set row {}
        }
        lappend row $items
    }
    if {[llength $row]} {lappend rows $row}
    return $rows
}

proc row_extent {groups} {
    set lo 0.0
    set hi 0.0
    foreach items $groups {
        foreach item $items {
            set g [item_geometry $item]
            set lo [min $lo [dict get $g lo]]
            set hi [max $hi [dict get $g hi]]
        }
    }
    return [list $lo $hi]
}

# Metal3 bands over a wide device, and its gate line under it; returns {slot net x0 y0 x1 y1}
proc wide_device {kind item cx y} {
    set g [item_geometry $item]
    dict with g {}
    mos $kind [dict get $item name] $w $l $nf $cx $y
    set top [expr {$w / 2.0 - 0.28}]
    set s0 [expr {$cx - max($nf * [pitch $l] / 2.0 + 0.1, $room / 2.0)}]
    set s1 [expr {2 * $cx - $s0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx + [strip_x $k $nf $l]}]
        if {$k % 2} {
            r via2 [- $sx 0.1] [expr {$y - $top + 0.05}] [+ $sx 0.1] [- $y 0.25]
        } else {
            r via2 [- $sx 0.1] [+ $y 0.25] [+ $sx 0.1] [expr {$y + $top - 0.05}]
        }
    }
    r m3 $s0 [- $y $top] $s1 [- $y 0.2]
    r m3 $s0 [+ $y 0.2] $s1 [+ $y $top]
    set yc [expr {$y - $w / 2.0 - 0.22}]
    set g0 [expr {$cx - max($nf * [pitch $l] / 2.0, $room / 2.0)}]
    set g1 [expr {2 * $cx - $g0}]
    for {set k 0} {$k < $nf} {incr k} {
        set fx [expr {$cx + [finger_x $k $nf $l]}]
        r via2 [- $fx 0.1] [- $yc 0.1] [+ $fx 0.1] [+ $yc 0.1]
        # a single pad is below the Metal2 minimum area, so it grows away from the device
        if {$l >= 0.42} {r m2 [- $fx 0.13] [- $yc 0.415] [+ $fx 0.13] [+ $yc 0.145]}
    }
    r m3 $g0 [- $yc 0.2] $g1 [+ $yc 0.2]
    return [list \
        [list lower [dict get $item odd] $s0 [- $y $top] $s1 [- $y 0.2]] \
        [list upper [dict get $item even] $s0 [+ $y 0.2] $s1 [+ $y $top]] \
        [list gate [dict get $item gate] $g0 [- $yc 0.2] $g1 [+ $yc 0.2]]]
}

# A narrow device gets a Metal3 pad on each strip, bands above and below for nets that own
# several strips, and its gate carried on Metal2 to a pad east of the device.
proc small_device {kind item cx y} {
    set g [item_geometry $item]
    dict with g {}
    mos $kind [dict get $item name] $w $l $nf $cx $y 0
    set yv [expr {$l < 0.42 ? $y : $y + 0.095}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx + [strip_x $k $nf $l $w]}]
        # the strips' own pads are below the minimum areas of Metal1 and Metal2
        if {$w < 0.3} {r m1 [- $sx 0.15] [- $yv 0.1] [+ $sx 0.15] [+ $yv 0.25]}
        r m2 [- $sx 0.145] [- $yv 0.145] [+ $sx 0.145] [+ $yv 0.355]
        r via2 [- $sx 0.1] [- $yv 0.1] [+ $sx 0.1] [+ $yv 0.1]
        r m3 [- $sx 0.145] [- $yv 0.25] [+ $sx 0.145] [+ $yv 0.25]
        lappend xs $sx
    }
    set result {}
    set y_up [expr {$y + $w / 2.0 + 0.7}]
    set y_dn [expr {$y - $w / 2.0 - 1.3}]
    foreach parity {0 1} net [list [dict get $item even] [dict get $item odd]] {
        set own {}
        foreach sx $xs k [lsearch -all $xs *] {if {$k % 2 == $parity} {lappend own $sx}}
        if {[llength $own] == 1} {
            set sx [lindex $own 0]
            lappend result [list pad $net [- $sx 0.145] [- $yv 0.25] [+ $sx 0.145] [+ $yv 0.25]]
            continue
        }
        set b0 [expr {$parity ? $y_dn : $y_up}]
        foreach sx $own {r m3 [- $sx 0.145] $yv [+ $sx 0.145] [+ $b0 0.15]}
        set x0 [- [lindex $own 0] 0.145]
        set x1 [+ [lindex $own end] 0.145]
        # the upper band reaches east over the gate pad, which lies below the device
        if {!$parity} {set x1 [expr {$cx + $width / 2.0 + 1.0}]}
        r m3 $x0 [- $b0 0.15] $x1 [+ $b0 0.15]
        lappend result [list [expr {$parity ? "pad" : "band"}] $net $x0 [- $b0 0.15] $x1 [+ $b0 0.15]]
    }

    # gate: down from the bottom bar or pads, then east on Metal2
    set yg [expr {$y - $w / 2.0 - ($l < 0.42 ? 0.22 : 0.125)}]
    set yb [expr {$yg - 0.6}]
    set xg [expr {$cx + $width / 2.0 + 0.75}]
    for {set k 0} {$k < $nf} {incr k} {
        set fx [expr {$cx + [finger_x $k $nf $l $w]}]
        r m2 [- $fx 0.13] [- $yb 0.15] [+ $fx 0.13] $yg
    }
    r m2 [expr {$cx + [finger_x 0 $nf $l $w] - 0.13}] [- $yb 0.15] [+ $xg 0.15] [+ $yb 0.15]
    r via2 [- $xg 0.1] [- $yb 0.1] [+ $xg 0.1] [+ $yb 0.1]
    r m3 [- $xg 0.15] [- $yb 0.25] [+ $xg 0.15] [+ $yb 0.25]
    lappend result [list pad [dict get $item gate] [- $xg 0.15] [- $yb 0.25] [+ $xg 0.15] [+ $yb 0.25]]
    return $result
}

# dummies tied by Metal2 over the whole device, with a Metal3 pad for the supply
proc dummy_device {kind item cx y supply} {
    set g [item_geometry $item]
    dict with g {}
    mos $kind [dict get $item name] $w $l $nf $cx $y 0
    set half [/ $width 2.0]
    r m2 [- $cx $half] [expr {$y - $w / 2.0 - 0.37}] [+ $cx $half] [expr {$y + $w / 2.0 + 0.37}]
    set py [expr {$y - $w / 2.0 + 0.3}]
    set px [expr {max(0.25, $half - 0.3)}]
    r via2 [- $cx 0.1] [- $py 0.1] [+ $cx 0.1] [+ $py 0.1]
    r m3 [- $cx $px] [- $py 0.25] [+ $cx $px] [+ $py 0.25]
    return [list [list pad $supply [- $cx $px] [- $py 0.25] [+ $cx $px] [+ $py 0.25]]]
}

# Places a row west to east from x0 with its centre line at y. Consecutive bands or gate lines
# of one net at one height are joined on Metal3. Returns the terminals {net x0 y0 x1 y1 prefer},
# where prefer is the end at which a stub is tried first.
proc row_draw {groups x0 y kind supply} {
    global gap_inst gap_group
    set found {}
    set x $x0
    foreach items $groups {
        set last {}
        foreach item $items {
            set g [item_geometry $item]
            set cx [expr {$x + ([dict get $g room] - [dict get $g width]) * ([small [dict get $g w]] ? 0.0 : 0.5) + [dict get $g width] / 2.0}]
            if {[dict get $item role] eq "dummy"} {
                set pieces [dummy_device $kind $item $cx $y $supply]
            } elseif {[small [dict get $g w]]} {
                set pieces [small_device $kind $item $cx $y]
            } else {
                set pieces [wide_device $kind $item $cx $y]
            }
            set next {}
            foreach piece $pieces {
                lassign $piece slot net p0 q0 p1 q1
                set joined 0
                if {$slot in {lower upper gate} && [dict exists $last $slot]} {
                    set index [dict get $last $slot]
                    lassign [lindex $found $index] pnet a0 b0 a1 b1 prefer
                    if {$pnet eq $net && abs($b0 - $q0) < 0.001 && abs($b1 - $q1) < 0.001} {
                        r m3 $a1 $q0 $p0 $q1
                        lset found $index [list $net $a0 $b0 $p1 $b1 $prefer]
                        dict set next $slot $index
                        set joined 1
                    }
                }
                if {!$joined} {
                    lappend found [list $net $p0 $q0 $p1 $q1 [dict get {lower centre upper east gate west pad centre band east} $slot]]
                    if {$slot in {lower upper gate}} {dict set next $slot [expr {[llength $found] - 1}]}
                }
            }
            set last $next
            set x [expr {$x + [dict get $g room] + $gap_inst}]
        }
        set x [expr {$x - $gap_inst + $gap_group}]
    }
    return $found
}

# A resistor end carried on Metal2 by shift (west when negative) to a Metal3 pad, so that ends
# stacked in one column get stubs of their own
proc end_pad {group net x y {shift 0.0}} {
    set xp [+ $x $shift]
    r m2 [- [min $x $xp] 0.145] [- $y 0.145] [+ [max $x $xp] 0.145] [+ $y 0.145]
    r via2 [- $xp 0.1] [- $y 0.1] [+ $xp 0.1] [+ $y 0.1]
    r m3 [- $xp 0.15] [- $y 0.25] [+ $xp 0.15] [+ $y 0.25]
    terminal $group $net [- $xp 0.15] [- $y 0.25] [+ $xp 0.15] [+ $y 0.25]
}

# routing
#
# Every terminal is a Metal3 shape. A Metal4 stub rises or falls from it to its group's track,
# which is a Metal5 line of its own or, for a supply, a tie strip reached by a via stack. Stubs
# of different nets keep their spacing, and so do tracks. A link stub joins two tracks of one
# net, or a track to a tie, at any free x in its window.

set terminals {}
set groups [dict create]
set m4_used {}
set m5_used {}

proc terminal {group net x0 y0 x1 y1 {prefer centre} {fixed ""}} {
    global terminals groups
    lappend terminals [dict create group $group net $net x0 $x0 y0 $y0 x1 $x1 y1 $y1 prefer $prefer fixed $fixed link ""]
    if {![dict exists $groups $group]} {dict set groups $group [dict create net $net tie "" track ""]}
}

# Terminals of a group that lie in clusters more than gap apart get a track for each cluster,
# and a link stub joins the tracks of neighbouring clusters anywhere along their spans.
proc split_groups {gap} {
    global terminals groups
    set members [dict create]
    foreach t $terminals index [lsearch -all $terminals *] {
        if {[dict get $t link] eq ""} {dict lappend members [dict get $t group] $index}
    }
    dict for {group indices} $members {
        if {[dict get $groups $group tie] ne "" || [dict get $groups $group track] ne "" || [llength $indices] < 2} continue
        set sorted [lsort -real -index 1 [lmap i $indices {
            set t [lindex $terminals $i]
            list $i [expr {([dict get $t y0] + [dict get $t y1]) / 2.0}]
        }]]
        set clusters [list [list [lindex $sorted 0 0]]]
        set previous [lindex $sorted 0 1]
        foreach pair [lrange $sorted 1 end] {
            lassign $pair i y
            if {$y - $previous > $gap} {lappend clusters {}}
            lset clusters end [concat [lindex $clusters end] $i]
            set previous $y
        }
        if {[llength $clusters] < 2} continue
        set net [dict get $groups $group net]
        set names {}
        foreach cluster $clusters k [lsearch -all $clusters *] {
            set name [expr {$k ? "$group:$k" : $group}]
            lappend names $name
            dict set groups $name [dict create net $net tie "" track ""]
            foreach i $cluster {lset terminals $i [dict replace [lindex $terminals $i] group $name]}
        }
        foreach a [lrange $clusters 0 end-1] b [lrange $clusters 1 end] from [lrange $names 0 end-1] to [lrange $names 1 end] {
            set x0 1e9
            set x1 -1e9
            foreach i [concat $a $b] {
                set x0 [min $x0 [dict get [lindex $terminals $i] x0]]
                set x1 [max $x1 [dict get [lindex $terminals $i] x1]]
            }
            lappend terminals [dict create group $from net $net x0 $x0 y0 0 x1 $x1 y1 0 prefer centre fixed "" link $to]
        }
    }
}

proc tie_group {group net y} {
    global groups
    dict set groups $group [dict create net $net tie $y track ""]
}

# a group whose Metal5 track lies at y, wherever its terminals are
proc track_group {group net y} {
    global groups
    dict set groups $group [dict create net $net tie "" track $y]
}

# A link stub from the track of group to that of target, or to target's tie, somewhere between
# x0 and x1, tried nearest x first.
proc link {group target x0 x1 x} {
    global terminals groups
    if {$x0 > $x1} {error "no window for the link from $group to $target"}
    set net [dict get $groups $group net]
    lappend terminals [dict create group $group net $net x0 $x0 y0 0 x1 $x1 y1 0 \
        prefer [expr {min(max($x, $x0), $x1)}] fixed "" link $target]
}

# the x span of a group's terminals other than links
proc group_span {group} {
    global terminals
    set x0 1e9
    set x1 -1e9
    foreach t $terminals {
        if {[dict get $t group] ne $group || [dict get $t link] ne ""} continue
        set x0 [min $x0 [dict get $t x0]]
        set x1 [max $x1 [dict get $t x1]]
    }
    if {$x0 > $x1} {error "$group has no terminals"}
    return [list $x0 $x1]
}

# the cluster of a split group that lies highest
proc top_cluster {group} {
    global terminals groups
    set best $group
    set y_best -1e9
    foreach t $terminals {
        set name [dict get $t group]
        if {[dict get $t link] ne "" || ($name ne $group && ![string match $group:* $name])} continue
        if {[dict get $groups $name track] ne ""} continue
        set y [expr {([dict get $t y0] + [dict get $t y1]) / 2.0}]
        if {$y > $y_best} {set y_best $y; set best $name}
    }
    return $best
}

# A stub may overlap metal of its own net, but not come near it without overlapping. Where
# two stubs of one net overlap, their vias must not: via areas that overlap with an offset
# lose their cuts, because Magic cuts each tile on its own. vias holds the heights of a stub's
# vias.
proc clear {used net x0 y0 x1 y1 {vias {}}} {
    global space
    set xc [expr {($x0 + $x1) / 2.0}]
    foreach shape $used {
        lassign $shape other a0 b0 a1 b1 kind others
        if {$x0 < $a1 + $space && $a0 < $x1 + $space && $y0 < $b1 + $space && $b0 < $y1 + $space} {
            if {$other ne $net} {return 0}
            if {!($x0 < $a1 && $a0 < $x1 && $y0 < $b1 && $b0 < $y1)} {return 0}
            if {$kind eq "via" && abs(($a0 + $a1) / 2.0 - $xc) > 0.001} {
                foreach y $vias {
                    foreach v $others {if {abs($y - $v) < 0.8} {return 0}}
                }
            }
        }
    }
    return 1
}

proc block {layer net x0 y0 x1 y1 {kind plain} {vias {}}} {
    global m4_used m5_used
    lappend ${layer}_used [list $net $x0 $y0 $x1 $y1 $kind $vias]
}

# Tracks, those at a set height first, then the groups with most terminals, each as near its
# terminals' middle as it fits.
proc plan_tracks {y_min y_max} {
    global terminals groups wire track_pitch m5_used
    set half [/ $wire 2.0]
    set members [dict create]
    set spans [dict create]
    foreach t $terminals {
        dict lappend members [dict get $t group] $t
        foreach group [list [dict get $t group] [dict get $t link]] {
            if {$group eq ""} continue
            lassign [expr {[dict exists $spans $group] ? [dict get $spans $group] : {1e9 -1e9}}] x0 x1
            dict set spans $group [list [min $x0 [dict get $t x0]] [max $x1 [dict get $t x1]]]
        }
    }
    set tracks [dict create]
    set free {}
    dict for {group info} $groups {
        set net [dict get $info net]
        if {[dict get $info tie] ne ""} {
            dict set tracks $group [dict get $info tie]
        } elseif {[dict get $info track] ne ""} {
            set y [dict get $info track]
            lassign [dict get $spans $group] x0 x1
            if {![clear $m5_used $net $x0 [- $y $half] $x1 [+ $y $half]]} {
                error "the Metal5 track of $group at [c $y] from [c $x0] to [c $x1] is blocked"
            }
            dict set tracks $group $y
            block m5 $net $x0 [- $y $half] $x1 [+ $y $half]
        } elseif {[dict exists $members $group]} {
            lappend free $group
        }
    }
    foreach group [lsort -command {apply {{a b} {
            upvar members members
            return [- [llength [dict get $members $b]] [llength [dict get $members $a]]]
        }}} $free] {
        set net [dict get $groups $group net]
        lassign [dict get $spans $group] x0 x1
        set ys {}
        foreach t [dict get $members $group] {
            if {[dict get $t link] eq ""} {lappend ys [expr {([dict get $t y0] + [dict get $t y1]) / 2.0}]}
        }
        set best ""
        for {set y $y_min} {$y <= $y_max} {set y [expr {$y + $track_pitch}]} {
            if {![clear $m5_used $net $x0 [- $y $half] $x1 [+ $y $half]]} continue
            set cost 0.0
            foreach yt $ys {set cost [expr {$cost + abs($y - $yt)}]}
            if {$best eq "" || $cost < [lindex $best 1] - 1e-6} {set best [list $y $cost]}
        }
        if {$best eq ""} {error "no Metal5 track left for $group"}
        set y [lindex $best 0]
        dict set tracks $group $y
        block m5 $net $x0 [- $y $half] $x1 [+ $y $half]
    }
    return $tracks
}

# One pass of stubs over the terminals, those named in first before the rest and then those
# with the fewest places. Returns the stubs {index x w lo hi} and the terminals left without one.
proc plan_stubs {tracks first} {
    global terminals groups wire m4_used
    set half [/ $wire 2.0]
    set used $m4_used
    set order {}
    foreach t $terminals index [lsearch -all $terminals *] {
        set rank [expr {[dict get $t fixed] ne "" ? -1.0 : [dict get $t x1] - [dict get $t x0]}]
        if {[dict get $t link] ne ""} {set rank 1e6}
        if {$index in $first} {set rank [expr {$rank - 1000.0 * (1 + [llength $first] - [lsearch $first $index])}]}
        lappend order [list $index $rank]
    }
    set stubs {}
    set failed {}
    foreach pair [lsort -real -index 1 $order] {
        set index [lindex $pair 0]
        set t [lindex $terminals $index]
        dict with t {}
        set y_track [dict get $tracks $group]
        set tied [expr {[dict get $groups $group tie] ne "" || ($link ne "" && [dict get $groups $link tie] ne "")}]
        set yt [expr {$link eq "" ? ($y0 + $y1) / 2.0 : [dict get $tracks $link]}]
        set end [expr {$tied ? 0.3 : 0.15}]
        set lo [expr {min($yt, $y_track) - $end}]
        set hi [expr {max($yt, $y_track) + $end}]
        set w_stub [expr {$x1 - $x0 < 0.6 ? 0.1 : $half}]
        # long enough for the Metal4 minimum area
        set least [expr {0.15 / $w_stub}]
        if {$hi - $lo < $least} {
            if {$y_track >= $yt} {set hi [+ $lo $least]} else {set lo [- $hi $least]}
        }
        if {$fixed ne ""} {
            set candidates [list $fixed]
        } else {
            set xc [expr {($x0 + $x1) / 2.0}]
            set room [expr {($x1 - $x0) / 2.0 - max($w_stub, 0.145)}]
            set candidates {}
            set step [expr {max(0.05, 0.05 * ceil($room / 10.0))}]
            if {[string is double -strict $prefer]} {
                set a [expr {$xc - $room}]
                set b [expr {$xc + $room}]
                for {set d 0.0} {$d <= max($prefer - $a, $b - $prefer) + 1e-6} {set d [+ $d 0.1]} {
                    if {$prefer - $d >= $a - 1e-6} {lappend candidates [- $prefer $d]}
                    if {$d > 0 && $prefer + $d <= $b + 1e-6} {lappend candidates [+ $prefer $d]}
                }
            } elseif {$prefer eq "centre"} {
                for {set d 0.0} {$d <= $room + 1e-6} {set d [+ $d $step]} {
                    lappend candidates [- $xc $d]
                    if {$d > 0} {lappend candidates [+ $xc $d]}
                }
            } else {
                set sign [expr {$prefer eq "west" ? -1 : 1}]
                for {set d $room} {$d >= -$room - 1e-6} {set d [- $d $step]} {
                    lappend candidates [expr {$xc + $sign * $d}]
                }
            }
        }
        set chosen ""
        set vias [expr {$fixed eq "" ? [list $yt $y_track] : [list $y_track]}]
        foreach x $candidates {
            set x [c $x]
            set reach [max $w_stub 0.15]
            if {[clear $used $net [- $x $reach] $lo [+ $x $reach] $hi $vias]} {set chosen $x; break}
        }
        if {$chosen eq ""} {
            lappend failed $index
            continue
        }
        set reach [max $w_stub 0.15]
        lappend used [list $net [- $chosen $reach] $lo [+ $chosen $reach] $hi via $vias]
        lappend stubs [list $index $chosen $w_stub $lo $hi]
    }
    return [list $stubs $failed $used]
}

# Stubs are planned again with the terminals that found no room moved to the front, up to
# passes times; then the stubs, vias and tracks are drawn. Returns each net's track
# {x0 x1 y xs} and the terminals left without a stub.
proc route {y_min y_max {passes 30}} {
    global terminals groups wire
    set half [/ $wire 2.0]
    set tracks [plan_tracks $y_min $y_max]
    set first {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        lassign [plan_stubs $tracks $first] stubs failed used
        if {![llength $failed]} break
        foreach index $failed {
            if {$index ni $first} {set first [linsert $first 0 $index]}
        }
    }

    set reach [dict create]
    foreach stub $stubs {
        lassign $stub index x w_stub lo hi
        set t [lindex $terminals $index]
        dict with t {}
        set y_track [dict get $tracks $group]
        set yt [expr {($y0 + $y1) / 2.0}]
        r m4 [- $x $w_stub] $lo [+ $x $w_stub] $hi
        if {$link ne "" && [dict get $groups $link tie] ne ""} {
            set y_tie [dict get $tracks $link]
            stack 1 4 [- $x 0.1] [- $y_tie 0.25] [+ $x 0.1] [+ $y_tie 0.25]
        } elseif {$link ne ""} {
            cut 4 $x [dict get $tracks $link] $w_stub
            dict lappend reach $link $x
        } elseif {$fixed eq ""} {
            cut 3 $x $yt $w_stub
        }
        if {[dict get $groups $group tie] ne ""} {
            stack 1 4 [- $x 0.1] [- $y_track 0.25] [+ $x 0.1] [+ $y_track 0.25]
        } else {
            cut 4 $x $y_track $w_stub
            dict lappend reach $group $x
        }
    }
    set named [dict create]
    dict for {group xs} $reach {
        set y [dict get $tracks $group]
        set x0 [- [min {*}$xs] $half]
        set x1 [+ [max {*}$xs] $half]
        if {$x1 - $x0 < 0.6} {set x1 [+ $x0 0.6]}
        r m5 $x0 [- $y $half] $x1 [+ $y $half]
        dict set named [dict get $groups $group net] [list $x0 $x1 $y [lsort -real $xs]]
    }
    set unrouted {}
    foreach index $failed {
        set t [lindex $terminals $index]
        dict with t {}
        set y_track [dict get $tracks $group]
        if {$link ne ""} {
            # a link's window is wide, so its blockers are not listed
            set y_link [dict get $tracks $link]
            lappend unrouted "$net link from [c $y_link] to [c $y_track] nowhere between x = [c $x0] and [c $x1]"
            continue
        }
        set near {}
        set own {}
        foreach shape $used {
            lassign $shape other a0 b0 a1 b1
            if {$a0 < $x1 + 0.4 && $a1 > $x0 - 0.4 && $b0 < max($y1, $y_track) && $b1 > min($y0, $y_track)} {
                lappend [expr {$other eq $net ? "own" : "near"}] "$other ([c $a0] [c $b0] [c $a1] [c $b1])"
            }
        }
        # stubs of one net that come near without overlapping, or whose vias would clash
        if {![llength $near]} {set near $own}
        lappend unrouted "$net at ([c $x0] [c $y0] [c $x1] [c $y1]) to [c $y_track], blocked by [join $near {, }]"
    }
    return [list $named $unrouted]
}

proc main {} {
    global root cell gds_dir gap_group ring_w edge row_gap well_edge well_clear res_gap \
        end_step wire space track_pitch tie_reach trunk_w vss_w tm1_w

    read_sizes
    lassign [core_pins] core_width core
    file delete -force [file join $gds_dir ${cell}_unrouted.gds]
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0

    # rows
    set rn [list [dummy DRN1 MRN2]]
    set mrn2 [halves MRN2 even PB odd NR gate NB]
    if {[llength $mrn2] == 1} {error "MRN2 has an odd finger count, so it cannot sit on both sides of MRN1"}
    lappend rn [lindex $mrn2 0] [item MRN1 MRN1 [size MRN1 ng] even NB odd VSS gate NB] [lindex $mrn2 1] [dummy DRN2 MRN2]
    set mirrors [list [dummy DAN1 MA3] \
        [item MB3 MB3 [size MB3 ng] even BD odd VSS gate BD] [item MB4 MB4 [size MB4 ng] even VTAIL odd VSS gate BD] \
        [item MA5 MA5 [size MA5 ng] even AP odd VSS gate AD1] [item MA3 MA3 [size MA3 ng] even AD1 odd VSS gate AD1] \
        [item MA4 MA4 [size MA4 ng] even AD2 odd VSS gate AD2] [item MA6 MA6 [size MA6 ng] even AO odd VSS gate AD2] \
        [dummy DAN2 MA6]]
    set sinks [list \
        [item MSB MSB [size MSB ng] even VB odd VSS gate ND] [item MND MND [size MND ng] even ND odd VSS gate ND] \
        [item MSI MSI [size MSI ng] even VCMINJ odd VSS gate ND] [item MFS MFS [size MFS ng] even VCMLO odd VSS gate ND] \
        [item MSU3 MSU3 [size MSU3 ng] even X odd VSS gate NB]]
    set replicas [list \
        [item MSR MSR [size MSR ng] even VCMRF odd SR gate VCMLO] [item MGR MGR [size MGR ng] even SR odd TR gate VCMRF] \
        [item MTR MTR [size MTR ng] even FR odd VSS gate VTAIL] [item MSU1 MSU1 [size MSU1 ng] even PB odd VSS gate X]]
    set nmos_groups [list $rn $mirrors $sinks $replicas]

    # PB devices, halves mirrored about the centre with the reference pair innermost
    set west {}
    set middle {}
    set east {}
    foreach device {MPA MPC MPB MPD MPT MPL MRP1 MRP2} drain {VCMRF FR SREF ND BT AT PB NB} {
        set parts [halves $device even $drain odd VDDB gate PB]
        if {[llength $parts] == 1} {
            lappend middle {*}$parts
        } else {
            lappend west [lindex $parts 0]
            set east [linsert $east 0 [lindex $parts 1]]
        }
    }
    set pb [concat [list [dummy DPB1 MPA]] $west $middle $east [list [dummy DPB2 MPA]]]
    set amp [list [dummy DPA1 MA1]]
    foreach {first second tail} {MA1 MA2 AT MB1 MB2 BT} {
        set nets1 [dict get {MA1 {AD1 SREF} MB1 {BD FR}} $first]
        set nets2 [dict get {MA2 {AD2 SR} MB2 {VTAIL TR}} $second]
        set a [halves $first even [lindex $nets1 0] odd $tail gate [lindex $nets1 1]]
        set b [halves $second even [lindex $nets2 0] odd $tail gate [lindex $nets2 1]]
        if {[llength $a] == 2 && [llength $b] == 2} {
            lappend amp [lindex $a 0] [lindex $b 0] [lindex $b 1] [lindex $a 1]
        } else {
            lappend amp {*}$a {*}$b
        }
    }
    lappend amp [dummy DPA2 MB1]
    set loads [list [item MA7 MA7 [size MA7 ng] even AP odd VDDB gate AP] [item MA8 MA8 [size MA8 ng] even AO odd VDDB gate AP] \
        [item MF MF [size MF ng] even VCMLO odd VDDB gate AO]]
    set levels [list [item MVB MVB [size MVB ng] even VB odd VDDB gate VB] [item MVI MVI [size MVI ng] even VCMINJ odd VDDB gate VCMINJ]]
    set pmos_groups [list $pb $amp $loads $levels]

    # passive cells
    set rr_w [size RR w]
    set rr_l [size RR l]
    set rr_cell [devcell rsil [list w $rr_w l $rr_l bar 0 guard 0]]
    set rr_term [expr {$rr_l / 2.0 + 0.2}]
    set rr_pitch [expr {$rr_w + 1.2}]
    # the schematic's eight segments and a dummy at each end
    set rr_count 10
    set rr_len [expr {$rr_l + 0.7}]
    set rppd {}
    foreach name {RTR RSTR RFR RRP} {
        lappend rppd $name [devcell rppd [list w [size $name w] l [size $name l] bar 0 guard 0]]
    }
    set cc_w [expr {[size CC w] + 1.2}]
    set cc_h [expr {[size CC l] + 1.2}]
    set cc_cell [devcell cap_cmim [list w [size CC w] l [size CC l] wmax [size CC w] lmax [size CC l]]]

    # horizontal plan
    set width $core_width
    set x_in0 [expr {$edge + $ring_w + 1.0}]
    set x_in1 [expr {$width - $edge - $ring_w - 1.0}]
    set cap_room [expr {$cc_w + 5.0}]
    set row_room [expr {$x_in1 - $x_in0 - $cap_room}]
    set x_nmos [expr {$x_in0 + 1.0}]
    set x_pmos [expr {$x_in0 + 1.0 + $well_clear + $well_edge + $ring_w + 1.0}]
    set nmos_rows [pack $nmos_groups [- $row_room 2.0]]
    set pmos_rows [pack $pmos_groups [expr {$row_room - 2 * ($x_pmos - $x_in0)}]]
    set pmos_w [max {*}[lmap row $pmos_rows {row_width $row}]]

    # resistor band: the rsil string west, the rppd resistors east of it
    set rppd_w 0.0
    set rppd_h -$res_gap
    foreach name {RTR RSTR RFR} {
        set rppd_w [max $rppd_w [expr {[size $name l] + 0.86}]]
        set rppd_h [expr {$rppd_h + [size $name w] + 0.86 + $res_gap}]
    }
    set rrp_len [expr {[size RRP l] + 0.86}]
    set rr_block_h [expr {$rr_count * $rr_pitch}]
    set y_res [expr {$edge + $ring_w + $res_gap + 1.0}]
    set x_rr [expr {$x_in0 + 3 * $end_step}]
    if {$x_rr + $rr_len + 2 * $end_step > $x_in1} {error "the rsil string of [c $rr_len] um segments is wider than the cell"}
    set x_rp [expr {$x_rr + $rr_len + 5 * $end_step}]
    set x_rrp [expr {$x_rp + $rppd_w + 5 * $end_step}]
    set y_rp [+ $y_res 1.0]
    set y_rrp $y_rp
    set rp_tie south
    if {$x_rrp + $rrp_len + 2 * $end_step <= $x_in1} {
        set band_h [max $rr_block_h [+ $rppd_h 1.0]]
    } else {
        # The rppd resistors go over the string when both do not fit side by side, their end
        # pads east of the string's, whose stubs rise past them.
        set x_rp [expr {$x_rr + 4 * $end_step}]
        set y_rp [expr {$y_res + $rr_block_h + $res_gap}]
        set x_rrp [expr {$x_rr + $rr_len + 5 * $end_step}]
        if {$x_rp + $rppd_w + 2 * $end_step > $x_in1 || $x_rrp + $rrp_len + 2 * $end_step > $x_in1} {
            error "the rppd resistors do not fit in the cell's width"
        }
        set band_h [expr {$rr_block_h + $res_gap + $rppd_h}]
        set rp_tie north
    }

    # vertical plan, south to north: resistors, NMOS rows each over its tie, then the well with
    # PMOS rows each over an N+ strip
    set y_t1 [expr {$y_res + $band_h + $res_gap}]
    set y $y_t1
    set nmos_ties {}
    set nmos_y {}
    foreach row $nmos_rows {
        lassign [row_extent $row] lo hi
        lappend nmos_ties $y
        lappend nmos_y [expr {$y + $ring_w + $row_gap - $lo}]
        set y [expr {[lindex $nmos_y end] + $hi + $row_gap}]
    }
    set y_w0 [+ $y $well_clear]
    set y_r0 [+ $y_w0 $well_edge]
    set y $y_r0
    set pmos_ties {}
    set pmos_y {}
    foreach row $pmos_rows {
        lassign [row_extent $row] lo hi
        lappend pmos_ties $y
        lappend pmos_y [expr {$y + $ring_w + $row_gap - $lo}]
        set y [expr {[lindex $pmos_y end] + $hi + $row_gap}]
    }
    set y_r1 $y
    set y_w1 [expr {$y_r1 + $ring_w + $well_edge}]
    set height [expr {$y_w1 + $well_clear + 1.5 + $ring_w + $edge}]

    # Each output pin drops only to a track of its own under the outer ring, so that its column
    # crosses no device row. The lowest of these tracks lies over the well's top strip.
    set pins {VTAIL VCMRF VCMLO VB VCMINJ}
    set pin_band [expr {0.5 + ([llength $pins] - 1) * $track_pitch + $wire / 2.0 + $space}]

    # The capacitor goes down beside the resistors where they leave room, else over the NMOS
    # tie. Its Metal5 keeps clear of the pins' tracks.
    set x_cap0 [expr {$x_in1 - $cc_w}]
    if {$rp_tie eq "south"} {
        set res_east [expr {$x_rrp + $rrp_len + 2 * $end_step}]
    } else {
        set res_east [expr {max($x_rp + $rppd_w + 3 * $end_step, $x_rrp + $rrp_len + 2 * $end_step)}]
    }
    if {$res_east + 1.0 <= $x_cap0 - 4.0} {
        set y_cap0 [expr {$edge + $ring_w + 1.5}]
    } else {
        set y_cap0 [expr {$y_t1 + $ring_w + 1.5}]
    }
    set y_cap [expr {max($y_cap0 + $cc_h / 2.0, ($y_cap0 + $height - $edge - $ring_w - $pin_band) / 2.0)}]
    if {$y_cap + $cc_h / 2.0 > $height - $edge - $ring_w - $pin_band} {
        set height [expr {$y_cap + $cc_h / 2.0 + $pin_band + $ring_w + $edge}]
    }

    # outer P+ ring and the ties under the NMOS rows
    tie $edge $edge [- $width $edge] [+ $edge $ring_w]
    tie $edge [- $height $edge $ring_w] [- $width $edge] [- $height $edge]
    tie $edge $edge [+ $edge $ring_w] [- $height $edge]
    tie [- $width $edge $ring_w] $edge [- $width $edge] [- $height $edge]
    foreach y $nmos_ties {tie $edge $y [- $width $edge] [+ $y $ring_w]}

    # N-well and its ring
    set rx0 [expr {$x_pmos - 1.0 - $ring_w}]
    set rx1 [expr {$x_pmos + $pmos_w + 1.0}]
    r nwell [- $rx0 $well_edge] $y_w0 [+ $rx1 $ring_w $well_edge] $y_w1
    foreach y [concat $pmos_ties [list $y_r1]] {ntie $rx0 $y [+ $rx1 $ring_w] [+ $y $ring_w]}
    ntie $rx0 $y_r0 [+ $rx0 $ring_w] [+ $y_r1 $ring_w]
    ntie $rx1 $y_r0 [+ $rx1 $ring_w] [+ $y_r1 $ring_w]

    # transistor rows, each row's supply to the tie under it
    foreach row $nmos_rows y $nmos_y y_tie $nmos_ties index [lsearch -all $nmos_rows *] {
        foreach t [row_draw $row $x_nmos $y sg13_lv_nmos VSS] {
            lassign $t net x0 y0 x1 y1 prefer
            terminal [expr {$net eq "VSS" ? "VSS_n$index" : $net}] $net $x0 $y0 $x1 $y1 $prefer
        }
        tie_group VSS_n$index VSS [+ $y_tie [/ $ring_w 2]]
    }
    foreach row $pmos_rows y $pmos_y y_tie $pmos_ties index [lsearch -all $pmos_rows *] {
        foreach t [row_draw $row $x_pmos $y sg13_lv_pmos VDDB] {
            lassign $t net x0 y0 x1 y1 prefer
            set group $net
            if {$net eq "VDDB"} {set group VDDB_p$index}
            terminal $group $net $x0 $y0 $x1 $y1 $prefer
        }
        tie_group VDDB_p$index VDDB [+ $y_tie [/ $ring_w 2]]
    }

    # rsil string, RR1 at the bottom, with a dummy segment under and over it
    set x_rc [expr {$x_rr + $rr_len / 2.0}]
    set rr_names [list RRD1]
    for {set i 1} {$i <= $rr_count - 2} {incr i} {lappend rr_names RR$i}
    lappend rr_names RRD2
    set ends {}
    foreach name $rr_names i [lsearch -all $rr_names *] {
        set y [expr {$y_res + ($i + 0.5) * $rr_pitch}]
        place $name $rr_cell $x_rc $y 90
        lappend ends [list [- $x_rc $rr_term] $y] [list [+ $x_rc $rr_term] $y]
    }
    set nodes [list NR]
    for {set i 1} {$i < $rr_count - 2} {incr i} {lappend nodes NR$i}
    lappend nodes NRP
    # segment i (1 to 8) runs west to east when odd
    for {set i 1} {$i < $rr_count - 2} {incr i} {
        set side [expr {$i % 2 ? 1 : 0}]
        lassign [lindex $ends [expr {2 * $i + $side}]] xa ya
        lassign [lindex $ends [expr {2 * ($i + 1) + $side}]] - yb
        r m2 [- $xa 0.145] $ya [+ $xa 0.145] $yb
        net_label [lindex $nodes $i] m2 $xa [expr {($ya + $yb) / 2.0}]
    }
    lassign [lindex $ends 2] x y
    end_pad NR NR $x $y -$end_step
    set last [expr {$rr_count - 2}]
    lassign [lindex $ends [expr {2 * $last + ($last % 2 ? 1 : 0)}]] x y
    end_pad NRP NRP $x $y [expr {($last % 2 ? 2 : -2) * $end_step}]
    # dummy ends straight down to the outer ring and up to the tie
    foreach index [list 0 1 [expr {2 * $rr_count - 2}] [expr {2 * $rr_count - 1}]] {
        lassign [lindex $ends $index] x y
        set x [c $x]
        set y_tie [expr {$index < 2 ? $edge + $ring_w / 2.0 : $y_t1 + $ring_w / 2.0}]
        r m2 [- $x 0.145] $y [+ $x 0.145] $y_tie
        via 1 [- $x 0.1] [- $y_tie 0.25] [+ $x 0.1] [+ $y_tie 0.25]
        block m4 VSS [- $x 0.15] [- $y_tie 0.3] [+ $x 0.15] [+ $y_tie 0.3] via $y_tie
    }
    tie_group VSS_r VSS [+ $edge [/ $ring_w 2]]

    # rppd resistors, matched ones side by side
    set y $y_rp
    set shift $end_step
    foreach name {RTR RSTR RFR} nets {{TR VSS} {SREF TR} {FR VSS}} {
        set w [size $name w]
        set l [size $name l]
        set y [expr {$y + ($w + 0.86) / 2.0}]
        set cx [expr {$x_rp + ($l + 0.86) / 2.0}]
        place X$name [dict get $rppd $name] $cx $y 90
        set term [expr {$l / 2.0 + 0.24}]
        foreach x [list [- $cx $term] [+ $cx $term]] net $nets sign {-1 1} {
            end_pad [expr {$net eq "VSS" ? "VSS_rp" : $net}] $net $x $y [* $sign $shift]
        }
        set shift [+ $shift $end_step]
        set y [expr {$y + ($w + 0.86) / 2.0 + $res_gap}]
    }
    set y_tie [expr {$rp_tie eq "south" ? $edge : $y_t1}]
    tie_group VSS_rp VSS [+ $y_tie [/ $ring_w 2]]
    set y [expr {$y_rrp + [size RRP w] / 2.0 + 0.43}]
    set cx [expr {$x_rrp + $rrp_len / 2.0}]
    place XRRP [dict get $rppd RRP] $cx $y 90
    set term [expr {[size RRP l] / 2.0 + 0.24}]
    end_pad NRP NRP [- $cx $term] $y -$end_step
    end_pad VSS_r VSS [+ $cx $term] $y $end_step

    # compensation capacitor east of the rows, its top plate on TopMetal2 to a feed west of it
    set cx_cap [expr {$x_in1 - $cc_w / 2.0}]
    place XCC $cc_cell $cx_cap $y_cap
    set x_feed [lindex [plate_terminals CC AO AO VCMLO VCMLO $cx_cap $y_cap $width] 0]

    # start-up capacitor in the resistor band west of CC, its top plate (X) on TopMetal2 to a feed
    # west of it and its bottom plate (VDDB) linked to the well's ring
    set cs_w [expr {[size CSU w] + 1.2}]
    set cs_h [expr {[size CSU l] + 1.2}]
    set cx_su [expr {$x_feed - 4.0 - $cs_w / 2.0}]
    set y_su [expr {$y_res + $band_h / 2.0}]
    set x_sfeed [expr {$cx_su - $cs_w / 2.0 - 2.5}]
    if {$x_sfeed - 1.5 < $res_east + 1.0 || $cs_h > $band_h} {
        error "no room for CSU between the resistors and CC"
    }
    place XCSU [devcell cap_cmim [list w [size CSU w] l [size CSU l] wmax [size CSU w] lmax [size CSU l]]] $cx_su $y_su
    set x_vd [lindex [plate_terminals CSU X X VDDB_c VDDB $cx_su $y_su [expr {$cx_su + $cs_w / 2.0}]] 1]
    set x_ring [expr {min($x_vd, $rx1 - 0.5)}]
    link VDDB_c VDDB_p0 [- $x_ring $tie_reach] $x_ring $x_ring

    # north pins over the core's south pins, VSS on the outer ring
    set y_n1 [- $height $edge $ring_w]
    foreach name $pins k [lsearch -all $pins *] {
        set x [dict get $core $name]
        set half [/ $trunk_w 2.0]
        r m4 [- $x $half] [- $y_n1 0.2] [+ $x $half] $height
        block m4 $name [- $x $half] [- $y_n1 0.2] [+ $x $half] $height
        track_group $name:pin $name [expr {$y_n1 - 0.5 - $k * $track_pitch}]
        terminal $name:pin $name [- $x $half] [- $y_n1 0.2] [+ $x $half] $height centre $x
    }
    set x_vss [dict get $core VSS]
    set half [/ $vss_w 2.0]
    r m4 [- $x_vss $half] $y_n1 [+ $x_vss $half] $height
    stack 1 4 [- $x_vss $half -0.2] [+ $y_n1 0.2] [+ $x_vss $half -0.2] [- $height $edge 0.2]
    block m4 VSS_pin [- $x_vss $half] $y_n1 [+ $x_vss $half] $height

    # VDDB from the well's ring out to the west edge on Metal5
    set y_vddb [expr {($y_r0 + $y_r1 + $ring_w) / 2.0}]
    stack 1 5 [+ $rx0 0.2] [- $y_vddb 0.4] [- [+ $rx0 $ring_w] 0.2] [+ $y_vddb 0.4]
    r m5 0 [- $y_vddb 0.5] [+ $rx0 $ring_w -0.1] [+ $y_vddb 0.5]
    block m5 VDDB 0 [- $y_vddb 0.5] [+ $rx0 $ring_w] [+ $y_vddb 0.5]
    block m4 VDDB_pin [+ $rx0 0.1] [- $y_vddb 0.5] [- [+ $rx0 $ring_w] 0.1] [+ $y_vddb 0.5]

    # wiring
    set y_min [expr {$edge + $ring_w + 0.5}]
    set y_max [expr {$height - $edge - $ring_w - 0.5 - [llength $pins] * $track_pitch}]
    split_groups 6.0

    # a pin's link is tried first under the pin, or west of the capacitor's Metal5 for a pin over it
    set x_lo [expr {$x_in0 + 0.5}]
    set x_hi [expr {$x_feed - 2.0}]
    foreach name $pins {
        set target [top_cluster $name]
        lassign [group_span $target] x0 x1
        set x [expr {min(max([dict get $core $name], $x_lo), $x_hi)}]
        link $name:pin $target [min $x0 $x] [max $x1 $x] $x
    }

    lassign [route $y_min $y_max] tracks failed
    if {[llength $failed]} {
        # the unrouted layout is kept apart for a look at the congestion
        select top cell
        file mkdir $gds_dir
        gds write [file join $gds_dir ${cell}_unrouted.gds]
        error "no room for [llength $failed] Metal4 stubs:\n[join $failed \n]"
    }

    # labels on the tracks, between vias
    dict for {net track} $tracks {
        if {$net in {VDDB VSS VTAIL VCMRF VCMLO VB VCMINJ}} continue
        lassign $track x0 x1 y xs
        set x [expr {[llength $xs] > 1 ? ([lindex $xs 0] + [lindex $xs 1]) / 2.0 : [lindex $xs 0]}]
        net_label $net m5 $x $y
    }

    # pins
    pin VDDB 1 m5 0 [- $y_vddb 0.5] [+ $edge $ring_w] [+ $y_vddb 0.5]
    pin VSS 2 m4 [- $x_vss [/ $vss_w 2]] $y_n1 [+ $x_vss [/ $vss_w 2]] $height
    foreach name {VTAIL VCMRF VCMLO VB VCMINJ} index {3 4 5 6 7} {
        set x [dict get $core $name]
        pin $name $index m4 [- $x [/ $trunk_w 2]] $y_n1 [+ $x [/ $trunk_w 2]] $height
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
