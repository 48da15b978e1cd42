# Run log check for decks without a script of their own

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder log_check $argv]

# void the run on an aborted analysis or a transient operating point
if {[catch {measure::run_log $folder} message]} {
    puts stderr "log_check: $message"
    exit 1
}
puts stderr "log_check: [file join $folder run.log] shows no lost operating point"
