source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::env(PDK) ihp-sg13g2

proc lna_folder {sizing} {
    set folder [makeDirectory lna[incr ::lna_count]]
    file delete -force $folder
    file mkdir [file join $folder lawvce]
    file copy [file join $::cases $sizing] [file join $folder lawvce sizing.csv]
    return $folder
}

test lna-writer-netlist "the lna sheet netlists to the ports and device lines of sizing.csv" -body {
    set folder [lna_folder lna_sizing.csv]
    set netlist [::lawvce::read_file [::lawvce::schematic::lna $folder]]
    list [file exists [file join $folder xschem lna.sym]] \
        [regexp -line {^\.subckt lna rfin rfout vdd vss$} $netlist] \
        [regexp -line {^XCIN rfin b1 cap_cmim w=8\.165e-05 l=8\.165e-05 m=1$} $netlist] \
        [regexp -line {^XQ1A c1 b1 vss vss npn13G2 Nx=10$} $netlist] \
        [regexp -line {^XQ1B c1 b1 vss vss npn13G2 Nx=7$} $netlist] \
        [regexp -line {^XRL1 vdd c1 vss rppd w=2e-06 l=1\.025e-05 m=1 b=0$} $netlist] \
        [regexp -line {^XMBN gb vdd vss vss sg13_lv_nmos w=1e-05 l=1e-06 ng=2 m=2$} $netlist] \
        [regexp -all -line {^X\S+ } $netlist] \
        [regexp -line {npn13G2.* m=} $netlist]
} -result {1 1 1 1 1 1 1 9 0}

test lna-writer-npn-m "an npn13G2 row with m= fails and writes no netlist" -body {
    set folder [lna_folder lna_sizing_npn_m.csv]
    list [catch {::lawvce::schematic::lna $folder} message] $message \
        [file exists [file join $folder netlist lna.spice]]
} -result {1 {device Q1B: npn13G2 takes no parameter m} 0}

test lna-writer-header "a sizing.csv without the nets column fails" -body {
    set folder [lna_folder lna_sizing_header.csv]
    list [catch {::lawvce::schematic::lna $folder} message] \
        [string match "*sizing.csv: line 2: header*" $message] \
        [file exists [file join $folder netlist lna.spice]]
} -result {1 1 0}

test lna-writer-missing "lawvce schematic-lna without sizing.csv fails" -body {
    lassign [run_lawvce [list schematic-lna $::default_target]] code output folder
    list $code [string match "*sizing.csv: cannot be read, run lawvce size first*" $output] \
        [file exists [file join $folder build netlist lna.spice]]
} -result {1 1 0}

test lna-writer-cell-only "lawvce schematic without sizing.csv writes npn_cell and no lna" -body {
    lassign [run_lawvce [list schematic $::default_target]] code output folder
    list $code [file exists [file join $folder build netlist npn_cell.spice]] \
        [file exists [file join $folder build netlist lna.spice]]
} -result {0 1 0}

test lna-writer-both "lawvce schematic with sizing.csv writes npn_cell and lna" -body {
    set folder [makeDirectory both]
    file delete -force $folder
    file mkdir [file join $folder build lawvce]
    file copy [file join $::cases lna_sizing.csv] [file join $folder build lawvce sizing.csv]
    set here [pwd]
    cd $folder
    set code [catch {exec tclsh [file join $::root bin lawvce] schematic $::default_target 2>@1} output]
    cd $here
    list $code [file exists [file join $folder build netlist npn_cell.spice]] \
        [file exists [file join $folder build netlist lna.spice]]
} -result {0 1 1}

test lna-writer-symbol "lna.sym netlists in a testbench with the ports in order" -body {
    set folder [lna_folder lna_sizing.csv]
    ::lawvce::schematic::lna $folder
    set symbol [file join $folder xschem lna.sym]
    set bench "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append bench "C {[file normalize $symbol]} 0 0 0 0 {name=xdut}\n"
    foreach {x y flip net} {-100 0 0 in 100 0 1 out 0 -80 0 supply 0 80 0 ground} {
        append bench "C {lab_pin.sym} $x $y 0 $flip {name=l$net lab=$net}\n"
    }
    set path [file join $folder xschem bench.sch]
    ::lawvce::write_file $path $bench
    file mkdir [file join $::env(HOME) .xschem]
    # xschem exits 10 on a top sheet without ports, so the netlist itself is judged
    catch {exec xschem -n -s -q -x --rcfile [file join [::lawvce::kit_root] libs.tech xschem xschemrc] \
        --tcl {set undo_type memory} -o [file join $folder xschem] -N bench.spice $path 2>@1}
    regexp -line {^xdut in out supply ground lna$} [::lawvce::read_file [file join $folder xschem bench.spice]]
} -result 1

cleanupTests
