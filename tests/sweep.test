source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::one_point {voltages 0.9 frequencies 2.7e9}
set ::four_points {voltages {0.9 0.5} frequencies {1.8e9 3.6e9}}

proc sweep_target {} {
    ::lawvce::target::read $::default_target
}

proc sweep_text {name} {
    ::lawvce::read_file [file join $::cases sweep_$name.out]
}

proc parse_text {text {options ""}} {
    if {$options eq ""} {
        set options $::one_point
    }
    ::lawvce::sweep::parse $text 1 $options
}

proc first_point {text {options ""}} {
    lindex [dict get [parse_text $text $options] points] 0
}

proc point_fields {point names} {
    lmap name $names {dict get $point $name}
}

# collect on a fresh folder holding the case as ngspice.out and the text as ngspice.err
proc collect_case {name exit {errors ""}} {
    set folder [makeDirectory collect[incr ::collect_count]]
    file delete -force $folder
    file mkdir $folder
    if {$name ne ""} {
        file copy [file join $::cases sweep_$name.out] [file join $folder ngspice.out]
    }
    if {$errors ne ""} {
        ::lawvce::write_file [file join $folder ngspice.err] $errors
    }
    ::lawvce::sweep::collect [sweep_target] 1 $::one_point $folder $exit
}

proc near {value expected relative} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $relative * abs($expected)}
}

# |a en - Z in|^2 + Su |Z|^2 with a = 1 + Z / (j 2 pi f 1 H), the source of one termination
proc termination_density {en in uncorrelated impedance f} {
    lassign $en er ei
    lassign $in ir ii
    lassign $impedance r x
    set feed [expr {2.0 * acos(-1.0) * $f}]
    set ar [expr {1.0 + $x / $feed}]
    set ai [expr {-$r / $feed}]
    set real [expr {($ar * $er - $ai * $ei) - ($r * $ir - $x * $ii)}]
    set imaginary [expr {($ar * $ei + $ai * $er) - ($r * $ii + $x * $ir)}]
    expr {$real * $real + $imaginary * $imaginary + $uncorrelated * ($r * $r + $x * $x)}
}

# block parsing

test sweep-blocks-good "captured output splits into its blocks with no stray line" -body {
    set blocks [::lawvce::sweep::blocks [sweep_text good]]
    set bad {}
    foreach block $blocks {
        lappend bad {*}[dict get $block bad]
    }
    list [lmap block $blocks {dict get $block name}] $bad
} -result {{search {point 1} {noise 1 1 short} {noise 1 1 open} {noise 1 1 R0} {noise 1 1 X0} {ac 1 1 base} {ac 1 1 collector} end} {}}

test sweep-parse-good "captured output gives one ok point with its bias, spectra and Y" -body {
    set result [parse_text [sweep_text good]]
    set point [lindex [dict get $result points] 0]
    list [dict get $result complete] [llength [dict get $result points]] \
        [point_fields $point {status reason VCE f VBE IC IB}] \
        [lmap name {Sv Si S_R0 S_X0} {format %.6g [dict get $point $name]}] \
        [lmap value [dict get $point y21] {format %.6g $value}]
} -result {1 1 {ok {} 0.9 2.7e9 7.766874717556845e-01 2.520006196469304e-04 3.162180564481032e-07} {1.63301e-18 2.26519e-25 1.63503e-18 1.59304e-18} {0.00869641 -0.000207832}}

test sweep-parse-cold "a deck without frequencies gives one point with its VBE" -body {
    set result [parse_text [sweep_text cold] {voltages 0.9 frequencies {}}]
    set point [lindex [dict get $result points] 0]
    list [dict get $result complete] [llength [dict get $result points]] [point_fields $point {status f VBE Sv}]
} -result {1 1 {ok {} 7.766874717556845e-01 {}}}

# faulty output

test sweep-parse-garbled "a line broken in two inside a block is sim_error, never a number" -body {
    point_fields [first_point [sweep_text garbled]] {status reason Sv Si y11}
} -result {sim_error {unparsed line '88844821e-07' in block noise 1 1 open} {} {} {}}

test sweep-parse-nan "a nan density is sim_error" -body {
    point_fields [first_point [sweep_text nan]] {status reason Sv}
} -result {sim_error {inoise_spectrum = 'nan' is not a number in block noise 1 1 short} {}}

test sweep-parse-missing-noise "a missing noise block is sim_error" -body {
    point_fields [first_point [sweep_text missing_noise]] {status reason Sv}
} -result {sim_error {no R0 noise run at VCE = 0.9, f = 2.7e9 in the ngspice output} {}}

test sweep-parse-duplicate-value "a value printed twice in one block is sim_error" -body {
    point_fields [first_point [sweep_text duplicate]] {status reason Sv}
} -result {sim_error {inoise_spectrum printed twice in block noise 1 1 R0} {}}

test sweep-parse-duplicate-block "a block printed twice is sim_error, whichever copy is right" -body {
    set extra "block = noise 1 1 short\nstatus = 0\ninoise_spectrum = 1.7e-18\nblock = end"
    set text [string map [list "block = end" $extra] [sweep_text good]]
    point_fields [first_point $text] {status reason Sv}
} -result {sim_error {block noise 1 1 short printed twice} {}}

test sweep-parse-failed-status "status 1 after a noise run is sim_error" -body {
    point_fields [first_point [sweep_text failed_status]] {status reason Sv}
} -result {sim_error {ngspice reported a failed analysis in block noise 1 1 X0} {}}

test sweep-parse-vce-differs "an operating point at another VCE is sim_error" -body {
    point_fields [first_point [sweep_text good] {voltages 0.85 frequencies 2.7e9}] {status reason VBE}
} -result {sim_error {VCE 9.000000000000000e-01 differs from 0.85} {}}

foreach {state reason} {
    0 {secant search did not converge in 40 steps}
    4 {IC <= 0 during the bias search at VBE = 0.3000 V}
} {
    test sweep-parse-no-bias-$state "search_state $state makes every point no_bias" -body {
        set result [parse_text [sweep_text no_bias_$state] $::four_points]
        set points [dict get $result points]
        list [dict get $result complete] [lmap point $points {dict get $point VCE}] \
            [lmap point $points {dict get $point f}] [lmap point $points {dict get $point status}] \
            [lsort -unique [lmap point $points {dict get $point reason}]] \
            [lsort -unique [lmap point $points {dict get $point VBE}]]
    } -result [list 1 {0.9 0.9 0.5 0.5} {1.8e9 3.6e9 1.8e9 3.6e9} {no_bias no_bias no_bias no_bias} [list $reason] {{}}]
}

# collect

test sweep-collect-early "output that stops inside the last block is a failure and sim_error" -body {
    set result [collect_case early 0]
    list [dict get $result failure] [point_fields [lindex [dict get $result points] 0] {status reason}]
} -result {{ngspice output ends early} {sim_error {no value for i(vsb) in block ac 1 1 collector; ngspice output ends early}}}

test sweep-collect-nothing "a folder without ngspice.out and exit 0 is a failure" -body {
    set result [collect_case "" 0]
    list [dict get $result failure] [point_fields [lindex [dict get $result points] 0] {status reason}]
} -result {{ngspice wrote nothing} {sim_error {no bias search in the ngspice output; ngspice wrote nothing}}}

test sweep-collect-exit "a non-zero exit is a failure that quotes the first error line" -body {
    dict get [collect_case good "exit code 1" "Warning: none\nError: no such vector inoise_spectrum\n"] failure
} -result {ngspice stopped with exit code 1 (Error: no such vector inoise_spectrum)}

# ngspice 45 prints a failed alter on stderr and still exits 0 with complete output
test sweep-collect-stderr-error "an Error line in ngspice.err after exit 0 is a failure" -body {
    set result [collect_case good 0 "Error: no such device or model name lterm\n"]
    list [expr {[dict get $result failure] ne ""}] [dict get [lindex [dict get $result points] 0] status]
} -result {1 sim_error}

# table rows

set ::figure_columns {Rn Gn Gcor Bcor Gopt Bopt Ropt Xopt Fmin_dB Ga_dB M}

proc sweep_row {point} {
    ::csv::split [::lawvce::sweep::row [sweep_target] $point $point]
}

proc row_fields {fields names} {
    lmap name $names {lindex $fields [lsearch -exact $::lawvce::sweep::columns $name]}
}

proc low_gain_point {} {
    set point [first_point [sweep_text good]]
    dict set point y21 {1e-6 0}
    return $point
}

test sweep-row-ok "an ok point writes every figure" -body {
    set fields [sweep_row [first_point [sweep_text good]]]
    list [row_fields $fields {status reason}] [lsearch -all -exact [row_fields $fields $::figure_columns] ""] \
        [row_fields $fields {Fmin_dB Ropt}]
} -result {{ok {}} {} {0.24668 2001.64}}

test sweep-row-invalid "a point with Ga <= 1 at Yopt is written invalid with its reason, its bias and no figure" -body {
    set fields [sweep_row [low_gain_point]]
    list [row_fields $fields {status reason}] [lsort -unique [row_fields $fields $::figure_columns]] \
        [row_fields $fields {VBE IC vbe_cold_wcs}]
} -result {{invalid {Ga <= 1 at Yopt (M undefined)}} {{}} {0.776687 0.000252001 0.776687}}

# without the invalid point the lower density would win the tie
test sweep-row-invalid-read "lawvce choose reads the invalid row back and never takes its density" -setup {
    set good [first_point [sweep_text good]]
    set lines [list [::csv::join $::lawvce::sweep::columns]]
    foreach density {0.5 1} {
        foreach f {1.8e9 3.6e9} {
            set point [expr {$density == 0.5 && $f == 3.6e9 ? [low_gain_point] : $good}]
            dict set point J $density
            dict set point f $f
            lappend lines [::lawvce::sweep::row [sweep_target] $point $good]
        }
    }
    set path [makeFile [join $lines \n] sweep_invalid.csv]
} -body {
    set rows [::lawvce::choose::read_table $path $::lawvce::choose::noise_columns]
    set target [sweep_target]
    dict set target frequencies {1.8e9 3.6e9}
    lassign [::lawvce::choose::current_density $rows $target] table choice
    list [llength $rows] [lmap row $rows {dict get $row status}] [dict get $choice J] \
        [dict get [lindex $table 0] reason]
} -cleanup {
    removeFile sweep_invalid.csv
} -result {4 {ok invalid ok ok} 1 {status invalid at 3.6GHz: Ga <= 1 at Yopt (M undefined)}}

# spectra

foreach {name sign f in} {
    positive positive 2.7e9 {2e-13 4e-13}
    negative negative 2.7e9 {2e-13 -4e-13}
    low      positive 1e7   {2e-13 4e-13}
} {
    test sweep-spectra-$name "Sv and Si come back from four synthetic terminations (Im C $sign, f = $f)" -body {
        set en {1.2e-9 3e-10}
        set uncorrelated 2e-26
        set X0 [expr {2.0 * acos(-1.0) * $f * [::lawvce::sweep::x0_inductance $f]}]
        set measured {}
        foreach {termination impedance} [list short {1e-3 0} open {1e9 0} R0 {50.0 0} X0 [list 1e-3 $X0]] {
            dict set measured $termination [termination_density $en $in $uncorrelated $impedance $f]
        }
        lassign [::lawvce::sweep::spectra $f $measured] Sv Si
        lassign $en er ei
        lassign $in ir ii
        list [near $Sv [expr {$er * $er + $ei * $ei}] 1e-9] \
            [near $Si [expr {$ir * $ir + $ii * $ii + $uncorrelated}] 1e-9]
    } -result {1 1}
}

# Y parameters

proc drive {Y V1 V2} {
    set currents {}
    foreach row [list [lrange $Y 0 1] [lrange $Y 2 3]] {
        lassign $row first second
        set real [expr {[lindex $first 0] * [lindex $V1 0] - [lindex $first 1] * [lindex $V1 1]
            + [lindex $second 0] * [lindex $V2 0] - [lindex $second 1] * [lindex $V2 1]}]
        set imaginary [expr {[lindex $first 0] * [lindex $V1 1] + [lindex $first 1] * [lindex $V1 0]
            + [lindex $second 0] * [lindex $V2 1] + [lindex $second 1] * [lindex $V2 0]}]
        lappend currents [list $real $imaginary]
    }
    dict create v(b) $V1 v(c) $V2 i(vsb) [lindex $currents 0] i(vsc) [lindex $currents 1]
}

test sweep-y-parameters "two independent drives give back a made-up Y" -body {
    set Y {{2e-3 5e-3} {-1e-5 -2e-4} {0.08 -0.03} {1e-4 6e-4}}
    set found [::lawvce::sweep::y_parameters [drive $Y {1.0 0.0} {-0.43 0.015}] \
        [drive $Y {1.7e-9 1.2e-7} {1.0 -0.0097}]]
    set close {}
    foreach value $found expected $Y {
        lappend close [expr {hypot([lindex $value 0] - [lindex $expected 0], [lindex $value 1] - [lindex $expected 1])
            <= 1e-12 * hypot([lindex $expected 0], [lindex $expected 1])}]
    }
    set close
} -result {1 1 1 1}

test sweep-y-parameters-dependent "two drives with proportional voltages fail" -body {
    set Y {{2e-3 5e-3} {-1e-5 -2e-4} {0.08 -0.03} {1e-4 6e-4}}
    ::lawvce::sweep::y_parameters [drive $Y {1.0 0.0} {-0.5 0.0}] [drive $Y {2.0 0.0} {-1.0 0.0}]
} -returnCodes error -result {the two drives are not independent}

# model range flag

test sweep-flags "VCE and VBE just under their model minimum are flagged, just over are not" -body {
    set target [sweep_target]
    lmap {VCE VBE} {0.3999 0.7 0.4001 0.7 0.9 0.6499 0.9 0.6501 0.9 {}} {
        ::lawvce::sweep::flags $target $VCE $VBE
    }
} -result {outside_model {} outside_model {} {}}

# options

test sweep-job-count "LAWVCE_JOBS sets the job count and a garbled or zero value fails" -setup {
    set saved [array get ::env LAWVCE_JOBS]
} -body {
    set result {}
    foreach value {3 two 0} {
        set ::env(LAWVCE_JOBS) $value
        lappend result [catch {::lawvce::sweep::job_count} message] $message
    }
    set result
} -cleanup {
    unset -nocomplain ::env(LAWVCE_JOBS)
    array set ::env $saved
} -result {0 3 1 {LAWVCE_JOBS 'two' is not a positive whole number} 1 {LAWVCE_JOBS '0' is not a positive whole number}}

test sweep-merge-options "an unknown sweep option or a corner outside the kit library fails" -body {
    set target [sweep_target]
    list [catch {::lawvce::sweep::merge_options $target {temp 27 tmp 70}} message] $message \
        [catch {::lawvce::sweep::merge_options $target {corner hbt_fast}} message] $message
} -result {1 {unknown sweep option 'tmp'} 1 {corner 'hbt_fast' is not one of hbt_typ hbt_wcs hbt_bcs}}

cleanupTests
