source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} {
    file join $::cases $name
}

# least step

test trim-step-even "an even staircase has a least step of one LSB" -body {
    lassign [::lawvce::trim::least_step {1.0 1.1 1.2 1.3}] least at lsb
    list [format %.3f $least] [format %.3f $lsb]
} -result {1.000 0.100}

foreach {order currents at} {
    early {1.0 0.95 1.2 1.3 1.4} 1
    late {1.0 1.15 1.3 1.45 1.4} 4
} {
    test trim-step-back-$order "a step back is found wherever it lies ($order)" -body {
        lassign [::lawvce::trim::least_step $currents] least where
        list [format %.3f $least] $where
    } -result [list -0.500 $at]
}

foreach {order currents at} {
    deeper_first {1.0 0.7 1.0 0.9 1.5} 1
    deeper_last {1.0 0.9 1.0 0.7 1.5} 3
} {
    test trim-step-least-$order "the deeper of two steps back is kept ($order)" -body {
        lassign [::lawvce::trim::least_step $currents] least where
        list [format %.3f $least] $where
    } -result [list -2.400 $at]
}

test trim-step-tie "of two equal steps back the first is kept" -body {
    lassign [::lawvce::trim::least_step {1.0 0.9 1.2 1.1 1.4}] least where
    list [format %.3f $least] $where
} -result {-1.000 1}

test trim-step-one-code "one code has no step" -body {
    ::lawvce::trim::least_step {1.0}
} -returnCodes error -result {a code sweep needs at least two codes}

test trim-step-falling "a current that falls over the range has no LSB" -body {
    ::lawvce::trim::least_step {1.3 1.2 1.1}
} -returnCodes error -result {the current does not rise from the first code to the last}

test trim-step-garbled "a current that is not a number fails" -body {
    ::lawvce::trim::least_step {1.0 nan 1.2}
} -returnCodes error -result {current 'nan' is not a number}

# bits of a code

test trim-bits "bits of a code, most significant first" -body {
    list [::lawvce::trim::bits_of 0 3] [::lawvce::trim::bits_of 5 3] [::lawvce::trim::bits_of 7 3]
} -result {{0 0 0} {1 0 1} {1 1 1}}

test trim-sweep-deck "the sweep sets every code before its operating point" -body {
    set deck [::lawvce::trim::sweep_deck 2 lna.spice {mos mos_tt hbt hbt_typ res res_typ cap cap_typ temp 27 vdd 0.9}]
    set lines [split $deck \n]
    list [lindex $lines 7] [llength [lsearch -all $lines op]] \
        [lrange $lines [lsearch $lines {alter etrim1 gain=1}] [expr {[lsearch $lines {alter etrim1 gain=1}] + 2}]]
} -result {{xdut rfin rfout vdd 0 trim[1] trim[0] lna} 4 {{alter etrim1 gain=1} {alter etrim0 gain=0} op}}

test trim-sweep-no-netlist "a sweep without the block's netlist fails" -body {
    set build [makeDirectory trim_build]
    file mkdir [file join $build lawvce]
    file copy -force [case trim_good.csv] [file join $build lawvce trim.csv]
    ::lawvce::trim::sweep $build {typical}
} -returnCodes error -match glob -result {*lna.spice cannot be read (make schematic)}

# mismatch spread

proc spread_folder {logs} {
    set folder [makeDirectory spread[incr ::spread_count]]
    file delete -force $folder
    set index 0
    foreach log $logs {
        set run [file join $folder spec supply fast_hot_sample_[incr index]]
        file mkdir $run
        set channel [open [file join $run run.log] w]
        puts $channel $log
        close $channel
    }
    return $folder
}

foreach {order logs} {
    greatest_first {"trim_code = 127\nidd_ma = 1.99" "trim_code = 40\nidd_ma = 1.95" "trim_code = 0\nidd_ma = 1.90"}
    greatest_last {"trim_code = 0\nidd_ma = 1.90" "trim_code = 40\nidd_ma = 1.95" "trim_code = 127\nidd_ma = 1.99"}
} {
    test trim-spread-$order "the greatest current and the codes at both ends are counted ($order)" -body {
        set result [::lawvce::trim::spread [spread_folder [lmap log $logs {subst -nocommands -novariables $log}]] 7]
        list [dict get $result samples] [dict get $result greatest_ma] [dict get $result pinned]
    } -result {3 1.99 2}
}

test trim-spread-void "a voided run is counted apart and leaves the greatest current" -body {
    set result [::lawvce::trim::spread [spread_folder [list "trim_code = 40\nidd_ma = 1.95" "trim_code = 41\nidd_ma = 2.5\nError: no convergence"]] 7]
    list [dict get $result samples] [dict get $result void] [dict get $result greatest_ma] [lindex [dict get $result lines] end]
} -result {2 1 1.95 {2,,,"Error: no convergence"}}

test trim-spread-all-void "a run where every sample was voided fails" -body {
    ::lawvce::trim::spread [spread_folder [list "Error: no convergence"]] 7
} -returnCodes error -match glob -result {*every sample run was voided}

test trim-spread-code-outside "a code outside the bits fails" -body {
    ::lawvce::trim::spread [spread_folder [list "trim_code = 128\nidd_ma = 1.9"]] 7
} -returnCodes error -match glob -result {*trim_code '128' is not a code of 7 bits}

test trim-spread-no-current "a sample that printed no current fails" -body {
    ::lawvce::trim::spread [spread_folder [list "trim_code = 12"]] 7
} -returnCodes error -match glob -result {*no value for idd_ma}

test trim-spread-empty "a folder without sample runs fails" -body {
    ::lawvce::trim::spread [spread_folder {}] 7
} -returnCodes error -match glob -result {*no sample runs of the supply bench}

cleanupTests
