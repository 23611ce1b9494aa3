source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json
package require json::write

namespace import ::lawvce::geometry::*

# the kit's own copy of the rule values, which its DRC deck loads
proc kit_rules {} {
    set path [file join [::lawvce::kit_root] libs.tech klayout python sg13g2_pycell_lib sg13g2_tech_mod.json]
    dict get [::json::json2dict [::lawvce::read_file $path]] drc_rules
}

# rule table

test geometry-rules-kit "every transcribed rule equals the kit's value where the kit's table has it" -body {
    set kit [kit_rules]
    set differences {}
    set absent {}
    dict for {name value} $::lawvce::geometry::rules {
        set key [string map {. _} $name]
        # the kit's table spells the MIM rules Mim_b and so on
        if {![dict exists $kit $key]} {
            set key [string totitle $key 0 end-2]
        }
        if {![dict exists $kit $key]} {
            lappend absent $name
        } elseif {abs([dict get $kit $key] - $value) > 1e-9} {
            lappend differences $name
        }
    }
    set conditions {
        M1.e {M1_e_w M1_e_cr} Mn.e {Mn_e_w Mn_e_cr} M1.f {M1_f_w M1_f_cr} Mn.f {Mn_f_w Mn_f_cr}
        Cnt.b1 Cnt_b1_nr V1.b1 V1_b1_nr Vn.b1 Vn_b1_nr
    }
    foreach {name keys} $conditions {
        foreach key $keys value [dict get $::lawvce::geometry::conditions $name] {
            if {abs([dict get $kit $key] - $value) > 1e-9} {
                lappend differences $name
            }
        }
    }
    list [dict get $kit grid] $differences $absent
} -result {0.005 {} Mn.c1}

test geometry-rules-endcap "the endcaps equal the values in the kit's full DRC deck" -body {
    set deck [::lawvce::read_file [file join [::lawvce::kit_root] libs.tech klayout tech drc rule_decks sg13g2_maximal.drc]]
    set found {}
    foreach {name rule} {M1.c1 M1.c1 M2.c1 Mn.c1 M5.c1 Mn.c1 V1.c1 V1.c1 V4.c1 Vn.c1} {
        set pattern [format {output\("%s", "[^"]*= ([0-9.]+)"\)} [string map {. \\.} $name]]
        if {![regexp $pattern $deck -> value]} {
            lappend found "$name missing"
        } elseif {abs($value - [rule $rule]) > 1e-9} {
            lappend found "$name $value"
        }
    }
    return $found
} -result {}

test geometry-rule-unknown "a rule the table does not hold fails" -body {
    rule M9.a
} -returnCodes error -result {no design rule M9.a}

test geometry-space-beside "the wide-line space starts just past 0.39 um on Metal3 and 0.30 um on Metal1" -body {
    list [space_beside Metal3 390] [space_beside Metal3 395] [space_beside Metal3 10000] [space_beside Metal3 10005] \
        [space_beside Metal1 300] [space_beside Metal1 305]
} -result {210 240 240 600 180 220}

# wire

test geometry-wire-horizontal "a wire reaches half its width past both points" -body {
    wire Metal3 1 2 5 2 0.3
} -result {{Metal3 0.85 1.85 5.15 2.15}}

test geometry-wire-reversed "the points may come in either order" -body {
    wire Metal2 5 2 5 -1 0.2
} -result {{Metal2 4.9 -1.1 5.1 2.1}}

test geometry-wire-short "a short wire is lengthened to the least area of its metal" -body {
    # 0.144 um2 at 0.2 um wide is 0.72 um long
    wire Metal2 0 0 0.1 0 0.2
} -result {{Metal2 -0.31 -0.1 0.41 0.1}}

test geometry-wire-narrow "a wire just under the least width fails, the least width passes" -body {
    list [catch {wire Metal2 0 0 2 0 0.19} message] $message [wire Metal2 0 0 2 0 0.2]
} -result {1 {Metal2 wire 0.19 um is narrower than 0.2 um} {{Metal2 -0.1 -0.1 2.1 0.1}}}

test geometry-wire-odd-width "a width of an odd number of grid steps fails" -body {
    wire Metal1 0 0 2 0 0.165
} -returnCodes error -result {Metal1 wire 0.165 um is no multiple of 0.01 um, so its edges leave the grid}

test geometry-wire-off-grid "a point off the 5 nm grid fails" -body {
    wire Metal1 0 0 2.002 0 0.2
} -returnCodes error -result {Metal1 wire point 2.002 um is off the 0.005 um grid}

test geometry-wire-diagonal "a wire that is neither horizontal nor vertical fails" -body {
    wire Metal4 0 0 2 1 0.2
} -returnCodes error -result {Metal4 wire from (0.0, 0.0) to (2.0, 1.0) is neither horizontal nor vertical}

test geometry-wire-slit "a wire wider than 30 um fails, 30 um passes" -body {
    list [catch {wire Metal5 0 0 50 0 30.01} message] $message [llength [wire Metal5 0 0 50 0 30]]
} -result {1 {Metal5 wire 30.01 um is wider than 30.0 um, over which the metal needs slits} 1}

test geometry-wire-garbled "a width that is no number fails" -body {
    wire Metal2 0 0 1 0 wide
} -returnCodes error -result {'wide' is not a number}

test geometry-wire-layer "a wire on a cut layer fails" -body {
    wire Via1 0 0 1 0 0.2
} -returnCodes error -result {Via1 is not a metal or GatPoly}

# via stacks

proc layers_of {rects} {
    lmap rect $rects {lindex $rect 0}
}

test geometry-via-single "a crossing of two least-width wires holds one via, with pads of via plus endcaps" -body {
    via_stack Metal2 Metal3 -0.1 -0.1 0.1 0.1
} -result {{Metal2 -0.145 -0.145 0.145 0.145} {Metal3 -0.145 -0.145 0.145 0.145} {Via2 -0.095 -0.095 0.095 0.095}}

test geometry-via-row "a 1 um by 0.3 um region holds two Via1 side by side" -body {
    via_stack Metal1 Metal2 0 0 1 0.3
} -result {{Metal1 0.0 0.0 1.0 0.3} {Metal2 0.0 0.0 1.0 0.3} {Via1 0.2 0.055 0.39 0.245} {Via1 0.61 0.055 0.8 0.245}}

# 3 vias need 3 * 0.19 + 2 * 0.22 + 2 * 0.05 = 1.11 um, 4 need 1.52 um at 0.22
# um and 1.75 um at the 0.29 um array space
test geometry-via-array-three "a 1.51 um square holds 3 by 3 vias at 0.22 um" -body {
    set cuts [lsearch -all -inline -index 0 [via_stack Metal3 Metal4 0 0 1.51 1.51] Via3]
    list [llength $cuts] [lindex $cuts 0] [lindex $cuts 1]
} -result {9 {Via3 0.25 0.25 0.44 0.44} {Via3 0.25 0.66 0.44 0.85}}

test geometry-via-array-wide-space "a 1.52 um square would hold 4 by 4, so the array space is taken and 3 by 3 remain" -body {
    set cuts [lsearch -all -inline -index 0 [via_stack Metal3 Metal4 0 0 1.52 1.52] Via3]
    list [llength $cuts] [lindex $cuts 0] [lindex $cuts 1]
} -result {9 {Via3 0.185 0.185 0.375 0.375} {Via3 0.185 0.665 0.375 0.855}}

test geometry-via-array-four "a 1.75 um square holds 4 by 4 at the array space" -body {
    set cuts [lsearch -all -inline -index 0 [via_stack Metal3 Metal4 0 0 1.75 1.75] Via3]
    list [llength $cuts] [lindex $cuts 0] [lindex $cuts 1]
} -result {16 {Via3 0.06 0.06 0.25 0.25} {Via3 0.06 0.54 0.25 0.73}}

test geometry-via-stack-area "the pads between the end metals get the least area, the end pads do not" -body {
    set rects [via_stack Metal1 Metal4 0 0 0.2 0.2]
    list [layers_of $rects] [lrange $rects 0 3]
} -result {{Metal1 Metal2 Metal3 Metal4 Via1 Via2 Via3} {{Metal1 -0.045 -0.045 0.245 0.245} {Metal2 -0.09 -0.09 0.29 0.29} {Metal3 -0.09 -0.09 0.29 0.29} {Metal4 -0.045 -0.045 0.245 0.245}}}

test geometry-via-top "a stack to TopMetal1 has a 0.42 um TopVia1, 0.10 um of Metal5 and the least TopMetal1 width around it" -body {
    via_stack Metal5 TopMetal1 0 0 0.2 0.2
} -result {{Metal5 -0.21 -0.21 0.41 0.41} {TopMetal1 -0.72 -0.72 0.92 0.92} {TopVia1 -0.11 -0.11 0.31 0.31}}

test geometry-via-down "a stack that does not go up fails" -body {
    via_stack Metal3 Metal2 0 0 1 1
} -returnCodes error -result {via stack from Metal3 to Metal2 does not go up}

test geometry-via-empty "an empty region fails" -body {
    via_stack Metal1 Metal2 0 0 0 1
} -returnCodes error -result {via stack region (0.0, 0.0) to (0.0, 1.0) is empty}

test geometry-via-layer "a stack from a layer that is no metal fails" -body {
    via_stack GatPoly Metal2 0 0 1 1
} -returnCodes error -result {via stack from GatPoly to Metal2: both ends must be among Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1}

test geometry-poly-contact "a poly contact is a 0.16 um Cont in 0.30 um of GatPoly and Metal1" -body {
    poly_contact 1 2
} -result {{GatPoly 0.85 1.85 1.15 2.15} {Metal1 0.85 1.85 1.15 2.15} {Cont 0.92 1.92 1.08 2.08}}

# labels

test geometry-label "a port label keeps its box" -body {
    label Metal3 rfin 0 0 0.4 0.4
} -result {Metal3 rfin 0.0 0.0 0.4 0.4}

test geometry-label-small "a label box under the least area fails" -body {
    label Metal2 rfin 0 0 0.2 0.2
} -returnCodes error -result {port label rfin: the box is under the least Metal2 area}

test geometry-label-name "a label text with a space fails" -body {
    label Metal2 {rf in} 0 0 1 1
} -returnCodes error -result {port label 'rf in' is not a plain net name}

test geometry-label-layer "a label on a layer that is no metal fails" -body {
    label GatPoly g 0 0 1 1
} -returnCodes error -result {port label g: GatPoly is not a metal}

# spacing

test geometry-spacing-limit "0.21 um between Metal2 lines passes and 0.205 um fails, in both orders" -body {
    set a {Metal2 0 0 0.2 2}
    set pass {Metal2 0.41 0 0.61 2}
    set fail {Metal2 0.405 0 0.605 2}
    list [check_spacing [list $a $pass]] [catch {check_spacing [list $a $fail]} one] [catch {check_spacing [list $fail $a]} two] $one
} -result {{} 1 1 {Metal2: (0 0 0.2 2) and (0.405 0 0.605 2) are 0.205 um apart, under 0.210 um}}

test geometry-spacing-wide "beside a line wider than 0.39 um over more than 1 um of run the space is 0.24 um" -body {
    set a {Metal3 0 0 0.4 2}
    list [catch {check_spacing [list $a {Metal3 0.635 0 0.835 2}]}] [catch {check_spacing [list {Metal3 0.635 0 0.835 2} $a]}] \
        [check_spacing [list $a {Metal3 0.64 0 0.84 2}]] \
        [check_spacing [list $a {Metal3 0.61 0 0.81 1}]] [catch {check_spacing [list $a {Metal3 0.61 0 0.81 1.005}]}]
} -result {1 1 {} {} 1}

test geometry-space-between "the wide space needs both the width and the run" -body {
    list [space_between Metal2 {0 0 390 5000} {600 0 800 5000}] [space_between Metal2 {0 0 395 5000} {600 0 800 5000}] \
        [space_between Metal2 {0 0 395 5000} {600 4000 800 5000}] [space_between Metal2 {0 0 395 5000} {600 5100 800 6000}] \
        [space_between Metal1 {0 0 20000 20000} {20500 0 21000 10005}] [space_between Metal1 {0 0 20000 20000} {20500 0 21000 10000}]
} -result {210 240 210 210 600 220}

test geometry-spacing-touch "shapes that touch merge and pass; other layers do not count" -body {
    check_spacing {{Metal2 0 0 0.2 1} {Metal2 0.2 0 0.4 1} {Metal3 0 1.1 0.2 2} {Metal2 0 1.05 0.2 2} {Via1 0 0 0.2 1}}
} -returnCodes error -result {Metal2: (0 0 0.2 1) and (0 1.05 0.2 2) are 0.050 um apart, under 0.210 um}

test geometry-spacing-corner "corners are measured straight across" -body {
    # 0.15 um by 0.15 um apart diagonally is 0.212 um
    list [check_spacing {{Metal2 0 0 0.2 0.2} {Metal2 0.35 0.35 0.55 0.55}}] \
        [catch {check_spacing {{Metal2 0 0 0.2 0.2} {Metal2 0.345 0.345 0.545 0.545}}}]
} -result {{} 1}

test geometry-spacing-short "two nets that touch fail, one net that touches passes" -body {
    list [check_spacing {{Metal3 0 0 1 0.2 a} {Metal3 1 0 2 0.2 a}}] \
        [catch {check_spacing {{Metal3 0 0 1 0.2 a} {Metal3 0.5 0 2 0.2 b}}} message] $message
} -result {{} 1 {Metal3: (0 0 1 0.2) of net a touches (0.5 0 2 0.2) of net b}}

test geometry-spacing-joined "two pads of one net that a wire joins are one shape; without the wire, or on two nets, they fail" -body {
    set pads {{TopMetal1 0 0 1.64 1.64 a} {TopMetal1 0 2.1 4 3.74 a}}
    set wire {TopMetal1 0 0.5 1.64 3.0 a}
    set other {{TopMetal1 0 0 1.64 1.64 a} {TopMetal1 0 2.1 4 3.74 b} {TopMetal1 0 0.5 1.64 1.9 a}}
    list [check_spacing [concat $pads [list $wire]]] [catch {check_spacing $pads}] [catch {check_spacing [lreverse $pads]}] \
        [catch {check_spacing $other} message] $message
} -result {{} 1 1 1 {TopMetal1: (0 0 1.64 1.64) and (0 2.1 4 3.74) are 0.460 um apart, under 1.640 um}}

test geometry-spacing-fixed "the fixed shapes are not judged against each other, only against the rest" -body {
    set fixed {{Metal1 0 0 0.2 1 a} {Metal1 0.3 0 0.5 1 b}}
    list [check_spacing $fixed 2] [catch {check_spacing [concat $fixed {{Metal1 0.6 0 0.8 1 c}}] 2}]
} -result {{} 1}

# transforms

test geometry-transform "mirror first, then rotate, then move" -body {
    set rect {Metal1 1 2 3 4}
    list [transform $rect 10 20] [transform $rect 10 20 90] [transform $rect 0 0 0 1] \
        [transform $rect 0 0 90 1] [transform $rect 0 0 180] [transform $rect 0 0 -90]
} -result {{Metal1 11.0 22.0 13.0 24.0} {Metal1 6.0 21.0 8.0 23.0} {Metal1 1.0 -4.0 3.0 -2.0} {Metal1 2.0 1.0 4.0 3.0} {Metal1 -3.0 -4.0 -1.0 -2.0} {Metal1 2.0 -3.0 4.0 -1.0}}

test geometry-transform-angle "a rotation that is no multiple of 90 degrees fails" -body {
    transform {Metal1 0 0 1 1} 0 0 45
} -returnCodes error -result {rotation 45 is not a multiple of 90 degrees}

# PCell terminals against the kit's PCells

# kind, parameters in um, and the placement of the probe instance
set ::pcell_cases {
    npn13G2      {Nx 1}                   {}
    npn13G2      {Nx 5}                   {}
    npn13G2      {Nx 10}                  {}
    npn13G2      {Nx 2}                   {x 10 y -5 rotation 90 mirror 1}
    rppd         {w 0.5 l 9.46 b 0}       {}
    rppd         {w 0.5 l 165.2 b 0}      {}
    rppd         {w 4 l 1.5 b 0}          {}
    rppd         {w 2 l 5.325 b 0}        {x -3 y 2 rotation 270 mirror 0}
    cap_cmim     {w 36.51 l 36.51}        {}
    cap_cmim     {w 81.65 l 81.65}        {}
    cap_cmim     {w 10 l 20.5}            {}
    sg13_lv_nmos {w 0.3 l 0.13 ng 1}      {}
    sg13_lv_nmos {w 10 l 1 ng 2}          {}
    sg13_lv_nmos {w 0.5 l 0.5 ng 1}       {}
    sg13_lv_nmos {w 0.15 l 0.13 ng 1}     {}
    sg13_lv_nmos {w 0.16 l 0.13 ng 1}     {}
    sg13_lv_pmos {w 0.15 l 10 ng 1}       {}
    sg13_lv_pmos {w 33 l 0.15 ng 8}       {}
    sg13_lv_pmos {w 2 l 4 ng 1}           {}
    sg13_lv_pmos {w 2.14 l 0.15 ng 1}     {x 1 y 1 rotation 180 mirror 1}
    ptap1        {w 0.78 l 0.78}          {}
    ptap1        {w 1 l 10}               {}
    ptap1        {w 2 l 2}                {}
    ntap1        {w 1 l 1}                {}
    ntap1        {w 1 l 20}               {}
}

proc pcell_parameters {kind parameters} {
    set fields {}
    dict for {name value} $parameters {
        if {$name in {Nx ng b}} {
            lappend fields $name $value
        } else {
            lappend fields $name [::json::write string ${value}u]
        }
    }
    ::json::write object {*}$fields
}

# every case placed by the kit's PCells in KLayout, one run for all
proc probe_pcells {} {
    set folder [makeDirectory probe]
    set cases {}
    foreach {kind parameters placement} $::pcell_cases {
        set fields [list pcell [::json::write string [::lawvce::pcell::pcell_name $kind]] \
                        parameters [pcell_parameters $kind $parameters]]
        dict for {name value} $placement {
            lappend fields $name $value
        }
        lappend cases [::json::write object {*}$fields]
    }
    set input [file join $folder cases.json]
    set output [file join $folder shapes.json]
    ::lawvce::write_file $input [::json::write array {*}$cases]
    set ::env(KLAYOUT_PATH) [file join [::lawvce::kit_root] libs.tech klayout]
    exec klayout -zz -r [file join $::root tests pcell_probe.py] -rd cases=$input -rd out=$output 2>@1
    ::json::json2dict [::lawvce::read_file $output]
}

set ::probe_status [catch {probe_pcells} ::probed]

# GDS layer numbers of the shapes compared
set ::conductors {8 Metal1 10 Metal2 30 Metal3 50 Metal4 67 Metal5 126 TopMetal1 5 GatPoly}

proc near {a b} {
    expr {abs($a - $b) <= 0.005 + 1e-9}
}

proc same_box {a b} {
    foreach u $a v $b {
        if {![near $u $v]} {
            return 0
        }
    }
    return 1
}

proc inside {inner outer} {
    lassign $inner x1 y1 x2 y2
    lassign $outer u1 v1 u2 v2
    expr {$x1 >= $u1 - 0.005 && $y1 >= $v1 - 0.005 && $x2 <= $u2 + 0.005 && $y2 <= $v2 + 0.005}
}

proc drawn {result layer} {
    set number [lindex [dict get $::lawvce::geometry::layers $layer] 0]
    set boxes {}
    foreach shape [dict get $result shapes] {
        if {[dict get $shape layer] == $number && [dict get $shape datatype] == 0} {
            lappend boxes [dict get $shape box]
        }
    }
    return $boxes
}

proc placed {geometry placement} {
    set x [expr {[dict exists $placement x] ? [dict get $placement x] : 0}]
    set y [expr {[dict exists $placement y] ? [dict get $placement y] : 0}]
    set rotation [expr {[dict exists $placement rotation] ? [dict get $placement rotation] : 0}]
    set mirror [expr {[dict exists $placement mirror] ? [dict get $placement mirror] : 0}]
    set terminals {}
    dict for {name rects} [dict get $geometry terminals] {
        dict set terminals $name [lmap rect $rects {transform $rect $x $y $rotation $mirror}]
    }
    set outline [lrange [transform [list outline {*}[dict get $geometry outline]] $x $y $rotation $mirror] 1 end]
    dict create outline $outline terminals $terminals
}

# what differs between the proc and the kit's PCell, as a list of findings
proc compare_pcell {kind parameters placement result} {
    set geometry [placed [::lawvce::pcell::of $kind $parameters] $placement]
    set findings {}
    if {![same_box [dict get $geometry outline] [dict get $result bbox]]} {
        lappend findings "outline [dict get $geometry outline] against [dict get $result bbox]"
    }

    # every terminal rectangle is a drawn shape
    set all {}
    dict for {terminal rects} [dict get $geometry terminals] {
        foreach rect $rects {
            set layer [lindex $rect 0]
            set box [lrange $rect 1 end]
            lappend all $rect
            set found 0
            foreach other [drawn $result $layer] {
                if {[same_box $box $other]} {
                    set found 1
                }
            }
            if {!$found} {
                lappend findings "$terminal: no $layer shape at $box"
            }
        }
    }

    # every drawn conductor lies in a terminal rectangle
    foreach {number layer} $::conductors {
        if {$layer eq "GatPoly" && ![string match *mos $kind]} {
            continue
        }
        foreach box [drawn $result $layer] {
            set found 0
            foreach rect $all {
                if {[lindex $rect 0] eq $layer && [inside $box [lrange $rect 1 end]]} {
                    set found 1
                }
            }
            if {!$found} {
                lappend findings "$layer shape $box is in no terminal"
            }
        }
    }
    concat $findings [identity $kind $geometry $placement $result]
}

proc terminal_holds {geometry terminal x y} {
    foreach rect [dict get $geometry terminals $terminal] {
        lassign $rect layer x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Each terminal is told from the others by what the kit draws for it: the
# npn13G2's C, B and E texts, the rppd's body between PLUS and MINUS, the
# MIM plates by layer, source and drain strips alternating from the
# source at the PCell's origin, and a tap's contacts under its Metal1.
proc identity {kind geometry placement result} {
    set findings {}
    switch -- $kind {
        npn13G2 {
            foreach text [dict get $result texts] {
                set name [dict get $text text]
                if {$name in {C B E} && ![terminal_holds $geometry $name [dict get $text x] [dict get $text y]]} {
                    lappend findings "text $name is outside terminal $name"
                }
            }
        }
        rppd {
            set bodies [lmap shape [dict get $result shapes] {
                if {[dict get $shape layer] != 128} continue
                dict get $shape box
            }]
            lassign [centre [lindex $bodies 0]] bx by
            lassign [centre [lrange [lindex [dict get $geometry terminals PLUS] 0] 1 end]] px py
            lassign [centre [lrange [lindex [dict get $geometry terminals MINUS] 0] 1 end]] mx my
            # PLUS and MINUS on opposite sides of the body centre
            if {[llength $bodies] != 1 || ($px - $bx) * ($mx - $bx) + ($py - $by) * ($my - $by) >= 0} {
                lappend findings "PLUS and MINUS are not at the two ends of the body"
            }
        }
        sg13_lv_nmos - sg13_lv_pmos {
            set gates [lsort -unique [lmap box [drawn $result GatPoly] {join $box " "}]]
            if {[llength [dict get $geometry terminals G]] != [llength $gates]} {
                lappend findings "[llength $gates] gates drawn, [llength [dict get $geometry terminals G]] in G"
            }

            # strips in the order of the PCell's own x axis
            lassign [frame_point $placement 0 0] ox oy
            lassign [frame_point $placement 1 0] ux uy
            set strips [lsort -unique [lmap box [drawn $result Metal1] {join $box " "}]]
            set ordered [lsort -real -index 0 [lmap strip $strips {
                lassign [centre $strip] x y
                list [expr {($x - $ox) * ($ux - $ox) + ($y - $oy) * ($uy - $oy)}] $x $y
            }]]
            set index 0
            foreach item $ordered {
                set terminal [expr {$index % 2 ? "D" : "S"}]
                if {![terminal_holds $geometry $terminal [lindex $item 1] [lindex $item 2]]} {
                    lappend findings "strip $index is not in $terminal"
                }
                incr index
            }
        }
        ptap1 - ntap1 {
            foreach box [drawn $result Cont] {
                lassign [centre $box] x y
                if {![terminal_holds $geometry TIE $x $y]} {
                    lappend findings "contact $box is outside TIE"
                }
            }
        }
    }
    return $findings
}

# a point of the PCell's frame in the frame of the probe cell
proc frame_point {placement x y} {
    set x0 [expr {[dict exists $placement x] ? [dict get $placement x] : 0}]
    set y0 [expr {[dict exists $placement y] ? [dict get $placement y] : 0}]
    set rotation [expr {[dict exists $placement rotation] ? [dict get $placement rotation] : 0}]
    set mirror [expr {[dict exists $placement mirror] ? [dict get $placement mirror] : 0}]
    lrange [transform [list point $x $y $x $y] $x0 $y0 $rotation $mirror] 1 2
}

test geometry-pcell-npn-range "Nx of 0 and 11 fail, as does a garbled one" -body {
    list [catch {::lawvce::pcell::npn13G2 0} one] $one [catch {::lawvce::pcell::npn13G2 11}] \
        [catch {::lawvce::pcell::npn13G2 four} two] $two
} -result {1 {Nx '0' is not a whole number from 1 to 10} 1 1 {Nx 'four' is not a whole number from 1 to 10}}

test geometry-pcell-rppd-bent "a bent rppd fails" -body {
    ::lawvce::pcell::rppd 0.5 10 1
} -returnCodes error -result {rppd with b = 1: only straight resistors (b = 0) are drawn}

test geometry-pcell-rppd-narrow "an rppd just under 0.5 um wide fails" -body {
    ::lawvce::pcell::rppd 0.495 10
} -returnCodes error -result {w 0.495 um is under the PCell's least 0.5 um}

test geometry-pcell-mos-finger "a finger under 0.3 um off the 10 nm steps fails, one on them passes" -body {
    list [catch {::lawvce::pcell::sg13_lv_nmos 0.155 0.13 1} message] $message \
        [dict get [::lawvce::pcell::sg13_lv_nmos 0.16 0.13 1] outline]
} -result {1 {nmos finger width 0.155 um is under 0.3 um and no multiple of 10 nm, which the PCell draws without contacts} {0.0 -0.11 0.87 0.41}}

test geometry-pcell-mos-thin "a finger under 0.15 um fails" -body {
    ::lawvce::pcell::sg13_lv_pmos 0.28 0.13 2
} -returnCodes error -result {pmos finger width 0.14 um is under the PCell's least 0.15 um}

test geometry-gate-contact-short-strip "a gate contact keeps the Metal2 space to the via pad of a strip shorter than the pad" -body {
    set parameters {w 0.15 l 10 ng 1}
    set contact [::lawvce::pcell::gate_contact sg13_lv_pmos $parameters bottom D]
    set strip [lindex [dict get [::lawvce::pcell::sg13_lv_pmos 0.15 10 1] terminals D] 0]
    set pad [lsearch -inline -index 0 [::lawvce::geometry::via_stack Metal1 Metal2 {*}[lrange $strip 1 4]] Metal2]
    list $strip $pad [dict get $contact metal] \
        [format %.3f [expr {[lindex $pad 2] - [lindex [dict get $contact metal] 4]}]]
} -result {{Metal1 10.51 0.02 10.67 0.28} {Metal2 10.445 0.005 10.735 0.295} {Metal1 10.44 -0.505 10.74 -0.205} 0.210}

test geometry-pcell-of "parameters by name; a missing, an extra or a garbled one fails, as does an unknown kind" -body {
    list [dict get [::lawvce::pcell::of cap_cmim {w 10 l 10}] outline] \
        [catch {::lawvce::pcell::of rppd {w 1 l 2}} one] $one \
        [catch {::lawvce::pcell::of ptap1 {w 1 l 2 m 2}} two] $two \
        [catch {::lawvce::pcell::of cap_cmim {w 10 l ten}} three] $three \
        [catch {::lawvce::pcell::of inductor {}} four] $four
} -result {{-0.6 -0.6 10.6 10.6} 1 {rppd without parameter b} 1 {ptap1 takes no parameter m} 1 {l 'ten' is not a positive number} 1 {no PCell for kind 'inductor'; known are npn13G2, rppd, cap_cmim, sg13_lv_nmos, sg13_lv_pmos, ptap1, ntap1}}

set index 0
foreach {kind parameters placement} $::pcell_cases {
    set label "$kind [join [dict values $parameters] x][expr {[llength $placement] ? " placed" : ""}]"
    test geometry-pcell-[incr index] "terminals and outline of $label match the kit's PCell to 5 nm" -body {
        if {$::probe_status} {
            error "probe failed: $::probed"
        }
        compare_pcell $kind $parameters $placement [lindex $::probed [expr {$index - 1}]]
    } -result {}
}

cleanupTests
