# INL and DNL plot of a per-code table
#
# usage: tclsh scripts/plot_codes.tcl CODES_CSV PNG TITLE

lassign $argv table png title
if {$png eq {}} {
    puts stderr "usage: tclsh scripts/plot_codes.tcl CODES_CSV PNG TITLE"
    exit 2
}
if {![file readable $table]} {
    puts stderr "plot_codes: cannot read $table"
    exit 1
}

# Write the gnuplot commands beside the plot
set commands [file rootname $png].gp
set channel [open $commands w]
puts $channel [join [list \
    "set terminal pngcairo size 720,480 font ',10'" \
    "set output '$png'" \
    "set datafile separator ','" \
    "set key bottom right" \
    "set grid" \
    "set xlabel 'code'" \
    "set ylabel 'LSB'" \
    "set xrange \[0:63\]" \
    "set title '$title'" \
    "plot '$table' using 1:4 every ::1 with linespoints pt 7 ps 0.5 title 'INL, endpoint fit', \\" \
    "     '' using 1:5 every ::2 with linespoints pt 5 ps 0.5 title 'DNL'"] \n]
close $channel

puts "plotting $table to $png"
if {[catch {exec gnuplot $commands 2>@1} message]} {
    puts stderr "plot_codes: gnuplot failed: $message"
    exit 1
}
