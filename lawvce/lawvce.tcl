namespace eval ::lawvce {
    variable home [file dirname [file normalize [info script]]]
    variable usage "usage: lawvce schematic|plan TARGET"
}

foreach part {util target schematic plan} {
    source [file join $::lawvce::home $part.tcl]
}

proc ::lawvce::main {arguments} {
    variable usage
    set commands {schematic plan}
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni $commands} {
        puts stderr $usage
        return 2
    }
    lassign $arguments command path
    set build build
    if {[catch {
        set target [::lawvce::target::read $path]
        switch -- $command {
            schematic { ::lawvce::schematic::write $target $build }
            plan      { ::lawvce::plan::write $target $build }
        }
    } message]} {
        puts stderr "lawvce $command: $message"
        return 1
    }
    return 0
}
