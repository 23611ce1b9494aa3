package require json

namespace eval ::lawvce::limits {
    variable processes {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
    variable extremes {wcs bcs}
    variable parsed {}
}

proc ::lawvce::limits::path {} {
    file join [file dirname $::lawvce::home] signoff lna.limits.toml
}

# Tcl 8.6 has no TOML reader, so Python's tomllib turns the file into JSON
proc ::lawvce::limits::parse {{path ""}} {
    variable parsed
    if {$path eq ""} {
        set path [path]
    }
    if {[dict exists $parsed $path]} {
        return [dict get $parsed $path]
    }
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
        error "$path: not read as TOML: [lindex $lines end]"
    }
    set limits [::json::json2dict $text]
    dict set parsed $path $limits
    return $limits
}

proc ::lawvce::limits::entries {limits kind path} {
    if {![dict exists $limits $kind]} {
        error "$path: no \[\[$kind\]\] entries"
    }
    set named {}
    foreach entry [dict get $limits $kind] {
        if {![dict exists $entry name]} {
            error "$path: a \[\[$kind\]\] entry has no name"
        }
        set name [dict get $entry name]
        if {[dict exists $named $name]} {
            error "$path: $kind $name is given twice"
        }
        dict set named $name $entry
    }
    return $named
}

# the kit's library of a block: wcs or bcs, typ when the corner names none
proc ::lawvce::limits::library {block entry path} {
    variable extremes
    if {![dict exists $entry $block]} {
        return ${block}_typ
    }
    set value [dict get $entry $block]
    if {$value ni $extremes} {
        error "$path: corner [dict get $entry name]: $block '$value' is not one of $extremes"
    }
    return ${block}_$value
}

# name -> mos hbt res cap temp vdd, as the kit's corner libraries name them
proc ::lawvce::limits::corners {{path ""}} {
    variable processes
    if {$path eq ""} {
        set path [path]
    }
    set corners {}
    dict for {name entry} [entries [parse $path] corner $path] {
        foreach key {process temp vdd} {
            if {![dict exists $entry $key]} {
                error "$path: corner $name: no $key"
            }
        }
        set process [dict get $entry process]
        if {![dict exists $processes $process]} {
            error "$path: corner $name: process '$process' is not one of [dict keys $processes]"
        }
        foreach key {temp vdd} {
            if {![string is double -strict [dict get $entry $key]]} {
                error "$path: corner $name: $key '[dict get $entry $key]' is not a number"
            }
        }
        dict set corners $name [dict create mos [dict get $processes $process] \
            hbt [library hbt $entry $path] res [library res $entry $path] cap [library cap $entry $path] \
            temp [dict get $entry temp] vdd [dict get $entry vdd]]
    }
    return $corners
}

proc ::lawvce::limits::corner {name {path ""}} {
    if {$path eq ""} {
        set path [path]
    }
    set corners [corners $path]
    if {![dict exists $corners $name]} {
        error "$path: no corner $name"
    }
    dict get $corners $name
}

# name -> figure and the row's min and max, where it has them
proc ::lawvce::limits::rows {{path ""}} {
    if {$path eq ""} {
        set path [path]
    }
    set rows {}
    dict for {name entry} [entries [parse $path] spec $path] {
        if {![dict exists $entry figure]} {
            error "$path: row $name: no figure"
        }
        set row [dict create figure [dict get $entry figure]]
        foreach side {min max} {
            if {![dict exists $entry $side]} continue
            set value [dict get $entry $side]
            if {![string is double -strict $value]} {
                error "$path: row $name: $side '$value' is not a number"
            }
            dict set row $side $value
        }
        dict set rows $name $row
    }
    return $rows
}

# the min or max of one row, which must have it
proc ::lawvce::limits::bound {name side {path ""}} {
    if {$path eq ""} {
        set path [path]
    }
    set rows [rows $path]
    if {![dict exists $rows $name]} {
        error "$path: no row $name"
    }
    if {![dict exists $rows $name $side]} {
        error "$path: row $name has no $side"
    }
    dict get $rows $name $side
}
