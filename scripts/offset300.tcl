# Mid-code offset statistics of a 300-sample transfer run

source [file join [file dirname [info script]] measure.tcl]

set path [lindex $argv 0]
if {$path eq {}} {
    puts stderr "usage: tclsh scripts/offset300.tcl VALUES_CSV"
    exit 2
}

if {[catch {
    set samples [measure::sample_values [measure::read_file $path] offset_mid]
    if {[llength $samples] != 300} {
        error "$path holds [llength $samples] samples of offset_mid, expected 300"
    }
    set figures [measure::statistics $samples]
} message]} {
    puts stderr "offset300: $message"
    exit 1
}
puts "offset300: [llength $samples] samples of offset_mid from $path"
dict with figures {
    puts [format "offset_mean_mv = %.4g" $mean]
    puts [format "offset_sigma_mv = %.4g" $sigma]
    puts [format "offset_worst_mv = %.4g (%s)" $worst $where]
    puts [format "offset_worst_sigmas = %.3g" [expr {abs($worst - $mean) / $sigma}]]
}
