source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::target [::lawvce::target::read $::default_target]

proc case_bias {} {
    ::lawvce::size::read_bias [file join $::cases size_bias.csv]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# stand-in simulation: figures by density, corner and name, so no ngspice runs
set ::standin_figures {}
set ::standin_calls {}

proc standin_figures {J args} {
    set figures [dict create \
        typical [dict create idd_ma 1.42 vce1 0.65 s21_high_db 17.0 s21_min_db 17.0 \
            s11_max_db -11.0 s22_max_db -9.0 nf_max_db 3.2] \
        slow_hot [dict create idd_ma 1.37 vce1 0.56 s21_high_db 16.5 s21_min_db 16.5 \
            s11_max_db -10.5 s22_max_db -8.5 nf_max_db 3.4]]
    foreach {corner name value} $args {
        dict set figures $corner $name $value
    }
    dict set ::standin_figures $J $figures
}

proc standin {target rows folder} {
    # each RF1 step of a density runs in a folder of its own under J<density>
    set name [file tail $folder]
    if {[string match RF1_* $name]} {
        lappend ::standin_steps $name
        set name [file tail [file dirname $folder]]
    }
    set density [string range $name 1 end]
    lappend ::standin_calls $density
    if {![dict exists $::standin_figures $density]} {
        error "no figures for J $density"
    }
    set figures [dict get $::standin_figures $density]

    # NF at slow_hot by RF1 step, where a case gives one
    if {[dict exists $::standin_step_nf $density]} {
        set step [string range [file tail $folder] 4 end]
        set values [dict get $::standin_step_nf $density]
        dict set figures slow_hot nf_max_db [lindex $values [expr {min($step, [llength $values] - 1)}]]
    }
    dict get $figures
}
set ::standin_step_nf {}

proc candidate {J M} {
    dict create J $J M_worst $M
}

proc bias_for {candidate} {
    set bias [case_bias]
    dict set bias J [dict get $candidate J]
    return $bias
}

proc step {candidates} {
    set ::standin_calls {}
    set result [::lawvce::size::step_over $::target $candidates bias_for standin [makeDirectory steps]]
    list [lmap row [dict get $result table] {list [dict get $row J] [dict get $row accepted]}] \
        [dict get $result kept candidate J] [dict get $result fallback] $::standin_calls
}

# headroom rule

test size-headroom-above "a supply 1 mV over the VCE floor is sized, the bleed takes nearly all the current" -body {
    set bleed [::lawvce::size::headroom_bleed 0.5385 0.5375 0.857e-3 1363]
    near $bleed [expr {0.857e-3 - 0.001 / 1363}] 1e-12
} -result 1

test size-headroom-below "a supply 1 mV under the VCE floor fails" -body {
    ::lawvce::size::headroom_bleed 0.5365 0.5375 0.857e-3 1363
} -returnCodes error -match glob -result "*leaves no headroom*"

test size-headroom-no-bleed "a supply over floor plus I RL needs no bleed" -body {
    set limit [expr {0.5375 + 0.857e-3 * 1363}]
    list [::lawvce::size::headroom_bleed [expr {$limit + 0.001}] 0.5375 0.857e-3 1363] \
        [near [::lawvce::size::headroom_bleed [expr {$limit - 0.001}] 0.5375 0.857e-3 1363] \
            [expr {0.001 / 1363}] 1e-12]
} -result {0.0 1}

test size-headroom-target "the bleed of the default bias point at 0.855 V and 70 C" -body {
    set sizes [::lawvce::size::sizes $::target [case_bias]]
    # PTAT stage current 0.75 mA * 343.15 / 300.15 = 0.85745 mA, RL1 carries 0.3175 V / 1120 ohm
    list [near [dict get $sizes hot_current] 0.85745e-3 1e-8] \
        [near [dict get $sizes bleed] [expr {0.85745e-3 - 0.3175 / 1120}] 1e-8]
} -result {1 1}

# match rule

test size-match-hand "RF for 50 ohm at gm 40 mS and RL' 1 kohm is 1050 ohm" -body {
    # 50 (1 + 0.04 * 1000) - 1000 = 1050, and (1050 + 1000) / 41 = 50
    set feedback [::lawvce::size::match_feedback 0.04 1000.0 50.0]
    list [near $feedback 1050 1e-9] [near [::lawvce::size::input_resistance $feedback 1000.0 0.04] 50 1e-9]
} -result {1 1}

test size-match-limit "gm just over the least that gives a positive RF is sized, just under fails" -body {
    # RF = 50 + RL' (50 gm - 1) is positive for gm over 0.0199 S at RL' = 10 kohm
    list [near [::lawvce::size::match_feedback 0.0200 1e4 50.0] 50.0 1e-6] \
        [catch {::lawvce::size::match_feedback 0.0198 1e4 50.0}]
} -result {1 1}

test size-match-stage "RF1 of the default bias point against the hand-worked stage" -body {
    # Iref = 75 mV / 16 kohm * 16/17 = 4.41176 uA, replica 10 Iref = 44.1176 uA
    # I1 = 17 * 44.1176 uA = 0.750 mA, gm1 = I1 / 25.865 mV = 28.997 mS
    # Q2 = floor(0.6 mA / 44.1176 uA) = 13 emitters, I2 = 0.57353 mA, gm2 = 22.174 mS
    # RL2' = 118 || 50 = 35.119 ohm, Rin2 = (8780 + 35.119) / (1 + gm2 RL2') = 4955.8 ohm
    # RL' = 1120 || 4955.8 = 913.54 ohm
    # RF1 = 50 (1 + gm1 RL') - RL' = 460.95 ohm
    set sizes [::lawvce::size::sizes $::target [case_bias]]
    list [dict get $sizes ratio_1] [dict get $sizes emitters_2] \
        [near [dict get $sizes gm_1] 28.997e-3 2e-6] \
        [near [dict get $sizes input_2] 4955.8 0.5] \
        [near [dict get $sizes loaded_1] 913.54 0.1] \
        [near [dict get $sizes RF1] 460.95 0.2] \
        [near [dict get $sizes RB2] [expr {5000.0 * 17 / 13}] 1e-6] \
        [near [dict get $sizes RREF] 17000 1e-6]
} -result {10 13 1 1 1 1 1 1}

test size-transconductance "gm at 1 mA and 27 C" -body {
    near [::lawvce::size::transconductance 1e-3] 38.662e-3 2e-6
} -result 1

test size-mirror-ratio "a ratio just under a whole number rounds down, one under a unit fails" -body {
    list [::lawvce::size::mirror_ratio [expr {17 * 10.999 * 4e-6}] 17 4e-6] \
        [::lawvce::size::mirror_ratio [expr {17 * 11.001 * 4e-6}] 17 4e-6] \
        [catch {::lawvce::size::mirror_ratio [expr {17 * 0.999 * 4e-6}] 17 4e-6}]
} -result {10 11 1}

test size-geometry "rppd length at b = 0 and cap_cmim side" -body {
    # (1363 - 70e-6 / 2e-6) * (2e-6 + 6e-9) / 260 = 10.246 um, sqrt(10 pF / 1.5 fF/um2) = 81.65 um
    list [format %.4g [::lawvce::size::rppd_length 1363 2e-6]] \
        [format %.4g [::lawvce::size::cmim_side 10e-12]] \
        [format %.4g [::lawvce::size::coupling_capacitor 1.8e9 50 -21]]
} -result {1.025e-05 8.165e-05 1e-11}

test size-devices "the default bias point gives repeated Q1 instances and no m= on any npn13G2" -body {
    set rows [::lawvce::size::devices [::lawvce::size::sizes $::target [case_bias]]]
    set q1 {}
    set npn_m 0
    foreach row $rows {
        if {[dict get $row kind] eq "npn13G2"} {
            if {[string match *m=* [dict get $row parameters]]} {
                incr npn_m
            }
            if {[string match Q1* [dict get $row device]]} {
                lappend q1 [dict get $row device] [dict get $row parameters]
            }
        }
    }
    list $q1 $npn_m [llength $rows]
} -result {{Q1A Nx=10 Q1B Nx=7} 0 37}

# density step-over

test size-step-fail-then-pass "a first density under 16 dB and a second over it: the second is kept" -body {
    standin_figures 0.792447 slow_hot s21_high_db 15.99
    standin_figures 1.07722
    step [list [candidate 0.792447 0.0629] [candidate 1.07722 0.0635]]
} -result {{{0.792447 no} {1.07722 yes}} 1.07722 0 {0.792447 1.07722}}

test size-step-pass-then-fail "a first density that passes is kept and the second is not simulated" -body {
    standin_figures 0.792447
    standin_figures 1.07722 slow_hot s21_high_db 15.99
    step [list [candidate 0.792447 0.0629] [candidate 1.07722 0.0635]]
} -result {{{0.792447 yes}} 0.792447 0 0.792447}

test size-step-none-least-first "no density passes: the least noise measure is kept when it is tried first" -body {
    standin_figures 0.792447 typical s21_high_db 14.0
    standin_figures 1.07722 typical s21_high_db 15.0
    step [list [candidate 0.792447 0.0629] [candidate 1.07722 0.0635]]
} -result {{{0.792447 kept} {1.07722 no}} 0.792447 1 {0.792447 1.07722}}

test size-step-none-least-last "no density passes: the least noise measure is kept when it is tried last" -body {
    standin_figures 0.792447 typical s21_high_db 14.0
    standin_figures 1.07722 typical s21_high_db 15.0
    step [list [candidate 1.07722 0.0635] [candidate 0.792447 0.0629]]
} -result {{{1.07722 no} {0.792447 kept}} 0.792447 1 {1.07722 0.792447}}

test size-step-edge "S21 0.01 dB over the limit passes, 0.01 dB under fails" -body {
    standin_figures 0.792447 typical s21_high_db 15.99
    standin_figures 1.07722 typical s21_high_db 16.01 slow_hot s21_high_db 16.01
    step [list [candidate 0.792447 0.0629] [candidate 1.07722 0.0635]]
} -result {{{0.792447 no} {1.07722 yes}} 1.07722 0 {0.792447 1.07722}}

foreach {name typical slow_hot} {slow-hot-worse 14.0 12.0 typical-worse 12.0 14.0} {
    test size-shortfall-$name "the shortfall is taken at the worse corner" -body {
        set verdict [::lawvce::size::judge $::target 0.5375 [dict create \
            typical [dict create s21_high_db $typical idd_ma 1.4 vce1 0.6 nf_max_db 3.0] \
            slow_hot [dict create s21_high_db $slow_hot idd_ma 1.4 vce1 0.6 nf_max_db 3.0]]]
        list [dict get $verdict accepted] [dict get $verdict shortfall]
    } -result {0 4.0}
}

test size-step-idd "idd 0.1 uA over supply_budget is not accepted, 0.1 uA under is" -body {
    standin_figures 0.792447 typical idd_ma 1.5501
    standin_figures 1.07722 typical idd_ma 1.5499
    step [list [candidate 0.792447 0.0629] [candidate 1.07722 0.0635]]
} -result {{{0.792447 no} {1.07722 yes}} 1.07722 0 {0.792447 1.07722}}

test size-step-headroom-only "a density that misses VCE1 is never kept by the fallback" -body {
    standin_figures 0.792447 typical s21_high_db 14.0 slow_hot vce1 0.537
    standin_figures 1.07722 typical s21_high_db 15.0
    step [list [candidate 0.792447 0.0629] [candidate 1.07722 0.0635]]
} -result {{{0.792447 no} {1.07722 kept}} 1.07722 1 {0.792447 1.07722}}

test size-step-crash "a simulation that fails stops the sizing" -body {
    set ::standin_figures {}
    step [list [candidate 0.792447 0.0629]]
} -returnCodes error -match glob -result "*attempt at J 0.792447: no figures for J 0.792447*"

test size-densities-order "densities that pass are ordered by noise measure, the lower J on a tie" -body {
    set rows {}
    foreach {J M headroom} {1.0 0.07 pass 0.5 0.06 pass 0.7 0.07 pass 2.0 0.01 fail} {
        lappend rows [dict create J $J M_worst $M headroom $headroom model_range pass]
    }
    set forward [lmap item [::lawvce::size::densities $rows] {dict get $item J}]
    set backward [lmap item [::lawvce::size::densities [lreverse $rows]] {dict get $item J}]
    list $forward $backward
} -result {{0.5 0.7 1.0} {0.5 0.7 1.0}}

# RF1 against NF

test size-nf-search "RF1 rises by 15 % steps from the match value until NF holds" -body {
    set ::standin_figures {}
    set ::standin_step_nf {0.792447 {3.7 3.6 3.45}}
    standin_figures 0.792447
    set ::standin_steps {}
    set result [step [list [candidate 0.792447 0.0629]]]
    set ::standin_step_nf {}
    list $result $::standin_steps
} -result {{{{0.792447 yes}} 0.792447 0 {0.792447 0.792447 0.792447}} {RF1_0 RF1_1 RF1_2}}

test size-nf-search-edge "NF 0.01 dB over the limit steps on, 0.01 dB under stops" -body {
    set ::standin_figures {}
    set ::standin_step_nf {0.792447 {3.51 3.49}}
    standin_figures 0.792447
    set ::standin_steps {}
    step [list [candidate 0.792447 0.0629]]
    set ::standin_step_nf {}
    set ::standin_steps
} -result {RF1_0 RF1_1}

test size-nf-never-first "S21 met but NF never held: not accepted, the NF-holding density of least M is kept" -body {
    set ::standin_figures {}
    set ::standin_step_nf {0.792447 {3.7}}
    standin_figures 0.792447
    standin_figures 1.07722 slow_hot s21_high_db 15.0
    set result [step [list [candidate 0.792447 0.0629] [candidate 1.07722 0.0635]]]
    set ::standin_step_nf {}
    lrange $result 0 2
} -result {{{0.792447 no} {1.07722 kept}} 1.07722 1}

test size-nf-never-last "the same two densities in the other order" -body {
    set ::standin_figures {}
    set ::standin_step_nf {0.792447 {3.7}}
    standin_figures 0.792447
    standin_figures 1.07722 slow_hot s21_high_db 15.0
    set result [step [list [candidate 1.07722 0.0635] [candidate 0.792447 0.0629]]]
    set ::standin_step_nf {}
    lrange $result 0 2
} -result {{{1.07722 kept} {0.792447 no}} 1.07722 1}

# whole step with the stand-in

proc size_folder {bias} {
    set folder [makeDirectory size[incr ::size_count]]
    file delete -force $folder
    file mkdir [file join $folder lawvce]
    file copy [file join $::cases size_density.csv] [file join $folder lawvce current_density.csv]
    if {$bias ne ""} {
        file copy [file join $::cases $bias] [file join $folder lawvce bias_point.csv]
    }
    return $folder
}

proc written {folder} {
    list [file exists [file join $folder lawvce sizing.csv]] \
        [file exists [file join $folder lawvce sizing_attempts.csv]]
}

test size-run-tables "a passing first density writes sizing.csv and the attempt table" -body {
    set ::standin_calls {}
    set ::standin_figures {}
    standin_figures 0.792447
    set folder [size_folder size_bias.csv]
    ::lawvce::size::run $::target $folder standin
    set sizing [split [::lawvce::read_file [file join $folder lawvce sizing.csv]] \n]
    set attempts [split [::lawvce::read_file [file join $folder lawvce sizing_attempts.csv]] \n]
    list [string match "# generated by lawvce size from */lawvce/bias_point.csv" [lindex $sizing 0]] [lindex $sizing 1] [llength [lsearch -all $sizing {RF1,rppd,*}]] \
        [lindex $attempts 1] [string match {0.792447,0.0629061,17,17,16.5,-10.5,-8.5,3.4,1.42,0.56,yes,*} [lindex $attempts 2]] \
        $::standin_calls
} -result [list 1 device,kind,nets,parameters,value,rule 1 \
    J,M_worst,emitters,s21_high_typical_db,s21_high_slow_hot_db,s11_max_db,s22_max_db,nf_max_db,idd_typical_ma,vce1_slow_hot,accepted,reason \
    1 0.792447]

test size-bias-missing "a missing bias_point.csv fails and writes nothing" -body {
    set ::standin_calls {}
    set folder [size_folder ""]
    list [catch {::lawvce::size::run $::target $folder standin} message] \
        [string match "*bias_point.csv: cannot be read" $message] [written $folder] $::standin_calls
} -result {1 1 {0 0} {}}

foreach {name file pattern} {
    garbled size_bias_garbled.csv "*bias_point.csv: line 3: quote not closed"
    instances size_bias_instances.csv "*bias_point.csv: instances 10 6 do not add up to N 17"
} {
    test size-bias-$name "a garbled bias_point.csv ($name) fails and writes nothing" -body {
        set ::standin_calls {}
        set folder [size_folder $file]
        list [catch {::lawvce::size::run $::target $folder standin} message] \
            [string match $pattern $message] [written $folder] $::standin_calls
    } -result {1 1 {0 0} {}}
}

# attempt decks

test size-deck-corner "the slow_hot deck takes its libraries, temperature and supply from the limits file" -body {
    set lines [split [::lawvce::size::deck $::target slow_hot /x/lna.spice] \n]
    set corner [::lawvce::limits::corner slow_hot]
    list [expr {".lib cornerMOSlv.lib [dict get $corner mos]" in $lines}] \
        [expr {".lib cornerHBT.lib [dict get $corner hbt]" in $lines}] \
        [expr {".lib cornerRES.lib [dict get $corner res]" in $lines}] \
        [expr {".lib cornerCAP.lib [dict get $corner cap]" in $lines}] \
        [expr {".temp [dict get $corner temp]" in $lines}] \
        [expr {".param vdd=[dict get $corner vdd]" in $lines}] \
        [regexp {@[A-Z_]+@} [join [lrange $lines 2 end] \n]]
} -result {1 1 1 1 1 1 0}

test size-deck-other-corner "a corner that an attempt does not run fails" -body {
    ::lawvce::size::deck $::target fast_cold /x/lna.spice
} -returnCodes error -result {unknown corner fast_cold}

test size-command-missing "lawvce size in an empty folder fails" -body {
    lassign [run_lawvce [list size $::default_target]] code output folder
    list $code [string match "*bias_point.csv: cannot be read*" $output] [file exists [file join $folder build lawvce sizing.csv]]
} -result {1 1 0}

cleanupTests
