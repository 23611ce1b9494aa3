namespace eval ::lawvce::checks {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable check_density 1.0
    variable direct_bound_db 0.2
    variable yopt_bound_db 0.01
    variable yopt_step 0.10
    variable hand_factor 1.3
    variable scaling_bound 0.02
    variable low_frequency 1e7

    # wiring capacitance leaves Fmin where it is, so a change past 0.01 dB means
    # series loss in the base or emitter path that one cell's pins should not have
    variable extracted_fmin_bound_db 0.01
    # the emitter count scales the schematic cell's Ropt and holds its second
    # simulation to this same bound
    variable extracted_ropt_bound $::lawvce::choose::ropt_bound
}

proc ::lawvce::checks::db {value} {
    return [expr {10.0 * log10($value)}]
}

# series reactance of one source copy: inductor, capacitor or a plain short
proc ::lawvce::checks::reactance {index x frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    if {$x > 0} {
        return [format "ls_%d m_%d in_%d %.6e" $index $index $index [expr {$x / $omega}]]
    } elseif {$x < 0} {
        return [format "cs_%d m_%d in_%d %.6e" $index $index $index [expr {-1.0 / ($omega * $x)}]]
    }
    return [format "vs_short_%d m_%d in_%d 0" $index $index $index]
}

# one deck, one bench copy per source impedance, all on the same bias
proc ::lawvce::checks::direct_deck {point impedances options} {
    set temp [dict get $options temp]
    set frequency [dict get $point f]
    set sources {}
    set analyses {}
    set index 0
    foreach impedance $impedances {
        incr index
        lassign $impedance resistance x
        if {$resistance <= 0} {
            error "source resistance $resistance is not positive"
        }
        # the source resistor is held at 290 K; ngspice's temp= on a resistor gives wrong noise
        append sources [format "vs_%d src_%d 0 dc 0 ac 1\n" $index $index]
        append sources [format "rs_%d src_%d m_%d %.6e dtemp=%.4f\n" $index $index $index $resistance [expr {16.85 - $temp}]]
        append sources [reactance $index $x $frequency] \n
        # a series capacitor leaves in_N without a DC path; a noiseless 1 Tohm fixes its voltage
        append sources [format "rdc_%d in_%d 0 1e12 noisy=0\n" $index $index]
        append sources [format "cin_%d in_%d b_%d 1\nlb_%d b_%d bias_b 1\n" $index $index $index $index $index]
        append sources [format "lc_%d c_%d bias_c 1\ncout_%d c_%d out_%d 1\n" $index $index $index $index $index]
        append sources [format "rl_%d out_%d 0 50 noisy=0\n" $index $index]
        for {set cell 1} {$cell <= [dict get $options cells]} {incr cell} {
            append sources [format "xdut_%d_%d c_%d b_%d 0 0 npn_cell\n" $index $cell $index $index]
        }
        append analyses [format "noise v(out_%d) vs_%d lin 1 %.6e %.6e\n" $index $index $frequency $frequency]
        append analyses [format "echo \"s_%d = \$&inoise_spectrum\"\n" $index]
    }
    set template [::lawvce::read_file [file join [file dirname $::lawvce::home] benches npn_direct_nf.sp]]
    return [string map [list \
        @CORNER@ [dict get $options corner] \
        @NETLIST@ [file normalize [dict get $options netlist]] \
        @TEMP@ $temp \
        @VBE@ [dict get $point VBE] \
        @VCE@ [dict get $point VCE] \
        @SOURCES@ $sources \
        @ANALYSES@ $analyses] $template]
}

# noise factor from ngspice's input-referred density (printed in V/sqrt(Hz))
proc ::lawvce::checks::direct_factors {text impedances source} {
    variable boltzmann
    variable t0
    set names {}
    for {set index 1} {$index <= [llength $impedances]} {incr index} {
        lappend names s_$index
    }
    set values [::lawvce::parse_values $text $names $source]
    set factors {}
    set index 0
    foreach impedance $impedances {
        incr index
        set density [dict get $values s_$index]
        if {$density <= 0} {
            error "$source: s_$index = $density is not a positive density"
        }
        lappend factors [expr {$density * $density / (4.0 * $boltzmann * $t0 * [lindex $impedance 0])}]
    }
    return $factors
}

proc ::lawvce::checks::direct_nf {point impedances options folder} {
    file mkdir $folder
    ::lawvce::write_file [file join $folder direct_nf.sp] [direct_deck $point $impedances $options]
    set text [::lawvce::ngspice $folder direct_nf.sp]
    return [direct_factors $text $impedances [file join $folder direct_nf.out]]
}

proc ::lawvce::checks::impedance {admittance} {
    lassign $admittance g b
    set magnitude [expr {$g * $g + $b * $b}]
    return [list [expr {$g / $magnitude}] [expr {-$b / $magnitude}]]
}

# noise parameters of one point, from the sweep's bench and the relations
# need_gain 0 accepts a point whose only fault is Ga <= 1 at Yopt: at 10 MHz the
# model's self-heating gives the output a negative conductance, and only Fmin is used
proc ::lawvce::checks::extract {target density voltage frequency options folder {need_gain 1}} {
    set options [dict merge $options [dict create voltages [list $voltage] frequencies [list $frequency]]]
    set points [::lawvce::sweep::run_density $target $density $options $folder]
    if {[catch {::lawvce::sweep::point_parameters $points $voltage $frequency} parameters]} {
        error "J $density in $folder: $parameters"
    }
    if {[dict get $parameters status] ne "ok"
            && ($need_gain || ![string match "Ga <= 1*" [dict get $parameters reason]])} {
        error "noise parameters at J $density are invalid: [dict get $parameters reason]"
    }
    return $parameters
}

# judges, kept apart from the simulations so that each bound has its own test
proc ::lawvce::checks::worst_error {predicted direct} {
    if {[llength $predicted] == 0 || [llength $predicted] != [llength $direct]} {
        error "predicted and direct noise factors do not pair up"
    }
    set worst -1.0
    foreach model $predicted measured $direct {
        set error [expr {abs([db $model] - [db $measured])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

proc ::lawvce::checks::judge_direct {worst} {
    variable direct_bound_db
    return [expr {$worst <= $direct_bound_db}]
}

# greatest error over the temperatures as {temperature error}, the first on a tie
proc ::lawvce::checks::worst_temperature {errors} {
    if {[dict size $errors] == 0} {
        error "no direct-NF error to take the worst from"
    }
    set found {}
    dict for {temp error} $errors {
        if {![::lawvce::noise::finite $error]} {
            error "direct-NF error '$error' at $temp degrees C is not a number"
        }
        if {$found eq "" || $error > [lindex $found 1]} {
            set found [list $temp $error]
        }
    }
    return $found
}

# least neighbour of F at Yopt, in dB against F at Yopt
proc ::lawvce::checks::yopt_margin {center neighbours} {
    if {[llength $neighbours] == 0} {
        error "no neighbour of Yopt"
    }
    set least {}
    foreach factor $neighbours {
        set margin [expr {[db $factor] - [db $center]}]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

proc ::lawvce::checks::judge_yopt {margin} {
    variable yopt_bound_db
    return [expr {$margin >= -$yopt_bound_db}]
}

proc ::lawvce::checks::judge_bopt_sign {bopt} {
    if {![::lawvce::noise::finite $bopt]} {
        error "Bopt '$bopt' is not a number"
    }
    return [expr {$bopt < 0}]
}

proc ::lawvce::checks::judge_ratio {ratio factor} {
    return [expr {$ratio > 0 && $ratio <= $factor && $ratio >= 1.0 / $factor}]
}

proc ::lawvce::checks::judge_scaling {deviation} {
    variable scaling_bound
    return [expr {abs($deviation) <= $scaling_bound}]
}

# model card values of the npn13G2 at a given Nx, typical corner
proc ::lawvce::checks::card_value {card name emitters} {
    if {![regexp {\.subckt npn13G2 c b e bn\s(.*?)\.ends npn13G2\M} $card -> body]} {
        error "model card has no npn13G2 subcircuit"
    }
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*'(\[^'\]+)'" $body -> formula]
        && ![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $body -> formula]} {
        error "model card has no $name for npn13G2"
    }
    set formula [regsub -all {\mNx\M} $formula "double($emitters)"]
    set formula [regsub -all {\mvbic_\w+} $formula 1.0]
    if {[catch {expr "double($formula)"} value]} {
        error "cannot evaluate $name = $formula"
    }
    return $value
}

proc ::lawvce::checks::hand_figures {card emitters point} {
    set thermal [expr {$::lawvce::checks::boltzmann * 300.15 / 1.602176634e-19}]
    set ideality [card_value $card nf $emitters]
    set rb [expr {[card_value $card rbx $emitters] + [card_value $card rbi $emitters]}]
    set re [card_value $card re $emitters]
    set gm [expr {[dict get $point IC] / ($ideality * $thermal)}]
    set beta [expr {[dict get $point IC] / [dict get $point IB]}]
    return [dict create rb $rb re $re gm $gm beta $beta \
        rn_hand [expr {$rb + $re + 1.0 / (2.0 * $gm)}] \
        fmin_hand [expr {1.0 / $beta + sqrt((1.0 + 2.0 * $gm * $rb) / $beta)}]]
}

proc ::lawvce::checks::fmin_excess {parameters} {
    return [expr {pow(10.0, [dict get $parameters Fmin_dB] / 10.0) - 1.0}]
}

proc ::lawvce::checks::report {name value passed} {
    puts [format "%s = %.6g" $name $value]
    if {!$passed} {
        puts "FAIL $name"
    }
    return $passed
}

proc ::lawvce::checks::options {target build} {
    return [dict create temp 27 corner hbt_typ cells 1 \
        netlist [file join $build netlist npn_cell.spice]]
}

proc ::lawvce::checks::middle_frequency {target} {
    set frequencies [dict get $target frequencies]
    return [lindex $frequencies [expr {[llength $frequencies] / 2}]]
}

proc ::lawvce::checks::direct {target build} {
    variable check_density
    set frequency [middle_frequency $target]
    set voltage [dict get $target vce_reference]
    set errors {}
    foreach temp [list 27 [lindex [dict get $target temp_range] 1]] {
        set folder [file join $build lawvce checks direct_$temp]
        set options [dict merge [options $target $build] [dict create temp $temp]]
        set parameters [extract $target $check_density $voltage $frequency $options $folder]
        set zopt [list [dict get $parameters Ropt] [dict get $parameters Xopt]]
        set impedances [list $zopt [list [lindex $zopt 0] [expr {-[lindex $zopt 1]}]] {50.0 0.0}]
        set predicted {}
        foreach impedance $impedances {
            lappend predicted [::lawvce::noise::figure $parameters [::lawvce::noise::cdiv {1.0 0.0} $impedance]]
        }
        set measured [direct_nf $parameters $impedances $options $folder]
        set error [worst_error $predicted $measured]
        puts [format "direct_nf_error_db_%s = %.4f" $temp $error]
        dict set errors $temp $error
    }
    set worst [lindex [worst_temperature $errors] 1]
    return [report direct_nf_error_db $worst [judge_direct $worst]]
}

proc ::lawvce::checks::yopt {target build} {
    variable check_density
    variable yopt_step
    set frequency [middle_frequency $target]
    set folder [file join $build lawvce checks yopt]
    set options [options $target $build]
    set parameters [extract $target $check_density [dict get $target vce_reference] $frequency $options $folder]
    set g [dict get $parameters Gopt]
    set b [dict get $parameters Bopt]
    set admittances [list [list $g $b]]
    foreach scale [list [expr {1 - $yopt_step}] [expr {1 + $yopt_step}]] {
        lappend admittances [list [expr {$g * $scale}] $b] [list $g [expr {$b * $scale}]]
    }
    set impedances {}
    foreach admittance $admittances {
        lappend impedances [impedance $admittance]
    }
    set factors [direct_nf $parameters $impedances $options $folder]
    set margin [yopt_margin [lindex $factors 0] [lrange $factors 1 end]]
    set passed [report yopt_margin_db $margin [judge_yopt $margin]]
    set sign [judge_bopt_sign $b]
    puts [format "bopt_ms = %.6g" [expr {$b * 1e3}]]
    if {!$sign} {
        puts "FAIL bopt_sign: Bopt of the cell at [format %g $frequency] Hz is not negative"
    }
    return [expr {$passed && $sign}]
}

proc ::lawvce::checks::hand {target build} {
    variable check_density
    variable hand_factor
    variable low_frequency
    set card [::lawvce::read_file [file join [::lawvce::kit_root] libs.tech ngspice models sg13g2_hbt_mod.lib]]
    set emitters [dict get $target cell_emitters]
    set options [options $target $build]
    set voltage [dict get $target vce_reference]

    set point [extract $target $check_density $voltage [middle_frequency $target] $options \
        [file join $build lawvce checks hand_rn]]
    set hand [hand_figures $card $emitters $point]
    set rn_ratio [expr {[dict get $point Rn] / [dict get $hand rn_hand]}]
    set passed [report rn_ratio $rn_ratio [judge_ratio $rn_ratio $hand_factor]]

    set point [extract $target $check_density $voltage $low_frequency $options \
        [file join $build lawvce checks hand_fmin] 0]
    set hand [hand_figures $card $emitters $point]
    set fmin_ratio [expr {[fmin_excess $point] / [dict get $hand fmin_hand]}]
    return [expr {[report fmin_ratio $fmin_ratio [judge_ratio $fmin_ratio $hand_factor]] && $passed}]
}

proc ::lawvce::checks::scaling {target build} {
    variable check_density
    set frequency [middle_frequency $target]
    set voltage [dict get $target vce_reference]
    set options [options $target $build]
    set single [extract $target $check_density $voltage $frequency $options \
        [file join $build lawvce checks scaling_1]]
    set double [extract $target $check_density $voltage $frequency [dict merge $options {cells 2}] \
        [file join $build lawvce checks scaling_2]]
    set expected [list [expr {2 * [dict get $single Gopt]}] [expr {2 * [dict get $single Bopt]}]]
    set found [list [dict get $double Gopt] [dict get $double Bopt]]
    set yopt_deviation [expr {sqrt([::lawvce::noise::cabs2 [::lawvce::noise::csub $found $expected]] \
        / [::lawvce::noise::cabs2 $expected])}]
    set rn_deviation [expr {[dict get $double Rn] / (0.5 * [dict get $single Rn]) - 1.0}]
    set passed [report scaling_yopt_deviation $yopt_deviation [judge_scaling $yopt_deviation]]
    return [expr {[report scaling_rn_deviation $rn_deviation [judge_scaling $rn_deviation]] && $passed}]
}

# change of Fmin in dB and relative change of Ropt from the schematic to the extracted cell
proc ::lawvce::checks::cell_changes {schematic extracted} {
    foreach view {schematic extracted} {
        foreach name {Fmin_dB Ropt} {
            if {![dict exists [set $view] $name] || ![::lawvce::noise::finite [dict get [set $view] $name]]} {
                error "$view cell has no $name"
            }
        }
        if {[dict get [set $view] Ropt] <= 0} {
            error "$view cell has Ropt [dict get [set $view] Ropt], not positive"
        }
    }
    return [dict create \
        fmin_change_db [expr {[dict get $extracted Fmin_dB] - [dict get $schematic Fmin_dB]}] \
        ropt_change [expr {double([dict get $extracted Ropt]) / [dict get $schematic Ropt] - 1.0}]]
}

proc ::lawvce::checks::judge_fmin_change {change} {
    variable extracted_fmin_bound_db
    return [expr {abs($change) <= $extracted_fmin_bound_db}]
}

proc ::lawvce::checks::judge_ropt_change {change} {
    variable extracted_ropt_bound
    return [expr {abs($change) <= $extracted_ropt_bound}]
}

# a failing item that the misses list names passes with a note, and a listed
# item that passes fails, so that the list cannot go stale
proc ::lawvce::checks::judge_listed {check results misses} {
    if {[dict size $results] == 0} {
        error "$check judged no item"
    }
    set passed 1
    dict for {item met} $results {
        set name $check:$item
        if {$met && [dict exists $misses $name]} {
            puts "FAIL $name: met, but listed in tests/misses"
            set passed 0
        } elseif {!$met && [dict exists $misses $name]} {
            puts "known miss: $name: [dict get $misses $name]"
        } elseif {!$met} {
            set passed 0
        }
    }
    foreach name [dict keys $misses $check:*] {
        if {![dict exists $results [string range $name [string length $check:] end]]} {
            puts "FAIL $name: listed in tests/misses, but $check has no such item"
            set passed 0
        }
    }
    return $passed
}

# the check point on the extracted cell against the schematic cell at every band
# frequency, judged at the check point's own frequency
proc ::lawvce::checks::extracted {target build {misses_path tests/misses}} {
    variable check_density
    set misses [::lawvce::read_misses $misses_path]
    set voltage [dict get $target vce_reference]
    set check_frequency [middle_frequency $target]
    set layout_netlist [file join $build extracted npn_cell.spice]
    if {![file readable $layout_netlist]} {
        error "no extracted cell at $layout_netlist (signoff extract signoff/lna.toml npn_cell)"
    }

    set results {}
    foreach frequency [dict get $target frequencies] {
        set label [format %.1f [expr {$frequency / 1e9}]]
        foreach view {schematic extracted} netlist [list [file join $build netlist npn_cell.spice] $layout_netlist] {
            set options [dict merge [options $target $build] [dict create netlist $netlist]]
            set $view [extract $target $check_density $voltage $frequency $options \
                [file join $build lawvce checks ${view}_$label]]
            foreach name {Fmin_dB Ropt Xopt Rn} {
                puts [format "%s_%s_%sg = %.6g" [string tolower $name] $view $label [dict get [set $view] $name]]
            }
        }
        set changes [cell_changes $schematic $extracted]
        puts [format "fmin_change_db_%sg = %.6f" $label [dict get $changes fmin_change_db]]
        puts [format "ropt_change_%sg = %.4f" $label [dict get $changes ropt_change]]

        if {$frequency == $check_frequency} {
            set fmin_change [dict get $changes fmin_change_db]
            set ropt_change [dict get $changes ropt_change]
            dict set results fmin [report fmin_change_db $fmin_change [judge_fmin_change $fmin_change]]
            dict set results ropt [report ropt_change $ropt_change [judge_ropt_change $ropt_change]]
        }
    }
    return [judge_listed check-extracted $results $misses]
}

proc ::lawvce::checks::run {target build {names {direct yopt hand scaling}}} {
    set failed {}
    foreach name $names {
        if {[catch {$name $target $build} passed]} {
            puts "FAIL $name: $passed"
            set passed 0
        }
        if {!$passed} {
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        error "noise checks failed: $failed"
    }
}
