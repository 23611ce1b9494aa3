package require csv

namespace eval ::lawvce::choose {
    variable statuses {ok invalid no_bias sim_error}
    variable text_columns {status flags reason}
    variable key_columns {J VCE f}
    variable noise_columns {J VCE VBE IC IB f Rn Gopt Bopt Fmin_dB Ga_dB M status reason vbe_cold_wcs}

    # drawn area of one npn13G2 emitter (0.07 um by 0.90 um) in um2
    variable emitter_area 0.063
    # drop of the bias pass device in triode, in V
    variable pass_drop 0.015
    variable source_resistance 50.0
    variable largest_nx 10

    # comparisons against a limit allow 1e-9 in the limit's unit, so that a
    # decimal input exactly on the limit is not decided by rounding
    variable slack 1e-9
}

proc ::lawvce::choose::fail {message} {
    return -code error -errorcode {LAWVCE CHOOSE} $message
}

proc ::lawvce::choose::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc ::lawvce::choose::key {value} {
    format %.6g $value
}

proc ::lawvce::choose::figure {value} {
    if {$value eq ""} {
        return ""
    }
    if {$value == 0} {
        return 0
    }
    format %.6g $value
}

proc ::lawvce::choose::frequency_label {frequency} {
    return "[format %g [expr {$frequency / 1e9}]]GHz"
}

proc ::lawvce::choose::read_table {path required_columns} {
    variable statuses
    variable text_columns
    variable key_columns

    if {![file readable $path]} {
        fail "$path: cannot be read"
    }
    set text [::lawvce::read_file $path]

    # records may span lines inside quotes
    set records {}
    set pending ""
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {$pending eq ""} {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
                continue
            }
            set start $number
            set pending $line
        } else {
            append pending \n $line
        }
        if {[::csv::iscomplete $pending]} {
            lappend records $start $pending
            set pending ""
        }
    }
    if {$pending ne ""} {
        fail "$path: line $start: quote not closed"
    }
    if {[llength $records] == 0} {
        fail "$path: is empty"
    }

    # header
    set header [::csv::split [lindex $records 1]]
    set seen {}
    foreach column $header {
        if {$column in $seen} {
            fail "$path: column $column: given twice"
        }
        lappend seen $column
    }
    foreach column $required_columns {
        if {$column ni $header} {
            fail "$path: column $column: missing"
        }
    }
    if {[llength $records] == 2} {
        fail "$path: has a header but no rows"
    }

    # rows
    set rows {}
    foreach {line record} [lrange $records 2 end] {
        set fields [::csv::split $record]
        if {[llength $fields] != [llength $header]} {
            fail "$path: line $line: [llength $fields] fields, the header has [llength $header]"
        }
        set row {}
        foreach column $header value $fields {
            dict set row $column $value
        }
        set status ok
        if {[dict exists $row status]} {
            set status [dict get $row status]
            if {$status ni $statuses} {
                fail "$path: line $line: status '$status' is none of [join $statuses {, }]"
            }
        }
        foreach column $required_columns {
            if {$column in $text_columns} {
                continue
            }
            set value [dict get $row $column]
            if {[is_number $value]} {
                continue
            }
            if {$value eq "" && $status ne "ok" && $column ni $key_columns} {
                continue
            }
            fail "$path: line $line: column $column: '$value' is not a number"
        }
        lappend rows $row
    }
    return $rows
}

proc ::lawvce::choose::index_rows {rows} {
    set table {}
    foreach row $rows {
        set point [list [key [dict get $row J]] [key [dict get $row VCE]] [key [dict get $row f]]]
        if {[dict exists $table $point]} {
            fail "two rows for J [lindex $point 0], VCE [lindex $point 1], f [lindex $point 2]"
        }
        dict set table $point $row
    }
    return $table
}

proc ::lawvce::choose::point {table density vce frequency} {
    set point [list $density $vce $frequency]
    if {![dict exists $table $point]} {
        fail "no row for J $density, VCE $vce, f $frequency"
    }
    return [dict get $table $point]
}

proc ::lawvce::choose::band {target} {
    set result {}
    foreach frequency [dict get $target frequencies] {
        lappend result [key $frequency]
    }
    return [lsort -real -unique $result]
}

proc ::lawvce::choose::densities {table} {
    set result {}
    foreach point [dict keys $table] {
        lappend result [lindex $point 0]
    }
    return [lsort -real -unique $result]
}

proc ::lawvce::choose::current_density {rows target {rb 5e3}} {
    variable pass_drop
    variable slack

    set table [index_rows $rows]
    set reference [key [dict get $target vce_reference]]
    set band [band $target]
    set supply_low [tcl::mathfunc::min {*}[dict get $target vdd_range]]
    set stage_current [dict get $target stage_current]
    set vbe_min [dict get $target model_vbe_min]

    set candidates {}
    foreach density [densities $table] {
        set problems {}

        # worst noise measure over the band
        set worst ""
        set worst_frequency ""
        set bias ""
        foreach frequency $band {
            set row [point $table $density $reference $frequency]
            if {$bias eq "" && [dict get $row VBE] ne "" && [dict get $row IB] ne "" \
                    && [dict get $row IC] ne "" && [dict get $row vbe_cold_wcs] ne ""} {
                set bias $row
            }
            set status [dict get $row status]
            if {$status ne "ok"} {
                lappend problems "status $status at [frequency_label $frequency]: [dict get $row reason]"
                continue
            }
            if {$worst eq "" || [dict get $row M] > $worst} {
                set worst [dict get $row M]
                set worst_frequency $frequency
            }
        }
        if {[llength $problems] > 0} {
            set worst ""
            set worst_frequency ""
        }

        # headroom and model range
        set vbe ""
        set cold ""
        set drop ""
        set headroom fail
        set model_range fail
        if {$bias eq ""} {
            lappend problems "no VBE, IB, IC and vbe_cold_wcs at VCE $reference"
        } else {
            set vbe [dict get $bias VBE]
            set cold [dict get $bias vbe_cold_wcs]
            set base_current [dict get $bias IB]
            set collector_current [dict get $bias IC]
            if {$collector_current <= 0 || $base_current < 0} {
                lappend problems "IC $collector_current A and IB $base_current A give no base-resistor drop"
            } else {
                set drop [expr {$base_current * $stage_current / $collector_current * $rb}]
                set need [expr {$cold + $drop + $pass_drop}]
                if {$need < $supply_low - $slack} {
                    set headroom pass
                } else {
                    lappend problems "headroom: [figure $cold] + [figure $drop] + $pass_drop V is not under $supply_low V"
                }
            }
            if {$vbe >= $vbe_min - $slack} {
                set model_range pass
            } else {
                lappend problems "VBE [figure $vbe] V is under model_vbe_min $vbe_min V"
            }
        }

        lappend candidates [dict create J $density M_worst $worst f_worst $worst_frequency \
            VBE $vbe vbe_cold_wcs $cold rb_drop $drop headroom $headroom \
            model_range $model_range problems $problems bias $bias]
    }

    # least worst-case noise measure, the lower density on a tie
    set choice {}
    set passing 0
    foreach candidate $candidates {
        if {[llength [dict get $candidate problems]] > 0} {
            continue
        }
        incr passing
        if {$choice eq "" || [dict get $candidate M_worst] < [dict get $choice M_worst]} {
            set choice $candidate
        }
    }

    set result {}
    foreach candidate $candidates {
        set problems [dict get $candidate problems]
        set chosen no
        if {[llength $problems] > 0} {
            set reason [join $problems "; "]
        } elseif {[dict get $candidate J] eq [dict get $choice J]} {
            set chosen yes
            set reason "least worst-case noise measure of the $passing densities that pass"
        } elseif {[dict get $candidate M_worst] == [dict get $choice M_worst]} {
            set reason "passes, ties with J [dict get $choice J] and the lower density is taken"
        } else {
            set reason "passes, worst-case noise measure above that of J [dict get $choice J]"
        }
        lappend result [dict create \
            J [dict get $candidate J] \
            M_worst [figure [dict get $candidate M_worst]] \
            f_worst [dict get $candidate f_worst] \
            VBE [figure [dict get $candidate VBE]] \
            vbe_cold_wcs [figure [dict get $candidate vbe_cold_wcs]] \
            rb_drop [figure [dict get $candidate rb_drop]] \
            headroom [dict get $candidate headroom] \
            model_range [dict get $candidate model_range] \
            chosen $chosen \
            reason $reason]
    }

    if {$choice ne ""} {
        set bias [dict get $choice bias]
        set choice [dict create J [dict get $choice J] M_worst [dict get $choice M_worst] \
            f_worst [dict get $choice f_worst] VBE [dict get $bias VBE] \
            IB [dict get $bias IB] IC [dict get $bias IC] rb_drop [dict get $choice rb_drop]]
    }
    return [list $result $choice]
}

# walk down from the forward-active reference to the first bad VCE
proc ::lawvce::choose::floor_walk {table target density} {
    variable slack

    set reference [key [dict get $target vce_reference]]
    set band [band $target]
    set fmin_band [dict get $target fmin_band]
    set gain_band [dict get $target gain_band]

    # steps from the forward-active reference down
    set steps {}
    foreach point [dict keys $table] {
        lassign $point point_density vce
        if {$point_density eq $density && $vce <= $reference + $slack} {
            lappend steps $vce
        }
    }
    set steps [lsort -real -unique -decreasing $steps]
    if {[lindex $steps 0] ne $reference} {
        fail "no row for J $density at VCE $reference"
    }

    # forward-active values
    foreach frequency $band {
        set row [point $table $density $reference $frequency]
        if {[dict get $row status] ne "ok"} {
            fail "J $density at VCE $reference and f $frequency has status [dict get $row status]"
        }
        dict set base $frequency [list [dict get $row Fmin_dB] [dict get $row Ga_dB]]
    }

    # every step, judged against the bands
    set points {}
    set good_steps {}
    set first_bad ""
    foreach vce $steps {
        set figures {}
        set problems {}
        foreach frequency $band {
            set row [point $table $density $vce $frequency]
            set label [frequency_label $frequency]
            if {[dict get $row status] ne "ok"} {
                dict set figures $frequency {}
                lappend problems "status [dict get $row status] at $label"
                continue
            }
            lassign [dict get $base $frequency] fmin_base gain_base
            set fmin [dict get $row Fmin_dB]
            set gain [dict get $row Ga_dB]
            set fmin_delta [expr {$fmin - $fmin_base}]
            set gain_delta [expr {$gain - $gain_base}]
            dict set figures $frequency [list $fmin $fmin_delta $gain $gain_delta]
            if {$fmin_delta > $fmin_band + $slack} {
                lappend problems "Fmin rises [figure $fmin_delta] dB at $label"
            }
            if {-$gain_delta > $gain_band + $slack} {
                lappend problems "Ga falls [figure [expr {-$gain_delta}]] dB at $label"
            }
        }
        set good [expr {[llength $problems] == 0}]
        if {$first_bad eq ""} {
            if {$good} {
                lappend good_steps $vce
            } else {
                set first_bad $vce
            }
        }
        lappend points [list $vce $figures $good $problems]
    }

    if {[llength $good_steps] == 0} {
        fail "J $density leaves the bands at the reference VCE $reference"
    }
    return [dict create points $points good_steps $good_steps first_bad $first_bad]
}

# floor at the crossing met first going down, that is the greatest crossing
# VCE between the last good and the first bad step
proc ::lawvce::choose::floor_crossing {walk target} {
    variable slack

    set band [band $target]
    set fmin_band [dict get $target fmin_band]
    set gain_band [dict get $target gain_band]
    set points [dict get $walk points]
    set first_bad [dict get $walk first_bad]

    set last_good [tcl::mathfunc::min {*}[dict get $walk good_steps]]
    if {$first_bad eq ""} {
        return [list $last_good "no point leaves the bands, so the floor is the least grid VCE"]
    }
    set last_figures [lindex [lsearch -index 0 -inline -exact $points $last_good] 1]
    set bad_figures [lindex [lsearch -index 0 -inline -exact $points $first_bad] 1]

    set floor ""
    foreach frequency $band {
        set label [frequency_label $frequency]
        set bad [dict get $bad_figures $frequency]
        if {$bad eq ""} {
            set crossings [list $last_good "status at $label, so the floor is the last good VCE $last_good V"]
        } else {
            lassign [dict get $last_figures $frequency] - fmin_good - gain_good
            lassign $bad - fmin_bad - gain_bad
            set crossings {}
            if {$fmin_bad > $fmin_band + $slack} {
                set share [expr {($fmin_band - $fmin_good) / ($fmin_bad - $fmin_good)}]
                lappend crossings [expr {$last_good + ($first_bad - $last_good) * $share}] \
                    "Fmin at $label crosses fmin_band between $last_good and $first_bad V"
            }
            if {-$gain_bad > $gain_band + $slack} {
                set share [expr {($gain_band + $gain_good) / ($gain_good - $gain_bad)}]
                lappend crossings [expr {$last_good + ($first_bad - $last_good) * $share}] \
                    "Ga at $label crosses gain_band between $last_good and $first_bad V"
            }
        }
        foreach {vce what} $crossings {
            if {$floor eq "" || $vce > $floor + $slack} {
                set floor $vce
                set floor_reason $what
            }
        }
    }
    return [list $floor $floor_reason]
}

# one row a VCE step, then the summary rows
proc ::lawvce::choose::floor_summary {walk target choice floor_reason} {
    set reference [key [dict get $target vce_reference]]
    set band [band $target]
    set margin [dict get $target vce_margin]
    set model_min [dict get $target model_vce_min]
    set points [dict get $walk points]
    set first_bad [dict get $walk first_bad]

    set result {}
    foreach item $points {
        lassign $item vce figures good problems
        set row [dict create kind point VCE $vce]
        foreach frequency $band {
            set label [frequency_label $frequency]
            lassign [dict get $figures $frequency] fmin fmin_delta gain gain_delta
            dict set row Fmin_dB_$label [figure $fmin]
            dict set row dFmin_dB_$label [figure $fmin_delta]
            dict set row Ga_dB_$label [figure $gain]
            dict set row dGa_dB_$label [figure $gain_delta]
        }
        dict set row good [expr {$good ? "yes" : "no"}]
        dict set row set_by ""
        if {$vce eq $reference} {
            set reason "forward-active reference"
        } elseif {$good} {
            set reason "inside both bands"
        } else {
            set reason [join $problems "; "]
        }
        if {$first_bad ne "" && $vce < $first_bad} {
            append reason " (under the first bad VCE)"
        }
        dict set row reason $reason
        lappend result $row
    }

    set columns [dict keys [lindex $result 0]]
    if {$first_bad eq ""} {
        set bad_reason "no point leaves the bands"
    } else {
        set bad_reason [join [lindex [lsearch -index 0 -inline -exact $points $first_bad] 3] "; "]
    }
    set summary [list \
        first_bad $first_bad $bad_reason "" \
        floor [dict get $choice floor] $floor_reason "" \
        floor_margin [dict get $choice floor_margin] "floor plus vce_margin $margin V" "" \
        model_vce_min $model_min "lowest VCE of the model card's fitted range" "" \
        bias [dict get $choice VCE] "greater of floor_margin and model_vce_min" [dict get $choice set_by]]
    foreach {kind vce reason by} $summary {
        set row {}
        foreach column $columns {
            dict set row $column ""
        }
        dict set row kind $kind
        dict set row VCE [figure $vce]
        dict set row set_by $by
        dict set row reason $reason
        lappend result $row
    }
    return $result
}

proc ::lawvce::choose::vce_floor {rows target density} {
    variable slack

    set table [index_rows $rows]
    set density [key $density]
    set walk [floor_walk $table $target $density]
    lassign [floor_crossing $walk $target] floor floor_reason

    set margin [dict get $target vce_margin]
    set model_min [dict get $target model_vce_min]
    set floor_margin [expr {$floor + $margin}]
    if {$floor_margin >= $model_min - $slack} {
        set bias $floor_margin
        set set_by floor_margin
    } else {
        set bias [expr {double($model_min)}]
        set set_by model_vce_min
    }

    set choice [dict create first_bad [dict get $walk first_bad] floor $floor \
        floor_margin $floor_margin VCE $bias set_by $set_by]
    return [list [floor_summary $walk $target $choice $floor_reason] $choice]
}

proc ::lawvce::choose::instances {count} {
    variable largest_nx
    set result {}
    while {$count > $largest_nx} {
        lappend result $largest_nx
        incr count -$largest_nx
    }
    lappend result $count
    return $result
}

# Ropt is matched at the target frequency nearest the middle of the band, so
# that the mismatch is shared by both band edges. The lower one wins a tie.
proc ::lawvce::choose::design_frequency {target} {
    lassign [dict get $target band] low high
    set middle [expr {($low + $high) / 2.0}]
    set best ""
    foreach frequency [band $target] {
        if {$best eq "" || abs($frequency - $middle) < abs($best - $middle)} {
            set best $frequency
        }
    }
    return $best
}

proc ::lawvce::choose::collector_current {count density} {
    variable emitter_area
    expr {$count * $density * 1e-3 * $emitter_area}
}

proc ::lawvce::choose::emitter_count {rows target density} {
    variable source_resistance
    variable slack

    set table [index_rows $rows]
    set density [key $density]
    set reference [key [dict get $target vce_reference]]
    set frequency [design_frequency $target]
    set cell [dict get $target cell_emitters]
    set wanted [dict get $target ropt_target]
    set stage_limit [dict get $target stage_current]

    set row [point $table $density $reference $frequency]
    if {[dict get $row status] ne "ok"} {
        fail "J $density at VCE $reference and f $frequency has status [dict get $row status]"
    }
    set gopt [dict get $row Gopt]
    set bopt [dict get $row Bopt]
    if {$gopt <= 0} {
        fail "J $density at f $frequency has Gopt $gopt S, not positive"
    }
    set magnitude [expr {$gopt * $gopt + $bopt * $bopt}]
    set ropt_cell [expr {$gopt / $magnitude}]

    # nearest count on a log scale, the smaller on a tie
    set ideal [expr {$ropt_cell * $cell / $wanted}]
    set lower [expr {max(1, int(floor($ideal)))}]
    set count_50 $lower
    set distance [expr {abs(log($ideal / $lower))}]
    set upper [expr {$lower + 1}]
    if {abs(log($ideal / $upper)) < $distance - $slack} {
        set count_50 $upper
    }

    # stage current budget
    set per_emitter [collector_current 1 $density]
    set count_budget [expr {int(floor($stage_limit / $per_emitter * (1 + $slack)))}]
    if {$count_budget < 1} {
        fail "one emitter at J $density takes [figure $per_emitter] A, over stage_current $stage_limit A"
    }
    set count [expr {min($count_50, $count_budget)}]
    set binds [expr {$count_budget < $count_50 ? "yes" : "no"}]

    # figures at the chosen count
    set scale [expr {double($count) / $cell}]
    set g [expr {$gopt * $scale}]
    set b [expr {$bopt * $scale}]
    set ropt [expr {$g / ($g * $g + $b * $b)}]
    set xopt [expr {-$b / ($g * $g + $b * $b)}]
    set rn [expr {[dict get $row Rn] / $scale}]
    set gs [expr {1.0 / $source_resistance}]
    set noise_factor [expr {pow(10, [dict get $row Fmin_dB] / 10.0) \
        + $rn / $gs * (($gs - $g) ** 2 + $b ** 2)}]
    set nf [expr {10 * log10($noise_factor)}]
    set split [instances $count]

    set current_50 [collector_current $count_50 $density]
    if {$binds eq "yes"} {
        set reason "N50 needs [figure $current_50] A, over stage_current $stage_limit A, so the budget sets the count"
    } else {
        set reason "N50 fits stage_current $stage_limit A"
    }
    set result [list [dict create J $density f_design $frequency N50 $count_50 \
        I_N50 [figure $current_50] N_budget $count_budget N_chosen $count \
        budget_binds $binds Ropt [figure $ropt] Xopt [figure $xopt] \
        NF50_dB [figure $nf] instances $split reason $reason]]
    set choice [dict create N $count instances $split f_design $frequency \
        Ropt $ropt Xopt $xopt NF50_dB $nf]
    return [list $result $choice]
}

namespace eval ::lawvce::choose {
    variable ropt_bound 0.05
}

# The subcircuit keeps the name npn_cell, because the sweep deck instantiates
# that name.
proc ::lawvce::choose::confirm_netlist {split} {
    variable largest_nx
    if {[llength $split] == 0} {
        fail "no npn13G2 instance to write"
    }
    set lines [list ".subckt npn_cell c b e sub"]
    set index 0
    foreach nx $split {
        if {![string is integer -strict $nx] || $nx < 1 || $nx > $largest_nx} {
            fail "instance Nx '$nx' is not a whole number from 1 to $largest_nx"
        }
        incr index
        lappend lines "XQ$index c b e sub npn13G2 Nx=$nx"
    }
    lappend lines .ends
    return "[join $lines \n]\n"
}

proc ::lawvce::choose::confirm_ropt {points vce frequency} {
    if {[catch {::lawvce::sweep::point_parameters $points $vce $frequency} parameters]} {
        fail $parameters
    }
    if {[dict get $parameters status] ne "ok"} {
        fail "invalid noise parameters at VCE $vce, f $frequency: [dict get $parameters reason]"
    }
    return [dict get $parameters Ropt]
}

proc ::lawvce::choose::confirm {target density count folder} {
    set emitters [dict get $count N]
    set split [dict get $count instances]
    set text [confirm_netlist $split]
    set total [tcl::mathop::+ {*}$split]
    if {$total != $emitters} {
        fail "instances $split add up to $total emitters, not $emitters"
    }
    file mkdir $folder
    set netlist [file join $folder npn_confirm.spice]
    ::lawvce::write_file $netlist $text

    # The sweep sets its target current from cell_emitters, so the copy of the
    # target carries the chosen count.
    set sized $target
    dict set sized cell_emitters $emitters
    set vce [dict get $target vce_reference]
    set frequency [dict get $count f_design]
    set options [dict create netlist $netlist voltages [list $vce] frequencies [list $frequency] cells 1]
    set points [::lawvce::sweep::run_density $sized $density $options $folder]
    return [confirm_ropt $points $vce $frequency]
}

proc ::lawvce::choose::ropt_deviation {simulated scaled} {
    foreach {name value} [list Ropt_sim $simulated Ropt $scaled] {
        if {![is_number $value] || $value <= 0} {
            fail "$name '$value' is not a positive number"
        }
    }
    expr {double($simulated) / $scaled - 1.0}
}

proc ::lawvce::choose::judge_ropt {deviation} {
    variable ropt_bound
    variable slack
    expr {abs($deviation) <= $ropt_bound + $slack}
}

proc ::lawvce::choose::bias_point {density floor count} {
    if {[dict get $count N] < 1} {
        fail "emitter count [dict get $count N] is not positive"
    }
    set current [collector_current [dict get $count N] [dict get $density J]]
    set reason "J of least worst-case noise measure, VCE set by [dict get $floor set_by]"
    set row [dict create J [dict get $density J] VCE [figure [dict get $floor VCE]] \
        N [dict get $count N] IC [figure $current] VBE [figure [dict get $density VBE]] \
        instances [dict get $count instances] reason $reason]
    return [list [list $row] $row]
}

proc ::lawvce::choose::csv_text {rows source} {
    set text "# generated by lawvce choose from $source\n"
    append text [::csv::join [dict keys [lindex $rows 0]]] \n
    foreach row $rows {
        append text [::csv::join [dict values $row]] \n
    }
    return $text
}

proc ::lawvce::choose::run {target build {confirm ::lawvce::choose::confirm}} {
    variable noise_columns
    variable ropt_bound

    set folder [file join $build lawvce]
    set source [file join $folder noise_parameters.csv]
    set rows [read_table $source $noise_columns]

    if {[catch {
        lassign [current_density $rows $target] density_table density
        if {$density eq ""} {
            set lines {}
            foreach row $density_table {
                lappend lines "J [dict get $row J]: [dict get $row reason]"
            }
            fail "no density passes\n[join $lines \n]"
        }
        lassign [vce_floor $rows $target [dict get $density J]] floor_table floor
        lassign [emitter_count $rows $target [dict get $density J]] count_table count
        lassign [bias_point $density $floor $count] bias_table bias
    } message]} {
        fail "$source: $message"
    }

    # second simulation of the chosen count
    set runs [file join $folder runs confirm]
    if {[catch {{*}$confirm $target [dict get $density J] $count $runs} ropt_sim]} {
        fail "second simulation of [dict get $count N] emitters in $runs: $ropt_sim"
    }
    set deviation [ropt_deviation $ropt_sim [dict get $count Ropt]]
    if {![judge_ropt $deviation]} {
        fail "Ropt of [figure $ropt_sim] ohm from the second simulation of [dict get $count N] emitters\
            is [figure [expr {100 * $deviation}]] % off the scaled [figure [dict get $count Ropt]] ohm,\
            over [format %g [expr {100 * $ropt_bound}]] %"
    }
    set row [lindex $count_table 0]
    set reason [dict get $row reason]
    dict unset row reason
    dict set row Ropt_sim [figure $ropt_sim]
    dict set row ropt_deviation [figure $deviation]
    dict set row reason $reason
    set count_table [list $row]

    # every table is made before the first is written
    set texts [list \
        current_density.csv [csv_text $density_table $source] \
        vce_floor.csv [csv_text $floor_table $source] \
        emitter_count.csv [csv_text $count_table $source] \
        bias_point.csv [csv_text $bias_table $source]]
    foreach {name text} $texts {
        ::lawvce::write_file [file join $folder $name] $text
    }
    return $folder
}
