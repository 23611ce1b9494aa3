source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::trim [::lawvce::trim::table [file join $::cases benches_trim.csv]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# hand gain solve

test lna-checks-s21-series "a 50 ohm resistor between the ports gives 2 Z0 / (2 Z0 + R)" -body {
    # S21 = 100 / 150 = 0.6667, 20 log10 = -3.5218 dB
    set gain [::lawvce::lna_checks::s21 [list {rfin rfout {0.02 0.0}}] rfin rfout]
    near $gain -3.5218 1e-3
} -result 1

test lna-checks-s21-transconductance "a 0.1 S source from rfin to rfout gives |S21| = 2 gm Z0" -body {
    # the open input takes the full 1 V of the source, Vout = -gm 1 V 50 ohm
    # = -5 V, S21 = 2 Vout / 1 V = -10, 20 dB
    set gain [::lawvce::lna_checks::s21 [list {transconductance rfout vss rfin vss 0.1}] rfin rfout]
    near $gain 20.0 1e-3
} -result 1

test lna-checks-s21-matched-input "the same source behind a 50 ohm input resistor" -body {
    # Vin = 0.5 V, Vout = -2.5 V, S21 = -5, 13.979 dB
    set gain [::lawvce::lna_checks::s21 [list {transconductance rfout vss rfin vss 0.1} {rfin vss {0.02 0.0}}] rfin rfout]
    near $gain 13.9794 1e-3
} -result 1

test lna-checks-s21-capacitor "a 1 pF series capacitor at 2.7 GHz" -body {
    # Z = 1 / (j 2 pi 2.7e9 1e-12) = -j58.95 ohm, S21 = 100 / (100 - j58.95),
    # |S21| = 100 / 116.08 = 0.8615, -1.295 dB
    set rows [list [dict create device C1 kind cap_cmim nets {rfin rfout} value {1 pF}]]
    set gain [::lawvce::lna_checks::s21 [::lawvce::lna_checks::stamps $rows {} 2.7e9] rfin rfout]
    near $gain -1.295 2e-3
} -result 1

test lna-checks-stamps-hbt "one npn13G2 with made-up figures, grounded emitter, as a gm stage" -body {
    # gx large and no capacitance: Vin = 10 kohm / (10 kohm + 50 ohm) = 0.99502 V,
    # Vout = -gm Vin 50 ohm = -0.04 * 0.99502 * 50 = -1.99005 V, the negative
    # go is clipped to zero, |S21| = 3.9801, 11.9975 dB
    set rows [list [dict create device Q1 kind npn13G2 nets {rfout rfin vss vss} value {1 emitter}]]
    set figures {q1_gm 0.04 q1_gpi 1e-4 q1_go -1e-6 q1_gx 1e6 q1_cbe 0 q1_cbc 0 q1_cbep 0 q1_cbcp 0}
    set gain [::lawvce::lna_checks::s21 [::lawvce::lna_checks::stamps $rows $figures 2.7e9] rfin rfout]
    near $gain 11.9975 2e-3
} -result 1

test lna-checks-stamps-missing-figure "an npn13G2 without its operating-point figures fails" -body {
    set rows [list [dict create device Q1 kind npn13G2 nets {c b vss vss} value {1 emitter}]]
    ::lawvce::lna_checks::stamps $rows {q1_gm 0.04} 2.7e9
} -returnCodes error -match glob -result *q1_gpi*

test lna-checks-figure-names "every npn13G2 and MOS row asks for eight figures, other rows none" -body {
    set rows [list [dict create device Q1A kind npn13G2] [dict create device RL1 kind rppd] \
        [dict create device MBL kind sg13_lv_pmos]]
    llength [::lawvce::lna_checks::figure_names $rows]
} -result 16

test lna-checks-stamps-mos "one NMOS with made-up figures as a common-source stage" -body {
    # Vout = -gm Vin (50 || 1/gds) with the open gate taking the full 1 V:
    # gm 0.02 S, gds 1e-3 S, 50 || 1000 = 47.619 ohm, |S21| = 2 * 0.02 * 47.619 = 1.9048, 5.597 dB
    set rows [list [dict create device M1 kind sg13_lv_nmos nets {rfout rfin vss vss} value unit]]
    set figures {m1_gm 0.02 m1_gds 1e-3 m1_cgs 0 m1_cgsol 0 m1_cgd 0 m1_cgdol 0 m1_cjd 0 m1_cjs 0}
    set gain [::lawvce::lna_checks::s21 [::lawvce::lna_checks::stamps $rows $figures 2.7e9] rfin rfout]
    near $gain 5.597 2e-3
} -result 1

# values of the sizing table

foreach {name text expected} {
    ohm      {1363 ohm}     1363.0
    exponent {1.7e+04 ohm}  17000.0
    pico     {3 pF}         3e-12
    kilo     {5 kohm}       5000.0
} {
    test lna-checks-value-$name "the value column is read in SI units" -body {
        near [::lawvce::lna_checks::row_value [dict create device X value $text]] $expected [expr {abs($expected) * 1e-12}]
    } -result 1
}

foreach {name text} {
    emitters {10 of 17 emitters}
    garbled  {12x3 ohm}
    empty    {}
    unit     {3 pH}
} {
    test lna-checks-value-bad-$name "a value that is no resistance or capacitance fails" -body {
        ::lawvce::lna_checks::row_value [dict create device X value $text]
    } -returnCodes error -match glob -result {device X: value*}
}

# judges

foreach {difference passed} {2.49 1 2.51 0 -2.49 1 -2.51 0} {
    test lna-checks-gain-judge-$difference "the hand gain bound is 2.5 dB either way, under a factor of 2 in power" -body {
        ::lawvce::lna_checks::judge $difference $::lawvce::lna_checks::gain_bound_db
    } -result $passed
}

foreach {difference passed} {0.099 1 0.101 0 -0.099 1 -0.101 0} {
    test lna-checks-noise-judge-$difference "the noise method bound is 0.1 dB either way" -body {
        ::lawvce::lna_checks::judge $difference $::lawvce::lna_checks::noise_bound_db
    } -result $passed
}

foreach {difference passed} {0.29 1 0.31 0 -0.29 1 -0.31 0} {
    test lna-checks-small-gain-judge-$difference "the p1db bench's gain at its lowest power meets S21 at 2.7 GHz within 0.3 dB either way" -body {
        ::lawvce::lna_checks::judge $difference $::lawvce::lna_checks::small_gain_bound_db
    } -result $passed
}

# the small-signal gain of the p1db bench, read from signoff's runs

test lna-checks-small-gain-within "0.29 dB over S21 at 2.7 GHz passes" -body {
    ::lawvce::lna_checks::small_gain {} [file join $::cases small_gain within]
} -output "s21_bench_db = 16.0000\ngain_small_db = 16.2900\ngain_small_error_db = 0.2900\n"

foreach case {over under} {
    test lna-checks-small-gain-$case "0.31 dB $case S21 at 2.7 GHz fails" -body {
        ::lawvce::lna_checks::small_gain {} [file join $::cases small_gain $case]
    } -returnCodes error -output * -match glob -result {FAIL gain_small_error_db}
}

test lna-checks-small-gain-missing "a p1db run that signoff did not leave fails" -body {
    ::lawvce::lna_checks::small_gain {} [file join $::cases small_gain missing]
} -returnCodes error -match glob -result {*p1db/typical/run.log cannot be read*}

test lna-checks-small-gain-garbled "a gain that is not a number fails" -body {
    ::lawvce::lna_checks::small_gain {} [file join $::cases small_gain garbled]
} -returnCodes error -match glob -result {*gain_small_db = '1.6.2' is not a number}

# inputs

test lna-checks-run-no-sizing "the check fails without a sizing table" -body {
    set build [makeDirectory lna_checks_build]
    ::lawvce::lna_checks::run [::lawvce::target::read $::default_target] $build
} -returnCodes error -match glob -result {*sizing.csv cannot be read*}

test lna-checks-wrap "a bench is wrapped with the typical models, the block and vdd" -body {
    set text [::lawvce::lna_checks::wrap [file join $::root benches sp.sp] /x/lna.spice]
    set lines [split $text \n]
    list [string match "lna s-parameters*" [lindex $lines 0]] \
        [expr {".lib cornerHBT.lib hbt_typ" in $lines}] \
        [expr {".include /x/lna.spice" in $lines}] \
        [expr {".param vdd=0.9" in $lines}] [lindex $lines end]
} -result {1 1 1 1 .end}

# reference page figures

set ::share_rows [list [dict create device Q1A kind npn13G2] [dict create device RF1 kind rppd] \
    [dict create device CIN kind cap_cmim] [dict create device MBL kind sg13_lv_pmos]]

test lna-checks-shares "shares are squared ratios of the integrated output noise" -body {
    set text "onoise_total = 2.0e-05\nonoise_total_q.xdut.xq1a.qnpn13g2 = 1.6e-05\n"
    append text "onoise_total_n.xdut.xrf1.nr1 = 6.0e-06\nonoise_total_n.xdut.xmbl.nsg13_lv_pmos = 1.0e-05\n"
    set shares [::lawvce::lna_checks::noise_shares $text $::share_rows test]
    # (16/20)^2 = 0.64, (6/20)^2 = 0.09, (10/20)^2 = 0.25, the capacitor has none
    lmap name {share_q1a share_rf1 share_mbl} {format %.4f [dict get $shares $name]}
} -result {0.6400 0.0900 0.2500}

test lna-checks-shares-no-total "a print without the total fails" -body {
    ::lawvce::lna_checks::noise_shares "onoise_total_q.xdut.xq1a.qnpn13g2 = 1e-5\n" $::share_rows test
} -returnCodes error -result {test: no onoise_total}

test lna-checks-shares-missing-device "a device without its integrated noise fails" -body {
    set text "onoise_total = 2.0e-05\nonoise_total_q.xdut.xq1a.qnpn13g2 = 1.6e-05\n"
    ::lawvce::lna_checks::noise_shares $text $::share_rows test
} -returnCodes error -result {test: no integrated noise of n.xdut.xrf1.nr1}

test lna-checks-shares-garbled "a garbled value fails" -body {
    set text "onoise_total = 2.0e-05\nonoise_total_q.xdut.xq1a.qnpn13g2 = 1.6e-0x5\n"
    append text "onoise_total_n.xdut.xrf1.nr1 = 6.0e-06\nonoise_total_n.xdut.xmbl.nsg13_lv_pmos = 1.0e-05\n"
    ::lawvce::lna_checks::noise_shares $text $::share_rows test
} -returnCodes error -result {test: no integrated noise of q.xdut.xq1a.qnpn13g2}

test lna-checks-op-deck-no-q2 "an operating-point deck without a Q2 row fails" -body {
    ::lawvce::lna_checks::report_op_deck [list [dict create device Q1A kind npn13G2] \
        [dict create device MBL kind sg13_lv_pmos]] [::lawvce::limits::corner typical] /x/lna.spice $::trim
} -returnCodes error -result {no device of q2 in the sizing table}

# trim in the decks of its own

test lna-checks-header-trim "a deck of its own instantiates the trim ports and drives them from vdd" -body {
    set lines [split [::lawvce::lna_checks::corner_header [::lawvce::limits::corner typical] /x/lna.spice title $::trim] \n]
    list [expr {"xdut rfin rfout vdd 0 trim\[6\] trim\[5\] trim\[4\] trim\[3\] trim\[2\] trim\[1\] trim\[0\] lna" in $lines}] \
        [llength [lsearch -all -glob $lines {etrim? trim*0 vdd 0 0}]]
} -result {1 7}

test lna-checks-op-trim "the operating point runs after the trim search, with the code held" -body {
    set text [::lawvce::lna_checks::op_deck [list [dict create device Q1A kind npn13G2]] /x/lna.spice $::trim]
    set lines [split $text \n]
    set start [lsearch -exact $lines .control]
    list [lindex $lines $start+1] [expr {[lsearch -exact $lines "  if trim_trial gt 0.00174"] > $start}] \
        [expr {[lsearch -exact $lines reset] < [lindex [lsearch -all -exact $lines op] end]}]
} -result {{set num_threads=1} 1 1}

test lna-checks-no-trim-table "the check fails without the trim table" -setup {
    set build [makeDirectory lna_checks_trim]
    foreach path {lawvce/sizing.csv netlist/lna.spice} {
        file mkdir [file dirname [file join $build $path]]
        ::lawvce::write_file [file join $build $path] ""
    }
} -body {
    ::lawvce::lna_checks::inputs $build
} -cleanup {
    removeDirectory lna_checks_trim
} -returnCodes error -match glob -result {*trim.csv cannot be read*}

# input admittance at b1

set ::admittance_rows [::lawvce::schematic::read_sizing [file join $::cases admittance_sizing.csv]]

proc admittance_rows_with {row} {
    concat $::admittance_rows [list $row]
}

proc admittance_rows_without {device} {
    lmap row $::admittance_rows {expr {[dict get $row device] eq $device ? [continue] : $row}}
}

test lna-checks-admittance-split "on a made-up block the split adds up to the input admittance of the sp run within 1 %" -setup {
    set folder [makeDirectory admittance]
} -body {
    set trim {bits 7 target_ma 1.5 base_units 0 unit_ua 10}
    set deck [::lawvce::lna_checks::admittance_deck $::admittance_rows [::lawvce::limits::corner typical] \
        [file join $::cases admittance_block.spice] $trim]
    set values [::lawvce::lna_checks::run_deck $folder admittance $deck [::lawvce::lna_checks::admittance_figures]]
    set groups 0.0
    foreach group {q1 bleed feedback rb1} {
        set groups [expr {$groups + [dict get $values ${group}_g_ms]}]
    }
    list [::lawvce::lna_checks::judge [::lawvce::lna_checks::admittance_miss $values] $::lawvce::lna_checks::admittance_bound] \
        [near $groups [dict get $values sum_g_ms] 1e-5]
} -cleanup {
    removeDirectory admittance
} -result {1 1}

foreach {name sum expected} {
    over_inside   10.099 1
    over_outside  10.101 0
    under_inside  9.901  1
    under_outside 9.899  0
} {
    test lna-checks-admittance-miss-$name "a split that misses the whole by more than 1 % either way fails" -body {
        ::lawvce::lna_checks::judge [::lawvce::lna_checks::admittance_miss \
            [dict create sum_g_ms $sum sum_b_ms 0 total_g_ms 10 total_b_ms 0]] $::lawvce::lna_checks::admittance_bound
    } -result $expected
}

test lna-checks-admittance-miss-missing "a figure missing from the run fails" -body {
    ::lawvce::lna_checks::admittance_miss {sum_g_ms 10 sum_b_ms 0 total_g_ms 10}
} -returnCodes error -result {no total_b_ms}

test lna-checks-admittance-miss-zero "a zero input admittance fails" -body {
    ::lawvce::lna_checks::admittance_miss {sum_g_ms 0 sum_b_ms 0 total_g_ms 0 total_b_ms 0.0}
} -returnCodes error -result {the input admittance is zero}

test lna-checks-admittance-groups "the made-up block's devices at b1 fall in their groups" -body {
    lassign [::lawvce::lna_checks::admittance_elements $::admittance_rows b1] feed members
    list [dict get $feed device] [dict map {group list} $members {lmap row $list {dict get $row device}}]
} -result {CIN {q1 Q1A bleed CG1 feedback CF1 rb1 RB1}}

foreach {name rows message} [list \
    stray_capacitor [admittance_rows_with {device CX kind cap_cmim nets {b1 vss}}] {device CX at b1 is in no group of the admittance split} \
    mos_gate [admittance_rows_with {device MX kind sg13_lv_nmos nets {c1 b1 vss vss}}] {device MX: no admittance of a sg13_lv_nmos at b1} \
    no_feed [admittance_rows_without CIN] {no capacitor or resistor between rfin and b1} \
    empty_group [admittance_rows_without CG1] {no device of the group bleed at b1} \
    emitter [admittance_rows_with {device Q1B kind npn13G2 nets {c1 b1 e1 vss}}] {device Q1B: emitter and substrate are not on vss} \
] {
    test lna-checks-admittance-groups-$name "a device at b1 that the split cannot place, or a missing one, fails" -body {
        ::lawvce::lna_checks::admittance_elements $rows b1
    } -returnCodes error -result $message
}

cleanupTests
