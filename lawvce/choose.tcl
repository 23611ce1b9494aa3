namespace eval ::lawvce::choose {}
