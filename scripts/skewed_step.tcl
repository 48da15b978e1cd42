# Figures of the skewed code change from a skewed_step run

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder skewed_step $argv]

if {[catch {
    # check the log and read the waveforms
    puts stderr "skewed_step: reading [file join $folder run.log]"
    set log [measure::run_log $folder]
    set edges [measure::tagged $log edge]
    if {[llength $edges] != 2} {
        error "the log gives [llength $edges] code changes, expected 2"
    }
    set table [measure::read_table [file join $folder skewed_step.txt]]
    lassign [measure::columns $table {time v(vout) v(xdut.vtop) v(vcmp)}] time vout vtop vcmp

    # settling and glitch of vout for each change, and vcmp's glitch beside it
    set lines {}
    foreach edge $edges {
        lassign $edge at from to stop
        set from [expr {int($from)}]
        set to [expr {int($to)}]
        puts stderr "skewed_step: code $from to $to at [expr {$at * 1e6}] us"
        set figures [measure::step $time $vout $vtop $at $stop $from $to]
        foreach name {settle_us glitch_mv vtop_dip_mv} {
            lappend lines [format "%s_%d_%d = %.4g" $name $from $to [dict get $figures $name]]
        }
        set glitch [measure::glitch $time $vcmp $at $stop]
        lappend lines [format "vcmp_glitch_mv_%d_%d = %.4g" $from $to [expr {1000.0 * $glitch}]]
    }
} message]} {
    puts stderr "skewed_step: $message"
    exit 1
}
puts [join $lines \n]
