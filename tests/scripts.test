# Post script tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Run a post script on a folder and return its exit code and output
proc post {script folder} {
    global root
    set code [catch {exec tclsh [file join $root scripts $script.tcl] $folder 2>@1} output]
    return [list $code $output]
}

# Write a clean transfer log with a bow of 0.25 LSB into a new folder
proc clean_transfer {folder} {
    file mkdir $folder
    set lsb [expr {1.2 / 64.0}]
    set channel [open [file join $folder run.log] w]
    for {set code 0} {$code < 64} {incr code} {
        set bow [expr {$code >= 1 ? 0.25 * 4.0 * ($code - 1) * (63 - $code) / 3844.0 : 0.0}]
        puts $channel [format "level %d %.8f" $code [expr {($code + $bow) * $lsb}]]
        set row [list bits $code 3.3]
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend row [expr {(($code >> $bit) & 1) * 3.3}]
        }
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend row [expr {(1 - (($code >> $bit) & 1)) * 3.3}]
        }
        puts $channel $row
    }
    close $channel
}

test transfer-script-clean {a clean sweep gives its bow and a per-code table} -setup {
    set folder [file join [temporaryDirectory] transfer_clean]
    clean_transfer $folder
} -body {
    lassign [post transfer $folder] code output
    regexp {inl_max_lsb = (\S+)} $output -> inl
    list $code [expr {abs($inl - 0.25) < 0.005}] [file exists [file join $folder codes.csv]]
} -cleanup {
    file delete -force $folder
} -result {0 1 1}

test transfer-script-short {a sweep missing code 63 fails} -body {
    lindex [post transfer [file join $cases transfer_short]] 0
} -result 1

test transfer-script-transient-op {a sweep with a transient operating point fails} -body {
    lassign [post transfer [file join $cases transfer_transient_op]] code output
    list $code [string match "*Transient op*" $output]
} -result {1 1}

test transfer-script-no-log {a folder without a log fails} -body {
    lindex [post transfer [file join [temporaryDirectory] no_such_run]] 0
} -result 1

test loop-script-missing-table {a loop log whose table is missing fails} -body {
    lassign [post loop [file join $cases loop_missing_table]] code output
    list $code [string match "*cannot read*" $output]
} -result {1 1}

test step-script-no-log {a step folder without a log fails} -body {
    lindex [post step [file join [temporaryDirectory] no_such_run]] 0
} -result 1

cleanupTests
