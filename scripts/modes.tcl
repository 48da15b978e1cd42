# Mode figures from a wake or modes run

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
        if {$kind ni {wake kick settle}} {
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
                set figures [measure::wake $time [dict get $table v(vout)] $edge $stop $code]
                foreach name {settle_us overshoot_mv final_mv} {
                    lappend lines [format "wake_%s_%s_%d = %.4g" $group $name $code [dict get $figures $name]]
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
        error "the log names no wake, kick or settle run"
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
