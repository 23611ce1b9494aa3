namespace eval ::lawvce::lna_checks {
    variable gain_bound_db 2.5
    variable noise_bound_db 0.1
    # gain of the p1db bench at its lowest power against S21 of the sp bench
    variable small_gain_bound_db 0.3
    variable frequency 2.7e9
    variable hbt_figures {gm gpi go gx cbe cbc cbep cbcp}
    variable mos_figures {gm gds cgs cgsol cgd cgdol cjd cjs}
    variable floor_conductance 1e-12
    variable pi 3.14159265358979323846
}

# model, block and temperature lines of one corner
proc ::lawvce::lna_checks::models {settings netlist} {
    dict with settings {
        list ".lib cornerMOSlv.lib $mos" ".lib cornerHBT.lib $hbt" \
            ".lib cornerRES.lib $res" ".lib cornerCAP.lib $cap" \
            ".include [file normalize $netlist]" ".temp $temp"
    }
}

# a deck of its own around the block, fed from the corner's vdd, with the
# trim inputs driven as in the benches
proc ::lawvce::lna_checks::corner_header {settings netlist title trim} {
    set bits [dict get $trim bits]
    set text "$title\n[join [models $settings $netlist] \n]\n"
    append text "xdut rfin rfout vdd 0 [join [::lawvce::trim::ports $bits]] lna\n"
    append text "[::lawvce::trim::sources $bits vdd]\nvsup vdd 0 dc [dict get $settings vdd]\n"
    return $text
}

# the first control lines of a deck of its own: one thread, then the trim at
# test, so that the deck runs at the corner with the code held
proc ::lawvce::lna_checks::trim_control {trim} {
    set target [format %.6g [expr {[dict get $trim target_ma] * 1e-3}]]
    return "set num_threads=1\n[::lawvce::trim::control [dict get $trim bits] $target vsup]"
}

proc ::lawvce::lna_checks::trim_table {build} {
    ::lawvce::trim::table [file join $build lawvce trim.csv]
}

# a bench of benches/ at the typical corner, with the models and the block
# that signoff would supply
proc ::lawvce::lna_checks::wrap {bench netlist} {
    set settings [::lawvce::limits::corner typical]
    set lines [split [::lawvce::read_file $bench] \n]
    set header [concat [list "[lindex $lines 0] (typical corner, for lawvce)"] \
        [models $settings $netlist] [list ".param vdd=[dict get $settings vdd]"]]
    join [concat $header [lrange $lines 1 end] .end] \n
}

# small-signal figures of every npn13G2 and MOS of the sizing table
proc ::lawvce::lna_checks::op_deck {rows netlist trim} {
    variable hbt_figures
    variable mos_figures
    set text [corner_header [::lawvce::limits::corner typical] $netlist "lna operating point for the hand gain" $trim]
    append text "rin rfin 0 50\nrout rfout 0 50\n"
    append text ".control\n[trim_control $trim]op\n"
    foreach row $rows {
        set device [string tolower [dict get $row device]]
        switch -- [dict get $row kind] {
            npn13G2 {
                set instance q.xdut.x$device.qnpn13g2
                set names $hbt_figures
            }
            sg13_lv_nmos - sg13_lv_pmos {
                set instance n.xdut.x$device.n[dict get $row kind]
                set names $mos_figures
            }
            default continue
        }
        foreach figure $names {
            append text "let ${device}_$figure = @$instance\[$figure\]\n"
            append text "print ${device}_$figure\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

proc ::lawvce::lna_checks::figure_names {rows} {
    variable hbt_figures
    variable mos_figures
    set names {}
    foreach row $rows {
        switch -- [dict get $row kind] {
            npn13G2 { set figures $hbt_figures }
            sg13_lv_nmos - sg13_lv_pmos { set figures $mos_figures }
            default continue
        }
        foreach figure $figures {
            lappend names "[string tolower [dict get $row device]]_$figure"
        }
    }
    return $names
}

# value column of a sizing row in SI units (1363 ohm, 3 pF, 1.7e+04 ohm)
proc ::lawvce::lna_checks::row_value {row} {
    set text [dict get $row value]
    if {![regexp {^([-+0-9.eE]+)\s*(p|f|n|u|k)?(ohm|F)$} $text -> number prefix unit]
            || ![string is double -strict $number]} {
        error "device [dict get $row device]: value '$text' is not a resistance or capacitance"
    }
    set scale [dict get {"" 1.0 p 1e-12 f 1e-15 n 1e-9 u 1e-6 k 1e3} $prefix]
    expr {$number * $scale}
}

# admittance stamps of the block at one frequency: passives from the sizing
# table, each npn13G2 as a hybrid pi and each MOS as gm, gds and its overlap
# and junction capacitances, all from the operating point
proc ::lawvce::lna_checks::stamps {rows figures frequency} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set stamps {}
    foreach row $rows {
        set nets [dict get $row nets]
        set device [string tolower [dict get $row device]]
        switch -- [dict get $row kind] {
            rppd {
                lappend stamps [list [lindex $nets 0] [lindex $nets 1] [list [expr {1.0 / [row_value $row]}] 0.0]]
            }
            cap_cmim {
                lappend stamps [list [lindex $nets 0] [lindex $nets 1] [list 0.0 [expr {$omega * [row_value $row]}]]]
            }
            npn13G2 {
                lassign $nets collector base emitter substrate
                foreach figure {gm gpi go gx cbe cbc cbep cbcp} {
                    set $figure [dict get $figures ${device}_$figure]
                }
                # self-heating makes go negative at DC, which does not hold at RF
                set go [expr {max($go, 0.0)}]
                set inner "$device.bi"
                lappend stamps [list $base $inner [list $gx 0.0]]
                lappend stamps [list $inner $emitter [list $gpi [expr {$omega * $cbe}]]]
                lappend stamps [list $inner $collector [list 0.0 [expr {$omega * $cbc}]]]
                lappend stamps [list $base $collector [list 0.0 [expr {$omega * $cbep}]]]
                lappend stamps [list $collector $substrate [list 0.0 [expr {$omega * $cbcp}]]]
                lappend stamps [list $collector $emitter [list $go 0.0]]
                lappend stamps [list transconductance $collector $emitter $inner $emitter $gm]
            }
            sg13_lv_nmos - sg13_lv_pmos {
                lassign $nets drain gate source bulk
                foreach figure {gm gds cgs cgsol cgd cgdol cjd cjs} {
                    set $figure [dict get $figures ${device}_$figure]
                }
                lappend stamps [list $drain $source [list $gds 0.0]]
                lappend stamps [list $gate $source [list 0.0 [expr {$omega * ($cgs + $cgsol)}]]]
                lappend stamps [list $gate $drain [list 0.0 [expr {$omega * ($cgd + $cgdol)}]]]
                lappend stamps [list $drain $bulk [list 0.0 [expr {$omega * $cjd}]]]
                lappend stamps [list $source $bulk [list 0.0 [expr {$omega * $cjs}]]]
                lappend stamps [list transconductance $drain $source $gate $source $gm]
            }
        }
    }
    return $stamps
}

# complex Gaussian elimination with partial pivoting
proc ::lawvce::lna_checks::solve {matrix right} {
    set size [llength $right]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set largest -1.0
        for {set row $column} {$row < $size} {incr row} {
            set magnitude [::lawvce::noise::cabs2 [lindex $matrix $row $column]]
            if {$magnitude > $largest} {
                set largest $magnitude
                set pivot $row
            }
        }
        if {$largest <= 0} {
            error "the admittance matrix is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [::lawvce::noise::cdiv [lindex $matrix $row $column] $head]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [::lawvce::noise::csub [lindex $matrix $row $k] \
                    [::lawvce::noise::cmul $factor [lindex $matrix $column $k]]]
            }
            lset right $row [::lawvce::noise::csub [lindex $right $row] \
                [::lawvce::noise::cmul $factor [lindex $right $column]]]
        }
    }
    set solution [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [::lawvce::noise::csub $sum [::lawvce::noise::cmul [lindex $matrix $row $k] [lindex $solution $k]]]
        }
        lset solution $row [::lawvce::noise::cdiv $sum [lindex $matrix $row $row]]
    }
    return $solution
}

# S21 of the stamps between 50 ohm ports at input and output; vdd and vss are
# AC ground, and every node gets a tiny conductance so that nets reached only
# through MOS gates stay defined
proc ::lawvce::lna_checks::s21 {stamps input output {port 50.0}} {
    variable floor_conductance
    set grounds {vdd vss 0}
    set nodes [list $input $output]
    foreach stamp $stamps {
        set ends [expr {[lindex $stamp 0] eq "transconductance" ? [lrange $stamp 1 4] : [lrange $stamp 0 1]}]
        foreach node $ends {
            if {$node ni $grounds && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    for {set index 0} {$index < $size} {incr index} {
        lset matrix $index $index [list $floor_conductance 0.0]
    }
    set add {{matrix row column value} {
        upvar 1 $matrix stamped
        if {$row < 0 || $column < 0} return
        lset stamped $row $column [::lawvce::noise::cadd [lindex $stamped $row $column] $value]
    }}

    set ports [list [list $input 0 [list [expr {1.0 / $port}] 0.0]] [list $output 0 [list [expr {1.0 / $port}] 0.0]]]
    foreach stamp [concat $stamps $ports] {
        if {[lindex $stamp 0] eq "transconductance"} {
            lassign $stamp - plus minus control_plus control_minus gm
            foreach {node sign} [list $plus 1.0 $minus -1.0] {
                set row [lsearch -exact $nodes $node]
                foreach {control polarity} [list $control_plus 1.0 $control_minus -1.0] {
                    apply $add matrix $row [lsearch -exact $nodes $control] \
                        [list [expr {$sign * $polarity * $gm}] 0.0]
                }
            }
            continue
        }
        lassign $stamp first second admittance
        set a [lsearch -exact $nodes $first]
        set b [lsearch -exact $nodes $second]
        apply $add matrix $a $a $admittance
        apply $add matrix $b $b $admittance
        apply $add matrix $a $b [::lawvce::noise::csub {0.0 0.0} $admittance]
        apply $add matrix $b $a [::lawvce::noise::csub {0.0 0.0} $admittance]
    }

    # a 1 V source behind the input port: its Norton current is 1/port
    set right [lrepeat $size {0.0 0.0}]
    lset right 0 [list [expr {1.0 / $port}] 0.0]
    set voltages [solve $matrix $right]
    set gain [lindex $voltages 1]
    expr {10.0 * log10(4.0 * [::lawvce::noise::cabs2 $gain])}
}

proc ::lawvce::lna_checks::judge {difference bound} {
    expr {abs($difference) <= $bound}
}

proc ::lawvce::lna_checks::run_deck {folder name text names} {
    file mkdir $folder
    ::lawvce::write_file [file join $folder $name.sp] $text
    set output [::lawvce::ngspice $folder $name.sp]
    ::lawvce::parse_values $output $names [file join $folder $name.out]
}

# the nf bench's method against a noisy 50 ohm source held at 290 K by dtemp
proc ::lawvce::lna_checks::noise_deck {netlist target trim} {
    set typical [::lawvce::limits::corner typical]
    lassign [dict get $target band] low high
    set temp [dict get $typical temp]
    set text [corner_header $typical $netlist "lna noise figure with a noisy source at 290 K, for lawvce check-lna" $trim]
    append text "vsource source 0 dc 0 ac 1\n"
    append text [format "rsource source rfin 50 dtemp=%.4f\n" [expr {16.85 - $temp}]]
    append text "rload rfout 0 50 noisy=0\n"
    # noise leaves the integrated plot current, and the spectra are in the one before
    append text ".control\n[trim_control $trim]noise v(rfout) vsource lin 19 $low $high\nsetplot previous\n"
    append text "let nf_band = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))\n"
    append text "let noisy_source_nf_max_db = vecmax(nf_band)\nprint noisy_source_nf_max_db\n.endc\n.end\n"
    return $text
}

# the sizing rows, the netlist path and the trim table, or an error naming
# what is missing
proc ::lawvce::lna_checks::inputs {build} {
    set sizing [file join $build lawvce sizing.csv]
    set netlist [file join $build netlist lna.spice]
    foreach path [list $sizing $netlist [file join $build lawvce trim.csv]] {
        if {![file readable $path]} {
            error "$path cannot be read (make size schematic)"
        }
    }
    list [::lawvce::schematic::read_sizing $sizing] $netlist [trim_table $build]
}

proc ::lawvce::lna_checks::run {target build} {
    variable frequency
    variable gain_bound_db
    variable noise_bound_db
    lassign [inputs $build] rows netlist trim
    set folder [file join $build lawvce checks lna]
    set benches [file join $build benches]

    set figures [run_deck [file join $folder op] op [op_deck $rows $netlist $trim] [figure_names $rows]]
    set hand [s21 [stamps $rows $figures $frequency] rfin rfout]
    set values [run_deck [file join $folder sp] sp [wrap [file join $benches sp.sp] $netlist] {trim_code trim_ma s21_2g7_db}]
    set bench [dict get $values s21_2g7_db]
    puts "trim_code = [dict get $values trim_code]"
    puts [format "trim_ma = %.4f" [dict get $values trim_ma]]
    puts [format "s21_hand_db = %.4f" $hand]
    puts [format "s21_bench_db = %.4f" $bench]
    set gain_error [expr {$bench - $hand}]
    puts [format "s21_hand_error_db = %.4f" $gain_error]
    set passed [judge $gain_error $gain_bound_db]
    if {!$passed} {
        puts "FAIL s21_hand_error_db"
    }

    set direct [dict get [run_deck [file join $folder nf] nf \
        [wrap [file join $benches nf.sp] $netlist] nf_max_db] nf_max_db]
    set noisy [dict get [run_deck [file join $folder noisy] noisy \
        [noise_deck $netlist $target $trim] noisy_source_nf_max_db] noisy_source_nf_max_db]
    puts [format "nf_bench_db = %.4f" $direct]
    puts [format "nf_noisy_source_db = %.4f" $noisy]
    set noise_error [expr {$direct - $noisy}]
    puts [format "nf_method_error_db = %.4f" $noise_error]
    if {![judge $noise_error $noise_bound_db]} {
        puts "FAIL nf_method_error_db"
        set passed 0
    }
    if {!$passed} {
        error "bench checks failed"
    }
}

# The p1db bench's gain at its lowest power against the sp bench's S21 at
# 2.7 GHz, both read from the runs on the schematic at typical that make
# check-p1db leaves.
proc ::lawvce::lna_checks::small_gain {target build} {
    variable small_gain_bound_db
    set runs [file join $build signoff check_p1db spec]
    set bench [dict get [run_log [file join $runs sp typical run.log] s21_2g7_db] s21_2g7_db]
    set small [dict get [run_log [file join $runs p1db typical run.log] gain_small_db] gain_small_db]
    puts [format "s21_bench_db = %.4f" $bench]
    puts [format "gain_small_db = %.4f" $small]
    set small_error [expr {$small - $bench}]
    puts [format "gain_small_error_db = %.4f" $small_error]
    if {![judge $small_error $small_gain_bound_db]} {
        error "FAIL gain_small_error_db"
    }
}

proc ::lawvce::lna_checks::run_log {path names} {
    if {![file readable $path]} {
        error "$path cannot be read; run make check-p1db"
    }
    ::lawvce::parse_values [::lawvce::read_file $path] $names $path
}

# operating point at every corner and noise shares at typical and slow_hot,
# for the LNA reference page

namespace eval ::lawvce::lna_checks {
    variable noise_corners {typical slow_hot}
    variable groups {Q1 {Q1*} RF1 {RF1} RL1 {RL1} RB1 {RB1} bleed {MBL RG1 QB* MBD RBB} stage_2 {Q2* RL2 RF2 RB2} trim {MR0 MT* MW* MIP* MIN*}}
}

proc ::lawvce::lna_checks::instance {row} {
    set device [string tolower [dict get $row device]]
    switch -- [dict get $row kind] {
        npn13G2 { return q.xdut.x$device.qnpn13g2 }
        rppd { return n.xdut.x$device.nr1 }
        sg13_lv_nmos - sg13_lv_pmos { return n.xdut.x$device.n[dict get $row kind] }
    }
    return ""
}

proc ::lawvce::lna_checks::report_op_deck {rows settings netlist trim} {
    set text [corner_header $settings $netlist "lna operating point for the reference page" $trim]
    append text "rin rfin 0 50\nrout rfout 0 50\n.control\n[trim_control $trim]op\n"
    set sums {q1 {} q2 {} bleed {}}
    foreach row $rows {
        set device [dict get $row device]
        if {[string match Q1* $device]} {
            dict lappend sums q1 "@[instance $row]\[ic\]"
        } elseif {[string match Q2* $device]} {
            dict lappend sums q2 "@[instance $row]\[ic\]"
        } elseif {$device eq "MBL"} {
            dict lappend sums bleed "abs(@[instance $row]\[ids\])"
        }
    }
    dict for {name terms} $sums {
        if {[llength $terms] == 0} {
            error "no device of $name in the sizing table"
        }
        append text "let ${name}_ma = ([join $terms +])*1e3\nprint ${name}_ma\n"
    }
    append text "let idd_ma = -i(vsup)*1e3\nprint idd_ma\n"
    append text "let vce1 = v(xdut.c1)\nprint vce1\nlet vce2 = v(xdut.c2)\nprint vce2\n"
    append text "let vbe1 = v(xdut.b1)\nprint vbe1\n"
    append text "let pass_drop_mv = (v(vdd) - v(xdut.pb1))*1e3\nprint pass_drop_mv\n.endc\n.end\n"
    return $text
}

proc ::lawvce::lna_checks::report_noise_deck {rows settings netlist target trim} {
    lassign [dict get $target band] low high
    set text [corner_header $settings $netlist "lna noise shares for the reference page" $trim]
    append text "vsource source 0 dc 0 ac 1\nrsource source rfin 50 noisy=0\nrload rfout 0 50 noisy=0\n"
    # vector names with dots cannot go into an expression, so every
    # integrated density is printed and summed outside; noise leaves the
    # integrated plot current
    append text ".control\n[trim_control $trim]noise v(rfout) vsource lin 19 $low $high 1\nprint all\n.endc\n.end\n"
    return $text
}

# share of the output noise power of every device row, from print all
proc ::lawvce::lna_checks::noise_shares {text rows source} {
    if {![regexp -line {^onoise_total\s*=\s*(\S+)\s*$} $text -> total] || ![string is double -strict $total] || $total <= 0} {
        error "$source: no onoise_total"
    }
    set shares {}
    foreach row $rows {
        set name [instance $row]
        if {$name eq ""} continue
        set pattern "^onoise_total_[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$"
        if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
            error "$source: no integrated noise of $name"
        }
        dict set shares share_[string tolower [dict get $row device]] [expr {($value / $total) ** 2}]
    }
    return $shares
}

proc ::lawvce::lna_checks::report {target build} {
    variable noise_corners
    variable groups
    lassign [inputs $build] rows netlist trim
    set folder [file join $build lawvce report]
    set figures {trim_code trim_ma q1_ma q2_ma bleed_ma idd_ma vce1 vce2 vbe1 pass_drop_mv}
    set corners [::lawvce::limits::corners]

    set lines [list [join [concat corner $figures] ,]]
    dict for {corner settings} $corners {
        set values [run_deck [file join $folder op_$corner] op [report_op_deck $rows $settings $netlist $trim] $figures]
        lappend lines [join [concat $corner [lmap name $figures {format %.4g [dict get $values $name]}]] ,]
    }
    set path [file join $build lawvce lna_operating_point.csv]
    ::lawvce::write_file $path "# generated by lawvce report-lna at the VDD of each corner, after the trim at test\n[join $lines \n]\n"

    set lines [list "group,[join $noise_corners ,]"]
    set shares {}
    foreach corner $noise_corners {
        set run [file join $folder noise_$corner]
        file mkdir $run
        ::lawvce::write_file [file join $run noise.sp] [report_noise_deck $rows [::lawvce::limits::corner $corner] $netlist $target $trim]
        dict set shares $corner [noise_shares [::lawvce::ngspice $run noise.sp] $rows [file join $run noise.out]]
    }
    set used [dict create {*}[concat {*}[lmap corner $noise_corners {list $corner {}}]]]
    foreach {group patterns} [concat $groups [list bias *]] {
        set line $group
        foreach corner $noise_corners {
            set sum 0.0
            foreach row $rows {
                set name share_[string tolower [dict get $row device]]
                if {![dict exists $shares $corner $name]} continue
                foreach pattern $patterns {
                    if {[string match $pattern [dict get $row device]] && $name ni [dict get $used $corner]} {
                        set sum [expr {$sum + [dict get $shares $corner $name]}]
                        dict lappend used $corner $name
                    }
                }
            }
            append line [format ",%.1f" [expr {100.0 * $sum}]]
        }
        lappend lines $line
    }
    set path [file join $build lawvce lna_noise_shares.csv]
    ::lawvce::write_file $path "# generated by lawvce report-lna, percent of the output noise over the band\n[join $lines \n]\n"

    admittance_report $rows $netlist $trim $folder [file join $build lawvce lna_input_admittance.csv]
}

# input admittance at b1 split by element, for the S11 budget

namespace eval ::lawvce::lna_checks {
    variable admittance_corners {typical slow_hot}
    variable admittance_frequency 3.6e9
    variable admittance_node b1
    variable admittance_groups {q1 {Q1*} bleed {CG1} feedback {CF1} rb1 {RB1}}
    # the split must add up to the input admittance of the sp analysis
    variable admittance_bound 0.01
}

# the element that feeds the node from rfin, and the elements of every group
# at the node; an element at the node in no group fails, because the split
# would no longer add up to the whole
proc ::lawvce::lna_checks::admittance_elements {rows node} {
    variable admittance_groups
    set feed {}
    set members [dict create {*}[concat {*}[lmap {group patterns} $admittance_groups {list $group {}}]]]
    foreach row $rows {
        set device [dict get $row device]
        set nets [dict get $row nets]
        switch -- [dict get $row kind] {
            npn13G2 {
                lassign $nets collector base emitter substrate
                if {$base ne $node} {
                    if {$node in $nets} {
                        error "device $device has $node at a terminal other than its base"
                    }
                    continue
                }
                if {$emitter ne "vss" || $substrate ne "vss"} {
                    error "device $device: emitter and substrate are not on vss"
                }
            }
            cap_cmim - rppd {
                set ends [lrange $nets 0 1]
                if {$node ni $ends} continue
                if {[lsearch -exact $ends rfin] >= 0} {
                    if {$feed ne ""} {
                        error "more than one device between rfin and $node"
                    }
                    set feed $row
                    continue
                }
            }
            default {
                if {$node in $nets} {
                    error "device $device: no admittance of a [dict get $row kind] at $node"
                }
                continue
            }
        }
        set placed 0
        foreach {group patterns} $admittance_groups {
            foreach pattern $patterns {
                if {!$placed && [string match $pattern $device]} {
                    dict lappend members $group $row
                    set placed 1
                }
            }
        }
        if {!$placed} {
            error "device $device at $node is in no group of the admittance split"
        }
    }
    if {$feed eq ""} {
        error "no capacitor or resistor between rfin and $node"
    }
    dict for {group list} $members {
        if {[llength $list] == 0} {
            error "no device of the group $group at $node"
        }
    }
    list $feed $members
}

# a net of the block as a node of the deck, and its voltage in an expression
proc ::lawvce::lna_checks::net_node {net} {
    switch -- $net {
        vss { return 0 }
        vdd { return vdd }
    }
    return xdut.$net
}

proc ::lawvce::lna_checks::net_voltage {net} {
    set node [net_node $net]
    expr {$node eq "0" ? "0" : "v($node)"}
}

# let lines at the operating point for the value of a passive, and the
# expression of its impedance through the operating-point plot
proc ::lawvce::lna_checks::element_lets {row} {
    set device [string tolower [dict get $row device]]
    switch -- [dict get $row kind] {
        cap_cmim {
            # the kit's cap_cmim is a series resistor r1 and the capacitor c1
            return "let ${device}_r = @r.xdut.x$device.r1\[resistance\]\nlet ${device}_c = @c.xdut.x$device.c1\[capacitance\]\n"
        }
        rppd {
            return "let ${device}_r = @n.xdut.x$device.nr1\[r_ac\]\n"
        }
    }
    error "device [dict get $row device]: no impedance of a [dict get $row kind]"
}

proc ::lawvce::lna_checks::element_impedance {row omega} {
    set device [string tolower [dict get $row device]]
    set resistance "{\$admittance_op}.${device}_r"
    if {[dict get $row kind] eq "cap_cmim"} {
        return "($resistance + 1/(j($omega)*{\$admittance_op}.${device}_c))"
    }
    return $resistance
}

# one ac run at the frequency gives the current into every passive at the
# node from the voltages across it. The npn13G2 devices of ngspice 45 give no
# AC terminal current, so copies of the Q1 instances are held at the block's
# base and collector by controlled sources, and the current of the base
# source is Q1's. An sp run at the same frequency gives the whole.
proc ::lawvce::lna_checks::admittance_deck {rows settings netlist trim} {
    variable admittance_node
    variable admittance_frequency
    lassign [admittance_elements $rows $admittance_node] feed members
    set frequency [format %.6g $admittance_frequency]
    set omega "2*pi*$frequency"
    set node $admittance_node

    set text [corner_header $settings $netlist "lna input admittance at $node for the reference page" $trim]
    append text "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nvport2 rfout 0 dc 0 ac 0 portnum 2 z0 50\n"
    set collectors {}
    set copies {}
    dict for {group list} $members {
        foreach row $list {
            if {[dict get $row kind] ne "npn13G2"} continue
            set collector [lindex [dict get $row nets] 0]
            if {$collector ni $collectors} {
                lappend collectors $collector
            }
            lappend copies "xprobe_[string tolower [dict get $row device]] probe_collector probe_base 0 0 npn13G2 [dict get $row parameters]"
        }
    }
    if {[llength $collectors] != 1} {
        error "the npn13G2 devices at $node do not share one collector"
    }
    set collector [lindex $collectors 0]
    append text "eprobe_base probe_base 0 [net_node $node] 0 1\n"
    append text "eprobe_collector probe_collector 0 [net_node $collector] 0 1\n"
    append text "[join $copies \n]\n"

    append text ".control\n[trim_control $trim]op\n"
    append text [element_lets $feed]
    dict for {group list} $members {
        foreach row $list {
            if {[dict get $row kind] ne "npn13G2"} {
                append text [element_lets $row]
            }
        }
    }
    append text "set admittance_op = \$curplot\n"

    append text "ac lin 1 $frequency $frequency\n"
    append text "let admittance_vb = [net_voltage $node]\n"
    append text "let admittance_sum = 0\n"
    dict for {group list} $members {
        set terms {}
        set copied 0
        foreach row $list {
            if {[dict get $row kind] eq "npn13G2"} {
                if {!$copied} {
                    lappend terms "-i(eprobe_base)"
                    set copied 1
                }
                continue
            }
            set other [lindex [lsearch -inline -all -not -exact [lrange [dict get $row nets] 0 1] $node] 0]
            lappend terms "(admittance_vb - [net_voltage $other])/[element_impedance $row $omega]"
        }
        append text "let ${group}_y = ([join $terms { + }])/admittance_vb\n"
        append text "let admittance_sum = admittance_sum + ${group}_y\n"
        append text "let ${group}_g_ms = real(${group}_y)*1e3\nlet ${group}_b_ms = imag(${group}_y)*1e3\n"
        append text "print ${group}_g_ms ${group}_b_ms\n"
    }
    append text "let sum_g_ms = real(admittance_sum)*1e3\nlet sum_b_ms = imag(admittance_sum)*1e3\n"
    append text "print sum_g_ms sum_b_ms\n"
    append text "let stage1 = [net_voltage $collector]/admittance_vb\n"
    append text "let stage1_gain = mag(stage1)\nlet stage1_phase_deg = ph(stage1)*180/pi\n"
    append text "print stage1_gain stage1_phase_deg\n"

    append text "sp lin 1 $frequency $frequency\n"
    append text "let admittance_input = 50*(1 + s_1_1)/(1 - s_1_1)\n"
    append text "let admittance_total = 1/(admittance_input - [element_impedance $feed $omega])\n"
    append text "let total_g_ms = real(admittance_total)*1e3\nlet total_b_ms = imag(admittance_total)*1e3\n"
    append text "print total_g_ms total_b_ms\n.endc\n.end\n"
    return $text
}

proc ::lawvce::lna_checks::admittance_figures {} {
    variable admittance_groups
    set names {}
    foreach {group patterns} $admittance_groups {
        lappend names ${group}_g_ms ${group}_b_ms
    }
    concat $names {sum_g_ms sum_b_ms total_g_ms total_b_ms stage1_gain stage1_phase_deg}
}

# the share of the whole by which the split misses it
proc ::lawvce::lna_checks::admittance_miss {values} {
    foreach name {sum_g_ms sum_b_ms total_g_ms total_b_ms} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "no $name"
        }
    }
    dict with values {
        set whole [expr {hypot($total_g_ms, $total_b_ms)}]
        if {$whole <= 0} {
            error "the input admittance is zero"
        }
        expr {hypot($sum_g_ms - $total_g_ms, $sum_b_ms - $total_b_ms) / $whole}
    }
}

proc ::lawvce::lna_checks::admittance_report {rows netlist trim folder path} {
    variable admittance_corners
    variable admittance_bound
    variable admittance_node
    variable admittance_frequency
    set figures [admittance_figures]
    set columns {}
    foreach corner $admittance_corners {
        set values [run_deck [file join $folder admittance_$corner] admittance \
            [admittance_deck $rows [::lawvce::limits::corner $corner] $netlist $trim] $figures]
        set miss [admittance_miss $values]
        if {![judge $miss $admittance_bound]} {
            error [format "input admittance at %s: the split misses the sp analysis by %.2f %%" $corner [expr {100.0 * $miss}]]
        }
        dict set values split_miss_percent [expr {100.0 * $miss}]
        dict set columns $corner $values
    }
    set lines [list "figure,[join $admittance_corners ,]"]
    foreach name [concat $figures split_miss_percent] {
        lappend lines [join [concat $name [lmap corner $admittance_corners {format %.4g [dict get $columns $corner $name]}]] ,]
    }
    set title [format "admittance into %s at %g GHz in mS by element and from the sp analysis, stage-1 gain from %s to the collector" \
        $admittance_node [expr {$admittance_frequency / 1e9}] $admittance_node]
    ::lawvce::write_file $path "# generated by lawvce report-lna, $title\n[join $lines \n]\n"
}
