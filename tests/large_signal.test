source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::trim [::lawvce::trim::table [file join $::cases benches_trim.csv]]

# the bench NAME generated from its template, run on a made-up block of
# tests/cases with the given parameters; each {from to} of edits is applied
# to this copy of the bench only
proc large_signal_run {name block parameters names {edits {}}} {
    set text [::lawvce::benches::generate [::lawvce::benches::template_path $name] $name $::trim]
    if {$name eq "p1db" && [lsearch -exact $edits [band_line]] < 0} {
        lappend edits [band_line] ".param band=1"
    }
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "the $name bench holds no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set lines [split $text \n]
    set deck [list [lindex $lines 0] ".include [file join $::cases $block]"]
    dict for {key value} $parameters {
        lappend deck ".param $key=$value"
    }
    lappend deck ".param vdd=0.9" {*}[lrange $lines 1 end] .end
    set folder [makeDirectory $name[incr ::run_count]]
    ::lawvce::write_file [file join $folder $name.sp] [join $deck \n]
    ::lawvce::parse_values [::lawvce::ngspice $folder $name.sp] $names [file join $folder $name.out]
}

# a .param of a template, so that the cases follow the bench
proc template_parameter {name parameter} {
    set text [::lawvce::read_file [::lawvce::benches::template_path $name]]
    if {![regexp -line "^\\.param $parameter=(\\S+)\$" $text -> value]} {
        error "the $name template sets no $parameter"
    }
    return $value
}

# the p1db cases run the whole band unless they edit the band themselves
proc band_line {} {
    return ".param band=[template_parameter p1db band]"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# input amplitude A of a1 x + a3 x^3 behind a 50 ohm source, as available
# power in dBm: A^2 = 4/3 a1/|a3| at the intercept, and (1 - 10^(-1/20))
# times that at the 1 dB point
proc closed_iip3_dbm {a1 a3} {
    expr {10.0 * log10(4.0 / 3.0 * $a1 / abs($a3) / (2 * 50) / 1e-3)}
}

proc closed_ip1db_dbm {a1 a3} {
    expr {10.0 * log10((1.0 - pow(10, -1.0 / 20)) * 4.0 / 3.0 * $a1 / abs($a3) / (2 * 50) / 1e-3)}
}

set ::p1db_names {ip1db_1800mhz_dbm ip1db_2700mhz_dbm ip1db_3600mhz_dbm ip1db_dbm gain_small_db}
set ::iip3_names {slope_tone_lower slope_tone_upper slope_im3_lower slope_im3_upper iip3_lower_dbm iip3_upper_dbm iip3_dbm}
set ::plain {cubic_a1 14 cubic_a3 -2000 input_plain 1 input_low 0 input_high 0 output_plain 1 output_low 0 output_high 0}

# closed form

test large-signal-p1db-closed "the 1 dB point of a1 = 14, a3 = -2000 at every frequency, and the gain at the lowest power" -body {
    set values [large_signal_run p1db benches_cubic.spice {cubic_a1 14 cubic_a3 -2000} $::p1db_names]
    set expected [closed_ip1db_dbm 14 -2000]
    list [near [dict get $values ip1db_1800mhz_dbm] $expected 0.2] \
        [near [dict get $values ip1db_2700mhz_dbm] $expected 0.2] \
        [near [dict get $values ip1db_3600mhz_dbm] $expected 0.2] \
        [near [dict get $values ip1db_dbm] $expected 0.2] \
        [near [dict get $values gain_small_db] [expr {20 * log10(14 / 2.0)}] 0.05]
} -result {1 1 1 1 1}

test large-signal-p1db-alone "the bench as committed runs 2.7 GHz alone" -body {
    set values [large_signal_run p1db benches_cubic.spice {cubic_a1 14 cubic_a3 -2000} {ip1db_2700mhz_dbm ip1db_dbm gain_small_db} [list [band_line] [band_line]]]
    set folder [file join [temporaryDirectory] p1db$::run_count]
    set printed [::lawvce::read_file [file join $folder p1db.out]]
    list [expr {[dict get $values ip1db_dbm] == [dict get $values ip1db_2700mhz_dbm]}] \
        [near [dict get $values ip1db_dbm] [closed_ip1db_dbm 14 -2000] 0.2] \
        [regexp {ip1db_1800mhz_dbm|ip1db_3600mhz_dbm} $printed]
} -result {1 1 0}

test large-signal-iip3-closed "the intercept of a1 = 14, a3 = -2000 on both sides, with the products 60 dB under the tones" -body {
    set values [large_signal_run iip3 benches_cubic.spice {cubic_a1 14 cubic_a3 -2000} $::iip3_names]
    set expected [closed_iip3_dbm 14 -2000]
    list [near [dict get $values iip3_lower_dbm] $expected 0.2] \
        [near [dict get $values iip3_upper_dbm] $expected 0.2] \
        [near [dict get $values iip3_dbm] $expected 0.2] \
        [near [dict get $values slope_im3_lower] 3 0.02] \
        [near [dict get $values slope_im3_upper] 3 0.02]
} -result {1 1 1 1 1}

# windows that are not whole periods, planted on a copy

test large-signal-p1db-window "a window of 10.1 ns, 18.18 periods at 1.8 GHz, voids the run" -body {
    large_signal_run p1db benches_cubic.spice {cubic_a1 14 cubic_a3 -2000} $::p1db_names \
        [list ".param window=[template_parameter p1db window]" ".param window=10.1n"]
} -returnCodes error -match glob -result {*Error: the window of 1.01?-08 s is not a whole number of periods at 1800 MHz}

test large-signal-iip3-window "a window of 19 ns, 50.35 periods at 2.65 GHz, voids the run" -body {
    large_signal_run iip3 benches_cubic.spice {cubic_a1 14 cubic_a3 -2000} $::iip3_names \
        [list ".param window=[template_parameter iip3 window]" ".param window=19n"]
} -returnCodes error -match glob -result {*Error: the window of 1.9?-08 s is not a whole number of periods of both tones}

# slopes on each side of their bands; a3 sets the slope of the tones and a5
# that of the products, as a sum over one period of the two tones gives them

foreach {name a3 a5 slope} {
    tone_low_out   -15000  0        0.8893
    tone_low_in    -12000  0        0.9125
    tone_high_out   17500  0        1.1135
    tone_high_in    14000  0        1.0920
    im3_low_out    -2000   2.9e6    2.6919
    im3_low_in     -2000   2.6e6    2.7290
    im3_high_out   -2000  -4.6e6    3.3354
    im3_high_in    -2000  -3.5e6    3.2671
} {
    set values [list cubic_a1 14 cubic_a3 $a3 cubic_a5 $a5]
    if {[string match *_in $name]} {
        test large-signal-iip3-slope-$name "slope $slope dB/dB, inside its band" -body {
            set result [large_signal_run iip3 benches_fifth.spice $values $::iip3_names]
            set kind [expr {[string match tone_* $name] ? "tone" : "im3"}]
            list [near [dict get $result slope_${kind}_lower] $slope 0.01] [near [dict get $result slope_${kind}_upper] $slope 0.01]
        } -result {1 1}
    } else {
        set message [expr {[string match tone_* $name] ? "the tones rise at * dB/dB, not 1 +- 0.1" : "the third-order products rise at * dB/dB, not 3 +- 0.3"}]
        test large-signal-iip3-slope-$name "slope $slope dB/dB, outside its band, voids the run" -body {
            large_signal_run iip3 benches_fifth.spice $values $::iip3_names
        } -returnCodes error -match glob -result "*Error: $message"
    }
}

# the highest power of the staircase

set ::top_dbm [expr {[template_parameter p1db low_dbm] + [template_parameter p1db step_db] * ([template_parameter p1db steps] - 1)}]

# a3 that puts the 1 dB point of a1 = 14 at the given power
proc a3_at {ip1db_dbm} {
    expr {-(1.0 - pow(10, -1.0 / 20)) * 4.0 / 3.0 * 14 / (2 * 50 * 1e-3 * pow(10, $ip1db_dbm / 10.0))}
}

test large-signal-p1db-top-in "a 1 dB point 0.2 dB under the highest power is found" -body {
    set expected [expr {$::top_dbm - 0.2}]
    set values [large_signal_run p1db benches_cubic.spice [list cubic_a1 14 cubic_a3 [a3_at $expected]] $::p1db_names]
    near [dict get $values ip1db_dbm] $expected 0.2
} -result 1

test large-signal-p1db-top-out "a 1 dB point 0.2 dB over the highest power voids the run" -body {
    large_signal_run p1db benches_cubic.spice [list cubic_a1 14 cubic_a3 [a3_at [expr {$::top_dbm + 0.2}]]] $::p1db_names
} -returnCodes error -match glob -result {*Error: the gain at 1800 MHz has not fallen 1 dB at the highest power}

test large-signal-p1db-linear "a block that does not compress voids the run" -body {
    large_signal_run p1db benches_cubic.spice {cubic_a1 14 cubic_a3 0} $::p1db_names
} -returnCodes error -match glob -result {*Error: the gain at 1800 MHz has not fallen 1 dB at the highest power}

# the least and the worst, in both orders

test large-signal-p1db-least-low "a low-pass ahead of the nonlinearity compresses 1.8 GHz first" -body {
    set values [large_signal_run p1db benches_filtered.spice [dict merge $::plain {input_plain 0 input_low 1}] $::p1db_names]
    dict with values {
        list [expr {$ip1db_dbm == $ip1db_1800mhz_dbm}] [expr {$ip1db_1800mhz_dbm < $ip1db_2700mhz_dbm - 0.5}] [expr {$ip1db_2700mhz_dbm < $ip1db_3600mhz_dbm - 0.5}]
    }
} -result {1 1 1}

test large-signal-p1db-least-high "a high-pass ahead of the nonlinearity compresses 3.6 GHz first" -body {
    set values [large_signal_run p1db benches_filtered.spice [dict merge $::plain {input_plain 0 input_high 1}] $::p1db_names]
    dict with values {
        list [expr {$ip1db_dbm == $ip1db_3600mhz_dbm}] [expr {$ip1db_3600mhz_dbm < $ip1db_2700mhz_dbm - 0.5}] [expr {$ip1db_2700mhz_dbm < $ip1db_1800mhz_dbm - 0.5}]
    }
} -result {1 1 1}

# a first-order filter of 2.7 GHz after the nonlinearity moves each side by
# half the fall from its product to its tone, about 0.08 dB
test large-signal-iip3-worse-lower "a low-pass after the nonlinearity makes the lower side the worse" -body {
    set values [large_signal_run iip3 benches_filtered.spice [dict merge $::plain {output_plain 0 output_low 1}] $::iip3_names]
    dict with values {
        list [expr {$iip3_dbm == $iip3_lower_dbm}] [expr {$iip3_upper_dbm - $iip3_lower_dbm > 0.1}]
    }
} -result {1 1}

test large-signal-iip3-worse-upper "a high-pass after the nonlinearity makes the upper side the worse" -body {
    set values [large_signal_run iip3 benches_filtered.spice [dict merge $::plain {output_plain 0 output_high 1}] $::iip3_names]
    dict with values {
        list [expr {$iip3_dbm == $iip3_upper_dbm}] [expr {$iip3_lower_dbm - $iip3_upper_dbm > 0.1}]
    }
} -result {1 1}

# missing output

test large-signal-p1db-no-output "a block with no output voids the p1db run" -body {
    large_signal_run p1db benches_cubic.spice {cubic_a1 0 cubic_a3 0} $::p1db_names
} -returnCodes error -match glob -result {*Error: no output at 1800 MHz in step 0}

test large-signal-iip3-no-output "a block with no output voids the iip3 run" -body {
    large_signal_run iip3 benches_cubic.spice {cubic_a1 0 cubic_a3 0} $::iip3_names
} -returnCodes error -match glob -result {*Error: the tones rise at *}

cleanupTests
