# Post script tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Run a post script on a folder and return its exit code and output
proc post {script arguments} {
    global root
    set code [catch {exec tclsh [file join $root scripts $script.tcl] {*}$arguments 2>@1} output]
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
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend row [expr {(1 - (($code >> $bit) & 1)) * 3.3}]
        }
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend row [expr {(($code >> $bit) & 1) * 3.3}]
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

# Write a link report and a chain netlist, with one link of the given squares
proc link_case {folder long_tap long_squares} {
    file mkdir $folder
    set channel [open [file join $folder string64.links] w]
    for {set tap 1} {$tap <= 63} {incr tap} {
        set squares [expr {$tap == $long_tap ? $long_squares : 83.9}]
        puts $channel [format "link t%d %.3f 2.000 %.4f 2 16" $tap [expr {2.0 * $squares}] $squares]
    }
    close $channel
    set channel [open [file join $folder string64.spice] w]
    puts $channel ".subckt string64 top t1 vss"
    set previous vss
    for {set unit 1} {$unit <= 64} {incr unit} {
        set next [expr {$unit == 64 ? "top" : "t$unit"}]
        puts $channel "X$unit $previous $next vss rppd l=15.2u w=2u"
        set previous $next
    }
    puts $channel ".ends"
    close $channel
}

test links-script-equal {equal links give no error} -setup {
    set folder [file join [temporaryDirectory] links_equal]
    link_case $folder 0 0
} -body {
    lassign [post links "[file join $folder string64.links] [file join $folder string64.spice]"] code output
    regexp {link_error_lsb = (\S+)} $output -> error
    list $code [expr {$error < 1e-9}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test links-script-one-long {one link 2000 squares long fails the 0.02 LSB row} -setup {
    set folder [file join [temporaryDirectory] links_long]
    link_case $folder 32 2000.0
} -body {
    lassign [post links "[file join $folder string64.links] [file join $folder string64.spice]"] code output
    regexp {link_error_lsb = (\S+)} $output -> error
    list $code [expr {$error > 0.02}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test links-script-no-report {a missing link report fails} -body {
    lindex [post links "[file join [temporaryDirectory] no_such.links] [file join [temporaryDirectory] no_such.spice]"] 0
} -result 1

test taps-script-clean {an even string has no tap error} -setup {
    set folder [file join [temporaryDirectory] taps_clean]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    for {set tap 0} {$tap < 64} {incr tap} {
        puts $channel [format "level %d %.8f" $tap [expr {1.2 * $tap / 64.0}]]
    }
    close $channel
} -body {
    lassign [post taps $folder] code output
    regexp {tap_error_lsb = (\S+)} $output -> error
    list $code [expr {$error < 1e-6}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test taps-script-no-log {a taps folder without a log fails} -body {
    lindex [post taps [file join [temporaryDirectory] no_such_run]] 0
} -result 1

test powerup-script-one-order {a power-up log with one supply order fails} -setup {
    set folder [file join [temporaryDirectory] powerup_one]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "order a 1.1e-05 1.6e-05 2e-05"
    close $channel
    set channel [open [file join $folder powerup.txt] w]
    set names {time v(vout_a) v(vdd_a)}
    set rest {0.002 3.3}
    for {set level 0} {$level < 6} {incr level} {
        lappend names "v(xa.xcore.b$level)" "v(xa.xcore.bn$level)" \
            "v(xa.xcore.pb$level)" "v(xa.xcore.pbn$level)"
        lappend rest 0 3.3 3.3 0
    }
    puts $channel $names
    for {set k 0} {$k <= 20} {incr k} {
        puts $channel "[expr {$k * 1e-6}] $rest"
    }
    close $channel
} -body {
    lassign [post powerup $folder] code output
    list $code [string match "*expected 2*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

cleanupTests
