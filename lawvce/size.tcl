package require csv

namespace eval ::lawvce::size {
    variable benches [file join [file dirname $::lawvce::home] benches]
    variable templates [dict create \
        sp [file join $benches lna_size.sp] \
        noise [file join $benches lna_size_noise.sp] \
        trim [file join $benches lna_size_trim.sp]]
    variable bias_columns {J VCE N IC VBE}
    variable columns {device kind nets parameters value rule}
    variable trim_columns {bits target_ma base_units unit_ua}
    variable sample_columns {corner seed trim_code trim_ma idd_hot_ma slope vce1}

    # what the decks print
    variable sp_names {trim_code trim_ma idd_ma vce1 q2_ma s21_min_db s11_max_db s22_max_db mu_min idd_row_ma idd_hot_ma}
    variable noise_names {trim_code trim_ma nf_max_db}
    variable trim_names {trim_code trim_ma idd_ma vce1 reference_ua base_ua replica_ua q1_ua q2_ua idd_hot_ma other_code other_ma}

    # corners of every attempt; their settings come from the limits file
    variable corners {typical slow_hot slow_cold fast_hot}
    variable hot_corners {slow_hot fast_hot}
    variable headroom_corner slow_hot
    variable judged {s21 s11 nf s22}
    # Rows met on the schematic that the search must keep met. Until the block
    # has a layout the specification's pending list holds no schematic item of
    # theirs, so they are constraints and not only margins.
    variable held {s21 nf s22}
    # A held row must clear its limit by this much, because a winner that
    # meets it to the last digit of the search's deck can fail in signoff
    # run (S21 16.000 dB in the search and 15.99997 dB in signoff run at
    # fast_hot, commit 57fa790).
    variable held_guard 0.05
    # The own rows s21_mismatch_slow_hot and nf_mismatch_slow_hot have no
    # schematic item in the specification's pending list either, so at slow_hot
    # S21 and NF must clear their limits by the spread of their 30 samples.
    # signoff run put the worst sample 0.47 dB of S21 and 0.13 dB of NF off
    # the nominal on the winner of commit 9e339aa, and 0.46 dB and 0.12 dB on
    # that of commit 57fa790.
    variable mismatch_allowances {s21 0.5 nf 0.18}

    # search variables: first value, step, and the range the search may not leave
    variable variables {
        RF1         {start 975   step 25     least 500    greatest 2000}
        RL1         {start 650   step 25     least 300    greatest 1500}
        bleed_width {start 32e-6 step 1e-6   least 10e-6  greatest 60e-6}
        N2          {start 12    step 1      least 4      greatest 20}
        RL2         {start 110   step 5      least 60     greatest 200}
    }
    variable attempt_limit 300
    variable round_limit 4

    # least margins that round to the same value at this resolution (dB) tie
    variable resolution 0.001

    # VCE1 must clear the floor by this allowance at slow_hot. It must be at
    # least twice the standard deviation of VCE1 over the 30 mismatch samples
    # at slow_hot that make size-search records, and make size checks that
    # record. The winner of a search with 0.05 V had a spread of 26 mV.
    variable vce_allowance 0.06
    variable sample_count 30
    variable first_seed 101
    # the slope idd(70)/idd(27) is also taken over the samples at this corner,
    # where idd binds, and at the headroom corner
    variable slope_corner fast_hot

    # trim
    variable trim_bits 7
    # area sigma of every npn13G2 instance in the kit's mismatch library
    variable area_sigma 0.1
    variable area_sigmas 4
    variable target_grid 5e-6
    # first trim of a search, kept only until the search has a winner
    variable start_target 1.71e-3
    variable start_base 50
    variable start_reference 9.9e3
    # codes left free at each end of the range, so that a reference a little
    # off the rescaled value still trims
    variable code_margin 2
    # A leg of a twentieth of the reference device's W/L keeps the gate area on
    # pg small against the reference current, so the supply current settles
    # after a supply step; legs of 10 um by 2 um with a reference of 0.8 uA
    # took 4.9 us at slow_cold in signoff run on the winner of commit 8d9fad5.
    variable unit_leg {2e-6 4e-6}
    # Q1 and Q2 against their emitters times the replica current: the
    # replica runs at about 0.3 V VCE and heats itself less than the stages
    variable stage_tolerance 0.03
    variable switch_length 0.13e-6
    variable switch_width 1e-6
    variable inverter {0.3e-6 0.13e-6}

    variable source_resistance 50.0
    variable feedback_2 8780.0
    variable base_resistor 5e3

    # bleed: a short PMOS near saturation, its gate AC-coupled to b1
    variable bleed_length 0.15e-6
    variable bleed_fingers 8
    variable bleed_diode_width 2.14e-6
    variable bleed_gate_resistor 20e3
    variable bleed_gate_capacitor 2e-12

    # capacitors in F
    variable feedback_capacitor 3e-12
    variable interstage_capacitor 5e-12
    variable decoupling_capacitor 2e-12
    variable compensation_capacitor 2e-12
    # largest MIM device of the kit's DRC (MIM.g), in m2, and the layout grid
    variable cmim_plate_limit 5625e-12
    variable grid 5e-9
    variable coupling_reflection_db -21.0

    variable reference_k 8

    # rppd widths in m
    variable widths {RL1 2e-6 RF1 1e-6 RL2 4e-6 RF2 0.5e-6 RB 0.5e-6 RR 0.5e-6 RREF 1e-6 RG 0.5e-6}

    variable pi 3.14159265358979323846
    variable slack 1e-9
}

proc ::lawvce::size::fail {message} {
    return -code error -errorcode {LAWVCE SIZE} $message
}

proc ::lawvce::size::number {value} {
    if {$value == 0} {
        return 0
    }
    format %.4g $value
}

# geometry

# kit symbol value at b = 0
proc ::lawvce::size::rppd_length {resistance width} {
    set length [expr {($resistance - 70e-6 / $width) * ($width + 6e-9) / 260.0}]
    if {$length <= 0} {
        fail "rppd of [number $resistance] ohm at w [number $width] m has no positive length"
    }
    return $length
}

# 1.5 fF/um2, square plates
proc ::lawvce::size::cmim_side {capacitance} {
    expr {sqrt($capacitance / 1.5e-3)}
}

# plates of one capacitor, each under the kit's largest MIM device (MIM.g)
proc ::lawvce::size::cmim_plates {capacitance} {
    variable cmim_plate_limit
    expr {int(ceil($capacitance / 1.5e-3 / $cmim_plate_limit - 1e-9))}
}

# the layout grid, so the netlist holds the sizes that the layout draws
proc ::lawvce::size::on_grid {length} {
    variable grid
    format %.6g [expr {round($length / $grid) * $grid}]
}

proc ::lawvce::size::coupling_capacitor {frequency resistance reflection_db} {
    variable pi
    set gamma [expr {pow(10, $reflection_db / 20.0)}]
    set reactance [expr {2.0 * $resistance * $gamma / sqrt(1.0 - $gamma * $gamma)}]
    set capacitance [expr {1.0 / (2 * $pi * $frequency * $reactance)}]
    expr {ceil($capacitance * 1e12 - 1e-6) * 1e-12}
}

# rows of the sizing table

proc ::lawvce::size::resistor {name nets resistance width rule} {
    set length [rppd_length $resistance $width]
    dict create device $name kind rppd nets $nets \
        parameters "w=[on_grid $width] l=[on_grid $length] b=0 m=1" \
        value "[number $resistance] ohm" rule $rule
}

proc ::lawvce::size::capacitor {name nets capacitance rule} {
    set plates [cmim_plates $capacitance]
    set side [on_grid [cmim_side [expr {$capacitance / $plates}]]]
    if {$plates > 1} {
        append rule ", in $plates plates under the kit's largest MIM device"
    }
    dict create device $name kind cap_cmim nets $nets \
        parameters "w=$side l=$side m=$plates" \
        value "[number [expr {$capacitance * 1e12}]] pF" rule $rule
}

proc ::lawvce::size::transistor {name kind nets width length fingers multiplier value rule} {
    dict create device $name kind sg13_lv_$kind nets $nets \
        parameters "w=[number $width] l=[number $length] ng=$fingers m=$multiplier" \
        value $value rule $rule
}

proc ::lawvce::size::bipolar {name nets emitters value rule} {
    dict create device $name kind npn13G2 nets $nets parameters "Nx=$emitters" value $value rule $rule
}

# repeated npn13G2 instances of one device, lettered when there are several
proc ::lawvce::size::instances {name nets split rule} {
    set letters [split ABCDEFGHIJKLMNOPQRSTUVWXYZ ""]
    set total [tcl::mathop::+ {*}$split]
    set rows {}
    set index 0
    foreach nx $split {
        set suffix [expr {[llength $split] > 1 ? [lindex $letters $index] : ""}]
        lappend rows [bipolar $name$suffix $nets $nx "$nx of $total emitters" $rule]
        incr index
    }
    return $rows
}

# instance names of a device's npn13G2 rows, as the netlist names them
proc ::lawvce::size::instance_names {rows device} {
    set names {}
    foreach row $rows {
        if {[dict get $row kind] eq "npn13G2" && [regexp "^${device}\[A-Z\]?\$" [dict get $row device]]} {
            lappend names [string tolower x[dict get $row device]]
        }
    }
    if {[llength $names] == 0} {
        fail "no npn13G2 rows of $device"
    }
    return $names
}

proc ::lawvce::size::split_emitters {count} {
    ::lawvce::choose::instances $count
}

proc ::lawvce::size::step_text {name} {
    variable variables
    set step [dict get $variables $name step]
    if {$name eq "bleed_width"} {
        return "[number [expr {$step * 1e6}]] um"
    }
    if {$name eq "N2"} {
        return "$step emitter"
    }
    return "[number $step] ohm"
}

# sizes of the block from the bias point, the search variables and the trim
proc ::lawvce::size::sizes {target bias point trim} {
    variable base_resistor
    variable coupling_reflection_db
    variable source_resistance
    foreach name {RF1 RL1 bleed_width N2 RL2} {
        if {![dict exists $point $name]} {
            fail "sizing point has no $name"
        }
    }
    set emitters_1 [dict get $bias N]
    set emitters_2 [dict get $point N2]
    if {![string is integer -strict $emitters_2] || $emitters_2 < 1} {
        fail "N2 '$emitters_2' is not a positive whole number"
    }
    set low_edge [tcl::mathfunc::min {*}[dict get $target band]]
    dict create \
        J [dict get $bias J] floor [dict get $bias VCE] q1 [dict get $bias instances] \
        emitters_1 $emitters_1 emitters_2 $emitters_2 q2 [split_emitters $emitters_2] \
        RF1 [dict get $point RF1] RL1 [dict get $point RL1] RL2 [dict get $point RL2] \
        bleed_width [dict get $point bleed_width] \
        RB1 $base_resistor RB2 [expr {$base_resistor * $emitters_1 / double($emitters_2)}] \
        RR1 [expr {$base_resistor * $emitters_1}] \
        bits [dict get $trim bits] base [dict get $trim base_units] RREF [dict get $trim RREF] \
        coupling [coupling_capacitor $low_edge $source_resistance $coupling_reflection_db] \
        low_edge $low_edge
}

proc ::lawvce::size::devices {sizes} {
    variable widths
    variable feedback_2
    variable feedback_capacitor
    variable interstage_capacitor
    variable decoupling_capacitor
    variable compensation_capacitor
    variable reference_k
    variable bleed_length
    variable bleed_fingers
    variable bleed_diode_width
    variable bleed_gate_resistor
    variable bleed_gate_capacitor
    variable coupling_reflection_db
    variable unit_leg
    variable switch_length
    variable switch_width
    variable inverter
    variable vce_allowance
    variable area_sigma
    variable area_sigmas
    variable code_margin
    dict with sizes {}

    set unit_n {1e-5 1e-6 2}
    set unit_p {1e-5 1e-6 1}
    set searched "search variable, step"
    set coupling_rule "reflection of [number $coupling_reflection_db] dB in 50 ohm at [number [expr {$low_edge / 1e9}]] GHz, whole pF"
    set rows {}

    # stage 1
    lappend rows [capacitor CIN {rfin b1} $coupling "S11: $coupling_rule"]
    lappend rows {*}[instances Q1 {c1 b1 vss vss} $q1 \
        "emitter count of the bias point at J $J mA/um2, at most Nx 10 an instance"]
    lappend rows [resistor RL1 {vdd c1 vss} $RL1 [dict get $widths RL1] \
        "$searched [step_text RL1]; the bleed carries the rest of the stage current"]
    lappend rows [resistor RF1 {c1 f1 vss} $RF1 [dict get $widths RF1] \
        "$searched [step_text RF1]; sets the input conductance for S11"]
    lappend rows [capacitor CF1 {f1 b1} $feedback_capacitor "plan value, blocks DC in the feedback"]
    lappend rows [resistor RB1 {pb1 b1 vss} $RB1 [dict get $widths RB] \
        "least value for under 0.05 dB of added noise"]
    lappend rows [transistor MBL pmos {c1 gbl vdd vdd} $bleed_width $bleed_length $bleed_fingers 1 \
        "ratio [number [expr {$bleed_width / $bleed_diode_width}]] to MBD" \
        "$searched [step_text bleed_width], MBD fixed, so the bleed ratio moves with it; holds VCE1 over the floor [number $floor] V plus [number $vce_allowance] V at slow_hot; short so that it stays near saturation"]
    lappend rows [capacitor CG1 {b1 gbl} $bleed_gate_capacitor \
        "couples the bleed gate to b1, so the bleed adds its transconductance at no extra current"]
    lappend rows [resistor RG1 {gb gbl vss} $bleed_gate_resistor [dict get $widths RG] \
        "isolates the bleed gate from its mirror at RF"]

    # stage 2
    lappend rows [capacitor C12 {c1 b2} $interstage_capacitor "plan value"]
    lappend rows {*}[instances Q2 {c2 b2 vss vss} $q2 \
        "$searched [step_text N2]; Q2 sits at the replica density, so its emitter count also sets the split of the current between the stages"]
    lappend rows [resistor RL2 {vdd c2 vss} $RL2 [dict get $widths RL2] "$searched [step_text RL2]; sets S22"]
    lappend rows [resistor RF2 {c2 f2 vss} $feedback_2 [dict get $widths RF2] "gain of stage 2, design value"]
    lappend rows [capacitor CF2 {f2 b2} $feedback_capacitor "plan value, blocks DC in the feedback"]
    lappend rows [resistor RB2 {pb1 b2 vss} $RB2 [dict get $widths RB] \
        "RB1 times $emitters_1 / $emitters_2, so Q1 and Q2 carry the same IB RB drop from pb1"]
    lappend rows [capacitor COUT {c2 rfout} $coupling "S22: $coupling_rule"]

    # reference
    lappend rows [transistor MN1 nmos {nb nb vss vss} {*}$unit_n 1 unit "beta multiplier unit in weak inversion"]
    lappend rows [transistor MN2 nmos {pg nb ns vss} {*}$unit_n $reference_k "K = $reference_k" \
        "n VT ln K across RREF"]
    lappend rows [resistor RREF {ns vss vss} $RREF [dict get $widths RREF] \
        "sets the unit current of the trim, so that $bits bits above the base reach every corner with the replica [number $area_sigmas] sigma off its area at a step of at most [number [expr {$::lawvce::trim::residual * 100}]] % of the target; rescaled when a range run of the search misses"]
    lappend rows [transistor MP1 pmos {nb pg vdd vdd} {*}$unit_p 1 unit "reference mirror"]
    lappend rows [transistor MP2 pmos {pg pg vdd vdd} {*}$unit_p 1 unit "reference mirror"]
    lappend rows [transistor MS1 pmos {sx vss vdd vdd} 0.15e-6 10e-6 1 1 "" "weak pull-up of the start-up node"]
    lappend rows [transistor MS2 nmos {sx nb vss vss} {*}$unit_n 1 unit "start-up sense"]
    lappend rows [transistor MS3 nmos {pg sx vss vss} 0.5e-6 0.5e-6 1 1 "" "pulls pg low while the reference is off"]

    # trim legs: a set bit turns its leg on, so the current rises with the code
    lassign $unit_leg leg_width leg_length
    lappend rows [transistor MR0 pmos {rc1 pg vdd vdd} $leg_width $leg_length 1 $base "$base units" \
        "base units, always on: every corner needs at least this many with the replica [number $area_sigmas] sigma off its area; [number $code_margin] codes under the fewest when last rescaled"]
    lassign $inverter inverter_width inverter_length
    for {set bit 0} {$bit < $bits} {incr bit} {
        set weight [expr {1 << $bit}]
        set port [::lawvce::trim::port $bit]
        lappend rows [transistor MT$bit pmos [list td$bit pg vdd vdd] $leg_width $leg_length 1 $weight \
            "$weight units" "leg of bit $bit"]
        lappend rows [transistor MW$bit pmos [list rc1 tn$bit td$bit vdd] \
            [expr {$switch_width * max(1, $weight / 8.0)}] $switch_length 1 1 "" \
            "switch of bit $bit, 1 um for every 8 units of its leg, at least 1 um"]
        lappend rows [transistor MIP$bit pmos [list tn$bit $port vdd vdd] $inverter_width $inverter_length 1 1 "" \
            "inverter of $port"]
        lappend rows [transistor MIN$bit nmos [list tn$bit $port vss vss] $inverter_width $inverter_length 1 1 "" \
            "inverter of $port"]
    }

    # replica loop, shared by both stages through RB1 and RB2
    lappend rows [bipolar QR1 {rc1 br1 vss vss} 1 "1 emitter" \
        "replica at the density of both stages; its area sigma is [number $area_sigma], which the trim takes out"]
    lappend rows [resistor RR1 {pb1 br1 vss} $RR1 [dict get $widths RR] "replica: $emitters_1 times RB1"]
    lappend rows [transistor MI1 nmos {gp1 rc1 vss vss} 1e-6 1e-6 1 1 "" "inverting stage of the replica loop"]
    lappend rows [transistor MD1 pmos {gp1 gp1 vdd vdd} 1e-6 0.13e-6 1 1 "" "diode load of the inverting stage"]
    lappend rows [transistor MP1P pmos {pb1 gp1 vdd vdd} 20e-6 0.13e-6 1 1 "" "pass device, 20 times the diode"]
    lappend rows [transistor MK1 nmos {pb1 nb vss vss} {*}$unit_n 1 unit "sink on pb1"]
    lappend rows [capacitor CD1 {pb1 vss} $decoupling_capacitor "decoupling of pb1"]
    lappend rows [capacitor CC1 {rc1 vss} $compensation_capacitor \
        "dominant pole of the replica loop; the loop oscillates without it"]

    # bleed bias from the replica side, so that the bleed tracks Q1 and not the trimmed reference
    lappend rows [bipolar QB {gb bb vss vss} 1 "1 emitter" "bleed sense at the density of Q1"]
    lappend rows [resistor RBB {pb1 bb vss} $RR1 [dict get $widths RR] \
        "$emitters_1 times RB1, so QB carries the IB RB drop of Q1"]
    lappend rows [transistor MBD pmos {gb gb vdd vdd} $bleed_diode_width $bleed_length 1 1 "" \
        "diode of the bleed mirror, fixed"]
    return $rows
}

# search variables and trim devices read back from a sizing table
proc ::lawvce::size::point_of {rows} {
    set point {}
    set q2 0
    set bits 0
    foreach row $rows {
        set name [dict get $row device]
        set value [dict get $row value]
        switch -regexp -matchvar match -- $name {
            {^(RF1|RL1|RL2|RREF)$} {
                if {![regexp {^(\S+) ohm$} $value -> resistance] || ![string is double -strict $resistance]} {
                    fail "device $name: value '$value' is not a resistance"
                }
                dict set point $name $resistance
            }
            {^MBL$} {
                if {![regexp {(?:^| )w=(\S+)} [dict get $row parameters] -> width] || ![string is double -strict $width]} {
                    fail "device MBL: no width in '[dict get $row parameters]'"
                }
                dict set point bleed_width $width
            }
            {^MR0$} {
                if {![regexp {(?:^| )m=(\d+)$} [dict get $row parameters] -> base]} {
                    fail "device MR0: no m in '[dict get $row parameters]'"
                }
                dict set point base_units $base
            }
            {^Q2[A-Z]?$} {
                if {![regexp {^Nx=(\d+)$} [dict get $row parameters] -> nx]} {
                    fail "device $name: parameters '[dict get $row parameters]' are not Nx"
                }
                incr q2 $nx
            }
            {^MT\d+$} {
                incr bits
            }
        }
    }
    if {$q2 > 0} {
        dict set point N2 $q2
    }
    dict set point bits $bits
    foreach name {RF1 RL1 bleed_width N2 RL2 RREF base_units} {
        if {![dict exists $point $name]} {
            fail "the sizing table has no $name"
        }
    }
    if {$bits == 0} {
        fail "the sizing table has no trim legs"
    }
    return $point
}

# limits

# judged row -> figure printed by the decks, side and bound
proc ::lawvce::size::bounds {} {
    variable judged
    set rows [::lawvce::limits::rows]
    set bounds {}
    foreach name $judged {
        if {![dict exists $rows $name]} {
            fail "the limits file has no row $name"
        }
        set row [dict get $rows $name]
        set figure [lindex [split [dict get $row figure] .] end]
        if {[dict exists $row min]} {
            dict set bounds $name [list $figure min [dict get $row min]]
        } elseif {[dict exists $row max]} {
            dict set bounds $name [list $figure max [dict get $row max]]
        } else {
            fail "row $name has neither min nor max"
        }
    }
    return $bounds
}

# margin of a figure against its row, positive when met
proc ::lawvce::size::margin {side bound value} {
    if {$side eq "min"} {
        return [expr {$value - $bound}]
    }
    expr {$bound - $value}
}

# the idd row's max and the supply it is judged at
proc ::lawvce::size::supply_row {} {
    set path [::lawvce::limits::path]
    set entries [::lawvce::limits::entries [::lawvce::limits::parse $path] spec $path]
    if {![dict exists $entries idd]} {
        fail "$path: no row idd"
    }
    set entry [dict get $entries idd]
    if {![dict exists $entry at vdd] || ![string is double -strict [dict get $entry at vdd]]} {
        fail "$path: row idd gives no supply in at"
    }
    dict create max [::lawvce::limits::bound idd max] vdd [dict get $entry at vdd]
}

proc ::lawvce::size::hot_temperature {target} {
    tcl::mathfunc::max {*}[dict get $target temp_range]
}

# decks

proc ::lawvce::size::current_sum {names kind} {
    switch -- $kind {
        npn { set device qnpn13g2 ; set prefix q }
        nmos { set device nsg13_lv_nmos ; set prefix n }
        pmos { set device nsg13_lv_pmos ; set prefix n }
    }
    set parameter [expr {$kind eq "npn" ? "ic" : "ids"}]
    join [lmap name $names {format "@%s.xdut.%s.%s\[%s\]" $prefix $name $device $parameter}] " + "
}

proc ::lawvce::size::leg_lines {bits} {
    set lines {}
    set names {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend lines "let leg${bit}_ua = [current_sum xmt$bit pmos]*1e6"
        lappend names leg${bit}_ua
    }
    lappend lines "print [join $names]"
    join $lines \n
}

# options: seed (a mismatch sample), replica (area factor of QR1)
proc ::lawvce::size::deck {kind target corner netlist rows trim {options {}}} {
    variable templates
    variable corners
    if {![dict exists $templates $kind]} {
        fail "unknown deck $kind"
    }
    set settings [::lawvce::limits::corner $corner]
    set libraries {}
    foreach block {mos hbt res cap} {
        set library [dict get $settings $block]
        if {[dict exists $options seed]} {
            append library _mismatch
        }
        dict set libraries $block $library
    }
    set bits [dict get $trim bits]
    set order {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend order $bit
    }
    set replica ""
    if {[dict exists $options replica]} {
        set replica "alter @q.xdut.xqr1.qnpn13g2\[area\] = [dict get $options replica]"
    }
    set seed ""
    if {[dict exists $options seed]} {
        set seed ".option seed=[dict get $options seed]"
    }
    string map [list \
        @MOS@ [dict get $libraries mos] \
        @HBT@ [dict get $libraries hbt] \
        @RES@ [dict get $libraries res] \
        @CAP@ [dict get $libraries cap] \
        @TEMP@ [dict get $settings temp] \
        @VDD@ [dict get $settings vdd] \
        @SEED@ $seed \
        @NETLIST@ [file normalize $netlist] \
        @TRIM_PORTS@ [join [::lawvce::trim::ports $bits]] \
        @TRIM_SOURCES@ [::lawvce::trim::sources $bits vdd] \
        @TRIM_CONTROL@ [string trimright [::lawvce::trim::control $bits [dict get $trim target] vsup] \n] \
        @TRIM_TEMP@ $::lawvce::trim::temperature \
        @TRIM_VDD@ $::lawvce::trim::supply \
        @REPLICA@ $replica \
        @LOW@ [tcl::mathfunc::min {*}[dict get $target band]] \
        @HIGH@ [tcl::mathfunc::max {*}[dict get $target band]] \
        @ROW_VDD@ [dict get [supply_row] vdd] \
        @HOT@ [hot_temperature $target] \
        @TOP@ [expr {(1 << $bits) - 1}] \
        @BITS@ $order \
        @REFERENCE_CURRENT@ [current_sum xmn2 nmos] \
        @BASE_CURRENT@ [current_sum xmr0 pmos] \
        @REPLICA_CURRENT@ [current_sum xqr1 npn] \
        @Q1_CURRENT@ [current_sum [instance_names $rows Q1] npn] \
        @Q2_CURRENT@ [current_sum [instance_names $rows Q2] npn] \
        @LEG_CURRENTS@ [leg_lines $bits] \
        ] [::lawvce::read_file [dict get $templates $kind]]
}

# tables

proc ::lawvce::size::read_bias {path} {
    variable bias_columns
    set rows [::lawvce::choose::read_table $path $bias_columns]
    if {[llength $rows] != 1} {
        fail "$path: [llength $rows] rows, one bias point expected"
    }
    set bias [lindex $rows 0]
    if {![dict exists $bias instances]} {
        fail "$path: column instances: missing"
    }
    set emitters [dict get $bias N]
    if {![string is integer -strict $emitters] || $emitters < 1} {
        fail "$path: N '$emitters' is not a positive whole number"
    }
    set instances [dict get $bias instances]
    if {[catch {llength $instances}] || [llength $instances] == 0} {
        fail "$path: instances '$instances' is not a list of Nx"
    }
    foreach nx $instances {
        if {![string is integer -strict $nx] || $nx < 1 || $nx > $::lawvce::choose::largest_nx} {
            fail "$path: instance Nx '$nx' is not a whole number from 1 to $::lawvce::choose::largest_nx"
        }
    }
    if {[tcl::mathop::+ {*}$instances] != $emitters} {
        fail "$path: instances $instances do not add up to N $emitters"
    }
    foreach column {J VCE IC} {
        if {[dict get $bias $column] <= 0} {
            fail "$path: $column [dict get $bias $column] is not positive"
        }
    }
    return $bias
}

proc ::lawvce::size::read_sizing {path} {
    if {[catch {::lawvce::schematic::read_sizing $path} rows]} {
        fail $rows
    }
    return $rows
}

# bits, target in A, base units and unit current in A
proc ::lawvce::size::read_trim {path} {
    if {[catch {::lawvce::trim::table $path} table]} {
        fail $table
    }
    dict create bits [dict get $table bits] target [expr {[dict get $table target_ma] * 1e-3}] \
        base_units [dict get $table base_units] unit [expr {[dict get $table unit_ua] * 1e-6}]
}

proc ::lawvce::size::trim_text {trim comment} {
    set text "# $comment\n"
    append text "bits,target_ma,base_units,unit_ua\n"
    append text [format "%d,%s,%d,%s\n" [dict get $trim bits] \
        [format %.3f [expr {[dict get $trim target] * 1e3}]] [dict get $trim base_units] \
        [format %.4g [expr {[dict get $trim unit] * 1e6}]]]
}

proc ::lawvce::size::csv_text {columns rows comment} {
    set text "# $comment\n"
    append text [::csv::join $columns] \n
    foreach row $rows {
        append text [::csv::join [lmap column $columns {dict get $row $column}]] \n
    }
    return $text
}

# judging an attempt

# corner -> figures of the sp and noise decks; returns the margins, the
# constraints missed and the keys that order attempts
proc ::lawvce::size::judge {figures floor} {
    variable corners
    variable hot_corners
    variable headroom_corner
    variable vce_allowance
    variable slack
    set bounds [bounds]
    set stability [::lawvce::limits::bound stability min]
    set idd [dict get [supply_row] max]

    set least ""
    set least_at ""
    set margins {}
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            fail "no figures at $corner"
        }
        dict for {name bound} $bounds {
            lassign $bound figure side limit
            set value [dict get $figures $corner $figure]
            set margin [margin $side $limit $value]
            dict set margins $name $corner $margin
            if {$least eq "" || $margin < $least} {
                set least $margin
                set least_at "$name at $corner"
            }
        }
    }

    # constraints, each missed one adding its shortfall over its scale
    set misses {}
    set violation 0.0
    set floor_needed [expr {$floor + $vce_allowance}]
    set vce [dict get $figures $headroom_corner vce1]
    if {$vce < $floor_needed - $slack} {
        lappend misses "VCE1 [number $vce] V under [number $floor] + [number $vce_allowance] V at $headroom_corner"
        set violation [expr {$violation + ($floor_needed - $vce) / 0.01}]
    }
    variable held
    variable held_guard
    foreach name $held {
        foreach corner $corners {
            set margin [dict get $margins $name $corner]
            if {$margin < $held_guard - $slack} {
                lappend misses "$name [number [expr {$held_guard - $margin}]] dB short of the limit plus [number $held_guard] dB at $corner"
                set violation [expr {$violation + ($held_guard - $margin) / 0.01}]
            }
        }
    }
    variable mismatch_allowances
    dict for {name allowance} $mismatch_allowances {
        set margin [dict get $margins $name $headroom_corner]
        if {$margin < $allowance - $slack} {
            lappend misses "$name [number [expr {$allowance - $margin}]] dB short of the limit plus [number $allowance] dB at $headroom_corner"
            set violation [expr {$violation + ($allowance - $margin) / 0.01}]
        }
    }
    set mu ""
    foreach corner $corners {
        set value [dict get $figures $corner mu_min]
        if {$mu eq "" || $value < $mu} {
            set mu $value
        }
        if {$value < $stability - $slack} {
            lappend misses "mu [number $value] under [number $stability] at $corner"
            set violation [expr {$violation + ($stability - $value) / 0.01}]
        }
    }
    set hot ""
    foreach corner $hot_corners {
        set value [dict get $figures $corner idd_row_ma]
        if {$hot eq "" || $value > $hot} {
            set hot $value
        }
        if {$value > $idd + $slack} {
            lappend misses "idd [number $value] mA over [number $idd] mA at $corner"
            set violation [expr {$violation + ($value - $idd) / 0.01}]
        }
    }
    dict create least_margin $least least_at $least_at margins $margins \
        feasible [expr {[llength $misses] == 0}] misses $misses violation $violation \
        mu_min $mu idd_hot_ma $hot vce1 $vce q2_ma [dict get $figures typical q2_ma]
}

# 1 when attempt a is kept over attempt b: a feasible one over one that is
# not, then the least shortfall among those that are not, then the larger
# least margin, then the lower current in Q2, then the larger RF1
proc ::lawvce::size::better {a b} {
    variable resolution
    if {[dict get $a failed] != [dict get $b failed]} {
        return [dict get $b failed]
    }
    if {[dict get $a failed]} {
        return 0
    }
    set judged_a [dict get $a judged]
    set judged_b [dict get $b judged]
    if {[dict get $judged_a feasible] != [dict get $judged_b feasible]} {
        return [dict get $judged_a feasible]
    }
    if {![dict get $judged_a feasible]} {
        set shortfall_a [format %.6f [dict get $judged_a violation]]
        set shortfall_b [format %.6f [dict get $judged_b violation]]
        if {$shortfall_a != $shortfall_b} {
            return [expr {$shortfall_a < $shortfall_b}]
        }
    }
    set digits [expr {max(0, int(round(-log10($resolution))))}]
    set margin_a [format %.${digits}f [dict get $judged_a least_margin]]
    set margin_b [format %.${digits}f [dict get $judged_b least_margin]]
    if {$margin_a != $margin_b} {
        return [expr {$margin_a > $margin_b}]
    }
    set q2_a [format %.4f [dict get $judged_a q2_ma]]
    set q2_b [format %.4f [dict get $judged_b q2_ma]]
    if {$q2_a != $q2_b} {
        return [expr {$q2_a < $q2_b}]
    }
    expr {[dict get $a point RF1] > [dict get $b point RF1]}
}

# the first of the best attempts
proc ::lawvce::size::best {attempts} {
    set kept ""
    foreach attempt $attempts {
        if {$kept eq "" || [better $attempt $kept]} {
            set kept $attempt
        }
    }
    return $kept
}

# points one step away in each variable, within its range
proc ::lawvce::size::neighbours {point} {
    variable variables
    set result {}
    dict for {name range} $variables {
        foreach direction {-1 1} {
            set value [expr {[dict get $point $name] + $direction * [dict get $range step]}]
            if {$value < [dict get $range least] - 1e-12 || $value > [dict get $range greatest] + 1e-12} {
                continue
            }
            set other $point
            dict set other $name [tidy $name $value]
            lappend result [list $name $direction $other]
        }
    }
    return $result
}

# steps leave no rounding residue in the variables
proc ::lawvce::size::tidy {name value} {
    if {$name eq "N2"} {
        return [expr {int(round($value))}]
    }
    return [expr {double([format %.6g $value])}]
}

proc ::lawvce::size::point_key {point} {
    join [lmap name {RF1 RL1 bleed_width N2 RL2} {format %.6g [dict get $point $name]}] /
}

proc ::lawvce::size::start_point {} {
    variable variables
    set point {}
    dict for {name range} $variables {
        dict set point $name [tidy $name [dict get $range start]]
    }
    return $point
}

# an attempt: its point, the figures or the failure, and the judgement
proc ::lawvce::size::attempt {point result floor} {
    if {[dict exists $result failed]} {
        return [dict create point $point failed 1 reason [dict get $result failed] figures {} judged {}]
    }
    set figures [dict get $result figures]
    dict create point $point failed 0 reason "" figures $figures judged [judge $figures $floor]
}

# ngspice runs

proc ::lawvce::size::netlist_for {target bias point trim folder} {
    set rows [devices [sizes $target $bias $point $trim]]
    file mkdir $folder
    if {[catch {::lawvce::schematic::lna_from_rows $rows $folder $folder} netlist]} {
        fail "netlist of [point_key $point]: $netlist"
    }
    list $rows $netlist
}

# run every deck.sp below the folders, LAWVCE_JOBS at a time; folder -> printed text or failure
proc ::lawvce::size::run_decks {folders} {
    set exits [::lawvce::sweep::run_folders $folders [::lawvce::sweep::job_count]]
    set results {}
    foreach folder $folders {
        set output [file join $folder ngspice.out]
        set text [expr {[file exists $output] ? [::lawvce::read_file $output] : ""}]
        set problem ""
        if {[dict get $exits $folder] ne "0"} {
            set problem "ngspice [dict get $exits $folder]"
        }
        set errors [file join $folder ngspice.err]
        if {$problem eq "" && [file exists $errors]} {
            foreach line [split [::lawvce::read_file $errors] \n] {
                if {[regexp {^\s*Error\M} $line] || [regexp {simulation\(s\) aborted} $line]} {
                    set problem [string trim $line]
                    break
                }
            }
        }
        dict set results $folder [dict create text $text problem $problem]
    }
    return $results
}

proc ::lawvce::size::values {run names source} {
    if {[dict get $run problem] ne ""} {
        error "$source: [dict get $run problem]"
    }
    ::lawvce::parse_values [dict get $run text] $names $source
}

# the trim control's two errors are a code pinned at an end of the range,
# which the range decks measure rather than fail on
proc ::lawvce::size::trim_values {run bits source} {
    variable trim_names
    if {[dict get $run problem] ne ""} {
        error "$source: [dict get $run problem]"
    }
    set under 0
    set coarse 0
    set lines {}
    foreach line [split [dict get $run text] \n] {
        if {[regexp {^\s*Error: trim target .* is under the range} $line]} {
            set under 1
            continue
        }
        if {[regexp {^\s*Error: trim target .* is not reached within} $line]} {
            set coarse 1
            continue
        }
        lappend lines $line
    }
    set names $trim_names
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names leg${bit}_ua
    }
    set values [::lawvce::parse_values [join $lines \n] $names $source]
    dict set values under $under
    dict set values coarse $coarse
    return $values
}

proc ::lawvce::size::spice {method args} {
    spice_$method {*}$args
}

# attempts: list of name point; returns name -> {figures corner -> values} or {failed reason}
proc ::lawvce::size::spice_attempts {target bias trim attempts folder} {
    variable corners
    variable sp_names
    variable noise_names
    set folders {}
    set runs {}
    foreach {name point} $attempts {
        set run [file join $folder $name]
        file delete -force $run
        lassign [netlist_for $target $bias $point $trim $run] rows netlist
        ::lawvce::write_file [file join $run sizing.csv] \
            [csv_text $::lawvce::size::columns $rows "attempt [point_key $point] of lawvce size"]
        foreach corner $corners {
            foreach kind {sp noise} {
                set deck_folder [file join $run $corner $kind]
                ::lawvce::write_file [file join $deck_folder deck.sp] [deck $kind $target $corner $netlist $rows $trim]
                lappend folders $deck_folder
            }
        }
        dict set runs $name $run
    }
    set printed [run_decks $folders]

    set results {}
    foreach {name point} $attempts {
        set run [dict get $runs $name]
        if {[catch {
            set figures {}
            foreach corner $corners {
                set sp_folder [file join $run $corner sp]
                set noise_folder [file join $run $corner noise]
                set sp [values [dict get $printed $sp_folder] $sp_names $sp_folder/ngspice.out]
                set noise [values [dict get $printed $noise_folder] $noise_names $noise_folder/ngspice.out]
                if {[dict get $sp trim_code] != [dict get $noise trim_code]} {
                    error "$corner: the sp deck trims to code [dict get $sp trim_code], the noise deck to [dict get $noise trim_code]"
                }
                dict set figures $corner [dict merge $sp [dict create nf_max_db [dict get $noise nf_max_db]]]
            }
        } message]} {
            dict set results $name [dict create failed $message]
        } else {
            dict set results $name [dict create figures $figures]
        }
    }
    return $results
}

# runs: list of name corner options; returns name -> trim deck values or {failed reason}
proc ::lawvce::size::spice_trim {target bias trim point runs folder} {
    set folder [file normalize $folder]
    file delete -force $folder
    lassign [netlist_for $target $bias $point $trim $folder] rows netlist
    set folders {}
    foreach {name corner options} $runs {
        set deck_folder [file join $folder $name]
        ::lawvce::write_file [file join $deck_folder deck.sp] [deck trim $target $corner $netlist $rows $trim $options]
        lappend folders $deck_folder
    }
    set printed [run_decks $folders]
    set results {}
    foreach {name corner options} $runs {
        set deck_folder [file join $folder $name]
        if {[catch {trim_values [dict get $printed $deck_folder] [dict get $trim bits] $deck_folder/ngspice.out} values]} {
            dict set results $name [dict create failed $values]
        } else {
            dict set results $name $values
        }
    }
    return $results
}

# trim rules

# units of the unit leg that one run needs to meet the target exactly, and
# its step as a share of the target, from its code and the code next to it
proc ::lawvce::size::units_needed {values base target} {
    set target_ma [expr {$target * 1e3}]
    set code [dict get $values trim_code]
    set other [dict get $values other_code]
    if {$other == $code} {
        fail "the step is measured at the code itself"
    }
    set step [expr {([dict get $values other_ma] - [dict get $values trim_ma]) / double($other - $code)}]
    if {$step <= 0} {
        fail "the supply current does not rise from code $code to code $other"
    }
    list [expr {$base + $code + ($target_ma - [dict get $values trim_ma]) / $step}] [expr {$step / $target_ma}]
}

# the replica area factors of the range runs
proc ::lawvce::size::area_factors {} {
    variable area_sigma
    variable area_sigmas
    list [format %.4g [expr {1.0 - $area_sigmas * $area_sigma}]] [format %.4g [expr {1.0 + $area_sigmas * $area_sigma}]]
}

proc ::lawvce::size::range_runs {} {
    variable corners
    set runs {}
    foreach corner $corners {
        foreach factor [area_factors] {
            lappend runs "${corner}_area$factor" $corner [list replica $factor]
        }
    }
    return $runs
}

# name -> units and step share of every range run
proc ::lawvce::size::range_units {results trim} {
    set measured {}
    dict for {name values} $results {
        if {[dict exists $values failed]} {
            fail "trim range run $name: [dict get $values failed]"
        }
        dict set measured $name [units_needed $values [dict get $trim base_units] [dict get $trim target]]
    }
    return $measured
}

# problems of a trim against the range runs: a run that needs a code under 0
# or over the top, or a step over the residual
proc ::lawvce::size::range_problems {results measured trim} {
    set residual $::lawvce::trim::residual
    set base [dict get $trim base_units]
    set top [expr {(1 << [dict get $trim bits]) - 1}]
    set problems {}
    dict for {name values} $results {
        lassign [dict get $measured $name] units share
        if {$units < $base - 1e-9} {
            lappend problems "$name needs [number $units] units, under the base $base"
        } elseif {$units >= $base + $top + 1 - 1e-9} {
            lappend problems "$name needs [number $units] units, over the top [expr {$base + $top}]"
        }
        if {$share > $residual + 1e-12} {
            lappend problems "$name steps by [format %.2f [expr {$share * 100}]] % of the target, over [number [expr {$residual * 100}]] %"
        }
    }
    return $problems
}

# rescale the unit current (RREF) and the base units so that the bits span
# the units every range run needs, less code_margin at each end, which gives
# the finest step that covers the range
proc ::lawvce::size::choose_dac {measured trim} {
    variable code_margin
    set residual $::lawvce::trim::residual
    set bits [dict get $trim bits]
    set top [expr {(1 << $bits) - 1}]
    set low ""
    set high ""
    set share 0.0
    dict for {name item} $measured {
        lassign $item units step
        if {$low eq "" || $units < $low} {
            set low $units
        }
        if {$high eq "" || $units > $high} {
            set high $units
        }
        set share [expr {max($share, $step)}]
    }
    if {$high - $low <= 0} {
        fail "the range runs need no span of units"
    }
    set scale [expr {($top - 2.0 * $code_margin) / ($high - $low)}]
    set reference [expr {round([dict get $trim RREF] * $scale / 100.0) * 100.0}]
    set scale [expr {$reference / [dict get $trim RREF]}]
    set finest [expr {$share / $scale}]
    if {$finest > $residual} {
        fail "$bits bits cannot cover [number $low] to [number $high] units at a step of at most [number [expr {$residual * 100}]] % of the target: the step would be [format %.2f [expr {$finest * 100}]] %"
    }
    set base [expr {int(floor($low * $scale)) - $code_margin}]
    if {$base < 1} {
        fail "the range runs leave no base units ([number [expr {$low * $scale}]] units at the lowest)"
    }
    dict set trim RREF $reference
    dict set trim base_units $base
    return $trim
}

# target at the trim temperature and supply: the highest on the grid that
# keeps the largest slope times the target under the idd row
proc ::lawvce::size::trim_target {slopes} {
    variable target_grid
    set idd [expr {[dict get [supply_row] max] * 1e-3}]
    set largest ""
    set binding ""
    foreach {where slope} $slopes {
        if {![string is double -strict $slope] || $slope <= 0} {
            fail "slope '$slope' at $where is not a positive number"
        }
        if {$largest eq "" || $slope > $largest} {
            set largest $slope
            set binding $where
        }
    }
    if {$largest eq ""} {
        fail "no slope to set the trim target from"
    }
    set target [expr {floor($idd / $largest / $target_grid + 1e-9) * $target_grid}]
    list [expr {double([format %.6g $target])}] $largest $binding
}

# corner slopes of an attempt, as where slope pairs
proc ::lawvce::size::corner_slopes {figures} {
    variable corners
    set slopes {}
    foreach corner $corners {
        lappend slopes $corner [expr {[dict get $figures $corner idd_hot_ma] / [dict get $figures $corner trim_ma]}]
    }
    return $slopes
}

# the trimmed replica current at typical against the mirror ratio times the
# unit currents read at the operating point. MR0 has no switch, so its unit
# is read apart from that of the legs, whose switches lower their drain
# voltage by a few tenths of a volt.
proc ::lawvce::size::hand_check {values trim emitters_1 emitters_2} {
    variable stage_tolerance
    set base [dict get $trim base_units]
    set code [dict get $values trim_code]
    set base_unit [expr {[dict get $values base_ua] / $base}]
    set leg_unit $base_unit
    for {set bit [expr {[dict get $trim bits] - 1}]} {$bit >= 0} {incr bit -1} {
        if {$code & (1 << $bit)} {
            set leg_unit [expr {[dict get $values leg${bit}_ua] / double(1 << $bit)}]
            break
        }
    }
    set replica [expr {$base * $base_unit + $code * $leg_unit}]
    set lsb [expr {($replica - [dict get $values replica_ua]) / $leg_unit}]
    set q1 [expr {[dict get $values q1_ua] / ($emitters_1 * $replica) - 1.0}]
    set q2 [expr {[dict get $values q2_ua] / ($emitters_2 * $replica) - 1.0}]
    set problems {}
    if {abs($lsb) > 0.5} {
        lappend problems "replica [number [dict get $values replica_ua]] uA is [format %.2f $lsb] LSB off the hand value [number $replica] uA at code $code"
    }
    foreach {name error} [list Q1 $q1 Q2 $q2] {
        if {abs($error) > $stage_tolerance} {
            lappend problems "$name is [format %.2f [expr {$error * 100}]] % off the emitters times the hand replica current"
        }
    }
    dict create replica_ua $replica error_lsb $lsb q1_error $q1 q2_error $q2 \
        unit_ua $base_unit leg_unit_ua $leg_unit problems $problems
}

# attempts table

proc ::lawvce::size::attempt_columns {} {
    variable corners
    variable judged
    variable headroom_corner
    set columns {attempt round RF1 RL1 bleed_width_um N2 RL2 target_ma}
    foreach name $judged {
        foreach corner $corners {
            lappend columns ${name}_$corner
        }
    }
    foreach corner $corners {
        lappend columns code_$corner
    }
    lappend columns mu_min vce1_$headroom_corner idd_hot_ma q2_ma least_margin_db least_at verdict reason
    return $columns
}

proc ::lawvce::size::attempt_row {attempt verdict reason} {
    variable corners
    variable headroom_corner
    set point [dict get $attempt point]
    set row [dict create attempt [dict get $attempt id] round [dict get $attempt round] \
        RF1 [number [dict get $point RF1]] RL1 [number [dict get $point RL1]] \
        bleed_width_um [number [expr {[dict get $point bleed_width] * 1e6}]] \
        N2 [dict get $point N2] RL2 [number [dict get $point RL2]] \
        target_ma [format %.3f [expr {[dict get $attempt target] * 1e3}]]]
    set columns [attempt_columns]
    if {[dict get $attempt failed]} {
        foreach column [lrange $columns 8 end-2] {
            dict set row $column ""
        }
    } else {
        set figures [dict get $attempt figures]
        set judged [dict get $attempt judged]
        dict for {name bound} [bounds] {
            set figure [lindex $bound 0]
            foreach corner $corners {
                dict set row ${name}_$corner [format %.3f [dict get $figures $corner $figure]]
            }
        }
        foreach corner $corners {
            dict set row code_$corner [dict get $figures $corner trim_code]
        }
        dict set row mu_min [format %.3f [dict get $judged mu_min]]
        dict set row vce1_$headroom_corner [format %.4f [dict get $judged vce1]]
        dict set row idd_hot_ma [format %.4f [dict get $judged idd_hot_ma]]
        dict set row q2_ma [format %.4f [dict get $judged q2_ma]]
        dict set row least_margin_db [format %.3f [dict get $judged least_margin]]
        dict set row least_at [dict get $judged least_at]
    }
    dict set row verdict $verdict
    dict set row reason $reason
    return $row
}

proc ::lawvce::size::step_name {from to} {
    dict for {name value} $to {
        if {[dict get $from $name] != $value} {
            set sign [expr {$value > [dict get $from $name] ? "+" : "-"}]
            return "$name $sign[step_text $name]"
        }
    }
    return "the winner"
}

# search

# simulate the points not yet in the cache, at most budget of them; returns
# how many were simulated
proc ::lawvce::size::evaluate {context points budget} {
    variable state
    set fresh {}
    foreach point $points {
        set key [point_key $point]
        if {![dict exists $state cache $key] && $key ni [dict keys $fresh]} {
            dict set fresh $key $point
        }
    }
    set fresh [dict values $fresh]
    if {[llength $fresh] > $budget} {
        set fresh [lrange $fresh 0 $budget-1]
    }
    if {[llength $fresh] == 0} {
        return 0
    }
    dict with context {}
    set named {}
    foreach point $fresh {
        dict incr state count
        set id [dict get $state count]
        lappend named [format a%03d $id] $point
    }
    set results [{*}$simulator attempts $target $bias $trim $named [file join $folder attempts]]
    foreach {name point} $named {
        if {![dict exists $results $name]} {
            fail "the simulation returned nothing for attempt $name"
        }
        set attempt [attempt $point [dict get $results $name] [dict get $bias VCE]]
        dict set attempt id $name
        dict set attempt round $round
        dict set attempt target [dict get $trim target]
        dict set state cache [point_key $point] $attempt
        dict lappend state attempts $attempt
    }
    return [llength $fresh]
}

proc ::lawvce::size::cached {point} {
    variable state
    dict get $state cache [point_key $point]
}

# steepest ascent over the neighbourhood from start, until no neighbour is
# better or the attempt limit is reached
proc ::lawvce::size::climb {context start} {
    variable state
    variable attempt_limit
    evaluate $context [list $start] [expr {$attempt_limit - [dict get $state count]}]
    if {[dict get $state count] == 0 || ![dict exists $state cache [point_key $start]]} {
        fail "the attempt limit $attempt_limit leaves no attempt for the start point"
    }
    set current [cached $start]
    while 1 {
        set near [lmap item [neighbours [dict get $current point]] {lindex $item 2}]
        set budget [expr {$attempt_limit - [dict get $state count]}]
        evaluate $context $near $budget
        set candidates [list $current]
        set complete 1
        foreach point $near {
            if {[dict exists $state cache [point_key $point]]} {
                lappend candidates [cached $point]
            } else {
                set complete 0
            }
        }
        set kept [best $candidates]
        if {$kept eq $current} {
            return [dict create winner $current complete $complete]
        }
        if {!$complete} {
            return [dict create winner $kept complete 0]
        }
        set current $kept
    }
}

# trim range and samples

# range runs at the point until no code pins and no step is too coarse;
# rescale first when asked, and after every pass that misses
proc ::lawvce::size::fit_dac {context point rescale} {
    dict with context {}
    for {set pass 1} {$pass <= 4} {incr pass} {
        set results [{*}$simulator trim $target $bias $trim $point [range_runs] [file join $folder range$pass]]
        set measured [range_units $results $trim]
        set problems [range_problems $results $measured $trim]
        if {!$rescale && [llength $problems] == 0} {
            return [dict create trim $trim results $results measured $measured]
        }
        set trim [choose_dac $measured $trim]
        set rescale 0
    }
    fail "the trim range still misses after 4 rescalings: [join $problems {; }]"
}

proc ::lawvce::size::sample_runs {} {
    variable sample_count
    variable first_seed
    variable slope_corner
    variable headroom_corner
    set runs {}
    foreach corner [list $slope_corner $headroom_corner] {
        for {set seed $first_seed} {$seed < $first_seed + $sample_count} {incr seed} {
            lappend runs ${corner}_$seed $corner [list seed $seed]
        }
    }
    return $runs
}

proc ::lawvce::size::sample_rows {results} {
    set rows {}
    foreach {name corner options} [sample_runs] {
        set row [dict create corner $corner seed [dict get $options seed]]
        set values [dict get $results $name]
        if {[dict exists $values failed]} {
            foreach column {trim_code trim_ma idd_hot_ma slope vce1} {
                dict set row $column ""
            }
            dict set row reason [dict get $values failed]
        } else {
            dict set row trim_code [dict get $values trim_code]
            dict set row trim_ma [format %.5f [dict get $values trim_ma]]
            dict set row idd_hot_ma [format %.5f [dict get $values idd_hot_ma]]
            dict set row slope [format %.5f [expr {[dict get $values idd_hot_ma] / [dict get $values trim_ma]}]]
            dict set row vce1 [format %.5f [dict get $values vce1]]
            dict set row reason [expr {[dict get $values under] || [dict get $values coarse] ? "code pinned at an end of the range" : ""}]
        }
        lappend rows $row
    }
    return $rows
}

proc ::lawvce::size::read_samples {path} {
    variable sample_columns
    variable sample_count
    variable slope_corner
    variable headroom_corner
    set rows [::lawvce::choose::read_table $path [lrange $sample_columns 1 end]]
    set counts [dict create $slope_corner 0 $headroom_corner 0]
    foreach row $rows {
        foreach column {corner reason} {
            if {![dict exists $row $column]} {
                fail "$path: column $column: missing"
            }
        }
        set corner [dict get $row corner]
        if {![dict exists $counts $corner]} {
            fail "$path: corner '$corner' is not $slope_corner or $headroom_corner"
        }
        if {[dict get $row reason] ne ""} {
            fail "$path: sample [dict get $row seed] at $corner: [dict get $row reason]"
        }
        foreach column {trim_ma idd_hot_ma slope vce1} {
            if {![::lawvce::choose::is_number [dict get $row $column]] || [dict get $row $column] <= 0} {
                fail "$path: sample [dict get $row seed] at $corner: $column '[dict get $row $column]' is not a positive number"
            }
        }
        dict incr counts $corner
    }
    dict for {corner count} $counts {
        if {$count != $sample_count} {
            fail "$path: $count samples at $corner, not $sample_count"
        }
    }
    return $rows
}

# the sample slopes as where slope pairs, and the spread of VCE1
proc ::lawvce::size::sample_figures {rows} {
    variable headroom_corner
    set slopes {}
    set vce {}
    foreach row $rows {
        if {[dict get $row reason] ne ""} {
            fail "sample [dict get $row seed] at [dict get $row corner]: [dict get $row reason]"
        }
        # the slope of every sample at both corners: idd binds at fast_hot,
        # and the slower devices at slow_hot rise as steeply with temperature
        lappend slopes "[dict get $row corner] seed [dict get $row seed]" [dict get $row slope]
        if {[dict get $row corner] eq $headroom_corner} {
            lappend vce [dict get $row vce1]
        }
    }
    if {[llength $vce] < 2} {
        fail "fewer than two VCE1 samples at $headroom_corner"
    }
    set mean [expr {[tcl::mathop::+ {*}$vce] / double([llength $vce])}]
    set sum 0.0
    foreach value $vce {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set spread [expr {sqrt($sum / ([llength $vce] - 1))}]
    dict create slopes $slopes spread $spread least [tcl::mathfunc::min {*}$vce] mean $mean
}

proc ::lawvce::size::allowance_problem {spread} {
    variable vce_allowance
    if {2.0 * $spread > $vce_allowance + 1e-12} {
        return "the VCE1 allowance [number $vce_allowance] V is under twice the spread of VCE1 over the samples, [number [expr {2.0 * $spread}]] V"
    }
    return ""
}

# outputs

proc ::lawvce::size::sizing_comment {source} {
    return "generated by lawvce size-search from $source, confirmed by lawvce size"
}

proc ::lawvce::size::trim_comment {source} {
    return "generated by lawvce size from $source and the sizing runs"
}

proc ::lawvce::size::summary {attempt trim} {
    variable corners
    set lines [list [format "%-10s %8s %8s %8s %8s %7s %8s %7s %5s" corner s21_db s11_db nf_db s22_db mu idd_ma vce1 code]]
    foreach corner $corners {
        set figures [dict get $attempt figures $corner]
        lappend lines [format "%-10s %8.3f %8.3f %8.3f %8.3f %7.3f %8.4f %7.4f %5d" $corner \
            [dict get $figures s21_min_db] [dict get $figures s11_max_db] [dict get $figures nf_max_db] \
            [dict get $figures s22_max_db] [dict get $figures mu_min] [dict get $figures idd_row_ma] \
            [dict get $figures vce1] [dict get $figures trim_code]]
    }
    set judged [dict get $attempt judged]
    lappend lines "least margin [format %.3f [dict get $judged least_margin]] dB ([dict get $judged least_at]),\
        trim target [format %.3f [expr {[dict get $trim target] * 1e3}]] mA, [dict get $trim bits] bits,\
        [dict get $trim base_units] base units, RREF [number [dict get $trim RREF]] ohm"
    join $lines \n
}

# rows rebuilt from the rules against the committed ones, column by column
proc ::lawvce::size::row_difference {committed rebuilt} {
    variable columns
    if {[llength $committed] != [llength $rebuilt]} {
        return "[llength $committed] devices, the rules give [llength $rebuilt]"
    }
    foreach old $committed new $rebuilt {
        foreach column $columns {
            if {[dict get $old $column] ne [dict get $new $column]} {
                return "device [dict get $old device]: $column '[dict get $old $column]', the rules give '[dict get $new $column]'"
            }
        }
    }
    return ""
}

# verdict and reason of an attempt beside the one kept, which the reason
# calls by name
proc ::lawvce::size::verdict_of {attempt kept {name "the kept one"}} {
    variable resolution
    if {[dict get $attempt failed]} {
        return [list failed [dict get $attempt reason]]
    }
    set judged [dict get $attempt judged]
    if {$attempt eq $kept} {
        if {[dict get $judged feasible]} {
            return [list kept "largest least margin among the feasible attempts"]
        }
        return [list kept "no attempt is feasible, so the least shortfall is kept: [join [dict get $judged misses] {; }]"]
    }
    if {![dict get $judged feasible]} {
        return [list infeasible [join [dict get $judged misses] "; "]]
    }
    if {$kept eq "" || [dict get $kept failed]} {
        return [list feasible ""]
    }
    set digits [expr {max(0, int(round(-log10($resolution))))}]
    set margin [format %.${digits}f [dict get $judged least_margin]]
    set other [format %.${digits}f [dict get $kept judged least_margin]]
    if {$margin < $other} {
        return [list feasible "least margin under that of $name"]
    }
    if {$margin > $other} {
        return [list feasible "least margin over that of $name"]
    }
    list feasible "least margin equal to that of $name, which has the lower Q2 current or the larger RF1"
}

# views of the project, named relative to it when it is the working folder
proc ::lawvce::size::views_folder {} {
    set root [file dirname $::lawvce::home]
    if {[file normalize [pwd]] eq $root} {
        return views
    }
    file join $root views
}

# make size-search: the whole search, then its winner, attempts, trim and
# samples go to build/lawvce and to views
proc ::lawvce::size::search {target build {simulator ::lawvce::size::spice} {views ""}} {
    variable state
    variable round_limit
    variable trim_bits
    variable start_target
    variable start_base
    variable start_reference
    variable columns
    variable sample_columns
    variable attempt_limit
    if {$views eq ""} {
        set views [views_folder]
    }
    set folder [file join $build lawvce]
    set source [file join $folder bias_point.csv]
    set bias [read_bias $source]
    set runs [file join $folder runs size_search]
    file delete -force $runs
    set state [dict create count 0 cache {} attempts {}]
    set trim [dict create bits $trim_bits target $start_target base_units $start_base RREF $start_reference]
    set point [start_point]
    set context [dict create target $target bias $bias trim $trim simulator $simulator folder [file join $runs round0] round 0]
    set trim [dict get [fit_dac $context $point 1] trim]

    set problems {}
    set seen {}
    for {set round 1} {1} {incr round} {
        if {$round > $round_limit} {
            lappend problems "the trim has not settled after $round_limit rounds"
            break
        }
        dict set state cache {}
        set round_folder [file join $runs round$round]
        set context [dict create target $target bias $bias trim $trim simulator $simulator folder $round_folder round $round]
        set climbed [climb $context $point]
        set winner [dict get $climbed winner]
        if {[dict get $winner failed]} {
            fail "every attempt of round $round failed, the first: [dict get $winner reason]"
        }
        puts "lawvce size-search: round $round, [dict get $state count] attempts, least margin [format %.3f [dict get $winner judged least_margin]] dB at [point_key [dict get $winner point]]"

        set sampled [{*}$simulator trim $target $bias $trim [dict get $winner point] [sample_runs] [file join $round_folder samples]]
        set samples [sample_rows $sampled]
        if {![dict get $climbed complete]} {
            lappend problems "stopped at the attempt limit $attempt_limit before every neighbour of the winner was tried"
            break
        }
        if {[catch {sample_figures $samples} message]} {
            lappend problems $message
            break
        }
        set figures $message
        lassign [trim_target [concat [corner_slopes [dict get $winner figures]] [dict get $figures slopes]]] new_target slope binding
        set next $trim
        dict set next target $new_target
        dict set context trim $next
        set next [dict get [fit_dac $context [dict get $winner point] 0] trim]
        if {[dict get $next target] == [dict get $trim target] && [dict get $next base_units] == [dict get $trim base_units] \
                && [dict get $next RREF] == [dict get $trim RREF]} {
            break
        }
        set trim $next
        set point [dict get $winner point]
    }

    # the unit current and the hand check at typical
    set checked [{*}$simulator trim $target $bias $trim [dict get $winner point] {check typical {}} [file join $runs check]]
    set check [dict get $checked check]
    if {[dict exists $check failed]} {
        fail "check run: [dict get $check failed]"
    }
    set hand [hand_check $check $trim [dict get $bias N] [dict get $winner point N2]]
    lappend problems {*}[dict get $hand problems]
    dict set trim unit [expr {[dict get $hand unit_ua] * 1e-6}]
    if {[info exists figures]} {
        set allowance [allowance_problem [dict get $figures spread]]
        if {$allowance ne ""} {
            lappend problems $allowance
        }
    }

    set table {}
    foreach attempt [dict get $state attempts] {
        lassign [verdict_of $attempt $winner] verdict reason
        if {[dict get $attempt round] != [dict get $winner round] && $verdict ne "failed"} {
            set reason "round [dict get $attempt round], under an earlier trim; $reason"
        }
        lappend table [attempt_row $attempt $verdict $reason]
    }
    set rows [devices [sizes $target $bias [dict get $winner point] $trim]]
    set comment "generated by lawvce size-search from $source"
    set texts [list \
        sizing.csv [csv_text $columns $rows [sizing_comment $source]] \
        sizing_attempts.csv [csv_text [attempt_columns] $table $comment] \
        trim.csv [trim_text $trim [trim_comment $source]] \
        sizing_samples.csv [csv_text [concat $sample_columns reason] $samples $comment]]
    foreach {name text} $texts {
        ::lawvce::write_file [file join $folder $name] $text
        ::lawvce::write_file [file join $views $name] $text
    }
    puts [summary $winner $trim]
    puts "lawvce size-search: [dict get $state count] attempts"
    if {[llength $problems] > 0} {
        fail [join $problems \n]
    }
    return $folder
}

# make size: the committed winner and its neighbours one step away, the trim
# range at the winner, the trim target from its slopes and the recorded
# samples, and the hand check of the trimmed current
proc ::lawvce::size::run {target build {simulator ::lawvce::size::spice} {views ""}} {
    variable state
    variable columns
    if {$views eq ""} {
        set views [views_folder]
    }
    set folder [file join $build lawvce]
    set source [file join $folder bias_point.csv]
    set bias [read_bias $source]
    set sizing_path [file join $views sizing.csv]
    set rows [read_sizing $sizing_path]
    set trim_path [file join $views trim.csv]
    set committed [read_trim $trim_path]
    set samples_path [file join $views sizing_samples.csv]
    set figures [sample_figures [read_samples $samples_path]]

    set point [point_of $rows]
    foreach {name column} {bits bits base_units base_units} {
        if {[dict get $point $name] != [dict get $committed $column]} {
            fail "$sizing_path has $name [dict get $point $name], $trim_path [dict get $committed $column]"
        }
    }
    set trim [dict create bits [dict get $point bits] target [dict get $committed target] \
        base_units [dict get $point base_units] RREF [dict get $point RREF]]
    set rebuilt [devices [sizes $target $bias $point $trim]]
    set difference [row_difference $rows $rebuilt]
    if {$difference ne ""} {
        fail "$sizing_path does not follow the sizing rules at its own variables and $source: $difference"
    }

    # the winner first, then its neighbours
    set runs [file join $folder runs size]
    file delete -force $runs
    set state [dict create count 0 cache {} attempts {}]
    set context [dict create target $target bias $bias trim $trim simulator $simulator folder $runs round 0]
    set points [list $point]
    foreach item [neighbours $point] {
        lappend points [lindex $item 2]
    }
    evaluate $context $points [llength $points]
    set winner [cached $point]
    set problems {}
    if {[dict get $winner failed]} {
        lappend problems "the winner failed: [dict get $winner reason]"
    }
    set table {}
    foreach attempt [dict get $state attempts] {
        if {$attempt eq $winner} {
            lassign [list winner "the committed winner of size-search"] verdict reason
        } elseif {[dict get $attempt failed]} {
            lappend problems "neighbour [step_name $point [dict get $attempt point]] failed: [dict get $attempt reason]"
            lassign [list failed [dict get $attempt reason]] verdict reason
        } elseif {[better $attempt $winner]} {
            set verdict stale
            set reason "beats the committed winner"
            lappend problems "neighbour [step_name $point [dict get $attempt point]] ([dict get $attempt id]) beats the committed winner:\
                least margin [format %.3f [dict get $attempt judged least_margin]] dB against\
                [expr {[dict get $winner failed] ? "a failed run" : "[format %.3f [dict get $winner judged least_margin]] dB"}]"
        } else {
            lassign [verdict_of $attempt $winner "the winner"] verdict reason
            set verdict neighbour
        }
        if {$attempt ne $winner} {
            set reason "[step_name $point [dict get $attempt point]]; $reason"
        }
        lappend table [attempt_row $attempt $verdict $reason]
    }

    # trim range, target and the hand check
    set results [{*}$simulator trim $target $bias $trim $point [concat [range_runs] {check typical {}}] [file join $runs trim]]
    set check [dict get $results check]
    dict unset results check
    if {[dict exists $check failed]} {
        fail "check run: [dict get $check failed]"
    }
    set measured [range_units $results $trim]
    lappend problems {*}[range_problems $results $measured $trim]
    set hand [hand_check $check $trim [dict get $bias N] [dict get $point N2]]
    lappend problems {*}[dict get $hand problems]
    set allowance [allowance_problem [dict get $figures spread]]
    if {$allowance ne ""} {
        lappend problems $allowance
    }
    set built $trim
    dict set built unit [expr {[dict get $hand unit_ua] * 1e-6}]
    if {![dict get $winner failed]} {
        lassign [trim_target [concat [corner_slopes [dict get $winner figures]] [dict get $figures slopes]]] new_target slope binding
        dict set built target $new_target
        if {abs($new_target - [dict get $trim target]) > 1e-12} {
            lappend problems "the trim target is [format %.3f [expr {$new_target * 1e3}]] mA from the slope [format %.4f $slope] at $binding,\
                $trim_path has [format %.3f [expr {[dict get $trim target] * 1e3}]] mA"
        }
    }

    set comment "generated by lawvce size from $sizing_path and $source, the winner and its neighbours"
    set texts [list \
        sizing_attempts.csv [csv_text [attempt_columns] $table $comment] \
        trim.csv [trim_text $built [trim_comment $source]] \
        sizing.csv [csv_text $columns $rebuilt [sizing_comment $source]]]
    foreach {name text} $texts {
        ::lawvce::write_file [file join $folder $name] $text
    }
    if {![dict get $winner failed]} {
        puts [summary $winner $trim]
    }
    puts [format "lawvce size: hand check at typical, replica %.3f uA against %.3f uA from the mirror ratio (%.2f LSB), Q1 %+.2f %%, Q2 %+.2f %%" \
        [dict get $check replica_ua] [dict get $hand replica_ua] [dict get $hand error_lsb] \
        [expr {[dict get $hand q1_error] * 100}] [expr {[dict get $hand q2_error] * 100}]]
    puts "lawvce size: [dict get $state count] attempts"
    if {[llength $problems] > 0} {
        fail [join $problems \n]
    }
    return $folder
}
