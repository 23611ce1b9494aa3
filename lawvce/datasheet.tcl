package require csv
package require json
package require sha256

namespace eval ::lawvce::datasheet {
    variable table_columns {Row Limit Worst Unit Where Least Greatest Status}
    variable value_columns {row where value unit netlist}
    variable rc_columns {netlist bench corner figure value}
    # signoff names the extracted netlist layout
    variable netlists {layout schematic}
    # table.md prints five significant digits
    variable rounding 1e-4
    # pin, direction in the symbol, kind, type in CACE and function
    variable pin_table {
        rfin  {in    input  signal  {RF input, 50 ohm, AC-coupled}}
        rfout {out   output signal  {RF output, 50 ohm, AC-coupled}}
        vdd   {inout supply power   {supply, %s V (%s to %s V over the corners)}}
        vss   {inout supply ground  {ground and substrate}}
        trim  {in    input  digital {trim code bit %s, CMOS levels, held static; a set bit raises the supply current}}
    }
}

proc ::lawvce::datasheet::number {value} {
    format %#.4g $value
}

# every [[spec]] row of the configuration and of the limits it includes, by name
proc ::lawvce::datasheet::spec_rows {config limits} {
    set rows {}
    foreach path [list $limits $config] {
        set parsed [::lawvce::limits::parse $path]
        if {![dict exists $parsed spec]} continue
        dict for {name entry} [::lawvce::limits::entries $parsed spec $path] {
            if {[dict exists $rows $name]} {
                error "$path: row $name is given twice"
            }
            if {![dict exists $entry about]} {
                error "$path: row $name has no about"
            }
            dict set rows $name $entry
        }
    }
    if {[dict size $rows] == 0} {
        error "$config: no \[\[spec\]\] rows"
    }
    return $rows
}

# table.md of signoff: about -> the row's cells
proc ::lawvce::datasheet::read_table {path} {
    variable table_columns
    set lines [split [string trim [::lawvce::read_file $path]] \n]
    set cells [lmap line $lines {
        if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
            error "$path: '$line' is not a table line"
        }
        lmap cell [split $inner |] {string trim $cell}
    }]
    if {[lindex $cells 0] ne $table_columns} {
        error "$path: header '[lindex $lines 0]' is not the columns [join $table_columns {, }]"
    }
    set table {}
    set number 2
    foreach row [lrange $cells 2 end] {
        incr number
        if {[llength $row] != [llength $table_columns]} {
            error "$path line $number: [llength $row] cells, not [llength $table_columns]"
        }
        set entry {}
        foreach column $table_columns cell $row {
            dict set entry $column $cell
        }
        set about [dict get $entry Row]
        if {[dict exists $table $about]} {
            error "$path line $number: row '$about' is given twice"
        }
        dict set table $about $entry
    }
    return $table
}

# values.csv of signoff: row -> netlist -> {where value} pairs, in file order
# the records of a CSV file under a fixed header, each as {line fields}
proc ::lawvce::datasheet::records {path columns} {
    set lines [split [string trim [::lawvce::read_file $path]] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path: header '[lindex $lines 0]' is not [join $columns ,]"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: [llength $fields] fields, not [llength $columns]"
        }
        lappend records [list $number $fields]
    }
    return $records
}

proc ::lawvce::datasheet::read_values {path names} {
    variable value_columns
    variable netlists
    set values {}
    foreach record [records $path $value_columns] {
        lassign $record number fields
        lassign $fields row where value unit netlist
        if {$row ni $names} {
            error "$path line $number: no row $row in the specification"
        }
        if {![::lawvce::noise::finite $value]} {
            error "$path line $number: value '$value' is not a finite number"
        }
        if {$netlist ni $netlists} {
            error "$path line $number: netlist '$netlist' is not one of [join $netlists {, }]"
        }
        if {[string trim $where] eq ""} {
            error "$path line $number: no corner"
        }
        set pairs [expr {[dict exists $values $row $netlist] ? [dict get $values $row $netlist] : {}}]
        dict set values $row $netlist [linsert $pairs end [list $where $value]]
    }
    if {[dict size $values] == 0} {
        error "$path: no values"
    }
    return $values
}

# nf_max_db of the whole runs with wire resistance, by corner
proc ::lawvce::datasheet::read_rc {path} {
    variable rc_columns
    set pairs {}
    foreach record [records $path $rc_columns] {
        lassign $record number fields
        lassign $fields netlist bench corner figure value
        if {$netlist ne "rc" || $bench ne "nf" || $figure ne "nf_max_db"} continue
        if {![::lawvce::noise::finite $value]} {
            error "$path line $number: value '$value' is not a finite number"
        }
        lappend pairs [list $corner $value]
    }
    if {[llength $pairs] == 0} {
        error "$path: no nf_max_db of the rc netlist"
    }
    return $pairs
}

# the sentences under the specification table on the extraction behind it
proc ::lawvce::datasheet::extraction_text {parasitics rc_pairs nf_max rc_link} {
    switch -- $parasitics {
        rc {
            return "The figures come from an extraction of wiring capacitance and wire resistance.\n"
        }
        c {}
        default {
            error "parasitics '$parasitics' is not one of c, rc"
        }
    }
    set found [extremes $rc_pairs]
    set over 0
    foreach pair $rc_pairs {
        if {[lindex $pair 1] > $nf_max} {
            incr over
        }
    }
    set range "[format %.2f [dict get $found least]] to [format %.2f [dict get $found greatest]] dB, $rc_link"
    if {$over == [llength $rc_pairs]} {
        set outcome "misses at every corner"
    } elseif {$over == 0} {
        set outcome "holds at every corner"
    } else {
        set outcome "misses at $over of [llength $rc_pairs] corners"
    }
    return "The figures come from an extraction of wiring capacitance without wire resistance. With wire resistance the nf row $outcome ($range).\n"
}

# the parasitics of lna in the configuration
proc ::lawvce::datasheet::parasitics {config} {
    set parsed [::lawvce::limits::parse $config]
    set cells [::lawvce::limits::entries $parsed cell $config]
    if {![dict exists $cells lna parasitics]} {
        error "$config: cell lna has no parasitics"
    }
    dict get $cells lna parasitics
}

# least and greatest of {where value} pairs, with where each stands; the first
# of equal values is kept
proc ::lawvce::datasheet::extremes {pairs} {
    if {[llength $pairs] == 0} {
        error "no values to take the least and greatest of"
    }
    lassign [lindex $pairs 0] least_where least
    set greatest $least
    set greatest_where $least_where
    foreach pair [lrange $pairs 1 end] {
        lassign $pair where value
        if {$value < $least} {
            set least $value
            set least_where $where
        }
        if {$value > $greatest} {
            set greatest $value
            set greatest_where $where
        }
    }
    dict create least $least least_where $least_where greatest $greatest \
        greatest_where $greatest_where count [llength $pairs]
}

proc ::lawvce::datasheet::agrees {printed value} {
    variable rounding
    if {![::lawvce::noise::finite $printed]} {
        return 0
    }
    expr {abs($printed - $value) <= $rounding * max(abs($value), 1e-30)}
}

# one entry a row of the specification, in the order of table.md: the table's
# words and, for each netlist that has values, their least and greatest;
# the two files must tell the same
proc ::lawvce::datasheet::rows {specification table values table_path} {
    variable netlists
    set abouts {}
    dict for {name entry} $specification {
        set about [dict get $entry about]
        if {![dict exists $table $about]} {
            error "$table_path: row $name ('$about') is missing"
        }
        dict set abouts $about $name
    }
    set rows {}
    dict for {about cells} $table {
        if {![dict exists $abouts $about]} {
            error "$table_path: row '$about' is not in the specification"
        }
        set name [dict get $abouts $about]
        set entry [dict create name $name about $about limit [dict get $cells Limit] \
            unit [dict get $cells Unit] status [dict get $cells Status] measured {}]
        set binding ""
        foreach netlist $netlists {
            if {[dict exists $values $name $netlist]} {
                dict set entry measured $netlist [extremes [dict get $values $name $netlist]]
                if {$binding eq ""} {
                    set binding $netlist
                }
            }
        }
        set printed [expr {[dict get $cells Least] ne "" || [dict get $cells Greatest] ne ""}]
        if {$binding eq ""} {
            if {$printed} {
                error "$table_path: row $name has values that values.csv lacks"
            }
        } else {
            set found [dict get $entry measured $binding]
            foreach {side column} {least Least greatest Greatest} {
                if {![agrees [dict get $cells $column] [dict get $found $side]]} {
                    error "$table_path: row $name: $column '[dict get $cells $column]' is not the [number [dict get $found $side]] of values.csv"
                }
            }
        }
        lappend rows $entry
    }
    return $rows
}

# pins of the symbol: name and direction, in the order drawn
proc ::lawvce::datasheet::symbol_pins {path} {
    set pins {}
    foreach line [split [::lawvce::read_file $path] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) dir=(\S+)\}$} $line -> name direction]} {
            lappend pins [list $name $direction]
        }
    }
    if {[llength $pins] == 0} {
        error "$path: no pins"
    }
    return $pins
}

# kind, CACE type and function of every pin of the symbol, in the order drawn
proc ::lawvce::datasheet::pins {drawn_pins corners target} {
    variable pin_table
    set voltages [lmap {name corner} $corners {dict get $corner vdd}]
    set pins {}
    foreach pin $drawn_pins {
        lassign $pin name direction
        set base $name
        set bit ""
        regexp {^(\w+)\[(\d+)\]$} $name -> base bit
        if {![dict exists $pin_table $base]} {
            error "pin $name has no description"
        }
        lassign [dict get $pin_table $base] drawn kind type function
        if {$direction ne $drawn} {
            error "pin $name is drawn as $direction, not $drawn"
        }
        switch -- $base {
            vdd { set function [format $function [dict get $target vdd] \
                [tcl::mathfunc::min {*}$voltages] [tcl::mathfunc::max {*}$voltages]] }
            trim { set function [format $function $bit] }
        }
        lappend pins [dict create name $name direction $direction kind $kind type $type function $function]
    }
    return $pins
}

proc ::lawvce::datasheet::pin_lines {drawn_pins corners target} {
    set lines [list "| pin | direction | function |" "|---|---|---|"]
    foreach pin [pins $drawn_pins $corners $target] {
        lappend lines "| [dict get $pin name] | [dict get $pin kind] | [dict get $pin function] |"
    }
    return $lines
}

proc ::lawvce::datasheet::corner_lines {corners} {
    set lines [list "| corner | MOS | HBT | resistors | capacitors | vdd (V) | temperature (C) |" \
        "|---|---|---|---|---|---|---|"]
    dict for {name corner} $corners {
        dict with corner {
            lappend lines "| $name | $mos | $hbt | $res | $cap | $vdd | $temp |"
        }
    }
    return $lines
}

proc ::lawvce::datasheet::row_lines {rows} {
    set lines [list "| parameter | limit | least | greatest | unit | runs | netlist | status |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {
            if {[dict size $measured] == 0} {
                lappend lines "| $about | $limit | | | $unit | 0 | | $status |"
                continue
            }
            dict for {netlist found} $measured {
                set least_text "[number [dict get $found least]] ([dict get $found least_where])"
                set greatest_text "[number [dict get $found greatest]] ([dict get $found greatest_where])"
                lappend lines "| $about | $limit | $least_text | $greatest_text | $unit | [dict get $found count] | $netlist | $status |"
            }
        }
    }
    return $lines
}

# files that the run read and that differ from the tree now
proc ::lawvce::datasheet::stale_inputs {report root} {
    set stale {}
    if {![dict exists $report inputs]} {
        error "report.json has no inputs"
    }
    dict for {path hash} [dict get $report inputs] {
        set file [file join $root $path]
        if {![file exists $file] || [::sha2::sha256 -hex -file $file] ne $hash} {
            lappend stale $path
        }
    }
    return $stale
}

# the commit of the tree and whether it holds uncommitted changes, other
# than to the page that this writer wrote before
proc ::lawvce::datasheet::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} head]} {
        error "the commit of the run cannot be read: $head"
    }
    set changes [lsearch -all -inline -not -glob [split [exec git -C $root status --porcelain --untracked-files=no] \n] {* doc/datasheet.md}]
    list [string trim $head] [expr {[string trim [join $changes]] ne ""}]
}

# band data of one bench at every corner, one column a corner
proc ::lawvce::datasheet::band_table {spec bench file column corners} {
    set table {}
    foreach corner $corners {
        set rows [::lawvce::model::read_columns [file join $spec $bench $corner $file] [list $column]]
        set index 0
        foreach row $rows {
            lassign $row frequency value
            if {[dict exists $table $index] && abs([lindex [dict get $table $index] 0] / $frequency - 1) > 1e-9} {
                error "[file join $spec $bench $corner $file]: not on the frequencies of the other corners"
            }
            if {![dict exists $table $index]} {
                dict set table $index [list $frequency]
            }
            dict lappend table $index $value
            incr index
        }
    }
    set counts [lsort -unique [lmap {index row} $table {llength $row}]]
    if {[llength $counts] != 1} {
        error "$spec: the corners of $bench have different numbers of band points"
    }
    lmap {index row} $table {set row}
}

proc ::lawvce::datasheet::plot {folder name rows corners label limit terminal} {
    set data [join [lmap row $rows {join [concat [format %.6g [expr {[lindex $row 0] / 1e9}]] [lrange $row 1 end]] " "}] \n]
    ::lawvce::write_file [file join $folder $name.dat] "# frequency_ghz [join $corners { }]\n$data\n"
    set clauses [list "$limit with lines dashtype 2 linecolor 'black' title 'limit'"]
    set column 2
    foreach corner $corners {
        lappend clauses "'$name.dat' using 1:$column with linespoints title '$corner'"
        incr column
    }
    set script [join [list "set terminal $terminal size 800,500 noenhanced" "set output '$name.png'" \
        "set xlabel 'frequency (GHz)'" "set ylabel '$label'" "set grid" "set key outside right" \
        "set offsets graph 0, graph 0, graph 0.05, graph 0.05" \
        "plot [join $clauses {, }]"] \n]
    ::lawvce::write_file [file join $folder $name.gp] "$script\n"
    ::lawvce::plots::render $folder $name.gp $name.png
}

# the datasheet text; inputs is a dict of every figure the page is made of
proc ::lawvce::datasheet::text {inputs} {
    dict with inputs {
        lassign [dict get $target band] low high
        set head "<!-- generated by lawvce datasheet (make datasheet) from the spec tables of the last signoff run; not edited by hand -->\n"
        append head "# lna datasheet\n\n"
        append head "lna is a low-noise amplifier for [format %g [expr {$low / 1e9}]] to [format %g [expr {$high / 1e9}]] GHz at "
        append head "[dict get $target vdd] V on [dict get $target kit]. "
        append head "The tables and plots on this page come from `$command` at commit $commit"
        append head [expr {$dirty ? " with uncommitted changes" : ""}]
        append head ", whose verdict was $verdict. "
        append head "Each row gives the least and the greatest value over the corners, and over the mismatch samples where the row has them, "
        append head "with the corner or sample where each occurs.\n\n"

        append head "## Pins\n\n[join $pin_lines \n]\n\n"

        append head "## Conditions\n\n"
        append head "The specification applies at every corner below. A corner names the libraries of the kit for MOS devices, HBTs, resistors and capacitors. "
        append head "The block has no supply decoupling of its own, so the rows hold only with vdd decoupled at the block "
        append head "and with vss joined to the ground of both RF ports without series inductance.\n\n"
        append head "[join $corner_lines \n]\n\n"
        append head "The block is trimmed at test to a supply current of [format %.3f [dict get $trim target_ma]] mA "
        append head "at [format %g $::lawvce::trim::temperature] C and [format %g $::lawvce::trim::supply] V, "
        append head "by a [dict get $trim bits]-bit code that is then held. "
        append head "The replica mirror holds [dict get $trim base_units] base units of [format %.4g [dict get $trim unit_ua]] uA, "
        append head "and the code adds binary-weighted legs of 1 to [expr {1 << ([dict get $trim bits] - 1)}] units. "
        append head "Every run of the specification applies this trim first.\n\n"

        append head "## Specification\n\n[join $row_lines \n]\n\n$extraction\n"

        append head "## Band\n\n"
        append head "S21 and the noise figure over the band, from the sp and nf benches of the same run at each corner.\n\n"
        append head "!\[S21 over the band\]($s21_image)\n\n!\[noise figure over the band\]($nf_image)\n\n"

        append head "## Layout\n\n$area\n"
    }
    return $head
}

proc ::lawvce::datasheet::area_text {rows} {
    foreach row $rows {
        if {[dict get $row name] ne "area"} continue
        set measured [dict get $row measured]
        if {[dict size $measured] == 0} {
            return "The area is not measured yet, because lna has no layout.\n"
        }
        set found [dict get $measured [lindex [dict keys $measured] 0]]
        return "The layout measures [number [dict get $found greatest]] [dict get $row unit] against a limit of [dict get $row limit] [dict get $row unit].\n"
    }
    error "the specification has no area row"
}

# paths: root, spec, report, config, limits, symbol, trim, rc (the runs with
# wire resistance), rc_link (that file as the page names it), images,
# image_link (the folder of the images as the page links it) and output
proc ::lawvce::datasheet::write {paths target} {
    dict with paths {}
    set specification [spec_rows $config $limits]
    set table_path [file join $spec table.md]
    set table [read_table $table_path]
    set values [read_values [file join $spec values.csv] [dict keys $specification]]
    set rows [rows $specification $table $values $table_path]

    set run [::json::json2dict [::lawvce::read_file $report]]
    foreach key {verdict not_run checks} {
        if {![dict exists $run $key]} {
            error "$report: no $key"
        }
    }
    set stale [stale_inputs $run $root]
    if {[llength $stale]} {
        error "the signoff run in $report read files that have changed since: [join $stale {, }]"
    }
    lassign [commit $root] head dirty
    set command "signoff run signoff/lna.toml"
    if {[llength [dict get $run not_run]]} {
        append command " --only [join [dict keys [dict get $run checks]] ,]"
    }

    set corners [::lawvce::limits::corners $limits]
    set terminal [::lawvce::plots::terminal]
    set names [dict keys $corners]
    plot $images s21 [band_table $spec sp sp_band.dat s21_band $names] $names "S21 (dB)" \
        [::lawvce::limits::bound s21 min $limits] $terminal
    plot $images nf [band_table $spec nf nf_band.dat nf_band $names] $names "noise figure (dB)" \
        [::lawvce::limits::bound nf max $limits] $terminal

    set inputs [dict create target $target command $command commit $head dirty $dirty \
        verdict [dict get $run verdict] \
        pin_lines [pin_lines [symbol_pins $symbol] $corners $target] \
        corner_lines [corner_lines $corners] \
        trim [::lawvce::trim::table $trim] \
        row_lines [row_lines $rows] area [area_text $rows] \
        extraction [extraction_text [parasitics $config] [read_rc $rc] \
            [::lawvce::limits::bound nf max $limits] $rc_link] \
        s21_image [file join $image_link s21.png] nf_image [file join $image_link nf.png]]
    ::lawvce::write_file $output [text $inputs]
}

proc ::lawvce::datasheet::run {target build} {
    set root [file dirname $::lawvce::home]
    write [dict create root $root spec [file join $build signoff lna spec] \
        report [file join $build signoff lna report.json] config [file join $root signoff lna.toml] \
        limits [::lawvce::limits::path] symbol [file join $root views lna.sym] trim [file join $root views trim.csv] \
        rc [file join $root doc rc_figures.csv] rc_link doc/rc_figures.csv \
        images [file join $build datasheet] image_link [file join .. $build datasheet] \
        output [file join $root doc datasheet.md]] $target
}
