# Aitstep spectrum procedures

namespace eval spectrum {}

proc spectrum::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Magnitudes of the DFT bins 1 to N/2 of a real record
proc spectrum::magnitudes {samples} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]

    # twiddles, one turn in count steps
    set pi [expr {acos(-1.0)}]
    for {set index 0} {$index < $count} {incr index} {
        lappend cosines [expr {cos(2.0 * $pi * $index / $count)}]
        lappend sines [expr {sin(2.0 * $pi * $index / $count)}]
    }

    set bins {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach value $samples {
            set value [expr {$value - $mean}]
            set real [expr {$real + $value * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $phase]}]
            set phase [expr {($phase + $bin) % $count}]
        }
        lappend bins [expr {hypot($real, $imaginary)}]
    }
    return $bins
}

# Spurious-free dynamic range of a coherently sampled sine, in dBc
# The record holds a whole number of cycles with no common factor with its
# length, so the sine sits in one bin and no window is needed. Returns the
# SFDR and the bin of the largest spur.
proc spectrum::sfdr {samples cycles} {
    set count [llength $samples]
    if {$count < 16} {
        error "a record of $count samples is too short"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "sample is not a number: '$value'"
        }
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        error "cycles must be a whole number from 1 below half the record, got '$cycles'"
    }
    if {[gcd $count $cycles] != 1} {
        error "$cycles cycles in $count samples share a factor, so the record is not coherent"
    }

    set bins [magnitudes $samples]
    set fundamental [lindex $bins [expr {$cycles - 1}]]
    set spur 0.0
    set spur_bin 0
    set bin 1
    foreach magnitude $bins {
        if {$bin != $cycles && $magnitude > $spur} {
            set spur $magnitude
            set spur_bin $bin
        }
        incr bin
    }
    if {$fundamental <= 0.0 || $spur <= 0.0} {
        error "the record has no fundamental or no spur to compare"
    }
    return [list [expr {20.0 * log10($fundamental / $spur)}] $spur_bin]
}
