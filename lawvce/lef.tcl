package require json

namespace eval ::lawvce::lef {
    variable tech_lef [file join libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    variable directions {ipin INPUT opin OUTPUT iopin INOUT}
    variable uses {vdd POWER vss GROUND}
}

# routing layers of the kit's technology LEF, bottom first
proc ::lawvce::lef::routing_layers {path} {
    set text [::lawvce::read_file $path]
    set layers {}
    foreach {match name type} [regexp -all -inline {LAYER\s+(\S+)\s+TYPE\s+(\S+)\s*;} $text] {
        if {$type eq "ROUTING"} {
            lappend layers $name
        }
    }
    if {[llength $layers] == 0} {
        error "$path: no routing layer"
    }
    return $layers
}

proc ::lawvce::lef::box_nm {box what} {
    if {[llength $box] != 4} {
        error "$what: box '$box' does not hold four numbers"
    }
    lassign [lmap value $box {::lawvce::geometry::nm $value}] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$what: box '$box' is empty"
    }
    list $x1 $y1 $x2 $y2
}

proc ::lawvce::lef::place {box x y rotation mirror} {
    set rect [::lawvce::geometry::transform [list box {*}[lmap value $box {::lawvce::geometry::um $value}]] \
                  [::lawvce::geometry::um $x] [::lawvce::geometry::um $y] $rotation $mirror]
    ::lawvce::geometry::box_nm $rect
}

# every shape of a plan cell in its own frame, in nm: {layer x1 y1 x2 y2};
# a PCell instance gives its terminals and its outline (layer outline)
proc ::lawvce::lef::shapes {cells name {depth 0}} {
    if {$depth > 16} {
        error "cell $name: instances nest deeper than 16 levels"
    }
    if {![dict exists $cells $name]} {
        error "no cell $name in the plan"
    }
    set cell [dict get $cells $name]
    set shapes {}
    foreach rect [dict get $cell rects] {
        lappend shapes [list [dict get $rect layer] {*}[box_nm [dict get $rect box] "cell $name, [dict get $rect layer] rect"]]
    }

    set pcells {}
    dict for {kind entry} $::lawvce::pcell::kinds {
        dict set pcells [dict get $entry pcell] $kind
    }
    foreach instance [dict get $cell instances] {
        set placed [lmap key {x y} {::lawvce::geometry::nm [dict get $instance $key]}]
        lappend placed [dict get $instance rotation] [string is true -strict [dict get $instance mirror]]
        if {[dict exists $instance cell]} {
            set inner [shapes $cells [dict get $instance cell] [expr {$depth + 1}]]
        } else {
            set pcell [dict get $instance pcell]
            if {![dict exists $pcells $pcell]} {
                error "cell $name: instance [dict get $instance name] of unknown PCell $pcell"
            }
            set parameters [dict map {key value} [dict get $instance parameters] {
                string trimright $value u
            }]
            set geometry [::lawvce::pcell::of [dict get $pcells $pcell] $parameters]
            set inner [list [list outline {*}[::lawvce::geometry::box_nm [list outline {*}[dict get $geometry outline]]]]]
            dict for {terminal rects} [dict get $geometry terminals] {
                foreach rect $rects {
                    lappend inner [list [lindex $rect 0] {*}[::lawvce::geometry::box_nm $rect]]
                }
            }
        }
        foreach shape $inner {
            lappend shapes [list [lindex $shape 0] {*}[place [lrange $shape 1 4] {*}$placed]]
        }
    }
    return $shapes
}

# the parts of box that none of holes covers, as rectangles: the box is cut
# into columns at every hole edge, and neighbouring columns that leave the
# same rows free are joined again
proc ::lawvce::lef::subtract {box holes} {
    lassign $box x1 y1 x2 y2
    set clipped {}
    set edges [list $x1 $x2]
    foreach hole $holes {
        lassign $hole hx1 hy1 hx2 hy2
        set hx1 [expr {max($hx1, $x1)}]
        set hy1 [expr {max($hy1, $y1)}]
        set hx2 [expr {min($hx2, $x2)}]
        set hy2 [expr {min($hy2, $y2)}]
        if {$hx1 < $hx2 && $hy1 < $hy2} {
            lappend clipped [list $hx1 $hy1 $hx2 $hy2]
            lappend edges $hx1 $hx2
        }
    }
    set edges [lsort -integer -unique $edges]

    set columns {}
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        set spans {}
        foreach hole $clipped {
            lassign $hole hx1 hy1 hx2 hy2
            if {$hx1 <= $left && $hx2 >= $right} {
                lappend spans [list $hy1 $hy2]
            }
        }
        set free {}
        set low $y1
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span bottom top
            if {$bottom > $low} {
                lappend free [list $low $bottom]
            }
            set low [expr {max($low, $top)}]
        }
        if {$low < $y2} {
            lappend free [list $low $y2]
        }
        if {[llength $columns] > 0 && [lindex $columns end 2] eq $free} {
            lset columns end 1 $right
        } else {
            lappend columns [list $left $right $free]
        }
    }

    set rects {}
    foreach column $columns {
        lassign $column left right free
        foreach span $free {
            lappend rects [list $left [lindex $span 0] $right [lindex $span 1]]
        }
    }
    return $rects
}

proc ::lawvce::lef::overlaps {box other} {
    lassign $box x1 y1 x2 y2
    lassign $other u1 v1 u2 v2
    expr {$u1 < $x2 && $u2 > $x1 && $v1 < $y2 && $v2 > $y1}
}

proc ::lawvce::lef::number {value} {
    format %.3f [::lawvce::geometry::um $value]
}

proc ::lawvce::lef::rect_line {box left bottom} {
    lassign $box x1 y1 x2 y2
    return "RECT [number [expr {$x1 - $left}]] [number [expr {$y1 - $bottom}]] [number [expr {$x2 - $left}]] [number [expr {$y2 - $bottom}]] ;"
}

# LEF text of the plan's top cell; ports is {net kind ...} as the schematic
# has them (ipin, opin, iopin), layers the kit's routing layers
proc ::lawvce::lef::macro {plan_text ports layers source} {
    variable directions
    variable uses
    if {[catch {::json::json2dict $plan_text} plan]} {
        error "$source: not a layout plan ($plan)"
    }
    foreach key {top cells} {
        if {[catch {dict exists $plan $key} present] || !$present} {
            error "$source: the plan has no $key"
        }
    }
    set top [dict get $plan top]
    set cells {}
    foreach cell [dict get $plan cells] {
        foreach key {name instances rects labels} {
            if {![dict exists $cell $key]} {
                error "$source: a cell has no $key"
            }
        }
        dict set cells [dict get $cell name] $cell
    }
    set shapes [shapes $cells $top]
    if {[llength $shapes] == 0} {
        error "$source: cell $top draws nothing"
    }

    # extent of everything drawn
    set extent [lrange [lindex $shapes 0] 1 4]
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        lassign $extent u1 v1 u2 v2
        set extent [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
    }
    lassign $extent left bottom right top_edge

    # metal by layer
    set metal {}
    foreach shape $shapes {
        set layer [lindex $shape 0]
        if {$layer in $::lawvce::geometry::metals} {
            if {$layer ni $layers} {
                error "$source: $layer is not a routing layer of the kit's LEF"
            }
            dict lappend metal $layer [lrange $shape 1 4]
        }
    }

    # pins from the top cell's labels, each on metal of its own layer
    set pins {}
    foreach label [dict get $cells $top labels] {
        set net [dict get $label text]
        set layer [dict get $label layer]
        set box [box_nm [dict get $label box] "label $net"]
        if {![dict exists $ports $net]} {
            error "$source: label $net is no port of the block ([join [dict keys $ports]])"
        }
        if {$layer ni $layers} {
            error "$source: pin $net is on $layer, which is not a routing layer of the kit's LEF"
        }
        set under {}
        if {[dict exists $metal $layer]} {
            set under [lmap other [dict get $metal $layer] {
                if {![overlaps $box $other]} continue
                set other
            }]
        }
        if {[llength [subtract $box $under]] > 0} {
            error "$source: pin $net at [dict get $label box] is not wholly on drawn $layer"
        }
        dict lappend pins $net [list $layer $box]
    }
    foreach net [dict keys $ports] {
        if {![dict exists $pins $net]} {
            error "$source: port $net has no label in cell $top"
        }
    }

    set width [expr {$right - $left}]
    set height [expr {$top_edge - $bottom}]
    set lines [list "# generated by lawvce views from $source, the layout plan of $top" \
                   "VERSION 5.8 ;" {BUSBITCHARS "[]" ;} {DIVIDERCHAR "/" ;} "" \
                   "MACRO $top" "  CLASS BLOCK ;" "  ORIGIN 0 0 ;" \
                   "  FOREIGN $top [number [expr {-$left}]] [number [expr {-$bottom}]] ;" \
                   "  SIZE [number $width] BY [number $height] ;"]
    dict for {net kind} $ports {
        set use SIGNAL
        if {[dict exists $uses $net]} {
            set use [dict get $uses $net]
        }
        lappend lines "  PIN $net" "    DIRECTION [dict get $directions $kind] ;" "    USE $use ;" "    PORT"
        foreach item [dict get $pins $net] {
            lassign $item layer box
            lappend lines "      LAYER $layer ;" "        [rect_line $box $left $bottom]"
        }
        lappend lines "    END" "  END $net"
    }

    # Each metal layer is blocked over the whole extent except the pin boxes
    # on it, so the level above reaches a pin from outside the cell and never
    # routes over the block.
    lappend lines "  OBS"
    foreach layer $layers {
        if {![dict exists $metal $layer]} {
            continue
        }
        set holes {}
        dict for {net items} $pins {
            foreach item $items {
                if {[lindex $item 0] eq $layer} {
                    lappend holes [lindex $item 1]
                }
            }
        }
        lappend lines "    LAYER $layer ;"
        foreach box [subtract $extent $holes] {
            lappend lines "      [rect_line $box $left $bottom]"
        }
    }
    lappend lines "  END" "END $top" "" "END LIBRARY"
    return "[join $lines \n]\n"
}

proc ::lawvce::lef::write {build} {
    variable tech_lef
    set plan [file join $build layout lna.json]
    set rows [::lawvce::schematic::read_sizing [file join $build lawvce sizing.csv]]
    set ports [::lawvce::schematic::lna_port_list $rows]
    set layers [routing_layers [file join [::lawvce::kit_root] $tech_lef]]
    set path [file join $build lef lna.lef]
    ::lawvce::write_file $path [macro [::lawvce::read_file $plan] $ports $layers $plan]
    return $path
}
