namespace eval ::lawvce::checks {}
