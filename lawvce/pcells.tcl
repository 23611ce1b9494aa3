namespace eval ::lawvce::pcell {
    # The procs below follow the arithmetic of the SG13_dev PCell code
    # (libs.tech/klayout/python/sg13g2_pycell_lib/ihp/*_code.py) step by step,
    # in the same floating point order, because its floors and grid fixes
    # decide where a contact row or a via lands.
    variable epsilon 0.001
    variable grid 0.005

    # sizing kind, SG13_dev PCell and its terminals
    variable kinds {
        npn13G2      {pcell npn13G2 terminals {C B E}}
        rppd         {pcell rppd terminals {PLUS MINUS}}
        cap_cmim     {pcell cmim terminals {PLUS MINUS}}
        sg13_lv_nmos {pcell nmos terminals {D G S}}
        sg13_lv_pmos {pcell pmos terminals {D G S}}
        ptap1        {pcell ptap1 terminals {TIE}}
        ntap1        {pcell ntap1 terminals {TIE}}
    }
}

# a length as the PCell reads it from its 'Xu' string, in um
proc ::lawvce::pcell::micron {value} {
    expr {double($value) * pow(10.0, -6) * 1e6}
}

proc ::lawvce::pcell::gridfix {value} {
    variable epsilon
    variable grid
    expr {floor($value * (1.0 / $grid) + $epsilon) * $grid}
}

proc ::lawvce::pcell::nm {value} {
    expr {round($value * 1000.0)}
}

proc ::lawvce::pcell::shape {layer x1 y1 x2 y2} {
    ::lawvce::geometry::rect $layer [nm $x1] [nm $y1] [nm $x2] [nm $y2]
}

proc ::lawvce::pcell::outline {x1 y1 x2 y2} {
    lrange [shape outline $x1 $y1 $x2 $y2] 1 end
}

proc ::lawvce::pcell::bounds {rects} {
    set boxes [lmap rect $rects {lrange $rect 1 end}]
    set x1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    list $x1 $y1 $x2 $y2
}

proc ::lawvce::pcell::positive {name value {least 0}} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name '$value' is not a positive number"
    }
    if {$value < $least} {
        error "$name $value um is under the PCell's least $least um"
    }
}

proc ::lawvce::pcell::count {name value low high} {
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        error "$name '$value' is not a whole number from $low to $high"
    }
}

proc ::lawvce::pcell::npn13G2 {Nx} {
    count Nx $Nx 1 10

    # le and we are exchanged by the PCell before use
    set le [micron 0.07]
    set we [micron 0.9]
    set stepX 1.85
    set stretchX [expr {$stepX * ($Nx - 1)}]

    if {$Nx > 1} {
        set CMetY1 [expr {1.01 + $we / 2}]
        set CMetY2 [expr {0.57 + $we / 2}]
    } else {
        set CMetY1 [expr {0.8 + $we / 2}]
        set CMetY2 [expr {0.56 + $we / 2}]
    }

    set emitter [list [shape Metal2 [expr {-0.89 - $le / 2}] [expr {0.32 + $we / 2}] \
                           [expr {$stretchX + 0.89 + $le / 2}] [expr {-(0.335 + $we / 2)}]]]
    for {set index 0} {$index < $Nx} {incr index} {
        lappend emitter [shape Metal1 [expr {$stepX * $index - 0.35}] [expr {-(-0.32 - $we / 2)}] \
                             [expr {$stepX * $index + 0.35}] [expr {-(0.335 + $we / 2)}]]
    }
    set terminals [dict create \
        C [list [shape Metal1 [expr {-0.89 - $le / 2}] $CMetY1 [expr {$stretchX + 0.89 + $le / 2}] $CMetY2]] \
        B [list [shape Metal1 [expr {-0.94 - $le / 2}] [expr {-(0.57 + $we / 2)}] \
                     [expr {$stretchX + 0.94 + $le / 2}] [expr {-(0.81 + $we / 2)}]]] \
        E $emitter]

    # the pSD ring is the outermost shape
    set outline [outline -3.35 [expr {-2.88 - $we / 2}] [expr {$stretchX + 3.35}] [expr {3.33 + $we / 2}]]
    dict create outline $outline terminals $terminals
}

proc ::lawvce::pcell::rppd {w l {b 0}} {
    positive w $w 0.5
    positive l $l 0.5
    if {$b ne "0"} {
        error "rppd with b = $b: only straight resistors (b = 0) are drawn"
    }
    set w [micron $w]
    set l [micron $l]

    set endcap 0.05
    set consize 0.16
    set polyover 0.07
    set psdover 0.18
    set li_salblock 0.2
    set salover 0.2
    set contbar_poly_over 0.07
    set metover 0.07
    set poly_cont_len [expr {$consize + $polyover}]

    set left [expr {0 + $contbar_poly_over - $endcap}]
    set right [expr {$w - $contbar_poly_over + $endcap}]
    set plus [shape Metal1 $left [expr {0 + (0 + $li_salblock + 0 - $metover) * -1}] \
                  $right [expr {0 + (0 + $consize + $li_salblock + 0 + $metover) * -1}]]
    set minus [shape Metal1 $left [expr {$l + (0 + $li_salblock + 0 - $metover + 0.0) * 1}] \
                   $right [expr {$l + (0 + $consize + $li_salblock + 0 + $metover + 0.0) * 1}]]

    # SalBlock is the widest shape and pSD the longest
    set reach [expr {$li_salblock + $psdover + $poly_cont_len}]
    set outline [outline [expr {0 - $salover}] [expr {0 - $reach}] [expr {$w + $salover}] [expr {$l + $reach}]]
    dict create outline $outline terminals [dict create PLUS [list $plus] MINUS [list $minus]]
}

proc ::lawvce::pcell::cap_cmim {w l} {
    variable epsilon
    positive w $w 1.14
    positive l $l 1.14
    set w [micron $w]
    set l [micron $l]

    set Mim_c 0.6
    set Mim_d 0.36
    set TV1_d 0.42
    set cont_over $Mim_d
    set cont_dist 0.84
    set cont_size 0.42

    set xanz [expr {floor(($w - $cont_over - $cont_over + $cont_dist) / ($cont_size + $cont_dist) + $epsilon)}]
    set w1 [expr {$xanz * ($cont_size + $cont_dist) - $cont_dist + $cont_over + $cont_over}]
    set xoffset [gridfix [expr {($w - $w1) / 2}]]
    set yanz [expr {floor(($l - $cont_over - $cont_over + $cont_dist) / ($cont_size + $cont_dist) + $epsilon)}]
    set l1 [expr {$yanz * ($cont_size + $cont_dist) - $cont_dist + $cont_over + $cont_over}]
    set yoffset [gridfix [expr {($l - $l1) / 2}]]

    # the TopVia1 loops, for where the last via ends
    set ycont_cnt [expr {$cont_over + $yoffset}]
    set xcont_cnt {}
    while {$ycont_cnt + $cont_size + $cont_over <= $l + $epsilon} {
        set xcont_cnt [expr {$cont_over + $xoffset}]
        while {$xcont_cnt + $cont_size + $cont_over <= $w + $epsilon} {
            set xcont_cnt [expr {$xcont_cnt + $cont_size + $cont_dist}]
        }
        set ycont_cnt [expr {$ycont_cnt + $cont_size + $cont_dist}]
    }
    if {$xcont_cnt eq ""} {
        error "cmim $w x $l um holds no TopVia1"
    }

    set top [shape TopMetal1 [expr {$Mim_d - $TV1_d + $xoffset}] [expr {$Mim_d - $TV1_d + $yoffset}] \
                 [expr {$xcont_cnt + $TV1_d - $cont_dist}] [expr {$ycont_cnt + $TV1_d - $cont_dist}]]
    set bottom [shape Metal5 [expr {-$Mim_c}] [expr {-$Mim_c}] [expr {$w + $Mim_c}] [expr {$l + $Mim_c}]]
    dict create outline [lrange $bottom 1 end] terminals [dict create PLUS [list $top] MINUS [list $bottom]]
}

# Drain strips are the odd contact columns and source strips the even ones,
# counted from the PCell's origin; the gate is the GatPoly of every finger.
proc ::lawvce::pcell::mos {type w l ng} {
    variable epsilon
    positive w $w
    positive l $l 0.13
    count ng $ng 1 1000
    set w [micron $w]
    set l [micron $l]

    set endcap 0.05
    set cont_size 0.16
    set cont_dist 0.18
    set cont_Activ_overRec 0.07
    set cont_metall_over 0.0
    set gatpoly_Activ_over 0.18
    set gatpoly_cont_dist 0.11
    set smallw_gatpoly_cont_dist [expr {$cont_Activ_overRec + 0.07}]
    set contActMin [expr {2 * $cont_Activ_overRec + $cont_size}]

    set w [gridfix [expr {$w / $ng}]]
    set l [gridfix $l]
    if {$w < 0.15 - $epsilon} {
        error "$type finger width $w um is under the PCell's least 0.15 um"
    }
    if {$w < $contActMin && abs($w * 100.0 - round($w * 100.0)) > 1e-9} {
        error "$type finger width $w um is under 0.3 um and no multiple of 10 nm, which the PCell draws without contacts"
    }

    if {$w < $contActMin - $epsilon} {
        set gatpoly_cont_dist $smallw_gatpoly_cont_dist
    }
    set diffoffset 0
    if {$w < $contActMin} {
        set diffoffset [gridfix [expr {($contActMin - $w) / 2}]]
    }

    if {$type eq "nmos"} {
        set ncont [expr {floor(($w - 2 * $cont_Activ_overRec + $cont_dist) / ($cont_size + $cont_dist) + $epsilon)}]
    } else {
        set lcon [expr {$w - 2 * $cont_Activ_overRec}]
        set distc [expr {$cont_size + $cont_dist}]
        set ncont [expr {floor(($lcon + $cont_dist - 2 * $endcap) / $distc + $epsilon)}]
    }
    if {$ncont == 0} {
        set ncont 1
    }
    set distc [expr {$cont_size + $cont_dist}]
    set diff_cont_offset [gridfix [expr {($w - 2 * $cont_Activ_overRec - $ncont * $cont_size - ($ncont - 1) * $cont_dist) / 2}]]

    set ycont_cnt [expr {0 + $cont_Activ_overRec + $diffoffset + $diff_cont_offset}]
    set yMet1 [expr {min($ycont_cnt - $endcap, 0 + $diffoffset)}]
    set yMet2 [expr {max($ycont_cnt + $cont_size + ($ncont - 1) * $distc + $endcap, $w + $diffoffset)}]
    set ypoly_beg [expr {0 - $gatpoly_Activ_over + $diffoffset}]
    set ypoly_end [expr {$w + $gatpoly_Activ_over + $diffoffset}]

    set xcont_beg [expr {0 + $cont_Activ_overRec}]
    set xcont_end [expr {$xcont_beg + $cont_size}]
    set terminals [dict create D {} G {} S {}]
    dict lappend terminals S [shape Metal1 [expr {$xcont_beg - $cont_metall_over}] $yMet1 \
                                  [expr {$xcont_end + $cont_metall_over}] $yMet2]
    for {set finger 1} {$finger <= $ng} {incr finger} {
        set xpoly_beg [expr {$xcont_end + $gatpoly_cont_dist}]
        set xpoly_end [expr {$xpoly_beg + $l}]
        dict lappend terminals G [shape GatPoly $xpoly_beg $ypoly_beg $xpoly_end $ypoly_end]
        set xcont_beg [expr {$xpoly_end + $gatpoly_cont_dist}]
        set xcont_end [expr {$xcont_beg + $cont_size}]
        dict lappend terminals [expr {$finger % 2 ? "D" : "S"}] \
            [shape Metal1 [expr {$xcont_beg - $cont_metall_over}] $yMet1 [expr {$xcont_end + $cont_metall_over}] $yMet2]
    }
    set xdiff_end [expr {$xcont_end + $cont_Activ_overRec}]

    set shapes [concat {*}[dict values $terminals]]
    lappend shapes [shape Activ 0 0 $xdiff_end [expr {$cont_size + 2 * $cont_Activ_overRec}]]
    lappend shapes [shape Activ 0 $diffoffset $xdiff_end [expr {$w + $diffoffset}]]
    if {$type eq "pmos"} {
        # the NWell is the outermost shape
        set nwell_over 0.31
        set nwell_offset [expr {max(0, [gridfix [expr {($contActMin - $w) / 2 + 0.5 * 0.0}]])}]
        lappend shapes [shape NWell [expr {0 - $nwell_over}] [expr {0 - $nwell_over + $diffoffset - $nwell_offset}] \
                            [expr {$xdiff_end + $nwell_over}] [expr {$w + $nwell_over + $diffoffset + $nwell_offset}]]
    }
    dict create outline [bounds $shapes] terminals $terminals
}

proc ::lawvce::pcell::sg13_lv_nmos {w l ng} {
    mos nmos $w $l $ng
}

proc ::lawvce::pcell::sg13_lv_pmos {w l ng} {
    mos pmos $w $l $ng
}

# ptap1 and ntap1 share the contact array and its Metal1
proc ::lawvce::pcell::tap {type w l} {
    variable epsilon
    positive w $w 0.78
    positive l $l 0.78
    set w [micron $w]
    set l [micron $l]

    set size 0.16
    set space 0.18
    set over 0.07
    set x1 0
    set y1 0
    set x2 $w
    set y2 $l
    set xanz [expr {floor(($x2 - $x1 - 2 * $over + $space + $epsilon) / ($size + $space))}]
    set yanz [expr {floor(($y2 - $y1 - 2 * $over + $space + $epsilon) / ($size + $space))}]
    if {$xanz >= 4 && $yanz >= 4} {
        set space 0.2
        set xanz [expr {floor(($x2 - $x1 - 2 * $over + $space + $epsilon) / ($size + $space))}]
        set yanz [expr {floor(($y2 - $y1 - 2 * $over + $space + $epsilon) / ($size + $space))}]
    }
    set xmin [expr {$xanz * ($size + $space) - $space + 2 * $over}]
    set ymin [expr {$yanz * ($size + $space) - $space + 2 * $over}]
    set xoff [gridfix [expr {($x2 - $x1 - $xmin) / 2}]]
    set yoff [gridfix [expr {($y2 - $y1 - $ymin) / 2}]]
    set left [expr {$x1 + $xoff + $over}]
    set bottom [expr {$y1 + $yoff + $over}]
    set right [expr {$x1 + $xoff + $over + $xanz * $size + ($xanz - 1) * $space}]
    set top [expr {$y1 + $yoff + $over + $yanz * $size + ($yanz - 1) * $space}]

    set endcap 0.05
    set metal [shape Metal1 $left [expr {$bottom - $endcap}] $right [expr {$top + $endcap}]]

    # pSD of the ptap1, NWell and nBuLay of the ntap1
    set over [expr {$type eq "ptap1" ? 0.03 : 0.24}]
    set outline [outline [expr {-$over}] [expr {-$over}] [expr {$w + $over}] [expr {$l + $over}]]
    dict create outline $outline terminals [dict create TIE [list $metal]]
}

proc ::lawvce::pcell::ptap1 {{w 0.78} {l 0.78}} {
    tap ptap1 $w $l
}

proc ::lawvce::pcell::ntap1 {{w 0.78} {l 0.78}} {
    tap ntap1 $w $l
}

proc ::lawvce::pcell::pcell_name {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "no PCell for kind '$kind'; known are [join [dict keys $kinds] {, }]"
    }
    dict get $kinds $kind pcell
}

# geometry of a kind from PCell parameters in um, as the plan holds them
proc ::lawvce::pcell::of {kind parameters} {
    pcell_name $kind
    set needed [dict create npn13G2 {Nx} rppd {w l b} cap_cmim {w l} \
                    sg13_lv_nmos {w l ng} sg13_lv_pmos {w l ng} ptap1 {w l} ntap1 {w l}]
    set arguments {}
    foreach name [dict get $needed $kind] {
        if {![dict exists $parameters $name]} {
            error "$kind without parameter $name"
        }
        lappend arguments [dict get $parameters $name]
    }
    foreach name [dict keys $parameters] {
        if {$name ni [dict get $needed $kind]} {
            error "$kind takes no parameter $name"
        }
    }
    $kind {*}$arguments
}

# GatPoly joining every finger of a MOS beyond the end of its fingers on one
# side (top or bottom of the PCell frame), with a poly contact whose Metal1
# and Via1 pads keep the Metal2 space to the drain and source pads. The
# contact sits over the middle of the fingers, or over the strip of D or S
# (over) nearest to it, which leaves that strip's column free for the gate
# when the strip itself is wired the other way. Its Metal1 pad is where the
# gate is wired.
proc ::lawvce::pcell::gate_contact {kind parameters side {over ""}} {
    if {$kind ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "$kind has no gate"
    }
    if {$side ni {top bottom}} {
        error "gate contact side '$side' is neither top nor bottom"
    }
    if {$over ni {"" D S}} {
        error "gate contact over '$over' is neither D nor S"
    }
    set geometry [of $kind $parameters]
    set fingers [lmap rect [dict get $geometry terminals G] {::lawvce::geometry::box_nm $rect}]

    # a strip shorter than a via pad is judged by the pad that wires it
    set strips [lmap rect [concat [dict get $geometry terminals D] [dict get $geometry terminals S]] {
        set box [::lawvce::geometry::box_nm $rect]
        foreach pad [::lawvce::geometry::via_stack Metal1 Metal2 {*}[lrange $rect 1 4]] {
            if {[lindex $pad 0] in {Metal1 Metal2}} {
                set box [::lawvce::geometry::cover $box [::lawvce::geometry::box_nm $pad]]
            }
        }
        set box
    }]
    set left [tcl::mathfunc::min {*}[lmap box $fingers {lindex $box 0}]]
    set right [tcl::mathfunc::max {*}[lmap box $fingers {lindex $box 2}]]
    set centre_x [::lawvce::geometry::grid_down [expr {($left + $right) / 2}]]
    if {$over ne ""} {
        set nearest {}
        foreach rect [dict get $geometry terminals $over] {
            lassign [::lawvce::geometry::box_nm $rect] x1 y1 x2 y2
            set x [::lawvce::geometry::grid_down [expr {($x1 + $x2) / 2}]]
            if {$nearest eq "" || abs($x - $centre_x) < abs($nearest - $centre_x)} {
                set nearest $x
            }
        }
        set centre_x $nearest
    }
    set space [expr {max([::lawvce::geometry::rule_nm M1.b], [::lawvce::geometry::rule_nm Mn.b])}]
    set contact [::lawvce::geometry::poly_contact 0 0]
    set pad [expr {2 * [lindex [::lawvce::geometry::box_nm [lindex $contact 1]] 2]}]

    # sign +1 grows upwards from the finger ends, -1 downwards
    if {$side eq "top"} {
        set sign 1
        set finger_end [tcl::mathfunc::max {*}[lmap box $fingers {lindex $box 3}]]
        set strip_end [tcl::mathfunc::max {*}[lmap box $strips {lindex $box 3}]]
        set near [expr {max($finger_end, $strip_end + $space)}]
    } else {
        set sign -1
        set finger_end [tcl::mathfunc::min {*}[lmap box $fingers {lindex $box 1}]]
        set strip_end [tcl::mathfunc::min {*}[lmap box $strips {lindex $box 1}]]
        set near [expr {min($finger_end, $strip_end - $space)}]
    }
    set far [expr {$near + $sign * $pad}]
    set centre_y [expr {($near + $far) / 2}]

    set left [expr {min($left, $centre_x - $pad / 2)}]
    set right [expr {max($right, $centre_x + $pad / 2)}]
    set rects [list [::lawvce::geometry::rect GatPoly $left $finger_end $right $far]]
    set contact [::lawvce::geometry::poly_contact [::lawvce::geometry::um $centre_x] [::lawvce::geometry::um $centre_y]]
    lappend rects {*}$contact
    dict create rects $rects metal [lsearch -inline -index 0 $contact Metal1]
}
