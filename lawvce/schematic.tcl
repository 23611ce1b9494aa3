namespace eval ::lawvce::schematic {
    variable label 0
}

proc ::lawvce::schematic::header {} {
    return "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

proc ::lawvce::schematic::pin {kind name x y} {
    return "C {$kind.sym} $x $y 0 0 {name=p_$name lab=$name}\n"
}

proc ::lawvce::schematic::wire {x1 y1 x2 y2 net} {
    return "N $x1 $y1 $x2 $y2 {lab=$net}\n"
}

proc ::lawvce::schematic::npn_cell {target} {
    set emitters [dict get $target cell_emitters]
    set text [header]
    append text "C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1\nmodel=npn13G2\nspiceprefix=X\nNx=$emitters\n}\n"

    append text [pin iopin c 60 -60]
    append text [wire 20 -30 20 -60 c]
    append text [wire 20 -60 60 -60 c]

    append text [pin ipin b -60 0]
    append text [wire -60 0 -20 0 b]

    append text [pin iopin e 60 60]
    append text [wire 20 30 20 60 e]
    append text [wire 20 60 60 60 e]

    append text [pin iopin sub 60 0]
    append text [wire 20 0 60 0 sub]
    return $text
}

# pin centres of a kit symbol, by pin name
proc ::lawvce::schematic::symbol_pins {symbol} {
    set path [file join [::lawvce::kit_root] libs.tech xschem $symbol]
    if {![file readable $path]} {
        error "no symbol $symbol in the kit"
    }
    set pins {}
    foreach line [split [::lawvce::read_file $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line -> x1 y1 x2 y2 name]} {
            dict set pins $name [list [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
        }
    }
    if {[dict size $pins] == 0} {
        error "symbol $symbol has no pins"
    }
    return $pins
}

# a sheet of kit devices joined by net labels on their pins; each device is a
# dict of name, symbol, properties (ordered key value list) and pins (pin net)
proc ::lawvce::schematic::sheet {ports devices} {
    set text [header]
    set y 0
    foreach {port kind} $ports {
        append text [pin $kind $port -400 $y]
        incr y 40
    }

    set column 0
    set row 0
    foreach device $devices {
        set x [expr {$column * 240}]
        set y [expr {$row * 160}]
        set symbol [dict get $device symbol]
        set properties "name=[dict get $device name]"
        foreach {key value} [dict get $device properties] {
            append properties "\n$key=$value"
        }
        append text "C {$symbol} $x $y 0 0 {$properties\n}\n"

        set pins [symbol_pins $symbol]
        foreach {name net} [dict get $device pins] {
            if {![dict exists $pins $name]} {
                error "symbol $symbol has no pin $name"
            }
            lassign [dict get $pins $name] px py
            set flip [expr {$px < 0 ? 0 : 1}]
            append text "C {lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 $flip {name=l[incr ::lawvce::schematic::label] sig_type=std_logic lab=$net}\n"
        }
        if {[dict size $pins] != [llength [dict get $device pins]] / 2} {
            error "device [dict get $device name] leaves pins of $symbol unconnected"
        }

        incr column
        if {$column == 8} {
            set column 0
            incr row
        }
    }
    return $text
}

# block symbol: inputs on the left, outputs on the right, supplies on top and bottom
proc ::lawvce::schematic::symbol {ports} {
    set text "v {xschem version=3.4.7 file_version=1.2}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "G {}\nV {}\nS {}\nE {}\n"
    append text "P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}\n"
    set places {in {-100 0 -80 0} out {100 0 80 0}}
    set supplies {{0 -80 0 -60} {0 80 0 60}}
    set supply 0
    foreach {port kind} $ports {
        switch -- $kind {
            ipin { lassign [dict get $places in] x y inner_x inner_y }
            opin { lassign [dict get $places out] x y inner_x inner_y }
            iopin {
                if {$supply > 1} {
                    error "more than two supply ports"
                }
                lassign [lindex $supplies $supply] x y inner_x inner_y
                incr supply
            }
            default { error "unknown port kind $kind" }
        }
        set direction [dict get {ipin in opin out iopin inout} $kind]
        append text "L 4 $x $y $inner_x $inner_y {}\n"
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}\n"
        append text "T {$port} [expr {$inner_x + ($x < 0 ? 5 : ($x > 0 ? -5 : 5))}] [expr {$inner_y + ($y < 0 ? 5 : ($y > 0 ? -15 : -5))}] 0 [expr {$x > 0 ? 1 : 0}] 0.2 0.2 {}\n"
    }
    append text "T {@symname} -30 -10 0 0 0.3 0.3 {}\nT {@name} 85 -75 0 0 0.2 0.2 {}\n"
    return $text
}

# xschem exits 1 without a netlist when HOME has no .xschem, and runs started
# together need the undo buffer in memory
proc ::lawvce::schematic::netlist {schematic folder name} {
    ::lawvce::kit_environment
    set rcfile [file join [::lawvce::kit_root] libs.tech xschem xschemrc]
    file mkdir [file join $::env(HOME) .xschem] $folder
    set output [file join $folder $name.spice]
    file delete -force $output
    if {[catch {
        exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o [file normalize $folder] -N $name.spice [file normalize $schematic] 2>@1
    } message]} {
        file delete -force $output
        error "xschem failed on $schematic: $message"
    }
    if {![file exists $output]} {
        error "xschem wrote no netlist for $schematic"
    }
    set text [::lawvce::read_file $output]
    if {![regexp -line "^\\.subckt $name " $text]} {
        file delete -force $output
        error "netlist $output has no .subckt $name"
    }
    return $output
}

proc ::lawvce::schematic::write {target build} {
    set path [file join $build xschem npn_cell.sch]
    ::lawvce::write_file $path [npn_cell $target]
    netlist $path [file join $build netlist] npn_cell
}
