source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::noise_test {
    variable q [expr {4 * 1.380649e-23 * 290.0}]

    # made-up spectra and Y parameters, Bcor negative in both
    variable hand {
        Sv 3.2e-19 Si 4.0e-23 C {1.0e-21 -2.0e-21}
        Y {{2e-3 5e-3} {-1e-5 -2e-4} {0.08 -0.03} {1e-4 6e-4}}
    }
    variable inductive {
        Sv 1.6e-18 Si 1.6e-25 C {1.6e-23 -4.4e-22}
        Y {{1e-4 1.2e-3} {0 -2e-5} {0.03 -0.01} {5e-5 2e-4}}
    }
}

proc ::noise_test::extract {case} {
    dict with case {}
    ::lawvce::noise::parameters $Sv $Si $C $Y
}

proc ::noise_test::near {value expected {relative 2e-5}} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $relative * abs($expected)}
}

# noise factor straight from (A.1) expanded, so that no relation of the package is used
proc ::noise_test::direct_factor {Sv Si C Ys} {
    variable q
    lassign $C cr ci
    lassign $Ys g b
    expr {1.0 + ($Si + $Sv * ($g * $g + $b * $b) - 2.0 * ($cr * $g + $ci * $b)) / ($q * $g)}
}

# |en - in Zs|^2 + Su |Zs|^2 for a correlated current in and an uncorrelated density Su
proc ::noise_test::source_density {en in uncorrelated Zs} {
    lassign $en er ei
    lassign $in ir ii
    lassign $Zs r x
    set real [expr {$er - ($ir * $r - $ii * $x)}]
    set imaginary [expr {$ei - ($ir * $x + $ii * $r)}]
    expr {$real * $real + $imaginary * $imaginary + $uncorrelated * ($r * $r + $x * $x)}
}

proc ::noise_test::decibels {value} {
    expr {10.0 * log10($value)}
}

# complex arithmetic

test noise-complex "sum, difference, product, quotient, conjugate and magnitude" -body {
    namespace eval ::lawvce::noise {
        list [cadd {1 2} {3 -5}] [csub {1 2} {3 -5}] [cmul {1 2} {3 -5}] \
            [cdiv {13 1} {3 -5}] [cdiv {1 0} {2 0}] [cconj {1 2}] [cabs2 {3 -4}]
    }
} -result {{4 -3} {-2 7} {13 1} {1.0 2.0} {0.5 0.0} {1.0 -2} 25.0}

test noise-complex-divide-zero "dividing by zero fails" -body {
    ::lawvce::noise::cdiv {1 0} {0 0}
} -returnCodes error -result {complex division by zero}

# termination solve

foreach {sign in} {positive {2e-13 4e-13} negative {2e-13 -4e-13}} {
    test noise-terminations-$sign "C is recovered from the four terminations, Bcor $sign" -body {
        set en {3e-10 1e-10}
        set uncorrelated 1e-25
        set Sv [::noise_test::source_density $en $in $uncorrelated {0 0}]
        set Si [expr {[::lawvce::noise::cabs2 $in] + $uncorrelated}]
        set S_R0 [::noise_test::source_density $en $in $uncorrelated {50 0}]
        set S_X0 [::noise_test::source_density $en $in $uncorrelated {0 50}]
        lassign [::lawvce::noise::solve_terminations $Sv $Si $S_R0 50 $S_X0 50] real imaginary
        lassign [::lawvce::noise::cmul [::lawvce::noise::cconj $en] $in] expected_real expected_imaginary
        set Bcor [dict get [::lawvce::noise::parameters $Sv $Si [list $real $imaginary] \
            [dict get $::noise_test::hand Y]] Bcor]
        list [::noise_test::near $real $expected_real 1e-9] \
            [::noise_test::near $imaginary $expected_imaginary 1e-9] \
            [expr {$Bcor > 0 ? "positive" : "negative"}]
    } -result [list 1 1 $sign]
}

foreach {name arguments message} {
    not_number {1e-19 3e-25 abc 50 1e-19 50} {S_R0 is not a finite number}
    empty      {1e-19 3e-25 1e-19 "" 1e-19 50} {R0 is not a finite number}
    nan        {NaN 3e-25 1e-19 50 1e-19 50} {Sv is not a finite number}
    zero_r0    {1e-19 3e-25 1e-19 0 1e-19 50} {R0 must be positive}
    zero_x0    {1e-19 3e-25 1e-19 50 1e-19 0} {X0 must not be zero}
} {
    test noise-terminations-$name "a bad termination input fails ($name)" -body {
        ::lawvce::noise::solve_terminations {*}$arguments
    } -returnCodes error -result $message
}

# hand-worked point
# expected values were computed with python3 complex arithmetic from (A.1) to (A.3), 6 significant figures

test noise-hand-parameters "every figure of a point with Bcor not zero" -body {
    set result [::noise_test::extract $::noise_test::hand]
    set matches {}
    foreach {key expected} {
        Rn 19.9806 Gn 0.00249758 Gcor 0.003125 Bcor -0.00625 Gopt 0.00927025 Bopt -0.00625
        Ropt 74.162 Xopt 50 Fmin_dB 0.953687 Ga_dB 29.8612 M 0.245825
    } {
        lappend matches $key [::noise_test::near [dict get $result $key] $expected]
    }
    list [dict get $result status] [dict get $result reason] {*}$matches
} -result {ok {} Rn 1 Gn 1 Gcor 1 Bcor 1 Gopt 1 Bopt 1 Ropt 1 Xopt 1 Fmin_dB 1 Ga_dB 1 M 1}

test noise-hand-figure "F at 50 ohm and at 30+j20 ohm" -body {
    set result [::noise_test::extract $::noise_test::hand]
    list [::noise_test::near [::lawvce::noise::figure $result {0.02 0}] 1.39961] \
        [::noise_test::near [::lawvce::noise::figure_db $result {0.02 0}] 1.46008] \
        [::noise_test::near [::lawvce::noise::figure_db $result \
            [::lawvce::noise::cdiv {1 0} {30 20}]] 1.71102]
} -result {1 1 1}

test noise-hand-gain "Ga at 50 ohm and at 30+j20 ohm" -body {
    set Y [dict get $::noise_test::hand Y]
    list [::noise_test::near [::lawvce::noise::available_gain $Y {0.02 0}] 523.297] \
        [::noise_test::near [::lawvce::noise::available_gain $Y \
            [::lawvce::noise::cdiv {1 0} {30 20}]] 2075.83]
} -result {1 1}

# optimum source

foreach name {hand inductive} {
    test noise-yopt-$name "direct F equals Fmin at Yopt and rises 10 % away in G and B" -body {
        set case [set ::noise_test::$name]
        set result [::noise_test::extract $case]
        set g [dict get $result Gopt]
        set b [dict get $result Bopt]
        set factor [::noise_test::direct_factor [dict get $case Sv] [dict get $case Si] [dict get $case C] \
            [list $g $b]]
        set fmin [expr {pow(10, [dict get $result Fmin_dB] / 10.0)}]
        set rises {}
        foreach admittance [list [list [expr {0.9 * $g}] $b] [list [expr {1.1 * $g}] $b] \
                [list $g [expr {0.9 * $b}]] [list $g [expr {1.1 * $b}]]] {
            set neighbour [::noise_test::direct_factor [dict get $case Sv] [dict get $case Si] \
                [dict get $case C] $admittance]
            lappend rises [expr {$neighbour > $factor}]
        }
        list [::noise_test::near $factor $fmin 1e-9] \
            [::noise_test::near [::lawvce::noise::figure $result [list $g $b]] $fmin 1e-9] {*}$rises
    } -result {1 1 1 1 1 1}
}

test noise-r1-inductive-source "Bcor < 0 gives Bopt < 0 and the reversed signs move Yopt" -body {
    dict with ::noise_test::inductive {}
    set en [list [expr {sqrt($Sv)}] 0.0]
    set in [::lawvce::noise::cdiv $C [::lawvce::noise::cconj $en]]
    set uncorrelated [expr {$Si - [::lawvce::noise::cabs2 $in]}]
    set S_R0 [::noise_test::source_density $en $in $uncorrelated {50 0}]
    set S_X0 [::noise_test::source_density $en $in $uncorrelated {0 50}]
    set correlation [::lawvce::noise::solve_terminations $Sv $Si $S_R0 50 $S_X0 50]
    set right [::lawvce::noise::parameters $Sv $Si $correlation $Y]

    # with both correlation terms of the terminations reversed the same densities solve to -C
    set reversed [::lawvce::noise::parameters $Sv $Si [::lawvce::noise::csub {0 0} $correlation] $Y]
    set moved [::noise_test::decibels [::noise_test::direct_factor $Sv $Si $C \
        [list [dict get $reversed Gopt] [dict get $reversed Bopt]]]]
    list [expr {[dict get $right Bopt] < 0}] [expr {[dict get $right Xopt] > 0}] \
        [::noise_test::near [dict get $right Ropt] 1561.25 1e-4] \
        [::noise_test::near [dict get $right Xopt] 2750 1e-4] \
        [expr {[dict get $reversed Bopt] > 0}] \
        [expr {$moved - [dict get $right Fmin_dB] > 0.5}]
} -result {1 1 1 1 1 1}

# invalid points

proc ::noise_test::empty_figures {result keys} {
    set found {}
    foreach key $keys {
        if {[dict get $result $key] eq ""} {
            lappend found $key
        }
    }
    return $found
}

set ::noise_test::flat_y {{0.01 0} {0 0} {0.02 0} {0.01 0}}
set ::noise_test::steep_y {{1e-3 1e-2} {0 0} {0.1 0} {1e-3 0}}

test noise-gopt-imaginary "Gn/Rn < Bcor^2 is invalid with the reason and no Yopt" -body {
    set result [::lawvce::noise::parameters 1e-18 1e-23 {0 -1e-20} $::noise_test::steep_y]
    list [dict get $result status] [dict get $result reason] \
        [::noise_test::empty_figures $result {Rn Gn Gcor Bcor Gopt Ropt Xopt Fmin_dB Ga_dB M}]
} -result {invalid {Gn/Rn < Bcor^2 (Gopt imaginary)} {Gopt Ropt Xopt Fmin_dB Ga_dB M}}

test noise-gopt-just-below "Gn/Rn one part in a million under Bcor^2 is invalid" -body {
    set result [::lawvce::noise::parameters 1e-18 [expr {1e-22 * (1 - 1e-6)}] {0 -1e-20} \
        $::noise_test::steep_y]
    list [dict get $result status] [dict get $result reason] [dict get $result Gopt]
} -result {invalid {Gn/Rn < Bcor^2 (Gopt imaginary)} {}}

test noise-gopt-just-above "Gn/Rn one part in a million over Bcor^2 is valid" -body {
    set result [::lawvce::noise::parameters 1e-18 [expr {1e-22 * (1 + 1e-6)}] {0 -1e-20} \
        $::noise_test::steep_y]
    list [dict get $result status] [::noise_test::near [dict get $result Gopt] 1e-5 1e-6]
} -result {ok 1}

test noise-ga-low "Ga of 0.25 is invalid with the reason and no M" -body {
    set result [::lawvce::noise::parameters 1.6e-19 1.6e-23 {0 0} {{0.01 0} {0 0} {0.01 0} {0.01 0}}]
    list [dict get $result status] [dict get $result reason] [dict get $result M] \
        [::noise_test::near [dict get $result Ga_dB] -6.0206 1e-5]
} -result {invalid {Ga <= 1 at Yopt (M undefined)} {} 1}

# Ga is 2500 |y21|^2 at Yopt = 0.01 S with the flat Y
foreach {name scale status} {
    just-below 0.999999 invalid
    just-above 1.000001 ok
} {
    test noise-ga-$name "Ga at 1 -+ 2e-6 gives $status" -body {
        set Y [lreplace $::noise_test::flat_y 2 2 [list [expr {0.02 * $scale}] 0]]
        set result [::lawvce::noise::parameters 1.6e-19 1.6e-23 {0 0} $Y]
        set gain [expr {pow(10, [dict get $result Ga_dB] / 10.0)}]
        list [dict get $result status] [::noise_test::near $gain [expr {$scale * $scale}] 1e-9] \
            [expr {[dict get $result M] eq ""}]
    } -result [list $status 1 [expr {$status eq "invalid"}]]
}

test noise-ga-undefined "a zero output conductance leaves Ga undefined and the point invalid" -body {
    set result [::lawvce::noise::parameters 1.6e-19 1.6e-23 {0 0} {{0.01 0} {0 0} {0.02 0} {0 1e-3}}]
    list [dict get $result status] [dict get $result reason] \
        [::noise_test::empty_figures $result {Ga_dB M}]
} -result {invalid {Ga at Yopt undefined (zero denominator)} {Ga_dB M}}

test noise-fmin-below-one "a correlation larger than the spectra allow is invalid" -body {
    set result [::lawvce::noise::parameters 1e-18 1e-22 {5e-20 0} $::noise_test::steep_y]
    list [dict get $result status] [dict get $result reason] \
        [::noise_test::empty_figures $result {Fmin_dB Ga_dB M}]
} -result {invalid {Fmin < 1 (|C|^2 > Sv Si)} {Fmin_dB Ga_dB M}}

# garbled input

foreach {name Sv Si C Y reason} [list \
    sv_word      abc     4e-23  {1e-21 -2e-21} $::noise_test::flat_y {Sv is not a finite number} \
    sv_empty     {}      4e-23  {1e-21 -2e-21} $::noise_test::flat_y {Sv is not a finite number} \
    si_nan       3.2e-19 NaN    {1e-21 -2e-21} $::noise_test::flat_y {Si is not a finite number} \
    si_inf       3.2e-19 Inf    {1e-21 -2e-21} $::noise_test::flat_y {Si is not a finite number} \
    c_short      3.2e-19 4e-23  {1e-21}        $::noise_test::flat_y {C is not a complex number of two finite parts} \
    c_word       3.2e-19 4e-23  {1e-21 x}      $::noise_test::flat_y {C is not a complex number of two finite parts} \
    c_unbalanced 3.2e-19 4e-23  "\{1e-21"      $::noise_test::flat_y {C is not a complex number of two finite parts} \
    y_three      3.2e-19 4e-23  {1e-21 -2e-21} [lrange $::noise_test::flat_y 0 2] {Y is not a list of y11 y12 y21 y22} \
    y21_short    3.2e-19 4e-23  {1e-21 -2e-21} {{0.01 0} {0 0} {0.02} {0.01 0}} {y21 is not a complex number of two finite parts} \
    sv_zero      0       4e-23  {1e-21 -2e-21} $::noise_test::flat_y {Sv <= 0} \
    sv_negative  -3.2e-19 4e-23 {1e-21 -2e-21} $::noise_test::flat_y {Sv <= 0} \
    si_negative  3.2e-19 -4e-23 {1e-21 -2e-21} $::noise_test::flat_y {Si < 0} \
] {
    test noise-garbled-$name "a garbled input gives an invalid point and no number ($name)" -body {
        set result [::lawvce::noise::parameters $Sv $Si $C $Y]
        set numbers {}
        dict for {key value} $result {
            if {$key ni {status reason} && $value ne ""} {
                lappend numbers $key
            }
        }
        list [dict get $result status] [dict get $result reason] $numbers [dict size $result]
    } -result [list invalid $reason {} 13]
}

foreach {name arguments message} {
    missing_gn  {{Rn 20 Gcor 0 Bcor 0} {0.02 0}}       {Gn missing from the noise parameters}
    empty_rn    {{Rn {} Gn 0.002 Gcor 0 Bcor 0} {0.02 0}} {Rn is not a finite number}
    short_ys    {{Rn 20 Gn 0.002 Gcor 0 Bcor 0} {0.02}} {Ys is not a complex number of two finite parts}
    zero_gs     {{Rn 20 Gn 0.002 Gcor 0 Bcor 0} {0 0.01}} {source conductance 0 is not positive}
} {
    test noise-figure-$name "a bad figure input fails ($name)" -body {
        ::lawvce::noise::figure {*}$arguments
    } -returnCodes error -result $message
}

foreach {name Y Ys message} {
    y_word    {{2e-3 5e-3} {0 0} {a b} {1e-4 0}} {0.02 0} {y21 is not a complex number of two finite parts}
    ys_empty  {{2e-3 5e-3} {0 0} {0.08 0} {1e-4 0}} {} {Ys is not a complex number of two finite parts}
    zero_input {{-0.02 0} {0 0} {0.08 0} {1e-4 0}} {0.02 0} {available gain undefined: y11 + Ys is zero}
} {
    test noise-gain-$name "a bad gain input fails ($name)" -body {
        ::lawvce::noise::available_gain $Y $Ys
    } -returnCodes error -result $message
}

# worst of a list

test noise-worst-rising "the greater value wins when it comes last" -body {
    dict get [::lawvce::noise::worst {{J 1 M 0.3} {J 2 M 0.5}} M] J
} -result 2

test noise-worst-falling "the greater value wins when it comes first" -body {
    dict get [::lawvce::noise::worst {{J 2 M 0.5} {J 1 M 0.3}} M] J
} -result 2

test noise-worst-tie "a tie keeps the first row" -body {
    dict get [::lawvce::noise::worst {{J 1 M 0.5} {J 2 M 0.5} {J 3 M 0.2}} M] J
} -result 1

test noise-worst-single "a single row is its own worst" -body {
    ::lawvce::noise::worst {{J 1 M -0.1}} M
} -result {J 1 M -0.1}

test noise-worst-empty "an empty list fails" -body {
    ::lawvce::noise::worst {} M
} -returnCodes error -result {no rows to take the worst M from}

test noise-worst-not-number "an empty or non-numeric value fails" -body {
    list [catch {::lawvce::noise::worst {{J 1 M 0.3} {J 2 M {}}} M} message] $message \
        [catch {::lawvce::noise::worst {{J 1 M high} {J 2 M 0.5}} M} message] $message
} -result {1 {M '' is not a finite number} 1 {M 'high' is not a finite number}}

test noise-worst-missing-key "a row without the key fails" -body {
    ::lawvce::noise::worst {{J 1 M 0.3} {J 2}} M
} -returnCodes error -result {row has no M: J 2}

cleanupTests
