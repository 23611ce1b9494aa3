source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json

proc case {name} {
    file join $::cases $name
}

# instances of a plan cell by name, with their parameters
proc drawn {cell} {
    set result {}
    foreach instance [dict get $cell instances] {
        if {[dict exists $instance parameters]} {
            dict set result [dict get $instance name] [dict get $instance parameters]
        }
    }
    return $result
}

# rows of a sizing whose instances a cell does not hold exactly once with
# the row's parameters, and instances that no row accounts for
proc undrawn {groups cell {extra {TAP_* *_TIE}}} {
    set instances [drawn $cell]
    set missing {}
    foreach group $groups {
        foreach instance [dict get $group instances] {
            set name [dict get $instance name]
            if {![dict exists $instances $name] || [dict get $instances $name] ne [dict get $instance parameters]} {
                lappend missing $name
            }
            dict unset instances $name
        }
    }
    foreach name [dict keys $instances] {
        foreach pattern $extra {
            if {[string match $pattern $name]} {
                dict unset instances $name
            }
        }
    }
    list $missing [dict keys $instances]
}

set ::rf_groups [::lawvce::plan::groups_from [case plan_rf_sizing.csv]]

# rows to instances

test plan_rf-rows "every RF row is one group in lna_rf with its parameters, m plates drawn as m instances" -body {
    set rf [::lawvce::plan_rf::cell $::rf_groups]
    set names [dict keys [drawn [dict get $rf cell]]]
    list [undrawn $::rf_groups [dict get $rf cell]] [lsearch -all -inline $names CIN*] [lsearch -all -inline $names COUT*]
} -result {{{} {}} {CIN_1 CIN_2} {COUT_1 COUT_2}}

test plan_rf-committed "every row of the committed sizing is drawn once in lna, in lna_rf or in lna_bias" -body {
    set groups [::lawvce::plan::groups_from [file join $::root views sizing.csv]]
    set plan [::json::json2dict [::lawvce::plan_rf::lna $groups]]
    set instances {}
    foreach cell [dict get $plan cells] {
        foreach instance [dict get $cell instances] {
            if {[dict exists $instance pcell]} {
                lappend instances [dict get $instance name]
            }
        }
    }
    set missing {}
    foreach group $groups {
        foreach instance [dict get $group instances] {
            if {[llength [lsearch -all -exact $instances [dict get $instance name]]] != 1} {
                lappend missing [dict get $instance name]
            }
        }
    }
    llength $missing
} -result 0

test plan_rf-resistor-ends "the two ends of a resistor may come in either order" -body {
    set rf [::lawvce::plan_rf::cell [::lawvce::plan::groups_from [case plan_rf_sizing_ends.csv]]]
    lindex [undrawn $::rf_groups [dict get $rf cell]] 0
} -result {}

# the rules of the floorplan

test plan_rf-plate-side "a collector stack reaching the top edge of the next plate joins it; 5 nm higher fails" -body {
    set cap [::lawvce::plan::pcell_instance C12 cap_cmim {w 20 l 20} 0 0]
    set ::lawvce::plan_rf::shapes {}
    ::lawvce::plan_rf::plate_side c1 {-5 17.81 -3.36 19.45} $cap
    list [lindex $::lawvce::plan_rf::shapes 0] \
        [catch {::lawvce::plan_rf::plate_side c1 {-5 17.815 -3.36 19.455} $cap} message] $message
} -result {{TopMetal1 -5.0 17.81 3.01 19.45 c1} 1 {lna_rf: the c1 stack at y 18.635 um lies beside the top plate of C12 (0.55 to 19.45 um)}}

test plan_rf-plate-feed "a feed over the plate rises straight into it; 5 nm outside it jogs" -body {
    set cap [::lawvce::plan::pcell_instance CF1 cap_cmim {w 20 l 20} 0 30]
    set counts {}
    foreach x {2.19 2.185} {
        set ::lawvce::plan_rf::shapes {}
        ::lawvce::plan_rf::plate_feed f1 [list [expr {$x - 0.82}] 20 [expr {$x + 0.82}] 21.64] $cap 25
        lappend counts [llength $::lawvce::plan_rf::shapes]
    }
    return $counts
} -result {1 3}

test plan_rf-riser-width "a riser is as wide as its pad up to 2 um, on a 10 nm step" -body {
    lmap width {1.96 1.965 2.0 2.005 3.96} {::lawvce::plan_rf::riser_width $width}
} -result {1.96 1.96 2.0 2.0 2.0}

# sizings that the floorplan cannot draw

test plan_rf-missing-row "a sizing without a row of the RF cell fails" -body {
    ::lawvce::plan_rf::cell [::lawvce::plan::groups_from [case plan_rf_sizing_no_rb1.csv]]
} -returnCodes error -result {lna_rf: sizing.csv has no device RB1}

test plan_rf-swapped-plates "a cap whose plates come in the other order fails" -body {
    ::lawvce::plan_rf::cell [::lawvce::plan::groups_from [case plan_rf_sizing_swapped.csv]]
} -returnCodes error -result {lna_rf: device CIN has nets 'b1 rfin', and the floorplan draws 'rfin b1'}

test plan_rf-garbled "a garbled row fails" -body {
    ::lawvce::plan_rf::cell [::lawvce::plan::groups_from [case plan_rf_sizing_garbled.csv]]
} -returnCodes error -result {device RF1: l '3.79x-06' is not a positive length}

test plan_rf-missing-sizing "lawvce plan fails without a sizing" -body {
    lassign [run_lawvce [list plan $::default_target]] code output folder
    list $code [string match {*build/lawvce/sizing.csv: cannot be read*} $output] \
        [file exists [file join $folder build layout lna.json]]
} -result {1 1 0}

cleanupTests
