namespace eval ::lawvce::lna_checks {
    variable gain_bound_db 2.5
    variable noise_bound_db 0.1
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

# a deck of its own around the block, fed from the corner's vdd
proc ::lawvce::lna_checks::corner_header {settings netlist title} {
    set text "$title\n[join [models $settings $netlist] \n]\n"
    append text "xdut rfin rfout vdd 0 lna\nvsup vdd 0 dc [dict get $settings vdd]\n"
    return $text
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
proc ::lawvce::lna_checks::op_deck {rows netlist} {
    variable hbt_figures
    variable mos_figures
    set text [corner_header [::lawvce::limits::corner typical] $netlist "lna operating point for the hand gain"]
    append text "rin rfin 0 50\nrout rfout 0 50\n"
    append text ".control\nset num_threads=1\nop\n"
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
proc ::lawvce::lna_checks::noise_deck {netlist target} {
    set typical [::lawvce::limits::corner typical]
    lassign [dict get $target band] low high
    set temp [dict get $typical temp]
    set text [corner_header $typical $netlist "lna noise figure with a noisy source at 290 K, for lawvce check-lna"]
    append text "vsource source 0 dc 0 ac 1\n"
    append text [format "rsource source rfin 50 dtemp=%.4f\n" [expr {16.85 - $temp}]]
    append text "rload rfout 0 50 noisy=0\n"
    append text ".control\nset num_threads=1\nnoise v(rfout) vsource lin 19 $low $high\nsetplot noise1\n"
    append text "let nf_band = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))\n"
    append text "let noisy_source_nf_max_db = vecmax(nf_band)\nprint noisy_source_nf_max_db\n.endc\n.end\n"
    return $text
}

# the sizing rows and the netlist path, or an error naming what is missing
proc ::lawvce::lna_checks::inputs {build} {
    set sizing [file join $build lawvce sizing.csv]
    set netlist [file join $build netlist lna.spice]
    foreach path [list $sizing $netlist] {
        if {![file readable $path]} {
            error "$path cannot be read (make size schematic)"
        }
    }
    list [::lawvce::schematic::read_sizing $sizing] $netlist
}

proc ::lawvce::lna_checks::run {target build} {
    variable frequency
    variable gain_bound_db
    variable noise_bound_db
    lassign [inputs $build] rows netlist
    set folder [file join $build lawvce checks lna]
    set root [file dirname $::lawvce::home]

    set figures [run_deck [file join $folder op] op [op_deck $rows $netlist] [figure_names $rows]]
    set hand [s21 [stamps $rows $figures $frequency] rfin rfout]
    # the bench prints its band figures from the first sp plot
    set bench [dict get [run_deck [file join $folder sp] sp \
        [wrap [file join $root benches sp.sp] $netlist] sp1.s21_2g7_db] sp1.s21_2g7_db]
    puts [format "s21_hand_db = %.4f" $hand]
    puts [format "s21_bench_db = %.4f" $bench]
    set gain_error [expr {$bench - $hand}]
    puts [format "s21_hand_error_db = %.4f" $gain_error]
    set passed [judge $gain_error $gain_bound_db]
    if {!$passed} {
        puts "FAIL s21_hand_error_db"
    }

    set direct [dict get [run_deck [file join $folder nf] nf \
        [wrap [file join $root benches nf.sp] $netlist] nf_max_db] nf_max_db]
    set noisy [dict get [run_deck [file join $folder noisy] noisy \
        [noise_deck $netlist $target] noisy_source_nf_max_db] noisy_source_nf_max_db]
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

# operating point at every corner and noise shares at typical and slow_hot,
# for the LNA reference page

namespace eval ::lawvce::lna_checks {
    variable noise_corners {typical slow_hot}
    variable groups {Q1 {Q1*} RF1 {RF1} RL1 {RL1} RB1 {RB1} bleed {MBL RG1} stage_2 {Q2* RL2 RF2 RB2}}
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

proc ::lawvce::lna_checks::report_op_deck {rows settings netlist} {
    set text [corner_header $settings $netlist "lna operating point for the reference page"]
    append text "rin rfin 0 50\nrout rfout 0 50\n.control\nset num_threads=1\nop\n"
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

proc ::lawvce::lna_checks::report_noise_deck {rows settings netlist target} {
    lassign [dict get $target band] low high
    set text [corner_header $settings $netlist "lna noise shares for the reference page"]
    append text "vsource source 0 dc 0 ac 1\nrsource source rfin 50 noisy=0\nrload rfout 0 50 noisy=0\n"
    # vector names with dots cannot go into an expression, so every
    # integrated density is printed and summed outside
    append text ".control\nset num_threads=1\nnoise v(rfout) vsource lin 19 $low $high 1\nsetplot noise2\nprint all\n.endc\n.end\n"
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
    lassign [inputs $build] rows netlist
    set folder [file join $build lawvce report]
    set figures {q1_ma q2_ma bleed_ma idd_ma vce1 vce2 vbe1 pass_drop_mv}
    set corners [::lawvce::limits::corners]

    set lines [list [join [concat corner $figures] ,]]
    dict for {corner settings} $corners {
        set values [run_deck [file join $folder op_$corner] op [report_op_deck $rows $settings $netlist] $figures]
        lappend lines [join [concat $corner [lmap name $figures {format %.4g [dict get $values $name]}]] ,]
    }
    set path [file join $build lawvce lna_operating_point.csv]
    ::lawvce::write_file $path "# generated by lawvce report-lna at the VDD of each corner\n[join $lines \n]\n"

    set names {}
    foreach row $rows {
        if {[instance $row] ne ""} {
            lappend names share_[string tolower [dict get $row device]]
        }
    }
    set lines [list "group,[join $noise_corners ,]"]
    set shares {}
    foreach corner $noise_corners {
        set run [file join $folder noise_$corner]
        file mkdir $run
        ::lawvce::write_file [file join $run noise.sp] [report_noise_deck $rows [::lawvce::limits::corner $corner] $netlist $target]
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
}
