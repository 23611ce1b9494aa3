namespace eval ::lawvce::sweep {}
