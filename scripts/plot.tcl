# Aitstep plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc fail {message} {
    puts stderr "plot: $message"
    exit 1
}

proc render {png lines} {
    set commands [file rootname $png].gp
    set channel [open $commands w]
    puts $channel [join [concat [list \
        "set terminal pngcairo size 720,480 font ',10' noenhanced" \
        "set output '$png'" \
        "set grid"] $lines] \n]
    close $channel
    puts "plot: writing $png"
    if {[catch {exec gnuplot $commands 2>@1} message]} {
        fail "gnuplot failed: $message"
    }
}

proc readable {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    return $path
}

# INL and DNL against code of a per-code table
proc plot_codes {png title table} {
    render $png [list \
        "set datafile separator ','" \
        "set key bottom right" \
        "set xlabel 'code'" \
        "set ylabel 'LSB'" \
        "set xrange \[0:63\]" \
        "set title '$title'" \
        "plot '$table' using 1:4 every ::1 with linespoints pt 7 ps 0.5 title 'INL, endpoint fit', \\" \
        "     '' using 1:5 every ::2 with linespoints pt 5 ps 0.5 title 'DNL'"]
}

# Cut the steps 0 to 63 (edge at 7 us) and 0 to 1 (edge at 1 us) out of a
# step run's table into a data file of time after the edge and vout in mV.
proc cut_steps {table data} {
    set columns [measure::read_table $table]
    set time [dict get $columns time]
    set vout [dict get $columns v(vout)]
    set channel [open $data w]
    foreach {edge stop} {7e-6 9.5e-6 1e-6 3.5e-6} {
        lassign [measure::window $time $edge $stop] first last
        for {set index $first} {$index <= $last} {incr index} {
            puts $channel [format "%.5f %.4f" [expr {1e6 * ([lindex $time $index] - $edge)}] \
                [expr {1000.0 * [lindex $vout $index]}]]
        }
        puts $channel "\n"
    }
    close $channel
}

lassign $argv kind png title
set inputs [lrange $argv 3 end]
if {$kind eq {} || $png eq {} || [llength $inputs] == 0} {
    puts stderr [join {
        "usage: tclsh scripts/plot.tcl KIND PNG TITLE INPUT ..."
        "  codes  PNG TITLE CODES_CSV            INL and DNL against code"
        "  worst  PNG TITLE CODES_CSV ...        the same for the table of largest INL or DNL"
        "  model  PNG TITLE MODEL_CODES_CSV      model and transistor INL"
        "  steps  PNG TITLE LABEL STEP_TXT ...   steps 0 to 63 and 0 to 1 of step runs"
        "  loop   PNG TITLE LOOP_FOLDER          output follower loop gain at each code"} \n]
    exit 2
}
set folder [file dirname [file normalize $png]]

switch -- $kind {
    codes {
        plot_codes $png $title [readable [lindex $inputs 0]]
    }
    worst {
        # pick the table of the largest INL or DNL, named by its folder
        set worst -1.0
        foreach table $inputs {
            set rows [split [string trim [measure::read_file [readable $table]]] \n]
            foreach row [lrange $rows 1 end] {
                lassign [split $row ,] code - - inl dnl
                foreach value [list $inl $dnl] {
                    if {$value eq {}} {
                        continue
                    }
                    set value [measure::number $value "INL or DNL of code $code in $table"]
                    if {abs($value) > $worst} {
                        set worst [expr {abs($value)}]
                        set chosen $table
                    }
                }
            }
        }
        set corner [file tail [file dirname $chosen]]
        puts "plot: largest INL or DNL, [format %.4f $worst] LSB, at $corner"
        plot_codes $png "$title, $corner" $chosen
    }
    model {
        set table [readable [lindex $inputs 0]]
        render $png [list \
            "set datafile separator ','" \
            "set key bottom right" \
            "set xlabel 'code'" \
            "set ylabel 'INL (LSB)'" \
            "set xrange \[0:63\]" \
            "set title '$title'" \
            "plot '$table' using 1:4 every ::1 with linespoints pt 7 ps 0.5 title 'transistors', \\" \
            "     '' using 1:5 every ::1 with lines lw 2 title 'model'"]
    }
    steps {
        if {[llength $inputs] % 2 != 0} {
            fail "steps takes pairs of LABEL STEP_TXT"
        }
        set rising {}
        set first {}
        set index 0
        foreach {label table} $inputs {
            set data [file join $folder [file rootname [file tail $png]]_$index.dat]
            cut_steps [readable $table] $data
            lappend rising "'$data' index 0 with lines lw 2 title '$label'"
            lappend first "'$data' index 1 with lines lw 2 title '$label'"
            incr index
        }
        render $png [list \
            "set multiplot layout 1,2 title '$title'" \
            "set xlabel 'time after the code edge (us)'" \
            "set ylabel 'vout (mV)'" \
            "set key bottom right" \
            "set title 'code 0 to 63'" \
            "plot [join $rising {, }], 1181.25 with lines dt 2 lc 'black' title 'ideal'" \
            "set title 'code 0 to 1'" \
            "set key top left" \
            "plot [join $first {, }], 18.75 with lines dt 2 lc 'black' title 'ideal', 9.375 with lines dt 3 lw 1.5 lc 'dark-gray' title 'half-LSB band', 28.125 with lines dt 3 lw 1.5 lc 'dark-gray' notitle" \
            "unset multiplot"]
    }
    loop {
        set loops [readable [lindex $inputs 0]]
        set magnitude {}
        set phase {}
        foreach code {63 32 1} {
            set rows [measure::read_loop [readable [file join $loops loop_$code]]]
            set data [file join $folder loop_$code.dat]
            set channel [open $data w]
            foreach point [measure::loop_points $rows] {
                puts $channel [format "%.6g %.4f %.3f" {*}$point]
            }
            close $channel
            lappend magnitude "'$data' using 1:2 with lines lw 2 title 'code $code'"
            lappend phase "'$data' using 1:3 with lines lw 2 title 'code $code'"
        }
        render $png [list \
            "set multiplot layout 2,1 title '$title'" \
            "set logscale x" \
            "set xrange \[1e3:1e8\]" \
            "set ylabel 'loop gain (dB)'" \
            "plot [join $magnitude {, }], 0 with lines dt 2 lc 'black' notitle" \
            "set xlabel 'frequency (Hz)'" \
            "set ylabel 'phase (deg)'" \
            "plot [join $phase {, }], -180 with lines dt 2 lc 'black' notitle" \
            "unset multiplot"]
    }
    default {
        fail "unknown plot '$kind'"
    }
}
