source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} {
    file join $::cases $name
}

# corners

foreach {order file} {forward limits_unequal.toml reversed limits_unequal_reversed.toml} {
    test limits-corners-$order "each corner gets its own process, blocks, temperature and supply ($order)" -body {
        set corners [::lawvce::limits::corners [case $file]]
        lmap name {typical slow_hot fast_cold} {dict get $corners $name}
    } -result {{mos mos_tt hbt hbt_typ res res_typ cap cap_typ temp 25 vdd 1.2} {mos mos_ss hbt hbt_wcs res res_bcs cap cap_wcs temp 85 vdd 1.1} {mos mos_ff hbt hbt_bcs res res_wcs cap cap_bcs temp -20 vdd 1.3}}

    test limits-rows-$order "each row keeps its own bounds ($order)" -body {
        set path [case $file]
        list [::lawvce::limits::bound s21 min $path] [::lawvce::limits::bound s21_mismatch min $path] \
            [::lawvce::limits::bound nf max $path] [::lawvce::limits::bound gain_window min $path] \
            [::lawvce::limits::bound gain_window max $path] [dict get [::lawvce::limits::rows $path] s21_mismatch]
    } -result {12.5 11 2.75 10 20 {figure sp.s21_min_db min 11}}
}

test limits-corner-one "one corner by name" -body {
    ::lawvce::limits::corner slow_hot [case limits_unequal.toml]
} -result {mos mos_ss hbt hbt_wcs res res_bcs cap cap_wcs temp 85 vdd 1.1}

test limits-corner-missing "a corner the file does not hold fails" -body {
    ::lawvce::limits::corner slow_cold [case limits_unequal.toml]
} -returnCodes error -match glob -result {*limits_unequal.toml: no corner slow_cold}

test limits-corner-no-key "a corner without vdd fails" -body {
    ::lawvce::limits::corners [case limits_corner_no_vdd.toml]
} -returnCodes error -match glob -result {*limits_corner_no_vdd.toml: corner slow_hot: no vdd}

test limits-corner-bad-block "an hbt corner that is neither wcs nor bcs fails" -body {
    ::lawvce::limits::corners [case limits_corner_bad_hbt.toml]
} -returnCodes error -match glob -result {*corner slow_hot: hbt 'slow' is not one of wcs bcs}

test limits-corner-bad-process "a process the kit has no library of fails" -body {
    ::lawvce::limits::corners [case limits_corner_bad_process.toml]
} -returnCodes error -match glob -result {*corner slow_hot: process 'slow' is not one of tt ss ff sf fs}

test limits-corner-twice "a corner given twice fails" -body {
    ::lawvce::limits::corners [case limits_corner_twice.toml]
} -returnCodes error -match glob -result {*: corner typical is given twice}

test limits-no-corners "a file without corners fails" -body {
    ::lawvce::limits::corners [case limits_no_corner.toml]
} -returnCodes error -match glob -result {*limits_no_corner.toml: no \[\[corner\]\] entries}

# rows

test limits-row-missing "a row the file does not hold fails" -body {
    ::lawvce::limits::bound s22 max [case limits_unequal.toml]
} -returnCodes error -match glob -result {*limits_unequal.toml: no row s22}

test limits-row-no-side "a row without the bound asked for fails" -body {
    ::lawvce::limits::bound s21 max [case limits_unequal.toml]
} -returnCodes error -match glob -result {*: row s21 has no max}

test limits-row-text "a bound that is no number fails" -body {
    ::lawvce::limits::rows [case limits_row_text_bound.toml]
} -returnCodes error -match glob -result {*: row s21: min 'twelve' is not a number}

# files

test limits-file-missing "a missing file fails" -body {
    ::lawvce::limits::corners [case limits_nothing.toml]
} -returnCodes error -match glob -result {*limits_nothing.toml: cannot be read}

test limits-file-garbled "a file that is no TOML fails" -body {
    ::lawvce::limits::corners [case limits_garbled.toml]
} -returnCodes error -match glob -result {*limits_garbled.toml: not read as TOML: *Expected ']]'*}

test limits-file-project "the project's file is found from the project root" -body {
    list [::lawvce::limits::path] [file exists [::lawvce::limits::path]]
} -result [list [file join $::root signoff lna.limits.toml] 1]

test limits-file-project-corners "every corner of the project's file names libraries of the kit" -body {
    set names {}
    dict for {name corner} [::lawvce::limits::corners] {
        lappend names [regexp {^mos_(tt|ss|ff|sf|fs)$} [dict get $corner mos]]
        foreach block {hbt res cap} {
            lappend names [regexp "^${block}_(typ|wcs|bcs)\$" [dict get $corner $block]]
        }
    }
    list [expr {[llength $names] > 0}] [lsort -unique $names]
} -result {1 1}

cleanupTests
