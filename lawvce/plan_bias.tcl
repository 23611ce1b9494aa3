namespace eval ::lawvce::plan_bias {
    variable name lna_bias

    # bias rows besides the four of each trim bit
    variable fixed {MN1 MN2 RREF MP1 MP2 MS1 MS2 MS3 MR0 QR1 RR1 MI1 MD1 MP1P MK1 CD1 CC1 QB RBB MBD}
    variable bit_rows {MT MW MIP MIN}

    # rows of the unit array, two to a channel
    variable array_rows 7

    # spaces and widths in um
    variable gap 1.0
    variable group_gap 2.5
    variable column_gap 0.32
    variable rail_gap 0.5
    variable resistor_gap 1.0
    variable resistor_offset 3.0
    variable tap 1.0

    # Metal4 joins in a spine at the left edge
    variable spine_start 0.6
    variable spine_pitch 0.6
    variable spine_clear 1.5

    # two pads and a space, between risers entering a channel from both sides
    variable riser_clear 0.6

    variable strap 3.0
    variable pin_width 0.4
    variable pin_height 1.0
    variable pin_pitch 2.0
}

proc ::lawvce::plan_bias::um {value} {
    ::lawvce::geometry::um $value
}

# a length in um on the grid, rounded up
proc ::lawvce::plan_bias::up {value} {
    set scaled [expr {$value * 1000.0}]
    set whole [expr {abs($scaled - round($scaled)) < 1e-6 ? round($scaled) : int(ceil($scaled))}]
    um [::lawvce::geometry::grid_up $whole]
}

proc ::lawvce::plan_bias::bounds {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 2}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    set y2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 4}]]
    list $x1 $y1 $x2 $y2
}

# Groups of the bias rows by device name. Every fixed row and the four rows
# of every trim bit must be there, and rows of the RF cell are left out.
proc ::lawvce::plan_bias::select {groups} {
    variable fixed
    variable bit_rows
    set by_name {}
    foreach group $groups {
        dict set by_name [dict get $group device] $group
    }
    set bits [lsort -integer [lmap device [dict keys $by_name] {
        expr {[regexp {^MT(\d+)$} $device -> bit] ? $bit : [continue]}
    }]]
    if {[llength $bits] == 0} {
        error "lna_bias: no trim leg MT0 among the sizing rows"
    }
    set needed $fixed
    for {set bit 0} {$bit <= [lindex $bits end]} {incr bit} {
        foreach prefix $bit_rows {
            lappend needed $prefix$bit
        }
    }
    set missing [lmap device $needed {expr {[dict exists $by_name $device] ? [continue] : $device}}]
    if {[llength $missing] > 0} {
        error "lna_bias: no sizing row for [join $missing {, }]"
    }

    set selected {}
    foreach device $needed {
        set group [dict get $by_name $device]
        check_nets $group
        dict set selected $device $group
    }
    dict create groups $selected bits [expr {[lindex $bits end] + 1}]
}

# The nets of a row must be as many as its kind has pins, and its body
# must be the net that the cell ties wells or substrate to.
proc ::lawvce::plan_bias::check_nets {group} {
    set device [dict get $group device]
    set nets [dict get $group nets]
    set kind [dict get $group kind]
    set layout [dict get {
        sg13_lv_nmos {{D G S} vss} sg13_lv_pmos {{D G S} vdd} npn13G2 {{C B E} vss}
        rppd {{PLUS MINUS} vss} cap_cmim {{PLUS MINUS} {}}
    } $kind]
    lassign $layout terminals body
    set count [expr {[llength $terminals] + ($body ne "")}]
    if {[llength $nets] != $count} {
        error "lna_bias: device $device has [llength $nets] nets for the $count of $kind"
    }
    if {$body ne "" && [lindex $nets end] ne $body} {
        error "lna_bias: device $device has its body on [lindex $nets end], and the cell ties it to $body"
    }
}

proc ::lawvce::plan_bias::terminal_nets {group} {
    set nets [dict get $group nets]
    switch -- [dict get $group kind] {
        sg13_lv_nmos - sg13_lv_pmos {
            lassign $nets drain gate source
            return [dict create D $drain G $gate S $source]
        }
        npn13G2 {
            lassign $nets collector base emitter
            return [dict create C $collector B $base E $emitter]
        }
        default {
            lassign $nets plus minus
            return [dict create PLUS $plus MINUS $minus]
        }
    }
}

# An item is one PCell instance with a net and a channel for each routed
# terminal. Its riser x may be set by terminal as a fraction of the
# terminal's width (for two terminals of one device in one channel).
proc ::lawvce::plan_bias::item {instance nets channels {sides {}} {fractions {}}} {
    dict create instance $instance nets $nets channels $channels sides $sides fractions $fractions
}

proc ::lawvce::plan_bias::group_item {group index channels {sides {}} {fractions {}} {rotation 0}} {
    set instance [lindex [dict get $group instances] $index]
    dict set instance rotation $rotation
    item $instance [terminal_nets $group] $channels $sides $fractions
}

proc ::lawvce::plan_bias::tap_item {name kind net channel {length ""}} {
    variable tap
    if {$length eq "" || $length < $tap} {
        set length $tap
    }
    set instance [::lawvce::plan::pcell_instance $name $kind [dict create w $tap l [up $length]] 0 0]
    item $instance [dict create TIE $net] [dict create TIE $channel]
}

# the tallest finger of a list of MOS items, which their taps match
proc ::lawvce::plan_bias::finger_height {items} {
    tcl::mathfunc::max {*}[lmap item $items {
        set parameters [dict get $item instance parameters]
        expr {[dict get $parameters w] / [dict get $parameters ng]}
    }]
}

# the routed view of a placed item, and every shape it covers
proc ::lawvce::plan_bias::routed_item {item} {
    set instance [dict get $item instance]
    if {[dict get $instance kind] eq "cap_cmim"} {
        return [cap_item $item]
    }
    set channels {}
    dict for {terminal channel} [dict get $item channels] {
        if {$channel ne ""} {
            dict set channels $terminal $channel
        }
    }
    set device [::lawvce::route::device $instance [dict get $item nets] $channels [dict get $item sides]]
    set placed [::lawvce::plan::terminals $instance]
    set terminals {}
    foreach terminal [dict get $device terminals] {
        foreach {name fraction} [dict get $item fractions] {
            if {[dict get $terminal rect] in [dict get $placed terminals $name]} {
                lassign [dict get $terminal rect] layer x1 y1 x2 y2
                dict set terminal x [up [expr {$x1 + $fraction * ($x2 - $x1)}]]
            }
        }
        lappend terminals $terminal
    }
    dict set device terminals $terminals
    set outline [dict get $placed outline]
    set shapes [concat [list [list outline {*}$outline]] [dict get $device rects]]
    dict merge $item [dict create device $device box [bounds $shapes]]
}

# moves an item so that the lower left corner of its shapes is at a point
proc ::lawvce::plan_bias::put {item left bottom} {
    set probe [routed_item $item]
    lassign [dict get $probe box] x1 y1
    set instance [dict get $item instance]
    set x [expr {[dict get $instance x] + $left - $x1}]
    set y [expr {[dict get $instance y] + $bottom - $y1}]
    set instance [::lawvce::plan::placement $instance [format %.3f $x] [format %.3f $y] \
                      [dict get $instance rotation] [dict get $instance mirror]]
    routed_item [dict set item instance $instance]
}

# x of the risers that terminals take into a channel
proc ::lawvce::plan_bias::risers {terminals channel} {
    lmap terminal $terminals {
        if {[dict get $terminal channel] ne $channel} {
            continue
        }
        if {[dict exists $terminal x]} {
            dict get $terminal x
        } else {
            lassign [::lawvce::geometry::box_nm [dict get $terminal rect]] x1 y1 x2 y2
            um [::lawvce::geometry::grid_down [expr {($x1 + $x2) / 2}]]
        }
    }
}

proc ::lawvce::plan_bias::item_risers {items channel} {
    concat {*}[lmap item $items {risers [dict get $item device terminals] $channel}]
}

# Items left to right from a point, gap apart, bottoms on one line. A riser
# into the channel below that would meet a riser coming up into it from the
# other side at the same x could short, so an item moves right until its
# risers keep clear of the x given in avoid.
proc ::lawvce::plan_bias::row {items left bottom {avoid {}} {gap ""}} {
    variable riser_clear
    if {$gap eq ""} {
        set gap $::lawvce::plan_bias::gap
    }
    lassign $avoid channel others
    set placed {}
    set x $left
    foreach item $items {
        while 1 {
            set trial [put $item $x $bottom]
            set clear 1
            foreach riser [item_risers [list $trial] $channel] {
                foreach other $others {
                    if {abs(round(($riser - $other) * 1000.0)) < round($riser_clear * 1000.0)} {
                        set clear 0
                    }
                }
            }
            if {$clear} {
                break
            }
            set x [up [expr {$x + 0.05}]]
        }
        lappend placed $trial
        set x [up [expr {[lindex [dict get $trial box] 2] + $gap}]]
    }
    return $placed
}

proc ::lawvce::plan_bias::extent {items} {
    bounds [lmap item $items {list box {*}[dict get $item box]}]
}

# one NWell over a group of PMOS and its taps
proc ::lawvce::plan_bias::well {items} {
    list NWell {*}[extent $items]
}

# The router reaches no plate of a cmim, so each plate is brought out past
# the Metal5 plate, on the side its channel lies, to a Metal2 pad that the
# router takes: the top plate on a TopMetal1 tab to a stack from TopMetal1
# down, the bottom plate on a Metal5 tab to a stack from Metal5 down.
proc ::lawvce::plan_bias::cap_item {item} {
    set instance [dict get $item instance]
    set placed [::lawvce::plan::terminals $instance]
    lassign [lindex [dict get $placed terminals MINUS] 0] layer px1 py1 px2 py2
    lassign [lindex [dict get $placed terminals PLUS] 0] layer tx1 ty1 tx2 ty2
    set sides [dict get $item sides]
    if {[dict get $sides PLUS] eq [dict get $sides MINUS]} {
        error "lna_bias: [dict get $instance name] takes both plates to one side"
    }
    set top_width [::lawvce::geometry::rule TM1.a]
    set clear 1.0
    set tab 1.0
    set middle [expr {($px1 + $px2) / 2.0}]

    set rects {}
    set terminals {}
    set obstacles {}
    foreach terminal {PLUS MINUS} {
        set net [dict get $item nets $terminal]
        set channel [dict get $item channels $terminal]
        set top [expr {[dict get $sides $terminal] eq "top"}]
        set size [expr {$terminal eq "PLUS" ? $top_width : $tab}]
        set x1 [up [expr {$middle - $size / 2.0}]]
        set x2 [expr {$x1 + $size}]
        if {$top} {
            set y1 [up [expr {$py2 + $clear}]]
            set y2 [expr {$y1 + $size}]
        } else {
            set y2 [expr {-[up [expr {$clear - $py1}]]}]
            set y1 [expr {$y2 - $size}]
        }
        if {$terminal eq "PLUS"} {
            set stack [::lawvce::geometry::via_stack Metal2 TopMetal1 $x1 $y1 $x2 $y2]
            set reach [expr {$top ? $ty2 - $size : $ty1 + $size}]
            set strap [list TopMetal1 $x1 [expr {min($reach, $y1)}] $x2 [expr {max($reach, $y2)}]]
        } else {
            set stack [::lawvce::geometry::via_stack Metal2 Metal5 $x1 $y1 $x2 $y2]
            set reach [expr {$top ? $py2 - $size / 2.0 : $py1 + $size / 2.0}]
            set strap [list Metal5 $x1 [expr {min($reach, $y1)}] $x2 [expr {max($reach, $y2)}]]
        }
        lappend rects $strap {*}$stack
        foreach rect [concat [list $strap] $stack] {
            lappend obstacles [dict create net $net rect $rect]
        }
        lappend terminals [dict create net $net channel $channel rect [lsearch -inline -index 0 $stack Metal2]]
    }
    lappend obstacles [dict create net [dict get $item nets MINUS] rect [list Metal5 $px1 $py1 $px2 $py2]]

    set shapes [concat [list [list outline {*}[dict get $placed outline]]] $rects]
    dict merge $item [dict create device [dict create terminals $terminals obstacles $obstacles rects $rects] \
                          box [bounds $shapes]]
}

# The units of MR0 and of every trim leg, one row-major array of positions.
# Each leg's units are spread over the array at even steps, so that a leg
# and its mirror image about the centre hold about the same positions.
# Rows differ by one unit at most, and a dummy ends every row, so that every
# unit has the same neighbours.
proc ::lawvce::plan_bias::array_plan {groups bits} {
    variable array_rows
    set legs [list [dict get $groups MR0]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend legs [dict get $groups MT$bit]
    }
    set first [lindex [dict get [lindex $legs 0] instances] 0]
    set parameters [dict get $first parameters]
    set gate [dict get [terminal_nets [lindex $legs 0]] G]
    set supply [dict get [terminal_nets [lindex $legs 0]] S]

    set units {}
    set count 0
    foreach leg $legs {
        set nets [terminal_nets $leg]
        if {[dict get $nets G] ne $gate || [dict get $nets S] ne $supply} {
            error "lna_bias: leg [dict get $leg device] has gate [dict get $nets G] and source [dict get $nets S], the array's units share $gate and $supply"
        }
        foreach instance [dict get $leg instances] {
            if {[dict get $instance parameters] ne $parameters} {
                error "lna_bias: [dict get $instance name] is no unit of [dict get $first kind] $parameters"
            }
        }
        incr count [llength [dict get $leg instances]]
    }
    set rows $array_rows
    set columns [expr {($count + $rows - 1) / $rows}]

    # rows nearest the centre take the units left over, a unit each
    set lengths {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend lengths [expr {$count / $rows}]
    }
    set by_distance [lsort -real -index 1 [lmap row [lsearch -all $lengths *] {
        list $row [expr {abs($row - ($rows - 1) / 2.0)}]
    }]]
    foreach item [lrange $by_distance 0 [expr {$count % $rows - 1}]] {
        lset lengths [lindex $item 0] [expr {[lindex $lengths [lindex $item 0]] + 1}]
    }

    set order {}
    foreach leg $legs {
        set instances [dict get $leg instances]
        set size [llength $instances]
        set index 0
        foreach instance $instances {
            set ideal [expr {($index + 0.5) * $count / $size}]
            lappend order [list $ideal [expr {-$size}] [dict get $instance name] [dict get [terminal_nets $leg] D]]
            incr index
        }
    }
    set order [lsort -real -index 0 [lsort -integer -index 1 $order]]

    set cells {}
    set next 0
    for {set row 0} {$row < $rows} {incr row} {
        set length [lindex $lengths $row]
        for {set column 1} {$column <= $length} {incr column} {
            lassign [lindex $order $next] ideal size name net
            lappend cells [list $row $column $name $net]
            incr next
        }
        lappend cells [list $row 0 {} {}] [list $row [expr {$length + 1}] {} {}]
    }
    dict create rows $rows columns $columns cells $cells kind [dict get $first kind] \
        parameters $parameters gate $gate supply $supply \
        channels [expr {$rows / 2 + 1}]
}

# channel of a row's drains and gate bar, and of a rail's tie
proc ::lawvce::plan_bias::row_channel {row} {
    return a[expr {$row / 2 + 1}]
}

proc ::lawvce::plan_bias::rail_channel {rail} {
    return a[expr {$rail + 1}]
}

# nets and channels of the array's terminals, before it is drawn
proc ::lawvce::plan_bias::array_pairs {plan} {
    set pairs {}
    foreach cell [dict get $plan cells] {
        lassign $cell row column name net
        if {$name ne ""} {
            lappend pairs $net [row_channel $row]
        }
    }
    for {set row 0} {$row < [dict get $plan rows]} {incr row} {
        lappend pairs [dict get $plan gate] [row_channel $row]
    }
    for {set rail 0} {$rail <= [dict get $plan rows] / 2} {incr rail} {
        lappend pairs [dict get $plan supply] [rail_channel $rail]
    }
    return $pairs
}

# The rows of units stand in pairs about a shared channel, the upper row of
# a pair mirrored and moved by half a column, so that the drain risers of the
# two rows do not meet in the channel. The sources of both rows run on
# Metal1 to an ntap1 rail on the far side. The gates of a row are one
# GatPoly bar along the channel side, contacted above it past the last unit.
# Dummies end every row with drain, source and gate on the rail, because LVS
# drops only a device whose three terminals share a net. Their gates stop
# short of the bar and are contacted on the rail side.
proc ::lawvce::plan_bias::array {plan left bottom heights} {
    variable column_gap
    variable rail_gap
    variable tap
    set kind [dict get $plan kind]
    set parameters [dict get $plan parameters]
    set gate [dict get $plan gate]
    set supply [dict get $plan supply]
    set unit [::lawvce::pcell::of $kind $parameters]
    lassign [::lawvce::geometry::box_nm [lindex [dict get $unit terminals S] 0]] sx1 sy1 sx2 sy2
    lassign [::lawvce::geometry::box_nm [lindex [dict get $unit terminals D] 0]] dx1 dy1 dx2 dy2
    set width [um [expr {max($dx2, $sx2) + $sx1}]]
    set height [um [expr {$sy2 - $sy1}]]
    set drain_middle [um [expr {($dx1 + $dx2) / 2}]]
    lassign [lindex [lmap rect [dict get $unit terminals G] {::lawvce::geometry::box_nm $rect}] 0] fx1 fy1 fx2 fy2
    set finger_left [um $fx1]
    set finger_middle [um [::lawvce::geometry::grid_down [expr {($fx1 + $fx2) / 2}]]]
    set endcap [um [expr {$fy2 - $sy2}]]
    set poly_space [::lawvce::geometry::rule Gat.b]
    set contact_space [::lawvce::geometry::rule Cnt.e]
    set cut [::lawvce::geometry::rule Cnt.a]
    set bar [expr {2 * [um [lindex [::lawvce::geometry::box_nm [lindex [::lawvce::geometry::poly_contact 0 0] 0]] 2]]}]
    set pitch [up [expr {$width + $column_gap}]]
    set rows [dict get $plan rows]
    set columns [expr {[dict get $plan columns] + 2}]
    set units_left [up [expr {$left + 1.5}]]
    set offset [up [expr {$pitch / 2.0}]]
    set units_right [expr {$units_left + ($columns - 1) * $pitch + $width + $offset}]
    lassign [lindex [dict get [::lawvce::pcell::ntap1 $tap $tap] terminals TIE] 0] layer tie_x1 tie_low tie_x2 tie_high

    set instances {}
    set rects {}
    set terminals {}
    set obstacles {}
    set channels {}

    # rails and rows bottom up
    set y [up [expr {$bottom + 0.3}]]
    set rail 0
    for {set row 0} {$row < $rows || $row == $rows && $rows % 2 == 0} {incr row} {
        if {$row % 2 == 0} {
            set length [expr {$units_right + 0.5 - $left}]
            set y_rail $y
            set instance [::lawvce::plan::pcell_instance RAIL$rail ntap1 [dict create w [up $length] l $tap] $left $y]
            lappend instances $instance
            set tie [lindex [dict get [::lawvce::plan::terminals $instance] terminals TIE] 0]
            lappend obstacles [dict create net $supply rect $tie]
            lappend terminals [dict create net $supply channel [rail_channel $rail] rect $tie x [up [expr {$left + 0.6}]]]
            set y [up [expr {$y + $tap + $rail_gap}]]
            incr rail
            if {$row == $rows} {
                set channel [rail_channel [expr {$rail - 1}]]
                lappend channels [list $channel $y]
                set y [expr {$y + [dict get $heights $channel]}]
                break
            }
            set mirror 0
            set activ_bottom $y
            set bar_y1 [expr {$y + $height + $endcap}]
        } else {
            set mirror 1
            set bar_y1 [expr {$y + $bar}]
            set activ_bottom [expr {$bar_y1 + $bar + $endcap}]
        }
        set activ_top [expr {$activ_bottom + $height}]
        set bar_y2 [expr {$bar_y1 + $bar}]
        set channel [row_channel $row]
        set rail_y [expr {$mirror ? [up [expr {$activ_top + $rail_gap}]] : $y_rail}]
        lassign [list [expr {$rail_y + $tie_low}] [expr {$rail_y + $tie_high}]] rail_low rail_high
        set shift [expr {$mirror ? $offset : 0}]

        # units and dummies
        set end [tcl::mathfunc::max {*}[lmap cell [dict get $plan cells] {
            expr {[lindex $cell 0] == $row ? [lindex $cell 1] : [continue]}
        }]]
        foreach cell [dict get $plan cells] {
            lassign $cell cell_row column name net
            if {$cell_row != $row} {
                continue
            }
            set dummy [expr {$name eq ""}]
            if {$dummy} {
                set name DUMMY_${row}_$column
                set net $supply
            }
            set x [expr {$units_left + $column * $pitch + $shift}]
            set instance [::lawvce::plan::pcell_instance $name $kind $parameters [format %.3f $x] \
                              [format %.3f [expr {$mirror ? $activ_top : $activ_bottom}]] 0 $mirror]
            lappend instances $instance
            set placed [dict get [::lawvce::plan::terminals $instance] terminals]
            foreach {terminal strip_net} [list S $supply D $net] {
                foreach rect [dict get $placed $terminal] {
                    lappend obstacles [dict create net $strip_net rect $rect]
                    if {$terminal eq "S" || $dummy} {
                        lassign $rect layer x1 y1 x2 y2
                        if {$mirror} {
                            set extension [list Metal1 $x1 $y2 $x2 [expr {$rail_low + 0.05}]]
                        } else {
                            set extension [list Metal1 $x1 [expr {$rail_high - 0.05}] $x2 $y1]
                        }
                        lappend rects $extension
                        lappend obstacles [dict create net $supply rect $extension]
                    } else {
                        lappend terminals [dict create net $net channel $channel rect $rect]
                    }
                }
            }
            if {$dummy} {
                set offset_y [expr {$contact_space + $cut / 2.0}]
                set contact_y [expr {$mirror ? $activ_top + $offset_y : $activ_bottom - $offset_y}]
                set contact [::lawvce::geometry::poly_contact [format %.3f [expr {$x + $finger_middle}]] [format %.3f $contact_y]]
                lappend rects {*}$contact
                lassign [lsearch -inline -index 0 $contact Metal1] layer x1 y1 x2 y2
                if {$mirror} {
                    set link [list Metal1 $x1 $y1 $x2 [expr {$rail_low + 0.05}]]
                } else {
                    set link [list Metal1 $x1 [expr {$rail_high - 0.05}] $x2 $y2]
                }
                lappend rects $link
                lappend obstacles [dict create net $supply rect $link]
            }
        }

        # gate bar from the first unit to short of the last dummy, and its contact
        set first [expr {$units_left + $shift + $pitch + $finger_left}]
        set last [expr {$units_left + $shift + $end * $pitch + $finger_left - $poly_space}]
        lappend rects [list GatPoly $first $bar_y1 [format %.3f $last] $bar_y2]
        set contact_x [expr {$units_left + $shift + ($end - 1) * $pitch + $drain_middle + 0.55}]
        set contact_y [expr {$mirror ? $bar_y1 - $bar / 2.0 : $bar_y2 + $bar / 2.0}]
        set contact [::lawvce::geometry::poly_contact [format %.3f $contact_x] [format %.3f $contact_y]]
        lappend rects {*}$contact
        set pad [lsearch -inline -index 0 $contact Metal1]
        lappend obstacles [dict create net $gate rect $pad]
        lappend terminals [dict create net $gate channel $channel rect $pad]

        if {$mirror} {
            set y [up [expr {$activ_top + $rail_gap}]]
        } else {
            set top [expr {$bar_y2 + $bar}]
            lappend channels [list $channel $top]
            set y [expr {$top + [dict get $heights $channel]}]
        }
    }
    dict create instances $instances rects $rects terminals $terminals obstacles $obstacles \
        channels $channels top $y right [expr {$units_right + 0.5}]
}

proc ::lawvce::plan_bias::layout {groups} {
    variable last
    if {[info exists last] && [lindex $last 0] eq $groups} {
        return [lindex $last 1]
    }
    set layout [draw $groups]
    set last [list $groups $layout]
    return $layout
}

proc ::lawvce::plan_bias::draw {groups} {
    variable name
    variable gap
    variable group_gap
    variable resistor_gap
    variable resistor_offset
    variable spine_start
    variable spine_pitch
    variable spine_clear
    variable strap
    variable pin_width
    variable pin_height
    variable pin_pitch
    variable tap

    set selection [select $groups]
    set groups [dict get $selection groups]
    set bits [dict get $selection bits]
    set vdd vdd
    set vss vss
    foreach port {pb1 gb} {
        set found 0
        dict for {device group} $groups {
            if {$port in [dict get $group nets]} {
                set found 1
            }
        }
        if {!$found} {
            error "lna_bias: no bias row uses the port net $port"
        }
    }

    # bands as items, unplaced
    set resistors [list \
        [group_item [dict get $groups RR1] 0 {PLUS c0 MINUS c0} {} {} 270] \
        [group_item [dict get $groups RBB] 0 {PLUS c0 MINUS c0} {} {} 270]]
    set reference [group_item [dict get $groups RREF] 0 {PLUS c1 MINUS c1} {} {} 270]
    set replicas [list [tap_item TP1 ptap1 $vss c1]]
    foreach device {QR1 QB} {
        lappend replicas [group_item [dict get $groups $device] 0 {C c1 B c0 E c1} {} {C 0.3 E 0.7}]
    }

    set caps {}
    foreach device {CD1 CC1} {
        lappend caps [group_item [dict get $groups $device] 0 {PLUS c2 MINUS c1} {PLUS top MINUS bottom}]
    }

    set pmos [list [group_item [dict get $groups MS1] 0 {S c1 G c1 D c2} {G bottom}]]
    foreach device {MP1P MD1 MBD MP1 MP2} {
        lappend pmos [group_item [dict get $groups $device] 0 {S c1 D c2 G c2}]
    }
    set height [finger_height $pmos]
    set pmos [concat [list [tap_item TN1 ntap1 $vdd c1 $height]] $pmos [list [tap_item TN2 ntap1 $vdd c1 $height]]]

    # the beta multiplier's unit between the two halves of its K units
    set multiplier [dict get $groups MN2]
    set count [llength [dict get $multiplier instances]]
    set nmos {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index == $count / 2} {
            lappend nmos [group_item [dict get $groups MN1] 0 {S c1 D c2 G c2}]
        }
        lappend nmos [group_item $multiplier $index {S c1 D c2 G c2}]
    }
    set others [lmap device {MS2 MK1 MS3 MI1} {group_item [dict get $groups $device] 0 {S c1 D c2 G c2}}]
    set height [finger_height [concat $nmos $others]]
    set nmos [concat [list [tap_item TP2 ptap1 $vss c1 $height]] $nmos [list [tap_item TP3 ptap1 $vss c1 $height]] \
                  $others [list [tap_item TP4 ptap1 $vss c1 $height]]]

    set plan [array_plan $groups $bits]
    set top_array a[dict get $plan channels]
    set switches {}
    set inverters_p [list [tap_item TN3 ntap1 $vdd top]]
    set inverters_n {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend switches [group_item [dict get $groups MW$bit] 0 [list D $top_array S $top_array G tn]]
        lappend inverters_p [group_item [dict get $groups MIP$bit] 0 {D tn G top S top}]
        lappend inverters_n [group_item [dict get $groups MIN$bit] 0 {D tn G top S top}]
    }
    lappend inverters_n [tap_item TP5 ptap1 $vss top]

    # nets of every channel, and their heights
    set pairs [array_pairs $plan]
    foreach item [concat $resistors [list $reference] $replicas $caps $pmos $nmos $switches $inverters_p $inverters_n] {
        dict for {terminal channel} [dict get $item channels] {
            lappend pairs [dict get $item nets $terminal] $channel
        }
    }
    lappend pairs pb1 c0 gb c0
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend pairs trim\[$bit\] top
    }
    set nets {}
    set where {}
    foreach {net channel} $pairs {
        dict lappend nets $channel $net
        dict lappend where $net $channel
    }
    set heights {}
    dict for {channel list} $nets {
        dict set heights $channel [::lawvce::route::channel_height [llength [lsort -unique $list]]]
    }
    set joined {}
    dict for {net channels} $where {
        if {[llength [lsort -unique $channels]] > 1 && $net ni [list $vss $vdd]} {
            lappend joined $net
        }
    }
    foreach net [list $vdd $vss] {
        if {[llength [lsort -unique [dict get $where $net]]] < 2} {
            error "lna_bias: $net lies in one channel, so the spine does not reach its strap"
        }
    }
    set joins {}
    set x $spine_start
    foreach net [concat [list $vss $vdd] [lsort $joined]] {
        dict set joins $net $x
        set x [expr {$x + $spine_pitch}]
    }
    set left [up [expr {$x - $spine_pitch + $spine_clear}]]

    # bands bottom up
    set bottoms {}
    set y $pin_height
    dict set bottoms c0 $y
    set y [expr {$y + [dict get $heights c0]}]
    set first [put [lindex $resistors 0] $left $y]
    set second [put [lindex $resistors 1] [up [expr {$left + $resistor_offset}]] \
                    [up [expr {[lindex [dict get $first box] 3] + $resistor_gap}]]]
    set placed [list $first $second]

    # reference and replicas above the resistors
    set y [up [expr {[lindex [extent $placed] 3] + $resistor_gap}]]
    set pins {}
    set terminals {}
    set x [up [expr {$left + $resistor_offset + 2.0}]]
    foreach net {pb1 gb} {
        set rect [list Metal2 $x 0 [up [expr {$x + $pin_width}]] $pin_height]
        dict set pins $net $rect
        lappend terminals [dict create net $net channel c0 rect $rect]
        set x [up [expr {$x + $pin_pitch}]]
    }
    set avoid [list c0 [concat [item_risers $placed c0] [risers $terminals c0]]]
    set reference [put $reference $left $y]
    set trial [row $replicas 0 $y]
    set start [up [expr {max([lindex [dict get $reference box] 2] + $gap,
                             [lindex [extent $placed] 2] - [lindex [extent $trial] 2])}]]
    set band [concat [list $reference] [row $replicas $start $y $avoid]]
    lappend placed {*}$band

    set y [up [lindex [extent $placed] 3]]
    dict set bottoms c1 $y
    set y [expr {$y + [dict get $heights c1]}]
    set avoid [list c1 [item_risers $band c1]]
    set pmos [row $pmos $left $y $avoid]
    set nmos [row $nmos [up [expr {[lindex [extent $pmos] 2] + $group_gap}]] $y $avoid]
    set caps [row $caps [up [expr {[lindex [extent $nmos] 2] + $group_gap}]] $y $avoid]
    set band [concat $pmos $nmos $caps]
    lappend placed {*}$band
    set wells [list [well $pmos]]

    set y [up [lindex [extent $band] 3]]
    dict set bottoms c2 $y
    set y [expr {$y + [dict get $heights c2]}]
    set array [array $plan $left $y $heights]
    foreach channel [dict get $array channels] {
        dict set bottoms {*}$channel
    }
    set array_bottom $y

    set y [dict get $array top]
    set switches [row $switches $left $y [list $top_array [risers [dict get $array terminals] $top_array]]]
    lappend placed {*}$switches
    lassign [extent $switches] x1 y1 x2 y2
    lappend wells [list NWell [expr {$left - 0.31}] [expr {$array_bottom - 0.01}] \
                       [up [expr {max($x2, [dict get $array right]) + 0.31}]] $y2]

    set y [up $y2]
    dict set bottoms tn $y
    set y [expr {$y + [dict get $heights tn]}]
    set avoid [list tn [item_risers $switches tn]]
    set inverters_p [row $inverters_p $left $y $avoid]
    set inverters_n [row $inverters_n [up [expr {[lindex [extent $inverters_p] 2] + $group_gap}]] $y $avoid]
    set band [concat $inverters_p $inverters_n]
    lappend placed {*}$band
    lappend wells [well $inverters_p]

    set y [up [lindex [extent $band] 3]]
    dict set bottoms top $y
    set y [expr {$y + [dict get $heights top]}]
    set height [up [expr {$y + $pin_height}]]
    set width [up [expr {max([lindex [extent $placed] 2], [dict get $array right]) + 1.0}]]

    # trim pins as router terminals at the top edge
    set x [up [expr {[lindex [extent $band] 2] + 3.0}]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set rect [list Metal2 $x [up [expr {$height - $pin_height}]] [up [expr {$x + $pin_width}]] $height]
        dict set pins trim\[$bit\] $rect
        lappend terminals [dict create net trim\[$bit\] channel top rect $rect]
        set x [up [expr {$x + $pin_pitch}]]
    }
    dict set pins $vss [list Metal5 0 0 $width $strap]
    dict set pins $vdd [list Metal5 0 [up [expr {$height - $strap}]] $width $height]

    # routing
    set channels {}
    dict for {channel bottom} $bottoms {
        lappend channels [dict create name $channel bottom [format %.3f $bottom] \
                              top [format %.3f [expr {$bottom + [dict get $heights $channel]}]] left 0 right $width]
    }
    set obstacles [dict get $array obstacles]
    lappend terminals {*}[dict get $array terminals]
    set rects [concat $wells [dict get $array rects]]
    set instances [dict get $array instances]
    foreach item $placed {
        lappend instances [dict get $item instance]
        lappend terminals {*}[dict get $item device terminals]
        lappend obstacles {*}[dict get $item device obstacles]
        lappend rects {*}[dict get $item device rects]
    }
    set routed [::lawvce::route::route [dict create channels $channels terminals $terminals \
                                            obstacles $obstacles joins $joins]]
    lappend rects {*}[dict get $routed rects]
    foreach {net rect} $pins {
        if {[lindex $rect 0] eq "Metal2"} {
            lappend rects $rect
        }
    }

    # straps, each joined from the end of its spine line
    foreach net [list $vss $vdd] {
        set x [dict get $joins $net]
        set ys [lmap channel [dict keys $bottoms] {
            expr {[dict exists $routed tracks $channel $net] ? [dict get $routed tracks $channel $net] : [continue]}
        }]
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        set end [expr {$net eq $vss ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
        set middle [format %.3f [expr {($y1 + $y2) / 2.0}]]
        lappend rects [list Metal5 $x1 $y1 $x2 $y2]
        lappend rects {*}[::lawvce::geometry::wire Metal4 $x $end $x $middle 0.2]
        lappend rects {*}[::lawvce::geometry::via_stack Metal4 Metal5 [expr {$x - 0.1}] [expr {$y1 + 0.3}] \
                              [expr {$x + 0.1}] [expr {$y2 - 0.3}]]
    }

    set cell [::lawvce::plan::cell $name $instances [lmap rect $rects {lrange $rect 0 4}]]
    dict create cell $cell pins $pins width $width height $height
}

proc ::lawvce::plan_bias::cell {groups {labels 0}} {
    set layout [layout $groups]
    set cell [dict get $layout cell]
    if {$labels} {
        dict for {net rect} [dict get $layout pins] {
            dict lappend cell labels [::lawvce::geometry::label [lindex $rect 0] $net {*}[lrange $rect 1 end]]
        }
    }
    return $cell
}

# port pins of lna_bias in its own frame: net, then {layer x1 y1 x2 y2}
proc ::lawvce::plan_bias::pins {groups} {
    dict get [layout $groups] pins
}
