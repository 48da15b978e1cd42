# Aitstep model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts spectrum.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set lsb $measure::lsb_ideal

# the blocks that the sign-off netlist supplies
set netlist [measure::read_file $::env(SIGNOFF_NETLIST)]
set supplied [regexp -all -inline -line {^\.subckt\s+(\S+)} $netlist]
set supplied [dict values [dict create {*}$supplied]]

# Run a bench deck in its own folder under the sign-off header and netlist,
# with files copied beside it, and return its checked log
proc simulate {name deck {files {}}} {
    global folder root supplied
    puts "model: simulating $name"
    set header [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    if {[catch {measure::run_spice [file join $root $deck] [file join $folder $name] \
            $header $supplied $files} log]} {
        fail "$name: $log"
    }
    measure::check_log $log
    return $log
}

# Run the model in Icarus with a top module and plus arguments, and return
# its output. Each top is compiled once a run.
set compiled {}
proc icarus {name top arguments} {
    global folder root compiled
    set image [file join $folder $top.vvp]
    if {$top ni $compiled} {
        if {[catch {exec iverilog -g2012 -o $image -s $top \
                [file join $root model aitstep.sv] [file join $root model $top.sv] 2>@1} message]} {
            fail "iverilog failed on $top: $message"
        }
        lappend compiled $top
    }
    puts "model: running $top $arguments"
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        fail "vvp failed on $top: $output"
    }
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    if {[string match "*FATAL*" $output] || [string match "*ERROR*" $output]} {
        fail "$top reports errors, see $name.log"
    }
    return $output
}

if {[catch {
    # string tap ratios, from the string alone
    set log [simulate taps bench/string_taps.sp]
    set top [lindex [measure::tagged $log top] 0 0]
    set taps [measure::levels [measure::tagged $log level]]
    if {$top eq {} || [llength $taps] != 64} {
        error "the taps run gave no top or not 64 taps"
    }
    set ratios {}
    foreach level $taps {
        lappend ratios [expr {$level / $top}]
    }

    # reference follower output on the string
    set log [simulate reference bench/model_reference.sp]
    lassign [lindex [measure::tagged $log reference] 0] vref_nominal vtop
    if {$vtop eq {}} {
        error "the reference run printed no level"
    }

    # output follower at the 64 tap levels
    set levels_in {}
    set points {}
    set code 0
    foreach ratio $ratios {
        set level [expr {$ratio * $vtop}]
        lappend levels_in $level
        lappend points [format "%d,%.12g" $code $level]
        incr code
    }
    set include [file join $folder follower_levels.inc]
    set channel [open $include w]
    puts $channel "* tap levels of the measured string, written by scripts/model.tcl"
    puts $channel "Blevel source 0 v = pwl(v(sweep), [join $points ,])"
    close $channel
    simulate follower bench/model_follower.sp [list $include]
    set follower [measure::read_table [file join $folder follower follower.txt]]
    if {[llength [dict get $follower v(out)]] != 64} {
        error "the follower run gave [llength [dict get $follower v(out)]] levels, expected 64"
    }
    set levels_out {}
    foreach code [dict get $follower v-sweep] measured [dict get $follower v(inp)] \
            output [dict get $follower v(out)] level $levels_in {
        if {$code != [llength $levels_out]} {
            error "the follower run is out of order at sweep point $code"
        }
        if {abs($measured - $level) > 1e-6} {
            error "follower input at code $code is $measured V, fed $level V"
        }
        lappend levels_out $output
    }

    # slew rates, time constants and dead times from block steps
    simulate steps bench/model_steps.sp
    set run [file join $folder steps]
    set fits [dict create]
    foreach {region file} {zero step_0_1 floor step_1_0 low step_2_3 mid step_16_17 high step_48_49} {
        set table [measure::read_table [file join $run $file.txt]]
        set time [dict get $table time]
        dict set fits $region [measure::exponential $time [dict get $table v(out)] 100e-9 [lindex $time end]]
    }
    foreach {direction file} {rise step_0_63 fall step_63_0} {
        set table [measure::read_table [file join $run $file.txt]]
        set time [dict get $table time]
        dict set fits $direction [measure::slew $time [dict get $table v(out)] 100e-9 [lindex $time end]]
    }
} message]} {
    fail $message
}

# Write the parameter file
set params [file join $folder aitstep.params]
set channel [open $params w]
puts $channel "# Aitstep model parameters from block runs at $corner, written by scripts/model.tcl"
puts $channel "corner $corner"
puts $channel [format "vref_nominal %.12g" $vref_nominal]
puts $channel [format "vtop %.12g" $vtop]
set code 0
foreach ratio $ratios {
    puts $channel [format "tap %d %.12g" $code $ratio]
    incr code
}
set code 0
foreach input $levels_in output $levels_out {
    puts $channel [format "follower %d %.12g %.12g" $code $input $output]
    incr code
}
puts $channel [format "slew_rise %.6g" [dict get $fits rise slew]]
puts $channel [format "slew_fall %.6g" [dict get $fits fall slew]]
foreach region {low mid high zero floor} {
    puts $channel [format "tau_%s %.6g" $region [dict get $fits $region tau]]
    puts $channel [format "lag_%s %.6g" $region [dict get $fits $region lag]]
}
puts $channel [format "lag_rise %.6g" [dict get $fits rise lag]]
close $channel
puts "model: parameters in $params"
set plusarg +aitstep_params=$params

# self-checking testbench on the new parameters
set output [icarus testbench aitstep_tb [list $plusarg]]
if {![string match "*aitstep_tb: PASS*" $output]} {
    fail "the model testbench did not pass, see testbench.log"
}

if {[catch {
    # model levels, steps and sine
    set model_levels [measure::levels [measure::tagged [icarus levels aitstep_run [list $plusarg +mode=levels]] level]]
    set model [measure::transfer $model_levels]

    set output [icarus steps aitstep_run [list $plusarg +mode=steps]]
    set time {}
    set wave {}
    foreach row [measure::tagged $output wave] {
        lappend time [lindex $row 0]
        lappend wave [lindex $row 1]
    }
    set settle [dict create]
    foreach row [measure::tagged $output edge] {
        lassign $row from to edge
        set exit [measure::last_exit $time $wave $edge [expr {$edge + 10e-6}] [expr {$to * $lsb}] [expr {0.5 * $lsb}]]
        dict set settle [expr {int($from)}]_[expr {int($to)}] [expr {1e6 * ($exit - $edge)}]
    }

    set samples {}
    foreach row [measure::tagged [icarus sine aitstep_run [list $plusarg +mode=sine]] sample] {
        lappend samples [lindex $row 1]
    }
    lassign [spectrum::sfdr $samples 7] sfdr spur_bin

    # the whole DAC on transistors beside the model
    set log [simulate transfer bench/transfer.sp]
    set levels [measure::levels [measure::tagged $log level]]
    measure::check_bits [measure::tagged $log bits]
    set transistors [measure::transfer $levels]
} message]} {
    fail $message
}

# per-code table and the largest INL difference
set error 0.0
set worst 0
set channel [open [file join $folder model_codes.csv] w]
puts $channel "code,transistor_mv,model_mv,transistor_inl_lsb,model_inl_lsb"
for {set code 0} {$code < 64} {incr code} {
    set row [format "%d,%.4f,%.4f" $code [expr {1000.0 * [lindex $levels $code]}] \
        [expr {1000.0 * [lindex $model_levels $code]}]]
    if {$code >= 1} {
        set inl_transistor [lindex [dict get $transistors inl] [expr {$code - 1}]]
        set inl_model [lindex [dict get $model inl] [expr {$code - 1}]]
        append row [format ",%.5f,%.5f" $inl_transistor $inl_model]
        if {abs($inl_model - $inl_transistor) > $error} {
            set error [expr {abs($inl_model - $inl_transistor)}]
            set worst $code
        }
    } else {
        append row ",,"
    }
    puts $channel $row
}
close $channel

puts [format "inl_error_lsb = %.5g" $error]
puts [format "inl_error_code = %d" $worst]
puts [format "model_inl_lsb = %.5g" [dict get $model inl_max_lsb]]
puts [format "model_dnl_lsb = %.5g" [dict get $model dnl_max_lsb]]
puts [format "transistor_inl_lsb = %.5g" [dict get $transistors inl_max_lsb]]
foreach step {0_63 63_0 0_1 1_0} {
    puts [format "settle_us_%s = %.5g" $step [dict get $settle $step]]
}
puts [format "sfdr_dbc = %.4g" $sfdr]
puts [format "sfdr_spur_bin = %d" $spur_bin]
foreach region {low mid high zero floor} {
    puts [format "tau_%s_ns = %.4g" $region [expr {1e9 * [dict get $fits $region tau]}]]
}
puts [format "slew_rise_v_per_us = %.4g" [expr {1e-6 * [dict get $fits rise slew]}]]
puts [format "slew_fall_v_per_us = %.4g" [expr {1e-6 * [dict get $fits fall slew]}]]
