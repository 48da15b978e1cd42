# Measurement procedure tests

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

set lsb [expr {1.2 / 64.0}]
set pi [expr {acos(-1.0)}]

# Build 64 ideal levels with a parabolic bow of the given peak in LSB
proc bowed {peak} {
    global lsb
    set levels {}
    for {set code 0} {$code < 64} {incr code} {
        set shape [expr {$code >= 1 ? 4.0 * ($code - 1) * (63 - $code) / (62.0 * 62.0) : 0.0}]
        lappend levels [expr {($code + $peak * $shape) * $lsb}]
    }
    return $levels
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# transfer

test transfer-bow-positive {INL of a curve bowed up by 0.3 LSB} -body {
    near [dict get [measure::transfer [bowed 0.3]] inl_max_lsb] 0.3 0.005
} -result 1

test transfer-bow-negative {INL of a curve bowed down by 0.8 LSB is its size} -body {
    near [dict get [measure::transfer [bowed -0.8]] inl_max_lsb] 0.8 0.01
} -result 1

test transfer-worst-both-orders {largest INL is picked whatever its sign and place} -body {
    set levels [bowed 0.0]
    lset levels 10 [expr {[lindex $levels 10] + 0.2 * $lsb}]
    lset levels 50 [expr {[lindex $levels 50] - 0.4 * $lsb}]
    set first [dict get [measure::transfer $levels] inl_max_lsb]
    set levels [bowed 0.0]
    lset levels 10 [expr {[lindex $levels 10] - 0.4 * $lsb}]
    lset levels 50 [expr {[lindex $levels 50] + 0.2 * $lsb}]
    set second [dict get [measure::transfer $levels] inl_max_lsb]
    list [near $first 0.4 0.01] [near $second 0.4 0.01]
} -result {1 1}

test transfer-dnl {one step of 1.5 LSB gives DNL 0.5} -body {
    set levels [bowed 0.0]
    for {set code 20} {$code < 64} {incr code} {
        lset levels $code [expr {[lindex $levels $code] + 0.5 * $lsb}]
    }
    # the endpoint line absorbs part of the step, so compare with its own LSB
    set figures [measure::transfer $levels]
    set fitted [expr {[dict get $figures lsb_mv] / 1000.0}]
    near [dict get $figures dnl_max_lsb] [expr {1.5 * $lsb / $fitted - 1.0}] 1e-6
} -result 1

test transfer-signs {code-0 output and mid-code offset keep their signs} -body {
    set levels [bowed 0.0]
    lset levels 0 0.002
    lset levels 32 [expr {0.6 - 0.003}]
    set figures [measure::transfer $levels]
    list [format %.3f [dict get $figures code0_mv]] [format %.3f [dict get $figures offset_mid_mv]]
} -result {2.000 -3.000}

test transfer-short {63 levels are refused} -body {
    measure::transfer [lrange [bowed 0.0] 0 62]
} -returnCodes error -match glob -result {*64 levels*}

test transfer-stuck {a transfer that does not rise is refused} -body {
    measure::transfer [lrepeat 64 0.0]
} -returnCodes error -match glob -result {*not monotonic*}

# log and tagged lines

test log-transient-op {a transient operating point voids the run} -body {
    measure::check_log "Note: Transient op started\nlevel 0 0.1"
} -returnCodes error -match glob -result {*Transient op*}

test log-aborted {an aborted analysis voids the run} -body {
    measure::check_log "op simulation(s) aborted"
} -returnCodes error -match glob -result {*aborted*}

test log-clean {a clean log passes} -body {
    measure::check_log "Note: Dynamic gmin stepping completed\nlevel 0 0.1"
} -result {}

test tagged-garbled {a garbled field is refused} -body {
    measure::tagged "level 0 0.1\nlevel 1 nan(x)" level
} -returnCodes error -match glob -result {*not a number*}

# bits

proc bit_row {code vdd} {
    set row [list $code $vdd]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend row [expr {(($code >> $bit) & 1) * $vdd}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend row [expr {(1 - (($code >> $bit) & 1)) * $vdd}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend row [expr {(1 - (($code >> $bit) & 1)) * $vdd}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend row [expr {(($code >> $bit) & 1) * $vdd}]
    }
    return $row
}

test bits-good {bits in the sense of their code pass} -body {
    measure::check_bits [list [bit_row 0 3.3] [bit_row 37 3.3] [bit_row 63 3.0]]
} -result {}

test bits-stuck {a bit stuck halfway voids the run} -body {
    set row [bit_row 37 3.3]
    lset row 4 1.6
    measure::check_bits [list $row]
} -returnCodes error -match glob -result {*b2*}

test bits-inverted {a complement in the wrong sense voids the run} -body {
    set row [bit_row 5 3.3]
    lset row 8 3.3
    measure::check_bits [list $row]
} -returnCodes error -match glob -result {*bn0*}

test bits-pmos-line {a PMOS line high where its code asks for low voids the run} -body {
    set row [bit_row 5 3.3]
    lset row 14 3.3
    measure::check_bits [list $row]
} -returnCodes error -match glob -result {*pb0*}

test bits-short-row {a row of the first circuit's 14 fields is refused} -body {
    measure::check_bits [list [lrange [bit_row 5 3.3] 0 13]]
} -returnCodes error -match glob -result {*expected 26*}

test modes-on {en_q and oe_q near vdd pass} -body {
    measure::check_modes {{0 3.3 3.29 3.3} {63 3.0 3.0 2.98}}
} -result {}

test modes-oe-low {oe_q low voids the run} -body {
    measure::check_modes {{0 3.3 3.3 3.3} {12 3.3 3.3 0.2}}
} -returnCodes error -match glob -result {code 12: oe_q*}

test modes-en-halfway {en_q halfway voids the run} -body {
    measure::check_modes {{40 3.6 1.8 3.6}}
} -returnCodes error -match glob -result {code 40: en_q*}

test modes-short-row {a mode row without oe_q is refused} -body {
    measure::check_modes {{0 3.3 3.3}}
} -returnCodes error -match glob -result {*expected 4*}

test hints-largest-both-orders {the largest hint current is picked whatever its place and sign} -body {
    list [measure::check_hints {{0 1e-13} {1 -4e-13} {2 2e-13}} 1e-12] \
        [measure::check_hints {{0 -4e-13} {1 1e-13} {2 2e-13}} 1e-12]
} -result {4e-13 4e-13}

test hints-over-limit {a hint carrying 3 pA voids the run, also when negative} -body {
    measure::check_hints {{0 0} {5 -3e-12}} 1e-12
} -returnCodes error -match glob -result {code 5: hint sources carry*}

test hints-garbled {a hint row without its current is refused} -body {
    measure::check_hints {{0}} 1e-12
} -returnCodes error -match glob -result {*expected 2*}

# wake, kick, excursion and largest

# Samples of a piecewise linear signal through the given time and value pairs
proc linear {points step stop} {
    set time {}
    set signal {}
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        set value [lindex $points 1]
        foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
            if {$t1 eq {}} {
                break
            }
            if {$t >= $t0 && $t <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        if {$t > [lindex $points end-1]} {
            set value [lindex $points end]
        }
        lappend time $t
        lappend signal $value
    }
    return [list $time $signal]
}

test wake-exponential {a first-order wake to code 63 settles at tau ln(126)} -body {
    set final [expr {63 * $lsb}]
    set time {}
    set signal {}
    for {set index 0} {$index <= 6000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend time $t
        lappend signal [expr {$t <= 0.5e-6 ? 0.0 : $final * (1.0 - exp(-($t - 0.5e-6) / 100e-9))}]
    }
    set figures [measure::wake $time $signal 0.5e-6 6e-6 63]
    list [near [dict get $figures settle_us] [expr {0.1 * log(126.0)}] 0.002] \
        [near [dict get $figures overshoot_mv] 0.0 1e-6]
} -result {1 1}

test wake-overshoot-rising {a rise that passes its final level by 30 mV} -body {
    set final [expr {63 * $lsb}]
    lassign [linear [list 0 0 1e-6 0 2e-6 [expr {$final + 0.03}] 3e-6 $final 6e-6 $final] 1e-9 6e-6] time signal
    set figures [measure::wake $time $signal 1e-6 6e-6 63]
    list [near [dict get $figures overshoot_mv] 30.0 0.01] \
        [near [dict get $figures settle_us] [expr {1.0 + (0.03 - 0.5 * $lsb) / 0.03}] 0.002]
} -result {1 1}

test wake-overshoot-falling {a fall to code 1 that passes below its final level by 12 mV} -body {
    set final $lsb
    lassign [linear [list 0 0.1 1e-6 0.1 2e-6 [expr {$final - 0.012}] 3e-6 $final 6e-6 $final] 1e-9 6e-6] time signal
    near [dict get [measure::wake $time $signal 1e-6 6e-6 1] overshoot_mv] 12.0 0.01
} -result 1

test wake-wrong-level {a wake that ends 10 LSB from its code voids the run} -body {
    lassign [linear [list 0 0 1e-6 0 2e-6 [expr {53 * $lsb}] 6e-6 [expr {53 * $lsb}]] 1e-9 6e-6] time signal
    measure::wake $time $signal 1e-6 6e-6 63
} -returnCodes error -match glob -result {*more than 4 LSB*}

test wake-guard-inside {a wake that ends 3.9 LSB from its code on either side is measured} -body {
    set result {}
    foreach final [list [expr {59.1 * $lsb}] [expr {66.9 * $lsb}]] {
        lassign [linear [list 0 0 1e-6 0 2e-6 $final 6e-6 $final] 1e-9 6e-6] time signal
        lappend result [near [dict get [measure::wake $time $signal 1e-6 6e-6 63] final_mv] [expr {1000.0 * $final}] 1e-6]
    }
    set result
} -result {1 1}

test wake-guard-outside-low {a wake that ends 4.1 LSB below its code voids the run} -body {
    lassign [linear [list 0 0 1e-6 0 2e-6 [expr {58.9 * $lsb}] 6e-6 [expr {58.9 * $lsb}]] 1e-9 6e-6] time signal
    measure::wake $time $signal 1e-6 6e-6 63
} -returnCodes error -match glob -result {*more than 4 LSB*}

test wake-guard-outside-high {a wake that ends 4.1 LSB above its code voids the run} -body {
    lassign [linear [list 0 0 1e-6 0 2e-6 [expr {5.1 * $lsb}] 6e-6 [expr {5.1 * $lsb}]] 1e-9 6e-6] time signal
    measure::wake $time $signal 1e-6 6e-6 1
} -returnCodes error -match glob -result {*more than 4 LSB*}

test wake-unsettled {a wake still moving at the end of its window fails} -body {
    lassign [linear [list 0 0 1e-6 0 6e-6 [expr {63 * $lsb}]] 1e-9 6e-6] time signal
    measure::wake $time $signal 1e-6 6e-6 63
} -returnCodes error -match glob -result {*still moves*}

test kick-both-orders {the larger of a dip and a bump is the kick, whichever it is and comes first} -body {
    lassign [linear {0 0.6 1e-6 0.6 1.1e-6 0.595 1.2e-6 0.6 1.3e-6 0.603 1.4e-6 0.6 3e-6 0.6} 1e-9 3e-6] time first
    lassign [linear {0 0.6 1e-6 0.6 1.1e-6 0.597 1.2e-6 0.6 1.3e-6 0.605 1.4e-6 0.6 3e-6 0.6} 1e-9 3e-6] time second
    list [near [measure::kick $time $first 1e-6 3e-6] 5.0 0.001] [near [measure::kick $time $second 1e-6 3e-6] 5.0 0.001]
} -result {1 1}

test kick-level-before-edge {the kick is taken from the level before the edge} -body {
    lassign [linear {0 0.3 1e-6 0.3 1.5e-6 0.31 3e-6 0.31} 1e-9 3e-6] time signal
    near [measure::kick $time $signal 1e-6 3e-6] 10.0 0.001
} -result 1

test excursion-both-sides {the farther side from zero is the excursion, whichever it is and comes first} -body {
    lassign [linear {0 0 1e-6 0 1.1e-6 -0.005 1.2e-6 0 1.3e-6 0.003 1.4e-6 0 3e-6 0} 1e-9 3e-6] time first
    lassign [linear {0 0 1e-6 0 1.1e-6 0.003 1.2e-6 0 1.3e-6 -0.005 1.4e-6 0 3e-6 0} 1e-9 3e-6] time second
    lassign [linear {0 0 1e-6 0 1.1e-6 0.005 1.2e-6 0 1.3e-6 -0.003 1.4e-6 0 3e-6 0} 1e-9 3e-6] time third
    list [near [measure::excursion $time $first 1e-6 3e-6] 0.005 1e-9] \
        [near [measure::excursion $time $second 1e-6 3e-6] 0.005 1e-9] \
        [near [measure::excursion $time $third 1e-6 3e-6] 0.005 1e-9]
} -result {1 1 1}

test excursion-window {a dip before the window does not count} -body {
    lassign [linear {0 0 0.5e-6 -0.02 0.6e-6 0 1.5e-6 0.002 3e-6 0.002} 1e-9 3e-6] time signal
    near [measure::excursion $time $signal 1e-6 3e-6] 0.002 1e-9
} -result 1

test excursion-empty-window {a window without samples fails} -body {
    lassign [linear {0 0 3e-6 0} 1e-9 3e-6] time signal
    measure::excursion $time $signal 4e-6 5e-6
} -returnCodes error -match glob -result {*no samples*}

# awake check

test awake-on {a DAC drawing 104 uA with vcmp within 1 LSB of code 63 passes} -body {
    measure::check_awake 63 104e-6 [expr {62.1 * $lsb}] [expr {63.9 * $lsb}] 80e-6
} -result {}

test awake-edge {vcmp 1.9 LSB from its code on either side passes} -body {
    measure::check_awake 63 104e-6 [expr {61.1 * $lsb}] [expr {64.9 * $lsb}] 80e-6
} -result {}

test awake-off {a DAC that drew 1.3 nA was off} -body {
    measure::check_awake 63 1.3e-9 0.0002 0.0004 80e-6
} -returnCodes error -match glob -result {*drew 0.0013 uA at code 63, less than the 80 uA*}

test awake-current-low {a DAC drawing 79 uA against a least of 80 uA fails} -body {
    measure::check_awake 63 79e-6 [expr {63 * $lsb}] [expr {63 * $lsb}] 80e-6
} -returnCodes error -match glob -result {*less than the 80 uA*}

test awake-vcmp-low {vcmp 2.1 LSB below its code fails} -body {
    measure::check_awake 63 104e-6 [expr {60.9 * $lsb}] [expr {63 * $lsb}] 80e-6
} -returnCodes error -match glob -result {*more than 2 LSB*}

test awake-vcmp-high {vcmp 2.1 LSB above its code fails} -body {
    measure::check_awake 32 104e-6 [expr {32 * $lsb}] [expr {34.1 * $lsb}] 80e-6
} -returnCodes error -match glob -result {*more than 2 LSB*}

test awake-garbled {a garbled vcmp fails} -body {
    measure::check_awake 63 104e-6 1.18x 1.18 80e-6
} -returnCodes error -match glob -result {*lowest vcmp is not a number*}

test largest-both-orders {the largest figure is picked wherever it stands} -body {
    list [measure::largest {1.0 5.0 3.0}] [measure::largest {5.0 1.0 3.0}] [measure::largest {-3.0 -1.0}]
} -result {5.0 5.0 -1.0}

test largest-empty {an empty list of figures fails} -body {
    measure::largest {}
} -returnCodes error -match glob -result {*no figure*}

# turn-off

# A pin released at 1.0005 us that decays with tau from 0.6 V, plus an offset
# after the edge. The level ramps up to 0.6 V before the edge, so only the
# last sample before it gives the right reference.
proc release {tau offset} {
    set time {}
    set signal {}
    for {set index 0} {$index <= 3000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend time $t
        if {$index <= 1000} {
            lappend signal [expr {0.6 * $index / 1000.0}]
        } else {
            lappend signal [expr {0.6 * exp(-($t - 1.0005e-6) / $tau) + $offset}]
        }
    }
    return [list $time $signal]
}

test turnoff-exact {a pin that decays with its load alone does not deviate} -body {
    lassign [release 100e-9 0.0] time signal
    expr {[dict get [measure::turnoff $time $signal 1.0005e-6 3e-6 100e-9] deviation_mv] < 1e-6}
} -result 1

test turnoff-slow-reference {a reference twice as slow as the pin reads it 150 mV low} -body {
    lassign [release 100e-9 0.0] time signal
    set figures [measure::turnoff $time $signal 1.0005e-6 3e-6 200e-9]
    list [near [dict get $figures deviation_mv] 150.0 0.01] [near [dict get $figures low_mv] -150.0 0.01]
} -result {1 1}

test turnoff-step-up {a step of +5 mV after the edge reads +5 mV} -body {
    lassign [release 100e-9 0.005] time signal
    set figures [measure::turnoff $time $signal 1.0005e-6 3e-6 100e-9]
    lmap key {deviation_mv high_mv low_mv} {format %.4f [dict get $figures $key]}
} -result {5.0000 5.0000 5.0000}

test turnoff-step-down {a step of -5 mV after the edge reads -5 mV} -body {
    lassign [release 100e-9 -0.005] time signal
    set figures [measure::turnoff $time $signal 1.0005e-6 3e-6 100e-9]
    lmap key {deviation_mv high_mv low_mv} {format %.4f [dict get $figures $key]}
} -result {5.0000 -5.0000 -5.0000}

test turnoff-both-orders {a bump of 3 mV and a dip of 5 mV read the same in either order} -body {
    lassign [release 100e-9 0.0] time first
    set second $first
    lset first 1500 [expr {[lindex $first 1500] + 0.003}]
    lset first 2000 [expr {[lindex $first 2000] - 0.005}]
    lset second 1500 [expr {[lindex $second 1500] - 0.005}]
    lset second 2000 [expr {[lindex $second 2000] + 0.003}]
    lmap signal [list $first $second] {
        set figures [measure::turnoff $time $signal 1.0005e-6 3e-6 100e-9]
        lmap key {deviation_mv high_mv low_mv} {format %.4f [dict get $figures $key]}
    }
} -result {{5.0000 3.0000 -5.0000} {5.0000 3.0000 -5.0000}}

test turnoff-empty-window {a window without samples fails} -body {
    lassign [release 100e-9 0.0] time signal
    measure::turnoff $time $signal 1.0005e-6 1.0008e-6 100e-9
} -returnCodes error -match glob -result {*no samples*}

test turnoff-no-tau {a time constant of zero is refused} -body {
    lassign [release 100e-9 0.0] time signal
    measure::turnoff $time $signal 1.0005e-6 3e-6 0.0
} -returnCodes error -match glob -result {*not positive*}

test turnoff-stop-early {a stop before the edge is refused} -body {
    lassign [release 100e-9 0.0] time signal
    measure::turnoff $time $signal 1.0005e-6 0.5e-6 100e-9
} -returnCodes error -match glob -result {*not after the edge*}

test turnoff-unequal {a signal shorter than its time is refused} -body {
    lassign [release 100e-9 0.0] time signal
    measure::turnoff $time [lrange $signal 0 end-1] 1.0005e-6 3e-6 100e-9
} -returnCodes error -match glob -result {*3001 samples, the signal 3000*}

# phase margin

# Loop gain of gain a0 with a pole at p1 and n poles at p2, as rows
proc loop_rows {a0 p1 p2 n} {
    set rows {}
    for {set index 0} {$index <= 240} {incr index} {
        set frequency [expr {10.0 ** (2.0 + $index * 6.0 / 240)}]
        set real 1.0
        set imaginary 0.0
        foreach pole [concat [list $p1] [lrepeat $n $p2]] {
            # divide by (1 + j f / pole)
            set b [expr {$frequency / $pole}]
            set denominator [expr {1.0 + $b * $b}]
            set next_real [expr {($real + $imaginary * $b) / $denominator}]
            set imaginary [expr {($imaginary - $real * $b) / $denominator}]
            set real $next_real
        }
        lappend rows [list $frequency [expr {$a0 * $real}] [expr {$a0 * $imaginary}]]
    }
    return $rows
}

test pm-45 {two-pole loop crossing at its second pole has 45 degrees} -body {
    set p1 100.0
    set p2 1e6
    set a0 [expr {sqrt(2.0) * sqrt(1.0 + ($p2 / $p1) ** 2)}]
    set expected [expr {180.0 - atan($p2 / $p1) * 180.0 / $pi - 45.0}]
    near [dict get [measure::phase_margin [loop_rows $a0 $p1 $p2 1]] pm_deg] $expected 0.3
} -result 1

test pm-minus-20 {three-pole loop at -20 degrees is not read as 340} -body {
    set p1 100.0
    set p2 1e6
    set crossing [expr {$p2 * tan(55.0 * $pi / 180.0)}]
    set a0 [expr {sqrt(1.0 + ($crossing / $p1) ** 2) * (1.0 + ($crossing / $p2) ** 2)}]
    set expected [expr {180.0 - atan($crossing / $p1) * 180.0 / $pi - 110.0}]
    near [dict get [measure::phase_margin [loop_rows $a0 $p1 $p2 2]] pm_deg] $expected 0.5
} -result 1

test pm-negative-gain {a loop gain negative at low frequency voids the run} -body {
    set rows {}
    foreach row [loop_rows 1e4 100.0 1e6 1] {
        lassign $row frequency real imaginary
        lappend rows [list $frequency [expr {-$real}] [expr {-$imaginary}]]
    }
    measure::phase_margin $rows
} -returnCodes error -match glob -result {*negative*}

test pm-low-gain {a loop gain of 30 dB voids the run} -body {
    measure::phase_margin [loop_rows 31.6 1e3 1e6 1]
} -returnCodes error -match glob -result {*only*dB*}

test pm-floor {the same loop passes a 20 dB floor} -body {
    dict exists [measure::phase_margin [loop_rows 31.6 1e3 1e6 1] 20] pm_deg
} -result 1

test pm-two-crossings {a loop gain that crosses unity three times voids the run} -body {
    set rows {}
    foreach row [loop_rows 1e4 100.0 1e6 1] {
        lassign $row frequency real imaginary
        # add a resonant bump above the crossover
        set bump [expr {1.0 + 50.0 * exp(-1.0 * ((log10($frequency) - 6.5) / 0.05) ** 2)}]
        lappend rows [list $frequency [expr {$real * $bump}] [expr {$imaginary * $bump}]]
    }
    measure::phase_margin $rows
} -returnCodes error -match glob -result {*crosses unity 3 times*}

test pm-never-crosses {a loop gain that never reaches unity voids the run} -body {
    measure::phase_margin [loop_rows 1e8 100.0 1e12 1]
} -returnCodes error -match glob -result {*crosses unity 0 times*}

test loop-file-garbled {a loop table with a short line is refused} -setup {
    set path [makeFile "frequency loop loop\n1e3 100 -1\n1e4 90\n" garbled_loop]
} -body {
    measure::read_loop $path
} -cleanup {
    removeFile garbled_loop
} -returnCodes error -match glob -result {*expected 3*}

test loop-file-missing {a missing loop table is refused} -body {
    measure::read_loop [file join [temporaryDirectory] no_such_loop]
} -returnCodes error -match glob -result {*cannot read*}

# step

# First-order step from code 'from' to 'to' at 'edge' with time constant tau
proc step_wave {from to edge tau stop} {
    global lsb
    set time {}
    set vout {}
    set vtop {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * $stop / 4000.0}]
        set start [expr {$from * $lsb}]
        set target [expr {$to * $lsb}]
        set value [expr {$t < $edge ? $start : $target + ($start - $target) * exp(-($t - $edge) / $tau)}]
        lappend time $t
        lappend vout $value
        lappend vtop 1.2
    }
    return [list $time $vout $vtop]
}

test step-settle {first-order step settles at tau ln(swing / half LSB)} -body {
    lassign [step_wave 0 63 1e-6 100e-9 4e-6] time vout vtop
    set expected [expr {100e-9 * log(63.0 / 0.5) * 1e6}]
    near [dict get [measure::step $time $vout $vtop 1e-6 4e-6 0 63] settle_us] $expected 0.002
} -result 1

test step-settle-falling {a falling step settles by the same rule} -body {
    lassign [step_wave 63 0 1e-6 200e-9 4e-6] time vout vtop
    set expected [expr {200e-9 * log(63.0 / 0.5) * 1e6}]
    near [dict get [measure::step $time $vout $vtop 1e-6 4e-6 63 0] settle_us] $expected 0.003
} -result 1

test step-ideal-target {a step that ends 2 LSB short never settles} -body {
    lassign [step_wave 0 61 1e-6 100e-9 4e-6] time vout vtop
    measure::step $time $vout $vtop 1e-6 4e-6 0 63
} -returnCodes error -match glob -result {*outside the band*}

test step-stuck {a step whose bits never flip voids the run} -body {
    lassign [step_wave 0 0 1e-6 100e-9 4e-6] time vout vtop
    measure::step $time $vout $vtop 1e-6 4e-6 0 63
} -returnCodes error -match glob -result {*more than 4 LSB*}

test step-slew {a linear ramp of 2 V/us reads 2 V/us} -body {
    set time {}
    set vout {}
    set vtop {}
    set target [expr {63 * $lsb}]
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend time $t
        lappend vout [expr {min($target, max(0.0, 2e6 * ($t - 1e-6)))}]
        lappend vtop 1.2
    }
    near [dict get [measure::step $time $vout $vtop 1e-6 4e-6 0 63] slew_v_per_us] 2.0 0.01
} -result 1

test step-vtop-dip {a 5 mV dip of vtop that decays in 100 ns} -body {
    lassign [step_wave 0 63 1e-6 100e-9 4e-6] time vout vtop
    set vtop {}
    foreach t $time {
        lappend vtop [expr {$t < 1e-6 ? 1.2 : 1.2 - 0.005 * exp(-($t - 1e-6) / 100e-9)}]
    }
    set figures [measure::step $time $vout $vtop 1e-6 4e-6 0 63]
    list [near [dict get $figures vtop_dip_mv] 5.0 0.01] \
        [near [dict get $figures vtop_recover_us] [expr {0.1 * log(2.5)}] 0.002]
} -result {1 1}

test step-glitch {a 5 mV overshoot on a one-code step reads 5 mV} -body {
    lassign [step_wave 31 32 1e-6 50e-9 3e-6] time vout vtop
    set shaped {}
    foreach t $time v $vout {
        lappend shaped [expr {$v + ($t > 1e-6 ? 0.005 * exp(-1.0 * (($t - 1.3e-6) / 50e-9) ** 2) : 0.0)}]
    }
    near [dict get [measure::step $time $shaped $vtop 1e-6 3e-6 31 32] glitch_mv] 5.0 0.05
} -result 1

test overlap-both-orders {NMOS gates high together read the same in either order} -body {
    set high {3 3 3 3}
    list [measure::sibling_overlap 3.0 {0 1 3 3} $high {3 2 0 0} $high] \
        [measure::sibling_overlap 3.0 {3 2 0 0} $high {0 1 3 3} $high]
} -result {0.3333333333333333 0.3333333333333333}

test overlap-pmos {PMOS gates both low at 1 V of 3 V read 2/3} -body {
    set low {0 0 0 0}
    set p_first {3 1 3 3}
    set p_second {3 3 1 3}
    set both {3 1 1 3}
    list [measure::sibling_overlap 3.0 $low $p_first $low $p_second] \
        [format %.4f [measure::sibling_overlap 3.0 $low $both $low $both]]
} -result {0.0 0.6667}

test overlap-mixed {an NMOS side high while the other side's PMOS is low} -body {
    format %.4f [measure::sibling_overlap 3.0 {0 2.4 2.4 0} {3 3 3 3} {0 0 0 0} {3 0.3 3 3}]
} -result 0.8000

test code-error-below {code 32 read 9.375 mV low is -0.5 LSB} -body {
    format %.4f [measure::code_error_lsb [expr {0.6 - 0.009375}] 32]
} -result -0.5000

test code-error-above {code 1 read 37.5 mV is +1 LSB, not the level over code 1's} -body {
    format %.4f [measure::code_error_lsb 0.0375 1]
} -result 1.0000

# a signal from 'from' to 'to' at 1 us, with a pulse of 'peak' at 1.5 us
proc glitch_case {from to peak} {
    set time {}
    set signal {}
    foreach t {0 0.5e-6 0.9e-6 1.0e-6 1.2e-6 1.5e-6 1.8e-6 2.5e-6 3e-6} {
        lappend time $t
        if {$t < 1.0e-6} {
            lappend signal $from
        } elseif {$t == 1.5e-6} {
            lappend signal $peak
        } else {
            lappend signal $to
        }
    }
    expr {1000.0 * [measure::glitch $time $signal 1.0e-6 3e-6]}
}

test glitch-above-rising {a rising change that peaks 30 mV above its end reads 30 mV} -body {
    format %.2f [glitch_case 0.58 0.60 0.63]
} -result 30.00

test glitch-above-falling {a falling change that rises 30 mV above its start reads 30 mV, not 50 mV} -body {
    format %.2f [glitch_case 0.60 0.58 0.63]
} -result 30.00

test glitch-below-falling {a falling change that dips 40 mV below its end reads 40 mV} -body {
    format %.2f [glitch_case 0.60 0.58 0.54]
} -result 40.00

test glitch-below-rising {a rising change that dips 40 mV below its start reads 40 mV, not 60 mV} -body {
    format %.2f [glitch_case 0.58 0.60 0.54]
} -result 40.00

test glitch-inside {a change that stays between its two levels reads zero} -body {
    format %.2f [glitch_case 0.58 0.60 0.59]
} -result 0.00

test step-overshoot {a rising step that peaks 20 mV above its end reads 20 mV} -body {
    set lsb [expr {1.2 / 64.0}]
    set time {}
    set vout {}
    set vtop {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend time $t
        lappend vtop 1.2
        set final [expr {63 * $lsb}]
        if {$t < 1e-6} {
            lappend vout 0.0
        } elseif {$t < 1.5e-6} {
            lappend vout [expr {($final + 0.020) * ($t - 1e-6) / 0.5e-6}]
        } elseif {$t < 1.6e-6} {
            lappend vout [expr {$final + 0.020}]
        } elseif {$t < 1.7e-6} {
            lappend vout [expr {$final + 0.020 * (1.7e-6 - $t) / 0.1e-6}]
        } else {
            lappend vout $final
        }
    }
    set figures [measure::step $time $vout $vtop 1e-6 3e-6 0 63]
    format %.2f [dict get $figures overshoot_mv]
} -result 20.00

test table-garbled {a step table with a short line is refused} -setup {
    set path [makeFile "time v(vout)\n0 0\n1e-9\n" garbled_table]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile garbled_table
} -returnCodes error -match glob -result {*expected 2*}

test columns-in-order {the asked columns come back in the order asked, not the table's} -setup {
    set path [makeFile "time v(vout) v(vcmp)\n0 0.1 0.2\n1e-9 0.3 0.4\n2e-9 0.5 0.6\n" ordered_table]
} -body {
    lassign [measure::columns [measure::read_table $path] {v(vcmp) time}] vcmp time
    list $vcmp $time
} -cleanup {
    removeFile ordered_table
} -result {{0.2 0.4 0.6} {0.0 1e-9 2e-9}}

test columns-missing {a column that the table lacks is refused by name} -setup {
    set path [makeFile "time v(vout)\n0 0.1\n1e-9 0.3\n2e-9 0.5\n" short_table]
} -body {
    measure::columns [measure::read_table $path] {time v(vcmp)}
} -cleanup {
    removeFile short_table
} -returnCodes error -result {the table has no column v(vcmp)}

# links of the drawn string

# 63 links of the given squares, two corners of 16 cuts each
proc links {squares} {
    set links {}
    foreach value $squares {
        lappend links [list $value 2 16]
    }
    return $links
}

test link-equal {equal links leave no tap error} -body {
    expr {[measure::link_error [links [lrepeat 63 84.0]] 1976.0 0.103 20.0] < 1e-9}
} -result 1

test link-growing {links that grow from 0 to 25 Ohm bow the string by 0.096 LSB} -body {
    set squares {}
    for {set tap 1} {$tap <= 63} {incr tap} {
        lappend squares [expr {25.0 * $tap / 63 / 0.103}]
    }
    near [measure::link_error [links $squares] 1976.0 0.103 0.0] 0.096 0.005
} -result 1

test link-one-long {a link 2000 squares longer at tap 20 or tap 44 errs the same} -body {
    set first [lrepeat 63 84.0]
    lset first 19 2084.0
    set second [lrepeat 63 84.0]
    lset second 43 2084.0
    set a [measure::link_error [links $first] 1976.0 0.103 20.0]
    set b [measure::link_error [links $second] 1976.0 0.103 20.0]
    list [expr {$a > 0.02}] [near $a $b 1e-6]
} -result {1 1}

test link-report-order {a report with two taps swapped is refused} -body {
    set text {}
    for {set tap 1} {$tap <= 63} {incr tap} {
        set name [expr {$tap == 5 ? "t6" : ($tap == 6 ? "t5" : "t$tap")}]
        append text "link $name 167.8 2.0 83.9 2 16\n"
    }
    measure::read_links $text
} -returnCodes error -match glob -result {*out of order*}

test link-report-short {a report of 62 links is refused} -body {
    set text {}
    for {set tap 1} {$tap <= 62} {incr tap} {
        append text "link t$tap 167.8 2.0 83.9 2 16\n"
    }
    measure::read_links $text
} -returnCodes error -match glob -result {*62 links*}

test link-report-garbled {a link line with a word for its squares is refused} -body {
    measure::read_links "link t1 167.8 2.0 many 2 16\n"
} -returnCodes error -match glob -result {*not a number*}

# Netlist of a string whose unit k joins nodes of the given list
proc chain {nodes} {
    set text ".subckt string64 top t1 vss\n"
    for {set index 0} {$index < [llength $nodes] - 1} {incr index} {
        append text "X$index [lindex $nodes $index] [lindex $nodes [expr {$index + 1}]] vss rppd l=15.2u w=2u\n"
    }
    append text "Xd vss vss vss rppd l=15.2u w=2u\n.ends\n"
    return $text
}

proc string_nodes {} {
    set nodes [list vss]
    for {set tap 1} {$tap < 64} {incr tap} {
        lappend nodes t$tap
    }
    lappend nodes top
    return $nodes
}

test chain-good {a chain of 64 units with one dummy passes} -body {
    measure::check_chain [chain [string_nodes]]
} -result 64

test chain-swapped {a chain with taps 31 and 32 swapped is refused} -body {
    set nodes [string_nodes]
    lset nodes 31 t32
    lset nodes 32 t31
    measure::check_chain [chain $nodes]
} -returnCodes error -match glob -result {*units join*}

test chain-short {a chain that stops at t63 is refused} -body {
    measure::check_chain [chain [lrange [string_nodes] 0 63]]
} -returnCodes error -match glob -result {*63 units*}

# terminal stress

set netlist {* two cells
.subckt other a b
XQ a b cap_cmim w=1u l=1u
.ends other
.subckt cell out gate
+ vdd vss
XMN out gate vss vss sg13_hv_nmos w=1u l=0.45u ; pull-down, beside sg13_hv_pmos
xmp out gate
+ vdd vdd sg13_hv_pmos w=2u l=0.45u
XR gate vss vss rppd w=0.5u l=10u b=0
* hold capacitor
XC out vss cap_cmim w=5u l=5u
XP out vss cparasitic c=20f
.ends cell
}

test netlist-devices {instances of one cell with their terminal nodes} -body {
    measure::subckt_devices $netlist cell
} -result {{XMN {out gate vss vss}} {xmp {out gate vdd vdd}} {XR {gate vss}} {XC {out vss}} {XP {out vss}}}

test netlist-unknown-cell {a cell the netlist lacks is refused} -body {
    measure::subckt_devices $netlist out_amp
} -returnCodes error -match glob -result {*no subcircuit out_amp*}

test netlist-unknown-model {an instance of another subcircuit is refused} -body {
    measure::subckt_devices ".subckt cell a b\nXamp a b c out_amp\n.ends\n" cell
} -returnCodes error -match glob -result {*no known device model in 'Xamp a b c out_amp'*}

test netlist-garbled {a transistor with two nodes is refused} -body {
    measure::subckt_devices ".subckt cell a b\nXM a b sg13_hv_nmos w=1u l=0.45u\n.ends\n" cell
} -returnCodes error -match glob -result {*takes 4 nodes*gives 2*}

test stress-worst-device-both-orders {the device with the larger stress is picked in either order} -body {
    set table [dict create time {0 1e-9 2e-9 3e-9} v(a) {0 1.0 2.0 0.5} v(b) {0 -3.0 0.5 0}]
    set columns [dict create a v(a) b v(b) vss 0.0]
    lmap devices {{{XCA {a vss}} {XCB {b vss}}} {{XCB {b vss}} {XCA {a vss}}}} {
        set worst [measure::terminal_stress $table $devices $columns]
        list [dict get $worst volts] [dict get $worst device] [dict get $worst nodes] [dict get $worst time]
    }
} -result {{3.0 XCB {b vss} 1e-9} {3.0 XCB {b vss} 1e-9}}

test stress-worst-pair-first-and-last {the worst pair is found as the first or the last pair} -body {
    set table [dict create time {0 1e-9} v(high) {0 2.5} v(low) {0 0.0} v(mid) {0 1.0}]
    set first [dict create d v(high) g v(low) s v(mid) b 1.0]
    set last [dict create d v(mid) g v(mid) s v(high) b 0.0]
    lmap columns [list $first $last] {
        set worst [measure::terminal_stress $table {{XM {d g s b}}} $columns]
        list [dict get $worst volts] [dict get $worst nodes]
    }
} -result {{2.5 {d g}} {2.5 {s b}}}

test stress-netlist {the PMOS gate at -0.6 V against its 3.3 V bulk is the worst pair} -body {
    set table [dict create time {0 1e-9 2e-9} v(out) {0 2.9 0.2} v(gate) {0 -0.6 3.0}]
    set columns [dict create out v(out) gate v(gate) vdd 3.3 vss 0.0]
    set worst [measure::terminal_stress $table [measure::subckt_devices $netlist cell] $columns]
    list [format %.3f [dict get $worst volts]] [dict get $worst device] [dict get $worst nodes] [dict get $worst time]
} -result {3.900 xmp {gate vdd} 1e-9}

test stress-unmapped {a node without a column is refused} -body {
    set table [dict create time {0 1e-9} v(out) {0 1.0} v(gate) {0 1.0}]
    measure::terminal_stress $table [measure::subckt_devices $netlist cell] \
        [dict create out v(out) gate v(gate) vss 0.0]
} -returnCodes error -match glob -result {*node vdd of xmp has no column*}

test stress-missing-column {a node mapped to a column the table lacks is refused} -body {
    set table [dict create time {0 1e-9} v(out) {0 1.0} v(gate) {0 1.0}]
    measure::terminal_stress $table [measure::subckt_devices $netlist cell] \
        [dict create out v(out) gate v(gate) vdd v(vdd) vss 0.0]
} -returnCodes error -match glob -result {*no column v(vdd) for node vdd*}

test follower-columns {ports keep their columns, internal nodes take the prefix} -body {
    measure::follower_columns {{XM {out x vss vss}} {XC {x zero}}} \
        [dict create out v(vout) vss 0.0] xa.xout
} -result {out v(vout) vss 0.0 x v(xa.xout.x) zero v(xa.xout.zero)}

test stress-beyond-supply {the worst pair is taken beyond the highest supply sample} -body {
    set table [dict create time {0 1e-9 2e-9} v(vdd) {3.0 3.3 3.2} v(a) {0 3.5 1.0}]
    set worst [measure::stress_beyond $table {{XC {a vss}}} [dict create a v(a) vss 0.0] v(vdd)]
    list [format %.1f [dict get $worst beyond_mv]] [dict get $worst device]
} -result {200.0 XC}

test stress-beyond-within {a device inside the rails gives a negative figure} -body {
    set table [dict create time {0 1e-9} v(vdd) {3.3 3.3} v(a) {0 1.3}]
    format %.1f [dict get [measure::stress_beyond $table {{XC {a vss}}} \
        [dict create a v(a) vss 0.0] v(vdd)] beyond_mv]
} -result {-2000.0}

test stress-beyond-no-supply {a table without the supply column is refused} -body {
    measure::stress_beyond [dict create time {0} v(a) {1.0}] {{XC {a vss}}} \
        [dict create a v(a) vss 0.0] v(vdd)
} -returnCodes error -match glob -result {*no column v(vdd)*}

# Gate table of six tree levels, all at rest at code 0 but for one level,
# whose PMOS lines are the complements of its NMOS lines unless given
proc gate_table {level b bn {pb {}} {pbn {}}} {
    set table [dict create v(vdd) {3.0 3.0 3.0}]
    if {$pb eq {}} {
        set pb [lmap value $b {expr {3.0 - $value}}]
        set pbn [lmap value $bn {expr {3.0 - $value}}]
    }
    for {set k 0} {$k < 6} {incr k} {
        dict set table v(x.b$k) [expr {$k == $level ? $b : {0 0 0}}]
        dict set table v(x.bn$k) [expr {$k == $level ? $bn : {3 3 3}}]
        dict set table v(x.pb$k) [expr {$k == $level ? $pb : {3 3 3}}]
        dict set table v(x.pbn$k) [expr {$k == $level ? $pbn : {0 0 0}}]
    }
    return $table
}

test tree-overlap-rest {a tree at rest conducts on one side of each level} -body {
    measure::tree_overlap [gate_table 0 {0 0 0} {3 3 3}] x.
} -result 0.0

test tree-overlap-clean {lines that break before they make never overlap} -body {
    measure::tree_overlap [gate_table 2 {0 0 3} {3 0 0}] x.
} -result 0.0

test tree-overlap-pmos-low {both PMOS lines low on level 2 turn both halves on} -body {
    measure::tree_overlap [gate_table 2 {0 0 3} {3 0 0} {3 0 0} {0 0 3}] x.
} -result 1.0

test tree-overlap-level5 {both PMOS lines low on level 5 leave its NMOS-only side off} -body {
    measure::tree_overlap [gate_table 5 {0 0 3} {3 0 0} {3 0 0} {0 0 3}] x.
} -result 0.0

test tree-overlap-mixed {level 5's NMOS side on while its other side's PMOS is on} -body {
    measure::tree_overlap [gate_table 5 {0 0 3} {3 3 0} {3 0 0} {0 0 3}] x.
} -result 1.0

test tree-overlap-missing {a table without pbn3 is refused} -body {
    set table [gate_table 0 {0 0 0} {3 3 3}]
    dict unset table v(x.pbn3)
    measure::tree_overlap $table x.
} -returnCodes error -match glob -result {*no column v(x.pbn3)*}

# values tables

test values-pick-row {only the named row is read, with its places} -body {
    measure::sample_values "row,where,value,unit,netlist\noffset_mid,tt sample 1,1.5,mV,schematic\ninl,tt sample 1,0.1,LSB,schematic\noffset_mid,tt sample 2,-2.5,mV,schematic" offset_mid
} -result {{{tt sample 1} 1.5} {{tt sample 2} -2.5}}

test values-garbled {a values line with a word for its value is refused} -body {
    measure::sample_values "row,where,value,unit,netlist\noffset_mid,tt sample 1,lots,mV,schematic" offset_mid
} -returnCodes error -match glob -result {*not a number*}

test values-header {a file that is no values table is refused} -body {
    measure::sample_values "code,vout\n1,2" offset_mid
} -returnCodes error -match glob -result {*not a values table*}

test statistics-known {mean 1, sigma 2 and the worst of either sign} -body {
    set first [measure::statistics {{a -1.0} {b 1.0} {c 3.0}}]
    set second [measure::statistics {{a 3.0} {b 1.0} {c -1.0}}]
    list [dict get $first mean] [dict get $first sigma] [dict get $first worst] [dict get $first where] \
        [dict get $second worst] [dict get $second where]
} -result {1.0 2.0 3.0 c 3.0 a}

test statistics-negative-worst {a negative value farthest from zero is the worst} -body {
    dict get [measure::statistics {{a 2.0} {b -5.0} {c 1.0}}] worst
} -result -5.0

# exponential and slew fits

# A step at 100 ns of the given size: a dead time, then a slew-limited
# approach with one time constant, sampled every nanosecond for 3 us
proc model_step {size lag tau rate} {
    set time {}
    set signal {}
    set level 0.2
    for {set index 0} {$index <= 3000} {incr index} {
        set t [expr {$index * 1e-9}]
        if {$t > 100e-9 + $lag} {
            set error [expr {0.2 + $size - $level}]
            set move [expr {$error * (1.0 - exp(-1e-9 / $tau))}]
            set limit [expr {$rate * 1e-9}]
            set level [expr {$level + max(-$limit, min($limit, $move))}]
        }
        lappend time $t
        lappend signal $level
    }
    return [list $time $signal]
}

test exponential-rising {time constant and dead time of a small rising step} -body {
    lassign [model_step 0.01875 20e-9 50e-9 1e9] time signal
    set fit [measure::exponential $time $signal 100e-9 3e-6]
    list [near [dict get $fit tau] 50e-9 0.5e-9] [near [dict get $fit lag] 20e-9 1e-9]
} -result {1 1}

test exponential-falling {a falling step gives the same fit} -body {
    lassign [model_step -0.01875 20e-9 50e-9 1e9] time signal
    set fit [measure::exponential $time $signal 100e-9 3e-6]
    list [near [dict get $fit tau] 50e-9 0.5e-9] [near [dict get $fit lag] 20e-9 1e-9]
} -result {1 1}

test exponential-double {twice the time constant reads twice} -body {
    lassign [model_step 0.01875 0 100e-9 1e9] time signal
    set fit [measure::exponential $time $signal 100e-9 3e-6]
    list [near [dict get $fit tau] 100e-9 1e-9] [near [dict get $fit lag] 0 1e-9]
} -result {1 1}

test exponential-unsettled {a step that has not settled by the end fails} -body {
    lassign [model_step 0.01875 0 1e-6 1e9] time signal
    measure::exponential $time $signal 100e-9 3e-6
} -returnCodes error -match glob -result {*still moves*}

test exponential-flat {a signal that never moves fails} -body {
    measure::exponential {0 1e-7 2e-7 3e-7} {0.1 0.1 0.1 0.1} 1e-7 3e-7
} -returnCodes error -match glob -result {*does not move*}

test slew-rising {slew rate and dead time of a large rising step} -body {
    lassign [model_step 1.0 90e-9 40e-9 2e6] time signal
    set fit [measure::slew $time $signal 100e-9 3e-6]
    list [near [dict get $fit slew] 2e6 0.01e6] [near [dict get $fit lag] 90e-9 2e-9]
} -result {1 1}

test slew-falling {a falling step reads its own rate} -body {
    lassign [model_step -0.18 0 40e-9 1e6] time signal
    set fit [measure::slew $time $signal 100e-9 3e-6]
    near [dict get $fit slew] 1e6 0.01e6
} -result 1

test slew-empty {an empty record fails} -body {
    measure::slew {} {} 100e-9 3e-6
} -returnCodes error -match glob -result {*no sample*}

cleanupTests
