# run from the folder that is to hold Magic's .ext files

crashbackups stop
drc off

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {return [file normalize $::env($name)]}
    return $default
}

proc minus {items others} {
    return [lmap item $items {if {$item in $others} continue; set item}]
}

# spice reading

# logical lines of a SPICE file, with continuations joined and comments dropped
proc spice_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {error "$path begins with a continuation line"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc words {line} {
    return [regexp -all -inline {\S+} $line]
}

proc nodes {line} {
    set plain [lsearch -all -inline -not [words $line] *=*]
    switch -- [string toupper [string index [lindex $plain 0] 0]] {
        X {return [lrange $plain 1 end-1]}
        M {return [lrange $plain 1 4]}
        Q {return [lrange $plain 1 3]}
        R - C - L - D - V - I {return [lrange $plain 1 2]}
    }
    error "cannot read the element '$line'"
}

# name, ports and elements of one .subckt, the first whose name is cell if cell is given
proc subcircuit {path {cell ""}} {
    set found ""
    set elements {}
    foreach line [spice_lines $path] {
        set key [string tolower [lindex [words $line] 0]]
        if {$key eq ".subckt" && $found eq ""} {
            set name [lindex [words $line] 1]
            if {$cell eq "" || [string equal -nocase $name $cell]} {
                set found [list $name [lsearch -all -inline -not [lrange [words $line] 2 end] *=*]]
            }
        } elseif {$key eq ".ends" && $found ne ""} {
            return [list {*}$found $elements]
        } elseif {$found ne "" && [string index $key 0] ne "."} {
            lappend elements $line
        }
    }
    return ""
}

proc mos {line} {
    set plain [lsearch -all -inline -not [words $line] *=*]
    return [expr {[string toupper [string index $line 0]] eq "X" && [regexp {^sg13_(lv|hv)_[np]mos$} [lindex $plain end]]}]
}

# Unless pre_layout is 0, the kit's MOS model lengthens its gate overlap by its own estimate of
# the layout, on top of the capacitance extracted here.
proc extracted {line} {
    if {![mos $line]} {return $line}
    regsub -all {\s+pre_layout=\S+} $line {} line
    return "$line pre_layout=0"
}

# Inner nets that the benches holding cell as xdut name (xdut.xbias.pb in a deck), each as the
# flat name that sign-off gives it in an extracted netlist (xbias_pb)
proc bench_nets {cell} {
    set found {}
    set benches [expr {[info exists ::env(EXTRACT_BENCHES)] ? $::env(EXTRACT_BENCHES) : [file join $::root xschem tb_*.sch]}]
    foreach path [lsort [glob -nocomplain $benches]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![regexp {C \{([^ \}]+)\.sym\}[^\n]*\{name=xdut[ \}]} $text - symbol]} continue
        if {![string equal -nocase [file tail $symbol] $cell]} continue
        foreach {- path_part net} [regexp -all -inline -nocase {xdut((?:\.x[a-z0-9_]+)+)\.([a-z0-9_]+)} $text] {
            set name [string tolower "[string map {. _} [string range $path_part 1 end]]_$net"]
            if {![dict exists $found $name]} {dict set found $name [file tail $path]}
        }
    }
    return $found
}

proc main {} {
    global root
    if {![info exists ::env(EXTRACT_CELL)] || $::env(EXTRACT_CELL) eq ""} {fail "EXTRACT_CELL names no cell"}
    set cell $::env(EXTRACT_CELL)
    set gds [setting EXTRACT_GDS [file join $root build gds $cell.gds]]
    set schematic [setting EXTRACT_SCHEMATIC [file join $root build netlist $cell.spice]]
    set netlist [setting EXTRACT_NETLIST [file join $root build merged $cell.spice]]
    file delete -force $netlist

    # schematic
    if {![file readable $schematic]} {fail "$cell: no schematic netlist $schematic"}
    if {[catch {subcircuit $schematic $cell} wanted]} {fail "$cell: $wanted"}
    if {$wanted eq ""} {fail "$cell: $schematic has no .subckt $cell"}
    lassign $wanted name ports elements
    set nets $ports
    foreach line $elements {
        if {[catch {nodes $line} found]} {fail "$cell: $schematic: $found"}
        foreach net $found {if {$net ni $nets} {lappend nets $net}}
    }

    # layout
    if {![file exists $gds]} {fail "$cell: no GDS at $gds"}
    if {[catch {gds read $gds} message]} {fail "$cell: $gds cannot be read: $message"}
    if {[cellname list exists $cell] eq "0"} {fail "$cell: $gds holds no cell $cell, or cannot be read"}
    load $cell
    select top cell
    # Extract a flat copy. On the hierarchy Magic gives the diffusion area of a whole net to one
    # finger and none to the others, and merging would then multiply that area by m.
    set flat ${cell}_flat
    flatten -dotoplabels $flat
    load $flat
    select top cell

    # extraction
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge aggressive
    file delete -force magic.spice
    catch {ext2spice -o magic.spice}
    if {![file exists magic.spice]} {fail "$cell: Magic wrote no netlist"}
    if {[catch {subcircuit magic.spice $flat} drawn]} {fail "$cell: Magic's netlist: $drawn"}
    lassign $drawn - layout_ports lines
    set devices [lsearch -all -inline -regexp $lines {^[XxMm]}]
    if {$drawn eq "" || ![llength $devices]} {fail "$cell: Magic wrote no netlist with devices"}

    # ports and nets
    set differences {}
    if {[llength [set missing [minus $ports $layout_ports]]]} {lappend differences "missing from the layout: $missing"}
    if {[llength [set extra [minus $layout_ports $ports]]]} {lappend differences "not in the schematic: $extra"}
    if {[llength $differences]} {fail "$cell: the layout's ports differ from the schematic's ([join $differences {; }])"}
    set present $layout_ports
    foreach line $lines {
        if {[catch {nodes $line} found]} {fail "$cell: Magic's netlist: $found"}
        lappend present {*}$found
    }
    set unlabelled [minus $nets $present]
    if {[llength $unlabelled] == 1} {
        fail "$cell: the merged netlist has no net $unlabelled of the schematic; label it in the layout's top cell"
    } elseif {[llength $unlabelled]} {
        fail "$cell: the merged netlist has none of the schematic's nets $unlabelled; label them in the layout's top cell"
    }

    set lower [lmap net $present {string tolower $net}]
    dict for {net bench} [bench_nets $cell] {
        if {$net ni $lower} {fail "$cell: the merged netlist has no net $net, which $bench names; label it in the layout's top cell"}
    }

    # output
    set transistors 0
    set fingers 0
    set capacitors 0
    set farads 0.0
    set body {}
    foreach line $lines {
        set line [extracted $line]
        if {[mos $line]} {
            incr transistors
            set m 1
            regexp -nocase {\sm=(\S+)} $line - m
            set fingers [expr {$fingers + round($m)}]
        }
        if {[string toupper [string index $line 0]] eq "C"} {
            incr capacitors
            set value [lindex [words $line] 3]
            if {[regexp {^([-+0-9.eE]+)([a-zA-Z]?)$} $value - number unit]} {
                set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $unit]]
                set farads [expr {$farads + $number * $scale}]
            } else {
                fail "$cell: cannot read the capacitor '$line'"
            }
        }
        lappend body $line
    }
    # Resistor bodies meet only capacitors, and ngspice needs a DC path from every node.
    set wired $layout_ports
    foreach line $lines {
        if {[string toupper [string index $line 0]] ne "C"} {lappend wired {*}[nodes $line]}
    }
    set loose 0
    foreach node [lsort -unique [minus $present $wired]] {
        lappend body "Rloose$loose $node 0 1e15"
        incr loose
    }

    file mkdir [file dirname $netlist]
    set channel [open $netlist.part w]
    puts $channel "* $name, extracted by Magic with parallel devices merged"
    puts $channel ".subckt $name [join $ports]"
    puts $channel [join $body \n]
    puts $channel ".ends $name"
    close $channel
    file rename -force $netlist.part $netlist
    puts "extract: $cell: $transistors transistors ($fingers fingers), $capacitors capacitors of [format %.1f [expr {$farads * 1e15}]] fF, $loose nodes tied down, in $netlist"
}

if {[catch {main} message]} {
    puts stderr "extract: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
