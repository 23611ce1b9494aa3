namespace eval ::lawvce::trim {
    # the code is searched with the block at this temperature and supply
    variable temperature 27
    variable supply 0.9
    # trimmed supply current, as a share of the target, that still counts as trimmed
    variable residual 0.02
}

proc ::lawvce::trim::port {bit} {
    return "trim\[$bit\]"
}

# bit numbers from the most significant down
proc ::lawvce::trim::order {bits} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "trim bits '$bits' is not a positive whole number"
    }
    set order {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend order $bit
    }
    return $order
}

# trim ports from the most significant bit down, in the order of the block's pins
proc ::lawvce::trim::ports {bits} {
    lmap bit [order $bits] {port $bit}
}

# one voltage-controlled source a bit, so that a set bit follows the supply
# of the bench at every corner; gain 0 or 1 is the bit
proc ::lawvce::trim::sources {bits supply_node} {
    join [lmap bit [order $bits] {string cat "etrim$bit [port $bit] 0 $supply_node 0 0"}] \n
}

# ngspice control lines of the trim at test: a successive approximation from
# the most significant bit, one operating point a bit, keeps the largest code
# whose supply current does not exceed the target. A target outside the range
# voids the run. reset then returns the temperature and the supply of the
# corner, and also undoes every alter, so the code is set again bit by bit.
proc ::lawvce::trim::control {bits target supply_source} {
    variable temperature
    variable supply
    variable residual
    set order [order $bits]
    if {![string is double -strict $target] || $target <= 0} {
        error "trim target '$target' is not a positive current"
    }
    set low [format %.6g [expr {$target * (1.0 - $residual)}]]
    set text "* trim at test, [format %g $temperature] C and [format %g $supply] V\n"
    append text "option temp=$temperature\n"
    append text "alter $supply_source dc=$supply\n"
    append text "set trim_code = 0\n"
    append text "foreach trim_bit $order\n"
    append text "  alter etrim\$trim_bit gain=1\n"
    append text "  op\n"
    append text "  let trim_trial = -i($supply_source)\n"
    append text "  if trim_trial gt $target\n"
    append text "    alter etrim\$trim_bit gain=0\n"
    append text "  else\n"
    append text "    let trim_next = \$trim_code + 2^\$trim_bit\n"
    append text "    set trim_code = \"\$&trim_next\"\n"
    append text "  end\n"
    append text "end\n"
    append text "op\n"
    append text "let trim_ma = -i($supply_source)*1e3\n"
    append text "echo \"trim_code = \$trim_code\"\n"
    append text "print trim_ma\n"
    append text "if trim_ma gt [format %.6g [expr {$target * 1e3}]]\n"
    append text "  echo \"Error: trim target [format %.4g [expr {$target * 1e3}]] mA is under the range, code 0 draws more\"\n"
    append text "end\n"
    append text "if trim_ma lt [format %.6g [expr {$low * 1e3}]]\n"
    append text "  echo \"Error: trim target [format %.4g [expr {$target * 1e3}]] mA is not reached within [format %g [expr {$residual * 100}]] %\"\n"
    append text "end\n"
    append text "reset\n"
    append text [hold $bits]
    return $text
}

# control lines that set the code found by the search again, after any reset
proc ::lawvce::trim::hold {bits} {
    set text "foreach trim_bit [order $bits]\n"
    append text "  let trim_set = floor(\$trim_code / 2^\$trim_bit) - 2*floor(\$trim_code / 2^(\$trim_bit + 1))\n"
    append text "  alter etrim\$trim_bit gain=\$&trim_set\n"
    append text "end\n"
    return $text
}

# bit values of a code, most significant first
proc ::lawvce::trim::bits_of {code bits} {
    set values {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend values [expr {($code >> $bit) & 1}]
    }
    return $values
}

# every code in one process at the corner's models and temperature, supply at
# the trim voltage
proc ::lawvce::trim::sweep_deck {bits netlist settings} {
    variable supply
    set text "lna supply current over every trim code\n"
    append text [join [::lawvce::lna_checks::models $settings $netlist] \n]\n
    append text "xdut rfin rfout vdd 0 [join [ports $bits]] lna\n"
    append text "vsup vdd 0 dc $supply\nrin rfin 0 50\nrout rfout 0 50\n"
    append text [sources $bits vdd]\n
    append text ".control\nset num_threads=1\n"
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set bit [expr {$bits - 1}]
        foreach value [bits_of $code $bits] {
            append text "alter etrim$bit gain=$value\n"
            incr bit -1
        }
        append text "op\nlet idd_$code = -i(vsup)*1e3\nprint idd_$code\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# least step between neighbouring codes in LSB, the LSB being the mean step
# over the range; a current that falls with the code or is flat has no LSB
proc ::lawvce::trim::least_step {currents} {
    if {[llength $currents] < 2} {
        error "a code sweep needs at least two codes"
    }
    foreach current $currents {
        if {![string is double -strict $current] || [regexp -nocase {nan|inf} $current]} {
            error "current '$current' is not a number"
        }
    }
    set lsb [expr {([lindex $currents end] - [lindex $currents 0]) / ([llength $currents] - 1.0)}]
    if {$lsb <= 0} {
        error "the current does not rise from the first code to the last"
    }
    set least ""
    set at ""
    for {set code 1} {$code < [llength $currents]} {incr code} {
        set step [expr {([lindex $currents $code] - [lindex $currents $code-1]) / $lsb}]
        if {$least eq "" || $step < $least} {
            set least $step
            set at $code
        }
    }
    list $least $at $lsb
}

# the code sweep at each named corner; fails on a step back of a whole LSB
proc ::lawvce::trim::sweep {build corners} {
    set table [table [file join $build lawvce trim.csv]]
    set bits [dict get $table bits]
    set netlist [file join $build netlist lna.spice]
    if {![file readable $netlist]} {
        error "$netlist cannot be read (make schematic)"
    }
    set codes {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend codes $code
    }
    set names [lmap code $codes {format idd_%d $code}]
    set columns [list code]
    set failed {}
    set sums {}
    foreach corner $corners {
        set settings [::lawvce::limits::corner $corner]
        set folder [file join $build lawvce trim_sweep $corner]
        set values [::lawvce::lna_checks::run_deck $folder sweep [sweep_deck $bits $netlist $settings] $names]
        set currents [lmap name $names {dict get $values $name}]
        lassign [least_step $currents] least at lsb
        puts [format "trim_least_step_lsb_%s = %.3f" $corner $least]
        puts [format "trim_lsb_ua_%s = %.4g" $corner [expr {$lsb * 1e3}]]
        if {$least <= -1.0} {
            lappend failed "$corner: the current steps back [format %.2f [expr {-$least}]] LSB at code $at"
        }
        lappend columns idd_ma_$corner
        dict set sums $corner $currents
    }
    set lines [list [join $columns ,]]
    foreach code $codes {
        set line $code
        foreach corner $corners {
            append line [format ",%.6g" [lindex [dict get $sums $corner] $code]]
        }
        lappend lines $line
    }
    ::lawvce::write_file [file join $build lawvce trim_sweep.csv] \
        "# generated by lawvce trim-sweep, supply at 0.9 V, models and temperature of each corner\n[join $lines \n]\n"
    if {[llength $failed]} {
        error "trim code not monotonic: [join $failed {; }]"
    }
}

# bits, target_ma, base_units and unit_ua of the trim table of lawvce size
proc ::lawvce::trim::table {path} {
    set lines [split [string trimright [::lawvce::read_file $path] \n] \n]
    if {![string match "#*" [lindex $lines 0]]} {
        error "$path: the first line is not a comment naming its generator"
    }
    set columns {bits target_ma base_units unit_ua}
    set header [lindex $lines 1]
    if {$header ne [join $columns ,]} {
        error "$path: header '$header' is not [join $columns ,]"
    }
    if {[llength $lines] != 3} {
        error "$path: [expr {max(0, [llength $lines] - 2)}] rows, not one"
    }
    set fields [split [lindex $lines 2] ,]
    if {[llength $fields] != [llength $columns]} {
        error "$path: row '[lindex $lines 2]' has [llength $fields] fields, not [llength $columns]"
    }
    set table {}
    foreach column $columns field $fields {
        set field [string trim $field]
        # nan and inf pass string is double, and both hold an n
        if {$column in {bits base_units}} {
            set valid [expr {[string is integer -strict $field] && $field >= ($column eq "bits" ? 1 : 0)}]
        } else {
            set valid [expr {[string is double -strict $field] && ![string match -nocase *n* $field] && $field > 0}]
        }
        if {!$valid} {
            error "$path: $column '$field' is not valid"
        }
        dict set table $column $field
    }
    return $table
}

# codes and currents of a mismatch run of the supply bench through signoff sim:
# the greatest current and the share of samples whose code sits at an end
proc ::lawvce::trim::spread {folder bits} {
    set runs [lsort -dictionary [glob -nocomplain -type d -directory [file join $folder spec supply] *_sample_*]]
    if {[llength $runs] == 0} {
        error "$folder: no sample runs of the supply bench"
    }
    set top [expr {(1 << $bits) - 1}]
    set lines [list "sample,trim_code,idd_ma,void"]
    set greatest ""
    set pinned 0
    set void 0
    foreach run $runs {
        set log [file join $run run.log]
        regexp {_sample_(\d+)$} $run -> sample
        set text [::lawvce::read_file $log]

        # a run that ngspice voided after the trim is counted apart, with its error
        set error [lsearch -inline -regexp [split $text \n] {^\s*Error\M}]
        if {$error ne ""} {
            incr void
            lappend lines "$sample,,,\"[string map {\" '} [string trim $error]]\""
            continue
        }
        set values [::lawvce::parse_values $text {trim_code idd_ma} $log]
        set code [dict get $values trim_code]
        set current [dict get $values idd_ma]
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            error "$log: trim_code '$code' is not a code of $bits bits"
        }
        if {$code == 0 || $code == $top} {
            incr pinned
        }
        if {$greatest eq "" || $current > $greatest} {
            set greatest $current
        }
        lappend lines "$sample,$code,$current,"
    }
    if {$greatest eq ""} {
        error "$folder: every sample run was voided"
    }
    dict create samples [llength $runs] void $void greatest_ma $greatest pinned $pinned lines $lines
}

proc ::lawvce::trim::spread_report {build} {
    set table [table [file join $build lawvce trim.csv]]
    set result [spread [file join $build signoff trim_spread] [dict get $table bits]]
    set trimmed [expr {[dict get $result samples] - [dict get $result void]}]
    set share [expr {100.0 * [dict get $result pinned] / $trimmed}]
    set text "# generated by lawvce trim-spread from the supply bench of make trim-spread\n"
    append text "# samples [dict get $result samples], voided [dict get $result void], greatest idd of the others [dict get $result greatest_ma] mA, codes at an end of the range [format %.1f $share] %\n"
    append text [join [dict get $result lines] \n]\n
    ::lawvce::write_file [file join $build lawvce trim_spread.csv] $text
    puts "trim_spread_samples = [dict get $result samples]"
    puts "trim_spread_void = [dict get $result void]"
    puts "trim_spread_idd_greatest_ma = [dict get $result greatest_ma]"
    puts [format "trim_spread_pinned_pct = %.1f" $share]
}
