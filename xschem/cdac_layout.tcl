# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc xschem/cdac_layout.tcl

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set chan [open [file join $root menkap/weights.json]]
set array [::json::json2dict [read $chan]]
close $chan

# DIMENSIONS (um)
set unit [dict get $array unit_um]
set enclosure 0.15       ;# metal3 round capm
set contact_inset 0.5    ;# capm round a dummy's via3 field
set gap 1.5              ;# capm to capm; keeps unrelated metal3 1.34 from capm
set clear 1.4            ;# capm to a tab or wire band of another row
set wire 0.4             ;# metal2 bottom-plate wires
set pitch 0.7
set line 0.5             ;# metal3 bus lines
set line_pitch 0.9
set margin 0.6           ;# frame edge outside the ring, room for the dummy ties
set axis_gap 0.5         ;# innermost bus line to the axis
set strap_low [expr {$unit + $gap / 2.0 - 0.15}]   ;# metal4 strap in the gap above the lower row of a pair
set strap_high [expr {$unit + $gap / 2.0 + 0.15}]
set riser 0.4            ;# metal4 joining the MSB straps
set trim_space 0.3       ;# bridge finger to the top-plate riser
set trim_length 13.0     ;# run of that finger beside the riser

# PLACEMENT
# Each half is a grid of rows, one bridge unit per row. The MSB side is point-symmetric about its centre, and
# the pairs are dealt out so that every capacitor spreads from the middle to the edge.
proc deal {counts rows columns} {
    set slots [expr {$rows * $columns}]
    set names [dict keys $counts]
    set pairs {}
    for {set r 0} {$r < $rows / 2} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set d [expr {hypot($r - ($rows - 1) / 2.0, $c - ($columns - 1) / 2.0)}]
            lappend pairs [list $d $r $c]
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    # capacitors with an odd count share the most central pairs
    set odd {}
    foreach name $names {
        if {[dict get $counts $name] % 2} { lappend odd $name }
    }
    set grid [dict create]
    foreach {a b} $odd pair [lrange $pairs 0 [expr {[llength $odd] / 2 - 1}]] {
        lassign $pair d r c
        dict set grid $r,$c $a
        dict set grid [expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}] $b
        dict incr counts $a -1
        dict incr counts $b -1
    }
    set pairs [lrange $pairs [expr {[llength $odd] / 2}] end]

    # rows each capacitor still lacks, and free pairs per row
    set lacking [dict create]
    set given [dict create]
    foreach name $names {
        dict set given $name 0
        dict set lacking $name {}
        if {[dict get $counts $name] >= $rows} {
            for {set r 0} {$r < $rows / 2} {incr r} { dict lappend lacking $name $r }
        }
    }
    set free [dict create]
    foreach pair $pairs { dict incr free [lindex $pair 1] }

    # largest remainder over the rest, in order of distance
    # A capacitor keeps a pair for every row it still lacks, and a row with no pair to spare goes to one
    # that lacks it.
    set total 0
    dict for {name n} $counts { incr total [expr {$n / 2}] }
    set step 0
    foreach pair $pairs {
        incr step
        lassign $pair d r c
        set open {}
        set needy {}
        foreach name $names {
            set spare [expr {[dict get $counts $name] / 2 - [dict get $given $name]}]
            set missing [dict get $lacking $name]
            if {$spare - 1 < [llength [lsearch -all -inline -not $missing $r]]} continue
            lappend open $name
            if {$r in $missing} { lappend needy $name }
        }
        if {[llength $needy] >= [dict get $free $r]} { set open $needy }
        set best ""
        set lag -1e9
        foreach name $open {
            set want [expr {[dict get $counts $name] / 2}]
            set behind [expr {$want * $step / double($total) - [dict get $given $name]}]
            if {$behind > $lag} { set lag $behind; set best $name }
        }
        if {$best eq ""} { error "placement found no capacitor for row $r" }
        dict incr given $best
        dict incr free $r -1
        dict set lacking $best [lsearch -all -inline -not [dict get $lacking $best] $r]
        dict set grid $r,$c $best
        dict set grid [expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}] $best
    }
    if {[dict size $grid] != $slots} { error "placement left [expr {$slots - [dict size $grid]}] slots empty" }
    dict for {name missing} $lacking {
        if {[llength $missing]} { error "capacitor $name misses rows $missing" }
    }
    return $grid
}

set rows [dict get $array bridge]
set msb_units [dict get $array msb_units]
set lsb_units [concat [dict get $array lsb_units] [dict get $array dummy]]
set msb_count [tcl::mathop::+ {*}$msb_units]
set lsb_count [tcl::mathop::+ {*}$lsb_units]
set msb_columns [expr {($msb_count + $rows - 1) / $rows}]
set lsb_columns [expr {($lsb_count + $rows - 1) / $rows}]
if {$lsb_columns * $rows != $lsb_count} { error "the LSB side does not fill $rows rows" }

set counts [dict create]
set index 0
foreach n $msb_units { dict set counts $index $n; incr index }
set fillers [expr {$msb_columns * $rows - $msb_count}]
if {$fillers} { dict set counts filler $fillers }
set msb_grid [deal $counts $rows $msb_columns]
set counts [dict create]
foreach n $lsb_units { dict set counts $index $n; incr index }
set lsb_grid [deal $counts $rows $lsb_columns]

# COLUMNS
# From the axis outward: MSB bus lines, ring, MSB block, shield, bridge, shield, LSB block, ring, LSB bus lines
set columns [list ring]
for {set c 0} {$c < $msb_columns} {incr c} { lappend columns msb }
lappend columns shield bridge shield
for {set c 0} {$c < $lsb_columns} {incr c} { lappend columns lsb }
lappend columns ring
set inner [expr {$axis_gap + ([llength $msb_units] - 1) * $line_pitch + $line + $clear}]
set column_x {}
for {set c 0} {$c < [llength $columns]} {incr c} { lappend column_x [expr {$inner + $c * ($unit + $gap)}] }
set bridge_column [lsearch $columns bridge]
set shield_columns [lsearch -all $columns shield]
set ring_columns [lsearch -all $columns ring]
set outer [expr {[lindex $column_x end] + $unit + $clear + ([llength $lsb_units] - 1) * $line_pitch + $line}]

# WIRING CHANNELS
# Rows pair up round a wiring channel and the outer rows wire outwards: row 0 down, rows 1 and 2 into the channel
# between them, row 3 up. The channels between rows 0 and 1 and between rows 2 and 3 carry no wire.
if {$rows % 2} { error "the layout needs an even number of bridge units, one per row" }
proc channel_of {r} { expr {$r % 2 ? ($r + 1) / 2 : $r / 2} }
set channels [expr {$rows / 2 + 1}]
set wires [dict create]
set widest 0
foreach section {msb lsb} grid [list $msb_grid $lsb_grid] width [list $msb_columns $lsb_columns] {
    for {set k 0} {$k < $channels} {incr k} {
        set nets {}
        for {set r 0} {$r < $rows} {incr r} {
            if {[channel_of $r] != $k} continue
            for {set c 0} {$c < $width} {incr c} { lappend nets [dict get $grid $r,$c] }
        }
        set nets [lsort -unique $nets]
        dict set wires $section,$k $nets
        set widest [expr {max($widest, [llength $nets])}]
    }
}
set band [expr {$widest * $pitch - ($pitch - $wire)}]

# ROWS
# bottoms of the ring row, the active rows and the top ring row
set row_y [list $margin]
set band_y [list [expr {$margin + $unit + $clear}]]
set y [expr {$margin + $unit + $clear + $band + $contact_inset}]
for {set r 0} {$r < $rows} {incr r} {
    lappend row_y $y
    set y [expr {$y + $unit}]
    if {$r == $rows - 1} {
        lappend band_y [expr {$y + $contact_inset}]
        set y [expr {$y + $contact_inset + $band + $clear}]
    } elseif {$r % 2 == 0} {
        set y [expr {$y + $gap}]
    } else {
        lappend band_y [expr {$y + $clear}]
        set y [expr {$y + 2 * $clear + $band}]
    }
}
lappend row_y $y
set frame_top [expr {$y + $unit + $margin}]

# RESET STRIP
# drain, gate, source under vcm, then reset_top
set gate_y [expr {$frame_top + 1.4}]
set stack_y [expr {$frame_top + 1.05}]     ;# keeps the stack's metal3 1.34 from the top ring's capm
set vcm_y [expr {$gate_y + 0.175}]
set reset_y [expr {$gate_y + 0.775}]
set cell_top [expr {$frame_top + 2.8}]

# DRAWING
# Coordinates run outward from the axis; the N half is drawn as given and the P half as its mirror image.
set flip 0
set axis $outer
proc um {v} { format %.3fum $v }
proc place {x0 y0 x1 y1} {
    global flip axis
    lassign [lsort -real [list $x0 $x1]] x0 x1
    lassign [lsort -real [list $y0 $y1]] y0 y1
    if {$flip} {
        lassign [list [expr {$axis - $x1}] [expr {$axis - $x0}]] x0 x1
    } else {
        set x0 [expr {$axis + $x0}]
        set x1 [expr {$axis + $x1}]
    }
    box [um $x0] [um $y0] [um $x1] [um $y1]
}
proc rect {layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    paint $layer
}
proc cut {layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    erase $layer
}
proc pin {name layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# the y of wire n of channel k, and a via2 onto it centred at x
proc wire_y {k n} {
    global band_y pitch
    expr {[lindex $band_y $k] + $n * $pitch}
}
proc wire_via {x wy} {
    rect via2 [expr {$x - 0.14}] [expr {$wy + 0.06}] [expr {$x + 0.14}] [expr {$wy + 0.34}]
}

# capm on its metal3 plate, with a via3 field to metal4. Metal4 over the plate reads as stray capacitance of the
# capm node in extraction, so an active unit has a single cut near the edge that faces its row pair's strap and a
# stub out to the strap in the gap (field up or down). A dummy's field is a strip or a corner beside its tie.
proc unit_cell {x y {field full}} {
    global unit enclosure contact_inset gap
    rect m3 [expr {$x - $enclosure}] [expr {$y - $enclosure}] [expr {$x + $unit + $enclosure}] [expr {$y + $unit + $enclosure}]
    rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    set near $contact_inset
    set far [expr {$unit - $contact_inset}]
    set strip [expr {$contact_inset + 1.5}]
    set middle [expr {$unit / 2.0}]
    if {$field in {up down}} {
        set cy [expr {$field eq "up" ? $unit - $near : $near}]
        rect m4 [expr {$x + $middle - 0.17}] [expr {$y + $cy - 0.17}] [expr {$x + $middle + 0.17}] [expr {$y + $cy + 0.17}]
        rect mimcc [expr {$x + $middle - 0.16}] [expr {$y + $cy - 0.16}] [expr {$x + $middle + 0.16}] [expr {$y + $cy + 0.16}]
        if {$field eq "up"} {
            rect m4 [expr {$x + $middle - 0.15}] [expr {$y + $cy}] [expr {$x + $middle + 0.15}] [expr {$y + $unit + $gap / 2.0}]
        } else {
            rect m4 [expr {$x + $middle - 0.15}] [expr {$y - $gap / 2.0}] [expr {$x + $middle + 0.15}] [expr {$y + $cy}]
        }
        return
    }
    switch $field {
        lower { set f [list [expr {$middle - 0.5}] $near [expr {$middle + 0.5}] [expr {$near + 1.0}]] }
        corner { set f [list $near $near [expr {$near + 1.0}] [expr {$near + 1.0}]] }
        upper_corner { set f [list $near [expr {$far - 1.0}] [expr {$near + 1.0}] $far] }
        bottom { set f [list $near $near $far $strip] }
        top { set f [list $near [expr {$unit - $strip}] $far $far] }
        left { set f [list $near $near $strip $far] }
        right { set f [list [expr {$unit - $strip}] $near $far $far] }
    }
    lassign $f x0 y0 x1 y1
    rect mimcc [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
}

# a dummy's capm tied to the grounded metal3 just outside it, so that both plates sit on VSS
proc tie {x y where {along 0.5}} {
    global unit contact_inset
    set cx [expr {$x + $along * $unit}]
    if {$where eq "below"} {
        rect via3 [expr {$cx - 0.16}] [expr {$y - 0.40}] [expr {$cx + 0.16}] [expr {$y - 0.08}]
        rect m4 [expr {$cx - 0.3}] [expr {$y - 0.47}] [expr {$cx + 0.3}] [expr {$y + $contact_inset + 0.3}]
    } else {
        set top [expr {$y + $unit}]
        rect via3 [expr {$cx - 0.16}] [expr {$top + 0.08}] [expr {$cx + 0.16}] [expr {$top + 0.40}]
        rect m4 [expr {$cx - 0.3}] [expr {$top - $contact_inset - 0.3}] [expr {$cx + 0.3}] [expr {$top + 0.47}]
    }
}

# substrate tap under the frame, stacked up to its metal3
proc substrate_tap {cx y0 y1} {
    rect psd [expr {$cx - 0.3}] $y0 [expr {$cx + 0.3}] $y1
    rect psc [expr {$cx - 0.085}] [expr {$y0 + 0.15}] [expr {$cx + 0.085}] [expr {$y1 - 0.15}]
    rect li [expr {$cx - 0.2}] [expr {$y0 + 0.05}] [expr {$cx + 0.2}] [expr {$y1 - 0.05}]
    rect mcon [expr {$cx - 0.085}] [expr {$y0 + 0.15}] [expr {$cx + 0.085}] [expr {$y1 - 0.15}]
    rect m1 [expr {$cx - 0.2}] [expr {$y0 + 0.05}] [expr {$cx + 0.2}] [expr {$y1 - 0.05}]
    rect via1 [expr {$cx - 0.13}] [expr {$y0 + 0.15}] [expr {$cx + 0.13}] [expr {$y1 - 0.15}]
    rect m2 [expr {$cx - 0.2}] [expr {$y0 + 0.05}] [expr {$cx + 0.2}] [expr {$y1 - 0.05}]
    rect via2 [expr {$cx - 0.14}] [expr {$y0 + 0.15}] [expr {$cx + 0.14}] [expr {$y1 - 0.15}]
}

# via stack from a drain's metal1 up to metal5, centred at x
proc drain_stack {cx} {
    global stack_y gate_y
    rect m1 [expr {$cx - 0.3}] [expr {$stack_y - 0.3}] [expr {$cx + 0.3}] [expr {$gate_y - 0.025}]
    rect m2 [expr {$cx - 0.3}] [expr {$stack_y - 0.25}] [expr {$cx + 0.3}] [expr {$stack_y + 0.25}]
    rect m3 [expr {$cx - 0.3}] [expr {$stack_y - 0.25}] [expr {$cx + 0.3}] [expr {$stack_y + 0.25}]
    rect via1 [expr {$cx - 0.13}] [expr {$stack_y - 0.13}] [expr {$cx + 0.13}] [expr {$stack_y + 0.13}]
    rect via2 [expr {$cx - 0.14}] [expr {$stack_y - 0.14}] [expr {$cx + 0.14}] [expr {$stack_y + 0.14}]
    rect via3 [expr {$cx - 0.16}] [expr {$stack_y - 0.16}] [expr {$cx + 0.16}] [expr {$stack_y + 0.16}]
    rect m4 [expr {$cx - 0.8}] [expr {$stack_y - 0.8}] [expr {$cx + 0.8}] [expr {$stack_y + 0.8}]
    rect via4 [expr {$cx - 0.6}] [expr {$stack_y - 0.6}] [expr {$cx + 0.6}] [expr {$stack_y + 0.6}]
}

# reset switch from x0 to x1, gate leg at the low or high end
proc reset_switch {device x0 x1 leg drain_x} {
    global gate_y reset_y frame_top
    set g $gate_y
    rect ndiff $x0 [expr {$g - 0.29}] $x1 [expr {$g + 0.44}]
    rect poly [expr {$x0 - 0.13}] $g [expr {$x1 + 0.13}] [expr {$g + 0.15}]
    rect $device $x0 $g $x1 [expr {$g + 0.15}]
    foreach low [list [expr {$g - 0.225}] [expr {$g + 0.205}]] {
        rect ndc [expr {$x0 + 0.06}] $low [expr {$x1 - 0.06}] [expr {$low + 0.17}]
        rect li [expr {$x0 - 0.02}] $low [expr {$x1 + 0.02}] [expr {$low + 0.17}]
        rect mcon [expr {$x0 + 0.06}] $low [expr {$x1 - 0.06}] [expr {$low + 0.17}]
    }
    rect m1 [expr {min($x0, $drain_x)}] [expr {$g - 0.255}] [expr {max($x1, $drain_x)}] [expr {$g - 0.025}]

    # gate leg up to the reset_top line, and a tap beyond it
    set s [expr {$leg eq "high" ? 1 : -1}]
    set e [expr {$leg eq "high" ? $x1 : $x0}]
    set pc [expr {$reset_y + 0.115}]
    rect poly [expr {$e + $s * 0.145}] $g [expr {$e + $s * 0.475}] [expr {$pc + 0.25}]
    rect poly $e $g [expr {$e + $s * 0.475}] [expr {$g + 0.15}]
    rect pc [expr {$e + $s * 0.225}] $pc [expr {$e + $s * 0.395}] [expr {$pc + 0.17}]
    rect li [expr {$e + $s * 0.145}] $pc [expr {$e + $s * 0.9}] [expr {$pc + 0.17}]
    rect mcon [expr {$e + $s * 0.6}] $pc [expr {$e + $s * 0.77}] [expr {$pc + 0.17}]
    set tx [expr {$e + $s * 1.2}]
    set ty [expr {$frame_top + 1.1}]
    rect psd [expr {$tx - 0.25}] [expr {$ty - 0.25}] [expr {$tx + 0.25}] [expr {$ty + 0.25}]
    rect psc [expr {$tx - 0.085}] [expr {$ty - 0.085}] [expr {$tx + 0.085}] [expr {$ty + 0.085}]
    rect li [expr {$tx - 0.085}] [expr {$ty - 0.17}] [expr {$tx + 0.085}] [expr {$ty + 0.17}]
    rect mcon [expr {$tx - 0.085}] [expr {$ty - 0.085}] [expr {$tx + 0.085}] [expr {$ty + 0.085}]
    rect m1 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
    rect via1 [expr {$tx - 0.13}] [expr {$ty - 0.13}] [expr {$tx + 0.13}] [expr {$ty + 0.13}]
    rect m2 [expr {$tx - 0.2}] [expr {$frame_top - 0.45}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
    rect via2 [expr {$tx - 0.14}] [expr {$frame_top - 0.42}] [expr {$tx + 0.14}] [expr {$frame_top - 0.14}]
    drain_stack $drain_x
}

proc draw_half {side} {
    global unit enclosure contact_inset gap clear wire line line_pitch margin strap_low strap_high riser trim_space trim_length
    global rows channels columns column_x row_y frame_top wires msb_grid lsb_grid msb_columns lsb_columns
    global bridge_column shield_columns ring_columns cell_top gate_y vcm_y reset_y

    set first [lindex $column_x 0]
    set last [expr {[lindex $column_x end] + $unit}]
    set bottom [lindex $row_y 0]
    set top_row [lindex $row_y end]
    set bx [lindex $column_x $bridge_column]
    set left_shield [lindex $column_x [lindex $shield_columns 0]]

    # FRAME
    # The ring dummies and both shield columns sit on one grounded metal3 frame. Its top ring runs on to the
    # axis and joins the other half's, which makes VSS one net.
    rect m3 [expr {$first - $enclosure}] [expr {$bottom - $margin}] [expr {$last + $enclosure}] [expr {$bottom + $unit + $enclosure}]
    rect m3 0 [expr {$top_row - $enclosure}] [expr {$last + $enclosure}] $frame_top
    foreach c [concat $ring_columns $shield_columns] {
        set x [lindex $column_x $c]
        rect m3 [expr {$x - $enclosure}] $bottom [expr {$x + $unit + $enclosure}] $top_row
    }
    pin VSS m3 [expr {$bx + $unit / 2.0 - 0.5}] [expr {$bottom - $margin}] [expr {$bx + $unit / 2.0 + 0.5}] [expr {$bottom - $margin + 0.5}]

    # taps in every other gap of the bottom ring
    foreach x [lrange $column_x 1 end] c [lrange [lsearch -all $columns *] 1 end] {
        if {$c % 2} { substrate_tap [expr {$x - $gap / 2}] [expr {$bottom + 1.0}] [expr {$bottom + $unit - 1.0}] }
    }

    # DUMMIES
    foreach x $column_x {
        unit_cell $x $bottom bottom
        tie $x $bottom below
        unit_cell $x $top_row top
        tie $x $top_row above
    }
    for {set r 1} {$r <= $rows} {incr r} {
        set y [lindex $row_y $r]
        foreach c $ring_columns field {left right} along {0.2 0.8} {
            unit_cell [lindex $column_x $c] $y $field
            tie [lindex $column_x $c] $y below $along
        }
        foreach c $shield_columns {
            if {$r % 2} {
                unit_cell [lindex $column_x $c] $y corner
                tie [lindex $column_x $c] $y below 0.2
            } else {
                unit_cell [lindex $column_x $c] $y upper_corner
                tie [lindex $column_x $c] $y above 0.2
            }
        }
    }

    # BRIDGE
    # One bridge unit a row, its metal3 plate on the top plate. The plates join through narrow necks up to a
    # pad in the top channel; a full-width metal3 column would sit under the fringe of the bridge straps.
    set pad_y [expr {[lindex $row_y $rows] + $unit + 2.0}]
    for {set r 1} {$r <= $rows} {incr r} {
        set y [lindex $row_y $r]
        set next [expr {$r < $rows ? [lindex $row_y [expr {$r + 1}]] : $pad_y}]
        unit_cell $bx $y [expr {$r % 2 ? "up" : "down"}]
        rect m3 [expr {$bx + 0.5}] [expr {$y + $unit}] [expr {$bx + 1.0}] $next
    }
    rect m3 [expr {$bx - $enclosure}] $pad_y [expr {$bx + 1.0}] [expr {$pad_y + 1.6}]

    # TOP PLATE
    # The MSB straps join on a metal4 riser over the grounded shield, well away from the bridge straps' ends. In
    # the top channel a pad takes the riser and the bridge plates up to metal5, which crosses the closed top
    # ring and runs over it to the axis side.
    set rx [expr {$left_shield + 4.0}]
    rect m4 $rx [expr {[lindex $row_y 1] + $strap_low}] [expr {$rx + $riser}] $pad_y
    rect m4 $rx $pad_y [expr {$bx + 1.0}] [expr {$pad_y + 1.6}]
    rect via3 [expr {$bx + 0.05}] [expr {$pad_y + 0.2}] [expr {$bx + 0.85}] [expr {$pad_y + 1.4}]
    rect via4 [expr {$bx - 0.4}] [expr {$pad_y + 0.2}] [expr {$bx + 0.8}] [expr {$pad_y + 1.4}]

    # Keep the run high on the top ring: lower down, its fringe reaches the MSB tabs in the top channel.
    set run_y [expr {$top_row + 4.2}]
    rect m5 [expr {$bx - 0.6}] $pad_y [expr {$bx + 1.0}] [expr {$run_y + 1.6}]
    rect m5 $first $run_y [expr {$bx + 1.0}] [expr {$run_y + 1.6}]
    rect m5 $first $run_y [expr {$first + 1.6}] $cell_top
    pin top_$side m5 $first [expr {$cell_top - 0.5}] [expr {$first + 1.6}] $cell_top

    # ARRAY
    # The bridge spine runs up a gap in the middle of the LSB block, where its neighbours are LSB-side plates
    # rather than the grounded ring.
    set lsb_first [expr {[lindex $shield_columns 1] + 1}]
    set spine [expr {[lindex $column_x [expr {$lsb_first + $lsb_columns / 2}]] - $gap / 2 - 0.25}]
    set strap_end [expr {[lindex $column_x end] - $gap / 2}]
    set tabs [dict create]
    foreach section {msb lsb} grid [list $msb_grid $lsb_grid] width [list $msb_columns $lsb_columns] \
            offset [list 1 $lsb_first] {
        for {set r 0} {$r < $rows} {incr r} {
            set y [lindex $row_y [expr {$r + 1}]]
            set k [channel_of $r]
            for {set c 0} {$c < $width} {incr c} {
                set x [lindex $column_x [expr {$offset + $c}]]
                set net [dict get $grid $r,$c]
                unit_cell $x $y [expr {$r % 2 ? "down" : "up"}]
                set wy [wire_y $k [lsearch [dict get $wires $section,$k] $net]]

                # bottom-plate tab into the channel, ending on its wire
                if {$r % 2} {
                    set tx [expr {$x + $unit - $contact_inset - 1.0}]
                    rect m3 $tx [expr {$y + $unit}] [expr {$tx + 0.5}] [expr {$wy + $wire + 0.05}]
                } else {
                    set tx [expr {$x + $contact_inset + 0.5}]
                    rect m3 $tx [expr {$wy - 0.05}] [expr {$tx + 0.5}] $y
                }
                wire_via [expr {$tx + 0.25}] $wy
                dict lappend tabs $section,$k,$net [expr {$tx + 0.25}]
            }

            # metal4 strap in the gap above the lower row of each pair: the top plate ends on the riser, the
            # bridge node runs from the gap before the bridge unit along the LSB block, crossed by the spine
            if {$r % 2} continue
            if {$section eq "msb"} {
                rect m4 [expr {[lindex $column_x 1] - $gap / 2}] [expr {$y + $strap_low}] [expr {$rx + $riser}] [expr {$y + $strap_high}]
            } else {
                rect m4 [expr {$bx - $gap / 2}] [expr {$y + $strap_low}] $strap_end [expr {$y + $strap_high}]
            }
        }
    }

    # BRIDGE TRIM
    # The bridge node's own load to ground (the straps in the gaps, the spine and the reset drain) raises the
    # weight ratio, and 11 times as much capacitance from the bridge node to the top plate lowers it again. A
    # finger of the lower bridge strap runs beside the top-plate riser for that; both are wiring, so the two
    # keep their balance at every capacitance corner and with the wiring off nominal.
    set fx [expr {$rx + $riser + $trim_space}]
    set y [expr {[lindex $row_y 1] + $strap_low}]
    rect m4 $fx $y [expr {$bx - $gap / 2}] [expr {$y + 0.3}]
    rect m4 $fx $y [expr {$fx + 0.3}] [expr {$y + $trim_length}]

    # BRIDGE SPINE
    # The spine joins the rows in metal4 and climbs to metal5 in the top channel, which leaves over the
    # grounded ring: metal4 there would lie on the frame beside the ring dummies.
    set spine_pad [expr {[lindex $row_y $rows] + $unit + 0.6}]
    set cx [expr {$spine + 0.25}]
    rect m4 $spine [expr {[lindex $row_y 1] + $strap_low}] [expr {$spine + 0.5}] $spine_pad
    rect m4 [expr {$cx - 0.8}] $spine_pad [expr {$cx + 0.8}] [expr {$spine_pad + 1.6}]
    rect via4 [expr {$cx - 0.6}] [expr {$spine_pad + 0.2}] [expr {$cx + 0.6}] [expr {$spine_pad + 1.4}]
    rect m5 [expr {$cx - 0.8}] $spine_pad [expr {$cx + 0.8}] $cell_top
    pin bridge_$side m5 [expr {$cx - 0.8}] [expr {$cell_top - 0.5}] [expr {$cx + 0.8}] $cell_top

    # RESET SWITCHES
    # The bridge node's switch sits on the axis side of the spine, so that the vcm and reset_top lines end
    # short of it.
    set top_x [expr {$first + 0.5}]
    reset_switch nfet $top_x [expr {$top_x + 9.0}] high [expr {$first + 0.8}]
    set bridge_x [expr {$cx - 3.0}]
    reset_switch nfetlvt $bridge_x [expr {$bridge_x + 2.0}] low $cx
    rect m1 0 $vcm_y [expr {$bridge_x + 2.0}] [expr {$vcm_y + 0.4}]
    rect m1 0 $reset_y [expr {$bridge_x - 0.54}] [expr {$reset_y + 0.4}]

    # BOTTOM-PLATE WIRES AND BUSES
    # MSB-side wires leave towards the axis, LSB-side ones outwards, each to a metal3 line outside the frame
    # that carries the pin at the bottom edge. The MSB block's filler units wire to the frame.
    foreach section {msb lsb} {
        set nets {}
        for {set k 0} {$k < $channels} {incr k} { set nets [concat $nets [dict get $wires $section,$k]] }
        set nets [lsort -unique -integer [lsearch -all -inline -not $nets filler]]
        foreach net $nets index [lsearch -all $nets *] {
            if {$section eq "msb"} {
                set lx [expr {$first - $clear - $line - $index * $line_pitch}]
            } else {
                set lx [expr {$last + $clear + $index * $line_pitch}]
            }
            set high $bottom
            for {set k 0} {$k < $channels} {incr k} {
                set n [lsearch [dict get $wires $section,$k] $net]
                if {$n < 0} continue
                set wy [wire_y $k $n]
                set xs [dict get $tabs $section,$k,$net]
                set x0 [expr {min($lx, [tcl::mathfunc::min {*}$xs] - 0.3)}]
                set x1 [expr {max($lx + $line, [tcl::mathfunc::max {*}$xs] + 0.3)}]
                rect m2 $x0 $wy $x1 [expr {$wy + $wire}]
                wire_via [expr {$lx + $line / 2}] $wy
                set high [expr {max($high, $wy + $wire + 0.1)}]
            }
            rect m3 $lx [expr {$bottom - $margin}] [expr {$lx + $line}] $high
            pin bp_$side\[$net\] m3 $lx [expr {$bottom - $margin}] [expr {$lx + $line}] [expr {$bottom - $margin + 0.5}]
        }
    }
    for {set k 0} {$k < $channels} {incr k} {
        set n [lsearch [dict get $wires msb,$k] filler]
        if {$n < 0} continue
        set wy [wire_y $k $n]
        set fx [expr {$first + $unit / 2.0}]
        set xs [dict get $tabs msb,$k,filler]
        rect m2 [expr {$fx - 0.2}] $wy [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$wy + $wire}]
        wire_via $fx $wy
    }
}

# BOTH HALVES
load cdac -silent
drc off
snap internal
draw_half n
set flip 1
draw_half p
set flip 0

# reset_top and vcm pins on the axis
rect m1 -1.0 $reset_y 1.0 [expr {$reset_y + 0.4}]
rect via1 -0.13 [expr {$vcm_y + 0.07}] 0.13 [expr {$vcm_y + 0.33}]
rect m2 -0.2 $vcm_y 0.2 $cell_top
pin reset_top m1 -1.0 $reset_y 1.0 [expr {$reset_y + 0.4}]
pin vcm m2 -0.2 [expr {$cell_top - 0.5}] 0.2 $cell_top

# OUTPUT
select top cell
puts "cdac: [join [lmap v [box size] {format %.2f [expr {$v / 200.0}]}] { x }] um, $rows rows, MSB $msb_columns columns, LSB $lsb_columns columns, channels of $widest wires"
file mkdir [file join $root build/layout]
gds write [file join $root build/layout/cdac.gds]

# UNIT CELLS
# Drawn after the GDS is written, so that cdac.gds holds neither.
set flip 0
set axis 0.0
proc capacitance {file} {
    set caps [dict create top-bottom 0.0 top-substrate 0.0 bottom-substrate 0.0]
    set chan [open $file]
    foreach text [split [read $chan] \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $text -> a b value]} continue
        set ends [lsort [lmap node [list $a $b] {expr {$node in {top bottom} ? $node : "substrate"}}]]
        foreach key [dict keys $caps] {
            if {[lsort [split $key -]] eq $ends} { dict set caps $key [expr {[dict get $caps $key] + $value}] }
        }
    }
    close $chan
    return $caps
}
set middle [expr {$unit / 2.0}]
foreach cell {unit_bare unit_strap} {
    load $cell -silent
    rect m3 -$enclosure -$enclosure [expr {$unit + $enclosure}] [expr {$unit + $enclosure}]
    rect mimcap 0 0 $unit $unit
    if {$cell eq "unit_bare"} {
        pin top mimcap 1.0 1.0 2.0 2.0
    } else {
        set cy [expr {$unit - $contact_inset}]
        rect m4 [expr {$middle - 0.17}] [expr {$cy - 0.17}] [expr {$middle + 0.17}] [expr {$cy + 0.17}]
        rect mimcc [expr {$middle - 0.16}] [expr {$cy - 0.16}] [expr {$middle + 0.16}] [expr {$cy + 0.16}]
        rect m4 [expr {$middle - 0.15}] $cy [expr {$middle + 0.15}] [expr {$unit + $enclosure}]
        pin top m4 [expr {$middle - 0.15}] [expr {$unit - 0.2}] [expr {$middle + 0.15}] [expr {$unit + $enclosure}]
    }
    pin bottom m3 -$enclosure -$enclosure [expr {$unit + $enclosure}] 0.0
    set here [pwd]
    cd [file join $root build/layout]
    extract all
    ext2spice cthresh 0
    ext2spice -o $cell.spice
    cd $here
    set caps [capacitance [file join $root build/layout/$cell.spice]]
    puts "$cell: [join [lmap {key value} $caps {format "%s %.3f fF" $key $value}] {, }]"
}
quit -noprompt
