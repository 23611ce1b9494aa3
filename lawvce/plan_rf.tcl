namespace eval ::lawvce::plan_rf {
    # devices of lna_rf with the nets that its floorplan draws, in sizing order;
    # the two ends of a resistor may come in either order
    variable nets {
        CIN {rfin b1}           Q1A {c1 b1 vss vss}     Q1B {c1 b1 vss vss}
        RL1 {vdd c1 vss}        RF1 {c1 f1 vss}         CF1 {f1 b1}
        RB1 {pb1 b1 vss}        MBL {c1 gbl vdd vdd}    CG1 {b1 gbl}
        RG1 {gb gbl vss}        C12 {c1 b2}             Q2A {c2 b2 vss vss}
        Q2B {c2 b2 vss vss}     RL2 {vdd c2 vss}        RF2 {c2 f2 vss}
        CF2 {f2 b2}             RB2 {pb1 b2 vss}        COUT {c2 rfout}
    }

    # vss ring over substrate taps, and the space kept between device outlines
    variable ring 2.0
    variable clearance 1.0
    # widths of the vdd strap, the rfin and rfout feeds and the plate joins
    variable strap 2.0
    variable feed 5.0
    variable plate_join 10.0
    # a signal wire
    variable thin 0.3

    variable placed {}
    variable shapes {}
}

proc ::lawvce::plan_rf::snap {value} {
    ::lawvce::geometry::um [expr {5 * round($value * 200.0)}]
}

proc ::lawvce::plan_rf::rule {name} {
    ::lawvce::geometry::rule $name
}

# the instances of a device's group, checked against the nets drawn for it
proc ::lawvce::plan_rf::members {groups device} {
    variable nets
    set group [lsearch -inline -index 1 -exact [lmap group $groups {list $group [dict get $group device]}] $device]
    if {$group eq ""} {
        error "lna_rf: sizing.csv has no device $device"
    }
    set group [lindex $group 0]
    set drawn [dict get $nets $device]
    set given [dict get $group nets]
    set same [expr {$given eq $drawn}]
    if {!$same && [dict get $group kind] eq "rppd"} {
        set same [expr {[lsort [lrange $given 0 1]] eq [lsort [lrange $drawn 0 1]] && [lindex $given 2] eq [lindex $drawn 2]}]
    }
    if {!$same} {
        error "lna_rf: device $device has nets '$given', and the floorplan draws '$drawn'"
    }
    dict get $group instances
}

# an instance moved so that the lower left corner of its outline lands at (x, y)
proc ::lawvce::plan_rf::put {instance x y {rotation 0} {mirror 0} {terminal_nets {}}} {
    variable placed
    set name [dict get $instance name]
    set kind [dict get $instance kind]
    set parameters [dict get $instance parameters]
    set probe [::lawvce::plan::pcell_instance $name $kind $parameters 0 0 $rotation $mirror]
    lassign [dict get [::lawvce::plan::terminals $probe] outline] x1 y1
    set moved [::lawvce::plan::pcell_instance $name $kind $parameters \
                   [snap [expr {$x - $x1}]] [snap [expr {$y - $y1}]] $rotation $mirror]
    lappend placed [list $moved $terminal_nets]
    return $moved
}

proc ::lawvce::plan_rf::outline {instance} {
    dict get [::lawvce::plan::terminals $instance] outline
}

proc ::lawvce::plan_rf::pin {instance terminal {index 0}} {
    lindex [dict get [::lawvce::plan::terminals $instance] terminals $terminal] $index
}

proc ::lawvce::plan_rf::strips {instance terminal} {
    dict get [::lawvce::plan::terminals $instance] terminals $terminal
}

proc ::lawvce::plan_rf::draw {net rects} {
    variable shapes
    foreach rect $rects {
        lappend shapes [list {*}$rect $net]
    }
}

proc ::lawvce::plan_rf::box {net layer x1 y1 x2 y2} {
    draw $net [list [list $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
                         [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]]
}

proc ::lawvce::plan_rf::wire {net layer x1 y1 x2 y2 width} {
    draw $net [::lawvce::geometry::wire $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2] $width]
}

proc ::lawvce::plan_rf::stack {net bottom top x1 y1 x2 y2} {
    set rects [::lawvce::geometry::via_stack $bottom $top [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
    draw $net $rects
    return $rects
}

# the pad of one metal in a via stack
proc ::lawvce::plan_rf::pad {rects layer} {
    lrange [lsearch -inline -index 0 $rects $layer] 1 4
}

# a riser as wide as the pad it leaves, up to 2 um, on a 10 nm step
proc ::lawvce::plan_rf::riser_width {width} {
    ::lawvce::geometry::um [expr {10 * int(min($width, 2.0) * 100 + 1e-6)}]
}

# a cmim's MIM box, which its Metal5 plate encloses by MIM.c
proc ::lawvce::plan_rf::mim {instance} {
    set margin [rule MIM.c]
    lassign [outline $instance] x1 y1 x2 y2
    list [expr {$x1 + $margin}] [expr {$y1 + $margin}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]
}

# A stage: npn13G2 instances upright in a column, bases to the left and
# collectors to the right; above them the base resistor on the base bar, and
# the feedback resistor, the load and an optional bleed device on a short
# collector bar.
proc ::lawvce::plan_rf::stage {groups names nets left bottom ground} {
    variable clearance
    variable thin
    lassign $names pair base_resistor load feedback bleed
    lassign $nets b c f
    set result [dict create risers {}]

    # transistors
    set transistors {}
    foreach device $pair {
        lappend transistors {*}[members $groups $device]
    }
    set y $bottom
    set column {}
    foreach instance $transistors {
        set placed [put $instance [expr {$left + $clearance}] $y 90 1 [dict create C $c B $b E vss]]
        lappend column $placed
        set y [expr {[lindex [outline $placed] 3] + $clearance}]
    }
    set upper $y
    set bases [lmap instance $column {pin $instance B}]
    set collectors [lmap instance $column {pin $instance C}]
    set emitters [lmap instance $column {pin $instance E}]
    lassign [lindex $bases 0] layer bx1 by1 bx2
    set by2 [lindex $bases end 4]
    lassign [lindex $collectors 0] layer cx1 cy1 cx2
    lassign [lindex $emitters 0] layer ex1 ey1 ex2

    # Base bar on Metal1, climbing to Metal5 at its outer edge every 8 um and
    # joined there to the plate on the left. The climbs keep 1.2 um from the
    # emitter strap, because at the least space their sidewalls on Metal2 to
    # Metal4 put some 5 fF more on the base.
    set bar_left [expr {$bx1 - 1.3}]
    set climb_left [expr {$bx1 - 1.64}]
    set climb_right [expr {$bx1 - 0.74}]
    box $b Metal1 $climb_left $by1 $bx2 $by2
    set steps [expr {max(1, int(ceil(($by2 - $by1 - 2.0) / 8.0)))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set low [snap [expr {$by1 + ($by2 - $by1 - 2.0) * $step / $steps}]]
        stack $b Metal1 Metal5 $climb_left $low $climb_right [expr {$low + 2.0}]
        box $b Metal5 [expr {$left - 0.5}] $low $climb_right [expr {$low + 2.0}]
    }

    # emitter strap down to the ring, narrower than the strips on Metal3 and Metal4
    set ey2 [lindex $emitters end 4]
    set middle [snap [expr {($ex1 + $ex2) / 2}]]
    box vss Metal2 $ex1 $ground $ex2 $ey2
    foreach layer {Metal3 Metal4} {
        box vss $layer [expr {$middle - 0.5}] $ground [expr {$middle + 0.5}] $ey2
    }
    foreach rect $emitters {
        lassign $rect layer x1 y1 x2 y2
        stack vss Metal2 Metal4 [expr {$middle - 0.5}] $y1 [expr {$middle + 0.5}] $y2
    }

    # collectors joined along their strips
    foreach lower [lrange $collectors 0 end-1] higher [lrange $collectors 1 end] {
        box $c Metal1 $cx1 [lindex $lower 4] $cx2 [lindex $higher 2]
    }

    # base resistor on the bar, its far end rising to pb1
    set hanging [put [lindex [members $groups $base_resistor] 0] $bar_left $upper 0 0 [dict create PLUS $b MINUS pb1]]
    lassign [pin $hanging PLUS] layer hx1 hy1 hx2 hy2
    box $b Metal1 $hx1 [expr {$by2 - 0.3}] $hx2 $hy2
    lassign [pin $hanging MINUS] layer hx1 hy1 hx2 hy2
    stack pb1 Metal1 Metal2 $hx1 $hy1 $hx2 $hy2
    dict lappend result risers [list pb1 [snap [expr {($hx1 + $hx2) / 2}]] $hy2 $thin]
    set top [lindex [outline $hanging] 3]

    # feedback and load resistors standing on the collector bar
    set x [expr {$cx2 + 0.5}]
    set feedback [put [lindex [members $groups $feedback] 0] $x $upper 0 0 [dict create PLUS $c MINUS $f]]
    set x [expr {[lindex [outline $feedback] 2] + $clearance}]
    set load [put [lindex [members $groups $load] 0] $x $upper 0 0 [dict create PLUS $c MINUS vdd]]
    set x [expr {[lindex [outline $load] 2] + $clearance}]
    lassign [pin $load PLUS] layer lx1 bar_low lx2 bar_high
    set ends [list [lindex [pin $load PLUS] 3]]
    foreach resistor [list $load $feedback] {
        set top [expr {max($top, [lindex [outline $resistor] 3])}]
    }
    box $c Metal1 $cx1 [lindex $collectors end 4] $cx2 $bar_high

    # far ends on pads that hold several cuts
    lassign [pin $load MINUS] layer hx1 hy1 hx2 hy2
    box vdd Metal1 $hx1 $hy1 $hx2 [expr {$hy1 + 1.0}]
    stack vdd Metal1 Metal2 $hx1 $hy1 $hx2 [expr {$hy1 + 1.0}]
    set riser [riser_width [expr {$hx2 - $hx1}]]
    dict lappend result risers [list vdd [snap [expr {($hx1 + $hx2) / 2}]] [expr {$hy1 + 0.5}] $riser]
    lassign [pin $feedback MINUS] layer hx1 hy1 hx2 hy2
    set middle [expr {($hx1 + $hx2) / 2}]
    set half [expr {max($hx2 - $hx1, 1.0) / 2}]
    box $f Metal1 [expr {$middle - $half}] $hy1 [expr {$middle + $half}] [expr {$hy1 + 2.0}]
    set far [stack $f Metal1 TopMetal1 [expr {$middle - $half}] $hy1 [expr {$middle + $half}] [expr {$hy1 + 2.0}]]
    dict set result feedback [pad $far TopMetal1]
    set stack_pads $far

    # bleed device with its well tie, lifted clear of the Metal1 bar; drains
    # down to the bar and sources up to vdd on Metal2
    if {$bleed ne ""} {
        set device [lindex [members $groups $bleed] 0]
        set probe [::lawvce::plan::pcell_instance [dict get $device name] [dict get $device kind] [dict get $device parameters] 0 0]
        set lift [expr {[lindex [pin $probe S] 2] - [lindex [outline $probe] 1]}]
        set device [put $device $x [expr {$bar_high + [rule M1.b] - $lift}] 0 0 [dict create D $c G gbl S vdd]]
        set frame [lmap key {x y rotation mirror} {dict get $device $key}]
        foreach rect [strips $device D] {
            lassign $rect layer sx1 sy1 sx2 sy2
            set cuts [stack $c Metal1 Metal2 $sx1 $sy1 $sx2 [expr {$sy1 + 2.0}]]
            lassign [pad $cuts Metal2] px1 py1 px2 py2
            box $c Metal2 $px1 $bar_low $px2 $py2
            lappend ends $px2
        }
        foreach rect [strips $device S] {
            lassign $rect layer sx1 sy1 sx2 sy2
            stack vdd Metal1 Metal2 $sx1 [expr {$sy2 - 2.0}] $sx2 $sy2
            dict lappend result risers [list vdd [snap [expr {($sx1 + $sx2) / 2}]] [expr {$sy2 - 0.1}] 0.2]
        }
        set contact [::lawvce::pcell::gate_contact [dict get $device kind] [dict get $device parameters] top D]
        foreach rect [dict get $contact rects] {
            draw gbl [list [::lawvce::geometry::transform $rect {*}$frame]]
        }
        set gate [::lawvce::geometry::transform [dict get $contact metal] {*}$frame]
        set gate_pads [stack gbl Metal1 Metal5 {*}[lrange $gate 1 4]]
        dict set result gate [pad $gate_pads Metal5]
        lappend stack_pads {*}$gate_pads
        lassign [outline $device] wx1 wy1 wx2 wy2
        set top [expr {max($top, $wy2)}]

        set tie [::lawvce::plan::pcell_instance ${bleed}_TIE ntap1 {w 1.0 l 4.0} 0 0]
        set tie [put $tie [expr {$wx2 + 0.5}] [expr {[dict get $device y] - 0.24}] 0 0 [dict create TIE vdd]]
        lassign [outline $tie] tx1 ty1 tx2 ty2
        box vdd NWell $wx1 $wy1 $tx2 [expr {max($wy2, $ty2)}]
        lassign [pin $tie TIE] layer sx1 sy1 sx2 sy2
        stack vdd Metal1 Metal2 $sx1 [expr {$sy2 - 2.0}] $sx2 $sy2
        dict lappend result risers [list vdd [snap [expr {($sx1 + $sx2) / 2}]] [expr {$sy2 - 0.3}] 0.6]
        set x [expr {$tx2 + $clearance}]
    }

    # collector bar on Metal1 and Metal2 to the stack up to TopMetal1, which
    # stands beside the spine over the transistor column
    set bar_end [tcl::mathfunc::max {*}$ends]
    box $c Metal1 $cx1 $bar_low $bar_end $bar_high
    box $c Metal2 $cx1 $bar_low $bar_end $bar_high
    stack $c Metal1 Metal2 [expr {$cx2 + 0.3}] $bar_low $bar_end $bar_high
    set rise_left [expr {max([lindex [pin $hanging PLUS] 3] + 0.5, $cx2 - 2.0)}]
    set rise [stack $c Metal1 TopMetal1 $rise_left $upper $cx2 [expr {$upper + $cx2 - $rise_left}]]
    dict set result collector [pad $rise TopMetal1]
    lappend stack_pads {*}$rise

    set right [expr {max([lindex [outline [lindex $column 0]] 2], $x - $clearance)}]
    foreach rect $stack_pads {
        lassign $rect layer x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        if {$layer eq "Metal5"} {
            set right [expr {max($right, $x2 + [rule Mn.f])}]
        }
    }
    dict set result right [snap [expr {$right + $clearance}]]
    dict set result top [snap $top]
    return $result
}

# caps of one group stacked upwards from (x, y), their Metal5 plates abutting
# and their top plates joined on TopMetal1
proc ::lawvce::plan_rf::cap_column {groups device x y} {
    variable plate_join
    lassign [dict get $::lawvce::plan_rf::nets $device] top bottom
    set caps {}
    foreach instance [members $groups $device] {
        set placed [put $instance $x $y 0 0 [dict create PLUS $top MINUS $bottom]]
        lappend caps $placed
        set y [lindex [outline $placed] 3]
    }
    foreach lower [lrange $caps 0 end-1] higher [lrange $caps 1 end] {
        lassign [pin $lower PLUS] layer x1 y1 x2 y2
        set middle [snap [expr {($x1 + $x2) / 2}]]
        wire $top TopMetal1 $middle [expr {$y2 - 1.0}] $middle [expr {[lindex [pin $higher PLUS] 2] + 1.0}] $plate_join
    }
    return $caps
}

# TopMetal1 from a stack pad into a cap's top plate, vertical, with a jog at
# height jog when the pad lies outside the plate
proc ::lawvce::plan_rf::plate_feed {net pad cap jog} {
    set width [rule TM1.a]
    lassign $pad x1 y1 x2 y2
    set x [snap [expr {($x1 + $x2) / 2}]]
    set y [snap [expr {($y1 + $y2) / 2}]]
    lassign [pin $cap PLUS] layer px1 py1 px2 py2
    set target [snap [expr {min(max($x, $px1 + $width), $px2 - $width)}]]
    set into [snap [expr {$py1 + $width}]]
    if {$target == $x} {
        wire $net TopMetal1 $x $y $x $into $width
        return
    }
    wire $net TopMetal1 $x $y $x $jog $width
    wire $net TopMetal1 $x $jog $target $jog $width
    wire $net TopMetal1 $target $jog $target $into $width
}

# TopMetal1 from a stack pad sideways into the top plate of a cap to its right
proc ::lawvce::plan_rf::plate_side {net pad cap} {
    set width [rule TM1.a]
    lassign $pad x1 y1 x2 y2
    set x [snap [expr {($x1 + $x2) / 2}]]
    set y [snap [expr {($y1 + $y2) / 2}]]
    lassign [pin $cap PLUS] layer px1 py1 px2 py2
    if {$y - $width / 2 < $py1 || $y + $width / 2 > $py2} {
        error "lna_rf: the $net stack at y $y um lies beside the top plate of [dict get $cap name] ($py1 to $py2 um)"
    }
    wire $net TopMetal1 $x $y [snap [expr {$px1 + $width}]] $y $width
}

# substrate taps under a Metal1 band, each side of the ring one ptap1
proc ::lawvce::plan_rf::ring {width height} {
    variable ring
    set inset 0.5
    set across [expr {$ring - 2 * $inset}]
    set sides [list \
        bottom [list $inset $inset [expr {$width - 2 * $inset}] $across] \
        top [list $inset [expr {$height - $ring + $inset}] [expr {$width - 2 * $inset}] $across] \
        left [list $inset [expr {$ring + $inset}] $across [expr {$height - 2 * $ring - 2 * $inset}]] \
        right [list [expr {$width - $ring + $inset}] [expr {$ring + $inset}] $across [expr {$height - 2 * $ring - 2 * $inset}]]]
    foreach {side spec} $sides {
        lassign $spec x y w l
        set tap [::lawvce::plan::pcell_instance TAP_[string toupper $side] ptap1 [dict create w [snap $w] l [snap $l]] 0 0]
        put $tap [expr {$x - 0.03}] [expr {$y - 0.03}] 0 0 [dict create TIE vss]
    }
    box vss Metal1 0 0 $width $ring
    box vss Metal1 0 [expr {$height - $ring}] $width $height
    box vss Metal1 0 0 $ring $height
    box vss Metal1 [expr {$width - $ring}] 0 $width $height
    stack vss Metal1 Metal4 0 0 $width $ring
}

# lna_rf: the plan cell, its size and its pins by net
proc ::lawvce::plan_rf::cell {groups} {
    variable ring
    variable clearance
    variable strap
    variable feed
    variable thin
    variable placed
    variable shapes
    set placed {}
    set shapes {}
    set origin [expr {$ring + $clearance}]
    set ground [expr {$ring / 2.0}]

    # input column and stage 1, coupled to stage 2 through C12
    set inputs [cap_column $groups CIN $origin $origin]
    set input_right [lindex [outline [lindex $inputs 0]] 2]
    set first [stage $groups {{Q1A Q1B} RB1 RL1 RF1 MBL} {b1 c1 f1} $input_right $origin $ground]
    set coupling [put [lindex [members $groups C12] 0] [dict get $first right] $origin 0 0 {PLUS c1 MINUS b2}]
    plate_side c1 [dict get $first collector] $coupling
    set second [stage $groups {{Q2A Q2B} RB2 RL2 RF2 {}} {b2 c2 f2} [lindex [outline $coupling] 2] $origin $ground]

    # channel between the rows: vdd strap, pb1 track, gbl and b2 on Metal5
    # and the TopMetal1 feeds of the feedback caps
    set row_top [expr {max([lindex [outline $coupling] 3], [dict get $first top], [dict get $second top])}]
    set strap_low [snap [expr {$row_top + 2.0}]]
    set strap_high [expr {$strap_low + $strap}]
    set pb1_y [snap [expr {$strap_high + 0.3 + $thin / 2}]]
    set metal5_y [snap [expr {$pb1_y + $thin / 2 + 0.85}]]
    set jog [snap [expr {[lindex [pin $coupling PLUS] 4] + [rule TM1.b] + [rule TM1.a] / 2}]]
    set inset 1e9
    foreach device {CF1 CG1 CF2} {
        set probe [lindex [members $groups $device] 0]
        set inset [expr {min($inset, [lindex [pin $probe PLUS] 2] - [lindex [outline $probe] 1])}]
    }
    set row [snap [expr {max($pb1_y + $thin / 2 + 0.5, $metal5_y + 0.25 + [rule Mn.f], \
                             $jog + [rule TM1.a] / 2 + [rule TM1.b] - $inset)}]]

    # feedback cap of stage 1 beside the input column, sharing its Metal5
    set feedback [put [lindex [members $groups CF1] 0] $input_right $row 0 0 {PLUS f1 MINUS b1}]
    plate_feed f1 [dict get $first feedback] $feedback $jog

    # CG1 with its top plate landed on a Metal5 tab of CF1
    set width [rule TM1.a]
    lassign [mim $feedback] mx1 my1 mx2
    set landing [expr {max([lindex [pin $feedback PLUS] 3] + [rule TM1.b], $mx2 + [rule MIM.e]) + $width / 2}]
    set landing [snap $landing]
    set probe [lindex [members $groups CG1] 0]
    lassign [outline $probe] gx1 gy1 gx2 gy2
    set landing_y [snap [expr {$row + ($gy2 - $gy1) / 2}]]
    set via [stack b1 Metal5 TopMetal1 [expr {$landing - 0.31}] [expr {$landing_y - 0.31}] \
                 [expr {$landing + 0.31}] [expr {$landing_y + 0.31}]]
    set tab_right [lindex [pad $via Metal5] 2]
    box b1 Metal5 [expr {[lindex [outline $feedback] 2] - 0.5}] [expr {$landing_y - 0.5}] $tab_right [expr {$landing_y + 0.5}]
    set bleed_cap [put $probe [expr {$tab_right + [rule Mn.f]}] $row 0 0 {PLUS b1 MINUS gbl}]
    plate_side b1 [pad $via TopMetal1] $bleed_cap

    # gbl on Metal5 from CG1 along the channel and down to the bleed gate
    lassign [outline $bleed_cap] gx1 gy1 gx2 gy2
    set gate [dict get $first gate]
    set gate_x [snap [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}]]
    set drop [snap [expr {$gx1 + 1.0}]]
    wire gbl Metal5 $drop [expr {$gy1 + 0.5}] $drop $metal5_y 0.5
    wire gbl Metal5 $gate_x $metal5_y $drop $metal5_y 0.5
    wire gbl Metal5 $gate_x $metal5_y $gate_x [lindex $gate 1] 0.5

    # RG1 and the links to the bias
    set isolation [put [lindex [members $groups RG1] 0] [expr {$gx2 + [rule Mn.f]}] $row 0 0 {PLUS gbl MINUS gb}]
    set foot [stack gbl Metal1 Metal5 {*}[lrange [pin $isolation PLUS] 1 4]]
    lassign [pad $foot Metal5] fx1 fy1 fx2 fy2
    box gbl Metal5 [expr {$gx2 - 0.5}] $fy1 $fx2 $fy2
    lassign [pin $isolation MINUS] layer hx1 hy1 hx2 hy2
    stack gb Metal1 Metal2 $hx1 $hy1 $hx2 $hy2
    set gb_x [snap [expr {($hx1 + $hx2) / 2}]]
    set gb_low $hy2
    set pb1_x [snap [expr {[lindex [outline $isolation] 2] + 0.5 + $thin / 2}]]
    set vdd_x [snap [expr {$pb1_x + $thin / 2 + 0.5 + $strap / 2}]]

    # feedback cap of stage 2, its Metal5 joined to that of C12
    set output_feedback [put [lindex [members $groups CF2] 0] [expr {$vdd_x + $strap / 2 + [rule Mn.f]}] $row 0 0 {PLUS f2 MINUS b2}]
    plate_feed f2 [dict get $second feedback] $output_feedback $jog
    set down [snap [expr {[lindex [outline $output_feedback] 0] + 1.0}]]
    set over [snap [expr {[lindex [outline $coupling] 2] - 1.0}]]
    wire b2 Metal5 $down [expr {$row + 0.5}] $down $metal5_y 1.0
    wire b2 Metal5 $over $metal5_y $down $metal5_y 1.0
    wire b2 Metal5 $over $metal5_y $over [expr {[lindex [outline $coupling] 3] - 0.5}] 1.0

    # output column
    set output_left [expr {max([dict get $second right], [lindex [outline $output_feedback] 2] + 2.5)}]
    set outputs [cap_column $groups COUT [snap $output_left] $origin]
    plate_side c2 [dict get $second collector] [lindex $outputs 0]

    # cell size
    set tops [list [lindex [outline [lindex $inputs end]] 3] [lindex [outline [lindex $outputs end]] 3] \
                  [lindex [outline $feedback] 3] [lindex [outline $bleed_cap] 3] \
                  [lindex [outline $isolation] 3] [lindex [outline $output_feedback] 3]]
    set height [snap [expr {[tcl::mathfunc::max {*}$tops] + $clearance + $ring}]]
    set width [snap [expr {[lindex [outline [lindex $outputs 0]] 2] + $clearance + $ring}]]

    # risers to the channel
    set pb1_xs [list $pb1_x]
    set vdd_xs [list $vdd_x]
    foreach riser [concat [dict get $first risers] [dict get $second risers]] {
        lassign $riser net x y riser_width
        set half [expr {$riser_width / 2}]
        if {$net eq "pb1"} {
            wire pb1 Metal2 $x $y $x $pb1_y $riser_width
            stack pb1 Metal2 Metal3 [expr {$x - $half}] [expr {$pb1_y - $thin / 2}] [expr {$x + $half}] [expr {$pb1_y + $thin / 2}]
            lappend pb1_xs $x
        } else {
            wire vdd Metal2 $x $y $x [expr {$strap_high - $half}] $riser_width
            stack vdd Metal2 Metal4 [expr {$x - $half}] $strap_low [expr {$x + $half}] $strap_high
            lappend vdd_xs $x
        }
    }
    wire pb1 Metal3 [tcl::mathfunc::min {*}$pb1_xs] $pb1_y [tcl::mathfunc::max {*}$pb1_xs] $pb1_y $thin
    set strap_left [expr {[tcl::mathfunc::min {*}$vdd_xs] - 0.5}]
    set strap_right [expr {[tcl::mathfunc::max {*}$vdd_xs] + $strap / 2}]
    box vdd Metal3 $strap_left $strap_low $strap_right $strap_high
    box vdd Metal4 $strap_left $strap_low $strap_right $strap_high

    # links up to the cell's top edge
    box pb1 Metal2 [expr {$pb1_x - $thin / 2}] [expr {$pb1_y - $thin / 2}] [expr {$pb1_x + $thin / 2}] $height
    stack pb1 Metal2 Metal3 [expr {$pb1_x - $thin / 2}] [expr {$pb1_y - $thin / 2}] [expr {$pb1_x + $thin / 2}] [expr {$pb1_y + $thin / 2}]
    box vdd Metal4 [expr {$vdd_x - $strap / 2}] $strap_low [expr {$vdd_x + $strap / 2}] $height
    box gb Metal2 [expr {$gb_x - $thin / 2}] $gb_low [expr {$gb_x + $thin / 2}] $height

    # rfin and rfout feeds to the cell's edges
    lassign [pin [lindex $inputs 0] PLUS] layer px1 py1 px2 py2
    set rfin_y [snap [expr {($py1 + $py2) / 2}]]
    box rfin TopMetal1 0 [expr {$rfin_y - $feed / 2}] [expr {$px1 + 1.0}] [expr {$rfin_y + $feed / 2}]
    lassign [outline [lindex $outputs 0]] ox1 oy1 ox2 oy2
    set rfout_y [snap [expr {($oy1 + $oy2) / 2}]]
    box rfout Metal5 [expr {$ox2 - 0.5}] [expr {$rfout_y - $feed / 2}] $width [expr {$rfout_y + $feed / 2}]

    ring $width $height
    set tie [stack vss Metal1 Metal3 [expr {$ring + 1.0}] [expr {$height - $ring}] [expr {$ring + 5.0}] $height]

    set pins [dict create \
        rfin [list TopMetal1 0 [expr {$rfin_y - $feed / 2}] $feed [expr {$rfin_y + $feed / 2}]] \
        rfout [list Metal5 [expr {$width - $feed}] [expr {$rfout_y - $feed / 2}] $width [expr {$rfout_y + $feed / 2}]] \
        vss [list Metal3 0 0 $ring $ring] \
        vss_top [list Metal3 {*}[pad $tie Metal3]] \
        vdd [list Metal4 [expr {$vdd_x - $strap / 2}] [expr {$height - 1.0}] [expr {$vdd_x + $strap / 2}] $height] \
        pb1 [list Metal2 [expr {$pb1_x - $thin / 2}] [expr {$height - 1.0}] [expr {$pb1_x + $thin / 2}] $height] \
        gb [list Metal2 [expr {$gb_x - $thin / 2}] [expr {$height - 1.0}] [expr {$gb_x + $thin / 2}] $height]]

    set pins [dict map {net rect} $pins {
        list [lindex $rect 0] {*}[lmap value [lrange $rect 1 4] {snap $value}]
    }]

    check
    set instances [lmap item $placed {lindex $item 0}]
    set rects [lmap item $shapes {lrange $item 0 4}]
    dict create cell [::lawvce::plan::cell lna_rf $instances $rects] size [list $width $height] pins $pins
}

# pins of lna_rf in its own frame, by net: {layer x1 y1 x2 y2}; vss_top is
# the tap of the ring's upper side that lna joins to the bias
proc ::lawvce::plan_rf::pins {groups} {
    dict get [cell $groups] pins
}

# shorts and spaces of the drawn wiring against itself and the devices' metal
proc ::lawvce::plan_rf::check {} {
    variable placed
    variable shapes
    set fixed {}
    foreach item $placed {
        lassign $item instance terminal_nets
        dict for {terminal rects} [dict get [::lawvce::plan::terminals $instance] terminals] {
            if {![dict exists $terminal_nets $terminal]} {
                error "lna_rf: no net for terminal $terminal of [dict get $instance name]"
            }
            foreach rect $rects {
                lappend fixed [list {*}$rect [dict get $terminal_nets $terminal]]
            }
        }
    }
    ::lawvce::geometry::check_spacing [concat $fixed [uncovered $shapes $fixed]] [llength $fixed]
}

# Shapes that lie wholly inside another shape of their layer and net are
# left out, because the space check would judge a pad inside a wire against
# what the wire itself joins.
proc ::lawvce::plan_rf::uncovered {shapes others} {
    set by_key {}
    foreach shape [concat $others $shapes] {
        lassign $shape layer x1 y1 x2 y2 net
        dict lappend by_key [list $layer $net] [list $x1 $y1 $x2 $y2]
    }
    set kept {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2 net
        if {[catch {::lawvce::geometry::conductor $layer}]} {
            continue
        }
        set count 0
        foreach box [dict get $by_key [list $layer $net]] {
            lassign $box u1 v1 u2 v2
            if {$u1 <= $x1 && $v1 <= $y1 && $u2 >= $x2 && $v2 >= $y2 && [incr count] > 1} {
                break
            }
        }
        if {$count < 2} {
            lappend kept $shape
        }
    }
    return $kept
}

# Until lawvce/plan_bias.tcl draws lna_bias, an empty cell of the size and
# pins that the bias cell reports stands in for it: pb1 and gb on Metal2 at
# its lower edge, vss and vdd on Metal5 straps along its lower and upper
# edges, and trim[0] to trim[6] on Metal2 at its upper edge.
proc ::lawvce::plan_rf::bias_stand_in {} {
    set width 180.37
    set height 129.21
    set pins [dict create \
        pb1 {Metal2 14.3 0 14.7 1.0} gb {Metal2 16.3 0 16.7 1.0} \
        vss [list Metal5 0 0 $width 3.0] vdd [list Metal5 0 [expr {$height - 3.0}] $width $height]]
    for {set bit 0} {$bit < 7} {incr bit} {
        set x [expr {48.67 + 2.0 * $bit}]
        dict set pins trim\[$bit\] [list Metal2 $x [expr {$height - 1.0}] [expr {$x + 0.4}] $height]
    }
    set rects [dict values $pins]
    dict create cell [::lawvce::plan::cell lna_bias {} $rects] size [list $width $height] pins $pins
}

proc ::lawvce::plan_rf::bias {groups} {
    if {![namespace exists ::lawvce::plan_bias]} {
        return [bias_stand_in]
    }
    set layout [::lawvce::plan_bias::layout $groups]
    dict create cell [dict get $layout cell] size [list [dict get $layout width] [dict get $layout height]] \
        pins [dict get $layout pins]
}

# a rectangle of a cell placed at (x, y)
proc ::lawvce::plan_rf::moved {rect x y} {
    lassign $rect layer x1 y1 x2 y2
    list $layer [snap [expr {$x1 + $x}]] [snap [expr {$y1 + $y}]] [snap [expr {$x2 + $x}]] [snap [expr {$y2 + $y}]]
}

# The top cell: lna_rf at the origin, lna_bias above it beyond the ring's
# upper side, which is the substrate-tap guard between them. In the gap the
# channel router joins pb1 and gb, a stack takes vss from the ring up to the
# bias's lower strap, and vdd runs on Metal4 past the bias's right edge up to
# its upper strap.
proc ::lawvce::plan_rf::lna {groups} {
    variable shapes
    variable strap
    set rf [cell $groups]
    lassign [dict get $rf size] width height
    set rf_pins [dict get $rf pins]
    set bias [bias $groups]
    lassign [dict get $bias size] bias_width bias_height
    set gap 4.0
    set bias_y [snap [expr {$height + $gap}]]
    set bias_pins [dict map {net rect} [dict get $bias pins] {moved $rect 0 $bias_y}]

    set terminals {}
    foreach net {pb1 gb} {
        lappend terminals [dict create net $net channel gap rect [dict get $rf_pins $net]] \
            [dict create net $net channel gap rect [dict get $bias_pins $net]]
    }
    set channel [dict create name gap bottom $height top [snap [expr {$height + 2.0}]] left 0 right $width]
    set routed [dict get [::lawvce::route::route [dict create channels [list $channel] terminals $terminals]] rects]
    set shapes {}

    # vss from the ring's tap up to the lower strap of the bias
    lassign [dict get $rf_pins vss_top] layer x1 y1 x2 y2
    lassign [dict get $bias_pins vss] layer u1 v1 u2 v2
    if {$u1 > $x1 || $u2 < $x2} {
        error "lna: the vss strap of lna_bias ($u1 to $u2 um) does not reach over the ring's tap ($x1 to $x2 um)"
    }
    set low [snap [expr {$bias_y - 1.5}]]
    box vss Metal3 $x1 $y1 $x2 [expr {$low + 1.0}]
    stack vss Metal3 Metal5 $x1 $low $x2 [expr {$low + 1.0}]
    box vss Metal5 $x1 $low $x2 [expr {$v1 + 1.0}]

    # vdd on Metal4 along the gap, up past the bias and into its upper strap
    lassign [dict get $rf_pins vdd] layer x1 y1 x2 y2
    lassign [dict get $bias_pins vdd] layer u1 v1 u2 v2
    set run [snap [expr {$height + 3.0}]]
    set side [snap [expr {$u2 + 2.0 + $strap / 2}]]
    set top [snap [expr {($v1 + $v2) / 2}]]
    set middle [snap [expr {($x1 + $x2) / 2}]]
    if {$side + $strap / 2 > $width} {
        error "lna: the vdd run past lna_bias at $side um leaves lna_rf's width of $width um"
    }
    wire vdd Metal4 $middle $y1 $middle $run $strap
    wire vdd Metal4 $middle $run $side $run $strap
    wire vdd Metal4 $side $run $side $top $strap
    box vdd Metal5 [expr {$u2 - 1.0}] $v1 [expr {$side + $strap / 2}] $v2
    stack vdd Metal4 Metal5 [expr {$side - $strap / 2}] $v1 [expr {$side + $strap / 2}] $v2
    ::lawvce::geometry::check_spacing [concat $routed $shapes]

    set labels {}
    foreach net {rfin rfout vss} {
        lappend labels [::lawvce::geometry::label {*}[linsert [dict get $rf_pins $net] 1 $net]]
    }
    lassign [dict get $bias_pins vdd] layer u1 v1 u2 v2
    lappend labels [::lawvce::geometry::label $layer vdd $u1 $v1 [expr {$u1 + $strap}] $v2]
    dict for {net rect} $bias_pins {
        if {[string match trim* $net]} {
            lappend labels [::lawvce::geometry::label {*}[linsert $rect 1 $net]]
        }
    }
    set instances [list [::lawvce::plan::cell_instance RF lna_rf 0 0] \
                       [::lawvce::plan::cell_instance BIAS lna_bias 0 $bias_y]]
    set rects [concat $routed [lmap item $shapes {lrange $item 0 4}]]
    set top_cell [::lawvce::plan::cell lna $instances $rects $labels]
    ::lawvce::plan::json lna [list $top_cell [dict get $rf cell] [dict get $bias cell]]
}

proc ::lawvce::plan_rf::write {build} {
    set groups [::lawvce::plan::groups_from [file join $build lawvce sizing.csv]]
    set path [file join $build layout lna.json]
    ::lawvce::write_file $path "[lna $groups]\n"
    return $path
}
