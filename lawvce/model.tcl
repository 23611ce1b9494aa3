package require math::linearalgebra

namespace eval ::lawvce::model {
    # S21, S11 and NF of the model against the block, at every frequency of the target
    variable bound_db 0.5
    variable points 37
    variable highest_poles 4
    variable iterations 8
    variable highest_noise_order 1
    # an element takes the lowest order whose largest error over the band is
    # under this share of its largest magnitude
    variable tolerance 1e-3
    # series R and the reactance at the centre of the band, both in ohm, of
    # each source termination of the noise runs
    variable terminations {{5 0} {50 0} {250 0} {50 50} {10 100}}
    variable tiny_inductance 1e-30
    variable module lna
    variable card lna_typical
    variable pi 3.14159265358979323846
    variable z0 50.0
}

# the netlist that the model is fitted to: the extracted one, once
# signoff/lna.toml gives lna a layout
proc ::lawvce::model::netlist {config build} {
    set cells [::lawvce::limits::entries [::lawvce::limits::parse $config] cell $config]
    if {![dict exists $cells lna]} {
        error "$config: no cell lna"
    }
    set layout [expr {[dict exists $cells lna layout] ? [dict get $cells lna layout] : ""}]
    if {$layout eq ""} {
        error "no extracted netlist: $config gives lna no layout"
    }
    set path [file join $build extracted lna.spice]
    if {![file readable $path]} {
        error "no extracted netlist $path (signoff extract $config lna)"
    }
    return $path
}

# wrdata output with wr_singlescale and wr_vecnames: the scale, then one
# column for each real vector and two for each complex one
proc ::lawvce::model::read_columns {path names} {
    set lines [split [string trim [::lawvce::read_file $path]] \n]
    set header [lindex $lines 0]
    if {[lindex $header 0] ne "frequency"} {
        error "$path: the first column is not frequency"
    }
    set columns [lrange $header 1 end]
    set order {}
    foreach name $names {
        set found [lsearch -all -exact $columns $name]
        if {[llength $found] == 0} {
            error "$path: no column $name"
        }
        lappend order $found
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            error "$path line $number: [llength $line] fields, not [llength $header]"
        }
        foreach field $line {
            if {![::lawvce::noise::finite $field]} {
                error "$path line $number: '$field' is not a finite number"
            }
        }
        set row [list [lindex $line 0]]
        foreach found $order {
            set values [lmap index $found {lindex $line [expr {$index + 1}]}]
            lappend row [expr {[llength $values] == 1 ? [lindex $values 0] : $values}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# a deck at one corner around the block of a netlist, with the body of a
# bench or a deck of lawvce model
proc ::lawvce::model::block_deck {title settings netlist body} {
    set text "$title\n[join [::lawvce::lna_checks::models $settings $netlist] \n]\n"
    append text ".param vdd=[dict get $settings vdd]\n$body.end\n"
}

# the same around the compiled model
proc ::lawvce::model::model_deck {title settings osdi body} {
    variable module
    variable card
    set text "$title\n.control\npre_osdi [file normalize $osdi]\n.endc\n"
    append text ".model $card $module\n.temp [dict get $settings temp]\n"
    append text ".param vdd=[dict get $settings vdd]\n$body.end\n"
}

proc ::lawvce::model::model_dut {} {
    variable card
    dict create instance "nlna rfin rfout vdd 0 $card\n" control "set num_threads=1\n" hold ""
}

# a device under test with no trim ports, such as the known two-ports of the tests
proc ::lawvce::model::plain_dut {} {
    dict create instance "xdut rfin rfout vdd 0 lna\n" control "set num_threads=1\n" hold ""
}

proc ::lawvce::model::centre {band} {
    lassign $band low high
    expr {($low + $high) / 2.0}
}

# deck bodies of the fit: S-parameters, then the input-referred noise density
# behind every source termination
proc ::lawvce::model::sp_body {dut band} {
    variable points
    lassign $band low high
    set text "[dict get $dut instance]vsup vdd 0 dc {vdd}\n"
    append text "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nvport2 rfout 0 dc 0 ac 0 portnum 2 z0 50\n"
    append text ".control\n[dict get $dut control]"
    append text "sp lin $points $low $high\nset wr_singlescale\nset wr_vecnames\n"
    append text "wrdata fit_sp.dat s_1_1 s_1_2 s_2_1 s_2_2\n.endc\n"
}

proc ::lawvce::model::noise_body {dut band} {
    variable points
    variable terminations
    variable tiny_inductance
    lassign $band low high
    set text "[dict get $dut instance]vsup vdd 0 dc {vdd}\n"
    append text "vsource source 0 dc 0 ac 1\nrterm source term 50 noisy=0\n"
    append text "lterm term rfin $tiny_inductance\nrload rfout 0 50 noisy=0\n"
    append text ".control\n[dict get $dut control]set wr_singlescale\nset wr_vecnames\n"
    set index 0
    foreach termination $terminations {
        append text "alter rterm = [lindex $termination 0]\nalter lterm = [format %.10g [inductance $termination $band]]\n"
        # noise leaves the integrated plot current, and the spectra are in the one before
        append text "noise v(rfout) vsource lin $points $low $high\nsetplot previous\n"
        append text "let density_$index = inoise_spectrum^2\nwrdata fit_noise_$index.dat density_$index\n"
        incr index
    }
    append text ".endc\n"
}

proc ::lawvce::model::inductance {termination band} {
    variable pi
    variable tiny_inductance
    lassign $termination resistance reactance
    expr {$reactance == 0 ? $tiny_inductance : $reactance / (2.0 * $pi * [centre $band])}
}

# Y = y0 (1 - S)(1 + S)^-1 of a two-port
proc ::lawvce::model::y_of_s {S} {
    variable z0
    lassign $S s11 s12 s21 s22
    set one {1.0 0.0}
    set a11 [::lawvce::noise::csub $one $s11]
    set a12 [::lawvce::noise::csub {0.0 0.0} $s12]
    set a21 [::lawvce::noise::csub {0.0 0.0} $s21]
    set a22 [::lawvce::noise::csub $one $s22]
    set b11 [::lawvce::noise::cadd $one $s11]
    set b22 [::lawvce::noise::cadd $one $s22]
    set det [::lawvce::noise::csub [::lawvce::noise::cmul $b11 $b22] [::lawvce::noise::cmul $s12 $s21]]
    if {[::lawvce::noise::cabs2 $det] == 0} {
        error "1 + S is singular"
    }
    set i11 [::lawvce::noise::cdiv $b22 $det]
    set i12 [::lawvce::noise::cdiv [::lawvce::noise::csub {0.0 0.0} $s12] $det]
    set i21 [::lawvce::noise::cdiv [::lawvce::noise::csub {0.0 0.0} $s21] $det]
    set i22 [::lawvce::noise::cdiv $b11 $det]
    set Y {}
    foreach {row} [list [list $a11 $a12] [list $a21 $a22]] {
        lassign $row first second
        foreach column [list [list $i11 $i21] [list $i12 $i22]] {
            lassign $column top bottom
            set sum [::lawvce::noise::cadd [::lawvce::noise::cmul $first $top] [::lawvce::noise::cmul $second $bottom]]
            lappend Y [list [expr {[lindex $sum 0] / $z0}] [expr {[lindex $sum 1] / $z0}]]
        }
    }
    return $Y
}

# Sv, Si and C = conj(en) in from the densities behind the terminations,
# S = Sv + Si |Zs|^2 - 2 R Re(C) + 2 X Im(C), by least squares with every
# row scaled by its density and every column to unit size
proc ::lawvce::model::noise_sources {frequency densities band} {
    variable terminations
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set matrix {}
    foreach termination $terminations density $densities {
        if {![::lawvce::noise::finite $density] || $density <= 0} {
            error "noise density '$density' at [format %g $frequency] Hz is not positive"
        }
        set resistance [lindex $termination 0]
        set reactance [expr {$omega * [inductance $termination $band]}]
        lappend matrix [lmap value [list 1.0 [expr {$resistance ** 2 + $reactance ** 2}] \
            [expr {-2.0 * $resistance}] [expr {2.0 * $reactance}]] {expr {$value / $density}}]
    }
    set scales {}
    for {set column 0} {$column < 4} {incr column} {
        set largest 0.0
        foreach row $matrix {
            set largest [expr {max($largest, abs([lindex $row $column]))}]
        }
        lappend scales $largest
    }
    set scaled [lmap row $matrix {lmap value $row scale $scales {expr {$value / $scale}}}]
    set solution [::math::linearalgebra::leastSquaresSVD $scaled [lrepeat [llength $matrix] 1.0]]
    lassign [lmap value $solution scale $scales {expr {$value / $scale}}] Sv Si real imaginary
    if {$Sv <= 0} {
        error "noise voltage density $Sv at [format %g $frequency] Hz is not positive"
    }
    list $Sv $Si [list $real $imaginary]
}

# every fit point: frequency, Y, Sv, Si and C
proc ::lawvce::model::measure {folder title settings netlist dut band} {
    variable terminations
    file mkdir $folder
    set sp [file join $folder sp]
    ::lawvce::write_file [file join $sp fit_sp.sp] [block_deck "$title, s-parameters" $settings $netlist [sp_body $dut $band]]
    ::lawvce::ngspice $sp fit_sp.sp
    set noise [file join $folder noise]
    ::lawvce::write_file [file join $noise fit_noise.sp] [block_deck "$title, noise" $settings $netlist [noise_body $dut $band]]
    ::lawvce::ngspice $noise fit_noise.sp

    set rows [read_columns [file join $sp fit_sp.dat] {s_1_1 s_1_2 s_2_1 s_2_2}]
    set densities {}
    for {set index 0} {$index < [llength $terminations]} {incr index} {
        lappend densities [read_columns [file join $noise fit_noise_$index.dat] density_$index]
    }
    set points {}
    set number 0
    foreach row $rows {
        set frequency [lindex $row 0]
        set measured {}
        foreach column $densities {
            set other [lindex $column $number]
            if {$other eq "" || abs([lindex $other 0] / $frequency - 1) > 1e-9} {
                error "the noise runs and the s-parameters are not on the same frequencies"
            }
            lappend measured [lindex $other 1]
        }
        lassign [noise_sources $frequency $measured $band] Sv Si C
        lappend points [dict create f $frequency Y [y_of_s [lrange $row 1 end]] Sv $Sv Si $Si C $C]
        incr number
    }
    return $points
}

# least squares of real coefficients over the given powers of x
proc ::lawvce::model::power_fit {xs values powers signs} {
    if {[llength $powers] == 0} {
        return {}
    }
    set matrix [lmap x $xs {lmap power $powers sign $signs {expr {$sign * $x ** $power}}}]
    # tcllib reads a matrix of one column as a vector, so that case is solved here
    if {[llength $powers] == 1} {
        set product 0.0
        set square 0.0
        foreach row $matrix value $values {
            set product [expr {$product + $row * $value}]
            set square [expr {$square + $row * $row}]
        }
        return [list [expr {$product / $square}]]
    }
    ::math::linearalgebra::leastSquaresSVD $matrix $values
}

# least squares by Householder reflections; a column that the others
# nearly span is an error, because its coefficient would be meaningless
proc ::lawvce::model::least_squares {matrix right} {
    set rows [llength $matrix]
    set columns [llength [lindex $matrix 0]]
    if {$rows < $columns} {
        error "a fit of $columns unknowns from $rows equations"
    }
    set largest 0.0
    foreach row $matrix {
        foreach value $row {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    for {set k 0} {$k < $columns} {incr k} {
        set v {}
        set norm 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set value [lindex $matrix $i $k]
            lappend v $value
            set norm [expr {$norm + $value * $value}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm <= 1e-12 * $largest} {
            error "the fit is rank deficient"
        }
        set head [lindex $v 0]
        set alpha [expr {$head > 0 ? -$norm : $norm}]
        lset v 0 [expr {$head - $alpha}]
        set square 0.0
        foreach value $v {
            set square [expr {$square + $value * $value}]
        }
        for {set j $k} {$j < $columns} {incr j} {
            set dot 0.0
            set i $k
            foreach value $v {
                set dot [expr {$dot + $value * [lindex $matrix $i $j]}]
                incr i
            }
            set factor [expr {2.0 * $dot / $square}]
            set i $k
            foreach value $v {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * $value}]
                incr i
            }
        }
        set dot 0.0
        set i $k
        foreach value $v {
            set dot [expr {$dot + $value * [lindex $right $i]}]
            incr i
        }
        set factor [expr {2.0 * $dot / $square}]
        set i $k
        foreach value $v {
            lset right $i [expr {[lindex $right $i] - $factor * $value}]
            incr i
        }
    }
    set solution [lrepeat $columns 0.0]
    for {set k [expr {$columns - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $right $k]
        for {set j [expr {$k + 1}]} {$j < $columns} {incr j} {
            set sum [expr {$sum - [lindex $matrix $k $j] * [lindex $solution $j]}]
        }
        lset solution $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    return $solution
}

# (jx)^k
proc ::lawvce::model::power {x k} {
    set magnitude [expr {double($x) ** $k}]
    switch -- [expr {$k % 4}] {
        0 { list $magnitude 0.0 }
        1 { list 0.0 $magnitude }
        2 { list [expr {-$magnitude}] 0.0 }
        3 { list 0.0 [expr {-$magnitude}] }
    }
}

proc ::lawvce::model::polynomial_at {coefficients x} {
    set sum {0.0 0.0}
    set k 0
    foreach a $coefficients {
        lassign [power $x $k] real imaginary
        set sum [::lawvce::noise::cadd $sum [list [expr {$a * $real}] [expr {$a * $imaginary}]]]
        incr k
    }
    return $sum
}

# N(jx) / D(jx), D = 1 + d1 jx + ... + dP (jx)^P
proc ::lawvce::model::rational_at {numerator denominator x} {
    ::lawvce::noise::cdiv [polynomial_at $numerator $x] [polynomial_at [concat 1.0 $denominator] $x]
}

# Routh's test of 1 + d1 s + ... + dP s^P
proc ::lawvce::model::stable {denominator} {
    set coefficients [lreverse [concat 1.0 $denominator]]
    if {[llength $coefficients] == 1} {
        return 1
    }
    set first {}
    set second {}
    foreach {a b} $coefficients {
        lappend first $a
        if {$b ne ""} {
            lappend second $b
        }
    }
    set table [list $first $second]
    while {[llength [lindex $table end]] > 0} {
        set upper [lindex $table end-1]
        set lower [lindex $table end]
        if {[lindex $lower 0] == 0} {
            return 0
        }
        set next {}
        for {set i 1} {$i < [llength $upper]} {incr i} {
            set b [expr {$i < [llength $lower] ? [lindex $lower $i] : 0.0}]
            lappend next [expr {([lindex $lower 0] * [lindex $upper $i] - [lindex $upper 0] * $b) / [lindex $lower 0]}]
        }
        lappend table $next
    }
    foreach row $table {
        if {[llength $row] && [lindex $row 0] <= 0} {
            return 0
        }
    }
    return 1
}

# elements that share one denominator of order P over numerators of order Q,
# by Sanathanan-Koerner iteration; each element is weighed by its largest
# magnitude, so that the small reverse admittance counts as much as the gain
proc ::lawvce::model::rational_fit {xs elements poles order} {
    variable iterations
    set count [llength $elements]
    set weights [lmap values $elements {
        set largest 0.0
        foreach value $values {
            set largest [expr {max($largest, sqrt([::lawvce::noise::cabs2 $value]))}]
        }
        expr {$largest > 0 ? 1.0 / $largest : 1.0}
    }]
    set denominator [lrepeat $poles 0.0]
    set rounds [expr {$poles == 0 ? 1 : $iterations}]
    for {set round 0} {$round < $rounds} {incr round} {
        set matrix {}
        set right {}
        foreach values $elements weight $weights element [lsearch -all $elements *] {
            foreach x $xs value $values {
                set scale [expr {$weight / sqrt([::lawvce::noise::cabs2 [polynomial_at [concat 1.0 $denominator] $x]])}]
                set real [lrepeat [expr {$count * ($order + 1) + $poles}] 0.0]
                set imaginary $real
                for {set k 0} {$k <= $order} {incr k} {
                    lassign [power $x $k] a b
                    set column [expr {$element * ($order + 1) + $k}]
                    lset real $column [expr {$scale * $a}]
                    lset imaginary $column [expr {$scale * $b}]
                }
                for {set k 1} {$k <= $poles} {incr k} {
                    lassign [::lawvce::noise::cmul $value [power $x $k]] a b
                    set column [expr {$count * ($order + 1) + $k - 1}]
                    lset real $column [expr {-$scale * $a}]
                    lset imaginary $column [expr {-$scale * $b}]
                }
                lappend matrix $real $imaginary
                lappend right [expr {$scale * [lindex $value 0]}] [expr {$scale * [lindex $value 1]}]
            }
        }
        set solution [least_squares $matrix $right]
        set denominator [lrange $solution [expr {$count * ($order + 1)}] end]
    }
    set numerators {}
    set errors {}
    foreach values $elements weight $weights element [lsearch -all $elements *] {
        set numerator [lrange $solution [expr {$element * ($order + 1)}] [expr {$element * ($order + 1) + $order}]]
        lappend numerators $numerator
        set error 0.0
        foreach x $xs value $values {
            set difference [::lawvce::noise::csub [rational_at $numerator $denominator $x] $value]
            set error [expr {max($error, $weight * sqrt([::lawvce::noise::cabs2 $difference]))}]
        }
        lappend errors $error
    }
    list $denominator $numerators $errors
}

# the fewest poles, then the lowest numerator, that fit every element within
# the tolerance with no pole in the right half-plane; else the best stable fit
proc ::lawvce::model::pole_fit {xs elements} {
    variable highest_poles
    variable tolerance
    set best ""
    for {set poles 0} {$poles <= $highest_poles} {incr poles} {
        foreach order [list $poles [expr {$poles + 1}]] {
            if {[catch {rational_fit $xs $elements $poles $order} result]} {
                if {$result eq "the fit is rank deficient"} continue
                error $result
            }
            lassign $result denominator numerators errors
            if {![stable $denominator]} continue
            set worst [tcl::mathfunc::max {*}$errors]
            if {$best eq "" || $worst < [lindex $best 3]} {
                set best [list $denominator $numerators $errors $worst]
            }
            if {$worst <= $tolerance} {
                return [lrange $best 0 2]
            }
        }
    }
    if {$best eq ""} {
        error "no fit of up to $highest_poles poles is stable"
    }
    lrange $best 0 2
}

# a density as the sum of c_k x^2k with every c_k at least zero: the least
# squares over every set of terms, the best that holds no negative one; the
# error is a share of the reference densities, which default to the values
proc ::lawvce::model::density_fit {xs values {reference ""}} {
    variable highest_noise_order
    set terms [expr {$highest_noise_order + 1}]
    set best ""
    for {set mask 0} {$mask < (1 << $terms)} {incr mask} {
        set powers {}
        for {set term 0} {$term < $terms} {incr term} {
            if {$mask & (1 << $term)} {
                lappend powers [expr {2 * $term}]
            }
        }
        set solution [power_fit $xs $values $powers [lrepeat [llength $powers] 1.0]]
        set negative 0
        foreach value $solution {
            if {$value < 0} {
                set negative 1
            }
        }
        if {$negative} continue
        set coefficients [lrepeat $terms 0.0]
        foreach power $powers value $solution {
            lset coefficients [expr {$power / 2}] $value
        }
        set residual 0.0
        set largest 0.0
        foreach value [expr {$reference eq "" ? $values : $reference}] {
            set largest [expr {max($largest, abs($value))}]
        }
        foreach x $xs value $values {
            set fitted 0.0
            set term 0
            foreach c $coefficients {
                set fitted [expr {$fitted + $c * $x ** (2 * $term)}]
                incr term
            }
            set residual [expr {max($residual, abs($fitted - $value))}]
        }
        set error [expr {$largest == 0 ? 0.0 : $residual / $largest}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $coefficients $error]
        }
    }
    return $best
}

# the fitted model: x is the frequency over the centre of the band
proc ::lawvce::model::fit {points band} {
    variable pi
    set centre [centre $band]
    set xs [lmap point $points {expr {[dict get $point f] / $centre}}]
    set model [dict create tau [expr {1.0 / (2.0 * $pi * $centre)}] band $band]
    set elements {}
    foreach index {0 1 2 3} {
        lappend elements [lmap point $points {lindex [dict get $point Y] $index}]
    }
    lassign [pole_fit $xs $elements] denominator numerators errors
    dict set model denominator $denominator
    foreach name {y11 y12 y21 y22} numerator $numerators error $errors {
        dict set model $name $numerator
        dict set model error_$name $error
    }

    # en, then in as Ycor en plus an uncorrelated part
    set voltage [lmap point $points {dict get $point Sv}]
    set correlation [lmap point $points {
        set Sv [dict get $point Sv]
        lmap part [dict get $point C] {expr {$part / $Sv}}
    }]
    set uncorrelated [lmap point $points {
        expr {[dict get $point Si] - [::lawvce::noise::cabs2 [dict get $point C]] / [dict get $point Sv]}
    }]
    lassign [density_fit $xs $voltage] coefficients error
    dict set model sv $coefficients
    dict set model error_sv $error
    lassign [pole_fit $xs [list $correlation]] denominator numerators errors
    dict set model ycor_denominator $denominator
    dict set model ycor [lindex $numerators 0]
    dict set model error_ycor [lindex $errors 0]
    # the uncorrelated part can be nearly nothing, so its error is a share of Si
    lassign [density_fit $xs $uncorrelated [lmap point $points {dict get $point Si}]] coefficients error
    dict set model siu $coefficients
    dict set model error_siu $error
    return $model
}

proc ::lawvce::model::number {value} {
    format %.12e $value
}

# internal nodes that hold tau^k d^k/dt^k of a voltage, k = 1 to order
proc ::lawvce::model::chain {name base order} {
    set nodes [list $base]
    set lines {}
    for {set k 1} {$k <= $order} {incr k} {
        set node ${name}_$k
        lappend lines "        I($node, vss) <+ V($node, vss) - tau * ddt(V([lindex $nodes end], vss));"
        lappend nodes $node
    }
    list $nodes $lines
}

proc ::lawvce::model::combination {coefficients expressions} {
    set terms {}
    foreach a $coefficients expression $expressions {
        if {$a eq "" || $a == 0} continue
        lappend terms "[number $a] * $expression"
    }
    expr {[llength $terms] ? [join $terms " + "] : "0.0"}
}

# the states of X = u / D(s) with s = tau d/dt, the expressions of s^k X
# for k = 0 to order and the real variables that hold the highest ones;
# order may pass the poles by one, which takes the derivative of u
proc ::lawvce::model::states {name input denominator order} {
    set poles [llength $denominator]
    set u "V($input, vss)"
    set nodes {}
    set lines {}
    set powers {}
    if {$order > $poles} {
        set derivative ${name}_du
        lappend nodes $derivative
        lappend lines "        I($derivative, vss) <+ V($derivative, vss) - tau * ddt($u);"
        set du "V($derivative, vss)"
    }
    if {$poles == 0} {
        set powers [list $u]
        if {$order >= 1} {
            lappend powers $du
        }
        return [list $nodes $lines $powers {}]
    }
    for {set k 0} {$k < $poles} {incr k} {
        lappend nodes ${name}_$k
        lappend powers "V(${name}_$k, vss)"
    }
    set coefficients [concat 1.0 [lrange $denominator 0 end-1]]
    set highest [lindex $denominator end]
    set last ${name}_[expr {$poles - 1}]
    lappend lines "        I(${name}_0, vss) <+ [number $highest] * tau * ddt(V($last, vss)) + [combination $coefficients $powers] - $u;"
    for {set k 1} {$k < $poles} {incr k} {
        lappend lines "        I(${name}_$k, vss) <+ V(${name}_$k, vss) - tau * ddt(V(${name}_[expr {$k - 1}], vss));"
    }
    set variables {}
    lappend lines "        ${name}_$poles = ($u - ([combination $coefficients $powers])) / [number $highest];"
    lappend variables ${name}_$poles
    lappend powers ${name}_$poles
    if {$order > $poles} {
        set next ${name}_[expr {$poles + 1}]
        lappend lines "        $next = ($du - ([combination $coefficients [lrange $powers 1 end]])) / [number $highest];"
        lappend variables $next
        lappend powers $next
    }
    list $nodes $lines $powers $variables
}

# a unit white source for each density term, differentiated k times for the x^2k term
proc ::lawvce::model::noise_lines {name coefficients label} {
    set lines {}
    set terms {}
    set nodes {}
    set k 0
    foreach c $coefficients {
        if {$c > 0} {
            set unit ${name}_unit_$k
            lappend nodes $unit
            lappend lines "        I($unit, vss) <+ V($unit, vss);"
            lappend lines "        I($unit, vss) <+ white_noise(1.0, \"${label}_$k\");"
            lassign [chain ${name}_unit_${k}_d $unit $k] chain_nodes chain_lines
            lappend nodes {*}[lrange $chain_nodes 1 end]
            lappend lines {*}$chain_lines
            lappend terms "[number [expr {sqrt($c)}]] * V([lindex $chain_nodes end], vss)"
        }
        incr k
    }
    lappend nodes $name
    lappend lines "        I($name, vss) <+ V($name, vss) - ([expr {[llength $terms] ? [join $terms " + "] : "0.0"}]);"
    list $nodes $lines
}

proc ::lawvce::model::verilog {model source {generator "lawvce model"}} {
    variable module
    set denominator [dict get $model denominator]
    set order [expr {[llength [dict get $model y11]] - 1}]
    lassign [states in inner $denominator $order] inner_nodes inner_lines inner_powers inner_variables
    lassign [states out rfout $denominator $order] out_nodes out_lines out_powers out_variables
    lassign [noise_lines noise_v [dict get $model sv] en] voltage_nodes voltage_lines
    set correlation [dict get $model ycor]
    lassign [states cor noise_v [dict get $model ycor_denominator] [expr {[llength $correlation] - 1}]] \
        correlated_nodes correlated_lines correlated_powers correlated_variables
    lassign [noise_lines noise_i [dict get $model siu] in] current_nodes current_lines
    lassign [dict get $model band] low high

    set text "// generated by $generator from $source, fitted at the typical corner\n"
    append text "// from [format %g $low] to [format %g $high] Hz; small-signal only, and valid inside that band alone\n"
    append text "`include \"disciplines.vams\"\n\n"
    append text "module ${module}(rfin, rfout, vdd, vss);\n"
    append text "    inout rfin, rfout, vdd, vss;\n"
    append text "    electrical rfin, rfout, vdd, vss;\n"
    set internal [concat inner $inner_nodes $out_nodes $voltage_nodes $correlated_nodes $current_nodes]
    append text "    electrical [join $internal {, }];\n"
    set variables [concat $inner_variables $out_variables $correlated_variables]
    if {[llength $variables]} {
        append text "    real [join $variables {, }];\n"
    }
    append text "    parameter real tau = [number [dict get $model tau]];\n\n"
    append text "    analog begin\n"
    append text "        // port voltages over the shared denominator\n"
    append text [join [concat $inner_lines $out_lines] \n]\n\n
    append text "        // admittances\n"
    append text "        I(inner, vss) <+ [combination [dict get $model y11] $inner_powers] + [combination [dict get $model y12] $out_powers];\n"
    append text "        I(rfout, vss) <+ [combination [dict get $model y21] $inner_powers] + [combination [dict get $model y22] $out_powers];\n\n"
    append text "        // input-referred noise voltage\n"
    append text [join $voltage_lines \n]\n
    append text "        V(rfin, inner) <+ V(noise_v, vss);\n\n"
    append text "        // noise current, correlated part first\n"
    append text [join [concat $correlated_lines $current_lines] \n]\n
    append text "        I(inner, vss) <+ -([combination $correlation $correlated_powers]) - V(noise_i, vss);\n"
    append text "    end\n"
    append text "endmodule\n"
    return $text
}

proc ::lawvce::model::compile {source osdi} {
    file mkdir [file dirname $osdi]
    file delete -force $osdi
    if {[catch {exec openvaf $source -o $osdi 2>@1} message]} {
        regsub -all {\x1b\[[0-9;]*m} $message {} message
        set first [lsearch -inline -regexp [split $message \n] {^error}]
        error "openvaf does not compile $source: [string trim [expr {$first eq "" ? $message : $first}]]"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }
}

# band figures of the sp and nf benches at the given frequencies
proc ::lawvce::model::band_figures {folder frequencies} {
    set figures {}
    set sp [read_columns [file join $folder sp sp_band.dat] {s21_band s11_band}]
    set nf [read_columns [file join $folder nf nf_band.dat] {nf_band}]
    foreach frequency $frequencies {
        foreach {rows names} [list $sp {s21 s11} $nf {nf}] {
            set found ""
            foreach row $rows {
                if {abs([lindex $row 0] / $frequency - 1) < 1e-6} {
                    set found $row
                }
            }
            if {$found eq ""} {
                error "$folder: no band point at [format %g $frequency] Hz"
            }
            foreach name $names value [lrange $found 1 end] {
                dict set figures $name $frequency $value
            }
        }
    }
    return $figures
}

# rows of figure, frequency, block, model and difference; a difference past
# the bound, or a figure missing on either side, fails
proc ::lawvce::model::judge {block model bound} {
    set rows {}
    set failed {}
    dict for {name values} $block {
        dict for {frequency value} $values {
            if {![dict exists $model $name $frequency]} {
                error "the model has no $name at [format %g $frequency] Hz"
            }
            set other [dict get $model $name $frequency]
            set difference [expr {$other - $value}]
            lappend rows [list $name $frequency $value $other $difference]
            if {abs($difference) > $bound} {
                lappend failed [format "%s at %g GHz: %+.3f dB" $name [expr {$frequency / 1e9}] $difference]
            }
        }
    }
    list $rows $failed
}

# the sp and nf benches from their templates, on the block and on the model
proc ::lawvce::model::benches {folder settings netlist dut osdi} {
    foreach bench {sp nf} {
        set template [::lawvce::benches::template_path $bench]
        foreach {side deck} [list \
                block [block_deck "lna $bench bench on the block, for lawvce model" $settings $netlist \
                    [join [lrange [split [::lawvce::benches::generate_for $template $bench $dut] \n] 1 end] \n]] \
                model [model_deck "lna $bench bench on the model, for lawvce model" $settings $osdi \
                    [join [lrange [split [::lawvce::benches::generate_for $template $bench [model_dut]] \n] 1 end] \n]]] {
            set run [file join $folder $side $bench]
            ::lawvce::write_file [file join $run $bench.sp] $deck
            ::lawvce::ngspice $run $bench.sp
        }
    }
}

# fit, write, compile and check the model of one netlist; returns the rows of the check
proc ::lawvce::model::build {folder netlist dut band frequencies {generator "lawvce model"}} {
    variable bound_db
    if {![file readable $netlist]} {
        error "$netlist cannot be read"
    }
    set settings [::lawvce::limits::corner typical]
    set points [measure [file join $folder fit] "lna two-port fit" $settings $netlist $dut $band]
    set model [fit $points $band]
    set source [file join $folder lna.va]
    set osdi [file join $folder lna.osdi]
    ::lawvce::write_file $source [verilog $model $netlist $generator]
    compile $source $osdi
    benches [file join $folder check] $settings $netlist $dut $osdi
    set block [band_figures [file join $folder check block] $frequencies]
    set fitted [band_figures [file join $folder check model] $frequencies]
    lassign [judge $block $fitted $bound_db] rows failed
    dict create model $model rows $rows failed $failed
}

proc ::lawvce::model::report {folder result source} {
    variable bound_db
    set lines [list "# generated by lawvce model from the sp and nf benches on $source and on its model" \
        "figure,frequency_hz,block_db,model_db,difference_db"]
    foreach row [dict get $result rows] {
        lassign $row name frequency value other difference
        set label ${name}_[string map {. g} [format %.1f [expr {$frequency / 1e9}]]]
        puts [format "model_%s_error_db = %.4f" $label $difference]
        lappend lines [format "%s,%g,%.4f,%.4f,%.4f" $name $frequency $value $other $difference]
    }
    dict for {key value} [dict get $result model] {
        if {[string match error_* $key]} {
            puts [format "model_fit_%s = %.3g" $key $value]
        }
    }
    ::lawvce::write_file [file join $folder model_check.csv] [join $lines \n]\n
    if {[llength [dict get $result failed]]} {
        error "the model misses the block by more than $bound_db dB: [join [dict get $result failed] {; }]"
    }
}

# lawvce model: the extracted block; lawvce model-schematic: the schematic
proc ::lawvce::model::run {target build {which extracted}} {
    set config [file join [file dirname $::lawvce::home] signoff lna.toml]
    if {$which eq "extracted"} {
        set netlist [netlist $config $build]
        set folder [file join $build va]
        set generator "lawvce model"
    } else {
        set netlist [file join $build netlist lna.spice]
        if {![file readable $netlist]} {
            error "$netlist cannot be read (make schematic)"
        }
        set folder [file join $build va schematic]
        set generator "lawvce model-schematic"
    }
    set trim [::lawvce::trim::table [file join $build lawvce trim.csv]]
    set result [build $folder $netlist [::lawvce::benches::trimmed $trim] [dict get $target band] [dict get $target frequencies] $generator]
    report $folder $result $netlist
}
