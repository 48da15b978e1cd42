# Three-DAC figures from a three_dacs run

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder three_dacs $argv]

if {[catch {
    # check the log and read each macro's level
    puts stderr "three_dacs: reading [file join $folder run.log]"
    set log [measure::run_log $folder]
    set rows [measure::tagged $log dac]
    set codes {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "dac line has [llength $row] fields, expected 2"
        }
        lappend codes [expr {int([lindex $row 0])}]
    }
    if {$codes ne {1 32 63}} {
        error "expected the macros at codes 1, 32 and 63, got '$codes'"
    }

    # each vout less its code's ideal level, in LSB
    set lines {}
    foreach row $rows {
        lassign $row code level
        set deviation [measure::code_error_lsb $level [expr {int($code)}]]
        lappend lines [format "error_lsb_%d = %.4g" [expr {int($code)}] $deviation]
    }
} message]} {
    puts stderr "three_dacs: $message"
    exit 1
}
puts [join $lines \n]
