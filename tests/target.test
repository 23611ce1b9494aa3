source [file join [file dirname [file normalize [info script]]] common.tcl]

test target-good "the default target reads with every key" -body {
    set target [::lawvce::target::read $::default_target]
    list [dict get $target vdd] [dict get $target cell_emitters] [llength [dict keys $target]]
} -result {0.9 4 18}

test target-densities "sixteen log-spaced densities from 0.05 to 5" -body {
    set values [::lawvce::target::densities [::lawvce::target::read $::default_target]]
    list [llength $values] [lindex $values 0] [lindex $values end]
} -result {16 0.05 5}

test target-voltages "VCE from 0.9 down to 0.1 in 25 mV steps" -body {
    set values [::lawvce::target::voltages [::lawvce::target::read $::default_target]]
    list [llength $values] [lindex $values 0] [lindex $values 1] [lindex $values end]
} -result {33 0.9 0.875 0.1}

foreach {name key pattern} {
    nokit          kit           {*target_nokit.tcl: kit: kit 'nokit' is not supported*}
    missing_key    vce_margin    {*target_missing_key.tcl: vce_margin: missing*}
    unknown_key    noise_floor   {*target_unknown_key.tcl: noise_floor: unknown key*}
    not_number     vdd           {*target_not_number.tcl: vdd: 'high' is not a number*}
    grid_not_number density_grid {*target_grid_not_number.tcl: density_grid: max 'five' is not a number*}
    garbled        file          {*target_garbled.tcl: file: is not a list of key and value*}
} {
    test target-$name "a bad target stops with the file and the key ($key)" -body {
        lassign [run_lawvce [list plan [file join $::cases target_$name.tcl]]] code output
        list $code [string match $pattern $output]
    } -result {1 1}
}

test target-missing-file "a target that does not exist stops" -body {
    lassign [run_lawvce [list plan [file join $::cases no_such_target.tcl]]] code output
    list $code [string match {*no_such_target.tcl: file: cannot be read*} $output]
} -result {1 1}

test usage-unknown "an unknown subcommand prints the usage and exits 2" -body {
    lassign [run_lawvce [list polish $::default_target]] code output
    list $code [string match {usage: lawvce *} $output]
} -result {2 1}

cleanupTests
