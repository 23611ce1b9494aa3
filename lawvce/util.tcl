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
