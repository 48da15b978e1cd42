# Aitstep measurement procedures

namespace eval measure {
    variable lsb_ideal [expr {1.2 / 64.0}]
}

# Read a run log and fail on any sign of a lost operating point
proc measure::check_log {text} {
    foreach pattern {
        {Transient op}
        {source stepping failed}
        {aborted}
        {Timestep too small}
        {no such vector}
        {Error}
    } {
        if {[string match -nocase "*$pattern*" $text]} {
            error "simulation log reports '$pattern'"
        }
    }
}

proc measure::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::number {word what} {
    if {![string is double -strict $word]} {
        error "$what is not a number: '$word'"
    }
    return [expr {double($word)}]
}

# Collect the lines 'TAG a b c ...' of a log as lists of numbers
proc measure::tagged {text tag} {
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set row {}
        foreach word [lrange $words 1 end] {
            lappend row [number $word "field of '$line'"]
        }
        lappend rows $row
    }
    return $rows
}

# Values of 'level INDEX VALUE' rows, checked to run 0, 1, 2 .. in order
proc measure::levels {rows} {
    set levels {}
    set expected 0
    foreach row $rows {
        lassign $row index value
        if {[llength $row] != 2 || $index != $expected} {
            error "level line for index $index out of order or malformed"
        }
        lappend levels $value
        incr expected
    }
    return $levels
}

# Read a run folder's log and check it
proc measure::run_log {folder} {
    set log [read_file [file join $folder run.log]]
    check_log $log
    return $log
}

# Read a run folder's log, check it, and return it with its 'level' values
proc measure::run_levels {folder} {
    set log [run_log $folder]
    return [list $log [levels [tagged $log level]]]
}

# Endpoint fit over codes 1 to 63
# levels holds vout for codes 0 to 63, in volts.
proc measure::transfer {levels} {
    variable lsb_ideal
    if {[llength $levels] != 64} {
        error "transfer needs 64 levels, got [llength $levels]"
    }
    set first [lindex $levels 1]
    set last [lindex $levels 63]
    set lsb [expr {($last - $first) / 62.0}]
    if {$lsb <= 0.1 * $lsb_ideal} {
        error "transfer is not monotonic rising: fitted LSB $lsb V"
    }

    # INL against the line through codes 1 and 63
    set inl {}
    set inl_max 0.0
    for {set code 1} {$code <= 63} {incr code} {
        set line [expr {$first + ($code - 1) * $lsb}]
        set value [expr {([lindex $levels $code] - $line) / $lsb}]
        lappend inl $value
        if {abs($value) > $inl_max} {
            set inl_max [expr {abs($value)}]
        }
    }

    # DNL of the steps from code 1 to code 63
    set dnl {}
    set dnl_max 0.0
    for {set code 2} {$code <= 63} {incr code} {
        set step [expr {[lindex $levels $code] - [lindex $levels [expr {$code - 1}]]}]
        set value [expr {$step / $lsb - 1.0}]
        lappend dnl $value
        if {abs($value) > $dnl_max} {
            set dnl_max [expr {abs($value)}]
        }
    }

    return [dict create \
        inl_max_lsb $inl_max \
        dnl_max_lsb $dnl_max \
        code0_mv [expr {1000.0 * [lindex $levels 0]}] \
        offset_mid_mv [expr {1000.0 * ([lindex $levels 32] - 0.6)}] \
        lsb_mv [expr {1000.0 * $lsb}] \
        inl $inl \
        dnl $dnl]
}

# Check that every code line sits near the rail its code asks for
# Each row is: code vdd b0 .. b5 bn0 .. bn5 pb0 .. pb5 pbn0 .. pbn5, where b
# is high for a 1, bn for a 0, and the PMOS lines pb and pbn are low then.
proc measure::check_bits {rows} {
    foreach row $rows {
        if {[llength $row] != 26} {
            error "bit row has [llength $row] fields, expected 26"
        }
        set code [expr {int([lindex $row 0])}]
        set vdd [lindex $row 1]
        for {set bit 0} {$bit < 6} {incr bit} {
            set want [expr {($code >> $bit) & 1}]
            set lines [list \
                b$bit [lindex $row [expr {2 + $bit}]] $want \
                bn$bit [lindex $row [expr {8 + $bit}]] [expr {1 - $want}] \
                pb$bit [lindex $row [expr {14 + $bit}]] [expr {1 - $want}] \
                pbn$bit [lindex $row [expr {20 + $bit}]] $want]
            foreach {name value level} $lines {
                set target [expr {$level * $vdd}]
                if {abs($value - $target) > 0.1 * $vdd} {
                    error "code $code: $name is $value V, not within 10 % of $target V"
                }
            }
        }
    }
}

# Check that the mode lines of every code sit on: each row is code, vdd,
# en_q, oe_q, and both must be within 10 % of vdd
proc measure::check_modes {rows} {
    foreach row $rows {
        if {[llength $row] != 4} {
            error "mode row has [llength $row] fields, expected 4"
        }
        lassign $row code vdd en oe
        foreach name {en_q oe_q} value [list $en $oe] {
            if {abs($value - $vdd) > 0.1 * $vdd} {
                error "code [expr {int($code)}]: $name is $value V, not within 10 % of $vdd V"
            }
        }
    }
}

# Largest current of rows 'code current', which must not pass the limit
proc measure::check_hints {rows limit} {
    set largest 0.0
    foreach row $rows {
        if {[llength $row] != 2} {
            error "hint row has [llength $row] fields, expected 2"
        }
        lassign $row code current
        if {abs($current) > $limit} {
            error "code [expr {int($code)}]: hint sources carry $current A, more than $limit A"
        }
        set largest [expr {max($largest, abs($current))}]
    }
    return $largest
}

# Frequency, gain in dB and unwrapped phase in degrees of each point of a
# loop gain given as frequency, real and imaginary part
proc measure::loop_points {rows} {
    set pi [expr {acos(-1.0)}]
    set previous_phase {}
    set points {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "loop gain row has [llength $row] fields, expected 3"
        }
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0.0} {
            error "loop gain is zero at $frequency Hz"
        }
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]

        # unwrap against the previous point
        if {$previous_phase ne {}} {
            while {$phase - $previous_phase > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous_phase < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        set previous_phase $phase
        lappend points [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $points
}

# Phase margin of a loop gain given as frequency, real and imaginary part
proc measure::phase_margin {rows {floor_db 40.0}} {
    if {[llength $rows] < 10} {
        error "loop gain has only [llength $rows] points"
    }
    set points [loop_points $rows]

    # require a positive loop gain above the floor at low frequency
    lassign [lindex $points 0] frequency gain_db phase
    if {abs($phase) >= 90.0} {
        error "loop gain is negative at $frequency Hz (phase $phase deg)"
    }
    if {$gain_db <= $floor_db} {
        error "loop gain is only $gain_db dB at $frequency Hz, floor $floor_db dB"
    }

    # find exactly one unity crossing
    set crossings {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 g0 p0
        lassign [lindex $points $index] f1 g1 p1
        if {($g0 > 0.0) != ($g1 > 0.0)} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set frequency [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            lappend crossings [list $frequency $phase]
        }
    }
    if {[llength $crossings] != 1} {
        error "loop gain crosses unity [llength $crossings] times, expected once"
    }
    lassign [lindex $crossings 0] frequency phase
    return [dict create pm_deg [expr {180.0 + $phase}] ugf_mhz [expr {$frequency / 1e6}] dc_gain_db $gain_db]
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[llength $lines] < 3} {
        error "$path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path line $number has [llength $words] fields, expected [llength $names]"
        }
        foreach name $names word $words {
            dict lappend columns $name [number $word "$path line $number"]
        }
    }
    return $columns
}

# Named columns of a table read by read_table, in the order asked
proc measure::columns {table names} {
    set columns {}
    foreach name $names {
        if {![dict exists $table $name]} {
            error "the table has no column $name"
        }
        lappend columns [dict get $table $name]
    }
    return $columns
}

# Index range of the samples in the window from start to stop
proc measure::window {time start stop} {
    set first -1
    set last -1
    set index 0
    foreach t $time {
        if {$t >= $start && $first < 0} {
            set first $index
        }
        if {$t <= $stop} {
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last <= $first} {
        error "no samples between $start and $stop s"
    }
    return [list $first $last]
}

# Value of a signal just before a time
proc measure::before {time signal at} {
    set value {}
    foreach t $time v $signal {
        if {$t >= $at} {
            break
        }
        set value $v
    }
    if {$value eq {}} {
        error "no sample before $at s"
    }
    return $value
}

# First time after start at which a signal crosses a level in the given direction
proc measure::first_crossing {time signal start stop level direction} {
    lassign [window $time $start $stop] first last
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set v0 [lindex $signal [expr {$index - 1}]]
        set v1 [lindex $signal $index]
        if {($direction > 0 && $v0 < $level && $v1 >= $level)
                || ($direction < 0 && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $time [expr {$index - 1}]]
            set t1 [lindex $time $index]
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    error "signal never crosses $level between $start and $stop s"
}

# Time after start at which a signal last leaves a band around a level
proc measure::last_exit {time signal start stop level band} {
    lassign [window $time $start $stop] first last
    set exit $start
    for {set index $first} {$index <= $last} {incr index} {
        set distance [expr {abs([lindex $signal $index] - $level)}]
        if {$distance > $band} {
            if {$index == $last} {
                error "signal is outside the band at the end of the window"
            }
            set t0 [lindex $time $index]
            set t1 [lindex $time [expr {$index + 1}]]
            set e1 [expr {abs([lindex $signal [expr {$index + 1}]] - $level)}]
            if {$e1 < $band} {
                set exit [expr {$t0 + ($distance - $band) / ($distance - $e1) * ($t1 - $t0)}]
            } else {
                set exit $t1
            }
        }
    }
    return $exit
}

# Largest and smallest values of a signal in a window
proc measure::extremes {time signal start stop} {
    lassign [window $time $start $stop] first last
    set values [lrange $signal $first $last]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Largest distance of a signal from zero in a window, either side
proc measure::excursion {time signal start stop} {
    lassign [extremes $time $signal $start $stop] low high
    return [expr {max(abs($low), abs($high))}]
}

# Check that a DAC was on at its code: it drew at least the given supply
# current (A), and vcmp stayed within 2 LSB of the code's ideal level
proc measure::check_awake {code current low high least} {
    variable lsb_ideal
    set code [expr {int([number $code "code"])}]
    foreach {value what} [list $current "supply current" $low "lowest vcmp" $high "highest vcmp"] {
        number $value $what
    }
    set target [expr {$code * $lsb_ideal}]
    if {$current < $least} {
        error [format "the DAC drew %.4g uA at code %d, less than the %.4g uA of a DAC that is on" \
            [expr {1e6 * $current}] $code [expr {1e6 * $least}]]
    }
    foreach value [list $low $high] {
        if {abs($value - $target) > 2.0 * $lsb_ideal} {
            error [format "vcmp reached %.4g V at code %d, more than 2 LSB from %.4g V" $value $code $target]
        }
    }
}

# Distance of a level from code k's ideal k/64 of 1.2 V, in ideal LSB
proc measure::code_error_lsb {level code} {
    variable lsb_ideal
    return [expr {($level - $code * $lsb_ideal) / $lsb_ideal}]
}

# Largest excursion of a signal beyond both its level before the edge and
# its level at the stop time, zero when it stays between them
proc measure::glitch {time signal edge stop} {
    set start_level [before $time $signal $edge]
    set end_level [lindex $signal [lindex [window $time $edge $stop] 1]]
    lassign [extremes $time $signal $edge $stop] low high
    set upper [expr {max($start_level, $end_level)}]
    set lower [expr {min($start_level, $end_level)}]
    return [expr {max(0.0, $high - $upper, $lower - $low)}]
}

# Figures of one code step of vout, with vtop beside it
# The step runs from its edge to the stop time, from code 'from' to code 'to'.
proc measure::step {time vout vtop edge stop from to} {
    variable lsb_ideal
    set target [expr {$to * $lsb_ideal}]
    set start_level [before $time $vout $edge]
    set end_level [lindex $vout [lindex [window $time $edge $stop] 1]]
    if {abs($end_level - $target) > 4.0 * $lsb_ideal} {
        error "vout ends at $end_level V, more than 4 LSB from $target V"
    }
    set direction [expr {$to > $from ? 1 : -1}]
    set swing [expr {$target - $start_level}]

    # settling to half an LSB of the ideal level
    set settle [expr {[last_exit $time $vout $edge $stop $target [expr {0.5 * $lsb_ideal}]] - $edge}]

    # first move by one LSB, or by half a smaller step
    set move [expr {min($lsb_ideal, 0.5 * abs($end_level - $start_level))}]
    set moved [first_crossing $time $vout $edge $stop \
        [expr {$start_level + $direction * $move}] $direction]

    # 20 to 80 % slew of steps of 8 LSB and more, none for smaller ones
    set slew {}
    if {abs($swing) >= 8.0 * $lsb_ideal} {
        set t20 [first_crossing $time $vout $edge $stop \
            [expr {$start_level + 0.2 * $swing}] $direction]
        set t80 [first_crossing $time $vout $edge $stop \
            [expr {$start_level + 0.8 * $swing}] $direction]
        set slew [expr {abs(0.6 * $swing) / ($t80 - $t20) / 1e6}]
    }

    # reference dip and its recovery to 2 mV
    set vtop_level [before $time $vtop $edge]
    lassign [extremes $time $vtop $edge $stop] vtop_low vtop_high
    set dip [expr {$vtop_level - $vtop_low}]
    set vtop_back [expr {[last_exit $time $vtop $edge $stop $vtop_level 0.002] - $edge}]

    # excursion of vout beyond both end levels, and beyond the final level
    # in the direction of the step
    set glitch [glitch $time $vout $edge $stop]
    lassign [extremes $time $vout $edge $stop] low high
    if {$direction > 0} {
        set overshoot [expr {max(0.0, $high - $end_level)}]
    } else {
        set overshoot [expr {max(0.0, $end_level - $low)}]
    }

    set figures [dict create \
        settle_us [expr {$settle * 1e6}] \
        delay_ns [expr {($moved - $edge) * 1e9}] \
        vtop_dip_mv [expr {1000.0 * $dip}] \
        vtop_recover_us [expr {$vtop_back * 1e6}] \
        glitch_mv [expr {1000.0 * $glitch}] \
        overshoot_mv [expr {1000.0 * $overshoot}]]
    if {$slew ne {}} {
        dict set figures slew_v_per_us $slew
    }
    return $figures
}

# Figures of a wake from power-down or from high impedance
# The final level is the settled end of the window, and it must lie within
# 4 LSB of the ideal level of the code.
proc measure::wake {time signal edge stop code} {
    variable lsb_ideal
    set target [expr {$code * $lsb_ideal}]
    set start_level [before $time $signal $edge]
    set final [settled_level $time $signal $edge $stop [expr {max($lsb_ideal, abs($target - $start_level))}]]
    if {abs($final - $target) > 4.0 * $lsb_ideal} {
        error "the signal settles at $final V, more than 4 LSB from $target V"
    }
    set settle [expr {[last_exit $time $signal $edge $stop $final [expr {0.5 * $lsb_ideal}]] - $edge}]
    lassign [extremes $time $signal $edge $stop] low high
    if {$final >= $start_level} {
        set overshoot [expr {max(0.0, $high - $final)}]
    } else {
        set overshoot [expr {max(0.0, $final - $low)}]
    }
    return [dict create settle_us [expr {$settle * 1e6}] overshoot_mv [expr {1000.0 * $overshoot}] \
        final_mv [expr {1000.0 * $final}]]
}

# Largest move of a signal away from its level before an edge, in mV
proc measure::kick {time signal edge stop} {
    set level [before $time $signal $edge]
    lassign [extremes $time $signal $edge $stop] low high
    return [expr {1000.0 * max($high - $level, $level - $low)}]
}

# Deviation of a released pin from the decay of its load alone
# The reference falls from the last sample before the edge with the load's
# time constant tau. Figures are the signal less the reference, in mV.
proc measure::turnoff {time signal edge stop tau} {
    if {[llength $time] != [llength $signal]} {
        error "time has [llength $time] samples, the signal [llength $signal]"
    }
    if {[number $tau "time constant"] <= 0.0} {
        error "time constant $tau s is not positive"
    }
    if {$stop <= $edge} {
        error "stop at $stop s is not after the edge at $edge s"
    }
    set start_level [before $time $signal $edge]
    lassign [window $time $edge $stop] first last

    # excess over the reference
    set excess {}
    foreach t [lrange $time $first $last] value [lrange $signal $first $last] {
        lappend excess [expr {$value - $start_level * exp(-($t - $edge) / $tau)}]
    }
    set high [tcl::mathfunc::max {*}$excess]
    set low [tcl::mathfunc::min {*}$excess]
    return [dict create deviation_mv [expr {1000.0 * max($high, -$low)}] \
        high_mv [expr {1000.0 * $high}] low_mv [expr {1000.0 * $low}]]
}

# Largest of a list of figures
proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "no figure to pick from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Largest share of vdd by which two sibling switches conduct together
# A switch conducts as far as its NMOS gate rises or its PMOS gate falls,
# so its share is the larger of n/vdd and 1 - p/vdd. Each side is a list of
# NMOS gate and PMOS gate samples; a side without PMOS gives vdd there.
# vdd is one value, or a list with a sample for each gate sample.
proc measure::sibling_overlap {vdd a_n a_p b_n b_p} {
    if {[llength $vdd] == 1} {
        set vdd [lrepeat [llength $a_n] $vdd]
    }
    set worst 0.0
    foreach supply $vdd an $a_n ap $a_p bn $b_n bp $b_p {
        set a [expr {max($an / $supply, 1.0 - $ap / $supply)}]
        set b [expr {max($bn / $supply, 1.0 - $bp / $supply)}]
        set worst [expr {max($worst, min($a, $b))}]
    }
    return $worst
}

# Largest sibling overlap of the tree's six levels in a table of gate
# signals, whose columns are v(PREFIXb0) .. v(PREFIXpbn5) and the supply,
# over the samples from index first to last.
# On each level side a is selected by bn and side b by b. Every side that
# carries upper taps is a transmission gate whose PMOS takes pbn on side a
# and pb on side b, except side a of level 5, which is an NMOS switch alone.
proc measure::tree_overlap {table prefix {supply_column v(vdd)} {first 0} {last end}} {
    set columns [list $supply_column]
    for {set level 0} {$level < 6} {incr level} {
        foreach line {b bn pb pbn} {
            lappend columns "v(${prefix}$line$level)"
        }
    }
    foreach name $columns {
        if {![dict exists $table $name]} {
            error "the table has no column $name"
        }
    }
    set supply [lrange [dict get $table $supply_column] $first $last]
    set worst 0.0
    for {set level 0} {$level < 6} {incr level} {
        foreach line {b bn pb pbn} {
            set $line [lrange [dict get $table "v(${prefix}$line$level)"] $first $last]
        }
        set a_pmos [expr {$level == 5 ? $supply : $pbn}]
        set worst [expr {max($worst, [sibling_overlap $supply $bn $a_pmos $b $pb])}]
    }
    return $worst
}

# Read an ngspice wrdata table of one complex vector: frequency, real, imaginary
proc measure::read_loop {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[llength $lines] < 2} {
        error "$path holds no data"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "$path line $number has [llength $words] fields, expected 3"
        }
        set row {}
        foreach word $words {
            lappend row [number $word "$path line $number"]
        }
        lappend rows $row
    }
    return $rows
}

# Folder of a run: the first argument, else the sign-off run folder
proc measure::run_folder {script argv} {
    set folder [lindex $argv 0]
    if {$folder ne {}} {
        return $folder
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$script: no folder given and SIGNOFF_DIR is not set"
        exit 1
    }
    return $::env(SIGNOFF_DIR)
}

# Read a link report of lines 'link TAP LENGTH WIDTH SQUARES CORNERS CUTS'
# in tap order t1 to t63
proc measure::read_links {text} {
    set links {}
    set expected 1
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "link"} {
            continue
        }
        if {[llength $words] != 7} {
            error "link line has [llength $words] fields, expected 7: '$line'"
        }
        lassign $words - name length width squares corners cuts
        if {$name ne "t$expected"} {
            error "link $name out of order, expected t$expected"
        }
        foreach {value what} [list $length length $width width $squares squares $corners corners $cuts cuts] {
            number $value "$what of link $name"
        }
        if {$cuts <= 0 || $corners < 0} {
            error "link $name has $corners corners of $cuts cuts"
        }
        lappend links [list $squares $corners $cuts]
        incr expected
    }
    if {[llength $links] != 63} {
        error "the report gives [llength $links] links, expected 63"
    }
    return $links
}

# Largest tap error that the link resistances cause, endpoint fit
# Units and links alternate from vss: unit 1, link t1, unit 2 .. unit 64.
# Each tap is read at the middle of its link.
proc measure::link_error {links unit_ohm sheet_ohm cut_ohm} {
    set position 0.0
    set taps [list 0.0]
    foreach link $links {
        lassign $link squares corners cuts
        set ohm [expr {$squares * $sheet_ohm + $corners * $cut_ohm / $cuts}]
        set position [expr {$position + $unit_ohm}]
        lappend taps [expr {$position + $ohm / 2.0}]
        set position [expr {$position + $ohm}]
    }
    set total [expr {$position + $unit_ohm}]
    set levels {}
    foreach tap $taps {
        lappend levels [expr {1.2 * $tap / $total}]
    }
    return [dict get [transfer $levels] inl_max_lsb]
}

# Check that a netlist's string64 is one chain of rppd units from vss
# through t1 to t63 to top, one unit between each pair of neighbours.
# Units with both ends on vss are dummies. Returns the number of units.
proc measure::check_chain {text} {
    set inside 0
    set units {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq "string64"} {
            set inside 1
            continue
        }
        if {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [lsearch -exact $words rppd] != 4} {
            continue
        }
        lassign $words - first second
        if {$first eq "vss" && $second eq "vss"} {
            continue
        }
        lappend units [lsort [list $first $second]]
    }
    if {[llength $units] != 64} {
        error "the string has [llength $units] units, expected 64"
    }
    set nodes [list vss]
    for {set tap 1} {$tap < 64} {incr tap} {
        lappend nodes t$tap
    }
    lappend nodes top
    for {set index 0} {$index < 64} {incr index} {
        set pair [lsort [lrange $nodes $index [expr {$index + 1}]]]
        set found [llength [lsearch -all -exact $units $pair]]
        if {$found != 1} {
            error "$found units join [join $pair { and }], expected 1"
        }
    }
    return [llength $units]
}

# Device instances of one subcircuit of a netlist, as pairs of name and nodes
# A resistor's third node is its body, which is left out.
proc measure::subckt_devices {text cell} {
    set terminals {sg13_hv_nmos 4 sg13_hv_pmos 4 cap_cmim 2 rppd 3 rhigh 3 rsil 3 cparasitic 2}

    # join continuations, drop comments
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # instances between .subckt and .ends
    set found 0
    set ended 0
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$found} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set found 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set ended 1
            break
        }
        if {[string index $keyword 0] ne "x"} {
            continue
        }

        # nodes up to the model
        set model {}
        for {set index 1} {$index < [llength $words]} {incr index} {
            set word [string tolower [lindex $words $index]]
            if {[dict exists $terminals $word]} {
                set model $word
                break
            }
        }
        if {$model eq {}} {
            error "no known device model in '$line'"
        }
        set nodes [lrange $words 1 [expr {$index - 1}]]
        if {[llength $nodes] != [dict get $terminals $model]} {
            error "$model takes [dict get $terminals $model] nodes, '$line' gives [llength $nodes]"
        }
        if {$model in {rppd rhigh rsil}} {
            set nodes [lrange $nodes 0 1]
        }
        lappend devices [list [lindex $words 0] $nodes]
    }
    if {!$found} {
        error "the netlist has no subcircuit $cell"
    }
    if {!$ended} {
        error "subcircuit $cell has no .ends"
    }
    return $devices
}

# Largest difference of two signals, with the index where it is
proc measure::largest_difference {first second} {
    set worst -1.0
    set at 0
    set index 0
    foreach a $first b $second {
        if {abs($a - $b) > $worst} {
            set worst [expr {abs($a - $b)}]
            set at $index
        }
        incr index
    }
    return [list $worst $at]
}

# Largest voltage across two terminals of any device over a table
# columns maps each node to a table column, or to a number for a fixed node.
proc measure::terminal_stress {table devices columns} {
    if {![dict exists $table time]} {
        error "the table has no column time"
    }
    set time [dict get $table time]
    if {[llength $time] == 0} {
        error "the table has no samples"
    }

    # samples of each node
    set samples [dict create]
    foreach device $devices {
        lassign $device name nodes
        foreach node $nodes {
            if {[dict exists $samples $node]} {
                continue
            }
            if {![dict exists $columns $node]} {
                error "node $node of $name has no column"
            }
            set column [dict get $columns $node]
            if {[string is double -strict $column]} {
                dict set samples $node [lrepeat [llength $time] $column]
            } elseif {![dict exists $table $column]} {
                error "the table has no column $column for node $node"
            } elseif {[llength [dict get $table $column]] != [llength $time]} {
                error "column $column has [llength [dict get $table $column]] samples, time [llength $time]"
            } else {
                dict set samples $node [dict get $table $column]
            }
        }
    }

    # worst pair of terminals
    # Pairs recur on many devices, so each is worked out once.
    set worst [dict create volts -1.0]
    set pairs [dict create]
    foreach device $devices {
        lassign $device name nodes
        for {set i 0} {$i < [llength $nodes] - 1} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $nodes]} {incr j} {
                set pair [list [lindex $nodes $i] [lindex $nodes $j]]
                if {![dict exists $pairs $pair]} {
                    dict set pairs $pair [largest_difference \
                        [dict get $samples [lindex $pair 0]] [dict get $samples [lindex $pair 1]]]
                }
                lassign [dict get $pairs $pair] volts index
                if {$volts > [dict get $worst volts]} {
                    set worst [dict create volts $volts device $name nodes $pair time [lindex $time $index]]
                }
            }
        }
    }
    if {![dict exists $worst device]} {
        error "no device with two terminals"
    }
    return $worst
}

# Table columns of every node of the output follower's devices
# ports maps the follower's ports to columns or fixed numbers; every other
# node is an internal one, read as v(PREFIX.NODE).
proc measure::follower_columns {devices ports prefix} {
    set columns $ports
    foreach device $devices {
        foreach node [lindex $device 1] {
            if {![dict exists $columns $node]} {
                dict set columns $node v($prefix.$node)
            }
        }
    }
    return $columns
}

# Largest voltage across two terminals of any device beyond the highest
# sample of the supply column, in mV, with the worst pair
proc measure::stress_beyond {table devices columns supply} {
    if {![dict exists $table $supply]} {
        error "the table has no column $supply"
    }
    set worst [terminal_stress $table $devices $columns]
    set top [tcl::mathfunc::max {*}[dict get $table $supply]]
    dict set worst beyond_mv [expr {1000.0 * ([dict get $worst volts] - $top)}]
    return $worst
}

# Values of one row in a signoff values.csv, as pairs of place and value
proc measure::sample_values {text row} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "not a values table: '[lindex $lines 0]'"
    }
    set samples {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "values line has [llength $fields] fields: '$line'"
        }
        if {[lindex $fields 0] eq $row} {
            lappend samples [list [lindex $fields 1] [number [lindex $fields 2] "value of '$line'"]]
        }
    }
    return $samples
}

# Mean, sample standard deviation and the value farthest from zero
proc measure::statistics {samples} {
    if {[llength $samples] < 2} {
        error "statistics need at least 2 samples"
    }
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + [lindex $sample 1]}]
    }
    set mean [expr {$sum / [llength $samples]}]
    set squares 0.0
    set worst 0.0
    set where {}
    foreach sample $samples {
        lassign $sample place value
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {$where eq {} || abs($value) > abs($worst)} {
            set worst $value
            set where $place
        }
    }
    set sigma [expr {sqrt($squares / ([llength $samples] - 1))}]
    return [dict create mean $mean sigma $sigma worst $worst where $where]
}

# Settled level of a signal at the end of a window
# The last tenth of the window must move by less than 1 % of the step.
proc measure::settled_level {time signal start stop step} {
    lassign [window $time $start $stop] first last
    set tail [expr {[lindex $time $last] - 0.1 * ([lindex $time $last] - [lindex $time $first])}]
    lassign [extremes $time $signal $tail [lindex $time $last]] low high
    if {$high - $low > 0.01 * abs($step)} {
        error "signal still moves by [expr {$high - $low}] V at the end of the window"
    }
    return [lindex $signal $last]
}

# Start level, settled final level, swing and direction of a step
proc measure::step_ends {time signal edge stop} {
    set start_level [before $time $signal $edge]
    set swing [expr {[lindex $signal [lindex [window $time $edge $stop] 1]] - $start_level}]
    if {$swing == 0.0} {
        error "the signal does not move after the edge"
    }
    set final [settled_level $time $signal $edge $stop $swing]
    set swing [expr {$final - $start_level}]
    return [list $start_level $final $swing [expr {$swing > 0 ? 1 : -1}]]
}

# Time constant and dead time of a small step
# An exponential is laid through the points where nine tenths and one half
# of the step remain. That part of a one-LSB step decides when it enters the
# half-LSB band, and the slow tails near code 0 do not.
proc measure::exponential {time signal edge stop} {
    lassign [step_ends $time $signal $edge $stop] start_level final swing direction
    set t90 [first_crossing $time $signal $edge $stop [expr {$final - 0.9 * $swing}] $direction]
    set t50 [first_crossing $time $signal $edge $stop [expr {$final - 0.5 * $swing}] $direction]
    set tau [expr {($t50 - $t90) / log(0.9 / 0.5)}]
    set lag [expr {max(0.0, $t90 - $edge - $tau * log(1.0 / 0.9))}]
    return [dict create tau $tau lag $lag start $start_level final $final]
}

# Slew rate and dead time of a large step, from its 20 % and 80 % points
proc measure::slew {time signal edge stop} {
    lassign [step_ends $time $signal $edge $stop] start_level final swing direction
    set t20 [first_crossing $time $signal $edge $stop [expr {$start_level + 0.2 * $swing}] $direction]
    set t80 [first_crossing $time $signal $edge $stop [expr {$start_level + 0.8 * $swing}] $direction]
    set rate [expr {0.6 * abs($swing) / ($t80 - $t20)}]
    set lag [expr {max(0.0, $t20 - $edge - 0.2 * abs($swing) / $rate)}]
    return [dict create slew $rate lag $lag start $start_level final $final]
}

# Write FOLDER/run.sp from a deck, with header lines after its title, and run
# ngspice there with the kit's .spiceinit. Includes of the blocks in drop are
# left out, since the header supplies them, and relative includes that exist
# beside the deck are resolved against its folder. Files are copied into the
# folder first. Returns the run's log, unchecked.
proc measure::run_spice {deck folder header {drop {}} {files {}}} {
    set deck_folder [file dirname [file normalize $deck]]
    set lines [split [read_file $deck] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            if {[file rootname [file tail $path]] in $drop} {
                continue
            }
            if {[file pathtype $path] eq "relative" && [file exists [file join $deck_folder $path]]} {
                set line ".include [file normalize [file join $deck_folder $path]]"
            }
        }
        lappend body $line
    }

    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat [list [lindex $lines 0]] $header $body] \n]
    close $channel
    foreach file $files {
        file copy -force $file $folder
    }
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] \
        [file join $folder .spiceinit]

    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message"
    }
    return [read_file [file join $folder run.log]]
}

