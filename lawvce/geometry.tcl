namespace eval ::lawvce::geometry {
    # drawing grid in nm
    variable grid 5

    # GDS layer and datatype of the drawing purpose (SG13G2 Layout Rules, Rev. 0.4, section 2)
    variable layers {
        Activ {1 0} GatPoly {5 0} Cont {6 0} Metal1 {8 0} Metal2 {10 0} pSD {14 0}
        Via1 {19 0} Via2 {29 0} Metal3 {30 0} NWell {31 0} Via3 {49 0} Metal4 {50 0}
        Via4 {66 0} Metal5 {67 0} TopVia1 {125 0} TopMetal1 {126 0}
    }
    variable pin_purpose 2
    variable text_purpose 25

    # SG13G2 Layout Rules, Rev. 0.4, sections 5.8, 5.14, 5.16, 5.17, 5.19 to 5.22,
    # 6.11 and 7.3, in um and um2
    variable rules {
        Gat.a 0.13  Gat.b 0.18  Gat.c 0.18  Gat.d 0.07  Gat.e 0.09
        Cnt.a 0.16  Cnt.b 0.18  Cnt.b1 0.20 Cnt.c 0.07  Cnt.d 0.07  Cnt.e 0.14  Cnt.f 0.11
        M1.a 0.16   M1.b 0.18   M1.c 0.00   M1.c1 0.05  M1.d 0.09   M1.e 0.22   M1.f 0.60
        Mn.a 0.20   Mn.b 0.21   Mn.c 0.005  Mn.c1 0.05  Mn.d 0.144  Mn.e 0.24   Mn.f 0.60
        V1.a 0.19   V1.b 0.22   V1.b1 0.29  V1.c 0.01   V1.c1 0.05
        Vn.a 0.19   Vn.b 0.22   Vn.b1 0.29  Vn.c 0.005  Vn.c1 0.05
        TV1.a 0.42  TV1.b 0.42  TV1.c 0.10  TV1.d 0.42
        TM1.a 1.64  TM1.b 1.64
        MIM.b 0.60  MIM.c 0.60  MIM.d 0.36  MIM.e 0.60
        Slt.c 30.0
    }

    # where the conditional rules apply: M1.e and Mn.e beside lines wider than
    # 0.30 and 0.39 um over a run of more than 1 um, M1.f and Mn.f beside
    # lines wider than 10 um over more than 10 um; the array spaces in arrays
    # of more than 4 (Cont) or 3 (vias) rows and columns
    variable conditions {
        M1.e {0.30 1.0}  Mn.e {0.39 1.0}  M1.f {10.0 10.0}  Mn.f {10.0 10.0}
        Cnt.b1 4   V1.b1 3    Vn.b1 3
    }

    variable metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1}
    variable cuts {Via1 Via2 Via3 Via4 TopVia1}

    namespace export rule conductor cut space_beside space_between wire via_stack poly_contact label transform check_spacing
}

proc ::lawvce::geometry::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "no design rule $name"
    }
    return [dict get $rules $name]
}

# um to integer nm
proc ::lawvce::geometry::nm {value} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    return [expr {round($value * 1000.0)}]
}

proc ::lawvce::geometry::um {value} {
    return [expr {$value / 1000.0}]
}

proc ::lawvce::geometry::rule_nm {name} {
    nm [rule $name]
}

# a coordinate in um as nm, which must lie on the drawing grid
proc ::lawvce::geometry::grid_nm {value what} {
    variable grid
    set scaled [expr {$value * 1000.0}]
    set whole [nm $value]
    if {abs($scaled - $whole) > 1e-6 || $whole % $grid != 0} {
        error "$what $value um is off the [um $grid] um grid"
    }
    return $whole
}

# least multiple of the grid at or above a length in nm
proc ::lawvce::geometry::grid_up {length} {
    variable grid
    return [expr {(($length + $grid - 1) / $grid) * $grid}]
}

proc ::lawvce::geometry::grid_down {length} {
    variable grid
    return [expr {($length / $grid) * $grid}]
}

# conductor rules in nm and nm2
proc ::lawvce::geometry::conductor {layer} {
    switch -- $layer {
        GatPoly {
            return [dict create width [rule_nm Gat.a] space [rule_nm Gat.b] \
                        wide_width {} wide_space {} wide_run {} huge_width {} huge_space {} huge_run {} \
                        area [expr {round([rule Gat.e] * 1e6)}] widest {}]
        }
        Metal1 {
            set prefix M1
        }
        Metal2 - Metal3 - Metal4 - Metal5 {
            set prefix Mn
        }
        TopMetal1 {
            return [dict create width [rule_nm TM1.a] space [rule_nm TM1.b] \
                        wide_width {} wide_space {} wide_run {} huge_width {} huge_space {} huge_run {} \
                        area 0 widest [rule_nm Slt.c]]
        }
        default {
            error "$layer is not a metal or GatPoly"
        }
    }
    variable conditions
    lassign [dict get $conditions $prefix.e] wide_width wide_run
    lassign [dict get $conditions $prefix.f] huge_width huge_run
    return [dict create width [rule_nm $prefix.a] space [rule_nm $prefix.b] \
                wide_width [nm $wide_width] wide_space [rule_nm $prefix.e] wide_run [nm $wide_run] \
                huge_width [nm $huge_width] huge_space [rule_nm $prefix.f] huge_run [nm $huge_run] \
                area [expr {round([rule $prefix.d] * 1e6)}] widest [rule_nm Slt.c]]
}

# cut rules in nm; an enclosure is the endcap value, kept on every side
proc ::lawvce::geometry::cut {layer} {
    variable conditions
    switch -- $layer {
        Cont {
            return [dict create below GatPoly above Metal1 size [rule_nm Cnt.a] \
                        space [rule_nm Cnt.b] array_space [rule_nm Cnt.b1] \
                        array_count [dict get $conditions Cnt.b1] \
                        below_enclosure [rule_nm Cnt.d] \
                        above_enclosure [expr {max([rule_nm M1.c], [rule_nm M1.c1])}]]
        }
        Via1 {
            return [dict create below Metal1 above Metal2 size [rule_nm V1.a] \
                        space [rule_nm V1.b] array_space [rule_nm V1.b1] \
                        array_count [dict get $conditions V1.b1] \
                        below_enclosure [expr {max([rule_nm V1.c], [rule_nm V1.c1])}] \
                        above_enclosure [expr {max([rule_nm Mn.c], [rule_nm Mn.c1])}]]
        }
        Via2 - Via3 - Via4 {
            set index [string index $layer end]
            return [dict create below Metal$index above Metal[expr {$index + 1}] \
                        size [rule_nm Vn.a] space [rule_nm Vn.b] array_space [rule_nm Vn.b1] \
                        array_count [dict get $conditions Vn.b1] \
                        below_enclosure [expr {max([rule_nm Vn.c], [rule_nm Vn.c1])}] \
                        above_enclosure [expr {max([rule_nm Mn.c], [rule_nm Mn.c1])}]]
        }
        TopVia1 {
            return [dict create below Metal5 above TopMetal1 size [rule_nm TV1.a] \
                        space [rule_nm TV1.b] array_space [rule_nm TV1.b] array_count 0 \
                        below_enclosure [rule_nm TV1.c] above_enclosure [rule_nm TV1.d]]
        }
        default {
            error "$layer is not a cut layer"
        }
    }
}

proc ::lawvce::geometry::layer_number {layer} {
    variable layers
    if {![dict exists $layers $layer]} {
        error "unknown layer $layer"
    }
    return [dict get $layers $layer]
}

# least space beside a line of the given width in nm, for any parallel run
proc ::lawvce::geometry::space_beside {layer width} {
    set rules [conductor $layer]
    if {[dict get $rules huge_width] ne "" && $width > [dict get $rules huge_width]} {
        return [dict get $rules huge_space]
    }
    if {[dict get $rules wide_width] ne "" && $width > [dict get $rules wide_width]} {
        return [dict get $rules wide_space]
    }
    return [dict get $rules space]
}

# least space between two boxes in nm, from the wider of them and the run
# along which they face each other
proc ::lawvce::geometry::space_between {layer box other} {
    set rules [conductor $layer]
    lassign $box x1 y1 x2 y2
    lassign $other u1 v1 u2 v2
    set width [expr {max(min($x2 - $x1, $y2 - $y1), min($u2 - $u1, $v2 - $v1))}]
    set dx [expr {max($u1 - $x2, $x1 - $u2)}]
    set dy [expr {max($v1 - $y2, $y1 - $v2)}]
    set run 0
    if {$dx > 0 && $dy <= 0} {
        set run [expr {min($y2, $v2) - max($y1, $v1)}]
    } elseif {$dy > 0 && $dx <= 0} {
        set run [expr {min($x2, $u2) - max($x1, $u1)}]
    }
    foreach size {huge wide} {
        set limit [dict get $rules ${size}_width]
        if {$limit ne "" && $width > $limit && $run > [dict get $rules ${size}_run]} {
            return [dict get $rules ${size}_space]
        }
    }
    return [dict get $rules space]
}

# rectangles are {layer x1 y1 x2 y2} in um; these build one from nm
proc ::lawvce::geometry::rect {layer x1 y1 x2 y2} {
    list $layer [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc ::lawvce::geometry::box_nm {rect} {
    lassign $rect layer x1 y1 x2 y2
    list [nm $x1] [nm $y1] [nm $x2] [nm $y2]
}

# grow one side length in nm about its centre to at least target, on the grid
proc ::lawvce::geometry::grow {low high target} {
    set length [expr {$high - $low}]
    if {$length >= $target} {
        return [list $low $high]
    }
    set side [grid_up [expr {($target - $length + 1) / 2}]]
    list [expr {$low - $side}] [expr {$high + $side}]
}

# a wire between two points, reaching half its width past each end, so that
# segments meeting at a point overlap at the corner; a short one is
# lengthened to the least area of its layer
proc ::lawvce::geometry::wire {layer x1 y1 x2 y2 width} {
    variable grid
    set rules [conductor $layer]
    foreach name {x1 y1 x2 y2} {
        set $name [grid_nm [set $name] "$layer wire point"]
    }
    set width_nm [nm $width]
    if {$width_nm < [dict get $rules width]} {
        error "$layer wire $width um is narrower than [um [dict get $rules width]] um"
    }
    if {$width_nm % (2 * $grid) != 0} {
        error "$layer wire $width um is no multiple of [um [expr {2 * $grid}]] um, so its edges leave the grid"
    }
    if {[dict get $rules widest] ne "" && $width_nm > [dict get $rules widest]} {
        error "$layer wire $width um is wider than [um [dict get $rules widest]] um, over which the metal needs slits"
    }
    if {$x1 != $x2 && $y1 != $y2} {
        error "$layer wire from ([um $x1], [um $y1]) to ([um $x2], [um $y2]) is neither horizontal nor vertical"
    }

    set half [expr {$width_nm / 2}]
    set left [expr {min($x1, $x2) - $half}]
    set right [expr {max($x1, $x2) + $half}]
    set bottom [expr {min($y1, $y2) - $half}]
    set top [expr {max($y1, $y2) + $half}]

    set area [dict get $rules area]
    if {($right - $left) * ($top - $bottom) < $area} {
        set length [expr {($area + $width_nm - 1) / $width_nm}]
        if {$y1 == $y2} {
            lassign [grow $left $right $length] left right
        } else {
            lassign [grow $bottom $top $length] bottom top
        }
    }
    list [rect $layer $left $bottom $right $top]
}

# one array of cuts inside a region in nm: count and start along one axis
proc ::lawvce::geometry::cut_row {low high size space enclosure} {
    set available [expr {$high - $low - 2 * $enclosure}]
    set count [expr {max(1, ($available + $space) / ($size + $space))}]
    set extent [expr {$count * $size + ($count - 1) * $space}]
    set start [expr {$low + [grid_down [expr {($high - $low - $extent) / 2}]]}]
    list $count $start
}

proc ::lawvce::geometry::cut_array {layer x1 y1 x2 y2} {
    set rules [cut $layer]
    set size [dict get $rules size]
    set enclosure [expr {max([dict get $rules below_enclosure], [dict get $rules above_enclosure])}]
    set space [dict get $rules space]
    lassign [cut_row $x1 $x2 $size $space $enclosure] columns left
    lassign [cut_row $y1 $y2 $size $space $enclosure] rows bottom
    set limit [dict get $rules array_count]
    if {$limit > 0 && $columns > $limit && $rows > $limit} {
        set space [dict get $rules array_space]
        lassign [cut_row $x1 $x2 $size $space $enclosure] columns left
        lassign [cut_row $y1 $y2 $size $space $enclosure] rows bottom
    }

    set rects {}
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [expr {$left + $column * ($size + $space)}]
            set y [expr {$bottom + $row * ($size + $space)}]
            lappend rects [rect $layer $x $y [expr {$x + $size}] [expr {$y + $size}]]
        }
    }
    set right [expr {$left + $columns * $size + ($columns - 1) * $space}]
    set top [expr {$bottom + $rows * $size + ($rows - 1) * $space}]
    list $rects [list $left $bottom $right $top]
}

# union box of two boxes in nm
proc ::lawvce::geometry::cover {box other} {
    lassign $box x1 y1 x2 y2
    lassign $other u1 v1 u2 v2
    list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]
}

proc ::lawvce::geometry::enlarge {box amount} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]
}

# Cuts and pads from bottom to top metal over the region where the two wires
# overlap, with as many cuts as the region holds. The pads on the two end
# metals keep only the enclosure and the least width, because they merge with
# the wires they join; a pad between them also gets the least area of its metal.
proc ::lawvce::geometry::via_stack {bottom top x1 y1 x2 y2} {
    variable metals
    variable cuts
    set low [lsearch -exact $metals $bottom]
    set high [lsearch -exact $metals $top]
    if {$low < 0 || $high < 0} {
        error "via stack from $bottom to $top: both ends must be among [join $metals {, }]"
    }
    if {$low >= $high} {
        error "via stack from $bottom to $top does not go up"
    }
    set region {}
    foreach name {x1 y1 x2 y2} {
        lappend region [grid_nm [set $name] "via stack corner"]
    }
    lassign $region x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "via stack region ([um $x1], [um $y1]) to ([um $x2], [um $y2]) is empty"
    }

    set pads {}
    for {set index $low} {$index <= $high} {incr index} {
        dict set pads [lindex $metals $index] $region
    }
    set rects {}
    for {set index $low} {$index < $high} {incr index} {
        set layer [lindex $cuts $index]
        set rules [cut $layer]
        lassign [cut_array $layer {*}$region] cut_rects array
        lappend rects {*}$cut_rects
        set below [dict get $rules below]
        set above [dict get $rules above]
        dict set pads $below [cover [dict get $pads $below] [enlarge $array [dict get $rules below_enclosure]]]
        dict set pads $above [cover [dict get $pads $above] [enlarge $array [dict get $rules above_enclosure]]]
    }

    set result {}
    for {set index $low} {$index <= $high} {incr index} {
        set layer [lindex $metals $index]
        set rules [conductor $layer]
        lassign [dict get $pads $layer] px1 py1 px2 py2
        lassign [grow $px1 $px2 [dict get $rules width]] px1 px2
        lassign [grow $py1 $py2 [dict get $rules width]] py1 py2
        if {$index != $low && $index != $high} {
            set area [dict get $rules area]
            while {($px2 - $px1) * ($py2 - $py1) < $area} {
                set side [grid_up [expr {int(ceil(sqrt($area)))}]]
                lassign [grow $px1 $px2 $side] px1 px2
                lassign [grow $py1 $py2 $side] py1 py2
            }
        }
        lappend result [rect $layer $px1 $py1 $px2 $py2]
    }
    concat $result $rects
}

# contact from GatPoly to Metal1 centred at a point, for a MOS gate
proc ::lawvce::geometry::poly_contact {x y} {
    set x [grid_nm $x "poly contact centre"]
    set y [grid_nm $y "poly contact centre"]
    set rules [cut Cont]
    set half [expr {[dict get $rules size] / 2}]
    set contact [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]

    set result {}
    foreach layer {GatPoly Metal1} enclosure [list [dict get $rules below_enclosure] [dict get $rules above_enclosure]] {
        lassign [enlarge $contact $enclosure] px1 py1 px2 py2
        set conductor [conductor $layer]
        set side [grid_up [expr {int(ceil(sqrt([dict get $conductor area])))}]]
        set side [expr {max($side, [dict get $conductor width])}]
        lassign [grow $px1 $px2 $side] px1 px2
        lassign [grow $py1 $py2 $side] py1 py2
        lappend result [rect $layer $px1 $py1 $px2 $py2]
    }
    lappend result [rect Cont {*}$contact]
    return $result
}

# port label {layer text x1 y1 x2 y2}; the metal under it is drawn with it
proc ::lawvce::geometry::label {layer text x1 y1 x2 y2} {
    variable metals
    if {$layer ni $metals} {
        error "port label $text: $layer is not a metal"
    }
    if {![regexp {^[A-Za-z0-9_\[\]<>.]+$} $text]} {
        error "port label '$text' is not a plain net name"
    }
    set rules [conductor $layer]
    set box {}
    foreach name {x1 y1 x2 y2} {
        lappend box [grid_nm [set $name] "port label $text corner"]
    }
    lassign $box x1 y1 x2 y2
    set width [expr {min($x2 - $x1, $y2 - $y1)}]
    if {$width < [dict get $rules width]} {
        error "port label $text: [um $width] um is narrower than the least $layer width"
    }
    if {($x2 - $x1) * ($y2 - $y1) < [dict get $rules area]} {
        error "port label $text: the box is under the least $layer area"
    }
    return [list $layer $text [um $x1] [um $y1] [um $x2] [um $y2]]
}

# a rectangle of an instance frame in the cell frame: mirror at the x axis
# first, then rotate counterclockwise by a multiple of 90 degrees, then move
proc ::lawvce::geometry::transform {rect x y {rotation 0} {mirror 0}} {
    if {$rotation % 90 != 0} {
        error "rotation $rotation is not a multiple of 90 degrees"
    }
    lassign $rect layer x1 y1 x2 y2
    set dx [nm $x]
    set dy [nm $y]
    set points {}
    foreach {px py} [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]] {
        if {$mirror} {
            set py [expr {-$py}]
        }
        switch -- [expr {(($rotation / 90) % 4 + 4) % 4}] {
            0 { set qx $px; set qy $py }
            1 { set qx [expr {-$py}]; set qy $px }
            2 { set qx [expr {-$px}]; set qy [expr {-$py}] }
            3 { set qx $py; set qy [expr {-$px}] }
        }
        lappend points [expr {$qx + $dx}] [expr {$qy + $dy}]
    }
    rect $layer {*}$points
}

proc ::lawvce::geometry::distance {box other} {
    lassign $box x1 y1 x2 y2
    lassign $other u1 v1 u2 v2
    set dx [expr {max(0, $u1 - $x2, $x1 - $u2)}]
    set dy [expr {max(0, $v1 - $y2, $y1 - $v2)}]
    return [expr {hypot($dx, $dy)}]
}

# for rectangles sorted by left edge, the index of the first rectangle of
# the merged shape each belongs to, joining those of one net that touch
proc ::lawvce::geometry::joined_shapes {items} {
    set count [llength $items]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] x1 y1 x2 y2 net
        if {$net eq ""} {
            continue
        }
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $items $j] u1 v1 u2 v2 other
            if {$u1 > $x2} {
                break
            }
            if {$other ne $net || $v1 > $y2 || $v2 < $y1} {
                continue
            }
            set a $i
            while {[lindex $parent $a] != $a} {
                set a [lindex $parent $a]
            }
            set b $j
            while {[lindex $parent $b] != $b} {
                set b [lindex $parent $b]
            }
            lset parent [expr {max($a, $b)}] [expr {min($a, $b)}]
        }
    }
    set roots {}
    for {set i 0} {$i < $count} {incr i} {
        set a $i
        while {[lindex $parent $a] != $a} {
            set a [lindex $parent $a]
        }
        lappend roots $a
    }
    return $roots
}

# Fails on two rectangles of one conductor that neither touch nor keep the
# space of the layer, and on two of different nets that touch. A rectangle
# may carry its net as a sixth element. The wide-line spaces are taken from
# the two rectangles alone, so a wide shape merged from narrow ones is not
# seen, and the notches of a merged shape are not judged here: two
# rectangles of one net that other rectangles of that net join are one
# shape. The first fixed rectangles are not judged against each other.
proc ::lawvce::geometry::check_spacing {rects {fixed 0}} {
    set by_layer {}
    set index 0
    foreach item $rects {
        set layer [lindex $item 0]
        if {![catch {conductor $layer}]} {
            lassign [box_nm $item] x1 y1 x2 y2
            dict lappend by_layer $layer [list $x1 $y1 $x2 $y2 [lindex $item 5] [expr {$index < $fixed}] $item]
        }
        incr index
    }
    dict for {layer items} $by_layer {
        set widest [space_beside $layer 1000000000]
        set items [lsort -integer -index 0 $items]
        set count [llength $items]
        set shape [joined_shapes $items]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $items $i] x1 y1 x2 y2 net fixed_one rect
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $items $j] u1 v1 u2 v2 other fixed_other other_rect
                if {$u1 - $x2 >= $widest} {
                    break
                }
                if {($fixed_one && $fixed_other) || ($net ne "" && [lindex $shape $i] == [lindex $shape $j])} {
                    continue
                }
                set gap [distance [list $x1 $y1 $x2 $y2] [list $u1 $v1 $u2 $v2]]
                if {$gap == 0} {
                    if {$net ne "" && $other ne "" && $net ne $other} {
                        error "$layer: ([join [lrange $rect 1 4] " "]) of net $net touches ([join [lrange $other_rect 1 4] " "]) of net $other"
                    }
                    continue
                }
                set space [space_between $layer [list $x1 $y1 $x2 $y2] [list $u1 $v1 $u2 $v2]]
                if {$gap < $space} {
                    error [format "%s: (%s) and (%s) are %.3f um apart, under %.3f um" $layer \
                        [join [lrange $rect 1 4] " "] [join [lrange $other_rect 1 4] " "] [um $gap] [um $space]]
                }
            }
        }
    }
    return {}
}
