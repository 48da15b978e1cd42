# Standalone ngspice run of a bench deck at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# Read the corners of a limits file
proc corners {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(\n\[|$)} $rest -> body
        set corner [dict create res typ cap typ hbt typ]
        foreach line [split $body \n] {
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
                dict set corner $key $value
            }
            if {[regexp {vcore\s*=\s*([0-9.]+)} $line -> value]} {
                dict set corner vcore $value
            }
        }
        dict set result [dict get $corner name] $corner
    }
    return $result
}

lassign $argv deck corner_name folder
if {$folder eq {}} {
    puts stderr "usage: tclsh scripts/run_deck.tcl DECK CORNER FOLDER"
    exit 2
}
set table [dict merge \
    [corners [file join $root signoff aitstep.limits.toml]] \
    [corners [file join $root bench crossings.toml]]]
if {![dict exists $table $corner_name]} {
    puts stderr "unknown corner '$corner_name'"
    exit 2
}
set corner [dict get $table $corner_name]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set deck [file normalize $deck]

# Take the simulator options of the sign-off configuration
set channel [open [file join $root signoff aitstep.toml] r]
set options {}
regexp {\n\[spice\][^\[]*?options\s*=\s*"([^"]*)"} [read $channel] -> options
close $channel
if {$options eq {}} {
    puts stderr "no \[spice\] options in signoff/aitstep.toml"
    exit 2
}

# Header as the sign-off tool writes it
set header [list \
    "* run at $corner_name, [dict get $corner vdd] V, [dict get $corner temp] C" \
    ".lib $models/cornerMOShv.lib mos_[dict get $corner process]" \
    ".lib $models/cornerRES.lib res_[dict get $corner res]" \
    ".lib $models/cornerCAP.lib cap_[dict get $corner cap]" \
    ".option seed=1 $options" \
    ".temp [dict get $corner temp]" \
    ".param vdd=[dict get $corner vdd]" \
    ".param vcore=[dict get $corner vcore]"]

# Run ngspice in the folder
puts "running [file tail $deck] at $corner_name in $folder"
if {[catch {measure::run_spice $deck $folder $header} message]} {
    puts stderr $message
    exit 1
}
