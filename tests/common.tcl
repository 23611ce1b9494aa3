package require tcltest 2.5
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
set ::default_target [file join $::root targets lna_1g8_3g6.tcl]
source [file join $::root lawvce lawvce.tcl]

# run the command in a fresh folder, holding copies of files {path source ...},
# return exit code and what it printed
proc run_lawvce {arguments {files {}}} {
    set folder [makeDirectory run[incr ::run_count]]
    file delete -force $folder
    file mkdir $folder
    dict for {path source} $files {
        file mkdir [file dirname [file join $folder $path]]
        file copy $source [file join $folder $path]
    }
    set here [pwd]
    cd $folder
    set code 0
    if {[catch {exec tclsh [file join $::root bin lawvce] {*}$arguments 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    cd $here
    return [list $code $output $folder]
}
