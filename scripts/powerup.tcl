# Power-up figures of a powerup run

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder powerup $argv]

if {[catch {
    set log [measure::run_log $folder]
    set table [measure::read_table [file join $folder powerup.txt]]
    set time [dict get $table time]
    set lines {}
    set vout_worst 0.0
    set vcmp_worst 0.0
    set overlap_worst 0.0
    set stress_worst {}
    set devices [measure::subckt_devices [measure::read_file [file join $folder cells.spice]] out_amp]
    set orders 0
    set absent 0
    foreach line [split $log \n] {
        if {![regexp {^order (\w+) (\S+) (\S+) (\S+)\s*$} $line -> name up on stop]} {
            continue
        }
        incr orders
        foreach column [list v(vout_$name) v(vcmp_$name) v(vdd_$name)] {
            if {![dict exists $table $column]} {
                error "powerup.txt has no column $column"
            }
        }
        lassign [measure::window $time $up $stop] first last

        # vout at the code-0 level once vdd is up
        lassign [measure::extremes $time [dict get $table v(vout_$name)] $up $stop] low high
        set vout [expr {1000.0 * max(abs($low), abs($high))}]

        # vcmp at vss while vdd is up and vcore is not
        set vcmp {}
        if {$on > $up} {
            lassign [measure::extremes $time [dict get $table v(vcmp_$name)] $up $on] low high
            set vcmp [expr {1000.0 * max(abs($low), abs($high))}]
        }

        # no two sibling switches conduct together once vdd is up
        set overlap [measure::tree_overlap $table x$name.xcore. v(vdd_$name) $first $last]
        lappend lines [format "vout_mv_%s = %.4g" $name $vout]
        if {$vcmp ne {}} {
            lappend lines [format "vcmp_mv_%s = %.4g" $name $vcmp]
            set vcmp_worst [expr {max($vcmp_worst, $vcmp)}]
            incr absent
        }
        lappend lines [format "overlap_%s = %.4g" $name $overlap]

        # every pair of terminals of every output follower device, over the
        # whole run, beyond the settled vdd
        set columns [measure::follower_columns $devices \
            [dict create inp v(vcmp_$name) inn v(vout_$name) out v(vout_$name) \
                ib v(x$name.xcore.ib_out) en v(x$name.xcore.en_q) en_n v(x$name.xcore.en_qn) \
                oe v(x$name.xcore.oe_q) oe_n v(x$name.xcore.oe_qn) vdd v(vdd_$name) vss 0.0] \
            x$name.xcore.xout]
        set stress [dict get [measure::stress_beyond $table $devices $columns v(vdd_$name)] beyond_mv]
        lappend lines [format "stress_mv_%s = %.4g" $name $stress]
        if {$stress_worst eq {} || $stress > $stress_worst} {
            set stress_worst $stress
        }
        set vout_worst [expr {max($vout_worst, $vout)}]
        set overlap_worst [expr {max($overlap_worst, $overlap)}]
    }
    if {$orders != 2} {
        error "the log gives $orders supply orders, expected 2"
    }
    if {$absent == 0} {
        error "no supply order holds vcore off while vdd is up"
    }
} message]} {
    puts stderr "powerup: $message"
    exit 1
}
puts [join $lines \n]
puts [format "powerup_vout_mv = %.4g" $vout_worst]
puts [format "powerup_vcmp_mv = %.4g" $vcmp_worst]
puts [format "powerup_overlap = %.4g" $overlap_worst]
puts [format "powerup_stress_mv = %.4g" $stress_worst]
