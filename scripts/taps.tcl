# Tap error of a string run

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder taps $argv]

if {[catch {
    lassign [measure::run_levels $folder] log levels
    set figures [measure::transfer $levels]
} message]} {
    puts stderr "taps: $message"
    exit 1
}

puts [format "tap_error_lsb = %.5g" [dict get $figures inl_max_lsb]]
puts [format "tap_step_error_lsb = %.5g" [dict get $figures dnl_max_lsb]]
