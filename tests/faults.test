source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::script [file join $::root tests faults sizing_rules.tcl]

# sizing_rules.tcl in a fresh folder holding copies of files {path source ...}
proc run_rules {files} {
    set folder [makeDirectory rules[incr ::rules_count]]
    file delete -force $folder
    file mkdir $folder
    dict for {path source} $files {
        file mkdir [file dirname [file join $folder $path]]
        file copy $source [file join $folder $path]
    }
    set here [pwd]
    cd $folder
    set code 0
    if {[catch {exec tclsh $::script $::default_target build 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    cd $here
    return [list $code $output $folder]
}

proc rows_of {path} {
    lrange [split [string trim [::lawvce::read_file $path]] \n] 1 end
}

set ::views [dict create \
    views/sizing.csv [file join $::root views sizing.csv] \
    views/trim.csv [file join $::root views trim.csv] \
    build/lawvce/bias_point.csv [file join $::root views bias_point.csv]]

test faults-rules-clean "on the committed views the rules give the rows of views/sizing.csv" -body {
    lassign [run_rules $::views] code output folder
    list $code [expr {[rows_of [file join $folder build lawvce sizing.csv]] eq [rows_of [file join $::root views sizing.csv]]}]
} -result {0 1}

test faults-rules-no-bias "a missing bias point fails" -body {
    lassign [run_rules [dict remove $::views build/lawvce/bias_point.csv]] code output folder
    list $code [string match "sizing_rules: *bias_point.csv*" $output] [file exists [file join $folder build lawvce sizing.csv]]
} -result {1 1 0}

test faults-rules-garbled-bias "a bias point with a count that is no number fails" -body {
    set garbled [makeFile [string map {,17, ,seventeen,} [::lawvce::read_file [file join $::root views bias_point.csv]]] garbled_bias.csv]
    lassign [run_rules [dict replace $::views build/lawvce/bias_point.csv $garbled]] code output folder
    list $code [string match "sizing_rules: *column N: 'seventeen' is not a number*" $output]
} -result {1 1}

test faults-rules-garbled-sizing "a sizing table without RF1 fails" -body {
    set text [join [lsearch -all -inline -not -regexp [split [::lawvce::read_file [file join $::root views sizing.csv]] \n] {^RF1,}] \n]
    lassign [run_rules [dict replace $::views views/sizing.csv [makeFile $text no_rf1.csv]]] code output folder
    list $code [string match "sizing_rules: *RF1*" $output]
} -result {1 1}

# every patch says what it is and applies to the tree as it stands
foreach patch [lsort [glob -directory [file join $::root tests faults] *.patch]] {
    test faults-patch-[file rootname [file tail $patch]] "[file tail $patch] says it is deliberate and applies" -body {
        set head [join [lrange [split [::lawvce::read_file $patch] \n] 0 9] \n]
        set applies [expr {![catch {exec patch -p1 --dry-run --batch --forward -d $::root -i $patch}]}]
        list [regexp -nocase deliberate $head] $applies
    } -result {1 1}
}

cleanupTests
