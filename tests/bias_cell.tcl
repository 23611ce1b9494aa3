# tclsh tests/bias_cell.tcl SIZING BUILD writes lna_bias on its own for the
# kit's DRC deck and for signoff's LVS: the plan with port labels, the
# schematic netlist of the bias rows and a signoff configuration of that one cell

source [file join [file dirname [file dirname [file normalize [info script]]]] lawvce lawvce.tcl]

namespace eval ::bias_cell {}

proc ::bias_cell::netlist {groups rows ports} {
    set devices [dict keys [dict get [::lawvce::plan_bias::select $groups] groups]]
    set text "* lna_bias: the bias rows of the sizing table, written by tests/bias_cell.tcl\n"
    append text ".subckt lna_bias [join $ports]\n"
    foreach row $rows {
        if {[dict get $row device] ni $devices} {
            continue
        }
        append text "X[dict get $row device] [join [dict get $row nets]] [dict get $row kind] [join [dict get $row parameters]]\n"
    }
    append text ".ends\n"
}

proc ::bias_cell::write {sizing build} {
    set rows [::lawvce::schematic::read_sizing $sizing]
    set groups [::lawvce::plan::instance_groups $rows]
    set bits [dict get [::lawvce::plan_bias::select $groups] bits]
    set ports {pb1 gb vdd vss}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports trim\[$bit\]
    }

    set cell [::lawvce::plan_bias::cell $groups 1]
    ::lawvce::write_file [file join $build layout lna_bias.json] "[::lawvce::plan::json lna_bias [list $cell]]\n"
    ::lawvce::write_file [file join $build netlist lna_bias.spice] [netlist $groups $rows $ports]
    set quoted [join [lmap port $ports {string map {\" \\\"} $port}]]
    ::lawvce::write_file [file join $build bias scratch.toml] [join [list \
        {kind = "analog"} {kit = "ihp-sg13g2"} {name = "lna_bias"} {} \
        {[library]} {cells = ["lna_bias"]} {} \
        {[[cell]]} {name = "lna_bias"} \
        "layout = \"[file join $build gds lna_bias.gds]\"" \
        "schematic = \"[file join $build netlist lna_bias.spice]\"" \
        "ports = \"$quoted\"" {}] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tests/bias_cell.tcl SIZING BUILD"
        exit 2
    }
    if {[catch {::bias_cell::write {*}$argv} message]} {
        puts stderr "bias_cell: $message"
        exit 1
    }
}
