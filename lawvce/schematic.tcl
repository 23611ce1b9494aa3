package require csv

namespace eval ::lawvce::schematic {
    variable label 0
    variable lna_ports {rfin ipin rfout opin vdd iopin vss iopin}
    variable sizing_columns {device kind nets parameters value rule}

    # pins in netlist order, and properties in the order of the symbol template
    variable kinds {
        npn13G2      {pins {C B E S} template {model npn13G2 spiceprefix X Nx 1}}
        rppd         {pins {P M} template {w 0.5e-6 l 0.5e-6 model rppd body sub! spiceprefix X b 0 m 1}}
        cap_cmim     {pins {c0 c1} template {model cap_cmim w 7.0e-6 l 7.0e-6 m 1 spiceprefix X}}
        sg13_lv_nmos {pins {D G S B} template {l 0.13u w 0.15u ng 1 m 1 model sg13_lv_nmos spiceprefix X}}
        sg13_lv_pmos {pins {D G S B} template {l 0.13u w 0.15u ng 1 m 1 model sg13_lv_pmos spiceprefix X}}
    }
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

# rows of sizing.csv as dicts of its columns
proc ::lawvce::schematic::read_sizing {path} {
    variable sizing_columns
    if {![file readable $path]} {
        error "$path: cannot be read, run lawvce size first"
    }
    set header ""
    set rows {}
    set number 0
    foreach line [split [::lawvce::read_file $path] \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![::csv::iscomplete $line]} {
            error "$path: line $number: quote not closed"
        }
        set fields [::csv::split $line]
        if {$header eq ""} {
            if {$fields ne $sizing_columns} {
                error "$path: line $number: header '[join $fields ,]' is not '[join $sizing_columns ,]'"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path: line $number: [llength $fields] fields, the header has [llength $header]"
        }
        set row {}
        foreach column $header value $fields {
            dict set row $column $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no devices"
    }
    return $rows
}

# one sizing row as a device of sheet
proc ::lawvce::schematic::sized_device {row} {
    variable kinds
    set name [dict get $row device]
    set kind [dict get $row kind]
    if {![dict exists $kinds $kind]} {
        error "device $name: kind '$kind' is none of [join [dict keys $kinds] {, }]"
    }
    set pins [dict get $kinds $kind pins]
    set properties [dict get $kinds $kind template]
    set nets [dict get $row nets]

    # rppd takes its body as a property after the two pins
    set count [llength $pins]
    if {$kind eq "rppd"} {
        incr count
    }
    if {[llength $nets] != $count} {
        error "device $name: [llength $nets] nets for the $count of $kind"
    }
    if {$kind eq "rppd"} {
        dict set properties body [lindex $nets end]
    }

    foreach item [dict get $row parameters] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $item -> key value]} {
            error "device $name: parameter '$item' is not key=value"
        }
        if {$key in {model spiceprefix body} || ![dict exists $properties $key]} {
            error "device $name: $kind takes no parameter $key"
        }
        dict set properties $key $value
    }

    set connections {}
    foreach pin $pins net [lrange $nets 0 [llength $pins]-1] {
        lappend connections $pin $net
    }
    dict create name $name symbol sg13g2_pr/$kind.sym properties $properties pins $connections
}

proc ::lawvce::schematic::lna_from_rows {rows sheet_folder netlist_folder} {
    variable lna_ports
    set devices [lmap row $rows {sized_device $row}]
    set names [lmap device $devices {dict get $device name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "device names are not unique"
    }
    set text [sheet $lna_ports $devices]

    # the symbol goes beside the sheet, so that xschem takes the port order from it
    ::lawvce::write_file [file join $sheet_folder lna.sym] [symbol $lna_ports]
    ::lawvce::write_file [file join $sheet_folder lna.sch] $text
    netlist [file join $sheet_folder lna.sch] $netlist_folder lna
}

proc ::lawvce::schematic::lna {build} {
    set rows [read_sizing [file join $build lawvce sizing.csv]]
    lna_from_rows $rows [file join $build xschem] [file join $build netlist]
}

proc ::lawvce::schematic::write {target build} {
    set path [file join $build xschem npn_cell.sch]
    ::lawvce::write_file $path [npn_cell $target]
    netlist $path [file join $build netlist] npn_cell
    if {[file exists [file join $build lawvce sizing.csv]]} {
        lna $build
    }
}
