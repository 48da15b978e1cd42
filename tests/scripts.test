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

# Write a clean transfer log into a new folder: vout bowed by 0.25 LSB, vcmp
# by the given bow, every hint carrying the given current and oe_q at the
# given share of vdd
proc clean_transfer {folder {vcmp_bow 0.1} {hint 0.0} {oe_share 1.0}} {
    file mkdir $folder
    set lsb [expr {1.2 / 64.0}]
    set channel [open [file join $folder run.log] w]
    for {set code 0} {$code < 64} {incr code} {
        set shape [expr {$code >= 1 ? 4.0 * ($code - 1) * (63 - $code) / 3844.0 : 0.0}]
        puts $channel [format "level %d %.8f" $code [expr {($code + 0.25 * $shape) * $lsb}]]
        puts $channel [format "cmp %d %.8f" $code [expr {($code + $vcmp_bow * $shape) * $lsb}]]
        puts $channel [format "modes %d 3.3 3.3 %.4f" $code [expr {$oe_share * 3.3}]]
        puts $channel [format "hint %d %.4g" $code $hint]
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

test transfer-script-vcmp {vcmp gets its own bow, not the follower's} -setup {
    set folder [file join [temporaryDirectory] transfer_vcmp]
    clean_transfer $folder 0.4
} -body {
    lassign [post transfer $folder] code output
    regexp -line {^vcmp_inl_max_lsb = (\S+)} $output -> comparator
    regexp -line {^inl_max_lsb = (\S+)} $output -> follower
    list $code [expr {abs($comparator - 0.4) < 0.005}] [expr {abs($follower - 0.25) < 0.005}]
} -cleanup {
    file delete -force $folder
} -result {0 1 1}

test transfer-script-hint-current {a hint carrying 2 pA at the measured points voids the run} -setup {
    set folder [file join [temporaryDirectory] transfer_hint]
    clean_transfer $folder 0.1 2e-12
} -body {
    lassign [post transfer $folder] code output
    list $code [string match "*hint sources carry*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test transfer-script-hint-limit {a hint current of 0.5 pA is printed and passes} -setup {
    set folder [file join [temporaryDirectory] transfer_hint_small]
    clean_transfer $folder 0.1 -5e-13
} -body {
    lassign [post transfer $folder] code output
    regexp {hint_max_a = (\S+)} $output -> hint
    list $code $hint
} -cleanup {
    file delete -force $folder
} -result {0 5e-13}

test transfer-script-oe-off {an output-enable line halfway voids the run} -setup {
    set folder [file join [temporaryDirectory] transfer_oe]
    clean_transfer $folder 0.1 0.0 0.5
} -body {
    lassign [post transfer $folder] code output
    list $code [string match "*oe_q*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test transfer-script-short {a sweep missing code 63 fails} -body {
    lindex [post transfer [file join $cases transfer_short]] 0
} -result 1

test transfer-script-transient-op {a sweep with a transient operating point fails} -body {
    lassign [post transfer [file join $cases transfer_transient_op]] code output
    list $code [string match "*Transient op*" $output]
} -result {1 1}

test transfer-script-code0 {vcmp_code0 is vcmp's distance from vss at code 0, not vout's} -body {
    lassign [post transfer [file join $cases transfer_code0]] code output
    regexp -line {^vcmp_code0_mv = (\S+)} $output -> comparator
    regexp -line {^code0_mv = (\S+)} $output -> follower
    list $code [expr {abs($comparator - 3.2) < 0.001}] [expr {abs($follower - 1.5) < 0.001}]
} -result {0 1 1}

test transfer-script-no-log {a folder without a log fails} -body {
    lindex [post transfer [file join [temporaryDirectory] no_such_run]] 0
} -result 1

# Write a modes run: a wake of vout to code 63 that passes its level by
# 20 mV, and a vcmp kick of 4 mV, into a new folder
proc modes_case {folder {log_lines {}}} {
    file mkdir $folder
    set lsb [expr {1.2 / 64.0}]
    set final [expr {63 * $lsb}]
    set channel [open [file join $folder run.table] w]
    puts $channel "time v(vout) v(vcmp) v(xdut.vtop)"
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 1e-9}]
        set vout [expr {$t <= 0.5e-6 ? 0.0 : ($t <= 1.5e-6 ? ($final + 0.02) * ($t - 0.5e-6) / 1e-6 \
            : ($t <= 2.5e-6 ? $final + 0.02 * (2.5e-6 - $t) / 1e-6 : $final))}]
        set vcmp [expr {$t > 1e-6 && $t < 1.2e-6 ? $final - 0.004 : $final}]
        puts $channel [format "%.9e %.9e %.9e %.9e" $t $vout $vcmp 1.2]
    }
    close $channel
    if {$log_lines eq {}} {
        set log_lines [list "wake oe 63 5e-07 4e-06 run.table" "kick mode_glitch oe_fall 1e-06 4e-06 run.table"]
    }
    set channel [open [file join $folder run.log] w]
    puts $channel [join $log_lines \n]
    close $channel
}

test modes-script-clean {a wake and a kick give their known figures} -setup {
    set folder [file join [temporaryDirectory] modes_clean]
    modes_case $folder
} -body {
    lassign [post modes $folder] code output
    regexp -line {^wake_oe_overshoot_mv = (\S+)} $output -> overshoot
    regexp -line {^mode_glitch_mv = (\S+)} $output -> kick
    regexp -line {^wake_oe_us = (\S+)} $output -> settle
    list $code [expr {abs($overshoot - 20.0) < 0.05}] [expr {abs($kick - 4.0) < 0.01}] \
        [expr {abs($settle - (1.0 + (0.02 - 0.009375) / 0.02)) < 0.005}]
} -cleanup {
    file delete -force $folder
} -result {0 1 1 1}

test modes-script-missing-table {a log that names a missing table fails} -setup {
    set folder [file join [temporaryDirectory] modes_missing]
    modes_case $folder [list "wake oe 63 5e-07 4e-06 no_such_table"]
} -body {
    lassign [post modes $folder] code output
    list $code [string match "*cannot read*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test modes-script-empty {a log that names no run fails} -setup {
    set folder [file join [temporaryDirectory] modes_empty]
    modes_case $folder [list "nothing here"]
} -body {
    lassign [post modes $folder] code output
    list $code [string match "*names no wake*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test modes-script-garbled-edge {a kick line with a garbled edge time fails} -setup {
    set folder [file join [temporaryDirectory] modes_garbled_edge]
    modes_case $folder [list "kick mode_glitch oe_fall 1e-06x 4e-06 run.table"]
} -body {
    lassign [post modes $folder] code output
    list $code [string match "*edge of*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test modes-script-garbled-code {a wake line with a garbled code fails} -setup {
    set folder [file join [temporaryDirectory] modes_garbled]
    modes_case $folder [list "wake oe six3 5e-07 4e-06 run.table"]
} -body {
    lindex [post modes $folder] 0
} -cleanup {
    file delete -force $folder
} -result 1

# Read the figures NAME = VALUE of a post script's output into a dict
proc figures {output} {
    set values [dict create]
    foreach {-> name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

# Check the worst of each group of a worst-pick case against its known value
proc worst_picks {folder} {
    lassign [post modes $folder] code output
    set values [figures $output]
    set result [list $code]
    foreach {name expected tolerance} {
        wake_en_us 1.4766 0.001
        wake_en_overshoot_mv 20.0 0.01
        wake_oe_us 1.4766 0.001
        wake_oe_overshoot_mv 20.0 0.01
        mode_glitch_mv 7.0 0.01
        vcmp_settle_us 0.5 0.001
    } {
        if {![dict exists $values $name]} {
            lappend result "$name missing"
        } elseif {abs([dict get $values $name] - $expected) > $tolerance} {
            lappend result "$name [dict get $values $name]"
        }
    }
    return $result
}

test modes-script-worst-forward {the slowest wake, the largest overshoot, kick and settle set their groups, logged one way} -body {
    worst_picks [file join $cases modes_worst_forward]
} -result 0

test modes-script-worst-reverse {the same runs logged in the reverse order give the same worsts} -body {
    worst_picks [file join $cases modes_worst_reverse]
} -result 0

test modes-script-settle-vcmp {the settle rows read vcmp, whose steps settle in 0.2 and 0.5 us where vout takes 1.0 and 0.3 us} -body {
    lassign [post modes [file join $cases modes_worst_forward]] code output
    set values [figures $output]
    list $code [expr {abs([dict get $values vcmp_settle_us_32_31] - 0.2) < 0.001}] \
        [expr {abs([dict get $values vcmp_settle_us_31_32] - 0.5) < 0.001}]
} -result {0 1 1}

test modes-script-guard-inside {a wake that settles 3.8 LSB short of code 63 is measured} -body {
    lassign [post modes [file join $cases modes_guard_inside]] code output
    set values [figures $output]
    list $code [expr {abs([dict get $values wake_en_long_final_mv_63] - 59.2 * 18.75) < 0.01}]
} -result {0 1}

test modes-script-guard-outside {a wake that settles 4.2 LSB short of code 63 voids the run} -body {
    lassign [post modes [file join $cases modes_guard_outside]] code output
    list $code [string match "*more than 4 LSB*" $output]
} -result {1 1}

# Write a modes run with a turn-off at 1 us: vout at 1 V decays with the pin
# load's 1 us from then, minus the given dip (V) from 1.2 us on, and every
# node of a one-device follower, whose gate goes to the given level
proc turnoff_case {folder dip gate {log_lines {}}} {
    file mkdir $folder
    set channel [open [file join $folder cells.spice] w]
    puts $channel ".subckt out_amp inp inn out ib en en_n oe oe_n vdd vss"
    puts $channel "XMO out gate vss vss sg13_hv_nmos w=1u l=1u"
    puts $channel ".ends out_amp"
    close $channel
    set channel [open [file join $folder run.table] w]
    puts $channel "time v(vout) v(vcmp) v(xdut.vtop) v(vdd) v(xdut.xcore.xout.gate)"
    for {set index 0} {$index <= 3000} {incr index} {
        set t [expr {$index * 1e-9}]
        set vout [expr {$t <= 1e-6 ? 1.0 : exp(-($t - 1e-6) / 1e-6) - ($t >= 1.2e-6 ? $dip : 0.0)}]
        set level [expr {$t >= 2e-6 ? $gate : 0.5}]
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e %.9e" $t $vout 0.6 1.2 3.3 $level]
    }
    close $channel
    if {$log_lines eq {}} {
        set log_lines [list "turnoff en 63 1e-06 3e-06 run.table" "stress en 0 3e-06 run.table"]
    }
    set channel [open [file join $folder run.log] w]
    puts $channel [join $log_lines \n]
    close $channel
}

test modes-script-turnoff {a dip below the pin load's decay gives its depth} -setup {
    set folder [file join [temporaryDirectory] modes_turnoff]
    turnoff_case $folder 0.012 0.5
} -body {
    lassign [post modes $folder] code output
    regexp -line {^turnoff_en_mv = (\S+)} $output -> deviation
    list $code [expr {abs($deviation - 12.0) < 0.01}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test modes-script-turnoff-worst {the worse of two turn-offs sets the group, in either order} -setup {
    set shallow [file join [temporaryDirectory] modes_turnoff_shallow]
    set deep [file join [temporaryDirectory] modes_turnoff_deep]
    turnoff_case $shallow 0.003 0.5
    turnoff_case $deep 0.02 0.5
    file copy [file join $shallow run.table] [file join $deep shallow.table]
    file copy [file join $deep run.table] [file join $shallow deep.table]
    foreach {folder other} [list $shallow deep.table $deep shallow.table] {
        set channel [open [file join $folder run.log] w]
        puts $channel "turnoff en 63 1e-06 3e-06 run.table"
        puts $channel "turnoff en 1 1e-06 3e-06 $other"
        close $channel
    }
} -body {
    set result {}
    foreach folder [list $shallow $deep] {
        lassign [post modes $folder] code output
        regexp -line {^turnoff_en_mv = (\S+)} $output -> deviation
        lappend result $code [expr {abs($deviation - 20.0) < 0.01}]
    }
    set result
} -cleanup {
    file delete -force $shallow $deep
} -result {0 1 0 1}

test modes-script-stress {a follower gate 0.2 V above vdd gives 200 mV} -setup {
    set folder [file join [temporaryDirectory] modes_stress]
    turnoff_case $folder 0.0 3.5
} -body {
    lassign [post modes $folder] code output
    regexp -line {^stress_en_mv = (\S+)} $output -> stress
    list $code [expr {abs($stress - 200.0) < 0.01}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test modes-script-stress-missing-node {a follower node with no column fails} -setup {
    set folder [file join [temporaryDirectory] modes_stress_missing]
    turnoff_case $folder 0.0 0.5
    set channel [open [file join $folder cells.spice] w]
    puts $channel ".subckt out_amp inp inn out ib en en_n oe oe_n vdd vss"
    puts $channel "XMO out gate vss vss sg13_hv_nmos w=1u l=1u"
    puts $channel "XMS out hidden vdd vdd sg13_hv_pmos w=1u l=1u"
    puts $channel ".ends out_amp"
    close $channel
} -body {
    lassign [post modes $folder] code output
    list $code [string match "*hidden*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test modes-script-wake-case {a wake line with a case word names its figure by the case} -setup {
    set folder [file join [temporaryDirectory] modes_wake_case]
    modes_case $folder [list "wake oe 63 off_50ns 5e-07 4e-06 run.table"]
} -body {
    lassign [post modes $folder] code output
    list $code [regexp -line {^wake_oe_off_50ns_settle_us_63 = } $output] [regexp -line {^wake_oe_us = } $output]
} -cleanup {
    file delete -force $folder
} -result {0 1 1}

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

# Write a power-up run of two orders: a with vcore off from 11 to 16 us,
# b with vcore first, each vout resting at its own level and vcmp_a at
# vcmp_absent while vcore is off and at vcmp_on after. The awake line gives
# c's code, supply current and vcmp range before vcore falls.
proc powerup_case {folder vout_a vout_b vcmp_absent vcmp_on {gate_a 0.5} {gate_b 0.5}
        {awake "awake c 63 0.000104 1.1805 1.1812"}} {
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "order a 1.1e-05 1.6e-05 2e-05"
    puts $channel "order b 1.3e-05 0 2e-05"
    if {$awake ne {}} {
        puts $channel $awake
    }
    close $channel
    set channel [open [file join $folder cells.spice] w]
    puts $channel ".subckt out_amp inp inn out ib en en_n oe oe_n vdd vss"
    puts $channel "XMO out gate vss vss sg13_hv_nmos w=1u l=1u"
    puts $channel ".ends out_amp"
    close $channel
    set channel [open [file join $folder powerup.txt] w]
    set names {time v(vout_a) v(vout_b) v(vcmp_a) v(vcmp_b) v(vdd_a) v(vdd_b)}
    lappend names v(xa.xcore.xout.gate) v(xb.xcore.xout.gate)
    set gates {}
    foreach order {a b} {
        for {set level 0} {$level < 6} {incr level} {
            lappend names "v(x$order.xcore.b$level)" "v(x$order.xcore.bn$level)" \
                "v(x$order.xcore.pb$level)" "v(x$order.xcore.pbn$level)"
            lappend gates 0 3.3 3.3 0
        }
    }
    puts $channel $names
    for {set k 0} {$k <= 40} {incr k} {
        set t [expr {$k * 0.5e-6}]
        set vcmp [expr {$t <= 1.6e-05 ? $vcmp_absent : $vcmp_on}]
        puts $channel "$t $vout_a $vout_b $vcmp 0 3.3 3.3 $gate_a $gate_b $gates"
    }
    close $channel
}

test powerup-script-worst-both-orders {the worse order sets powerup_vout, whichever it is} -setup {
    set first [file join [temporaryDirectory] powerup_first]
    set second [file join [temporaryDirectory] powerup_second]
    powerup_case $first 0.004 0.002 0 0
    powerup_case $second 0.002 0.004 0 0
} -body {
    set worst {}
    foreach folder [list $first $second] {
        lassign [post powerup $folder] code output
        regexp -line {^powerup_vout_mv = (\S+)} $output -> vout
        lappend worst $code $vout
    }
    set worst
} -cleanup {
    file delete -force $first $second
} -result {0 4 0 4}

test powerup-script-vcmp-absent {vcmp counts only while vcore is off} -setup {
    set folder [file join [temporaryDirectory] powerup_vcmp]
    powerup_case $folder 0.002 0.002 -0.00003 0.005
} -body {
    lassign [post powerup $folder] code output
    regexp -line {^powerup_vcmp_mv = (\S+)} $output -> vcmp
    list $code $vcmp
} -cleanup {
    file delete -force $folder
} -result {0 0.03}

test powerup-script-stress-both-orders {the worse order sets powerup_stress, whichever it is} -setup {
    set first [file join [temporaryDirectory] powerup_stress_first]
    set second [file join [temporaryDirectory] powerup_stress_second]
    powerup_case $first 0.002 0.002 0 0 3.5 3.35
    powerup_case $second 0.002 0.002 0 0 3.35 3.5
} -body {
    set worst {}
    foreach folder [list $first $second] {
        lassign [post powerup $folder] code output
        regexp -line {^powerup_stress_mv = (\S+)} $output -> stress
        lappend worst $code [expr {abs($stress - 200.0) < 0.01}]
    }
    set worst
} -cleanup {
    file delete -force $first $second
} -result {0 1 0 1}

test powerup-script-stress-within {a follower within its rails gives a stress below zero} -setup {
    set folder [file join [temporaryDirectory] powerup_stress_within]
    powerup_case $folder 0.002 0.002 0 0 0.5 0.5
} -body {
    lassign [post powerup $folder] code output
    regexp -line {^powerup_stress_mv = (\S+)} $output -> stress
    list $code [expr {abs($stress + 2800.0) < 0.01}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test powerup-script-stress-no-netlist {a power-up run without its netlist fails} -setup {
    set folder [file join [temporaryDirectory] powerup_stress_no_netlist]
    powerup_case $folder 0.002 0.002 0 0
    file delete [file join $folder cells.spice]
} -body {
    lassign [post powerup $folder] code output
    list $code [string match "*cells.spice*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test powerup-script-negative {excursions below zero count, and the worse order sets the figure} -body {
    lassign [post powerup [file join $cases powerup_negative]] code output
    set values [figures $output]
    list $code [expr {abs([dict get $values vout_mv_a] - 6.0) < 0.001}] \
        [expr {abs([dict get $values vout_mv_b] - 3.0) < 0.001}] \
        [expr {abs([dict get $values powerup_vout_mv] - 6.0) < 0.001}] \
        [expr {abs([dict get $values powerup_vcmp_mv] - 0.05) < 0.0001}]
} -result {0 1 1 1 1}

# Run a power-up case with the given awake line and return its exit code
# and whether its message matches the pattern
proc awake_case {name awake pattern} {
    set folder [file join [temporaryDirectory] $name]
    powerup_case $folder 0.002 0.002 0 0 0.5 0.5 $awake
    lassign [post powerup $folder] code output
    file delete -force $folder
    list $code [string match $pattern $output]
}

test powerup-script-awake {c drawing 104 uA with vcmp at 1.181 V passes} -body {
    awake_case powerup_awake "awake c 63 0.000104 1.1805 1.1812" "*powerup_vout_mv = *"
} -result {0 1}

test powerup-script-awake-off {c that never turned on voids its sleep figures} -body {
    awake_case powerup_awake_off "awake c 63 1.3e-09 0.0002 0.0004" "*c was not on before vcore fell*"
} -result {1 1}

test powerup-script-awake-comparator {c drawing the 53 uA of comparator-only mode voids the run} -body {
    awake_case powerup_awake_comparator "awake c 63 5.3e-05 1.1805 1.1812" "*less than the 80 uA*"
} -result {1 1}

test powerup-script-awake-vcmp {c on with vcmp 2.2 LSB below code 63 voids the run} -body {
    awake_case powerup_awake_vcmp "awake c 63 0.000104 [expr {60.8 * 1.2 / 64}] 1.1812" "*more than 2 LSB*"
} -result {1 1}

test powerup-script-awake-missing {a power-up log without the awake line fails} -body {
    awake_case powerup_awake_missing {} "*0 awake lines*"
} -result {1 1}

test powerup-script-awake-garbled {an awake line with a garbled current fails} -body {
    awake_case powerup_awake_garbled "awake c 63 0.000104x 1.1805 1.1812" "*not a number*"
} -result {1 1}

test powerup-script-one-order {a power-up log with one supply order fails} -setup {
    set folder [file join [temporaryDirectory] powerup_one]
    file mkdir $folder
    set channel [open [file join $folder cells.spice] w]
    puts $channel ".subckt out_amp inp inn out ib en en_n oe oe_n vdd vss"
    puts $channel "XMO out gate vss vss sg13_hv_nmos w=1u l=1u"
    puts $channel ".ends out_amp"
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "order a 1.1e-05 1.6e-05 2e-05"
    puts $channel "awake c 63 0.000104 1.1805 1.1812"
    close $channel
    set channel [open [file join $folder powerup.txt] w]
    set names {time v(vout_a) v(vcmp_a) v(vdd_a) v(xa.xcore.xout.gate)}
    set rest {0.002 0 3.3 0.5}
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
