# Transfer figures from a transfer run

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder transfer $argv]

if {[catch {
    # check the log and read the levels in code order
    lassign [measure::run_levels $folder] log levels
    measure::check_bits [measure::tagged $log bits]
    foreach {tag what} {bits bit cmp vcmp modes mode hint hint} {
        if {[llength [measure::tagged $log $tag]] != 64} {
            error "expected 64 $what lines"
        }
    }
    measure::check_modes [measure::tagged $log modes]
    set hint [measure::check_hints [measure::tagged $log hint] 1e-12]

    # vcmp carries the string and tree alone
    set figures [measure::transfer $levels]
    set comparator [measure::transfer [measure::levels [measure::tagged $log cmp]]]
} message]} {
    puts stderr "transfer: $message"
    exit 1
}

# Write the per-code table
set channel [open [file join $folder codes.csv] w]
puts $channel "code,vout_mv,ideal_mv,inl_lsb,dnl_lsb"
for {set code 0} {$code < 64} {incr code} {
    set inl [expr {$code >= 1 ? [format %.6f [lindex [dict get $figures inl] [expr {$code - 1}]]] : ""}]
    set dnl [expr {$code >= 2 ? [format %.6f [lindex [dict get $figures dnl] [expr {$code - 2}]]] : ""}]
    puts $channel [format "%d,%.4f,%.4f,%s,%s" $code [expr {1000.0 * [lindex $levels $code]}] \
        [expr {1000.0 * $code * 1.2 / 64}] $inl $dnl]
}
close $channel

foreach name {inl_max_lsb dnl_max_lsb code0_mv offset_mid_mv lsb_mv} {
    puts [format "%s = %.5g" $name [dict get $figures $name]]
}
foreach name {inl_max_lsb dnl_max_lsb offset_mid_mv lsb_mv} {
    puts [format "vcmp_%s = %.5g" $name [dict get $comparator $name]]
}
puts [format "vcmp_code0_mv = %.5g" [expr {abs([dict get $comparator code0_mv])}]]
puts [format "hint_max_a = %.3g" $hint]
