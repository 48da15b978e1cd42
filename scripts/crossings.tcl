# Crossing runs outside CI

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set folder [file normalize [lindex $argv 0]]
if {$folder eq {}} {
    puts stderr "usage: tclsh scripts/crossings.tcl FOLDER"
    exit 2
}

# bench, crossing and post script of each run
set runs {
    level_shifter_flip sf_cold_hv {}
    loop_ref sf_cold_bcs loop
    loop_out sf_cold_bcs loop
    ref_amp_kick sf_cold_bcs {}
    out_amp_floor ff_hot_low {}
    out_amp_step ff_hot_low {}
}

set rows {}
set failed 0
foreach {bench corner post} $runs {
    set run [file join $folder $bench.$corner]
    puts "crossing: $bench at $corner"
    if {[catch {exec tclsh [file join $root scripts run_deck.tcl] \
            [file join $root bench $bench.sp] $corner $run >@stdout 2>@stderr}]} {
        puts "crossing: $bench at $corner did not run"
        lappend rows [list $bench $corner run failed]
        incr failed
        continue
    }

    # figures from the post script, else from the log itself
    if {$post ne {}} {
        if {[catch {exec tclsh [file join $root scripts $post.tcl] $run} text]} {
            puts "crossing: $bench at $corner: $text"
            lappend rows [list $bench $corner post failed]
            incr failed
            continue
        }
    } else {
        set text [measure::read_file [file join $run run.log]]
    }
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            lappend rows [list $bench $corner $name $value]
        }
    }
}

set channel [open [file join $folder crossings.csv] w]
puts $channel "bench,corner,figure,value"
foreach row $rows {
    puts $channel [join $row ,]
}
close $channel
puts "crossings: [llength $rows] figures in [file join $folder crossings.csv], $failed runs failed"
exit [expr {$failed > 0}]
