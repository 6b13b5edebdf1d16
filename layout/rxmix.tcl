# The core and the bias cell are read from the GDS that their own scripts wrote, before
# layout/gds_fixup.py, with gds readonly so that Magic writes them back unchanged. The top's
# GDS then goes through layout/gds_fixup.py like every other cell's.

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists cell]} {set cell rxmix}
if {![info exists gds_dir]} {set gds_dir [file join $root build layout]}
if {![info exists python]} {set python python3}

namespace path {::tcl::mathop ::tcl::mathfunc}

# layout choices, in um
set strip_gap 2.0
set strip_reach 0.6
set pad 0.5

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

proc stack {lo hi x0 y0 x1 y1} {
    for {set n $lo} {$n < $hi} {incr n} {via $n $x0 $y0 $x1 $y1}
}

proc pin {name index layer x0 y0 x1 y1} {
    box values [c $x0] [c $y0] [c $x1] [c $y1]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc net_label {name layer x y} {
    box values [c $x] [c $y] [c $x] [c $y]
    label $name c $layer
}

# the labels of a GDS's top cell: name {layer x y}, with Magic's names for the metals
proc labels {path} {
    global python
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            print(shape.text.string, info.layer, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
}
    set layers {8 m1 10 m2 30 m3 50 m4 67 m5 126 m6 134 m7}
    set found [dict create]
    foreach line [split [exec $python -c $code $path] \n] {
        lassign $line name layer x y
        if {[dict exists $layers $layer]} {dict set found $name [list [dict get $layers $layer] $x $y]}
    }
    return $found
}

proc extent {name} {
    load $name
    select top cell
    set values [box values]
    return $values
}

proc main {} {
    global root cell gds_dir strip_gap strip_reach pad

    set core_gds [file join $gds_dir rxmix_core.gds]
    set bias_gds [file join $gds_dir rxmix_bias.gds]
    foreach path [list $core_gds $bias_gds] {
        if {![file exists $path]} {error "no layout at $path; the cells are drawn before the top"}
    }
    set core [labels $core_gds]
    set bias [labels $bias_gds]
    gds readonly true
    gds read $core_gds
    gds read $bias_gds
    lassign [extent rxmix_core] - - core_w core_h
    lassign [extent rxmix_bias] - - bias_w bias_h

    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0

    # bias cell at the origin, the core over it with the VSS strip between them
    set y_core [+ $bias_h $strip_gap]
    set width [max $core_w $bias_w]
    set height [+ $y_core $core_h]
    if {$width > 250.0 || $height > 250.0} {error "the top is [c $width] x [c $height] um, over 250 x 250 um"}
    box values 0 0 0 0
    getcell rxmix_bias child 0 0 parent 0 0
    identify xbias
    select clear
    box values 0 0 0 0
    getcell rxmix_core child 0 0 parent 0 [c $y_core]
    identify xcore
    select clear

    # VSS strip, over both cells' rings; its contacts stay in the gap
    set x0 0.2
    set x1 [- $width 0.2]
    r psd $x0 [- $bias_h $strip_reach] $x1 [+ $y_core $strip_reach]
    r m1 $x0 [- $bias_h $strip_reach] $x1 [+ $y_core $strip_reach]
    r psc [+ $x0 0.3] [+ $bias_h 0.3] [- $x1 0.3] [- $y_core 0.3]

    # straps from the bias cell's north pins to the core's south pins
    foreach name {VSS VTAIL VCMRF VCMLO VB VCMINJ} {
        foreach side {core bias} {
            if {![dict exists [set $side] $name]} {error "the $side cell has no pin $name"}
        }
        lassign [dict get $core $name] layer xc yc
        lassign [dict get $bias $name] - xb yb
        if {abs($xc - $xb) > 0.001} {error "pin $name of the bias cell is at x = $xb, under the core's at $xc; draw the bias cell again"}
        set half [expr {$name eq "VSS" ? 1.0 : 0.5}]
        r m4 [- $xc $half] [- $bias_h 0.6] [+ $xc $half] [+ $y_core 0.6]
        if {$name eq "VSS"} {
            stack 1 4 [- $xc $half -0.2] [+ $bias_h 0.4] [+ $xc $half -0.2] [- $y_core 0.4]
        } else {
            net_label $name m4 $xc [+ $bias_h [/ $strip_gap 2]]
        }
    }

    # The start-up bench sets these inner nets of the bias cell with .nodeset, and sign-off
    # names them xbias_PB and xbias_NB in a flat netlist, so they are labelled here as well. Magic
    # drops a label that has no paint of its layer in its own cell, so a speck of the net's track
    # goes under each.
    foreach name {PB NB} {
        if {![dict exists $bias $name]} {error "the bias cell has no label $name"}
        lassign [dict get $bias $name] layer x y
        r $layer [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
        net_label xbias_$name $layer $x $y
    }

    # ports, each on a pad of the top cell over its cell's pin
    set index 1
    foreach name {VDDM VDDB VSS RFP RFN LOP LON IFP IFN} {
        if {$name eq "VSS"} {
            # on Metal5 at the west end of the strip
            set y [+ $bias_h [/ $strip_gap 2]]
            stack 1 4 1.0 [- $y 0.4] 2.0 [+ $y 0.4]
            via 4 1.0 [- $y 0.4] 2.0 [+ $y 0.4]
            r m5 0 [- $y 0.45] 2.05 [+ $y 0.45]
            pin VSS $index m5 0 [- $y 0.45] 0.9 [+ $y 0.45]
        } else {
            if {[dict exists $core $name]} {
                lassign [dict get $core $name] layer x y
                set y [+ $y $y_core]
            } elseif {[dict exists $bias $name]} {
                lassign [dict get $bias $name] layer x y
            } else {
                error "neither cell has a pin $name"
            }
            set h [/ $pad 2.0]
            r $layer [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
            pin $name $index $layer [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
        }
        incr index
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
if {![info exists keep_open]} {quit -noprompt}
