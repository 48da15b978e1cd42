# Mode figures from a wake or modes run
#
# Each run line of the log names its kind, its group and what it measures,
# and ends in its edge, its stop and its table:
#   wake GROUP CODE [CASE] EDGE STOP TABLE     vout after en or oe rises
#   turnoff GROUP CODE EDGE STOP TABLE         vout against the pin load's decay
#   kick GROUP NAME EDGE STOP TABLE            vcmp after oe changes
#   settle GROUP FROM TO EDGE STOP TABLE       vcmp after a code step
#   stress GROUP EDGE STOP TABLE               the output follower's terminals
# The worst of each group is printed beside the figure of every line.

source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder modes $argv]

if {[catch {
    set log [measure::run_log $folder]
    set lines {}
    set groups [dict create]
    set tables [dict create]
    set entries 0
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni {wake kick settle turnoff stress}} {
            continue
        }
        incr entries
        set file [lindex $words end]
        if {![dict exists $tables $file]} {
            set table [measure::read_table [file join $folder $file]]
            foreach name {time v(vout) v(vcmp) v(xdut.vtop)} {
                if {![dict exists $table $name]} {
                    error "$file has no column $name"
                }
            }
            dict set tables $file $table
        }
        set table [dict get $tables $file]
        set time [dict get $table time]

        # every kind ends in its edge, its stop and its table
        set edge [measure::number [lindex $words end-2] "edge of '$line'"]
        set stop [measure::number [lindex $words end-1] "stop of '$line'"]

        # vout after en or oe rises, vcmp after oe changes or the code steps
        switch $kind {
            wake {
                lassign [lrange $words 1 2] group code
                set code [expr {int([measure::number $code "code of '$line'"])}]
                switch [llength $words] {
                    6 { set case {} }
                    7 { set case _[lindex $words 3] }
                    default { error "a wake line takes six or seven words: '$line'" }
                }
                set figures [measure::wake $time [dict get $table v(vout)] $edge $stop $code]
                foreach name {settle_us overshoot_mv final_mv} {
                    lappend lines [format "wake_%s%s_%s_%d = %.4g" $group $case $name $code [dict get $figures $name]]
                }
                dict lappend groups wake_${group}_us [dict get $figures settle_us]
                dict lappend groups wake_${group}_overshoot_mv [dict get $figures overshoot_mv]
            }
            kick {
                lassign [lrange $words 1 2] group name
                set kick [measure::kick $time [dict get $table v(vcmp)] $edge $stop]
                lappend lines [format "%s_%s_mv = %.4g" $group $name $kick]
                dict lappend groups ${group}_mv $kick
            }
            turnoff {
                # the pin load alone, 100 kOhm and 10 pF
                lassign [lrange $words 1 2] group code
                set code [expr {int([measure::number $code "code of '$line'"])}]
                set figures [measure::turnoff $time [dict get $table v(vout)] $edge $stop 1e-6]
                set deviation [dict get $figures deviation_mv]
                lappend lines [format "turnoff_%s_mv_%d = %.4g" $group $code $deviation]
                dict lappend groups turnoff_${group}_mv $deviation
            }
            stress {
                # every pair of terminals of every follower device, beyond vdd
                if {[llength $words] != 5} {
                    error "a stress line takes five words: '$line'"
                }
                set group [lindex $words 1]

                # the netlist is read once, at the first stress line
                if {![info exists devices]} {
                    set devices [measure::subckt_devices \
                        [measure::read_file [file join $folder cells.spice]] out_amp]
                    set columns [measure::follower_columns $devices \
                        [dict create inp v(vcmp) inn v(vout) out v(vout) \
                            ib v(xdut.xcore.ib_out) en v(xdut.xcore.en_q) en_n v(xdut.xcore.en_qn) \
                            oe v(xdut.xcore.oe_q) oe_n v(xdut.xcore.oe_qn) vdd v(vdd) vss 0.0] \
                        xdut.xcore.xout]
                }
                lassign [measure::window $time $edge $stop] first last
                set part [dict create]
                dict for {name values} $table {
                    dict set part $name [lrange $values $first $last]
                }
                set worst [measure::stress_beyond $part $devices $columns v(vdd)]
                set beyond [dict get $worst beyond_mv]
                lappend lines [format "stress_%s_mv_%s = %.4g" $group $file $beyond]
                dict lappend groups stress_${group}_mv $beyond

                # where the worst pair lies, for the designer
                set channel [open [file join $folder stress_$file.txt] w]
                puts $channel [format "%s %s %.6g V at %.6g s" [dict get $worst device] \
                    [join [dict get $worst nodes] -] [dict get $worst volts] [dict get $worst time]]
                close $channel
            }
            settle {
                lassign [lrange $words 1 3] group from to
                set from [expr {int([measure::number $from "code of '$line'"])}]
                set to [expr {int([measure::number $to "code of '$line'"])}]
                set figures [measure::step $time [dict get $table v(vcmp)] [dict get $table v(xdut.vtop)] \
                    $edge $stop $from $to]
                set settle [dict get $figures settle_us]
                lappend lines [format "%s_us_%d_%d = %.4g" $group $from $to $settle]
                dict lappend groups ${group}_us $settle
            }
        }
    }
    if {$entries == 0} {
        error "the log names no wake, turnoff, kick, settle or stress run"
    }

    # worst of each group
    dict for {name values} $groups {
        lappend lines [format "%s = %.4g" $name [measure::largest $values]]
    }
} message]} {
    puts stderr "modes: $message"
    exit 1
}
puts [join $lines \n]
