#!/usr/bin/env tclsh
# timing reference for doc/noise_parameters.rst: the sweep of `lawvce sweep`,
# but one ngspice process per density and VCE instead of one per density

source [file join [file dirname [file dirname [file normalize [info script]]]] lawvce lawvce.tcl]

lassign $argv path build
if {$path eq "" || $build eq ""} {
    puts stderr "usage: sweep_per_point.tcl TARGET BUILD"
    exit 2
}
set target [::lawvce::target::read $path]
set netlist [file join build netlist npn_cell.spice]

set folders {}
set options {}
foreach J [::lawvce::target::densities $target] {
    foreach vce [::lawvce::target::voltages $target] {
        set folder [file join $build J_${J}_VCE_$vce]
        set point_options [dict create netlist $netlist voltages [list $vce]]
        ::lawvce::sweep::write_deck $target $J $point_options $folder
        lappend folders $folder
        dict set options $folder [list $J $point_options]
    }
}
set exits [::lawvce::sweep::run_folders $folders [::lawvce::sweep::job_count]]

set failed 0
set points 0
foreach folder $folders {
    lassign [dict get $options $folder] J point_options
    set result [::lawvce::sweep::collect $target $J $point_options $folder [dict get $exits $folder]]
    if {[dict get $result failure] ne ""} {
        incr failed
    }
    incr points [llength [dict get $result points]]
}
puts "processes = [llength $folders]"
puts "points = $points"
puts "failed = $failed"
exit [expr {$failed > 0}]
