source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} {
    file join $::cases $name
}

test wiring-pieces "pieces of a net add up, caps between pieces of one net are left out, suffixes scale" -body {
    set table [::lawvce::wiring::read [case wiring_pieces.spice]]
    ::lawvce::wiring::rows $table {c1 b2}
} -result {{c1 4.00 1.10 5.10 {vdd 0.70}} {b2 3.00 0.40 3.40 {c1 0.40}}}

test wiring-largest "the largest coupling is found whichever comes first" -body {
    set one [dict create c1 [dict create total 3.0 ground 1.0 {to vdd} 0.5 {to b2} 1.5]]
    set two [dict create c1 [dict create total 3.0 ground 1.0 {to b2} 1.5 {to vdd} 0.5]]
    list [lindex [::lawvce::wiring::rows $one c1] 0 4] [lindex [::lawvce::wiring::rows $two c1] 0 4]
} -result {{b2 1.50} {b2 1.50}}

test wiring-missing "a missing netlist fails" -body {
    ::lawvce::wiring::read [case no_such_netlist.spice]
} -returnCodes error -match glob -result {*no_such_netlist.spice: cannot be read}

test wiring-value "a garbled value fails with its line" -body {
    ::lawvce::wiring::read [case wiring_value.spice]
} -returnCodes error -match glob -result {*wiring_value.spice: line 4: '1.5x' is not a capacitance}

test wiring-short "a capacitor without its value fails" -body {
    ::lawvce::wiring::read [case wiring_short.spice]
} -returnCodes error -match glob -result {*wiring_short.spice: line 3: 'Cw0 c1 vss' is no capacitor of two nodes and a value}

test wiring-none "a netlist without wiring capacitance fails" -body {
    ::lawvce::wiring::read [case wiring_none.spice]
} -returnCodes error -match glob -result {*wiring_none.spice: no wiring capacitance}

test wiring-absent-net "a net that the netlist does not hold fails" -body {
    ::lawvce::wiring::rows [::lawvce::wiring::read [case wiring_pieces.spice]] {c1 rfin}
} -returnCodes error -result {net rfin has no wiring capacitance in the extracted netlist}

cleanupTests
