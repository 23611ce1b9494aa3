package require json::write

namespace eval ::lawvce::plan {
    variable library SG13_dev
    # PCell parameters that are lengths, written as strings in um ('2u')
    variable lengths {w l}
    # where the substrate tap of npn_cell sits, and the width of its pins
    variable npn_tap {-6.39 -0.39}
    variable pin_width 0.7
}

proc ::lawvce::plan::number {value} {
    return [format %.4f $value]
}

# a length in um on the 5 nm grid, written without trailing zeros
proc ::lawvce::plan::length {value what} {
    ::lawvce::geometry::grid_nm $value $what
    set text [string trimright [format %.3f $value] 0]
    return [string trimright $text .]
}

proc ::lawvce::plan::placement {instance x y rotation mirror} {
    if {![string is integer -strict $rotation] || $rotation % 90 != 0} {
        error "instance [dict get $instance name]: rotation '$rotation' is not a multiple of 90 degrees"
    }
    if {![string is boolean -strict $mirror]} {
        error "instance [dict get $instance name]: mirror '$mirror' is not a truth value"
    }
    foreach value [list $x $y] {
        ::lawvce::geometry::grid_nm $value "instance [dict get $instance name] origin"
    }
    dict merge $instance [dict create x $x y $y rotation $rotation mirror [string is true $mirror]]
}

# a PCell instance; parameters by name, lengths in um
proc ::lawvce::plan::pcell_instance {name kind parameters x y {rotation 0} {mirror 0}} {
    variable library
    variable lengths
    set canonical {}
    dict for {key value} $parameters {
        if {$key in $lengths} {
            set value [length $value "$name $key"]
        }
        dict set canonical $key $value
    }
    ::lawvce::pcell::of $kind $canonical
    set instance [dict create name $name kind $kind library $library \
                      pcell [::lawvce::pcell::pcell_name $kind] parameters $canonical]
    placement $instance $x $y $rotation $mirror
}

# an instance of another cell of the plan
proc ::lawvce::plan::cell_instance {name cell x y {rotation 0} {mirror 0}} {
    placement [dict create name $name cell $cell] $x $y $rotation $mirror
}

proc ::lawvce::plan::cell {name {instances {}} {rects {}} {labels {}}} {
    dict create name $name instances $instances rects $rects labels $labels
}

# the outline and terminal rectangles of a PCell instance in its cell's frame
proc ::lawvce::plan::terminals {instance} {
    set geometry [::lawvce::pcell::of [dict get $instance kind] [dict get $instance parameters]]
    set placed {}
    foreach key {x y rotation mirror} {
        lappend placed [dict get $instance $key]
    }
    set terminals {}
    dict for {name rects} [dict get $geometry terminals] {
        dict set terminals $name [lmap rect $rects {::lawvce::geometry::transform $rect {*}$placed}]
    }
    set outline [lrange [::lawvce::geometry::transform [list outline {*}[dict get $geometry outline]] {*}$placed] 1 end]
    dict create outline $outline terminals $terminals
}

proc ::lawvce::plan::box {x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [number $value]
    }
    return [::json::write array {*}$values]
}

proc ::lawvce::plan::instance_json {instance} {
    variable lengths
    set fields [list name [::json::write string [dict get $instance name]]]
    if {[dict exists $instance cell]} {
        lappend fields cell [::json::write string [dict get $instance cell]]
    } else {
        set parameters {}
        dict for {key value} [dict get $instance parameters] {
            if {$key in $lengths} {
                lappend parameters $key [::json::write string ${value}u]
            } else {
                lappend parameters $key $value
            }
        }
        lappend fields library [::json::write string [dict get $instance library]] \
            pcell [::json::write string [dict get $instance pcell]] \
            parameters [::json::write object {*}$parameters]
    }
    lappend fields x [number [dict get $instance x]] y [number [dict get $instance y]] \
        rotation [dict get $instance rotation] mirror [expr {[dict get $instance mirror] ? "true" : "false"}]
    ::json::write object {*}$fields
}

proc ::lawvce::plan::cell_json {cell} {
    set instances [lmap instance [dict get $cell instances] {instance_json $instance}]
    set rects [lmap rect [dict get $cell rects] {
        lassign $rect layer x1 y1 x2 y2
        ::lawvce::geometry::layer_number $layer
        ::json::write object layer [::json::write string $layer] box [box $x1 $y1 $x2 $y2]
    }]
    set labels [lmap item [dict get $cell labels] {
        lassign $item layer text x1 y1 x2 y2
        ::lawvce::geometry::layer_number $layer
        ::json::write object layer [::json::write string $layer] text [::json::write string $text] \
            box [box $x1 $y1 $x2 $y2]
    }]
    ::json::write object name [::json::write string [dict get $cell name]] \
        instances [::json::write array {*}$instances] \
        rects [::json::write array {*}$rects] \
        labels [::json::write array {*}$labels]
}

# the plan names its top cell and holds every cell, with the layer table
# that place.py draws by
proc ::lawvce::plan::json {top cells} {
    set names [lmap cell $cells {dict get $cell name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "plan $top: cell names are not unique"
    }
    if {$top ni $names} {
        error "plan $top: no cell $top"
    }
    foreach cell $cells {
        foreach instance [dict get $cell instances] {
            if {[dict exists $instance cell] && [dict get $instance cell] ni $names} {
                error "cell [dict get $cell name]: instance [dict get $instance name] of unknown cell [dict get $instance cell]"
            }
        }
    }

    set layers {}
    dict for {name numbers} $::lawvce::geometry::layers {
        lappend layers $name [::json::write array {*}$numbers]
    }
    ::json::write object top [::json::write string $top] \
        layers [::json::write object {*}$layers] \
        purposes [::json::write object pin $::lawvce::geometry::pin_purpose text $::lawvce::geometry::text_purpose] \
        cells [::json::write array {*}[lmap cell $cells {cell_json $cell}]]
}

proc ::lawvce::plan::npn_cell {target} {
    variable npn_tap
    variable pin_width

    set device [pcell_instance Q1 npn13G2 [dict create Nx [dict get $target cell_emitters]] 0 0]
    set tap [pcell_instance T1 ptap1 {w 0.78 l 0.78} {*}$npn_tap]
    set pins [dict get [terminals $device] terminals]
    set outline [dict get [terminals $device] outline]
    set middle [expr {([lindex $outline 0] + [lindex $outline 2]) / 2.0}]
    set left [expr {$middle - $pin_width / 2.0}]
    set right [expr {$middle + $pin_width / 2.0}]

    # pins on the device's own metal, because wiring at the base lowers Ropt
    lassign [lindex [dict get $pins C] 0] layer x1 collector_low x2 collector_high
    lassign [lindex [dict get $pins B] 0] layer x1 base_low x2 base_high
    lassign [lindex [dict get $pins E] 0] layer x1 emitter_low emitter_high_x emitter_high
    lassign [lindex [dict get [terminals $tap] terminals TIE] 0] layer tap_left tap_low tap_right tap_high
    set tap_middle [expr {($tap_low + $tap_high) / 2.0}]
    set labels [list \
        [list Metal1 c $left $collector_low $right $collector_high] \
        [list Metal1 b $left $base_low $right $base_high] \
        [list Metal2 e [expr {$emitter_high_x - 1.0}] $emitter_low $emitter_high_x $emitter_high] \
        [list Metal1 sub $tap_left [expr {$tap_middle - 0.25}] $tap_right [expr {$tap_middle + 0.25}]]]

    json npn_cell [list [cell npn_cell [list $device $tap] {} $labels]]
}

# Each sizing row becomes one group of instances: m repeats the device,
# because signoff counts only m as a multiplier and the layout must draw
# every unit. An npn13G2 row is one emitter group of Nx emitters. Lengths go
# to the 5 nm grid, since the kit's PCells draw them as given.
proc ::lawvce::plan::instance_groups {rows} {
    set needed [dict create npn13G2 {Nx} rppd {w l b} cap_cmim {w l} \
                    sg13_lv_nmos {w l ng} sg13_lv_pmos {w l ng}]
    set groups {}
    set devices {}
    foreach row $rows {
        set device [dict get $row device]
        set kind [dict get $row kind]
        if {$device in $devices} {
            error "device $device is given twice"
        }
        lappend devices $device
        if {![dict exists $needed $kind]} {
            error "device $device: kind '$kind' is none of [join [dict keys $needed] {, }]"
        }

        set parameters {}
        set count 1
        foreach item [dict get $row parameters] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $item -> key value]} {
                error "device $device: parameter '$item' is not key=value"
            }
            if {$key eq "m"} {
                if {![string is integer -strict $value] || $value < 1} {
                    error "device $device: m '$value' is not a whole number of at least 1"
                }
                set count $value
                continue
            }
            if {$key ni [dict get $needed $kind]} {
                error "device $device: $kind takes no parameter $key"
            }
            if {$key in {w l}} {
                if {![string is double -strict $value] || $value <= 0} {
                    error "device $device: $key '$value' is not a positive length"
                }
                set grid $::lawvce::geometry::grid
                set value [::lawvce::geometry::um [expr {round($value * 1e9 / $grid) * $grid}]]
            }
            dict set parameters $key $value
        }
        foreach key [dict get $needed $kind] {
            if {![dict exists $parameters $key]} {
                error "device $device: $kind without parameter $key"
            }
        }

        set instances {}
        for {set index 1} {$index <= $count} {incr index} {
            set name [expr {$count == 1 ? $device : "${device}_$index"}]
            if {[catch {pcell_instance $name $kind $parameters 0 0} instance]} {
                error "device $device: $instance"
            }
            lappend instances $instance
        }
        lappend groups [dict create device $device kind $kind nets [dict get $row nets] instances $instances]
    }
    return $groups
}

proc ::lawvce::plan::groups_from {path} {
    instance_groups [::lawvce::schematic::read_sizing $path]
}

proc ::lawvce::plan::write {target build} {
    set path [file join $build layout npn_cell.json]
    ::lawvce::write_file $path "[npn_cell $target]\n"
    return $path
}
