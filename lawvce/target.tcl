namespace eval ::lawvce::target {
    variable kit ihp-sg13g2

    # key -> kind of value
    variable schema {
        kit            kit
        band           {numbers 2}
        frequencies    {numbers *}
        vdd            number
        vdd_range      {numbers 2}
        temp_range     {numbers 2}
        stage_current  number
        supply_budget  number
        density_grid   {grid {min max points scale}}
        vce_grid       {grid {min max step}}
        vce_reference  number
        model_vce_min  number
        model_vbe_min  number
        fmin_band      number
        gain_band      number
        vce_margin     number
        ropt_target    number
        cell_emitters  integer
    }
}

proc ::lawvce::target::fail {path key message} {
    return -code error -errorcode {LAWVCE TARGET} "$path: $key: $message"
}

proc ::lawvce::target::is_number {value} {
    expr {[string is double -strict $value] && $value eq [string trim $value]}
}

proc ::lawvce::target::check_value {path key kind value} {
    variable kit
    switch -- [lindex $kind 0] {
        kit {
            if {$value ne $kit} {
                fail $path $key "kit '$value' is not supported, only $kit"
            }
        }
        number {
            if {![is_number $value]} {
                fail $path $key "'$value' is not a number"
            }
        }
        integer {
            if {![string is integer -strict $value] || $value < 1} {
                fail $path $key "'$value' is not a positive whole number"
            }
        }
        numbers {
            set count [lindex $kind 1]
            if {[catch {llength $value} length] || $length == 0} {
                fail $path $key "'$value' is not a list of numbers"
            }
            if {$count ne "*" && $length != $count} {
                fail $path $key "needs $count numbers, has $length"
            }
            foreach item $value {
                if {![is_number $item]} {
                    fail $path $key "'$item' is not a number"
                }
            }
        }
        grid {
            set fields [lindex $kind 1]
            if {[catch {dict size $value}]} {
                fail $path $key "'$value' is not a list of field and value"
            }
            foreach field [dict keys $value] {
                if {$field ni $fields} {
                    fail $path $key "unknown field '$field'"
                }
            }
            foreach field $fields {
                if {![dict exists $value $field]} {
                    fail $path $key "field '$field' is missing"
                }
                set item [dict get $value $field]
                if {$field eq "scale"} {
                    if {$item ni {log linear}} {
                        fail $path $key "scale '$item' is neither log nor linear"
                    }
                } elseif {![is_number $item]} {
                    fail $path $key "$field '$item' is not a number"
                }
            }
        }
    }
}

proc ::lawvce::target::read {path} {
    variable schema
    if {![file readable $path]} {
        fail $path file "cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    if {[catch {dict size $text}]} {
        fail $path file "is not a list of key and value"
    }
    set seen {}
    foreach {key value} $text {
        if {![dict exists $schema $key]} {
            fail $path $key "unknown key"
        }
        if {$key in $seen} {
            fail $path $key "given twice"
        }
        lappend seen $key
        check_value $path $key [dict get $schema $key] $value
    }
    dict for {key kind} $schema {
        if {$key ni $seen} {
            fail $path $key "missing"
        }
    }
    return $text
}

# grid points, rounded to 6 significant digits so that names stay stable
proc ::lawvce::target::densities {target} {
    set grid [dict get $target density_grid]
    dict with grid {
        set result {}
        for {set index 0} {$index < $points} {incr index} {
            if {$points == 1} {
                set value $min
            } elseif {$scale eq "log"} {
                set value [expr {$min * pow(double($max) / $min, double($index) / ($points - 1))}]
            } else {
                set value [expr {$min + ($max - $min) * double($index) / ($points - 1)}]
            }
            lappend result [format %.6g $value]
        }
    }
    return $result
}

proc ::lawvce::target::voltages {target} {
    set grid [dict get $target vce_grid]
    set low [dict get $grid min]
    set high [dict get $grid max]
    set step [dict get $grid step]
    set count [expr {int(round(($high - $low) / $step))}]
    set result {}
    for {set index $count} {$index >= 0} {incr index -1} {
        lappend result [format %.6g [expr {$low + $index * $step}]]
    }
    return $result
}
