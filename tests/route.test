source [file join [file dirname [file normalize [info script]]] common.tcl]

# a Metal1 terminal strip below the channel, 0.16 um wide as a MOS strip
proc strip {net x {top 1.0} {channel up}} {
    dict create net $net channel $channel rect [list Metal1 [expr {$x - 0.08}] [expr {$top - 1.0}] [expr {$x + 0.08}] $top]
}

proc channel {{bottom 1.0} {extra {}}} {
    dict merge [dict create name up bottom $bottom left -5 right 15] $extra
}

proc routed {terminals {extra {}}} {
    ::lawvce::route::route [dict merge [dict create channels [list [channel]] terminals $terminals] $extra]
}

proc layer_count {rects} {
    set counts {}
    foreach rect $rects {
        dict incr counts [lindex $rect 0]
    }
    lsort -stride 2 $counts
}

# track pitch and channel height

test route-pitch "tracks are the via pad plus the Metal3 space apart, and the wide space past 0.39 um" -body {
    list [::lawvce::route::pitch] [::lawvce::route::pitch 0.3] [::lawvce::route::pitch 0.38] [::lawvce::route::pitch 0.4]
} -result {0.5 0.51 0.59 0.64}

test route-channel-height "a channel holds its tracks and a margin of space and half a pad at each edge" -body {
    list [::lawvce::route::channel_height 1] [::lawvce::route::channel_height 3] [::lawvce::route::channel_height 2 0.4]
} -result {0.71 1.71 1.52}

test route-channel-height-empty "a channel of no track fails" -body {
    ::lawvce::route::channel_height 0
} -returnCodes error -result {a channel needs at least one track, not '0'}

test route-tracks-apart "two nets get two tracks one pitch apart, in the order of their leftmost riser" -body {
    set result [routed [list [strip b 0] [strip a 1] [strip b 3] [strip a 4]]]
    dict get $result tracks
} -result {up {b 1.355 a 1.855}}

test route-track-order "a given track order is kept" -body {
    set result [routed [list [strip b 0] [strip a 1] [strip b 3] [strip a 4]] \
                    [dict create channels [list [channel 1.0 {order {a b}}]]]]
    dict get $result tracks
} -result {up {a 1.355 b 1.855}}

test route-one-net "one net of two terminals: two risers with Via1 and Via2 and one track" -body {
    set result [routed [list [strip a 0] [strip a 2]]]
    list [layer_count [dict get $result rects]] [lindex [lsearch -all -inline -index 0 [dict get $result rects] Metal3] end]
} -result {{Metal1 2 Metal2 6 Metal3 3 Via1 4 Via2 2} {Metal3 -0.1 1.255 2.1 1.455}}

test route-short-strip "the via pad on a strip of 0.3 um is lengthened to the least Metal1 area, one on a long strip is not" -body {
    set short [dict create net a channel up rect {Metal1 -0.08 0.7 0.08 1.0}]
    set result [routed [list $short [strip a 2]]]
    lsearch -all -inline -index 0 [dict get $result rects] Metal1
} -result {{Metal1 -0.145 0.69 0.145 1.01} {Metal1 1.855 0.0 2.145 1.0}}

# channel edges

test route-terminal-at-edge "a terminal whose top is the channel's bottom is taken up" -body {
    set result [routed [list [strip a 0 1.0] [strip a 2 1.0]]]
    lsearch -inline -index 0 [dict get $result rects] Metal2
} -result {Metal2 -0.145 0.0 0.145 1.0}

test route-terminal-in-channel "a terminal 5 nm into the channel fails" -body {
    routed [list [strip a 0 1.005] [strip a 2 1.0]]
} -returnCodes error -result {terminal of net a at (-0.08, 0.005) to (0.08, 1.005) reaches into channel up (1.0 to 1.71 um)}

test route-terminal-above "a terminal above the channel is taken down" -body {
    set below [dict create net a channel up rect {Metal1 1.92 2.0 2.08 3.0}]
    set result [routed [list [strip a 0] $below]]
    lsearch -inline -index 1 [lsearch -all -inline -index 0 [dict get $result rects] Metal2] 1.9
} -result {Metal2 1.9 1.255 2.1 2.6}

test route-channel-full "a channel given a top under what its tracks need fails, one just tall enough passes" -body {
    set terminals [list [strip a 0] [strip b 1] [strip a 2] [strip b 3]]
    list [catch {routed $terminals [dict create channels [list [channel 1.0 {top 2.205}]]]} message] $message \
        [dict get [routed $terminals [dict create channels [list [channel 1.0 {top 2.21}]]]] heights]
} -result {1 {channel up needs 1.21 um for 2 tracks and has 1.205 um} {up 1.21}}

test route-track-past-end "a track that would run past the channel's end fails" -body {
    routed [list [strip a 0] [strip a 14.95]]
} -returnCodes error -result {channel up: the track of net a runs past the channel's left or right end}

# one track a net

test route-two-nets-one-track "two nets on one track fail" -body {
    routed [list [strip a 0] [strip b 1] [strip a 2] [strip b 3]] \
        [dict create channels [list [channel 1.0 {order {{a b}}}]]]
} -returnCodes error -result {channel up: track 1 holds 2 nets: a, b}

test route-net-two-tracks "one net on two tracks fails" -body {
    routed [list [strip a 0] [strip b 1] [strip a 2] [strip b 3]] \
        [dict create channels [list [channel 1.0 {order {a b a}}]]]
} -returnCodes error -result {channel up: net a is on two tracks}

test route-net-without-track "a track order that leaves a net out fails" -body {
    routed [list [strip a 0] [strip b 1] [strip a 2] [strip b 3]] \
        [dict create channels [list [channel 1.0 {order {b}}]]]
} -returnCodes error -result {channel up: net a has no track in the track order}

# nets of one terminal

test route-one-terminal "a net of one terminal that is no port fails" -body {
    routed [list [strip a 0] [strip a 2] [strip b 4]]
} -returnCodes error -result {net b has one terminal and is no port}

test route-one-terminal-port "a port of one terminal runs to the channel's edge and is labelled there" -body {
    set result [routed [list [strip a 0] [strip a 2] [strip b 4]] [dict create ports {b {channel up side right}}]]
    list [lindex [lsearch -all -inline -index 0 [dict get $result rects] Metal3] end] [dict get $result labels]
} -result {{Metal3 3.9 1.755 15.0 1.955} {{Metal3 b 14.28 1.755 15.0 1.955}}}

test route-port-unknown "a port of a net without terminals fails" -body {
    routed [list [strip a 0] [strip a 2]] [dict create ports {c {channel up side left}}]
} -returnCodes error -result {port c has no terminal}

# joins across channels

test route-join "a net in two channels is joined on Metal4 at its leftmost riser" -body {
    set channels [list [channel 1.0] [dict create name down bottom -3.0 left -5 right 15]]
    set terminals [list [strip a 0] [strip b 1] [strip b 3] \
                       [dict create net a channel down rect {Metal1 1.92 -1.0 2.08 0.0}]]
    lappend terminals [dict create net b channel down rect {Metal1 3.92 -1.0 4.08 0.0}]
    set result [::lawvce::route::route [dict create channels $channels terminals $terminals]]
    list [dict get $result joined] [dict get $result tracks] [lsearch -all -inline -index 0 [dict get $result rects] Metal4]
} -result {{a b} {up {a 1.355 b 1.855} down {a -2.645 b -2.145}} {{Metal4 -0.1 -2.745 0.1 1.455} {Metal4 -0.145 -2.79 0.145 -2.5} {Metal4 -0.145 1.21 0.145 1.5} {Metal4 0.9 -2.245 1.1 1.955} {Metal4 0.855 -2.29 1.145 -2.0} {Metal4 0.855 1.71 1.145 2.0}}}

test route-join-at "a join given an x is made there, and the tracks reach it" -body {
    set channels [list [channel 1.0] [dict create name down bottom -3.0 left -5 right 15]]
    set terminals [list [strip a 0] [strip a 2] [dict create net a channel down rect {Metal1 1.92 -1.0 2.08 0.0}]]
    set result [::lawvce::route::route [dict create channels $channels terminals $terminals joins {a -4.5}]]
    list [lsearch -inline -index 0 [dict get $result rects] Metal4] [lrange [lsearch -all -inline -index 0 [dict get $result rects] Metal3] end-1 end]
} -result {{Metal4 -4.6 -2.745 -4.4 1.455} {{Metal3 -4.6 1.255 2.1 1.455} {Metal3 -4.6 -2.745 2.1 -2.545}}}

test route-join-one-channel "a join position for a net with a track in one channel only fails" -body {
    routed [list [strip a 0] [strip a 2]] [dict create joins {a 1.0}]
} -returnCodes error -result {join of net a: the net has tracks in 1 channel, so there is nothing to join}

# what the router checks

test route-short "a riser across another net's Metal2 fails" -body {
    routed [list [strip a 0 0.5] [strip a 2]] [dict create obstacles {{net e rect {Metal2 -1 0.8 1 0.95}}}]
} -returnCodes error -match glob -result {Metal2: (* of net * touches (* of net *}

test route-riser-space "risers of two nets at 0.4 um fail on the Metal2 space" -body {
    routed [list [strip a 0] [strip b 0.4] [strip a 2] [strip b 3]]
} -returnCodes error -match glob -result {Metal*: * are * um apart, under * um}

test route-terminal-layer "a terminal on Metal3 fails" -body {
    routed [list [dict create net a channel up rect {Metal3 0 0 1 1}] [strip a 2]]
} -returnCodes error -result {terminal of net a: the router takes terminals on Metal1 or Metal2, not Metal3}

test route-terminal-channel "a terminal of a channel that is not given fails" -body {
    routed [list [strip a 0 1.0 side] [strip a 2]]
} -returnCodes error -result {terminal of net a: no channel side}

test route-riser-off "a riser x off its terminal fails" -body {
    set terminal [strip a 0]
    dict set terminal x 0.1
    routed [list $terminal [strip a 2]]
} -returnCodes error -result {terminal of net a: riser at 0.1 um is off the terminal (-0.08 to 0.08 um)}

# devices

test route-device-mos "a MOS takes every drain strip up and the gate over a source strip" -body {
    set instance [::lawvce::plan::pcell_instance M1 sg13_lv_nmos {w 2 l 0.13 ng 2} 0 0]
    set device [::lawvce::route::device $instance {D d G g S s} {D up G up S down}]
    list [lmap terminal [dict get $device terminals] {list [dict get $terminal net] [dict get $terminal channel] [dict get $terminal rect]}] \
        [lsearch -inline -index 0 [dict get $device rects] Cont]
} -result {{{d up {Metal1 0.58 0.0 0.74 1.0}} {g up {Metal1 0.0 1.21 0.3 1.51}} {s down {Metal1 0.07 0.0 0.23 1.0}} {s down {Metal1 1.09 0.0 1.25 1.0}}} {Cont 0.07 1.28 0.23 1.44}}

test route-device-no-column "a gate whose drain and source go its way fails" -body {
    set instance [::lawvce::plan::pcell_instance M1 sg13_lv_nmos {w 2 l 0.13 ng 2} 0 0]
    ::lawvce::route::device $instance {D d G g S s} {D up G up S up}
} -returnCodes error -result {instance M1: drain and source both go to channel up, so the gate has no free column}

test route-device-net "a terminal without a net fails" -body {
    set instance [::lawvce::plan::pcell_instance R1 rppd {w 1 l 2 b 0} 0 0]
    ::lawvce::route::device $instance {PLUS a} {PLUS up}
} -returnCodes error -result {instance R1: no net for terminal MINUS}

test route-device-terminal "a channel for a terminal the PCell does not have fails" -body {
    set instance [::lawvce::plan::pcell_instance R1 rppd {w 1 l 2 b 0} 0 0]
    ::lawvce::route::device $instance {PLUS a MINUS b} {A up}
} -returnCodes error -result {instance R1: rppd has no terminal A}

test route-device-npn "an npn13G2's emitter is taken on its Metal2" -body {
    set instance [::lawvce::plan::pcell_instance Q1 npn13G2 {Nx 2} 0 0]
    set device [::lawvce::route::device $instance {C c B b E e} {E down}]
    lmap terminal [dict get $device terminals] {dict get $terminal rect}
} -result {{Metal2 -0.925 -0.785 2.775 0.77}}

test route-demo "the demonstration row routes and passes the router's own checks" -body {
    source [file join $::root tests router_demo.tcl]
    set row [::demo::row]
    list [dict get $row name] [llength [dict get $row instances]] [llength [dict get $row labels]]
} -result {row 7 2}

cleanupTests
