namespace eval ::lawvce::route {
    variable riser_layer Metal2
    variable track_layer Metal3
    variable join_layer Metal4
    variable defaults {width 0.2 riser 0.2 join 0.2}
}

proc ::lawvce::route::um {value} {
    ::lawvce::geometry::um $value
}

proc ::lawvce::route::nm {value what} {
    ::lawvce::geometry::grid_nm $value $what
}

# height of the via pad on a track of this width, in nm
proc ::lawvce::route::pad {width} {
    variable track_layer
    set stack [::lawvce::geometry::via_stack Metal2 $track_layer 0 0 0.2 [um $width]]
    lassign [::lawvce::geometry::box_nm [lsearch -inline -index 0 $stack $track_layer]] x1 y1 x2 y2
    expr {$y2 - $y1}
}

# centre to centre distance of two tracks in nm: the taller of track and
# via pad, and the space beside it
proc ::lawvce::route::pitch_nm {width} {
    variable track_layer
    set tall [expr {max($width, [pad $width])}]
    expr {$tall + [::lawvce::geometry::space_beside $track_layer $tall]}
}

# from the channel edge to the centre of the nearest track, so that the
# track's via pads keep the riser metal's space to whatever lies outside
proc ::lawvce::route::margin_nm {width} {
    variable riser_layer
    set tall [expr {max($width, [pad $width])}]
    ::lawvce::geometry::grid_up [expr {[::lawvce::geometry::space_beside $riser_layer $tall] + ($tall + 1) / 2}]
}

proc ::lawvce::route::pitch {{width 0.2}} {
    um [pitch_nm [nm $width "track width"]]
}

proc ::lawvce::route::channel_height {tracks {width 0.2}} {
    set width [nm $width "track width"]
    if {![string is integer -strict $tracks] || $tracks < 1} {
        error "a channel needs at least one track, not '$tracks'"
    }
    um [expr {2 * [margin_nm $width] + ($tracks - 1) * [pitch_nm $width]}]
}

proc ::lawvce::route::box_of {rect} {
    ::lawvce::geometry::box_nm $rect
}

# A via pad on a terminal shorter than the pad, such as the strip of a
# narrow MOS, can leave the two under the least Metal1 area, so the pad is
# lengthened along the terminal until they hold it.
proc ::lawvce::route::fill_pad {stack terminal} {
    set area [dict get [::lawvce::geometry::conductor Metal1] area]
    set index [lsearch -index 0 $stack Metal1]
    lassign [box_of [lindex $stack $index]] px1 py1 px2 py2
    lassign [box_of $terminal] tx1 ty1 tx2 ty2
    while 1 {
        set overlap [expr {max(0, min($px2, $tx2) - max($px1, $tx1)) * max(0, min($py2, $ty2) - max($py1, $ty1))}]
        set union [expr {($px2 - $px1) * ($py2 - $py1) + ($tx2 - $tx1) * ($ty2 - $ty1) - $overlap}]
        if {$union >= $area} {
            break
        }
        set py1 [expr {$py1 - $::lawvce::geometry::grid}]
        set py2 [expr {$py2 + $::lawvce::geometry::grid}]
    }
    lreplace $stack $index $index [::lawvce::geometry::rect Metal1 $px1 $py1 $px2 $py2]
}

# track order of one channel: the given order, or by the leftmost riser
proc ::lawvce::route::track_order {channel nets lefts} {
    set name [dict get $channel name]
    if {![dict exists $channel order]} {
        return [lmap item [lsort -integer -index 1 [lsort -index 0 [lmap net $nets {list $net [dict get $lefts $net]}]]] {
            lindex $item 0
        }]
    }
    set order [dict get $channel order]
    set seen {}
    set index 0
    foreach track $order {
        incr index
        if {[llength $track] != 1} {
            error "channel $name: track $index holds [llength $track] nets: [join $track {, }]"
        }
        if {$track in $seen} {
            error "channel $name: net $track is on two tracks"
        }
        if {$track ni $nets} {
            error "channel $name: net $track of the track order has nothing in this channel"
        }
        lappend seen $track
    }
    foreach net $nets {
        if {$net ni $seen} {
            error "channel $name: net $net has no track in the track order"
        }
    }
    return $order
}

# Terminals go up or down on Metal2 risers to one Metal3 track a net in
# each channel, and a net with tracks in several channels is joined on
# Metal4 at its leftmost riser, or at the x that joins gives for it. A riser rises from the middle of its
# terminal unless the terminal gives its x. The result is checked for
# shorts and spaces against itself and the given obstacles before it is
# returned.
proc ::lawvce::route::route {spec} {
    variable defaults
    variable riser_layer
    variable track_layer
    variable join_layer
    set spec [dict merge $defaults $spec]
    set width [nm [dict get $spec width] "track width"]
    set riser [nm [dict get $spec riser] "riser width"]
    set join [nm [dict get $spec join] "join width"]
    set pitch [pitch_nm $width]
    set margin [margin_nm $width]

    # channels
    set channels {}
    foreach channel [dict get $spec channels] {
        set name [dict get $channel name]
        if {[dict exists $channels $name]} {
            error "channel $name is given twice"
        }
        dict set channels $name [dict create spec $channel \
            bottom [nm [dict get $channel bottom] "channel $name bottom"] \
            left [nm [dict get $channel left] "channel $name left"] \
            right [nm [dict get $channel right] "channel $name right"] nets {}]
    }

    # terminals and what each channel holds
    set terminals {}
    set count {}
    foreach terminal [dict get $spec terminals] {
        set net [dict get $terminal net]
        set name [dict get $terminal channel]
        set rect [dict get $terminal rect]
        if {![dict exists $channels $name]} {
            error "terminal of net $net: no channel $name"
        }
        if {[lindex $rect 0] ni {Metal1 Metal2}} {
            error "terminal of net $net: the router takes terminals on Metal1 or Metal2, not [lindex $rect 0]"
        }
        lassign [box_of $rect] x1 y1 x2 y2
        if {[dict exists $terminal x]} {
            set x [nm [dict get $terminal x] "riser of net $net"]
            if {$x < $x1 || $x > $x2} {
                error "terminal of net $net: riser at [um $x] um is off the terminal ([um $x1] to [um $x2] um)"
            }
        } else {
            set x [::lawvce::geometry::grid_down [expr {($x1 + $x2) / 2}]]
        }
        lappend terminals [dict create net $net channel $name rect $rect x $x]
        dict update channels $name channel {
            dict lappend channel nets $net
        }
        dict incr count $net
    }
    set ports [expr {[dict exists $spec ports] ? [dict get $spec ports] : {}}]
    dict for {net port} $ports {
        if {![dict exists $channels [dict get $port channel]]} {
            error "port $net: no channel [dict get $port channel]"
        }
        if {[dict get $port side] ni {left right}} {
            error "port $net: side '[dict get $port side]' is neither left nor right"
        }
        if {![dict exists $count $net]} {
            error "port $net has no terminal"
        }
        dict update channels [dict get $port channel] channel {
            dict lappend channel nets $net
        }
    }
    dict for {net number} $count {
        if {$number == 1 && ![dict exists $ports $net]} {
            error "net $net has one terminal and is no port"
        }
    }

    # tracks
    set tracks {}
    set lefts {}
    foreach terminal $terminals {
        set key [list [dict get $terminal channel] [dict get $terminal net]]
        set x [dict get $terminal x]
        if {![dict exists $lefts $key] || $x < [dict get $lefts $key]} {
            dict set lefts $key $x
        }
    }
    set heights {}
    dict for {name channel} $channels {
        set nets [lsort -unique [dict get $channel nets]]
        set firsts {}
        foreach net $nets {
            dict set firsts $net [expr {[dict exists $lefts [list $name $net]] ? [dict get $lefts [list $name $net]] : 0}]
        }
        set order [track_order [dict get $channel spec] $nets $firsts]
        set bottom [dict get $channel bottom]
        set index 0
        foreach net $order {
            dict set tracks $name $net [expr {$bottom + $margin + $index * $pitch}]
            incr index
        }
        set height [expr {2 * $margin + ([llength $order] - 1) * $pitch}]
        dict set heights $name [um $height]
        set spec_channel [dict get $channel spec]
        if {[dict exists $spec_channel top]} {
            set top [nm [dict get $spec_channel top] "channel $name top"]
            if {$bottom + $height > $top} {
                error "channel $name needs [um $height] um for [llength $order] tracks and has [um [expr {$top - $bottom}]] um"
            }
        }
        dict set channels $name top [expr {$bottom + $height}]
    }

    # risers
    set rects {}
    set spans {}
    foreach terminal $terminals {
        set net [dict get $terminal net]
        set name [dict get $terminal channel]
        set x [dict get $terminal x]
        set rect [dict get $terminal rect]
        lassign [box_of $rect] x1 y1 x2 y2
        set bottom [dict get $channels $name bottom]
        set top [dict get $channels $name top]
        if {$y2 > $bottom && $y1 < $top} {
            error "terminal of net $net at ([um $x1], [um $y1]) to ([um $x2], [um $y2]) reaches into channel $name ([um $bottom] to [um $top] um)"
        }
        set y [dict get $tracks $name $net]
        set start [expr {($y1 + $y2) / 2}]
        set start [::lawvce::geometry::grid_down $start]

        if {[lindex $rect 0] eq "Metal1"} {
            set left [expr {max($x1, $x - $riser / 2)}]
            set right [expr {min($x2, $x + $riser / 2)}]
            set stack [::lawvce::geometry::via_stack Metal1 $riser_layer [um $left] [um $y1] [um $right] [um $y2]]
            foreach item [fill_pad $stack $rect] {
                lappend rects [list {*}$item $net]
            }
        }
        foreach item [::lawvce::geometry::wire $riser_layer [um $x] [um $start] [um $x] [um $y] [um $riser]] {
            lappend rects [list {*}$item $net]
        }
        set half [expr {$riser / 2}]
        foreach item [::lawvce::geometry::via_stack $riser_layer $track_layer \
                          [um [expr {$x - $half}]] [um [expr {$y - $width / 2}]] \
                          [um [expr {$x + $half}]] [um [expr {$y + $width / 2}]]] {
            lappend rects [list {*}$item $net]
        }
        dict lappend spans [list $name $net] $x
    }

    # joins across channels, at the leftmost riser unless given
    set joins [expr {[dict exists $spec joins] ? [dict get $spec joins] : {}}]
    dict for {net x} $joins {
        set names [lmap name [dict keys $tracks] {expr {[dict exists $tracks $name $net] ? $name : [continue]}}]
        if {[llength $names] < 2} {
            error "join of net $net: the net has tracks in [llength $names] channel[expr {[llength $names] == 1 ? "" : "s"}], so there is nothing to join"
        }
    }
    set joined {}
    dict for {net number} $count {
        set names [lsort [lmap name [dict keys $tracks] {expr {[dict exists $tracks $name $net] ? $name : [continue]}}]]
        if {[llength $names] < 2} {
            continue
        }
        set xs {}
        foreach name $names {
            if {[dict exists $spans [list $name $net]]} {
                lappend xs {*}[dict get $spans [list $name $net]]
            }
        }
        set x [tcl::mathfunc::min {*}$xs]
        if {[dict exists $joins $net]} {
            set x [nm [dict get $joins $net] "join of net $net"]
        }
        set ys [lmap name $names {dict get $tracks $name $net}]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        foreach item [::lawvce::geometry::wire $join_layer [um $x] [um $low] [um $x] [um $high] [um $join]] {
            lappend rects [list {*}$item $net]
        }
        foreach name $names {
            set y [dict get $tracks $name $net]
            foreach item [::lawvce::geometry::via_stack $track_layer $join_layer \
                              [um [expr {$x - $join / 2}]] [um [expr {$y - $width / 2}]] \
                              [um [expr {$x + $join / 2}]] [um [expr {$y + $width / 2}]]] {
                lappend rects [list {*}$item $net]
            }
            dict lappend spans [list $name $net] $x
        }
        lappend joined $net
    }

    # tracks from end to end, ports to the channel edge
    set labels {}
    dict for {name nets} $tracks {
        dict for {net y} $nets {
            set xs [expr {[dict exists $spans [list $name $net]] ? [dict get $spans [list $name $net]] : {}}]
            set port [expr {[dict exists $ports $net] && [dict get $ports $net channel] eq $name}]
            if {$port} {
                set side [dict get $ports $net side]
                set edge [dict get $channels $name $side]
                set end [expr {$side eq "left" ? $edge + $width / 2 : $edge - $width / 2}]
                lappend xs $end
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {$x1 - $width / 2 < [dict get $channels $name left] || $x2 + $width / 2 > [dict get $channels $name right]} {
                error "channel $name: the track of net $net runs past the channel's left or right end"
            }
            foreach item [::lawvce::geometry::wire $track_layer [um $x1] [um $y] [um $x2] [um $y] [um $width]] {
                lappend rects [list {*}$item $net]
            }
            if {$port} {
                set length [::lawvce::geometry::grid_up [expr {max($width, int(ceil(double([dict get [::lawvce::geometry::conductor $track_layer] area]) / $width)))}]]
                set outer [expr {$side eq "left" ? $edge : $edge - $length}]
                lappend labels [::lawvce::geometry::label $track_layer $net [um $outer] [um [expr {$y - $width / 2}]] \
                                    [um [expr {$outer + $length}]] [um [expr {$y + $width / 2}]]]
            }
        }
    }

    # shorts and spaces against the devices' own metal
    set fixed {}
    foreach item [expr {[dict exists $spec obstacles] ? [dict get $spec obstacles] : {}}] {
        lappend fixed [list {*}[dict get $item rect] [dict get $item net]]
    }
    foreach terminal $terminals {
        lappend fixed [list {*}[dict get $terminal rect] [dict get $terminal net]]
    }
    set label_metal [lmap item $labels {
        lassign $item layer text x1 y1 x2 y2
        list $layer $x1 $y1 $x2 $y2 $text
    }]
    ::lawvce::geometry::check_spacing [concat $fixed $rects $label_metal] [llength $fixed]

    set plain [lmap item $rects {lrange $item 0 4}]
    set track_table {}
    dict for {name nets} $tracks {
        dict for {net y} $nets {
            dict set track_table $name $net [um $y]
        }
    }
    dict create rects $plain labels $labels tracks $track_table heights $heights joined [lsort $joined]
}

# Router terminals and obstacles of a placed PCell instance. Nets are given
# by terminal; a terminal named in channels is taken to that channel on its
# topmost metal, every strip of it. A MOS gate is wired through a contact on
# the side of its fingers that sides names (top or bottom of the PCell
# frame, default top), over a source or drain strip that is wired to
# another channel or not at all, and the contact is returned for drawing.
proc ::lawvce::route::device {instance nets {channels {}} {sides {}}} {
    set kind [dict get $instance kind]
    set name [dict get $instance name]
    set placed [::lawvce::plan::terminals $instance]
    set frame [lmap key {x y rotation mirror} {dict get $instance $key}]
    set metals $::lawvce::geometry::metals

    set terminals {}
    set obstacles {}
    set drawn {}
    dict for {terminal rects} [dict get $placed terminals] {
        if {![dict exists $nets $terminal]} {
            error "instance $name: no net for terminal $terminal"
        }
        set net [dict get $nets $terminal]
        foreach rect $rects {
            lappend obstacles [dict create net $net rect $rect]
        }
        if {![dict exists $channels $terminal]} {
            continue
        }
        set channel [dict get $channels $terminal]

        if {$terminal eq "G" && $kind in {sg13_lv_nmos sg13_lv_pmos}} {
            set side [expr {[dict exists $sides G] ? [dict get $sides G] : "top"}]
            set over {}
            foreach strip {S D} {
                if {![dict exists $channels $strip] || [dict get $channels $strip] ne $channel} {
                    set over $strip
                    break
                }
            }
            if {$over eq ""} {
                error "instance $name: drain and source both go to channel $channel, so the gate has no free column"
            }
            set contact [::lawvce::pcell::gate_contact $kind [dict get $instance parameters] $side $over]
            foreach rect [dict get $contact rects] {
                set moved [::lawvce::geometry::transform $rect {*}$frame]
                lappend drawn $moved
                if {[lindex $moved 0] ne "Cont"} {
                    lappend obstacles [dict create net $net rect $moved]
                }
            }
            set access [list [::lawvce::geometry::transform [dict get $contact metal] {*}$frame]]
        } else {
            set top [tcl::mathfunc::max {*}[lmap rect $rects {lsearch -exact $metals [lindex $rect 0]}]]
            set access [lsearch -all -inline -index 0 $rects [lindex $metals $top]]
        }
        foreach rect $access {
            lappend terminals [dict create net $net channel $channel rect $rect]
        }
    }
    foreach terminal [dict keys $channels] {
        if {![dict exists $placed terminals $terminal]} {
            error "instance $name: $kind has no terminal $terminal"
        }
    }
    dict create terminals $terminals obstacles $obstacles rects $drawn
}
