package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source [file join $root lawvce util.tcl]

# known misses stay in the suite and are printed, but do not fail the run
if {[catch {::lawvce::read_misses [file join $here misses]} misses]} {
    puts "FAILED: $misses"
    exit 1
}

# tclsh tests/all.tcl ?FILE.test? ?PATTERN? runs one file, or the matching cases of it
lassign $argv only pattern
set files [lsort [glob -directory $here *.test]]
if {$only ne ""} {
    set files [list [file join $here $only]]
    if {![file exists [lindex $files 0]]} {
        puts "no test file $only"
        exit 1
    }
}
set options {}
if {$pattern ne ""} {
    set options [list -match $pattern]
}

set passed 0
set failed {}
foreach file $files {
    catch {exec [info nameofexecutable] $file {*}$options 2>@1} output
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed $name
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            if {$pattern ne "" && $total == $skip} {
                puts "[file tail $file]: no case matches $pattern"
                lappend failed "[file tail $file]:no_match"
            }
            if {$skip > 0 && $pattern eq ""} {
                puts "[file tail $file]: $skip skipped, which counts as failed"
                lappend failed "[file tail $file]:skipped"
            }
        }
    }
    if {![regexp {Total\s+\d+} $output]} {
        puts $output
        lappend failed "[file tail $file]:no_summary"
    }
}

set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "known miss: $name: [dict get $misses $name]"
    } else {
        lappend unlisted $name
        puts "FAILED: $name"
    }
}
puts "[expr {$passed}] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]
