source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json

set ::env(PDK) ihp-sg13g2

test schematic-npn-cell "the cell schematic holds one npn13G2 with Nx and four pins" -body {
    lassign [run_lawvce [list schematic $::default_target]] code output folder
    set schematic [::lawvce::read_file [file join $folder build xschem npn_cell.sch]]
    set netlist [::lawvce::read_file [file join $folder build netlist npn_cell.spice]]
    list $code \
        [regexp {C \{sg13g2_pr/npn13G2.sym\}[^\{]*\{name=Q1\s+model=npn13G2\s+spiceprefix=X\s+Nx=4\s} $schematic] \
        [regexp -all -line {^C \{i?o?pin\.sym\} .*lab=(c|b|e|sub)\}$} $schematic] \
        [regexp -line {^\.subckt npn_cell c b e sub$} $netlist] \
        [regexp -line {^XQ1 c b e sub npn13G2 Nx=4$} $netlist]
} -result {0 1 4 1 1}

test plan-npn-cell "the cell plan names the PCell, Nx and every pin label" -body {
    lassign [run_lawvce [list plan $::default_target] [list build/lawvce/sizing.csv [file join $::root views sizing.csv]]] code output folder
    set plan [::json::json2dict [::lawvce::read_file [file join $folder build layout npn_cell.json]]]
    set cell [lindex [dict get $plan cells] 0]
    set device [lindex [dict get $cell instances] 0]
    set texts {}
    foreach label [dict get $cell labels] {
        lappend texts [dict get $label layer]:[dict get $label text]
    }
    list $code [dict get $plan top] [dict get $cell name] [dict get $device library] [dict get $device pcell] \
        [dict get $device parameters Nx] [lsort $texts]
} -result {0 npn_cell npn_cell SG13_dev npn13G2 4 {Metal1:b Metal1:c Metal1:sub Metal2:e}}

test plan-emitters-follow-target "a cell of six emitters moves the pins with it" -body {
    set target [::lawvce::target::read $::default_target]
    dict set target cell_emitters 6
    set cell [lindex [dict get [::json::json2dict [::lawvce::plan::npn_cell $target]] cells] 0]
    set boxes {}
    foreach label [dict get $cell labels] {
        dict set boxes [dict get $label text] [dict get $label box]
    }
    list [dict get [lindex [dict get $cell instances] 0] parameters Nx] [llength [dict get $cell rects]] \
        [lindex [dict get $boxes b] 0] [lindex [dict get $boxes e] 2]
} -result {6 0 4.2750 10.1750}

foreach command {schematic plan} file {build/xschem/npn_cell.sch build/layout/npn_cell.json} {
    foreach case {garbled missing_key} {
        test $command-$case "the $command writer stops on a bad target and writes nothing" -body {
            lassign [run_lawvce [list $command [file join $::cases target_$case.tcl]]] code output folder
            list $code [string match "*target_$case.tcl:*" $output] \
                [file exists [file join $folder $file]] [file exists [file join $folder build]]
        } -result {1 1 0 0}
    }
    test $command-missing "the $command writer stops on a missing target" -body {
        lassign [run_lawvce [list $command [file join $::cases no_such_target.tcl]]] code output folder
        list $code [string match "*cannot be read*" $output] [file exists [file join $folder build]]
    } -result {1 1 0}
}

cleanupTests
