source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizing [::lawvce::schematic::read_sizing [file join $::root views sizing.csv]]
set groups [::lawvce::plan::instance_groups $sizing]
set layout [::lawvce::plan_bias::layout $groups]
set cell [dict get $layout cell]

proc without {groups device} {
    lmap group $groups {expr {[dict get $group device] eq $device ? [continue] : $group}}
}

proc replaced {groups device key value} {
    lmap group $groups {
        if {[dict get $group device] eq $device} {
            dict set group $key $value
        }
        set group
    }
}

# rows and groups

test plan-bias-groups "every bias row is drawn as exactly its instances with its parameters, and no RF row is drawn" -body {
    set drawn {}
    foreach instance [dict get $cell instances] {
        dict set drawn [dict get $instance name] [dict get $instance parameters]
    }
    set devices [dict keys [dict get [::lawvce::plan_bias::select $groups] groups]]
    set findings {}
    foreach group $groups {
        set device [dict get $group device]
        set names [lmap instance [dict get $group instances] {dict get $instance name}]
        foreach instance [dict get $group instances] {
            set name [dict get $instance name]
            if {$device in $devices && (![dict exists $drawn $name] || [dict get $drawn $name] ne [dict get $instance parameters])} {
                lappend findings "$name not drawn as sized"
            }
            if {$device ni $devices && [dict exists $drawn $name]} {
                lappend findings "$name of the RF cell drawn"
            }
        }
        set extra [lmap name [dict keys $drawn] {
            expr {[regexp "^${device}_\\d+$" $name] && $name ni $names ? $name : [continue]}
        }]
        if {[llength $extra] > 0} {
            lappend findings "$device drawn [llength $extra] times more than its m"
        }
    }
    list [llength $devices] $findings
} -result {48 {}}

test plan-bias-missing "a missing bias row fails, a missing RF row does not" -body {
    list [catch {::lawvce::plan_bias::select [without $groups MW3]} message] $message \
        [dict get [::lawvce::plan_bias::select [without $groups RB1]] bits]
} -result {1 {lna_bias: no sizing row for MW3} 7}

test plan-bias-no-leg "rows without any trim leg fail" -body {
    ::lawvce::plan_bias::select [without $groups MT0]
} -returnCodes error -result {lna_bias: no sizing row for MT0}

test plan-bias-body "a PMOS body off vdd and an NMOS body off vss fail" -body {
    list [catch {::lawvce::plan_bias::select [replaced $groups MP1 nets {nb pg vdd pg}]} one] $one \
        [catch {::lawvce::plan_bias::select [replaced $groups MN1 nets {nb nb vss vdd}]} two] $two
} -result {1 {lna_bias: device MP1 has its body on pg, and the cell ties it to vdd} 1 {lna_bias: device MN1 has its body on vdd, and the cell ties it to vss}}

test plan-bias-nets "a row with a net too few fails" -body {
    ::lawvce::plan_bias::select [replaced $groups QB nets {gb bb vss}]
} -returnCodes error -result {lna_bias: device QB has 3 nets for the 4 of npn13G2}

test plan-bias-unit "a leg whose units differ from the array's fails" -body {
    set group [lindex $groups [lsearch -exact [lmap group $groups {dict get $group device}] MT2]]
    set instances [lmap instance [dict get $group instances] {dict set instance parameters {w 2.5 l 4 ng 1}}]
    ::lawvce::plan_bias::array_plan [dict get [::lawvce::plan_bias::select [replaced $groups MT2 instances $instances]] groups] 7
} -returnCodes error -result {lna_bias: MT2_1 is no unit of sg13_lv_pmos w 2 l 4 ng 1}

# the unit array

test plan-bias-array-spread "every leg of more than one unit has its centroid within one column and one row of the array's centre" -body {
    set plan [::lawvce::plan_bias::array_plan [dict get [::lawvce::plan_bias::select $groups] groups] 7]
    set centre_row [expr {([dict get $plan rows] - 1) / 2.0}]
    set centre_column [expr {([dict get $plan columns] + 1) / 2.0}]
    set sums {}
    foreach place [dict get $plan cells] {
        lassign $place row column name net
        if {$name ne ""} {
            dict lappend sums $net [list $row $column]
        }
    }
    set far {}
    dict for {net places} $sums {
        if {[llength $places] < 2} {
            continue
        }
        set row [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 0}]] / double([llength $places])}]
        set column [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 1}]] / double([llength $places])}]
        if {abs($row - $centre_row) > 1 || abs($column - $centre_column) > 1} {
            lappend far $net
        }
    }
    # the committed sizing sets the unit count, so the columns follow from it
    set units [llength [lsearch -all -inline -not -index 2 -exact [dict get $plan cells] ""]]
    list [dict get $plan rows] [expr {[dict get $plan columns] == int(ceil($units / 7.0))}] [dict size $sums] $far
} -result {7 1 8 {}}

test plan-bias-array-ends "with 63 units in MR0 the middle row takes the one unit left over, and every row ends in a dummy on both sides" -body {
    set groups63 [::lawvce::plan::instance_groups [lmap row $sizing {
        if {[dict get $row device] eq "MR0"} {
            dict set row parameters [string map {m=62 m=63} [dict get $row parameters]]
        }
        set row
    }]]
    set plan [::lawvce::plan_bias::array_plan [dict get [::lawvce::plan_bias::select $groups63] groups] 7]
    set lengths {}
    set kinds {}
    foreach place [dict get $plan cells] {
        lassign $place row column name
        dict lappend kinds $row [expr {$name eq "" ? "dummy" : "unit"}]
        if {$name ne ""} {
            dict incr lengths $row
        }
    }
    set ends [lsort -unique [lmap {row list} $kinds {list [lindex $list end-1] [lindex $list end]}]]
    list [dict get $plan columns] [lmap row [lsort -integer [dict keys $lengths]] {dict get $lengths $row}] $ends
} -result {28 {27 27 27 28 27 27 27} {{dummy dummy}}}

test plan-bias-tallest "a tap takes the tallest finger of its group, in either order" -body {
    set short [::lawvce::plan_bias::item [::lawvce::plan::pcell_instance A sg13_lv_pmos {w 10 l 1 ng 2} 0 0] {} {}]
    set tall [::lawvce::plan_bias::item [::lawvce::plan::pcell_instance B sg13_lv_pmos {w 6 l 1 ng 1} 0 0] {} {}]
    list [::lawvce::plan_bias::finger_height [list $short $tall]] [::lawvce::plan_bias::finger_height [list $tall $short]]
} -result {6 6}

test plan-bias-riser-clear "a device whose riser comes 0.595 um from a riser across the channel moves right, one at 0.6 um stays" -body {
    set tap [::lawvce::plan_bias::tap_item T1 ptap1 vss c]
    set riser [lindex [::lawvce::plan_bias::item_risers [::lawvce::plan_bias::row [list $tap] 0 0] c] 0]
    lmap distance {0.6 0.595} {
        set placed [::lawvce::plan_bias::row [list $tap] 0 0 [list c [list [expr {$riser + $distance}]]]]
        format %.3f [lindex [dict get [lindex $placed 0] box] 0]
    }
} -result {0.000 1.200}

# pins

test plan-bias-pins-edge "pb1 and gb end on the bottom edge, the trim pins on the top edge, and the straps reach both sides" -body {
    set width [dict get $layout width]
    set height [dict get $layout height]
    set findings {}
    dict for {net rect} [dict get $layout pins] {
        lassign $rect layer x1 y1 x2 y2
        switch -glob -- $net {
            pb1 - gb { set edge [expr {$y1 == 0 && $layer eq "Metal2"}] }
            trim* { set edge [expr {abs($y2 - $height) < 1e-9 && $layer eq "Metal2"}] }
            vss { set edge [expr {$y1 == 0 && $x1 == 0 && abs($x2 - $width) < 1e-9}] }
            vdd { set edge [expr {abs($y2 - $height) < 1e-9 && $x1 == 0 && abs($x2 - $width) < 1e-9}] }
        }
        if {!$edge} {
            lappend findings $net
        }
    }
    list [lsort [dict keys [dict get $layout pins]]] $findings
} -result {{gb pb1 {trim[0]} {trim[1]} {trim[2]} {trim[3]} {trim[4]} {trim[5]} {trim[6]} vdd vss} {}}

test plan-bias-pins-drawn "every pin is drawn in the cell, and the cell's shapes stay inside its frame" -body {
    set width [dict get $layout width]
    set height [dict get $layout height]
    set rects [lmap rect [dict get $cell rects] {lrange $rect 0 4}]
    set missing [lmap {net rect} [dict get $layout pins] {expr {$rect in $rects ? [continue] : $net}}]
    set outside [lmap rect $rects {
        lassign $rect layer x1 y1 x2 y2
        expr {$x1 < -1e-9 || $y1 < -1e-9 || $x2 > $width + 1e-9 || $y2 > $height + 1e-9 ? $rect : [continue]}
    }]
    list $missing [lrange $outside 0 2]
} -result {{} {}}

test plan-bias-pins-proc "the pins proc gives what the layout holds, and the standalone cell labels each pin" -body {
    set labelled [::lawvce::plan_bias::cell $groups 1]
    list [expr {[::lawvce::plan_bias::pins $groups] eq [dict get $layout pins]}] \
        [lsort [lmap label [dict get $labelled labels] {lindex $label 1}]] [llength [dict get $cell labels]]
} -result {1 {gb pb1 {trim[0]} {trim[1]} {trim[2]} {trim[3]} {trim[4]} {trim[5]} {trim[6]} vdd vss} 0}

# the cell alone

test plan-bias-alone-netlist "the netlist of the cell alone holds every bias row once, with its nets in a plain list, and no RF row" -body {
    source [file join $::root tests bias_cell.tcl]
    set ports {pb1 gb vdd vss}
    set text [::bias_cell::netlist $groups $sizing $ports]
    set lines [split [string trim $text] \n]
    set devices [lmap line $lines {expr {[regexp {^X(\S+)} $line -> device] ? $device : [continue]}}]
    list [lindex $lines 1] [llength $devices] [llength [lsort -unique $devices]] [expr {"CIN" in $devices}] \
        [lsearch -inline -glob $lines {XMIP0 *}] [lindex $lines end]
} -result {{.subckt lna_bias pb1 gb vdd vss} 48 48 0 {XMIP0 tn0 trim[0] vdd vdd sg13_lv_pmos w=3e-07 l=1.3e-07 ng=1 m=1} .ends}

cleanupTests
