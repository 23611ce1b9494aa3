namespace eval ::lawvce::noise {
    variable k 1.380649e-23
    variable T0 290.0
    variable figures {Rn Gn Gcor Bcor Gopt Bopt Ropt Xopt Fmin_dB Ga_dB M}
}

# complex arithmetic on {re im} lists
proc ::lawvce::noise::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc ::lawvce::noise::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc ::lawvce::noise::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::lawvce::noise::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set magnitude [expr {double($br * $br + $bi * $bi)}]
    if {$magnitude == 0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $magnitude}] [expr {($ai * $br - $ar * $bi) / $magnitude}]
}

proc ::lawvce::noise::cconj {a} {
    lassign $a ar ai
    list [expr {double($ar)}] [expr {-$ai}]
}

proc ::lawvce::noise::cabs2 {a} {
    lassign $a ar ai
    expr {double($ar * $ar + $ai * $ai)}
}

# input checks
proc ::lawvce::noise::finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return 0
    }
    expr {abs($number) < Inf}
}

proc ::lawvce::noise::is_complex {value} {
    if {[catch {llength $value} count] || $count != 2} {
        return 0
    }
    expr {[finite [lindex $value 0]] && [finite [lindex $value 1]]}
}

proc ::lawvce::noise::require_real {name value} {
    if {![finite $value]} {
        error "$name is not a finite number"
    }
}

proc ::lawvce::noise::require_complex {name value} {
    if {![is_complex $value]} {
        error "$name is not a complex number of two finite parts"
    }
}

proc ::lawvce::noise::require_y {Y} {
    if {[catch {llength $Y} count] || $count != 4} {
        error "Y is not a list of y11 y12 y21 y22"
    }
    foreach name {y11 y12 y21 y22} value $Y {
        require_complex $name $value
    }
}

# the density referred to the source is |en - in Zs|^2, so the R0 run carries
# -2 R0 Re(C) and the jX0 run carries +2 X0 Im(C)
proc ::lawvce::noise::solve_terminations {Sv Si S_R0 R0 S_X0 X0} {
    foreach name {Sv Si S_R0 R0 S_X0 X0} {
        require_real $name [set $name]
    }
    if {$R0 <= 0} {
        error "R0 must be positive"
    }
    if {$X0 == 0} {
        error "X0 must not be zero"
    }
    set real [expr {($Sv + $Si * $R0 * $R0 - $S_R0) / (2.0 * $R0)}]
    set imaginary [expr {($S_X0 - $Sv - $Si * $X0 * $X0) / (2.0 * $X0)}]
    list $real $imaginary
}

proc ::lawvce::noise::available_gain {Y Ys} {
    require_y $Y
    require_complex Ys $Ys
    lassign $Y y11 y12 y21 y22
    set input [cadd $y11 $Ys]
    if {[cabs2 $input] == 0} {
        error "available gain undefined: y11 + Ys is zero"
    }
    set output [lindex [csub $y22 [cdiv [cmul $y12 $y21] $input]] 0]
    if {$output == 0} {
        error "available gain undefined: output conductance is zero"
    }
    expr {[cabs2 $y21] * [lindex $Ys 0] / ([cabs2 $input] * $output)}
}

proc ::lawvce::noise::figure {params Ys} {
    foreach name {Rn Gn Gcor Bcor} {
        if {![dict exists $params $name]} {
            error "$name missing from the noise parameters"
        }
        set $name [dict get $params $name]
        require_real $name [set $name]
    }
    require_complex Ys $Ys
    lassign $Ys Gs Bs
    if {$Gs <= 0} {
        error "source conductance $Gs is not positive"
    }
    expr {1.0 + ($Gn + $Rn * ($Gs * $Gs + $Bs * $Bs) - 2.0 * $Rn * ($Gcor * $Gs + $Bcor * $Bs)) / double($Gs)}
}

proc ::lawvce::noise::figure_db {params Ys} {
    set factor [figure $params $Ys]
    if {$factor <= 0} {
        error "noise factor $factor is not positive"
    }
    expr {10.0 * log10($factor)}
}

# relations (A.1) to (A.3) in the Appendix of Performance Analysis of Transimpedance
# Amplifiers in Various Technologies, where F(Ys) = 1 + |in - en Ys|^2 / (4 k T0 Gs)
# and C = conj(en) in, so Ycor = C / Sv and Bopt = +Bcor
proc ::lawvce::noise::parameters {Sv Si C Y} {
    variable k
    variable T0
    variable figures
    set result {}
    foreach name $figures {
        dict set result $name ""
    }
    dict set result status invalid
    dict set result reason ""

    # inputs
    if {[catch {
        require_real Sv $Sv
        require_real Si $Si
        require_complex C $C
        require_y $Y
    } message]} {
        dict set result reason $message
        return $result
    }
    if {$Sv <= 0} {
        dict set result reason "Sv <= 0"
        return $result
    }
    if {$Si < 0} {
        dict set result reason "Si < 0"
        return $result
    }

    # noise resistance and correlation
    set Rn [expr {$Sv / (4.0 * $k * $T0)}]
    set Gn [expr {$Si / (4.0 * $k * $T0)}]
    set Gcor [expr {double([lindex $C 0]) / $Sv}]
    set Bcor [expr {double([lindex $C 1]) / $Sv}]
    dict set result Rn $Rn
    dict set result Gn $Gn
    dict set result Gcor $Gcor
    dict set result Bcor $Bcor
    dict set result Bopt $Bcor

    # optimum source
    set square [expr {$Gn / $Rn - $Bcor * $Bcor}]
    if {$square < 0} {
        dict set result reason "Gn/Rn < Bcor^2 (Gopt imaginary)"
        return $result
    }
    set Gopt [expr {sqrt($square)}]
    set Yopt [list $Gopt $Bcor]
    dict set result Gopt $Gopt
    if {[cabs2 $Yopt] > 0} {
        lassign [cdiv {1.0 0.0} $Yopt] Ropt Xopt
        dict set result Ropt $Ropt
        dict set result Xopt $Xopt
    }

    # a correlation larger than the spectra allow (|C|^2 > Sv Si) can pass the Gopt
    # test and still give Fmin < 1, which would then win every least-M choice
    set Fmin [expr {1.0 + 2.0 * $Rn * ($Gopt - $Gcor)}]
    if {$Fmin < 1} {
        dict set result reason "Fmin < 1 (|C|^2 > Sv Si)"
        return $result
    }
    dict set result Fmin_dB [expr {10.0 * log10($Fmin)}]

    # gain and noise measure
    if {[catch {available_gain $Y $Yopt} Ga]} {
        dict set result reason "Ga at Yopt undefined (zero denominator)"
        return $result
    }
    if {$Ga > 0} {
        dict set result Ga_dB [expr {10.0 * log10($Ga)}]
    }
    if {$Ga <= 1} {
        dict set result reason "Ga <= 1 at Yopt (M undefined)"
        return $result
    }
    dict set result M [expr {($Fmin - 1.0) / (1.0 - 1.0 / $Ga)}]
    dict set result status ok
    return $result
}

proc ::lawvce::noise::worst {rows key} {
    if {[llength $rows] == 0} {
        error "no rows to take the worst $key from"
    }
    set found {}
    set greatest {}
    foreach row $rows {
        if {[catch {dict get $row $key} value]} {
            error "row has no $key: $row"
        }
        if {![finite $value]} {
            error "$key '$value' is not a finite number"
        }
        if {$greatest eq "" || $value > $greatest} {
            set found $row
            set greatest $value
        }
    }
    return $found
}
