# Resistor string layout

# The 64 units of 2 by 15.2 um stand in one row in common-centroid order.
# Units 2j-1 and 2j sit at columns mirrored about the centre of the row,
# unit 2j-1 on the right. Odd units carry current upwards and even units
# downwards, so every link joins two pads on the same edge: tap t(2j-1) runs
# in the channel above the row and tap t(2j) in the channel below. A link is
# a metal2 leg, a metal3 track and a second metal2 leg, each 2 um wide, with
# a 2 by 2 um via2 array at both corners. Each track height is chosen so that
# every link has the same length. A dummy unit closes each end of the row, a
# dummy row runs above and below, and every dummy is tied to vss.

set pitch 2.6
set row_pitch 17.06
set width 2.0
set lowest 2.0
set units 64
set pairs [expr {$units / 2}]
set columns [expr {$units + 2}]
set pad_bottom 0.19
set pad_top 15.87
set unit_height 16.06
set length [expr {(2 * $pairs - 1) * $pitch + 2 * $lowest}]

# via2 rule of Magic's GDS output for cut regions of 1.42 um and wider
set cut 0.19
set cut_space 0.29
set cut_border 0.005

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc column_x {column} {
    global pitch
    return [expr {$column * $pitch}]
}

# Place one rppd unit with its lower left corner at a column and height
proc unit {name column y vias} {
    set x [column_x $column]
    box [um $x] [um $y] [um $x] [um $y]
    set parameters [sg13g2::rppd_defaults]
    dict set parameters w 2.0
    dict set parameters l 15.2
    dict set parameters guard 0
    dict set parameters bar 0
    dict set parameters vias $vias
    magic::gencell sg13g2::rppd $name {*}$parameters
}

# Count the via2 cuts in a square region of the given side
proc cuts {side} {
    global cut cut_space cut_border
    set per_side [expr {int(floor(($side - 2 * $cut_border + $cut_space) / ($cut + $cut_space) + 1e-9))}]
    return [expr {$per_side * $per_side}]
}

# Draw one link between the pads at two columns, with its track at a
# signed offset from the pad centre (up above the row, down below it)
proc link {name index left right pad offset} {
    global width length
    set x1 [column_x $left]
    set x2 [column_x $right]
    set track [expr {$pad + $offset}]
    set half [expr {$width / 2}]
    set side [expr {$offset > 0 ? 1 : -1}]

    # legs from the pads past the track corners
    foreach x [list $x1 $x2] {
        rect metal2 $x [expr {min($pad, $track + $side * $half)}] \
            [expr {$x + $width}] [expr {max($pad, $track + $side * $half)}]
        rect via2 $x [expr {$track - $half}] [expr {$x + $width}] [expr {$track + $half}]
    }

    # track, labelled with the tap name
    rect metal3 $x1 [expr {$track - $half}] [expr {$x2 + $width}] [expr {$track + $half}]
    set middle [expr {($x1 + $x2 + $width) / 2}]
    pin $name metal3 [expr {$middle - $half}] [expr {$track - $half}] \
        [expr {$middle + $half}] [expr {$track + $half}] $index

    # report the centre-line length, squares, corners and cuts a corner
    global report
    set drawn [expr {2 * abs($offset) + $x2 - $x1}]
    set squares [expr {$drawn / $width}]
    set report($index) [format "link %s %.3f %.3f %.4f 2 %d" $name $drawn $width $squares [cuts $width]]
    puts $report($index)
    if {abs($drawn - $length) > 0.0005} {
        error "link $name is $drawn um long, not $length um"
    }
}

# Stop with an error code, since Magic itself goes on after a script error
if {[catch {
    load string64
    snap internal
    puts [format "string64: %d units, link length %.3f um" $units $length]

    # active row, unit k at its common-centroid column
    set centre [expr {$columns / 2}]
    for {set j 1} {$j <= $pairs} {incr j} {
        set odd [expr {2 * $j - 1}]
        set even [expr {2 * $j}]
        set column($odd) [expr {$centre - 1 + $j}]
        set column($even) [expr {$centre - $j}]
        unit r$odd $column($odd) 0 1
        unit r$even $column($even) 0 1
    }

    # dummies at both row ends and in the rows above and below
    unit dummy_left 0 0 0
    unit dummy_right [expr {$columns - 1}] 0 0
    for {set c 0} {$c < $columns} {incr c} {
        unit dummy_above_$c $c $row_pitch 0
        unit dummy_below_$c $c [expr {-$row_pitch}] 0
    }

    # links above the row, taps t1, t3 .. t63, innermost pair highest
    for {set j 1} {$j <= $pairs} {incr j} {
        set odd [expr {2 * $j - 1}]
        set span [expr {(2 * $j - 1) * $::pitch}]
        set offset [expr {($length - $span) / 2}]
        link t$odd $odd $column([expr {$odd + 1}]) $column($odd) $pad_top $offset
    }

    # links below the row, taps t2, t4 .. t62
    for {set j 1} {$j < $pairs} {incr j} {
        set even [expr {2 * $j}]
        set span [expr {2 * $j * $pitch}]
        set offset [expr {($length - $span) / 2}]
        link t$even $even $column($even) $column([expr {$even + 1}]) $pad_bottom [expr {-$offset}]
    }

    # end legs to the bottom edge for vss (unit 1) and top (unit 64)
    set bottom_edge [expr {$pad_bottom - $length / 2 - 4.0}]
    foreach {name index unit_number} [list top 0 $units vss 64 1] {
        set x [column_x $column($unit_number)]
        rect metal2 $x $bottom_edge [expr {$x + $width}] $pad_bottom
        pin $name metal2 $x $bottom_edge [expr {$x + $width}] [expr {$bottom_edge + $width}] $index
    }

    # vss buses on the dummy pads, metal1
    set dummy_pads [list [expr {-$row_pitch + $pad_bottom}] [expr {-$row_pitch + $pad_top}] \
        [expr {$row_pitch + $pad_bottom}] [expr {$row_pitch + $pad_top}]]
    set row_right [expr {[column_x [expr {$columns - 1}]] + $width}]
    foreach y $dummy_pads {
        rect metal1 0 [expr {$y - 0.15}] $row_right [expr {$y + 0.15}]
    }

    # straps through the end columns join the buses and the end dummies
    foreach column_index [list 0 [expr {$columns - 1}]] {
        set x [column_x $column_index]
        rect metal1 $x [expr {-$row_pitch + $pad_bottom - 0.15}] [expr {$x + $width}] \
            [expr {$row_pitch + $pad_top + 0.15}]
    }

    # join the vss leg to the buses of the row below
    set x [column_x $column(1)]
    foreach y [lrange $dummy_pads 0 1] {
        rect via1 [expr {$x + 0.4}] [expr {$y - 0.15}] [expr {$x + 1.6}] [expr {$y + 0.15}]
    }

    # substrate ties beside both row ends, on the vss straps
    foreach x [list [expr {-2.0}] [expr {$row_right + 0.8}]] {
        rect psd $x [expr {-$row_pitch}] [expr {$x + 1.2}] [expr {$row_pitch + $unit_height}]
        rect psc [expr {$x + 0.3}] [expr {-$row_pitch + 0.3}] [expr {$x + 0.9}] \
            [expr {$row_pitch + $unit_height - 0.3}]
    }
    rect metal1 -2.0 [expr {-$row_pitch + $pad_bottom - 0.15}] 0 [expr {$row_pitch + $pad_top + 0.15}]
    rect metal1 $row_right [expr {-$row_pitch + $pad_bottom - 0.15}] [expr {$row_right + 2.0}] \
        [expr {$row_pitch + $pad_top + 0.15}]

    # write the link report in tap order
    set channel [open string64.links w]
    for {set index 1} {$index < $units} {incr index} {
        puts $channel $report($index)
    }
    close $channel

    # write the GDS of every cell
    select top cell
    writeall force
    gds write string64
    puts "string64: wrote string64.gds"
} message]} {
    puts stderr "string64: $message"
    exit 1
}
quit -noprompt
