# Spectrum procedure tests

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts spectrum.tcl]

set pi [expr {acos(-1.0)}]

# Record of count samples: a sine of the given cycles plus harmonics {order amplitude}
proc record {count cycles harmonics} {
    global pi
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2.0 * $pi * $cycles * $index / $count}]
        set value [expr {0.6 + 0.59 * sin($phase)}]
        foreach {order amplitude} $harmonics {
            set value [expr {$value + 0.59 * $amplitude * sin($order * $phase + 0.3)}]
        }
        lappend samples $value
    }
    return $samples
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test sfdr-third {a third harmonic 40 dB down gives 40 dBc at bin 21} -body {
    lassign [spectrum::sfdr [record 1000 7 {3 0.01}] 7] sfdr bin
    list [near $sfdr 40.0 0.01] $bin
} -result {1 21}

test sfdr-factor-two {twice the harmonic gives 6 dB less} -body {
    lassign [spectrum::sfdr [record 1000 7 {3 0.02}] 7] sfdr
    near $sfdr 33.98 0.01
} -result 1

test sfdr-worst-both-orders {the larger of two spurs sets the SFDR whichever order they come in} -body {
    lassign [spectrum::sfdr [record 1000 7 {2 0.01 3 0.001}] 7] first first_bin
    lassign [spectrum::sfdr [record 1000 7 {2 0.001 3 0.01}] 7] second second_bin
    list [near $first 40.0 0.01] $first_bin [near $second 40.0 0.01] $second_bin
} -result {1 14 1 21}

test sfdr-aliased {a harmonic above half the rate folds back into the record} -body {
    lassign [spectrum::sfdr [record 64 7 {5 0.01}] 7] sfdr bin
    list [near $sfdr 40.0 0.01] $bin
} -result {1 29}

test sfdr-not-coherent {cycles sharing a factor with the record length fail} -body {
    spectrum::sfdr [record 1000 10 {3 0.01}] 10
} -returnCodes error -match glob -result {*not coherent*}

test sfdr-garbled {a sample that is not a number fails} -body {
    set samples [record 1000 7 {3 0.01}]
    lset samples 500 nan?
    spectrum::sfdr $samples 7
} -returnCodes error -match glob -result {*not a number*}

test sfdr-empty {an empty record fails} -body {
    spectrum::sfdr {} 7
} -returnCodes error -match glob -result {*too short*}

cleanupTests
