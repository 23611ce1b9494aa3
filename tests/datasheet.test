source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::limits [file join $::cases datasheet_limits.toml]
set ::config [file join $::cases datasheet_config.toml]
set ::specification [::lawvce::datasheet::spec_rows $::config $::limits]

proc rows_of {table values} {
    ::lawvce::datasheet::rows $::specification \
        [::lawvce::datasheet::read_table [file join $::cases $table]] \
        [::lawvce::datasheet::read_values [file join $::cases $values] [dict keys $::specification]] $table
}

proc row_named {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# a spec folder of the case tables with band files of two corners, and the paths of the writer
proc datasheet_paths {{report datasheet_report.json} {values datasheet_values.csv}} {
    set folder [makeDirectory datasheet[incr ::datasheet_count]]
    file delete -force $folder
    set spec [file join $folder spec]
    file mkdir $spec
    file copy [file join $::cases datasheet_table.md] [file join $spec table.md]
    file copy [file join $::cases $values] [file join $spec values.csv]
    foreach corner {typical slow_hot} offset {0.0 -0.5} {
        set sp " frequency s21_band s11_band s22_band\n"
        set nf " frequency nf_band\n"
        foreach f {1.8e9 2.7e9 3.6e9} gain {17.0 16.6 16.2} noise {2.9 3.0 3.1} {
            append sp "$f [expr {$gain + $offset}] -10.5 -9.0\n"
            append nf "$f [expr {$noise - $offset}]\n"
        }
        ::lawvce::write_file [file join $spec sp $corner sp_band.dat] $sp
        ::lawvce::write_file [file join $spec nf $corner nf_band.dat] $nf
    }
    dict create root $::root spec $spec report [file join $::cases $report] config $::config \
        limits $::limits symbol [file join $::root views lna.sym] trim [file join $::root views trim.csv] \
        rc [file join $::cases datasheet_rc.csv] rc_link doc/rc_figures.csv images [file join $folder images] image_link images output [file join $folder datasheet.md]
}

# least and greatest

test datasheet-extremes-ascending "values in rising order give the first as least and the last as greatest" -body {
    set found [::lawvce::datasheet::extremes {{a 1.0} {b 2.0} {c 3.0}}]
    dict with found {
        list $least $least_where $greatest $greatest_where $count
    }
} -result {1.0 a 3.0 c 3}

test datasheet-extremes-descending "values in falling order give the last as least and the first as greatest" -body {
    set found [::lawvce::datasheet::extremes {{a 3.0} {b 2.0} {c 1.0}}]
    dict with found {
        list $least $least_where $greatest $greatest_where
    }
} -result {1.0 c 3.0 a}

test datasheet-extremes-negative "negative values are ordered by value, not by magnitude" -body {
    set found [::lawvce::datasheet::extremes {{a -9.0} {b -10.5} {c -8.4}}]
    dict with found {
        list $least $least_where $greatest $greatest_where
    }
} -result {-10.5 b -8.4 c}

test datasheet-rows-file "rows of the case files carry the least and greatest of values.csv, whatever the order there" -body {
    set rows [rows_of datasheet_table.md datasheet_values.csv]
    set s21 [dict get [row_named $rows s21] measured schematic]
    set idd [dict get [row_named $rows idd_mismatch] measured schematic]
    list [lmap row $rows {dict get $row name}] \
        [dict get $s21 least] [dict get $s21 least_where] [dict get $s21 greatest] [dict get $s21 greatest_where] \
        [dict get $idd least] [dict get $idd greatest] [dict get $idd greatest_where] [dict get $idd count] \
        [dict get [row_named $rows area] measured]
} -result {{s21 nf area idd_mismatch} 16.2 slow_hot 16.9 typical 1.7 1.75 {typical sample 2} 3 {}}

# values.csv and table.md that fail

test datasheet-values-missing "a missing values.csv fails" -body {
    list [catch {::lawvce::datasheet::read_values /no/such/values.csv {s21}} message] $message
} -result {1 {/no/such/values.csv: cannot be read}}

foreach {name file message} {
    fields  datasheet_values_fields.csv  {*datasheet_values_fields.csv line 3: 4 fields, not 5}
    number  datasheet_values_number.csv  {*datasheet_values_number.csv line 4: value '2.9x' is not a finite number}
    nan     datasheet_values_nan.csv     {*datasheet_values_nan.csv line 4: value 'nan' is not a finite number}
    header  datasheet_values_header.csv  {*datasheet_values_header.csv: header 'row,corner,value,unit,netlist' is not row,where,value,unit,netlist}
    unknown datasheet_values_unknown.csv {*datasheet_values_unknown.csv line 4: no row gain in the specification}
    netlist datasheet_values_netlist.csv {*datasheet_values_netlist.csv line 2: netlist 'drawn' is not one of layout, schematic}
    empty   datasheet_values_empty.csv   {*datasheet_values_empty.csv: no values}
} {
    test datasheet-values-$name "a garbled values.csv fails and names its fault" -body {
        list [catch {::lawvce::datasheet::read_values [file join $::cases $file] [dict keys $::specification]} message] $message
    } -match glob -result [list 1 $message]
}

test datasheet-table-missing-row "a row of the specification missing from table.md fails" -body {
    list [catch {rows_of datasheet_table_missing_row.md datasheet_values.csv} message] $message
} -result {1 {datasheet_table_missing_row.md: row nf ('largest noise figure over the band') is missing}}

test datasheet-table-disagrees "a least in table.md that values.csv does not give fails" -body {
    list [catch {rows_of datasheet_table_disagrees.md datasheet_values.csv} message] $message
} -result {1 {datasheet_table_disagrees.md: row s21: Least '16.3' is not the 16.20 of values.csv}}

test datasheet-table-extra-value "a value in table.md that values.csv lacks fails" -body {
    list [catch {rows_of datasheet_table_extra_value.md datasheet_values.csv} message] $message
} -result {1 {datasheet_table_extra_value.md: row area has values that values.csv lacks}}

test datasheet-table-header "a table.md without the columns of signoff fails" -body {
    list [catch {::lawvce::datasheet::read_table [file join $::cases datasheet_table_header.md]} message] \
        [string match "*datasheet_table_header.md: header * is not the columns Row, Limit, Worst, Unit, Where, Least, Greatest, Status" $message]
} -result {1 1}

# the extraction under the specification table

proc rc_text {file {parasitics c}} {
    ::lawvce::datasheet::extraction_text $parasitics \
        [::lawvce::datasheet::read_rc [file join $::cases $file]] 3.5 doc/rc_figures.csv
}

foreach {name file} {rising datasheet_rc.csv falling datasheet_rc_falling.csv} {
    test datasheet-rc-$name "the nf of the rc runs, in either order, misses at every corner with its least and greatest" -body {
        rc_text $file
    } -result "The figures come from an extraction of wiring capacitance without wire resistance. With wire resistance the nf row misses at every corner (3.51 to 4.33 dB, doc/rc_figures.csv).\n"
}

test datasheet-rc-limit "an nf just over the limit misses and one at the limit holds" -body {
    string match "*the nf row misses at 1 of 2 corners (3.50 to 3.50 dB,*" [rc_text datasheet_rc_limit.csv]
} -result 1

test datasheet-rc-under "an nf at or under the limit at every corner holds" -body {
    string match "*the nf row holds at every corner (3.20 to 3.50 dB,*" [rc_text datasheet_rc_under.csv]
} -result 1

test datasheet-rc-parasitics-rc "a sign-off with wire resistance says so and gives no figures of its own" -body {
    rc_text datasheet_rc.csv rc
} -result "The figures come from an extraction of wiring capacitance and wire resistance.\n"

test datasheet-rc-parasitics-unknown "parasitics other than c and rc fail" -body {
    list [catch {rc_text datasheet_rc.csv rlc} message] $message
} -result {1 {parasitics 'rlc' is not one of c, rc}}

test datasheet-rc-parasitics-config "the parasitics of lna are read from the configuration, which must give them" -body {
    list [::lawvce::datasheet::parasitics $::config] \
        [catch {::lawvce::datasheet::parasitics $::limits} message] [string match {*no \[\[cell\]\] entries} $message]
} -result {c 1 1}

test datasheet-rc-missing "a missing record of the rc runs fails" -body {
    list [catch {::lawvce::datasheet::read_rc /no/such/rc_figures.csv} message] $message
} -result {1 {/no/such/rc_figures.csv: cannot be read}}

foreach {name file message} {
    number datasheet_rc_number.csv {*datasheet_rc_number.csv line 3: value '4.3x' is not a finite number}
    fields datasheet_rc_fields.csv {*datasheet_rc_fields.csv line 2: 4 fields, not 5}
    header datasheet_rc_header.csv {*datasheet_rc_header.csv: header 'netlist,corner,figure,value' is not netlist,bench,corner,figure,value}
    empty  datasheet_rc_empty.csv  {*datasheet_rc_empty.csv: no nf_max_db of the rc netlist}
} {
    test datasheet-rc-$name "a garbled record of the rc runs fails and names its fault" -body {
        list [catch {::lawvce::datasheet::read_rc [file join $::cases $file]} message] $message
    } -match glob -result [list 1 $message]
}

# the page

test datasheet-write "the page is written from the case run, names its generator and links both pictures" -body {
    set paths [datasheet_paths]
    ::lawvce::datasheet::write $paths [::lawvce::target::read $::default_target]
    set text [::lawvce::read_file [dict get $paths output]]
    list [string match "<!-- generated by lawvce datasheet (make datasheet) from *" $text] \
        [string match "*`signoff run signoff/lna.toml` at commit * whose verdict was OPEN.*" $text] \
        [regexp -line {^\| least S21 over the band \| at least 16 \| 16\.20 \(slow_hot\) \| 16\.90 \(typical\) \| dB \| 2 \| schematic \| met on the schematic \|$} $text] \
        [regexp -line {^\| trim\[0\] \| input \| trim code bit 0,} $text] \
        [regexp -line {^\| slow_hot \| mos_ss \| hbt_wcs \| res_wcs \| cap_wcs \| 0.855 \| 70 \|$} $text] \
        [string match "*The area is not measured yet, because lna has no layout.*" $text] \
        [file exists [file join [dict get $paths images] s21.png]] [file exists [file join [dict get $paths images] nf.png]] \
        [regexp {\!\[S21 over the band\]\(images/s21.png\)} $text] \
        [string match "*The specification applies at every corner below.*" $text] \
        [string match "*so the rows hold only with vdd decoupled at the block and with vss joined to the ground of both RF ports without series inductance.*" $text] \
        [regexp {\| met on the schematic \|\n\nThe figures come from an extraction of wiring capacitance without wire resistance\. With wire resistance the nf row misses at every corner \(3\.51 to 4\.33 dB, doc/rc_figures\.csv\)\.\n\n## Band} $text]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test datasheet-write-partial "a run of some checks alone is named by its --only" -body {
    set paths [datasheet_paths datasheet_report_partial.json]
    ::lawvce::datasheet::write $paths [::lawvce::target::read $::default_target]
    string match "*`signoff run signoff/lna.toml --only spec,rebuilt` at commit *, whose verdict was PARTIAL.*" \
        [::lawvce::read_file [dict get $paths output]]
} -result 1

test datasheet-write-stale "a run that read a file since changed fails and writes no page" -body {
    set paths [datasheet_paths datasheet_report_stale.json]
    list [catch {::lawvce::datasheet::write $paths [::lawvce::target::read $::default_target]} message] \
        [string match "the signoff run in * read files that have changed since: views/trim.csv" $message] \
        [file exists [dict get $paths output]]
} -result {1 1 0}

test datasheet-write-garbled "a garbled values.csv fails the writer and writes no page" -body {
    set paths [datasheet_paths datasheet_report.json datasheet_values_number.csv]
    list [catch {::lawvce::datasheet::write $paths [::lawvce::target::read $::default_target]} message] \
        [file exists [dict get $paths output]]
} -result {1 0}

test datasheet-write-band-missing "a corner without its band file fails" -body {
    set paths [datasheet_paths]
    file delete [file join [dict get $paths spec] nf slow_hot nf_band.dat]
    list [catch {::lawvce::datasheet::write $paths [::lawvce::target::read $::default_target]} message] \
        [string match "*nf/slow_hot/nf_band.dat: cannot be read" $message] [file exists [dict get $paths output]]
} -result {1 1 0}

test datasheet-command-missing "lawvce datasheet with no signoff run fails" -body {
    lassign [run_lawvce [list datasheet $::default_target]] code output
    list $code [string match "*lawvce datasheet: *table.md: cannot be read*" $output]
} -result {1 1}

cleanupTests
