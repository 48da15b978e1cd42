# Results table from sign-off reports

package require json

# source of each bench's figures
proc bench_source {bench configuration} {
    if {$configuration eq "string64"} {
        return "extracted string"
    }
    switch -glob -- $bench {
        model { return "model" }
        out_amp_* - ref_amp_* - bias_mirror - level_shifter_* {
            return "block bench, schematic"
        }
        default { return "schematic, extracted string" }
    }
}

# read name, about, figure and stretch of each [[spec]] block
proc read_rows {path rowsName} {
    upvar $rowsName rows
    set channel [open $path]
    set name {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq {[[spec]]}} {
            set name {}
            continue
        }
        if {[regexp {^name = "([^"]+)"} $line -> value]} {
            set name $value
            dict set rows $name about $name
            dict set rows $name bench {}
            dict set rows $name stretch 0
        } elseif {$name ne {} && [regexp {^about = "([^"]+)"} $line -> value]} {
            dict set rows $name about $value
        } elseif {$name ne {} && [regexp {^figure = "([^".]+)\.} $line -> value]} {
            dict set rows $name bench $value
        } elseif {$name ne {} && [regexp {^stretch = true} $line]} {
            dict set rows $name stretch 1
        }
    }
    close $channel
}

# split an item's text into figure, limit and place
proc split_text {text} {
    set place {}
    if {![regexp {^(\S+ ?\S*) \(([^)]+)\)(?: at ([^;]+))?} $text -> figure limit place]} {
        return [list $text {} {}]
    }
    regsub { vdd=(\S+)} $place {, vdd \1 V} place
    regsub { sample (\d+)} $place {, seed \1} place
    if {[regexp {^(\S+) (.+)$} $figure -> value unit]} {
        if {[string is double -strict $value]} {
            set figure "[format %.4g $value] $unit"
        }
        append limit " $unit"
    }
    return [list $figure $limit $place]
}

# take only the rows named after -rows, in the reports' order
set only {}
set rowsAt [lsearch -exact $argv -rows]
if {$rowsAt >= 0} {
    set only [lrange $argv [expr {$rowsAt + 1}] end]
    set argv [lrange $argv 0 [expr {$rowsAt - 1}]]
}
lassign $argv format
set reports [lrange $argv 1 end]
if {$format ni {rst md} || [llength $reports] == 0} {
    puts stderr "usage: tclsh scripts/results_table.tcl rst|md REPORT.json ... \[-rows NAME ...\]"
    exit 1
}

# collect the rows of every configuration
set table {}
foreach report $reports {
    set channel [open $report]
    set data [json::json2dict [read $channel]]
    close $channel
    set configuration [dict get $data name]
    set rows {}
    foreach path [glob -nocomplain signoff/$configuration.toml signoff/$configuration.limits.toml signoff/aitstep.limits.toml] {
        read_rows $path rows
    }
    # stretch rows are reported as notes, not as items
    set items [dict get $data checks spec items]
    foreach note [dict get $data checks spec notes] {
        if {[regexp {^stretch row (\S+), (met|missed)[^:]*: (.*)$} $note -> name verdict text]} {
            lappend items [dict create name $name status [dict get {met pass missed fail} $verdict] text $text]
        }
    }
    foreach item $items {
        set name [dict get $item name]
        if {[llength $only] > 0 && $name ni $only} {
            continue
        }
        if {![dict exists $rows $name]} {
            puts stderr "results_table: $configuration item $name is no \[\[spec\]\] row, left out"
            continue
        }
        lassign [split_text [dict get $item text]] figure limit place
        set status [dict get {pass met fail missed} [dict get $item status]]
        set source [bench_source [dict get $rows $name bench] $configuration]
        set label $name
        if {[dict get $rows $name stretch]} {
            append label " (stretch)"
        }
        lappend table [list $label [dict get $rows $name about] $limit $figure $place $source $status]
    }
    puts stderr "results_table: rows of $configuration read"
}
if {[llength $only] > 0 && [llength $table] != [llength $only]} {
    puts stderr "results_table: [llength $only] rows asked, [llength $table] found"
    exit 1
}

# print the table
if {$format eq "rst"} {
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts "   :widths: 20 34 12 12 14 14 10"
    puts ""
    puts "   * - Row"
    foreach heading {Figure Limit Worst Where Source Status} {
        puts "     - $heading"
    }
    foreach row $table {
        lassign $row label about limit figure place source status
        puts "   * - ``$label``"
        foreach cell [list $about $limit $figure $place $source $status] {
            puts "     - $cell"
        }
    }
} else {
    puts "| Row | Figure | Limit | Worst | Where | Source | Status |"
    puts "|---|---|---|---|---|---|---|"
    foreach row $table {
        lassign $row label about limit figure place source status
        puts "| $label | $about | $limit | $figure | $place | $source | $status |"
    }
}
