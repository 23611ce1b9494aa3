source [file join [file dirname [file normalize [info script]]] common.tcl]

# the search on a made-up block at 70 C and 0.855 V: the code found at 27 C
# and 0.9 V, the trimmed current, and the current with the code held at the
# corner
proc trim_run {case target_ma} {
    set folder [makeDirectory trim[incr ::trim_count]]
    set deck "trim search on $case\n.include [file join $::cases $case]\n.temp 70\n.param vdd=0.855\n"
    append deck "xdut rfin rfout vdd 0 [join [::lawvce::trim::ports 7]] lna\n"
    append deck "[::lawvce::trim::sources 7 vdd]\nvsup vdd 0 dc {vdd}\n"
    append deck ".control\nset num_threads=1\n[::lawvce::trim::control 7 [expr {$target_ma * 1e-3}] vsup]"
    append deck "op\nlet held_ma = -i(vsup)*1e3\nprint held_ma\n.endc\n.end\n"
    ::lawvce::write_file [file join $folder trim.sp] $deck
    set values [::lawvce::parse_values [::lawvce::ngspice $folder trim.sp] {trim_code trim_ma held_ma} $folder]
    list [dict get $values trim_code] [format %.4f [dict get $values trim_ma]] [format %.4f [dict get $values held_ma]]
}

# the made-up blocks at 70 C and 0.855 V: 0.855 V over 900 ohm (1 + 0.002 * 43)
# and 10 uA * 0.855 / 0.9 a unit
proc held_ma {units} {
    format %.4f [expr {1e3 * (0.855 / (900.0 * (1 + 0.002 * 43)) + $units * 1e-5 * 0.855 / 0.9)}]
}

# codes over the range

foreach {name target code} {
    bottom     1.0005 0
    inside_63  1.6345 63
    inside_64  1.6405 64
    top        2.2705 127
} {
    test trim-code-$name "a target of $target mA gives code $code, held at the corner" -body {
        trim_run trim_dac.spice $target
    } -result [list $code [format %.4f [expr {1.0 + 0.01 * $code}]] [held_ma $code]]
}

# targets at the ends of the range; code 127 draws 2.27 mA, so 2.27 / 0.98 =
# 2.3163 mA is the highest target that it still reaches

test trim-under-range "a target under the current of code 0 voids the run" -body {
    trim_run trim_dac.spice 0.9995
} -returnCodes error -match glob -result {*ngspice error: Error: trim target 0.9995 mA is under the range, code 0 draws more}

test trim-over-range-inside "a target that code 127 reaches within 2 % is trimmed" -body {
    trim_run trim_dac.spice 2.316
} -result [list 127 2.2700 [held_ma 127]]

test trim-over-range "a target that code 127 misses by more than 2 % voids the run" -body {
    trim_run trim_dac.spice 2.317
} -returnCodes error -match glob -result {*ngspice error: Error: trim target 2.317 mA is not reached within 2 %}

# bit 5 takes 8 units away: the search keeps every bit whose trial stays
# under the target, so it can end on a code other than the one nearest the
# target, but the final check still holds the current within 2 % under it

test trim-nonmonotonic-trimmed "a target of 1.885 mA ends on code 127 (87 units) at 1.87 mA, though code 88 draws 1.88 mA" -body {
    trim_run trim_dac_nonmonotonic.spice 1.885
} -result [list 127 1.8700 [held_ma 87]]

test trim-nonmonotonic-miss "a target of 1.95 mA, which code 95 draws, is missed on the search path and voids the run" -body {
    trim_run trim_dac_nonmonotonic.spice 1.95
} -returnCodes error -match glob -result {*ngspice error: Error: trim target 1.95 mA is not reached within 2 %}

# control text

test trim-control-bad-target "a target that is no positive current fails" -body {
    ::lawvce::trim::control 7 -1e-3 vsup
} -returnCodes error -result {trim target '-1e-3' is not a positive current}

test trim-control-bad-bits "a bit count that is no positive whole number fails" -body {
    ::lawvce::trim::control 0 1.7e-3 vsup
} -returnCodes error -result {trim bits '0' is not a positive whole number}

test trim-hold-after-reset "the control ends with the code set again, bit by bit" -body {
    set lines [split [string trim [::lawvce::trim::control 3 1.7e-3 vsup]] \n]
    lrange $lines end-4 end
} -result [list reset {foreach trim_bit 2 1 0} \
    {  let trim_set = floor($trim_code / 2^$trim_bit) - 2*floor($trim_code / 2^($trim_bit + 1))} \
    {  alter etrim$trim_bit gain=$&trim_set} end]

test trim-ports "ports from the most significant bit down" -body {
    join [::lawvce::trim::ports 3]
} -result {trim[2] trim[1] trim[0]}

# trim table

proc trim_table_text {text} {
    set path [file join [makeDirectory trim_table] trim.csv]
    ::lawvce::write_file $path $text
    ::lawvce::trim::table $path
}

test trim-table "the table of the tests is read" -body {
    ::lawvce::trim::table [file join $::cases benches_trim.csv]
} -result {bits 7 target_ma 1.74 base_units 50 unit_ua 0.47}

test trim-table-missing "a missing table fails" -body {
    ::lawvce::trim::table [file join $::cases no_trim.csv]
} -returnCodes error -match glob -result {*no_trim.csv: cannot be read}

foreach {name text message} {
    no_comment  "bits,target_ma,base_units,unit_ua\n7,1.74,50,0.47\n" {the first line is not a comment naming its generator}
    header      "# made\nbits,target,base_units,unit_ua\n7,1.74,50,0.47\n" {header 'bits,target,base_units,unit_ua' is not bits,target_ma,base_units,unit_ua}
    no_row      "# made\nbits,target_ma,base_units,unit_ua\n" {0 rows, not one}
    two_rows    "# made\nbits,target_ma,base_units,unit_ua\n7,1.74,50,0.47\n7,1.74,50,0.47\n" {2 rows, not one}
    short       "# made\nbits,target_ma,base_units,unit_ua\n7,1.74,50\n" {row '7,1.74,50' has 3 fields, not 4}
    bits        "# made\nbits,target_ma,base_units,unit_ua\n7.5,1.74,50,0.47\n" {bits '7.5' is not valid}
    zero_bits   "# made\nbits,target_ma,base_units,unit_ua\n0,1.74,50,0.47\n" {bits '0' is not valid}
    target      "# made\nbits,target_ma,base_units,unit_ua\n7,1.7x,50,0.47\n" {target_ma '1.7x' is not valid}
    nan         "# made\nbits,target_ma,base_units,unit_ua\n7,nan,50,0.47\n" {target_ma 'nan' is not valid}
    base        "# made\nbits,target_ma,base_units,unit_ua\n7,1.74,-1,0.47\n" {base_units '-1' is not valid}
    unit        "# made\nbits,target_ma,base_units,unit_ua\n7,1.74,50,0\n" {unit_ua '0' is not valid}
} {
    test trim-table-$name "a garbled table fails" -body {
        trim_table_text $text
    } -returnCodes error -match glob -result "*trim.csv: $message"
}

cleanupTests
