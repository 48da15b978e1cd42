# Step figures from a step run

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder step $argv]

if {[catch {
    set log [measure::run_log $folder]
    set edges [measure::tagged $log edge]
    if {[llength $edges] == 0} {
        error "the log gives no code steps"
    }
    set table [measure::read_table [file join $folder step.txt]]
    lassign [measure::columns $table {time v(vout) v(xdut.vtop) v(vdd)}] time vout vtop

    # figures of each step, named by its codes
    set lines {}
    foreach edge $edges {
        lassign $edge at from to stop
        set from [expr {int($from)}]
        set to [expr {int($to)}]
        set figures [measure::step $time $vout $vtop $at $stop $from $to]
        dict for {name value} $figures {
            lappend lines [format "%s_%d_%d = %.4g" $name $from $to $value]
        }
        if {$from == 0 && $to == 63} {
            lappend lines [format "settle_us = %.4g" [dict get $figures settle_us]]
        }
    }

    # sibling switches of each tree level never conduct together
    lappend lines [format "sibling_overlap = %.4g" [measure::tree_overlap $table xdut.xcore.]]
} message]} {
    puts stderr "step: $message"
    exit 1
}
if {[lsearch -glob $lines "settle_us = *"] < 0} {
    puts stderr "step: the run has no step from code 0 to code 63"
    exit 1
}
puts [join $lines \n]
