# tclsh tests/router_demo.tcl PLAN.json writes a row of kit devices wired by
# the channel router, and a cell of via stacks between every pair of metals

source [file join [file dirname [file dirname [file normalize [info script]]]] lawvce lawvce.tcl]

namespace eval ::demo {
    variable gap 1.0

    # name, kind, PCell parameters, nets by terminal, channel by terminal
    variable row {
        R1 rppd         {w 0.5 l 5 b 0}    {PLUS a MINUS n1}             {PLUS below MINUS above}
        R2 rppd         {w 1 l 3 b 0}      {PLUS n2 MINUS n1}            {PLUS below MINUS above}
        R3 rppd         {w 2 l 2.5 b 0}    {PLUS n2 MINUS out}           {PLUS below MINUS above}
        Q1 npn13G2      {Nx 2}             {C n1 B a E vss}              {C above B below E below}
        M1 sg13_lv_nmos {w 2 l 0.5 ng 2}   {D out G n2 S vss}            {D above G above S below}
        M2 sg13_lv_nmos {w 1 l 0.13 ng 1}  {D n1 G a S vss}              {D above G above S below}
        T1 ptap1        {w 0.78 l 0.78}    {TIE vss}                     {TIE below}
    }
    variable ports {out {channel above side right} vss {channel below side right}}
}

proc ::demo::grid_up {value} {
    ::lawvce::geometry::um [::lawvce::geometry::grid_up [::lawvce::geometry::nm $value]]
}

proc ::demo::row {} {
    variable gap
    variable row
    variable ports

    # devices left to right, outlines gap apart and bottoms on y = 0
    set x 0.0
    set instances {}
    set devices {}
    foreach {name kind parameters nets channels} $row {
        set probe [::lawvce::plan::pcell_instance $name $kind $parameters 0 0]
        lassign [dict get [::lawvce::plan::terminals $probe] outline] x1 y1 x2 y2
        set instance [::lawvce::plan::pcell_instance $name $kind $parameters \
                          [grid_up [expr {$x - $x1}]] [grid_up [expr {-$y1}]]]
        lappend instances $instance
        lappend devices [::lawvce::route::device $instance $nets $channels]
        set x [expr {[grid_up [expr {$x - $x1}]] + $x2 + $gap}]
    }

    # the npn13G2's base and emitter leave side by side, a third of the way in
    set index [lsearch -exact [lmap instance $instances {dict get $instance name}] Q1]
    set device [lindex $devices $index]
    set terminals {}
    foreach terminal [dict get $device terminals] {
        lassign [dict get $terminal rect] layer x1 y1 x2 y2
        set third [expr {($x2 - $x1) / 3.0}]
        switch -- [dict get $terminal net] {
            a   { dict set terminal x [grid_up [expr {$x1 + $third}]] }
            vss { dict set terminal x [grid_up [expr {$x2 - $third}]] }
        }
        lappend terminals $terminal
    }
    dict set device terminals $terminals
    lset devices $index $device

    # channel edges from the extent of the devices and their gate contacts
    set shapes {}
    foreach instance $instances device $devices {
        lappend shapes [list outline {*}[dict get [::lawvce::plan::terminals $instance] outline]]
        lappend shapes {*}[dict get $device rects]
    }
    set bottom [tcl::mathfunc::min {*}[lmap shape $shapes {lindex $shape 2}]]
    set top [tcl::mathfunc::max {*}[lmap shape $shapes {lindex $shape 4}]]
    set left [expr {[tcl::mathfunc::min {*}[lmap shape $shapes {lindex $shape 1}]] - 2.0}]
    set right [expr {[tcl::mathfunc::max {*}[lmap shape $shapes {lindex $shape 3}]] + 2.0}]

    set terminals {}
    set obstacles {}
    set drawn {}
    foreach device $devices {
        lappend terminals {*}[dict get $device terminals]
        lappend obstacles {*}[dict get $device obstacles]
        lappend drawn {*}[dict get $device rects]
    }
    set below [lsort -unique [lmap terminal $terminals {
        expr {[dict get $terminal channel] eq "below" ? [dict get $terminal net] : [continue]}
    }]]
    set height [::lawvce::route::channel_height [llength $below]]
    set channels [list \
        [dict create name above bottom [grid_up $top] left [grid_up $left] right [grid_up $right]] \
        [dict create name below bottom [grid_up [expr {$bottom - $height - 0.005}]] top [grid_up $bottom] \
             left [grid_up $left] right [grid_up $right]]]

    set routed [::lawvce::route::route [dict create channels $channels terminals $terminals \
                                            obstacles $obstacles ports $ports]]
    ::lawvce::plan::cell row $instances [concat $drawn [dict get $routed rects]] [dict get $routed labels]
}

# every pair of metals crossed by least-width wires and by 1.2 um wires,
# the lower wire horizontal and the upper one vertical
proc ::demo::stacks {} {
    set metals $::lawvce::geometry::metals
    set rects {}
    set x 0
    for {set low 0} {$low < [llength $metals] - 1} {incr low} {
        for {set high [expr {$low + 1}]} {$high < [llength $metals]} {incr high} {
            set bottom [lindex $metals $low]
            set top [lindex $metals $high]
            foreach size {least wide} {
                set lower [::lawvce::geometry::um [dict get [::lawvce::geometry::conductor $bottom] width]]
                set upper [::lawvce::geometry::um [dict get [::lawvce::geometry::conductor $top] width]]
                if {$size eq "wide"} {
                    set lower [expr {max($lower, 1.2)}]
                    set upper [expr {max($upper, 1.2)}]
                }
                lappend rects {*}[::lawvce::geometry::wire $bottom [expr {$x - 2}] 0 [expr {$x + 2}] 0 $lower]
                lappend rects {*}[::lawvce::geometry::wire $top $x -2 $x 2 $upper]
                set half_lower [expr {$lower / 2.0}]
                set half_upper [expr {$upper / 2.0}]
                lappend rects {*}[::lawvce::geometry::via_stack $bottom $top \
                                      [expr {$x - $half_upper}] [expr {-$half_lower}] \
                                      [expr {$x + $half_upper}] $half_lower]
                set x [expr {$x + 7}]
            }
        }
    }
    ::lawvce::geometry::check_spacing $rects
    ::lawvce::plan::cell stacks {} $rects
}

proc ::demo::write {path} {
    set row [::demo::row]
    set stacks [::demo::stacks]
    set top [::lawvce::plan::cell router_demo [list \
        [::lawvce::plan::cell_instance R row 0 0] \
        [::lawvce::plan::cell_instance S stacks 0 -20 0 1] \
        [::lawvce::plan::cell_instance V stacks -20 -30 90 0]]]
    ::lawvce::write_file $path "[::lawvce::plan::json router_demo [list $top $row $stacks]]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tests/router_demo.tcl PLAN.json"
        exit 2
    }
    if {[catch {::demo::write [lindex $argv 0]} message]} {
        puts stderr "router_demo: $message"
        exit 1
    }
}
