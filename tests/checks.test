source [file join [file dirname [file normalize [info script]]] common.tcl]

# impedances of the direct_27 run the captured output comes from
set ::impedances {{2000.228 1790.9} {2000.228 -1790.9} {50.0 0.0}}

proc checks_path {name} {
    file join $::cases checks_$name
}

proc direct_case {name} {
    set path [checks_path direct_$name.out]
    ::lawvce::checks::direct_factors [::lawvce::read_file $path] $::impedances $path
}

proc card {name} {
    ::lawvce::read_file [checks_path $name.lib]
}

# factor of x dB
proc factor {decibels} {
    expr {10.0 ** ($decibels / 10.0)}
}

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}g $value}
}

# direct NF

test checks-worst-error-largest-first "the largest dB error wins when it comes first" -body {
    format %.4f [::lawvce::checks::worst_error {2.0 2.0 2.0} \
        [list [expr {2.0 * [factor 0.15]}] [expr {2.0 * [factor -0.05]}] [expr {2.0 * [factor 0.1]}]]]
} -result 0.1500

test checks-worst-error-largest-last "the largest dB error wins when it comes last, whatever its sign" -body {
    format %.4f [::lawvce::checks::worst_error {2.0 2.0 2.0} \
        [list [expr {2.0 * [factor 0.05]}] [expr {2.0 * [factor 0.1]}] [expr {2.0 * [factor -0.15]}]]]
} -result 0.1500

test checks-worst-error-lengths "predicted and direct lists of different length, or empty, fail" -body {
    list [catch {::lawvce::checks::worst_error {1.2 1.3 1.4} {1.2 1.3}} message] $message \
        [catch {::lawvce::checks::worst_error {} {}} message] $message
} -result {1 {predicted and direct noise factors do not pair up} 1 {predicted and direct noise factors do not pair up}}

test checks-judge-direct "0.1999 dB passes the 0.2 dB bound and 0.2001 dB fails" -body {
    list [::lawvce::checks::judge_direct 0.1999] [::lawvce::checks::judge_direct 0.2001]
} -result {1 0}

test checks-direct-factors-good "captured s_N densities give F = s^2 / (4 k T0 Rs)" -body {
    # 4 k T0 = 4 * 1.380649e-23 * 290 = 1.60155284e-20 W/Hz
    # s_1: 5.82297e-9^2 = 3.39070e-17, over 1.60155e-20 * 2000.228 = 3.20347e-17, F = 1.05845
    # s_2: 6.0684e-9^2  = 3.68255e-17, over 3.20347e-17, F = 1.14955
    # s_3: 1.56071e-9^2 = 2.43582e-18, over 1.60155e-20 * 50 = 8.00776e-19, F = 3.04182
    rounded [direct_case good]
} -result {1.05845 1.14955 3.04182}

test checks-worst-temperature-first "the greater error wins when its temperature comes first" -body {
    ::lawvce::checks::worst_temperature {27 0.031 70 0.012}
} -result {27 0.031}

test checks-worst-temperature-last "the greater error wins when its temperature comes last" -body {
    ::lawvce::checks::worst_temperature {27 0.012 70 0.031}
} -result {70 0.031}

foreach {name errors pattern} {
    empty   {}               {no direct-NF error to take the worst from}
    garbled {27 0.012 70 x}  {direct-NF error 'x' at 70 degrees C is not a number}
} {
    test checks-worst-temperature-$name "no error or a garbled one fails" -body {
        list [catch {::lawvce::checks::worst_temperature $errors} message] $message
    } -result [list 1 $pattern]
}

foreach {name pattern} {
    error      {*checks_direct_error.out: ngspice error: Error: no such vector inoise_spectrum}
    missing    {*checks_direct_missing.out: no value for s_2}
    nan        {*checks_direct_nan.out: s_2 = 'nan' is not finite}
    duplicate  {*checks_direct_duplicate.out: s_3 printed more than once}
} {
    test checks-direct-factors-$name "direct output with a bad s_N line fails ($name)" -body {
        list [catch {direct_case $name} message] [string match $pattern $message] $message
    } -match glob -result [list 1 1 *]
}

# Yopt

test checks-yopt-margin-least-first "the least neighbour margin is taken when it comes first" -body {
    format %.4f [::lawvce::checks::yopt_margin 1.2 [list [expr {1.2 * [factor -0.005]}] \
        [expr {1.2 * [factor 0.02]}] [expr {1.2 * [factor 0.03]}] [expr {1.2 * [factor 0.001]}]]]
} -result -0.0050

test checks-yopt-margin-least-last "the least neighbour margin is taken when it comes last" -body {
    format %.4f [::lawvce::checks::yopt_margin 1.2 [list [expr {1.2 * [factor 0.03]}] \
        [expr {1.2 * [factor 0.02]}] [expr {1.2 * [factor 0.001]}] [expr {1.2 * [factor -0.005]}]]]
} -result -0.0050

test checks-yopt-margin-empty "no neighbour fails" -body {
    ::lawvce::checks::yopt_margin 1.2 {}
} -returnCodes error -result {no neighbour of Yopt}

test checks-judge-yopt "a neighbour 0.0099 dB under Yopt passes and 0.0101 dB under fails" -body {
    list [::lawvce::checks::judge_yopt -0.0099] [::lawvce::checks::judge_yopt -0.0101]
} -result {1 0}

test checks-judge-bopt-sign "Bopt just under zero passes, zero and just over fail" -body {
    lmap bopt {-1e-9 0 1e-9 -2.482e-4} {::lawvce::checks::judge_bopt_sign $bopt}
} -result {1 0 0 1}

test checks-judge-bopt-sign-garbled "a Bopt that is not a number fails" -body {
    list [catch {::lawvce::checks::judge_bopt_sign -2.48e-4x} message] $message
} -result {1 {Bopt '-2.48e-4x' is not a number}}

# hand calculation and scaling

test checks-judge-ratio "ratios inside factor 1.3 pass, just outside, zero and negative fail" -body {
    lmap ratio [list 1.29 1.31 [expr {1.0 / 1.29}] [expr {1.0 / 1.31}] 0 -1.0 [expr {-1.0 / 1.29}]] {
        ::lawvce::checks::judge_ratio $ratio 1.3
    }
} -result {1 0 1 0 0 0 0}

test checks-judge-scaling "deviations of 1.99 % pass and 2.01 % fail in both signs" -body {
    lmap deviation {0.0199 -0.0199 0.0201 -0.0201} {
        ::lawvce::checks::judge_scaling $deviation
    }
} -result {1 1 0 0}

test checks-card-value "rbx, rbi, re and nf of npn13G2 at Nx = 4, with vbic_ factors at 1" -body {
    set text [card card]
    lmap name {rbx rbi re nf} {::lawvce::checks::card_value $text $name 4}
} -result {10.0 20.0 8.0 1.02}

test checks-card-value-order "npn13G2 is read, not npn13G2l, in either order on the card" -body {
    list [::lawvce::checks::card_value [card card] rbx 4] \
        [::lawvce::checks::card_value [card card_reversed] rbx 4]
} -result {10.0 10.0}

test checks-card-value-nx "(4/Nx) scales as a real ratio for Nx = 3 and Nx = 8" -body {
    # 10 * (4/3)^0.95 = 13.1429 and 10 * (4/8)^0.95 = 5.17632
    rounded [lmap emitters {3 8} {::lawvce::checks::card_value [card card] rbx $emitters}]
} -result {13.1429 5.17632}

test checks-card-value-no-subckt "a card holding only npn13G2l fails" -body {
    ::lawvce::checks::card_value [card card_other] rbx 4
} -returnCodes error -result {model card has no npn13G2 subcircuit}

test checks-card-value-missing-name "a name the npn13G2 card does not hold fails" -body {
    ::lawvce::checks::card_value [card card] rcx 4
} -returnCodes error -result {model card has no rcx for npn13G2}

test checks-card-value-formula "a formula with a parameter the reader does not know (temper) fails" -body {
    ::lawvce::checks::card_value [card card] tf 4
} -returnCodes error -result {cannot evaluate tf = 2.00E-13*1.0*((temper+273)/300)**0.7}

test checks-hand-figures "rb, re, gm, beta, Rn and Fmin - 1 of a made-up point, worked by hand" -body {
    # VT = k T / q = 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.8649 mV
    # gm = IC / (nf VT) = 1e-3 / (1.02 * 25.8649e-3) = 37.9043 mS
    # beta = IC / IB = 1e-3 / 1e-5 = 100
    # rb = rbx + rbi = 10 + 20 = 30 ohm, re = 8 ohm
    # Rn = rb + re + 1 / (2 gm) = 30 + 8 + 13.1911 = 51.1911 ohm
    # Fmin - 1 = 1 / beta + sqrt((1 + 2 gm rb) / beta) = 0.01 + sqrt(3.27426 / 100) = 0.190949
    set hand [::lawvce::checks::hand_figures [card card] 4 {IC 1e-3 IB 1e-5}]
    rounded [lmap name {rb re gm beta rn_hand fmin_hand} {dict get $hand $name}]
} -result {30 8 0.0379043 100 51.1911 0.190949}

# extracted cell

proc cell {fmin ropt} {
    dict create Fmin_dB $fmin Ropt $ropt Xopt 1790.0 Rn 102.0
}

test checks-cell-changes "Fmin change in dB and relative Ropt change, each direction" -body {
    lmap extracted [list [cell 0.2567 1900.0] [cell 0.2367 2100.0]] {
        set changes [::lawvce::checks::cell_changes [cell 0.2467 2000.0] $extracted]
        list [format %.4f [dict get $changes fmin_change_db]] [format %.4f [dict get $changes ropt_change]]
    }
} -result {{0.0100 -0.0500} {-0.0100 0.0500}}

foreach {name schematic extracted pattern} [list \
    no-fmin   [dict create Ropt 2000.0]   [cell 0.25 1900.0] {schematic cell has no Fmin_dB} \
    garbled   [cell 0.25 2000.0]          [cell 0.25x 1900.0] {extracted cell has no Fmin_dB} \
    zero-ropt [cell 0.25 0]               [cell 0.25 1900.0] {schematic cell has Ropt 0, not positive} \
] {
    test checks-cell-changes-$name "a missing, garbled or zero figure fails" -body {
        list [catch {::lawvce::checks::cell_changes $schematic $extracted} message] $message
    } -result [list 1 $pattern]
}

test checks-judge-fmin-change "Fmin changes of 0.0099 dB pass and 0.0101 dB fail, up and down" -body {
    lmap change {0.0099 -0.0099 0.0101 -0.0101} {::lawvce::checks::judge_fmin_change $change}
} -result {1 1 0 0}

test checks-judge-ropt-change "Ropt changes of 4.99 % pass and 5.01 % fail, up and down" -body {
    lmap change {0.0499 -0.0499 0.0501 -0.0501} {::lawvce::checks::judge_ropt_change $change}
} -result {1 1 0 0}

# extract stands in for ngspice: each view and frequency gets its own Fmin and
# Ropt; returns whether the check passed and the FAIL lines it printed
proc extracted_case {figures {misses none}} {
    set build [makeDirectory extracted[incr ::extracted_count]]
    file delete -force $build
    file mkdir [file join $build extracted] [file join $build netlist]
    file copy [checks_path cell.spice] [file join $build netlist npn_cell.spice]
    file copy [checks_path cell.spice] [file join $build extracted npn_cell.spice]
    set ::extracted_figures $figures
    rename ::lawvce::checks::extract ::extracted_saved
    proc ::lawvce::checks::extract {target density voltage frequency options folder {need_gain 1}} {
        set view [expr {[string match */extracted/npn_cell.spice [dict get $options netlist]] ? "extracted" : "schematic"}]
        lassign [dict get $::extracted_figures $view [format %g $frequency]] fmin ropt
        cell $fmin $ropt
    }
    set ::extracted_printed {}
    proc ::lawvce::checks::puts {line} {
        lappend ::extracted_printed $line
    }
    set code [catch {
        set passed [::lawvce::checks::extracted [::lawvce::target::read $::default_target] $build \
            [checks_path misses_$misses]]
    } output]
    rename ::lawvce::checks::puts {}
    rename ::lawvce::checks::extract {}
    rename ::extracted_saved ::lawvce::checks::extract
    if {$code} {
        return "error: $output"
    }
    list $passed [lsearch -all -inline $::extracted_printed FAIL*]
}

proc extracted_figures {fmin ropt} {
    dict create \
        schematic {1.8e+09 {0.2336 2727.0} 2.7e+09 {0.2467 2000.0} 3.6e+09 {0.2638 1502.0}} \
        extracted [list 1.8e+09 {0.2336 2727.0} 2.7e+09 [list $fmin $ropt] 3.6e+09 {0.2638 1502.0}]
}

foreach {name fmin ropt result} {
    inside      0.2467 2000.0  {1 {}}
    fmin-edge   0.2566 1900.4  {1 {}}
    fmin-up     0.2569 2000.0  {0 {{FAIL fmin_change_db}}}
    fmin-down   0.2365 2000.0  {0 {{FAIL fmin_change_db}}}
    ropt-up     0.2467 2100.4  {0 {{FAIL ropt_change}}}
    ropt-down   0.2467 1899.6  {0 {{FAIL ropt_change}}}
    both        0.2569 1899.6  {0 {{FAIL fmin_change_db} {FAIL ropt_change}}}
} {
    test checks-extracted-$name "the check point at 2.7 GHz is judged on Fmin and Ropt ($name)" -body {
        extracted_case [extracted_figures $fmin $ropt]
    } -result $result
}

test checks-extracted-other-frequency "a change at a band edge is printed and not judged" -body {
    set figures [extracted_figures 0.2467 2000.0]
    dict set figures extracted 3.6e+09 {0.2638 1300.0}
    list [extracted_case $figures] [lsearch -inline $::extracted_printed ropt_change_3.6g*]
} -result {{1 {}} {ropt_change_3.6g = -0.1345}}

test checks-extracted-missing "a missing extracted netlist fails the check" -setup {
    set build [makeDirectory extracted_missing]
} -body {
    list [catch {::lawvce::checks::extracted [::lawvce::target::read $::default_target] $build \
        [checks_path misses_none]} message] \
        [string match "no extracted cell at */extracted/npn_cell.spice (signoff extract signoff/lna.toml npn_cell)" $message]
} -cleanup {
    removeDirectory extracted_missing
} -result {1 1}

test checks-extracted-command "lawvce check-extracted without an extracted netlist exits 1 and says FAIL" -body {
    lassign [run_lawvce [list check-extracted $::default_target]] code output
    list $code [string match "FAIL extracted: no extracted cell at build/extracted/npn_cell.spice*" $output] \
        [string match "*lawvce check-extracted: noise checks failed: extracted*" $output]
} -result {1 1 1}

test checks-extracted-garbled "an extracted netlist cut off in its middle fails in ngspice" -setup {
    set build [makeDirectory extracted_garbled]
    file mkdir [file join $build extracted] [file join $build netlist]
    file copy -force [checks_path cell.spice] [file join $build netlist npn_cell.spice]
    file copy -force [checks_path extracted_garbled.spice] [file join $build extracted npn_cell.spice]
} -body {
    list [catch {::lawvce::checks::extracted [::lawvce::target::read $::default_target] $build \
        [checks_path misses_none]} message] $message
} -cleanup {
    removeDirectory extracted_garbled
} -match glob -result {1 {J 1.0 in */lawvce/checks/extracted_1.8: status sim_error *ngspice stopped with exit code 1*}}

# listed misses

test checks-read-misses "names and reasons as written, blank and comment lines skipped, other names kept" -body {
    ::lawvce::read_misses [checks_path misses_good]
} -result {check-extracted:fmin {{braces} and "quotes" stay as written} choose-floor-bad-high {a test case of another file}}

test checks-read-misses-none "a missing misses file lists nothing" -body {
    ::lawvce::read_misses [checks_path misses_none]
} -result {}

foreach {name pattern} {
    garbled {*checks_misses_garbled line 2: 'check-extracted:ropt' is not a name followed by a reason}
    twice   {*checks_misses_twice line 3: check-extracted:ropt is listed twice}
} {
    test checks-read-misses-$name "a misses line without a reason, or a name listed twice, fails" -body {
        list [catch {::lawvce::read_misses [checks_path misses_$name]} message] $message
    } -match glob -result [list 1 $pattern]
}

proc listed_case {results misses} {
    set ::extracted_printed {}
    proc ::lawvce::checks::puts {line} {
        lappend ::extracted_printed $line
    }
    set code [catch {::lawvce::checks::judge_listed check-extracted $results $misses} passed]
    rename ::lawvce::checks::puts {}
    list $code $passed $::extracted_printed
}

foreach {name results misses result} {
    unmet-listed   {fmin 1 ropt 0} {check-extracted:ropt {base wiring}}
                   {0 1 {{known miss: check-extracted:ropt: base wiring}}}
    unmet-unlisted {fmin 1 ropt 0} {choose-floor-bad-high {another file}}
                   {0 0 {}}
    both-listed    {fmin 0 ropt 0} {check-extracted:ropt {base wiring} check-extracted:fmin loss}
                   {0 1 {{known miss: check-extracted:fmin: loss} {known miss: check-extracted:ropt: base wiring}}}
    one-listed     {fmin 0 ropt 0} {check-extracted:ropt {base wiring}}
                   {0 0 {{known miss: check-extracted:ropt: base wiring}}}
    met-listed     {fmin 1 ropt 1} {check-extracted:ropt {base wiring}}
                   {0 0 {{FAIL check-extracted:ropt: met, but listed in tests/misses}}}
    no-such-item   {fmin 1 ropt 1} {check-extracted:gain {no such item}}
                   {0 0 {{FAIL check-extracted:gain: listed in tests/misses, but check-extracted has no such item}}}
    all-met        {fmin 1 ropt 1} {}
                   {0 1 {}}
    nothing-judged {} {}
                   {1 {check-extracted judged no item} {}}
} {
    test checks-judge-listed-$name "failing items pass only when listed, and listed items must fail ($name)" -body {
        listed_case $results $misses
    } -result $result
}

test checks-extracted-listed "an Ropt past its bound and listed prints FAIL and the known miss, and passes" -body {
    list [extracted_case [extracted_figures 0.2467 1899.6] ropt] \
        [lsearch -inline $::extracted_printed "known miss:*"]
} -result {{1 {{FAIL ropt_change}}} {known miss: check-extracted:ropt: base wiring lowers Ropt past 5 %}}

test checks-extracted-listed-met "a listed Ropt within its bound fails the check" -body {
    extracted_case [extracted_figures 0.2467 2000.0] ropt
} -result {0 {{FAIL check-extracted:ropt: met, but listed in tests/misses}}}

test checks-extracted-listed-other "a miss listed for Ropt does not cover Fmin" -body {
    extracted_case [extracted_figures 0.2569 1899.6] ropt
} -result {0 {{FAIL fmin_change_db} {FAIL ropt_change}}}

# the command on ngspice, with the cell of the first layout as the extracted one
proc extracted_command {extracted misses} {
    set files [list build/netlist/npn_cell.spice [checks_path cell.spice] \
                   build/extracted/npn_cell.spice [checks_path $extracted]]
    if {$misses ne ""} {
        lappend files tests/misses [checks_path misses_$misses]
    }
    lassign [run_lawvce [list check-extracted $::default_target] $files] code output
    list $code [regexp -all -line -inline {^(?:FAIL|known miss:|lawvce check-extracted:) .*$} $output]
}

test checks-extracted-command-listed "unmet and listed: exit 0, FAIL and known miss printed" -body {
    extracted_command extracted_wire.spice ropt
} -result {0 {{FAIL ropt_change} {known miss: check-extracted:ropt: base wiring lowers Ropt past 5 %}}}

test checks-extracted-command-unlisted "unmet and not listed: exit 1" -body {
    extracted_command extracted_wire.spice other
} -result {1 {{FAIL ropt_change} {lawvce check-extracted: noise checks failed: extracted}}}

test checks-extracted-command-no-misses "unmet with no misses file: exit 1" -body {
    extracted_command extracted_wire.spice ""
} -result {1 {{FAIL ropt_change} {lawvce check-extracted: noise checks failed: extracted}}}

test checks-extracted-command-stale "listed but met: exit 1" -body {
    extracted_command cell.spice ropt
} -result {1 {{FAIL check-extracted:ropt: met, but listed in tests/misses} {lawvce check-extracted: noise checks failed: extracted}}}

test checks-extracted-command-garbled-misses "a garbled misses line: exit 1 before any run" -body {
    extracted_command extracted_wire.spice garbled
} -result {1 {{FAIL extracted: tests/misses line 2: 'check-extracted:ropt' is not a name followed by a reason} {lawvce check-extracted: noise checks failed: extracted}}}

cleanupTests
