source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json

proc case {name} {
    file join $::cases $name
}

# place.py on a plan; exit code, what it printed, and the GDS cells as a dict
proc place {plan} {
    set folder [makeDirectory place[incr ::place_count]]
    set gds [file join $folder out.gds]
    set ::env(KLAYOUT_PATH) [file join [::lawvce::kit_root] libs.tech klayout]
    set code [catch {exec klayout -zz -r [file join $::root layout place.py] -rd plan=$plan -rd gds=$gds 2>@1} output]
    set cells {}
    if {!$code && [file exists $gds]} {
        set out [file join $folder cells.json]
        exec klayout -zz -r [file join $::root tests gds_probe.py] -rd gds=$gds -rd out=$out 2>@1
        set cells [::json::json2dict [::lawvce::read_file $out]]
    }
    list $code [string trim $output] [file exists $gds] $cells
}

# plan writer

test plan-instance-lengths "lengths are kept in um without trailing zeros" -body {
    set instance [::lawvce::plan::pcell_instance R1 rppd {w 0.500 l 9.460 b 0} 1.5 -2]
    list [dict get $instance pcell] [dict get $instance parameters] [dict get $instance x] [dict get $instance mirror]
} -result {rppd {w 0.5 l 9.46 b 0} 1.5 0}

test plan-instance-off-grid "a length off the 5 nm grid fails" -body {
    ::lawvce::plan::pcell_instance R1 rppd {w 0.5 l 9.458 b 0} 0 0
} -returnCodes error -result {R1 l 9.458 um is off the 0.005 um grid}

test plan-instance-rotation "a rotation of 45 degrees and a mirror that is no truth value fail" -body {
    list [catch {::lawvce::plan::pcell_instance T1 ptap1 {w 1 l 1} 0 0 45} one] $one \
        [catch {::lawvce::plan::cell_instance X1 bias 0 0 90 maybe} two] $two
} -result {1 {instance T1: rotation '45' is not a multiple of 90 degrees} 1 {instance X1: mirror 'maybe' is not a truth value}}

test plan-terminals-placed "terminals come in the cell's frame" -body {
    set instance [::lawvce::plan::pcell_instance T1 ptap1 {w 0.78 l 0.78} 10 20 90]
    ::lawvce::plan::terminals $instance
} -result {outline {9.19 19.97 10.03 20.81} terminals {TIE {{Metal1 9.31 20.14 9.91 20.64}}}}

test plan-json-cells "a plan of two cells names its top, the layer table and every instance" -body {
    set inner [::lawvce::plan::cell inner [list [::lawvce::plan::pcell_instance T1 ptap1 {w 1 l 1} 0 0]] {{Metal2 1 0 1.2 3}}]
    set outer [::lawvce::plan::cell outer [list [::lawvce::plan::cell_instance A inner 10 5 90 1]] {} {{Metal2 a 0 2 0.4 2.4}}]
    set plan [::json::json2dict [::lawvce::plan::json outer [list $outer $inner]]]
    set cells [dict get $plan cells]
    list [dict get $plan top] [dict get $plan layers Metal2] [dict get $plan purposes] \
        [lindex [dict get [lindex $cells 0] instances] 0] [dict get [lindex [dict get [lindex $cells 1] instances] 0] parameters]
} -result {outer {10 0} {pin 2 text 25} {name A cell inner x 10.0000 y 5.0000 rotation 90 mirror true} {w 1u l 1u}}

test plan-json-top "a plan whose top cell it does not hold fails" -body {
    ::lawvce::plan::json lna [list [::lawvce::plan::cell inner]]
} -returnCodes error -result {plan lna: no cell lna}

test plan-json-unknown-cell "an instance of a cell the plan does not hold fails" -body {
    ::lawvce::plan::json outer [list [::lawvce::plan::cell outer [list [::lawvce::plan::cell_instance A bias 0 0]]]]
} -returnCodes error -result {cell outer: instance A of unknown cell bias}

test plan-json-twice "two cells of one name fail" -body {
    ::lawvce::plan::json outer [list [::lawvce::plan::cell outer] [::lawvce::plan::cell outer]]
} -returnCodes error -result {plan outer: cell names are not unique}

test plan-json-layer "a rectangle on a layer the table does not hold fails" -body {
    ::lawvce::plan::json outer [list [::lawvce::plan::cell outer {} {{Metal7 0 0 1 1}}]]
} -returnCodes error -result {unknown layer Metal7}

# place.py

test place-two-cells "own cells are placed with their rotation and mirror, PCells inside them" -body {
    lassign [place [case plan_two_cells.json]] code output written cells
    set outer [dict get $cells cells outer]
    set inner [dict get $cells cells inner]
    set instances [lsort -index 1 [lmap item [dict get $outer instances] {
        list [dict get $item cell] [format %.3f [dict get $item x]] [format %.3f [dict get $item y]] \
            [format %.0f [dict get $item rotation]] [dict get $item mirror]
    }]]
    set labels [lmap item [dict get $outer shapes] {
        expr {[dict exists $item text] ? "[dict get $item layer]/[dict get $item datatype]:[dict get $item text]" : [continue]}
    }]
    list $code [dict get $cells tops] $instances [llength [dict get $inner instances]] $labels
} -result {0 outer {{inner 0.000 0.000 0 false} {inner 10.000 5.000 90 true}} 1 10/25:a}

foreach {name pattern} {
    unknown_cell      {place.py: cell outer: instance B of unknown cell middle}
    unknown_library   {place.py: cell inner, instance T1: library SG13_nolib not found}
    unknown_pcell     {place.py: cell inner, instance T1: no PCell ptap2 in SG13_dev}
    unknown_parameter {place.py: cell inner, instance T1: PCell ptap1 has no parameter width}
    unknown_layer     {place.py: cell inner: unknown layer Metal7}
    rotation          {place.py: cell outer, instance B: rotation 45 is not a multiple of 90 degrees}
    cycle             {place.py: cell outer holds itself through outer > inner}
    unreached         {place.py: cells ?'spare'? are not reached from the top cell outer}
    no_top            {place.py: no top cell lna}
} {
    test place-$name "place.py fails and writes no GDS ($name)" -body {
        lassign [place [case plan_$name.json]] code output written
        list $code [string match *$pattern* $output] $written
    } -result {1 1 0}
}

test place-npn-cell "npn_cell's plan places the npn13G2 and its tap in the one cell" -body {
    lassign [run_lawvce [list plan $::default_target]] code output folder
    lassign [place [file join $folder build layout npn_cell.json]] code output written cells
    list $code [dict get $cells tops] [lsort [lmap item [dict get $cells cells npn_cell instances] {dict get $item cell}]]
} -result {0 npn_cell {npn13G2 ptap1}}

# instance groups from sizing.csv

proc group_summary {groups} {
    lmap group $groups {
        list [dict get $group device] [llength [dict get $group instances]] \
            [lmap instance [dict get $group instances] {dict get $instance name}] \
            [dict get [lindex [dict get $group instances] 0] parameters]
    }
}

test plan-groups "each row is one group with its parameters, m units drawn as m instances" -body {
    group_summary [::lawvce::plan::groups_from [case plan_sizing.csv]]
} -result {{CIN 1 CIN {w 81.65 l 81.65}} {Q1A 1 Q1A {Nx 10}} {Q1B 2 {Q1B_1 Q1B_2} {Nx 1}} {RL1 1 RL1 {w 2 l 5.325 b 0}} {MN2 3 {MN2_1 MN2_2 MN2_3} {w 10 l 1 ng 2}} {MS1 1 MS1 {w 0.15 l 10 ng 1}}}

test plan-groups-no-multiplier "no instance carries m" -body {
    set found {}
    foreach group [::lawvce::plan::groups_from [case plan_sizing.csv]] {
        foreach instance [dict get $group instances] {
            if {[dict exists $instance parameters m]} {
                lappend found [dict get $instance name]
            }
        }
    }
    return $found
} -result {}

test plan-groups-committed "the committed sizing gives one group a row and sum of m instances" -body {
    set path [file join $::root views sizing.csv]
    set rows [::lawvce::schematic::read_sizing $path]
    set groups [::lawvce::plan::instance_groups $rows]
    set units 0
    foreach row $rows {
        incr units [expr {[regexp {(?:^| )m=(\d+)} [dict get $row parameters] -> m] ? $m : 1}]
    }
    set instances 0
    foreach group $groups {
        incr instances [llength [dict get $group instances]]
    }
    list [expr {[llength $groups] == [llength $rows]}] [expr {$instances == $units}] \
        [lmap group $groups {dict get $group device}] eq [lmap row $rows {dict get $row device}]
} -match glob -result {1 1 *}

foreach {name pattern} {
    npn_range      {device Q1A: Nx '11' is not a whole number from 1 to 10}
    zero_m         {device MN2: m '0' is not a whole number of at least 1}
    fraction_m     {device MN2: m '1.5' is not a whole number of at least 1}
    missing_b      {device RL1: rppd without parameter b}
    garbled_length {device RL1: l '5.3e-06x' is not a positive length}
    garbled_pair   {device RL1: parameter 'l' is not key=value}
    foreign        {device CIN: cap_cmim takes no parameter ng}
    kind           {device L1: kind 'inductor' is none of npn13G2, rppd, cap_cmim, sg13_lv_nmos, sg13_lv_pmos}
    twice          {device RL1 is given twice}
    header         {*plan_sizing_header.csv: line 2: header 'device,type,nets,parameters,value,rule' is not 'device,kind,nets,parameters,value,rule'}
    short          {*plan_sizing_short.csv: line 3: 4 fields, the header has 6}
} {
    test plan-groups-$name "a garbled sizing row fails ($name)" -body {
        ::lawvce::plan::groups_from [case plan_sizing_$name.csv]
    } -returnCodes error -match glob -result $pattern
}

test plan-groups-missing "a missing sizing.csv fails" -body {
    ::lawvce::plan::groups_from [case no_such_sizing.csv]
} -returnCodes error -match glob -result {*no_such_sizing.csv: cannot be read*}

cleanupTests
