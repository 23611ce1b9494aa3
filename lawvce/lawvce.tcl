namespace eval ::lawvce {
    variable home [file dirname [file normalize [info script]]]
    variable commands {schematic schematic-lna size size-search benches plan sweep choose check-noise check-yopt check-extracted check-lna check-p1db report-lna trim-sweep trim-spread plots wiring model model-schematic datasheet cace cace-check views}
    variable usage "usage: lawvce schematic|schematic-lna|size|size-search|benches|plan|sweep|choose|check-noise|check-yopt|check-extracted|check-lna|check-p1db|report-lna|trim-sweep|trim-spread|plots|wiring|model|model-schematic|datasheet|cace|cace-check|views TARGET"
}

foreach part {util limits trim target noise sweep choose plots checks lna_checks schematic size benches geometry pcells plan route plan_bias plan_rf lef wiring model datasheet cace} {
    source [file join $::lawvce::home $part.tcl]
}

proc ::lawvce::main {arguments} {
    variable usage
    variable commands
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni $commands} {
        puts stderr $usage
        return 2
    }
    lassign $arguments command path
    set build build
    if {[catch {
        set target [::lawvce::target::read $path]
        switch -- $command {
            schematic   { ::lawvce::schematic::write $target $build }
            schematic-lna { ::lawvce::schematic::lna $build }
            size        { ::lawvce::size::run $target $build }
            size-search { ::lawvce::size::search $target $build }
            benches     { ::lawvce::benches::run $target $build }
            plan        { ::lawvce::plan::write $target $build; ::lawvce::plan_rf::write $build }
            sweep       { ::lawvce::sweep::run $target $build }
            choose      { ::lawvce::choose::run $target $build }
            check-noise { ::lawvce::checks::run $target $build }
            check-yopt  { ::lawvce::checks::run $target $build {yopt} }
            check-extracted { ::lawvce::checks::run $target $build {extracted} }
            check-lna   { ::lawvce::lna_checks::run $target $build }
            check-p1db  { ::lawvce::lna_checks::small_gain $target $build }
            report-lna  { ::lawvce::lna_checks::report $target $build }
            trim-sweep  { ::lawvce::trim::sweep $build {typical slow_hot fast_hot} }
            trim-spread { ::lawvce::trim::spread_report $build }
            plots       { ::lawvce::plots::run $target $build }
            wiring      { ::lawvce::wiring::run [file join $build signoff lna netlists lna.spice] [file join $build layout wiring.csv] }
            model       { ::lawvce::model::run $target $build extracted }
            model-schematic { ::lawvce::model::run $target $build schematic }
            datasheet   { ::lawvce::datasheet::run $target $build }
            cace        { ::lawvce::cace::write $target $build }
            cace-check  { ::lawvce::cace::check $target $build }
            views       { ::lawvce::lef::write $build }
        }
    } message]} {
        puts stderr "lawvce $command: $message"
        return 1
    }
    return 0
}
