# Model testbench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [makeDirectory model_work]

# Compile the model from a folder with the testbench and run it on a parameter file
proc testbench {model_folder params} {
    global root work
    set image [file join $work aitstep_tb.vvp]
    exec iverilog -g2012 -o $image -s aitstep_tb \
        [file join $model_folder aitstep.sv] [file join $root model aitstep_tb.sv]
    if {[catch {exec vvp -n $image +aitstep_params=$params 2>@1} output]} {
        return "failed: $output"
    }
    return $output
}

# Copy a parameter file without the lines that match a pattern, or with one line added
proc edited {name drop {add {}}} {
    global cases work
    set lines {}
    foreach line [split [string trim [tcltest::viewFile [file join $cases model_offset.params]]] \n] {
        if {![string match $drop $line]} {
            lappend lines $line
        }
    }
    if {$add ne {}} {
        lappend lines $add
    }
    return [makeFile [join $lines \n] $name $work]
}

test model-ideal {the testbench passes an ideal DAC} -body {
    string match "*aitstep_tb: PASS*" [testbench [file join $root model] [file join $cases model_ideal.params]]
} -result 1

test model-offset {the testbench passes a follower with offset and floor} -body {
    string match "*aitstep_tb: PASS*" [testbench [file join $root model] [file join $cases model_offset.params]]
} -result 1

test model-planted-bug {a model that drops the follower's offset fails its testbench} -setup {
    set copy [makeDirectory model_copy $work]
    file mkdir [file join $copy model]
    file copy -force [file join $root model aitstep.sv] [file join $copy model aitstep.sv]
    exec patch -s -p1 -d $copy < [file join $cases model_follower_input.patch]
} -body {
    set output [testbench [file join $copy model] [file join $cases model_offset.params]]
    list [string match "failed:*" $output] [string match "*ERROR: code 0:*" $output]
} -result {1 1}

test model-missing-tap {a parameter file without tap 5 fails} -body {
    testbench [file join $root model] [edited missing_tap.params {tap 5 *}]
} -match glob -result {failed:*misses parameters*}

test model-missing-scalar {a parameter file without the falling slew rate fails} -body {
    testbench [file join $root model] [edited missing_slew.params {slew_fall *}]
} -match glob -result {failed:*misses parameters*}

test model-garbled {a parameter file with a word for a number fails} -body {
    testbench [file join $root model] [edited garbled.params {tau_mid *} {tau_mid fast}]
} -match glob -result {failed:*malformed line*}

test model-no-file {a missing parameter file fails} -body {
    testbench [file join $root model] [file join $work absent.params]
} -match glob -result {failed:*cannot open*}

cleanupTests
