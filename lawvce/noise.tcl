namespace eval ::lawvce::noise {}
