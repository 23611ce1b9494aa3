package require csv
package require math::complexnumbers
package require math::linearalgebra

namespace eval ::lawvce::sweep {
    namespace path ::math::complexnumbers

    variable template [file join [file dirname $::lawvce::home] benches npn_noise.sp]
    variable corners {hbt_typ hbt_wcs hbt_bcs}

    # drawn emitter of the npn13G2 PCell, 0.07 um x 0.90 um, in um2
    variable emitter_area 0.063

    variable search {steps 40 tolerance 1e-4 first 0.70 second 0.80 step 0.1 low 0.3 high 1.2}

    # source terminations in ohm and the feed inductance of the tees in H
    variable short 1e-3
    variable open 1e9
    variable R0 50.0
    variable X0 50.0
    variable feed 1.0
    variable tiny_inductance 1e-30

    variable columns {J VCE VBE IC IB f Rn Gn Gcor Bcor Gopt Bopt Ropt Xopt
        Fmin_dB Ga_dB M status flags reason vbe_cold_wcs}
    variable point_keys {J VCE VBE IC IB f Sv Si S_R0 S_X0 R0 X0 y11 y12 y21 y22 status reason}
    variable pi 3.14159265358979323846

    variable jobs
    variable finished
}

proc ::lawvce::sweep::target_current {target J cells} {
    variable emitter_area
    expr {$J * 1e-3 * $emitter_area * [dict get $target cell_emitters] * $cells}
}

proc ::lawvce::sweep::defaults {target} {
    dict create temp 27 corner hbt_typ cells 1 \
        netlist [file join build netlist npn_cell.spice] \
        voltages [::lawvce::target::voltages $target] \
        frequencies [dict get $target frequencies]
}

proc ::lawvce::sweep::merge_options {target options} {
    variable corners
    set merged [defaults $target]
    dict for {key value} $options {
        if {![dict exists $merged $key]} {
            error "unknown sweep option '$key'"
        }
        dict set merged $key $value
    }
    dict with merged {
        if {$corner ni $corners} {
            error "corner '$corner' is not one of $corners"
        }
        if {![string is integer -strict $cells] || $cells < 1} {
            error "cells '$cells' is not a positive whole number"
        }
        if {![string is double -strict $temp]} {
            error "temp '$temp' is not a number"
        }
        if {[llength $voltages] == 0} {
            error "no VCE points given"
        }
        foreach value [concat $voltages $frequencies] {
            if {![string is double -strict $value] || $value <= 0} {
                error "'$value' is not a positive number"
            }
        }
    }
    return $merged
}

proc ::lawvce::sweep::x0_inductance {f} {
    variable X0
    variable pi
    expr {$X0 / (2.0 * $pi * $f)}
}

# control lines for one VCE point: operating point, then four terminations and
# two drives at every frequency
proc ::lawvce::sweep::point_commands {index vce frequencies} {
    variable short
    variable open
    variable R0
    variable tiny_inductance
    set lines {}
    lappend lines "alter vce dc = $vce" "echo \"block = point $index\"" op \
        "echo \"status = \$sim_status\"" "print v(b) v(c) i(vsb) i(vsc)" "destroy all"

    set fi 0
    foreach f $frequencies {
        incr fi
        foreach {name resistance inductance} [list \
                short $short $tiny_inductance \
                open $open $tiny_inductance \
                R0 $R0 $tiny_inductance \
                X0 $short [format %.15g [x0_inductance $f]]] {
            lappend lines "alter rterm = $resistance" "alter lterm = $inductance" \
                "echo \"block = noise $index $fi $name\"" \
                "noise v(out) vsrc lin 1 $f $f" \
                "echo \"status = \$sim_status\"" "print inoise_spectrum" "destroy all"
        }
        lappend lines "alter lterm = $tiny_inductance"
        foreach {name base collector} {base 1 0 collector 0 1} {
            lappend lines "alter @vsrc\[acmag\] = $base" "alter @vdrive\[acmag\] = $collector" \
                "echo \"block = ac $index $fi $name\"" \
                "ac lin 1 $f $f" \
                "echo \"status = \$sim_status\"" "print v(b) v(c) i(vsb) i(vsc)" "destroy all"
        }
        lappend lines "alter @vsrc\[acmag\] = 1" "alter @vdrive\[acmag\] = 0"
    }
    return $lines
}

proc ::lawvce::sweep::deck {target J options} {
    variable template
    variable search
    set options [merge_options $target $options]
    set netlist [file normalize [dict get $options netlist]]
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }

    set cells {}
    for {set index 1} {$index <= [dict get $options cells]} {incr index} {
        lappend cells "xcell$index c b 0 0 npn_cell"
    }

    set points {}
    set index 0
    foreach vce [dict get $options voltages] {
        incr index
        foreach line [point_commands $index $vce [dict get $options frequencies]] {
            lappend points "  $line"
        }
    }

    string map [list \
        @CORNER@ [dict get $options corner] \
        @NETLIST@ $netlist \
        @TEMP@ [dict get $options temp] \
        @CELLS@ [join $cells \n] \
        @TARGET@ [format %.15g [target_current $target $J [dict get $options cells]]] \
        @VCE_REFERENCE@ [dict get $target vce_reference] \
        @STEPS@ [dict get $search steps] \
        @TOLERANCE@ [dict get $search tolerance] \
        @VBE_FIRST@ [dict get $search first] \
        @VBE_SECOND@ [dict get $search second] \
        @VBE_STEP@ [dict get $search step] \
        @VBE_LOW@ [dict get $search low] \
        @VBE_HIGH@ [dict get $search high] \
        @POINTS@ [join $points \n]] [::lawvce::read_file $template]
}

# ngspice output

proc ::lawvce::sweep::finite {value} {
    expr {[string is double -strict $value]
        && ![catch {expr {abs(double($value)) < Inf}} small] && $small}
}

proc ::lawvce::sweep::chatter {line} {
    regexp {^\s*$|^Doing analysis at TEMP|^Using (SPARSE|KLU)|^No\. of Data Rows|^\s*Reference value\s*:|^Note: |^Circuit: } $line
}

# blocks of `name = value` lines, each opened by `block = KIND ...`
proc ::lawvce::sweep::blocks {text} {
    set result {}
    set current {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^block = (.+)$} $line -> name]} {
            if {$current ne ""} {
                lappend result $current
            }
            set current [dict create name $name values {} bad {}]
            continue
        }
        if {$current eq "" || [chatter $line]} {
            continue
        }
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            if {[dict exists $current values $key]} {
                dict lappend current bad "$key printed twice"
            }
            dict set current values $key $value
        } else {
            dict lappend current bad $line
        }
    }
    if {$current ne ""} {
        lappend result $current
    }
    return $result
}

# values of one block, or an error that names what is wrong
proc ::lawvce::sweep::block_values {block names kind} {
    set bad [dict get $block bad]
    if {[llength $bad] > 0} {
        set first [lindex $bad 0]
        if {[string match "block * printed twice" $first]} {
            error $first
        }
        if {[string match "* printed twice" $first]} {
            error "$first in block [dict get $block name]"
        }
        error "unparsed line '$first' in block [dict get $block name]"
    }
    set values [dict get $block values]
    if {[dict exists $values status] && [dict get $values status] ne "0"} {
        error "ngspice reported a failed analysis in block [dict get $block name]"
    }
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value for $name in block [dict get $block name]"
        }
        set text [dict get $values $name]
        if {$kind eq "complex"} {
            set parts [split $text ,]
            if {[llength $parts] != 2 || ![finite [lindex $parts 0]] || ![finite [lindex $parts 1]]} {
                error "$name = '$text' is not a complex number in block [dict get $block name]"
            }
            dict set result $name [complex [lindex $parts 0] [lindex $parts 1]]
        } else {
            if {![finite $text]} {
                error "$name = '$text' is not a number in block [dict get $block name]"
            }
            dict set result $name $text
        }
    }
    return $result
}

# Sv and Si from the four runs, solved exactly for the series resistance of the
# short and jX0 terminations and for the 1 H feed, which shunts the open
# termination below about 100 MHz
proc ::lawvce::sweep::spectra {f measured} {
    variable short
    variable open
    variable R0
    variable feed
    variable pi
    set feed_impedance [complex 0.0 [expr {2.0 * $pi * $f * $feed}]]
    set impedances [list short [complex $short 0.0] open [complex $open 0.0] \
        R0 [complex $R0 0.0] X0 [complex $short [expr {2.0 * $pi * $f * [x0_inductance $f]}]]]

    set matrix {}
    set right {}
    foreach {name impedance} $impedances {
        set a [+ [complex 1.0 0.0] [/ $impedance $feed_impedance]]
        set w [* [conj $a] $impedance]
        lappend matrix [list [expr {[real $a] ** 2 + [imag $a] ** 2}] \
            [expr {[real $impedance] ** 2 + [imag $impedance] ** 2}] \
            [expr {-2.0 * [real $w]}] [expr {2.0 * [imag $w]}]]
        lappend right [dict get $measured $name]
    }

    # columns span 18 decades, so each is scaled to unit size before elimination
    set scales {}
    for {set column 0} {$column < 4} {incr column} {
        set largest 0.0
        foreach row $matrix {
            set largest [expr {max($largest, abs([lindex $row $column]))}]
        }
        lappend scales $largest
    }
    # rows are equilibrated too, because the open termination's density is
    # eleven decades above the others and would otherwise win every pivot
    set scaled {}
    set balanced {}
    foreach row $matrix value $right {
        set values {}
        foreach entry $row scale $scales {
            lappend values [expr {$entry / $scale}]
        }
        set largest 0.0
        foreach entry $values {
            set largest [expr {max($largest, abs($entry))}]
        }
        set normalised {}
        foreach entry $values {
            lappend normalised [expr {$entry / $largest}]
        }
        lappend scaled $normalised
        lappend balanced [expr {$value / $largest}]
    }
    set solution [::math::linearalgebra::solvePGauss $scaled $balanced]
    set Sv [expr {[lindex $solution 0] / [lindex $scales 0]}]
    set Si [expr {[lindex $solution 1] / [lindex $scales 1]}]
    list $Sv $Si
}

# Y = I V^-1 from the base and collector drives; exact whatever the other
# port's termination is
proc ::lawvce::sweep::y_parameters {base collector} {
    foreach {port values} [list a $base b $collector] {
        set V1$port [dict get $values v(b)]
        set V2$port [dict get $values v(c)]
        set I1$port [dict get $values i(vsb)]
        set I2$port [dict get $values i(vsc)]
    }
    set det [- [* $V1a $V2b] [* $V1b $V2a]]
    if {[real $det] == 0 && [imag $det] == 0} {
        error "the two drives are not independent"
    }
    list [/ [- [* $I1a $V2b] [* $I1b $V2a]] $det] \
         [/ [- [* $I1b $V1a] [* $I1a $V1b]] $det] \
         [/ [- [* $I2a $V2b] [* $I2b $V2a]] $det] \
         [/ [- [* $I2b $V1a] [* $I2a $V1b]] $det]
}

proc ::lawvce::sweep::empty_point {J vce f status reason} {
    variable point_keys
    set point {}
    foreach key $point_keys {
        dict set point $key ""
    }
    dict set point J $J
    dict set point VCE $vce
    dict set point f $f
    dict set point status $status
    dict set point reason $reason
    return $point
}

proc ::lawvce::sweep::search_reason {values} {
    variable search
    set steps [dict get $search steps]
    set vbe [format %.4f [dict get $values search_vbe]]
    switch -- [expr {int([dict get $values search_state])}] {
        0 { return "secant search did not converge in $steps steps" }
        2 { return "secant search stalled at VBE = $vbe V" }
        3 { return "operating point failed during the bias search at VBE = $vbe V" }
        4 { return "IC <= 0 during the bias search at VBE = $vbe V" }
        default { return "secant search ended in state [dict get $values search_state]" }
    }
}

# point dicts from one density's output; complete is 0 when the output stops
# before its end block
proc ::lawvce::sweep::parse {text J options} {
    variable R0
    variable X0
    set voltages [dict get $options voltages]
    set frequencies [dict get $options frequencies]
    set slots $frequencies
    if {[llength $slots] == 0} {
        set slots [list ""]
    }

    set found {}
    foreach block [blocks $text] {
        set name [dict get $block name]
        if {[dict exists $found $name]} {
            dict set found $name bad [list "block $name printed twice"]
        } else {
            dict set found $name $block
        }
    }
    set complete [dict exists $found end]

    # bias search
    set bias_reason ""
    if {![dict exists $found search]} {
        set bias_failed sim_error
        set bias_reason "no bias search in the ngspice output"
    } elseif {[catch {block_values [dict get $found search] {search_steps search_state search_vbe search_ic} real} search]} {
        set bias_failed sim_error
        set bias_reason $search
    } elseif {[dict get $search search_state] != 1} {
        set bias_failed [expr {int([dict get $search search_state]) == 3 ? "sim_error" : "no_bias"}]
        set bias_reason [search_reason $search]
    }
    if {$bias_reason ne ""} {
        set points {}
        foreach vce $voltages {
            foreach f $slots {
                lappend points [empty_point $J $vce $f $bias_failed $bias_reason]
            }
        }
        return [list points $points complete $complete]
    }

    set points {}
    set index 0
    foreach vce $voltages {
        incr index
        set key "point $index"
        if {![dict exists $found $key]} {
            set operating [list error "no operating point at VCE = $vce in the ngspice output"]
        } elseif {[catch {block_values [dict get $found $key] {v(b) v(c) i(vsb) i(vsc)} real} values]} {
            set operating [list error $values]
        } elseif {abs([dict get $values v(c)] - $vce) > 1e-9} {
            set operating [list error "VCE [dict get $values v(c)] differs from $vce"]
        } else {
            set operating [list values $values]
        }

        set fi 0
        foreach f $slots {
            incr fi
            if {[dict exists $operating error]} {
                lappend points [empty_point $J $vce $f sim_error [dict get $operating error]]
                continue
            }
            set values [dict get $operating values]
            set point [empty_point $J $vce $f ok ""]
            dict set point VBE [dict get $values v(b)]
            dict set point IB [dict get $values i(vsb)]
            dict set point IC [dict get $values i(vsc)]
            if {$f eq ""} {
                lappend points $point
                continue
            }
            if {[catch {
                set measured {}
                foreach termination {short open R0 X0} {
                    set name "noise $index $fi $termination"
                    if {![dict exists $found $name]} {
                        error "no $termination noise run at VCE = $vce, f = $f in the ngspice output"
                    }
                    set density [dict get [block_values [dict get $found $name] inoise_spectrum real] inoise_spectrum]
                    dict set measured $termination $density
                }
                set drives {}
                foreach drive {base collector} {
                    set name "ac $index $fi $drive"
                    if {![dict exists $found $name]} {
                        error "no $drive drive at VCE = $vce, f = $f in the ngspice output"
                    }
                    lappend drives [block_values [dict get $found $name] {v(b) v(c) i(vsb) i(vsc)} complex]
                }
                lassign [spectra $f $measured] Sv Si
                set Y [y_parameters {*}$drives]
            } message]} {
                dict set point status sim_error
                dict set point reason $message
                lappend points $point
                continue
            }
            dict set point Sv $Sv
            dict set point Si $Si
            dict set point S_R0 [dict get $measured R0]
            dict set point S_X0 [dict get $measured X0]
            dict set point R0 $R0
            dict set point X0 $X0
            foreach name {y11 y12 y21 y22} value $Y {
                dict set point $name $value
            }
            lappend points $point
        }
    }
    return [list points $points complete $complete]
}

# running ngspice

proc ::lawvce::sweep::job_count {} {
    if {[info exists ::env(LAWVCE_JOBS)] && $::env(LAWVCE_JOBS) ne ""} {
        set count $::env(LAWVCE_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "LAWVCE_JOBS '$count' is not a positive whole number"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# start ngspice on deck.sp in folder; stdout goes to ngspice.out, stderr to ngspice.err
proc ::lawvce::sweep::launch {key folder} {
    variable jobs
    ::lawvce::kit_environment
    ::lawvce::copy_spiceinit $folder
    set output [open [file join $folder ngspice.out] w]
    if {[catch {
        open |[list sh -c {cd "$1" && exec ngspice -b deck.sp 2>ngspice.err} sh $folder] r
    } channel]} {
        close $output
        error "ngspice could not be started in $folder: $channel"
    }
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $output -translation binary
    dict set jobs $key [list channel $channel output $output]
    fileevent $channel readable [list ::lawvce::sweep::drain $key]
}

proc ::lawvce::sweep::drain {key} {
    variable jobs
    variable finished
    set channel [dict get $jobs $key channel]
    set output [dict get $jobs $key output]
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    close $output
    fconfigure $channel -blocking 1
    set exit 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set exit "exit code [lindex $code 2]" }
            CHILDKILLED { set exit "killed by [lindex $code 2]" }
            default     { set exit $message }
        }
    }
    dict unset jobs $key
    dict set finished $key $exit
}

# run every folder's deck, at most jobs at a time; returns folder -> exit
proc ::lawvce::sweep::run_folders {folders jobs} {
    variable finished
    set finished {}
    set waiting $folders
    set running 0
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $jobs && [llength $waiting] > 0} {
            set waiting [lassign $waiting folder]
            launch $folder $folder
            incr running
        }
        set before [dict size $finished]
        vwait ::lawvce::sweep::finished
        set running [expr {$running - ([dict size $finished] - $before)}]
    }
    return $finished
}

proc ::lawvce::sweep::write_deck {target J options folder} {
    file mkdir $folder
    foreach name {ngspice.out ngspice.err} {
        file delete -force [file join $folder $name]
    }
    ::lawvce::write_file [file join $folder deck.sp] [deck $target $J $options]
}

# points of one folder's run; failure is the reason when ngspice crashed,
# wrote nothing or stopped early, else empty
proc ::lawvce::sweep::collect {target J options folder exit} {
    set options [merge_options $target $options]
    set path [file join $folder ngspice.out]
    set text [expr {[file exists $path] ? [::lawvce::read_file $path] : ""}]
    set result [parse $text $J $options]
    set failure ""
    set errors [file join $folder ngspice.err]
    set first ""
    if {[file exists $errors]} {
        set first [lsearch -inline -regexp [split [::lawvce::read_file $errors] \n] {[Ee]rror}]
    }
    if {$exit ne "0"} {
        set failure "ngspice stopped with $exit"
    } elseif {[string trim $text] eq ""} {
        set failure "ngspice wrote nothing"
    } elseif {![dict get $result complete]} {
        set failure "ngspice output ends early"
    } elseif {$first ne ""} {
        set failure "ngspice reported an error"
    }
    if {$failure ne ""} {
        if {$first ne ""} {
            append failure " ([string trim $first])"
        }
        # no point of a failed run is trusted, even one that parsed
        set points {}
        foreach point [dict get $result points] {
            if {[dict get $point status] eq "ok"} {
                dict set point reason ""
            }
            dict set point status sim_error
            if {[dict get $point reason] ne ""} {
                dict append point reason "; "
            }
            dict append point reason $failure
            lappend points $point
        }
        dict set result points $points
    }
    dict set result failure $failure
    return $result
}

proc ::lawvce::sweep::run_density {target J options folder} {
    write_deck $target $J $options $folder
    set exit [dict get [run_folders [list $folder] 1] $folder]
    dict get [collect $target $J $options $folder $exit] points
}

proc ::lawvce::sweep::flags {target VCE VBE} {
    set flags {}
    if {($VCE ne "" && $VCE < [dict get $target model_vce_min])
            || ($VBE ne "" && $VBE < [dict get $target model_vbe_min])} {
        lappend flags outside_model
    }
    join $flags " "
}

proc ::lawvce::sweep::number {value} {
    if {$value eq ""} {
        return ""
    }
    format %.6g $value
}

# one CSV row; a cold point without a bias leaves vbe_cold_wcs empty and says why
proc ::lawvce::sweep::row {target point cold_point} {
    variable columns
    set values [dict create J [dict get $point J] VCE [dict get $point VCE] f [dict get $point f] \
        status [dict get $point status] reason [dict get $point reason] vbe_cold_wcs ""]
    foreach key {VBE IC IB} {
        dict set values $key [number [dict get $point $key]]
    }
    foreach key {Rn Gn Gcor Bcor Gopt Bopt Ropt Xopt Fmin_dB Ga_dB M} {
        dict set values $key ""
    }

    if {[dict get $point status] eq "ok"} {
        dict with point {
            set C [::lawvce::noise::solve_terminations $Sv $Si $S_R0 $R0 $S_X0 $X0]
            set figures [::lawvce::noise::parameters $Sv $Si $C [list $y11 $y12 $y21 $y22]]
        }
        # an invalid point has figures up to the relation that failed; none is written
        if {[dict get $figures status] eq "ok"} {
            foreach key {Rn Gn Gcor Bcor Gopt Bopt Ropt Xopt Fmin_dB Ga_dB M} {
                dict set values $key [number [dict get $figures $key]]
            }
        }
        dict set values status [dict get $figures status]
        dict set values reason [dict get $figures reason]
    }
    dict set values flags [flags $target [dict get $point VCE] [dict get $point VBE]]

    if {[dict get $cold_point status] eq "ok"} {
        dict set values vbe_cold_wcs [number [dict get $cold_point VBE]]
    } else {
        set reasons [dict get $values reason]
        lappend reasons "vbe_cold_wcs: [dict get $cold_point reason]"
        dict set values reason [join [lsearch -all -inline -not $reasons ""] "; "]
    }

    set fields {}
    foreach column $columns {
        lappend fields [dict get $values $column]
    }
    ::csv::join $fields
}

# lawvce sweep: every density and its cold operating point, then the noise parameters
proc ::lawvce::sweep::run {target build} {
    set runs [file join $build lawvce runs]
    set options [dict create netlist [file join $build netlist npn_cell.spice]]
    set cold_options [dict merge $options [dict create temp 0 corner hbt_wcs \
        voltages [list [dict get $target vce_reference]] frequencies {}]]
    set densities [::lawvce::target::densities $target]

    set folders {}
    foreach J $densities {
        set folder [file join $runs J_$J]
        write_deck $target $J $options $folder
        lappend folders $folder
    }
    foreach J $densities {
        set folder [file join $runs J_${J}_cold]
        write_deck $target $J $cold_options $folder
        lappend folders $folder
    }
    set exits [run_folders $folders [job_count]]

    set lines [list [::csv::join $::lawvce::sweep::columns]]
    set failures {}
    foreach J $densities {
        set cold [collect $target $J $cold_options [file join $runs J_${J}_cold] \
            [dict get $exits [file join $runs J_${J}_cold]]]
        set main [collect $target $J $options [file join $runs J_$J] \
            [dict get $exits [file join $runs J_$J]]]
        foreach part {main cold} {
            if {[dict get [set $part] failure] ne ""} {
                lappend failures "J = $J ($part): [dict get [set $part] failure]"
            }
        }
        set cold_point [lindex [dict get $cold points] 0]
        foreach point [dict get $main points] {
            lappend lines [row $target $point $cold_point]
        }
    }

    set path [file join $build lawvce noise_parameters.csv]
    ::lawvce::write_file $path "[join $lines \n]\n"
    if {[llength $failures] > 0} {
        error "[llength $failures] ngspice runs failed, $path written without them: [join $failures {; }]"
    }
    return $path
}

# the point at one VCE and frequency, merged with its noise parameters
proc ::lawvce::sweep::point_parameters {points vce frequency} {
    set found ""
    foreach point $points {
        if {abs([dict get $point VCE] - $vce) < 1e-6 && abs([dict get $point f] / $frequency - 1) < 1e-9} {
            set found $point
        }
    }
    if {$found eq ""} {
        error "no point at VCE $vce, f $frequency"
    }
    if {[dict get $found status] ne "ok"} {
        error "status [dict get $found status] at VCE $vce, f $frequency: [dict get $found reason]"
    }
    dict with found {
        set correlation [::lawvce::noise::solve_terminations $Sv $Si $S_R0 $R0 $S_X0 $X0]
        set parameters [::lawvce::noise::parameters $Sv $Si $correlation [list $y11 $y12 $y21 $y22]]
    }
    return [dict merge $found $parameters]
}
