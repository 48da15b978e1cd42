# Phase margins from a loop-gain run

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder loop $argv]

if {[catch {
    set log [measure::run_log $folder]
    set loops {}
    foreach line [split $log \n] {
        if {[regexp {^loop\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name path floor]} {
            lappend loops $name $path [measure::number $floor "gain floor of $name"]
        }
    }
    if {[llength $loops] == 0} {
        error "the log names no loop-gain table"
    }

    # judge each loop and keep the lowest margin
    set lowest {}
    set lines {}
    foreach {name path floor} $loops {
        set rows [measure::read_loop [file join $folder $path]]
        set result [measure::phase_margin $rows $floor]
        set margin [dict get $result pm_deg]
        lappend lines [format "pm_%s_deg = %.4g" $name $margin]
        lappend lines [format "ugf_%s_mhz = %.4g" $name [dict get $result ugf_mhz]]
        lappend lines [format "gain_%s_db = %.4g" $name [dict get $result dc_gain_db]]
        if {$lowest eq {} || $margin < $lowest} {
            set lowest $margin
        }
    }
} message]} {
    puts stderr "loop: $message"
    exit 1
}

puts [join $lines \n]
puts [format "pm_deg = %.4g" $lowest]
