namespace eval ::lawvce::trim {
    # the code is searched with the block at this temperature and supply
    variable temperature 27
    variable supply 0.9
    # trimmed supply current, as a share of the target, that still counts as trimmed
    variable residual 0.02
}

proc ::lawvce::trim::port {bit} {
    return "trim\[$bit\]"
}

# bit numbers from the most significant down
proc ::lawvce::trim::order {bits} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "trim bits '$bits' is not a positive whole number"
    }
    set order {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend order $bit
    }
    return $order
}

# trim ports from the most significant bit down, in the order of the block's pins
proc ::lawvce::trim::ports {bits} {
    lmap bit [order $bits] {port $bit}
}

# one voltage-controlled source a bit, so that a set bit follows the supply
# of the bench at every corner; gain 0 or 1 is the bit
proc ::lawvce::trim::sources {bits supply_node} {
    join [lmap bit [order $bits] {string cat "etrim$bit [port $bit] 0 $supply_node 0 0"}] \n
}

# ngspice control lines of the trim at test: a successive approximation from
# the most significant bit, one operating point a bit, keeps the largest code
# whose supply current does not exceed the target. A target outside the range
# voids the run. reset then returns the temperature and the supply of the
# corner, and also undoes every alter, so the code is set again bit by bit.
proc ::lawvce::trim::control {bits target supply_source} {
    variable temperature
    variable supply
    variable residual
    set order [order $bits]
    if {![string is double -strict $target] || $target <= 0} {
        error "trim target '$target' is not a positive current"
    }
    set low [format %.6g [expr {$target * (1.0 - $residual)}]]
    set text "* trim at test, [format %g $temperature] C and [format %g $supply] V\n"
    append text "option temp=$temperature\n"
    append text "alter $supply_source dc=$supply\n"
    append text "set trim_code = 0\n"
    append text "foreach trim_bit $order\n"
    append text "  alter etrim\$trim_bit gain=1\n"
    append text "  op\n"
    append text "  let trim_trial = -i($supply_source)\n"
    append text "  if trim_trial gt $target\n"
    append text "    alter etrim\$trim_bit gain=0\n"
    append text "  else\n"
    append text "    let trim_next = \$trim_code + 2^\$trim_bit\n"
    append text "    set trim_code = \"\$&trim_next\"\n"
    append text "  end\n"
    append text "end\n"
    append text "op\n"
    append text "let trim_ma = -i($supply_source)*1e3\n"
    append text "echo \"trim_code = \$trim_code\"\n"
    append text "print trim_ma\n"
    append text "if trim_ma gt [format %.6g [expr {$target * 1e3}]]\n"
    append text "  echo \"Error: trim target [format %.4g [expr {$target * 1e3}]] mA is under the range, code 0 draws more\"\n"
    append text "end\n"
    append text "if trim_ma lt [format %.6g [expr {$low * 1e3}]]\n"
    append text "  echo \"Error: trim target [format %.4g [expr {$target * 1e3}]] mA is not reached within [format %g [expr {$residual * 100}]] %\"\n"
    append text "end\n"
    append text "reset\n"
    append text [hold $bits]
    return $text
}

# control lines that set the code found by the search again, after any reset
proc ::lawvce::trim::hold {bits} {
    set text "foreach trim_bit [order $bits]\n"
    append text "  let trim_set = floor(\$trim_code / 2^\$trim_bit) - 2*floor(\$trim_code / 2^(\$trim_bit + 1))\n"
    append text "  alter etrim\$trim_bit gain=\$&trim_set\n"
    append text "end\n"
    return $text
}

# bits, target_ma, base_units and unit_ua of the trim table of lawvce size
proc ::lawvce::trim::table {path} {
    set lines [split [string trimright [::lawvce::read_file $path] \n] \n]
    if {![string match "#*" [lindex $lines 0]]} {
        error "$path: the first line is not a comment naming its generator"
    }
    set columns {bits target_ma base_units unit_ua}
    set header [lindex $lines 1]
    if {$header ne [join $columns ,]} {
        error "$path: header '$header' is not [join $columns ,]"
    }
    if {[llength $lines] != 3} {
        error "$path: [expr {max(0, [llength $lines] - 2)}] rows, not one"
    }
    set fields [split [lindex $lines 2] ,]
    if {[llength $fields] != [llength $columns]} {
        error "$path: row '[lindex $lines 2]' has [llength $fields] fields, not [llength $columns]"
    }
    set table {}
    foreach column $columns field $fields {
        set field [string trim $field]
        # nan and inf pass string is double, and both hold an n
        if {$column in {bits base_units}} {
            set valid [expr {[string is integer -strict $field] && $field >= ($column eq "bits" ? 1 : 0)}]
        } else {
            set valid [expr {[string is double -strict $field] && ![string match -nocase *n* $field] && $field > 0}]
        }
        if {!$valid} {
            error "$path: $column '$field' is not valid"
        }
        dict set table $column $field
    }
    return $table
}
