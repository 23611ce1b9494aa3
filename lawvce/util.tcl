namespace eval ::lawvce {
    variable kit ihp-sg13g2
}

proc ::lawvce::kit_root {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "kit $kit not found under $::env(PDK_ROOT)"
    }
    return $root
}

# write through a temporary file, so that a failed writer leaves nothing behind
proc ::lawvce::write_file {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}

proc ::lawvce::read_file {path} {
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the kit's settings for ngspice go beside every deck
proc ::lawvce::copy_spiceinit {folder} {
    file mkdir $folder
    file copy -force [file join [kit_root] libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
}

proc ::lawvce::kit_environment {} {
    variable kit
    set ::env(PDK) $kit
}

# one single-threaded ngspice in its own folder; returns what it printed
proc ::lawvce::ngspice {folder deck} {
    kit_environment
    copy_spiceinit $folder
    # stderr goes to a file of its own, because its notes can land in the
    # middle of a printed line of stdout
    set log [file join $folder [file rootname $deck].out]
    set errors [file join $folder [file rootname $deck].err]
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2" 2>"$3"} sh $folder $deck [file tail $errors] > $log
    } message]
    set text [expr {[file exists $log] ? [read_file $log] : ""}]
    if {$status} {
        error "ngspice failed on [file join $folder $deck]: $message"
    }
    if {[file exists $errors]} {
        foreach line [split [read_file $errors] \n] {
            if {[regexp {^\s*Error\M} $line] || [regexp {simulation\(s\) aborted} $line]} {
                error "ngspice failed on [file join $folder $deck]: [string trim $line]"
            }
        }
    }
    return $text
}

# name = value lines, every name required once, any ngspice error fatal
proc ::lawvce::parse_values {text names source} {
    foreach line [split $text \n] {
        if {[regexp {^\s*Error\M} $line] || [regexp {^\s*(\S+)\s+simulation\(s\) aborted} $line]} {
            error "$source: ngspice error: [string trim $line]"
        }
    }
    set values {}
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $matches] == 0} {
            error "$source: no value for $name"
        }
        if {[llength $matches] > 2} {
            error "$source: $name printed more than once"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value]} {
            error "$source: $name = '$value' is not a number"
        }
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$source: $name = '$value' is not finite"
        }
        dict set values $name $value
    }
    return $values
}

# tests/misses: a failing case a line, its name and then the reason
proc ::lawvce::read_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path line $number: '$line' is not a name followed by a reason"
        }
        if {[dict exists $misses $name]} {
            error "$path line $number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}
