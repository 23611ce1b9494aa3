namespace eval ::lawvce::plots {
    variable gnuplot gnuplot
    variable png_signature "\x89PNG\r\n\x1a\n"
}

proc ::lawvce::plots::fail {message} {
    return -code error -errorcode {LAWVCE PLOTS} $message
}

# pngcairo where gnuplot has it, else the libgd png terminal
proc ::lawvce::plots::terminal {} {
    variable gnuplot
    if {[catch {exec $gnuplot -e "set terminal" 2>@1} listing]} {
        fail "gnuplot cannot be run: $listing"
    }
    foreach name {pngcairo png} {
        if {[regexp -line "^\\s*$name\\s" $listing]} {
            return $name
        }
    }
    fail "gnuplot has neither the pngcairo nor the png terminal"
}

proc ::lawvce::plots::table_columns {rows path columns} {
    foreach column $columns {
        if {![dict exists [lindex $rows 0] $column]} {
            fail "$path: column $column: missing"
        }
    }
}

proc ::lawvce::plots::table {path columns} {
    set rows [::lawvce::choose::read_table $path {}]
    table_columns $rows $path $columns
    return $rows
}

proc ::lawvce::plots::number {path row column} {
    set value [dict get $row $column]
    if {![::lawvce::choose::is_number $value]} {
        fail "$path: column $column: '$value' is not a number"
    }
    return $value
}

proc ::lawvce::plots::quote {text} {
    return "'[string map {' ''} $text]'"
}

# noise measure

proc ::lawvce::plots::density_groups {rows path} {
    set groups [dict create line {} pass {} headroom {} model_range {} chosen {}]
    set chosen {}
    foreach row $rows {
        set density [number $path $row J]
        foreach column {headroom model_range} {
            if {[dict get $row $column] ni {pass fail}} {
                fail "$path: J $density: $column '[dict get $row $column]' is neither pass nor fail"
            }
        }
        set flag [dict get $row chosen]
        if {$flag ni {yes no}} {
            fail "$path: J $density: chosen '$flag' is neither yes nor no"
        }
        if {$flag eq "yes"} {
            lappend chosen $density
        }

        # a density without a worst-case M failed on status and cannot be drawn
        if {[dict get $row M_worst] eq ""} {
            if {$flag eq "yes"} {
                fail "$path: the chosen J $density has no M_worst"
            }
            continue
        }
        set point [list $density [number $path $row M_worst]]
        dict lappend groups line $point
        if {[dict get $row headroom] eq "fail"} {
            dict lappend groups headroom $point
        } elseif {[dict get $row model_range] eq "fail"} {
            dict lappend groups model_range $point
        } else {
            dict lappend groups pass $point
        }
        if {$flag eq "yes"} {
            dict lappend groups chosen $point
        }
    }
    if {[llength $chosen] != 1} {
        fail "$path: [llength $chosen] densities are marked chosen, not one"
    }
    dict set groups line [lsort -real -index 0 [dict get $groups line]]
    return $groups
}

proc ::lawvce::plots::density_files {groups target terminal} {
    set titles {
        line        {}
        pass        {passes headroom and model range}
        headroom    {fails headroom}
        model_range {fails model range}
        chosen      {chosen}
    }
    set styles {
        line        {with lines lc rgb 'gray60' notitle}
        pass        {with points pt 7 ps 1.2 lc rgb 'blue'}
        headroom    {with points pt 6 ps 1.6 lc rgb 'red'}
        model_range {with points pt 8 ps 1.6 lc rgb 'orange'}
        chosen      {with points pt 4 ps 2.6 lw 2 lc rgb 'black'}
    }

    # one gnuplot index block a group, empty groups left out
    set data "# J_mA_per_um2 M_worst\n"
    set clauses {}
    set index 0
    dict for {name points} $groups {
        if {[llength $points] == 0} {
            continue
        }
        append data "# $name\n"
        foreach point $points {
            append data [join $point " "] \n
        }
        append data \n\n
        set clause "'noise_measure.dat' index $index using 1:2 [dict get $styles $name]"
        if {[dict get $titles $name] ne ""} {
            append clause " title [quote [dict get $titles $name]]"
        }
        lappend clauses $clause
        incr index
    }

    set density [lindex [dict get $groups chosen] 0 0]
    set reference [dict get $target vce_reference]
    set script [join [list \
        "set terminal $terminal size 900,600 noenhanced" \
        "set output 'noise_measure.png'" \
        "set logscale x" \
        "set grid" \
        "set key top left" \
        "set xlabel 'current density J (mA/um2)'" \
        "set ylabel [quote "worst-case noise measure M over the band at VCE = $reference V"]" \
        "set arrow from $density, graph 0 to $density, graph 1 nohead dashtype 2 lc rgb 'black'" \
        "set label [quote "chosen J = $density mA/um2"] at $density, graph 0.95 left offset 0.8,0" \
        "plot [join $clauses ", \\\n     "]"] \n]
    return [list $data "$script\n"]
}

# Fmin and Ga against VCE

proc ::lawvce::plots::floor_files {rows path target density terminal} {
    set reference [::lawvce::choose::key [dict get $target vce_reference]]
    set band [::lawvce::choose::band $target]
    set labels [lmap frequency $band {::lawvce::choose::frequency_label $frequency}]
    set columns {kind VCE}
    foreach label $labels {
        lappend columns Fmin_dB_$label Ga_dB_$label
    }
    table_columns $rows $path $columns

    set points {}
    set marks {}
    foreach row $rows {
        set kind [dict get $row kind]
        if {$kind eq "point"} {
            lappend points $row
        } elseif {$kind in {floor bias}} {
            dict set marks $kind [number $path $row VCE]
        }
    }
    foreach kind {floor bias} {
        if {![dict exists $marks $kind]} {
            fail "$path: no $kind row"
        }
    }
    set base ""
    foreach row $points {
        if {[::lawvce::choose::key [number $path $row VCE]] eq $reference} {
            set base $row
        }
    }
    if {$base eq ""} {
        fail "$path: no point at the reference VCE $reference"
    }

    # one index block a frequency, '?' where a point carries no figure
    set data ""
    set fmin_clauses {}
    set gain_clauses {}
    set fmin_band [dict get $target fmin_band]
    set gain_band [dict get $target gain_band]
    set index 0
    foreach frequency $band label $labels {
        set colour [expr {$index + 1}]
        set name [format %g [expr {$frequency / 1e9}]]
        append data "# $name GHz: VCE_V Fmin_dB Ga_dB\n"
        foreach row $points {
            set line [list [dict get $row VCE]]
            foreach column [list Fmin_dB_$label Ga_dB_$label] {
                set value [dict get $row $column]
                if {$value eq ""} {
                    lappend line ?
                } else {
                    lappend line [number $path $row $column]
                }
            }
            append data [join $line " "] \n
        }
        append data \n\n

        set fmin_limit [expr {[number $path $base Fmin_dB_$label] + $fmin_band}]
        set gain_limit [expr {[number $path $base Ga_dB_$label] - $gain_band}]
        lappend fmin_clauses \
            "'vce_floor.dat' index $index using 1:2 with linespoints pt 7 ps 0.7 lc $colour title [quote "$name GHz"]" \
            "[format %.6g $fmin_limit] with lines dashtype 2 lc $colour title [quote "$name GHz limit, +$fmin_band dB"]"
        lappend gain_clauses \
            "'vce_floor.dat' index $index using 1:3 with linespoints pt 7 ps 0.7 lc $colour title [quote "$name GHz"]" \
            "[format %.6g $gain_limit] with lines dashtype 2 lc $colour title [quote "$name GHz limit, -$gain_band dB"]"
        incr index
    }

    set floor [dict get $marks floor]
    set bias [dict get $marks bias]
    set separator ", \\\n     "
    set script [join [list \
        "set terminal $terminal size 1100,1000 noenhanced" \
        "set output 'vce_floor.png'" \
        "set datafile missing '?'" \
        "set grid" \
        "set key outside right" \
        "set xlabel 'VCE (V)'" \
        "set arrow 1 from $floor, graph 0 to $floor, graph 1 nohead dashtype 2 lc rgb 'black'" \
        "set arrow 2 from $bias, graph 0 to $bias, graph 1 nohead lw 2 lc rgb 'black'" \
        "set multiplot layout 2,1 title [quote "Fmin and Ga against VCE at J = $density mA/um2"]" \
        "set label 1 [quote "floor $floor V"] at $floor, graph 0.92 right offset -0.8,0" \
        "set label 2 [quote "bias $bias V"] at $bias, graph 0.92 left offset 0.8,0" \
        "set ylabel 'Fmin (dB)'" \
        "plot [join $fmin_clauses $separator]" \
        "set label 1 at $floor, graph 0.06" \
        "set label 2 at $bias, graph 0.06" \
        "set ylabel 'associated gain Ga (dB)'" \
        "plot [join $gain_clauses $separator]" \
        "unset multiplot"] \n]
    return [list $data "$script\n"]
}

# gnuplot runs in the plot folder, so scripts name their files without a path
proc ::lawvce::plots::render {folder script image} {
    variable gnuplot
    variable png_signature
    set png [file join $folder $image]
    file delete -force $png
    if {[catch {exec sh -c {cd "$1" && exec "$2" "$3"} sh $folder $gnuplot $script 2>@1} output]} {
        fail "gnuplot failed on [file join $folder $script]: [string trim $output]"
    }

    # gnuplot only warns about an empty data set or a bad range, and exits 0
    if {[string trim $output] ne ""} {
        fail "gnuplot printed on [file join $folder $script]: [string trim $output]"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    set channel [open $png rb]
    set head [read $channel 8]
    close $channel
    if {$head ne $png_signature} {
        fail "$png is not a PNG image"
    }
    return $png
}

proc ::lawvce::plots::run {target build} {
    set tables [file join $build lawvce]
    set folder [file join $tables plots]

    set density_path [file join $tables current_density.csv]
    set density_rows [table $density_path {J M_worst headroom model_range chosen}]
    set groups [density_groups $density_rows $density_path]
    set floor_path [file join $tables vce_floor.csv]
    set floor_rows [table $floor_path {kind VCE}]
    set terminal [terminal]

    set files {}
    lassign [density_files $groups $target $terminal] data script
    lappend files noise_measure.dat $data noise_measure.gp $script
    set density [lindex [dict get $groups chosen] 0 0]
    lassign [floor_files $floor_rows $floor_path $target $density $terminal] data script
    lappend files vce_floor.dat $data vce_floor.gp $script
    foreach {name text} $files {
        ::lawvce::write_file [file join $folder $name] $text
    }

    set images {}
    foreach name {noise_measure vce_floor} {
        lappend images [render $folder $name.gp $name.png]
    }
    return $images
}
