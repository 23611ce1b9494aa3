source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::target [::lawvce::target::read $::default_target]
set ::bias [::lawvce::size::read_bias [file join $::cases size_bias.csv]]

# search variables of the cases, so that they do not follow the tool's start and steps
set ::lawvce::size::variables {
    RF1         {start 1000  step 50     least 500    greatest 2000}
    RL1         {start 700   step 50     least 300    greatest 1500}
    bleed_width {start 30e-6 step 5e-6   least 5e-6   greatest 80e-6}
    N2          {start 11    step 1      least 4      greatest 20}
    RL2         {start 115   step 5      least 60     greatest 200}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# stand-in simulator, so that no ngspice runs: figures of every corner met by
# 0.5 dB, feasible, moved by ::shape from the point and by ::overrides by
# point key
set ::base_figures [dict create s21_min_db 16.5 s11_max_db -10.5 nf_max_db 3.0 s22_max_db -8.5 \
    mu_min 2.0 vce1 0.60 idd_ma 1.9 idd_row_ma 1.95 idd_hot_ma 1.95 trim_ma 1.72 trim_code 60 q2_ma 0.62]
set ::overrides {}
set ::failing {}
set ::shape ""
set ::calls 0

proc standin_figures {point} {
    set figures {}
    foreach corner $::lawvce::size::corners {
        dict set figures $corner $::base_figures
    }
    if {$::shape ne ""} {
        set figures [{*}$::shape $point $figures]
    }
    set key [::lawvce::size::point_key $point]
    if {[dict exists $::overrides $key]} {
        foreach {corner name value} [dict get $::overrides $key] {
            dict set figures $corner $name $value
        }
    }
    return $figures
}

# S21 falls by 0.1 dB a step away from RF1 1100 and N2 12 at every corner
proc peak {point figures} {
    set away [expr {abs([dict get $point RF1] - 1100) / 50.0 + abs([dict get $point N2] - 12)}]
    foreach corner [dict keys $figures] {
        dict set figures $corner s21_min_db [expr {16.5 - 0.1 * $away}]
    }
    return $figures
}

# units each range run needs at RREF 70 kohm and a target of 1.71 mA
set ::needed_units {typical 90 slow_hot 110 slow_cold 110 fast_hot 80}

proc standin_trim {target bias trim point runs folder} {
    set top [expr {(1 << [dict get $trim bits]) - 1}]
    set base [dict get $trim base_units]
    set target_ma [expr {[dict get $trim target] * 1e3}]
    set results {}
    foreach {name corner options} $runs {
        set factor [expr {[dict exists $options replica] ? [dict get $options replica] : 1.0}]
        set units [expr {[dict get $::needed_units $corner] * $factor * [dict get $trim RREF] / 70e3 * [dict get $trim target] / 1.71e-3}]
        set code [expr {int(floor($units - $base + 1e-9))}]
        set code [expr {min($top, max(0, $code))}]
        set current [expr {$target_ma * ($base + $code) / $units}]
        set other [expr {$code < $top ? $code + 1 : $code - 1}]
        set values [dict create trim_code $code trim_ma $current other_code $other \
            other_ma [expr {$target_ma * ($base + $other) / $units}] \
            under [expr {$current > $target_ma + 1e-12}] \
            coarse [expr {$current < $target_ma * 0.98 - 1e-12}] \
            idd_ma 1.9 vce1 0.6 idd_hot_ma [expr {$current * 1.13}] reference_ua 1.0 q1_ua 0 q2_ua 0]

        # mirror currents of a hand-worked replica: 0.45 uA a unit, 0.44 uA in the legs
        dict set values base_ua [expr {$base * 0.45}]
        for {set bit 0} {$bit < [dict get $trim bits]} {incr bit} {
            dict set values leg${bit}_ua [expr {$code & (1 << $bit) ? (1 << $bit) * 0.44 : 0.0}]
        }
        set replica [expr {$base * 0.45 + $code * 0.44}]
        dict set values replica_ua $replica
        dict set values q1_ua [expr {[dict get $bias N] * $replica * 1.01}]
        dict set values q2_ua [expr {[dict get $point N2] * $replica * 1.015}]

        if {[dict exists $options seed]} {
            set seed [dict get $options seed]
            dict set values idd_hot_ma [expr {$current * (1.13 + ($seed % 10) * 0.001)}]
            dict set values vce1 [expr {0.60 + (($seed % 5) - 2) * 0.005}]
        }
        dict set results $name $values
    }
    return $results
}

proc standin {method args} {
    incr ::calls
    switch -- $method {
        attempts {
            lassign $args target bias trim attempts folder
            set results {}
            foreach {name point} $attempts {
                if {[::lawvce::size::point_key $point] in $::failing} {
                    dict set results $name [dict create failed "no convergence"]
                } else {
                    dict set results $name [dict create figures [standin_figures $point]]
                }
            }
            return $results
        }
        trim {
            return [standin_trim {*}$args]
        }
    }
    error "unknown method $method"
}

proc reset_standin {} {
    set ::overrides {}
    set ::failing {}
    set ::shape ""
    set ::calls 0
}

proc start {} {
    ::lawvce::size::start_point
}

proc moved {args} {
    set point [start]
    foreach {name value} $args {
        dict set point $name $value
    }
    return $point
}

# an attempt with the stand-in figures at a point
proc judged {point args} {
    set figures [standin_figures $point]
    foreach {corner name value} $args {
        dict set figures $corner $name $value
    }
    set attempt [::lawvce::size::attempt $point [dict create figures $figures] [dict get $::bias VCE]]
    dict set attempt id x
    return $attempt
}

proc least {attempt} {
    format %.3f [dict get $attempt judged least_margin]
}

# margins and constraints

test size-margin-rows "margins of every row take their side and bound from the limits file" -body {
    reset_standin
    set attempt [judged [start] slow_hot s21_min_db 16.2 fast_hot s11_max_db -10.1 typical nf_max_db 3.45 slow_cold s22_max_db -8.3]
    list [least $attempt] [dict get $attempt judged least_at] \
        [format %.3f [dict get $attempt judged margins s21 slow_hot]] \
        [format %.3f [dict get $attempt judged margins nf typical]] \
        [format %.3f [dict get $attempt judged margins s22 slow_cold]]
} -result {0.050 {nf at typical} 0.200 0.050 0.300}

foreach {name corner figure value feasible} {
    s21-past    fast_hot  s21_min_db 15.999 0
    s21-guard   fast_hot  s21_min_db 16.049 0
    s21-inside  fast_hot  s21_min_db 16.051 1
    s11-past    slow_cold s11_max_db -9.999 1
    nf-past     slow_hot  nf_max_db 3.501 0
    s22-past    typical   s22_max_db -7.999 0
    nf-guard    typical   nf_max_db 3.451 0
    nf-inside   typical   nf_max_db 3.449 1
    s22-guard   typical   s22_max_db -8.049 0
    s22-inside  typical   s22_max_db -8.051 1
} {
    test size-margin-$name "a row just past its limit has a negative least margin; a held row inside its limit by less than the guard makes the attempt not feasible" -body {
        reset_standin
        set attempt [judged [start] $corner $figure $value]
        list [expr {[dict get $attempt judged least_margin] < 0}] [dict get $attempt judged feasible]
    } -result [list [string match *-past $name] $feasible]
}

foreach {name corner figure value feasible} {
    vce-under    slow_hot  vce1       0.5974 0
    s21-hot-under slow_hot s21_min_db 16.499 0
    s21-hot-over  slow_hot s21_min_db 16.501 1
    s21-other     fast_hot s21_min_db 16.1   1
    nf-hot-over   slow_hot nf_max_db  3.321  0
    nf-hot-under  slow_hot nf_max_db  3.319  1
    vce-over     slow_hot  vce1       0.5976 1
    vce-other    fast_hot  vce1       0.40   1
    mu-under     fast_hot  mu_min     0.999  0
    mu-over      fast_hot  mu_min     1.001  1
    idd-over     fast_hot  idd_row_ma 2.001  0
    idd-under    slow_hot  idd_row_ma 1.999  1
    idd-cold     slow_cold idd_row_ma 2.5    1
} {
    test size-constraint-$name "constraints: $figure $value at $corner" -body {
        reset_standin
        dict get [judged [start] $corner $figure $value] judged feasible
    } -result $feasible
}

# keeping the largest least margin

test size-keep-larger-first "unequal least margins, the larger first: it is kept" -body {
    reset_standin
    set a [judged [moved RF1 950] fast_hot s21_min_db 16.3]
    set b [judged [moved RF1 1050] fast_hot s21_min_db 16.2]
    dict get [::lawvce::size::best [list $a $b]] point RF1
} -result 950

test size-keep-larger-last "the same two attempts in the other order" -body {
    reset_standin
    set a [judged [moved RF1 950] fast_hot s21_min_db 16.3]
    set b [judged [moved RF1 1050] fast_hot s21_min_db 16.2]
    dict get [::lawvce::size::best [list $b $a]] point RF1
} -result 950

test size-keep-tie-q2 "equal least margins go to the lower current in Q2, in both orders" -body {
    reset_standin
    set a [judged [moved N2 12] typical q2_ma 0.650]
    set b [judged [moved N2 10] typical q2_ma 0.590]
    list [dict get [::lawvce::size::best [list $a $b]] point N2] [dict get [::lawvce::size::best [list $b $a]] point N2]
} -result {10 10}

test size-keep-tie-rf1 "equal least margins and Q2 currents go to the larger RF1, in both orders" -body {
    reset_standin
    set a [judged [moved RF1 950]]
    set b [judged [moved RF1 1050]]
    list [dict get [::lawvce::size::best [list $a $b]] point RF1] [dict get [::lawvce::size::best [list $b $a]] point RF1]
} -result {1050 1050}

test size-keep-resolution "margins 0.0004 dB apart tie, 0.002 dB apart do not" -body {
    reset_standin
    set a [judged [moved RF1 950] fast_hot s21_min_db 16.3004]
    set b [judged [moved RF1 1050] fast_hot s21_min_db 16.3]
    set c [judged [moved RF1 900] fast_hot s21_min_db 16.302]
    list [dict get [::lawvce::size::best [list $a $b]] point RF1] [dict get [::lawvce::size::best [list $b $c]] point RF1]
} -result {1050 900}

test size-keep-feasible "an infeasible attempt of larger least margin is never kept over a feasible one, in both orders" -body {
    reset_standin
    set feasible [judged [moved RF1 950] fast_hot s21_min_db 16.06]
    set infeasible [judged [moved RF1 1050] slow_hot vce1 0.58 fast_hot s21_min_db 17.0]
    list [dict get [::lawvce::size::best [list $feasible $infeasible]] point RF1] \
        [dict get [::lawvce::size::best [list $infeasible $feasible]] point RF1]
} -result {950 950}

test size-keep-shortfall "among infeasible attempts the least shortfall is kept, in both orders" -body {
    reset_standin
    set near [judged [moved RF1 950] slow_hot vce1 0.585]
    set far [judged [moved RF1 1050] slow_hot vce1 0.55 fast_hot s21_min_db 17.0]
    list [dict get [::lawvce::size::best [list $near $far]] point RF1] \
        [dict get [::lawvce::size::best [list $far $near]] point RF1]
} -result {950 950}

test size-keep-failed "a failed attempt is never kept" -body {
    reset_standin
    set failed [::lawvce::size::attempt [moved RF1 1050] {failed "no convergence"} 0.5375]
    set infeasible [judged [moved RF1 950] slow_hot vce1 0.40]
    list [dict get [::lawvce::size::best [list $failed $infeasible]] point RF1] \
        [dict get [::lawvce::size::best [list $infeasible $failed]] point RF1]
} -result {950 950}

# neighbourhood and climb

test size-neighbours "ten neighbours one step away, none outside a variable's range" -body {
    set around [::lawvce::size::neighbours [start]]
    set edge [moved N2 [dict get $::lawvce::size::variables N2 least]]
    list [llength $around] [lmap item $around {lrange $item 0 1}] \
        [llength [::lawvce::size::neighbours $edge]]
} -result {10 {{RF1 -1} {RF1 1} {RL1 -1} {RL1 1} {bleed_width -1} {bleed_width 1} {N2 -1} {N2 1} {RL2 -1} {RL2 1}} 9}

proc climb_from {point} {
    set ::lawvce::size::state [dict create count 0 cache {} attempts {}]
    set context [dict create target $::target bias $::bias simulator standin folder [makeDirectory climb] round 1 \
        trim {bits 7 target 1.71e-3 base_units 50 RREF 70e3}]
    ::lawvce::size::climb $context $point
}

test size-climb-peak "the climb reaches the peak at RF1 1100 and N2 12 and stops there" -body {
    reset_standin
    set ::shape peak
    set result [climb_from [start]]
    set winner [dict get $result winner]
    list [dict get $winner point RF1] [dict get $winner point N2] [dict get $result complete] \
        [dict get $::lawvce::size::state count]
} -result {1100.0 12 1 37}

test size-climb-limit "the climb stops at the attempt limit and says so" -body {
    reset_standin
    set ::shape peak
    set kept $::lawvce::size::attempt_limit
    set ::lawvce::size::attempt_limit 15
    set result [climb_from [start]]
    set ::lawvce::size::attempt_limit $kept
    list [dict get $result complete] [dict get $::lawvce::size::state count]
} -result {0 15}

# trim rules

proc range_values {code trim_ma other_code other_ma {under 0} {coarse 0}} {
    dict create trim_code $code trim_ma $trim_ma other_code $other_code other_ma $other_ma under $under coarse $coarse
}

test size-units-needed "units needed from the code, the current and the step to the next code" -body {
    # 1.70 mA at code 30 with 0.02 mA a code: 0.5 code more than 30 over 50 base units
    lassign [::lawvce::size::units_needed [range_values 30 1.70 31 1.72] 50 1.71e-3] units share
    list [format %.4f $units] [format %.5f $share]
} -result {80.5000 0.01170}

test size-units-falling "a current that falls with the code fails" -body {
    ::lawvce::size::units_needed [range_values 30 1.70 31 1.69] 50 1.71e-3
} -returnCodes error -match glob -result "*does not rise*"

set ::trim7 {bits 7 target 1.71e-3 base_units 50 RREF 70e3}

test size-range-ends "codes 0 and 127 that meet the target exactly are in range" -body {
    set results [dict create low [range_values 0 1.71 1 1.73] high [range_values 127 1.71 126 1.695]]
    set measured [::lawvce::size::range_units $results $::trim7]
    list [::lawvce::size::range_problems $results $measured $::trim7] \
        [lmap name {low high} {format %.2f [lindex [dict get $measured $name] 0]}]
} -result {{} {50.00 177.00}}

test size-range-under "a run whose code 0 draws more than the target is under the range" -body {
    set results [dict create low [range_values 0 1.72 1 1.74 1]]
    set measured [::lawvce::size::range_units $results $::trim7]
    ::lawvce::size::range_problems $results $measured $::trim7
} -result {{low needs 49.5 units, under the base 50}}

test size-range-over "a run that needs more than code 127 is over the range" -body {
    set results [dict create high [range_values 127 1.67 126 1.655 0 1]]
    set measured [::lawvce::size::range_units $results $::trim7]
    ::lawvce::size::range_problems $results $measured $::trim7
} -result {{high needs 179.7 units, over the top 177}}

test size-range-step "a step of 2.01 % of the target is too coarse, 1.99 % is not" -body {
    set coarse [dict create a [range_values 10 1.70 11 [expr {1.70 + 0.0201 * 1.71}]]]
    set fine [dict create a [range_values 10 1.70 11 [expr {1.70 + 0.0199 * 1.71}]]]
    list [llength [::lawvce::size::range_problems $coarse [::lawvce::size::range_units $coarse $::trim7] $::trim7]] \
        [llength [::lawvce::size::range_problems $fine [::lawvce::size::range_units $fine $::trim7] $::trim7]]
} -result {1 0}

test size-choose-dac "the unit is rescaled so that 123 codes span the units needed, base two under the lowest" -body {
    # 50 to 160 units at 70 kohm: scale 123 / 110, RREF 78.3 kohm, 55.9 units at the lowest
    set measured [dict create a {50.0 0.017} b {160.0 0.006} c {100.0 0.009}]
    set trim [::lawvce::size::choose_dac $measured $::trim7]
    set scale [expr {[dict get $trim RREF] / 70e3}]
    list [dict get $trim RREF] [dict get $trim base_units] \
        [expr {160 * $scale - [dict get $trim base_units] <= 127}] [expr {50 * $scale - [dict get $trim base_units] >= 0}]
} -result {78300.0 53 1 1}

test size-choose-dac-order "the same runs in another order give the same trim" -body {
    set measured [dict create c {100.0 0.009} b {160.0 0.006} a {50.0 0.017}]
    set trim [::lawvce::size::choose_dac $measured $::trim7]
    list [dict get $trim RREF] [dict get $trim base_units]
} -result {78300.0 53}

test size-choose-dac-bits "a range that 7 bits cannot span at a 2 % step fails" -body {
    set measured [dict create a {50.0 0.02} b {300.0 0.004}]
    ::lawvce::size::choose_dac $measured $::trim7
} -returnCodes error -match glob -result "7 bits cannot cover 50 to 300 units at a step of at most 2 % of the target: the step would be 4.07 %"

test size-trim-target "the target is set by the largest slope, in both orders, floored to 5 uA" -body {
    # 2 mA / 1.14 = 1.75439 mA, 2 mA / 1.13 = 1.76991 mA
    list [::lawvce::size::trim_target {typical 1.13 fast_hot 1.14}] [::lawvce::size::trim_target {fast_hot 1.14 typical 1.13}]
} -result {{0.00175 1.14 fast_hot} {0.00175 1.14 fast_hot}}

test size-trim-target-grid "a target exactly on the grid stays, one just under falls a step" -body {
    list [lindex [::lawvce::size::trim_target [list a [expr {2.0 / 1.75}]]] 0] \
        [lindex [::lawvce::size::trim_target [list a [expr {2.0 / 1.75 + 1e-6}]]] 0]
} -result {0.00175 0.001745}

proc sample_row {corner seed slope vce1} {
    dict create corner $corner seed $seed trim_code 40 trim_ma 1.74 idd_hot_ma [expr {1.74 * $slope}] slope $slope vce1 $vce1 reason ""
}

test size-sample-slopes "the slopes of the samples at both corners reach the target, the steeper at either corner binds" -body {
    set fast_steeper [list [sample_row fast_hot 101 1.15 0.70] [sample_row slow_hot 101 1.14 0.60] [sample_row slow_hot 102 1.13 0.62]]
    set slow_steeper [list [sample_row fast_hot 101 1.14 0.70] [sample_row slow_hot 101 1.15 0.60] [sample_row slow_hot 102 1.13 0.62]]
    lmap rows [list $fast_steeper $slow_steeper] {
        lrange [::lawvce::size::trim_target [dict get [::lawvce::size::sample_figures $rows] slopes]] 1 2
    }
} -result {{1.15 {fast_hot seed 101}} {1.15 {slow_hot seed 101}}}

test size-sample-vce "the VCE1 spread is taken over the slow_hot samples only" -body {
    set rows [list [sample_row fast_hot 101 1.14 0.90] [sample_row slow_hot 101 1.14 0.60] [sample_row slow_hot 102 1.13 0.62]]
    set figures [::lawvce::size::sample_figures $rows]
    format "%.4f %.4f" [dict get $figures spread] [dict get $figures least]
} -result {0.0141 0.6000}

test size-trim-target-none "no slope fails" -body {
    ::lawvce::size::trim_target {}
} -returnCodes error -result {no slope to set the trim target from}

# hand check of the trimmed current

proc check_values {code {shift 0}} {
    set trim {bits 7 target 1.71e-3 base_units 50 RREF 70e3}
    set point [moved N2 11]
    set values [dict get [standin_trim $::target $::bias $trim $point [list check typical {}] x] check]
    dict set values trim_code [expr {$code + $shift}]
    # the legs and the replica carry the current of code, whatever the code printed
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set values leg${bit}_ua [expr {$code & (1 << $bit) ? (1 << $bit) * 0.44 : 0.0}]
    }
    dict set values replica_ua [expr {50 * 0.45 + $code * 0.44}]
    dict set values q1_ua [expr {17 * (50 * 0.45 + $code * 0.44) * 1.01}]
    dict set values q2_ua [expr {11 * (50 * 0.45 + $code * 0.44) * 1.015}]
    return $values
}

test size-hand-check "the replica at code 45 against 50 x 0.45 + 45 x 0.44 uA" -body {
    set hand [::lawvce::size::hand_check [check_values 45] {bits 7 base_units 50} 17 11]
    list [format %.2f [dict get $hand replica_ua]] [format %.3f [dict get $hand error_lsb]] [dict get $hand problems]
} -result {42.30 0.000 {}}

test size-hand-check-bit "a printed code one above or below the current's fails" -body {
    list [llength [dict get [::lawvce::size::hand_check [check_values 45 1] {bits 7 base_units 50} 17 11] problems]] \
        [llength [dict get [::lawvce::size::hand_check [check_values 45 -1] {bits 7 base_units 50} 17 11] problems]]
} -result {1 1}

test size-hand-check-stage "Q2 3.1 % over its emitters times the replica fails" -body {
    set values [check_values 45]
    dict set values q2_ua [expr {11 * [dict get $values replica_ua] * 1.031}]
    dict get [::lawvce::size::hand_check $values {bits 7 base_units 50} 17 11] problems
} -result {{Q2 is 3.10 % off the emitters times the hand replica current}}

# sizing table

test size-devices "the topology: repeated npn13G2 without m=, seven trim legs, Q2 at N2" -body {
    set rows [::lawvce::size::devices [::lawvce::size::sizes $::target $::bias [start] $::trim7]]
    set names [lmap row $rows {dict get $row device}]
    set npn_m 0
    foreach row $rows {
        if {[dict get $row kind] eq "npn13G2" && [string match *m=* [dict get $row parameters]]} {
            incr npn_m
        }
    }
    list [llength $rows] $npn_m [llength [lsearch -all -regexp $names {^MT\d$}]] \
        [lsearch -all -inline -regexp $names {^Q[12]}] [expr {"MBN" in $names}] \
        [dict get [lindex $rows [lsearch $names MW6]] parameters] \
        [join [dict get [lindex $rows [lsearch $names MIN3]] nets]]
} -result {66 0 7 {Q1A Q1B Q2A Q2B} 0 {w=8e-06 l=1.3e-07 ng=1 m=1} {tn3 trim[3] vss vss}}

test size-point-round-trip "the variables and the trim come back from the rows" -body {
    set point [moved RF1 1150 bleed_width 35e-6 N2 13]
    set rows [::lawvce::size::devices [::lawvce::size::sizes $::target $::bias $point $::trim7]]
    set back [::lawvce::size::point_of $rows]
    lmap name {RF1 RL1 bleed_width N2 RL2 RREF base_units bits} {dict get $back $name}
} -result {1150 700 3.5e-05 13 115 7e+04 50 7}

test size-point-missing "rows without Q2 fail" -body {
    set rows [::lawvce::size::devices [::lawvce::size::sizes $::target $::bias [start] $::trim7]]
    ::lawvce::size::point_of [lsearch -all -inline -not -regexp $rows {device Q2}]
} -returnCodes error -result {the sizing table has no N2}

test size-ports "the lna ports end in the trim bits the rows connect, most significant first" -body {
    set rows [::lawvce::size::devices [::lawvce::size::sizes $::target $::bias [start] $::trim7]]
    join [::lawvce::schematic::lna_port_list $rows]
} -result {rfin ipin rfout opin vdd iopin vss iopin trim[6] ipin trim[5] ipin trim[4] ipin trim[3] ipin trim[2] ipin trim[1] ipin trim[0] ipin}

test size-ports-gap "trim bits with a gap fail" -body {
    ::lawvce::schematic::lna_port_list [list [dict create nets {a trim[2] vss vss}] [dict create nets {a trim[0] vss vss}]]
} -returnCodes error -result {trim inputs 0, 2 are not bits 0 to 1}

test size-symbol "the symbol with trim pins netlists in a testbench with the ports in order" -body {
    set rows [::lawvce::size::devices [::lawvce::size::sizes $::target $::bias [start] $::trim7]]
    set folder [makeDirectory symbol]
    set symbol [file join $folder lna.sym]
    ::lawvce::write_file $symbol [::lawvce::schematic::symbol [::lawvce::schematic::lna_port_list $rows]]
    set bench "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append bench "C {[file normalize $symbol]} 0 0 0 0 {name=xdut}\n"
    set pins {-100 0 0 in 100 0 1 out 0 -80 0 supply 0 200 0 ground}
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend pins -100 [expr {40 + 20 * (6 - $bit)}] 0 t$bit
    }
    foreach {x y flip net} $pins {
        append bench "C {lab_pin.sym} $x $y 0 $flip {name=l$net lab=$net}\n"
    }
    set path [file join $folder bench.sch]
    ::lawvce::write_file $path $bench
    set ::env(PDK) ihp-sg13g2
    file mkdir [file join $::env(HOME) .xschem]
    # xschem exits 10 on a top sheet without ports, so the netlist itself is judged
    catch {exec xschem -n -s -q -x --rcfile [file join [::lawvce::kit_root] libs.tech xschem xschemrc] \
        --tcl {set undo_type memory} -o $folder -N bench.spice $path 2>@1}
    regexp -line {^xdut in out supply ground t6 t5 t4 t3 t2 t1 t0 lna$} [::lawvce::read_file [file join $folder bench.spice]]
} -result 1

# decks

test size-deck-corner "the slow_hot deck takes its libraries, temperature and supply from the limits file" -body {
    set rows [::lawvce::size::devices [::lawvce::size::sizes $::target $::bias [start] $::trim7]]
    set lines [split [::lawvce::size::deck sp $::target slow_hot /x/lna.spice $rows $::trim7] \n]
    set corner [::lawvce::limits::corner slow_hot]
    list [expr {".lib cornerMOSlv.lib [dict get $corner mos]" in $lines}] \
        [expr {".lib cornerHBT.lib [dict get $corner hbt]" in $lines}] \
        [expr {".lib cornerRES.lib [dict get $corner res]" in $lines}] \
        [expr {".lib cornerCAP.lib [dict get $corner cap]" in $lines}] \
        [expr {".temp [dict get $corner temp]" in $lines}] \
        [expr {".param vdd=[dict get $corner vdd]" in $lines}] \
        [expr {"xdut rfin rfout vdd 0 trim\[6\] trim\[5\] trim\[4\] trim\[3\] trim\[2\] trim\[1\] trim\[0\] lna" in $lines}] \
        [expr {"etrim0 trim\[0\] 0 vdd 0 0" in $lines}] \
        [expr {"option temp=27" in $lines}] \
        [regexp {@[A-Z_]+@} [join [lrange $lines 2 end] \n]]
} -result {1 1 1 1 1 1 1 1 1 0}

test size-deck-sample "a sample deck takes the mismatch libraries, its seed and the replica's area" -body {
    set rows [::lawvce::size::devices [::lawvce::size::sizes $::target $::bias [start] $::trim7]]
    set text [::lawvce::size::deck trim $::target fast_hot /x/lna.spice $rows $::trim7 {seed 117 replica 0.6}]
    set lines [split $text \n]
    list [expr {".lib cornerMOSlv.lib mos_ff_mismatch" in $lines}] [expr {".lib cornerHBT.lib hbt_bcs_mismatch" in $lines}] \
        [expr {".option seed=117" in $lines}] \
        [llength [lsearch -all -exact $lines {alter @q.xdut.xqr1.qnpn13g2[area] = 0.6}]] \
        [regexp {@[A-Z_]+@} [join [lrange $lines 3 end] \n]]
} -result {1 1 1 2 0}

test size-deck-unknown "an unknown deck fails" -body {
    ::lawvce::size::deck ac $::target typical /x/lna.spice {} $::trim7
} -returnCodes error -result {unknown deck ac}

# search and the neighbourhood with the stand-in

proc size_folder {} {
    set folder [makeDirectory size[incr ::size_count]]
    file delete -force $folder
    file mkdir [file join $folder build lawvce] [file join $folder views]
    file copy [file join $::cases size_bias.csv] [file join $folder build lawvce bias_point.csv]
    return $folder
}

proc search_in {folder} {
    ::lawvce::size::search $::target [file join $folder build] standin [file join $folder views]
}

proc table {path} {
    ::lawvce::choose::read_table $path {}
}

test size-search-peak "the search keeps the peak, rescales the trim and writes its tables to build and views" -body {
    reset_standin
    set ::shape peak
    set folder [size_folder]
    search_in $folder
    set attempts [table [file join $folder views sizing_attempts.csv]]
    set kept [lsearch -all -inline -index 1 -exact [lmap row $attempts {list [dict get $row attempt] [dict get $row verdict]}] kept]
    set trim [::lawvce::size::read_trim [file join $folder views trim.csv]]
    set point [::lawvce::size::point_of [::lawvce::size::read_sizing [file join $folder views sizing.csv]]]
    list [llength $kept] [dict get $point RF1] [dict get $point N2] \
        [dict get $trim bits] [format %.3f [expr {[dict get $trim target] * 1e3}]] [dict get $trim base_units] \
        [dict get $point RREF] [llength [table [file join $folder views sizing_samples.csv]]] \
        [string equal [::lawvce::read_file [file join $folder views trim.csv]] [::lawvce::read_file [file join $folder build lawvce trim.csv]]]
} -result {1 1100 12 7 1.755 53 7.91e+04 60 1}

test size-search-infeasible "with no feasible attempt the least shortfall is kept with its reason, the tables are written" -body {
    reset_standin
    set ::shape peak
    set ::overrides {}
    proc ::short {point figures} {
        set figures [peak $point $figures]
        dict set figures slow_hot vce1 [expr {0.50 + ([dict get $point RL1] == 650 ? 0.01 : 0.0)}]
        return $figures
    }
    set ::shape ::short
    set folder [size_folder]
    search_in $folder
    set attempts [table [file join $folder views sizing_attempts.csv]]
    set rows [lsearch -all -inline -index 1 -exact [lmap row $attempts {list [dict get $row RL1] [dict get $row verdict] [dict get $row reason]}] kept]
    lindex $rows end
} -result {650 kept {no attempt is feasible, so the least shortfall is kept: VCE1 0.51 V under 0.5375 + 0.06 V at slow_hot}}

test size-search-missing "a missing bias point fails and writes nothing" -body {
    reset_standin
    set folder [size_folder]
    file delete [file join $folder build lawvce bias_point.csv]
    list [catch {search_in $folder} message] [string match "*bias_point.csv: cannot be read" $message] \
        [glob -nocomplain -directory [file join $folder views] *] $::calls
} -result {1 1 {} 0}

proc committed_folder {} {
    reset_standin
    set ::shape peak
    set folder [size_folder]
    search_in $folder
    return $folder
}

proc confirm {folder} {
    ::lawvce::size::run $::target [file join $folder build] standin [file join $folder views]
}

test size-confirm-pass "the committed winner beats every neighbour: size writes its three tables" -body {
    set folder [committed_folder]
    foreach name {sizing.csv trim.csv sizing_attempts.csv} {
        file delete [file join $folder build lawvce $name]
    }
    confirm $folder
    set attempts [table [file join $folder build lawvce sizing_attempts.csv]]
    list [llength $attempts] [lsort -unique [lmap row $attempts {dict get $row verdict}]] \
        [string equal [::lawvce::read_file [file join $folder views sizing.csv]] [::lawvce::read_file [file join $folder build lawvce sizing.csv]]] \
        [string equal [::lawvce::read_file [file join $folder views trim.csv]] [::lawvce::read_file [file join $folder build lawvce trim.csv]]]
} -result {11 {neighbour winner} 1 1}

test size-confirm-stale "a neighbour with a larger least margin fails size, named, after the tables are written" -body {
    set folder [committed_folder]
    # RL2 one step up now gives 0.1 dB more on every row at every corner
    set better {}
    foreach corner $::lawvce::size::corners {
        lappend better $corner s21_min_db 16.6 $corner s11_max_db -10.6 $corner nf_max_db 2.9 $corner s22_max_db -8.6
    }
    set ::overrides [dict create [::lawvce::size::point_key [moved RF1 1100 N2 12 RL2 120]] $better]
    list [catch {confirm $folder} message] $message \
        [lsearch -all -inline -exact [lmap row [table [file join $folder build lawvce sizing_attempts.csv]] {dict get $row verdict}] stale]
} -result {1 {neighbour RL2 +5 ohm (a011) beats the committed winner: least margin 0.600 dB against 0.500 dB} stale}

test size-confirm-failed-neighbour "a neighbour that fails to simulate fails size" -body {
    set folder [committed_folder]
    set ::failing [list [::lawvce::size::point_key [moved RF1 1100 N2 12 RL1 650]]]
    list [catch {confirm $folder} message] $message
} -result {1 {neighbour RL1 -50 ohm failed: no convergence}}

test size-confirm-target "a committed trim target the slopes no longer give fails" -body {
    set folder [committed_folder]
    set path [file join $folder views trim.csv]
    set text [string map {1.755 1.760} [::lawvce::read_file $path]]
    ::lawvce::write_file $path $text
    list [catch {confirm $folder} message] [string match {the trim target is 1.755 mA from the slope 1.1390 at fast_hot seed 109, */views/trim.csv has 1.760 mA} $message]
} -result {1 1}

foreach {name file pattern} {
    sizing-missing    {sizing.csv {}}                     "*sizing.csv: cannot be read, run lawvce size first"
    sizing-garbled    {sizing.csv size_sizing_garbled.csv} "*sizing.csv: line 4: 5 fields, the header has 6"
    trim-missing      {trim.csv {}}                       "*trim.csv: cannot be read"
    trim-garbled      {trim.csv size_trim_garbled.csv}    "*trim.csv: target_ma '1.7x' is not valid"
    trim-column       {trim.csv size_trim_column.csv}     "*trim.csv: header 'bits,target_ma,base_units' is not bits,target_ma,base_units,unit_ua"
    samples-missing   {sizing_samples.csv {}}             "*sizing_samples.csv: cannot be read"
    samples-short     {sizing_samples.csv size_samples_short.csv} "*sizing_samples.csv: 29 samples at slow_hot, not 30"
    samples-garbled   {sizing_samples.csv size_samples_garbled.csv} "*sizing_samples.csv: line 6: column slope: 'x' is not a number"
} {
    test size-confirm-$name "a missing or garbled committed table fails size and writes nothing ($name)" -body {
        set folder [committed_folder]
        foreach name {sizing.csv trim.csv sizing_attempts.csv sizing_samples.csv} {
            file delete [file join $folder build lawvce $name]
        }
        lassign $file view case
        file delete [file join $folder views $view]
        if {$case ne ""} {
            file copy [file join $::cases $case] [file join $folder views $view]
        }
        set ::calls 0
        list [catch {confirm $folder} message] [string match $pattern $message] \
            [glob -nocomplain -tails -directory [file join $folder build lawvce] *.csv] $::calls
    } -result {1 1 bias_point.csv 0}
}

foreach {name file pattern} {
    missing   ""                      "*bias_point.csv: cannot be read"
    garbled   size_bias_garbled.csv   "*bias_point.csv: line 3: quote not closed"
    instances size_bias_instances.csv "*bias_point.csv: instances 10 6 do not add up to N 17"
} {
    test size-confirm-bias-$name "a missing or garbled bias point fails size ($name)" -body {
        set folder [committed_folder]
        set path [file join $folder build lawvce bias_point.csv]
        file delete $path
        if {$file ne ""} {
            file copy [file join $::cases $file] $path
        }
        set ::calls 0
        list [catch {confirm $folder} message] [string match $pattern $message] $::calls
    } -result {1 1 0}
}

test size-confirm-other-bias "a committed winner sized for another bias point fails" -body {
    set folder [committed_folder]
    set path [file join $folder build lawvce bias_point.csv]
    ::lawvce::write_file $path [string map {",17," ",16," "10 7" "10 6"} [::lawvce::read_file $path]]
    list [catch {confirm $folder} message] [string match "*does not follow the sizing rules*device Q1A: value '10 of 17 emitters', the rules give '10 of 16 emitters'" $message]
} -result {1 1}

test size-command-missing "lawvce size in an empty folder fails" -body {
    lassign [run_lawvce [list size $::default_target]] code output folder
    list $code [string match "*bias_point.csv: cannot be read*" $output] [file exists [file join $folder build lawvce sizing.csv]]
} -result {1 1 0}

cleanupTests

# plates and grid

test size-cmim-plates "a capacitor just over the largest MIM device takes two plates, one just under takes one" -body {
    # 5625 um2 at 1.5 fF/um2 is 8.4375 pF
    list [::lawvce::size::cmim_plates 8.43e-12] [::lawvce::size::cmim_plates 8.45e-12] [::lawvce::size::cmim_plates 10e-12] [::lawvce::size::cmim_plates 17e-12]
} -result {1 2 2 3}

test size-capacitor-split "a 10 pF capacitor is two 5 pF plates on the grid" -body {
    set row [::lawvce::size::capacitor CX {a b} 10e-12 "rule"]
    list [dict get $row parameters] [dict get $row value] [string match "*2 plates*" [dict get $row rule]]
} -result {{w=5.7735e-05 l=5.7735e-05 m=2} {10 pF} 1}

test size-on-grid "lengths round to the nearest 5 nm" -body {
    list [::lawvce::size::on_grid 5.3242e-6] [::lawvce::size::on_grid 5.3224e-6] [::lawvce::size::on_grid 165.2337e-6]
} -result {5.325e-06 5.32e-06 0.000165235}
