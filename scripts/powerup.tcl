# Power-up figures of a powerup run

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder powerup $argv]

# DAC c draws about 104 uA from vdd when on at code 63, without its bias.
# Comparator-only mode draws about 53 uA, so 80 uA tells the two apart.
set awake_least 80e-6

if {[catch {
    set log [measure::run_log $folder]
    set table [measure::read_table [file join $folder powerup.txt]]
    set time [dict get $table time]
    set lines {}
    set worst [dict create]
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
        set vout [expr {1000.0 * [measure::excursion $time [dict get $table v(vout_$name)] $up $stop]}]

        # vcmp at vss while vdd is up and vcore is not
        set vcmp {}
        if {$on > $up} {
            set vcmp [expr {1000.0 * [measure::excursion $time [dict get $table v(vcmp_$name)] $up $on]}]
        }

        # no two sibling switches conduct together once vdd is up
        set overlap [measure::tree_overlap $table x$name.xcore. v(vdd_$name) $first $last]
        lappend lines [format "vout_mv_%s = %.4g" $name $vout]
        dict lappend worst powerup_vout_mv $vout
        if {$vcmp ne {}} {
            lappend lines [format "vcmp_mv_%s = %.4g" $name $vcmp]
            dict lappend worst powerup_vcmp_mv $vcmp
            incr absent
        }
        lappend lines [format "overlap_%s = %.4g" $name $overlap]
        dict lappend worst powerup_overlap $overlap

        # every pair of terminals of every output follower device, over the
        # whole run, beyond the settled vdd
        set columns [measure::follower_columns $devices \
            [dict create inp v(vcmp_$name) inn v(vout_$name) out v(vout_$name) \
                ib v(x$name.xcore.ib_out) en v(x$name.xcore.en_q) en_n v(x$name.xcore.en_qn) \
                oe v(x$name.xcore.oe_q) oe_n v(x$name.xcore.oe_qn) vdd v(vdd_$name) vss 0.0] \
            x$name.xcore.xout]
        set stress [dict get [measure::stress_beyond $table $devices $columns v(vdd_$name)] beyond_mv]
        lappend lines [format "stress_mv_%s = %.4g" $name $stress]
        dict lappend worst powerup_stress_mv $stress
    }
    if {$orders != 2} {
        error "the log gives $orders supply orders, expected 2"
    }
    if {$absent == 0} {
        error "no supply order holds vcore off while vdd is up"
    }

    # check that the sleeping DAC was on before vcore fell
    set awake 0
    foreach line [split $log \n] {
        if {![regexp {^awake (\w+) (.*)$} $line -> name figures]} {
            continue
        }
        incr awake
        set words [regexp -all -inline {\S+} $figures]
        if {[llength $words] != 4} {
            error "an awake line takes six words: '$line'"
        }
        if {[catch {measure::check_awake {*}$words $awake_least} message]} {
            error "DAC $name was not on before vcore fell, so its sleep figures are void: $message"
        }
    }
    if {$awake != 1} {
        error "the log gives $awake awake lines, expected 1"
    }

    # worst of the two orders
    foreach name {powerup_vout_mv powerup_vcmp_mv powerup_overlap powerup_stress_mv} {
        lappend lines [format "%s = %.4g" $name [measure::largest [dict get $worst $name]]]
    }
} message]} {
    puts stderr "powerup: $message"
    exit 1
}
puts [join $lines \n]
