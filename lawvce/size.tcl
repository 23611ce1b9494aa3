package require csv

namespace eval ::lawvce::size {
    variable template [file join [file dirname $::lawvce::home] benches lna_size.sp]
    variable bias_columns {J VCE N IC VBE}
    variable density_columns {J M_worst headroom model_range}
    variable columns {device kind nets parameters value rule}
    variable attempt_columns {J M_worst emitters s21_high_typical_db s21_high_slow_hot_db
        s11_max_db s22_max_db nf_max_db idd_typical_ma vce1_slow_hot accepted reason}
    variable figures {idd_ma vce1 s21_high_db s21_min_db s11_max_db s22_max_db nf_max_db}

    # simulation corners of an attempt
    variable corners {typical slow_hot}

    variable source_resistance 50.0
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable room 27.0
    # forward emission coefficient (the npn13G2 card has nf of 1.004 to 1.018)
    variable ideality 1.0

    # stage 1 load and stage 2, kept from the design grid
    variable load_1 1120.0
    variable load_2 118.0
    variable feedback_2 8780.0
    variable base_resistor 5e3

    # Q2 shares the replica density of Q1. Its current is the largest for
    # which idd at fast_hot meets the idd row.
    variable stage_2_current 0.6e-3

    # RF1 starts at the match value and rises by this factor until NF holds
    variable feedback_step 1.15
    variable feedback_steps 12

    # bleed: a short PMOS near saturation, its gate AC-coupled to b1
    variable bleed_width 30e-6
    variable bleed_length 0.15e-6
    variable bleed_fingers 8
    variable bleed_ratio 41
    variable bleed_gate_resistor 20e3
    variable bleed_gate_capacitor 2e-12

    # capacitors in F
    variable feedback_capacitor 3e-12
    variable interstage_capacitor 5e-12
    variable decoupling_capacitor 2e-12
    variable compensation_capacitor 2e-12
    variable coupling_reflection_db -21.0

    # reference and mirrors
    variable reference_voltage 0.075
    variable reference_k 8
    variable ratio_resistance 16e3
    # The reference runs at 16/17 of the current the mirror ratios are set
    # for. This holds idd at fast_hot within the idd row, which the
    # supply_budget of the target alone does not.
    variable trim [expr {16.0 / 17.0}]
    variable bleed_reference 4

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

# sizing rules

proc ::lawvce::size::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

proc ::lawvce::size::transconductance {current} {
    variable ideality
    variable room
    if {$current <= 0} {
        fail "collector current $current A is not positive"
    }
    expr {$current / ($ideality * [thermal_voltage $room])}
}

proc ::lawvce::size::parallel {args} {
    set conductance 0.0
    foreach resistance $args {
        set conductance [expr {$conductance + 1.0 / $resistance}]
    }
    expr {1.0 / $conductance}
}

# Rin = (RF + RL') / (1 + gm RL') of a shunt-feedback stage
proc ::lawvce::size::input_resistance {feedback load gm} {
    expr {($feedback + $load) / (1.0 + $gm * $load)}
}

proc ::lawvce::size::match_feedback {gm load source} {
    set feedback [expr {$source * (1.0 + $gm * $load) - $load}]
    if {$feedback <= 0} {
        fail "no feedback resistor gives [number $source] ohm at gm [number $gm] S and RL' [number $load] ohm"
    }
    return $feedback
}

# current the bleed must take from the stage so that the load drop leaves
# VCE1 at the floor
proc ::lawvce::size::headroom_bleed {supply floor current load} {
    variable slack
    set room [expr {$supply - $floor}]
    if {$room <= $slack} {
        fail "supply [number $supply] V leaves no headroom over the VCE floor [number $floor] V"
    }
    expr {max(0.0, $current - $room / $load)}
}

proc ::lawvce::size::coupling_capacitor {frequency resistance reflection_db} {
    variable pi
    set gamma [expr {pow(10, $reflection_db / 20.0)}]
    set reactance [expr {2.0 * $resistance * $gamma / sqrt(1.0 - $gamma * $gamma)}]
    set capacitance [expr {1.0 / (2 * $pi * $frequency * $reactance)}]
    expr {ceil($capacitance * 1e12 - 1e-6) * 1e-12}
}

proc ::lawvce::size::mirror_ratio {current emitters reference} {
    set ratio [expr {int(floor($current / ($emitters * $reference) + 1e-9))}]
    if {$ratio < 1} {
        fail "[number $current] A over $emitters emitters is under one reference current [number $reference] A"
    }
    return $ratio
}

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

proc ::lawvce::size::split_emitters {count} {
    ::lawvce::choose::instances $count
}

# sizes of one attempt

proc ::lawvce::size::sizes {target bias} {
    variable load_1
    variable load_2
    variable feedback_2
    variable stage_2_current
    variable base_resistor
    variable source_resistance
    variable coupling_reflection_db
    variable reference_voltage
    variable ratio_resistance
    variable trim
    variable room

    set density [dict get $bias J]
    set floor [dict get $bias VCE]
    set emitters_1 [dict get $bias N]
    set current_1 [::lawvce::choose::collector_current $emitters_1 $density]
    set supply_low [tcl::mathfunc::min {*}[dict get $target vdd_range]]
    set hot [tcl::mathfunc::max {*}[dict get $target temp_range]]
    set low_edge [tcl::mathfunc::min {*}[dict get $target band]]

    # reference and mirror ratio of the one replica loop
    set ratio_reference [expr {$reference_voltage / $ratio_resistance}]
    set ratio_1 [mirror_ratio $current_1 $emitters_1 $ratio_reference]
    set reference [expr {$ratio_reference * $trim}]
    set reference_resistor [expr {$reference_voltage / $reference}]
    set replica [expr {$ratio_1 * $reference}]
    set stage_1 [expr {$emitters_1 * $replica}]

    # Q2 at the replica density of Q1
    set emitters_2 [expr {int(floor($stage_2_current / $replica + 1e-9))}]
    if {$emitters_2 < 1} {
        fail "stage 2 current [number $stage_2_current] A is under one replica emitter [number $replica] A"
    }
    set stage_2 [expr {$emitters_2 * $replica}]

    # stage 2 input, then the stage 1 match
    set gm_1 [transconductance $stage_1]
    set gm_2 [transconductance $stage_2]
    set input_2 [input_resistance $feedback_2 [parallel $load_2 $source_resistance] $gm_2]
    set loaded_1 [parallel $load_1 $input_2]
    set feedback_1 [match_feedback $gm_1 $loaded_1 $source_resistance]

    # headroom at the low supply and the hot end, with a PTAT stage current
    set hot_current [expr {$stage_1 * ($hot + 273.15) / ($room + 273.15)}]
    set bleed [headroom_bleed $supply_low $floor $hot_current $load_1]

    set coupling [coupling_capacitor $low_edge $source_resistance $coupling_reflection_db]

    dict create \
        J $density floor $floor q1 [dict get $bias instances] emitters_1 $emitters_1 \
        emitters_2 $emitters_2 q2 [split_emitters $emitters_2] \
        ratio_1 $ratio_1 reference $reference replica $replica \
        stage_1 $stage_1 stage_2 $stage_2 gm_1 $gm_1 input_2 $input_2 loaded_1 $loaded_1 \
        hot_current $hot_current bleed $bleed supply_low $supply_low hot $hot \
        RL1 $load_1 RF1 $feedback_1 RF1_match $feedback_1 RL2 $load_2 RF2 $feedback_2 \
        RB1 $base_resistor RB2 [expr {$base_resistor * $emitters_1 / double($emitters_2)}] \
        RR1 [expr {$emitters_1 * $base_resistor}] \
        RREF $reference_resistor coupling $coupling low_edge $low_edge
}

# topology: every device of lna, its nets in symbol pin order and its rule

proc ::lawvce::size::resistor {name nets resistance width rule} {
    set length [rppd_length $resistance $width]
    dict create device $name kind rppd nets $nets \
        parameters "w=[number $width] l=[number $length] b=0 m=1" \
        value "[number $resistance] ohm" rule $rule
}

proc ::lawvce::size::capacitor {name nets capacitance rule} {
    set side [number [cmim_side $capacitance]]
    dict create device $name kind cap_cmim nets $nets \
        parameters "w=$side l=$side m=1" \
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

proc ::lawvce::size::devices {sizes} {
    variable widths
    variable feedback_capacitor
    variable interstage_capacitor
    variable decoupling_capacitor
    variable compensation_capacitor
    variable reference_k
    variable bleed_reference
    variable bleed_width
    variable bleed_length
    variable bleed_fingers
    variable bleed_ratio
    variable bleed_gate_resistor
    variable bleed_gate_capacitor
    variable coupling_reflection_db
    set nf_limit [::lawvce::limits::bound nf max]
    set s22_limit [::lawvce::limits::bound s22 max]
    set slow_hot [::lawvce::limits::corner slow_hot]
    dict with sizes {}

    set unit_n {1e-5 1e-6 2}
    set unit_p {1e-5 1e-6 1}
    set coupling_rule "reflection of [number $coupling_reflection_db] dB in 50 ohm at [number [expr {$low_edge / 1e9}]] GHz, whole pF"
    set rows {}

    # stage 1
    lappend rows [capacitor CIN {rfin b1} $coupling "S11: $coupling_rule"]
    lappend rows {*}[instances Q1 {c1 b1 vss vss} $q1 \
        "emitter count of the bias point at J $J mA/um2, at most Nx 10 an instance"]
    lappend rows [resistor RL1 {vdd c1 vss} $RL1 [dict get $widths RL1] \
        "design grid value; the bleed carries the rest of the stage current"]
    if {$RF1 > $RF1_match * 1.000001} {
        set feedback_rule "least RF1 in steps of 15 % from the match value [number $RF1_match] ohm that holds NF at [number $nf_limit] dB at typical and slow_hot"
    } else {
        set feedback_rule "input match: (RF1 + RL') / (1 + gm1 RL') = 50 ohm, gm1 [number $gm_1] S, RL' = RL1 || Rin2 = [number $loaded_1] ohm"
    }
    lappend rows [resistor RF1 {c1 f1 vss} $RF1 [dict get $widths RF1] $feedback_rule]
    lappend rows [capacitor CF1 {f1 b1} $feedback_capacitor "plan value, blocks DC in the feedback"]
    lappend rows [resistor RB1 {pb1 b1 vss} $RB1 [dict get $widths RB] \
        "least value for under 0.05 dB of added noise"]
    lappend rows [transistor MBL pmos {c1 gbl vdd vdd} $bleed_width $bleed_length $bleed_fingers 1 \
        "[number [expr {$bleed * 1e3}]] mA needed" \
        "headroom: at [number $supply_low] V and $hot C, IC1 [number [expr {$hot_current * 1e3}]] mA (PTAT) and VCE1 at least [number $floor] V; short so that it stays near saturation"]
    lappend rows [capacitor CG1 {b1 gbl} $bleed_gate_capacitor \
        "couples the bleed gate to b1, so the bleed adds its transconductance at no extra current"]
    lappend rows [resistor RG1 {gb gbl vss} $bleed_gate_resistor [dict get $widths RG] \
        "isolates the bleed gate from the mirror at RF"]

    # stage 2
    lappend rows [capacitor C12 {c1 b2} $interstage_capacitor "plan value"]
    lappend rows {*}[instances Q2 {c2 b2 vss vss} $q2 \
        "stage 2 current [number [expr {$stage_2 * 1e3}]] mA at the replica density of Q1"]
    lappend rows [resistor RL2 {vdd c2 vss} $RL2 [dict get $widths RL2] \
        "S22: highest value of the design grid that holds [number $s22_limit] dB at the slow corners"]
    lappend rows [resistor RF2 {c2 f2 vss} $RF2 [dict get $widths RF2] "gain of stage 2, design value"]
    lappend rows [capacitor CF2 {f2 b2} $feedback_capacitor "plan value, blocks DC in the feedback"]
    lappend rows [resistor RB2 {pb1 b2 vss} $RB2 [dict get $widths RB] \
        "RB1 times $emitters_1 / $emitters_2, so Q1 and Q2 carry the same IB RB drop from pb1"]
    lappend rows [capacitor COUT {c2 rfout} $coupling "S22: $coupling_rule"]

    # reference
    lappend rows [transistor MN1 nmos {nb nb vss vss} {*}$unit_n 1 unit "beta multiplier unit in weak inversion"]
    lappend rows [transistor MN2 nmos {pg nb ns vss} {*}$unit_n $reference_k "K = $reference_k" \
        "n VT ln K of about 75 mV across RREF at typical"]
    lappend rows [resistor RREF {ns vss vss} $RREF [dict get $widths RREF] \
        "reference current [number [expr {$reference * 1e6}]] uA"]
    lappend rows [transistor MP1 pmos {nb pg vdd vdd} {*}$unit_p 1 unit "reference mirror"]
    lappend rows [transistor MP2 pmos {pg pg vdd vdd} {*}$unit_p 1 unit "reference mirror"]
    lappend rows [transistor MS1 pmos {sx vss vdd vdd} 0.15e-6 10e-6 1 1 "" "weak pull-up of the start-up node"]
    lappend rows [transistor MS2 nmos {sx nb vss vss} {*}$unit_n 1 unit "start-up sense"]
    lappend rows [transistor MS3 nmos {pg sx vss vss} 0.5e-6 0.5e-6 1 1 "" "pulls pg low while the reference is off"]

    # bleed bias
    lappend rows [transistor MBN nmos {gb nb vss vss} {*}$unit_n $bleed_reference \
        "$bleed_reference units" "bleed reference"]
    lappend rows [transistor MBD pmos {gb gb vdd vdd} [expr {$bleed_width / $bleed_ratio}] $bleed_length 1 1 \
        "ratio $bleed_ratio" "diode of the bleed mirror; the ratio holds VCE1 over the floor at [dict get $slow_hot vdd] V and [dict get $slow_hot temp] C with slow MOS and HBT and fast passives"]

    # replica loop, shared by both stages through RB1 and RB2
    lappend rows [transistor MR1 pmos {rc1 pg vdd vdd} {*}$unit_p $ratio_1 \
        "[number [expr {$replica * 1e6}]] uA" \
        "mirror ratio: stage current over emitters and reference, rounded down; stage 1 at [number [expr {$stage_1 * 1e3}]] mA"]
    lappend rows [bipolar QR1 {rc1 br1 vss vss} 1 "1 emitter" "replica at the density of both stages"]
    lappend rows [resistor RR1 {pb1 br1 vss} $RR1 [dict get $widths RR] "replica: $emitters_1 times RB1"]
    lappend rows [transistor MI1 nmos {gp1 rc1 vss vss} 1e-6 1e-6 1 1 "" "inverting stage of the replica loop"]
    lappend rows [transistor MD1 pmos {gp1 gp1 vdd vdd} 1e-6 0.13e-6 1 1 "" "diode load of the inverting stage"]
    lappend rows [transistor MP1P pmos {pb1 gp1 vdd vdd} 20e-6 0.13e-6 1 1 "" "pass device, 20 times the diode"]
    lappend rows [transistor MK1 nmos {pb1 nb vss vss} {*}$unit_n 1 unit "sink on pb1"]
    lappend rows [capacitor CD1 {pb1 vss} $decoupling_capacitor "decoupling of pb1"]
    lappend rows [capacitor CC1 {rc1 vss} $compensation_capacitor \
        "dominant pole of the replica loop; the loop oscillates without it"]
    return $rows
}

# collector of the input stage, probed for the headroom
proc ::lawvce::size::headroom_net {} {
    return c1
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

# densities that pass both limits, least worst-case noise measure first,
# the lower density on a tie
proc ::lawvce::size::densities {rows} {
    variable density_columns
    set passing {}
    foreach row $rows {
        foreach column $density_columns {
            if {![dict exists $row $column]} {
                fail "column $column: missing"
            }
        }
        if {[dict get $row headroom] eq "pass" && [dict get $row model_range] eq "pass"} {
            if {![::lawvce::choose::is_number [dict get $row M_worst]]} {
                fail "J [dict get $row J]: M_worst '[dict get $row M_worst]' is not a number"
            }
            lappend passing [list [dict get $row M_worst] [dict get $row J]]
        }
    }
    set ordered [lsort -real -index 1 $passing]
    set ordered [lsort -real -index 0 $ordered]
    lmap item $ordered {
        dict create J [lindex $item 1] M_worst [lindex $item 0]
    }
}

proc ::lawvce::size::csv_text {columns rows comment} {
    set text "# $comment\n"
    append text [::csv::join $columns] \n
    foreach row $rows {
        append text [::csv::join [lmap column $columns {dict get $row $column}]] \n
    }
    return $text
}

# simulation of one attempt

proc ::lawvce::size::deck {target corner netlist} {
    variable template
    variable corners
    if {$corner ni $corners} {
        fail "unknown corner $corner"
    }
    set settings [::lawvce::limits::corner $corner]
    string map [list \
        @MOS@ [dict get $settings mos] \
        @HBT@ [dict get $settings hbt] \
        @RES@ [dict get $settings res] \
        @CAP@ [dict get $settings cap] \
        @TEMP@ [dict get $settings temp] \
        @VDD@ [dict get $settings vdd] \
        @NETLIST@ [file normalize $netlist] \
        @LOW@ [tcl::mathfunc::min {*}[dict get $target band]] \
        @HIGH@ [tcl::mathfunc::max {*}[dict get $target band]] \
        @HEADROOM_NET@ [headroom_net]] [::lawvce::read_file $template]
}

proc ::lawvce::size::simulate {target rows folder} {
    variable corners
    variable figures
    variable columns
    file delete -force $folder
    file mkdir $folder
    ::lawvce::write_file [file join $folder sizing.csv] [csv_text $columns $rows "attempt of lawvce size"]
    set netlist [::lawvce::schematic::lna_from_rows $rows $folder $folder]

    set result {}
    foreach corner $corners {
        set run [file join $folder $corner]
        file mkdir $run
        ::lawvce::write_file [file join $run deck.sp] [deck $target $corner $netlist]
        set text [::lawvce::ngspice $run deck.sp]
        dict set result $corner [::lawvce::parse_values $text $figures [file join $run deck.out]]
    }
    return $result
}

# an attempt is accepted when S21 at the upper band edge meets the limit at
# both corners, NF holds there too, the typical supply current fits the
# budget and VCE1 holds the floor at slow_hot
proc ::lawvce::size::judge {target floor results} {
    variable slack
    set s21_limit [::lawvce::limits::bound s21 min]
    set nf_limit [::lawvce::limits::bound nf max]
    set edge "[number [expr {[tcl::mathfunc::max {*}[dict get $target band]] / 1e9}]] GHz"
    set misses {}
    set s21_short {}
    foreach corner {typical slow_hot} {
        set s21 [dict get $results $corner s21_high_db]
        if {$s21 < $s21_limit - $slack} {
            lappend misses "S21 at $edge [number $s21] dB under [number $s21_limit] dB at $corner"
            lappend s21_short [expr {$s21_limit - $s21}]
        }
    }
    set budget [expr {[dict get $target supply_budget] * 1e3}]
    set idd [dict get $results typical idd_ma]
    set others {}
    if {$idd > $budget + $slack} {
        lappend others "idd [number $idd] mA over supply_budget [number $budget] mA at typical"
    }
    set vce [dict get $results slow_hot vce1]
    if {$vce < $floor - $slack} {
        lappend others "VCE1 [number $vce] V under the floor [number $floor] V at slow_hot"
    }
    set noise {}
    if {![noise_holds $results]} {
        set nf [tcl::mathfunc::max [dict get $results typical nf_max_db] [dict get $results slow_hot nf_max_db]]
        lappend noise "NF [number $nf] dB over [number $nf_limit] dB with the largest RF1 tried"
    }
    set shortfall [expr {[llength $s21_short] ? [tcl::mathfunc::max {*}$s21_short] : 0.0}]
    dict create accepted [expr {[llength $misses] + [llength $others] + [llength $noise] == 0}] \
        s21_misses [concat $misses $noise] other_misses $others shortfall $shortfall \
        noise_holds [expr {[llength $noise] == 0}]
}

proc ::lawvce::size::attempt_row {candidate emitters results verdict reason} {
    variable attempt_columns
    set row [dict create J [dict get $candidate J] M_worst [dict get $candidate M_worst] emitters $emitters]
    if {$results eq ""} {
        foreach column [lrange $attempt_columns 3 end-2] {
            dict set row $column ""
        }
        dict set row accepted $verdict
        dict set row reason $reason
        return $row
    }
    dict set row s21_high_typical_db [number [dict get $results typical s21_high_db]]
    dict set row s21_high_slow_hot_db [number [dict get $results slow_hot s21_high_db]]
    foreach name {s11_max_db s22_max_db nf_max_db} {
        dict set row $name [number [tcl::mathfunc::max \
            [dict get $results typical $name] [dict get $results slow_hot $name]]]
    }
    dict set row idd_typical_ma [number [dict get $results typical idd_ma]]
    dict set row vce1_slow_hot [number [dict get $results slow_hot vce1]]
    dict set row accepted $verdict
    dict set row reason $reason
    return $row
}

# Candidates are tried in order until one is accepted. When none is, the one
# of least noise measure is kept, provided it misses only S21.
proc ::lawvce::size::noise_holds {results} {
    variable slack
    set nf_limit [::lawvce::limits::bound nf max]
    foreach corner {typical slow_hot} {
        if {[dict get $results $corner nf_max_db] > $nf_limit + $slack} {
            return 0
        }
    }
    return 1
}

# keys of NF missed (0 or 1), noise measure and density, compared in that order
proc ::lawvce::size::earlier {key other} {
    foreach value $key reference $other {
        if {$value < $reference} {
            return 1
        }
        if {$value > $reference} {
            return 0
        }
    }
    return 0
}

proc ::lawvce::size::step_over {target candidates bias_for simulate folder} {
    variable feedback_step
    variable feedback_steps
    set attempts {}
    set kept ""
    foreach candidate $candidates {
        set bias [{*}$bias_for $candidate]

        # a density that cannot be sized is recorded and passed over
        if {[catch {devices [sizes $target $bias]} rows options]} {
            if {[dict get $options -errorcode] ne {LAWVCE SIZE}} {
                return -options $options $rows
            }
            lappend attempts [dict create candidate $candidate bias $bias rows {} results {} \
                verdict {accepted 0 s21_misses {} other_misses sizing shortfall 0} \
                misses [list "not sized: $rows"]]
            continue
        }
        set run [file join $folder J[dict get $candidate J]]
        set sized [sizes $target $bias]
        for {set step 0} {$step < $feedback_steps} {incr step} {
            set rows [devices $sized]
            if {[catch {{*}$simulate $target $rows [file join $run RF1_$step]} results]} {
                fail "attempt at J [dict get $candidate J]: $results"
            }
            if {[noise_holds $results]} {
                break
            }
            dict set sized RF1 [expr {[dict get $sized RF1] * $feedback_step}]
        }
        set verdict [judge $target [dict get $bias VCE] $results]
        set misses [concat [dict get $verdict s21_misses] [dict get $verdict other_misses]]
        lappend attempts [dict create candidate $candidate bias $bias rows $rows \
            results $results verdict $verdict misses $misses]
        if {[dict get $verdict accepted]} {
            set kept [lindex $attempts end]
            break
        }
    }
    if {[llength $attempts] == 0} {
        fail "no density to attempt"
    }

    # the fallback prefers a density whose NF holds, then the least noise measure
    set fallback 0
    if {$kept eq ""} {
        set fallback 1
        set best {}
        foreach attempt $attempts {
            if {[llength [dict get $attempt verdict other_misses]] > 0} {
                continue
            }
            set key [list [expr {![dict get $attempt verdict noise_holds]}] \
                [dict get $attempt candidate M_worst] [dict get $attempt candidate J]]
            if {$kept eq "" || [earlier $key $best]} {
                set kept $attempt
                set best $key
            }
        }
        if {$kept eq ""} {
            set lines [lmap attempt $attempts {
                format "J %s: %s" [dict get $attempt candidate J] [join [dict get $attempt misses] "; "]
            }]
            fail "no density meets the limits other than S21\n[join $lines \n]"
        }
    }

    set table {}
    foreach attempt $attempts {
        set emitters [dict get $attempt bias N]
        set misses [dict get $attempt misses]
        if {[dict get $attempt verdict accepted]} {
            set verdict yes
            set reason "first density in noise-measure order to meet S21"
        } elseif {$attempt eq $kept} {
            set verdict kept
            set reason "[join $misses {; }]; no density meets S21 and NF together, so the least noise measure among those that hold NF is kept"
        } else {
            set verdict no
            set reason [join $misses "; "]
        }
        lappend table [attempt_row [dict get $attempt candidate] $emitters \
            [dict get $attempt results] $verdict $reason]
    }
    dict create table $table kept $kept fallback $fallback
}

# bias point at another density, with the emitter count of choose
proc ::lawvce::size::bias_at {target bias noise_path candidate} {
    if {[::lawvce::choose::key [dict get $candidate J]] eq [::lawvce::choose::key [dict get $bias J]]} {
        return $bias
    }
    variable noise_rows
    if {![info exists noise_rows] || [dict get $noise_rows path] ne $noise_path} {
        set noise_rows [dict create path $noise_path \
            rows [::lawvce::choose::read_table $noise_path $::lawvce::choose::noise_columns]]
    }
    set rows [dict get $noise_rows rows]
    lassign [::lawvce::choose::emitter_count $rows $target [dict get $candidate J]] - count
    set emitters [dict get $count N]
    set other $bias
    dict set other J [dict get $candidate J]
    dict set other N $emitters
    dict set other IC [::lawvce::choose::collector_current $emitters [dict get $candidate J]]
    dict set other instances [dict get $count instances]
    return $other
}

proc ::lawvce::size::run {target build {simulate ::lawvce::size::simulate}} {
    variable columns
    variable attempt_columns

    set folder [file join $build lawvce]
    set source [file join $folder bias_point.csv]
    set bias [read_bias $source]
    set density_path [file join $folder current_density.csv]
    if {[catch {densities [::lawvce::choose::read_table $density_path J]} candidates]} {
        fail "$density_path: $candidates"
    }

    # the chosen density first, the others by noise measure
    set first [lsearch -exact [lmap candidate $candidates {::lawvce::choose::key [dict get $candidate J]}] \
        [::lawvce::choose::key [dict get $bias J]]]
    if {$first < 0} {
        fail "$density_path: the bias point's J [dict get $bias J] is not among the densities that pass"
    }
    set candidates [linsert [lreplace $candidates $first $first] 0 [lindex $candidates $first]]

    set noise_path [file join $folder noise_parameters.csv]
    set result [step_over $target $candidates [list ::lawvce::size::bias_at $target $bias $noise_path] \
        $simulate [file join $folder runs size]]

    set kept [dict get $result kept]
    set texts [list \
        sizing.csv [csv_text $columns [dict get $kept rows] "generated by lawvce size from $source"] \
        sizing_attempts.csv [csv_text $attempt_columns [dict get $result table] "generated by lawvce size from $source"]]
    foreach {name text} $texts {
        ::lawvce::write_file [file join $folder $name] $text
    }
    if {[dict get $result fallback]} {
        set shortfall [dict get $kept verdict shortfall]
        puts stderr "lawvce size: S21 at [number [expr {[tcl::mathfunc::max {*}[dict get $target band]] / 1e9}]] GHz is unmet at every density, by [number $shortfall] dB at\
            J [dict get $kept candidate J] (least noise measure, kept); the s21 row stays pending"
    }
    return $folder
}
