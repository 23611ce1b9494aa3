package require json::write

namespace eval ::lawvce::plan {
    # npn13G2 PCell of SG13_dev: emitter pitch and terminal strips, in um
    variable npn_pitch 1.85
    variable npn_collector {1.02 1.46}
    variable npn_base {-1.26 -1.02}
    variable npn_emitter {-0.785 0.77}
    variable npn_half 0.925
    variable pin_width 0.7
}

proc ::lawvce::plan::number {value} {
    return [format %.4f $value]
}

proc ::lawvce::plan::box {x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [number $value]
    }
    return [::json::write array {*}$values]
}

proc ::lawvce::plan::instance {name pcell x y parameters} {
    set fields {}
    dict for {key value} $parameters {
        if {[string is integer -strict $value]} {
            lappend fields $key $value
        } else {
            lappend fields $key [::json::write string $value]
        }
    }
    return [::json::write object \
        name [::json::write string $name] \
        library [::json::write string SG13_dev] \
        pcell [::json::write string $pcell] \
        x [number $x] y [number $y] \
        parameters [::json::write object {*}$fields]]
}

proc ::lawvce::plan::label {layer text x1 y1 x2 y2} {
    return [::json::write object layer [::json::write string $layer] \
        text [::json::write string $text] box [box $x1 $y1 $x2 $y2]]
}

proc ::lawvce::plan::npn_cell {target} {
    variable npn_pitch
    variable npn_collector
    variable npn_base
    variable npn_emitter
    variable npn_half
    variable pin_width

    set emitters [dict get $target cell_emitters]
    set right [expr {$npn_pitch * ($emitters - 1) + $npn_half}]
    set middle [expr {$npn_pitch * ($emitters - 1) / 2.0}]
    set left_pin [expr {$middle - $pin_width / 2.0}]
    set right_pin [expr {$middle + $pin_width / 2.0}]

    set instances [list [instance Q1 npn13G2 0 0 [dict create Nx $emitters]] \
                       [instance T1 ptap1 -6.39 -0.39 {}]]

    # pins on the device's own metal, because wiring at the base lowers Ropt
    set labels {}
    lappend labels [label Metal1 c $left_pin [lindex $npn_collector 0] $right_pin [lindex $npn_collector 1]]
    lappend labels [label Metal1 b $left_pin [lindex $npn_base 0] $right_pin [lindex $npn_base 1]]
    lappend labels [label Metal2 e [expr {$right - 1.0}] [lindex $npn_emitter 0] $right [lindex $npn_emitter 1]]
    lappend labels [label Metal1 sub -6.25 -0.25 -5.75 0.25]

    return [::json::write object \
        cell [::json::write string npn_cell] \
        instances [::json::write array {*}$instances] \
        rects [::json::write array] \
        labels [::json::write array {*}$labels]]
}

proc ::lawvce::plan::write {target build} {
    set path [file join $build layout npn_cell.json]
    ::lawvce::write_file $path "[npn_cell $target]\n"
    return $path
}
