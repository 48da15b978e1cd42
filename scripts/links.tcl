# Tap error from the drawn links of the string

source [file join [file dirname [info script]] measure.tcl]

lassign $argv report netlist
if {$netlist eq {} && [info exists ::env(SIGNOFF_NETLIST)]} {
    set netlist $::env(SIGNOFF_NETLIST)
}
if {$report eq {} || $netlist eq {}} {
    puts stderr "usage: tclsh scripts/links.tcl REPORT NETLIST"
    exit 2
}

if {[catch {
    set units [measure::check_chain [measure::read_file $netlist]]
    set links [measure::read_links [measure::read_file $report]]

    # Take Metal3 and via2 at the high end of the kit's extraction values,
    # 103 mOhm a square and 20 Ohm a cut, against the 1976 Ohm unit.
    set error [measure::link_error $links 1976.0 0.103 20.0]
} message]} {
    puts stderr "links: $message"
    exit 1
}
puts "links: $units units in $netlist, [llength $links] links in $report"
puts [format "link_error_lsb = %.5g" $error]
