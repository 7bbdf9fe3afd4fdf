# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc xschem/cdac_layout.tcl

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set chan [open [file join $root menkap/weights.json]]
set array [::json::json2dict [read $chan]]
close $chan

# DIMENSIONS (um)
set unit [dict get $array unit_um]
set enclosure 0.15       ;# metal3 round capm
set contact_inset 0.5    ;# capm round each unit's via3 field
set gap 1.5              ;# capm to capm; keeps unrelated metal3 1.34 from capm
set bridge_gap 2.0       ;# room for the top plate's via3 on the bridge's metal3
set clear 1.4            ;# capm to a tab or wire band of another row
set wire 0.4             ;# metal2 bottom-plate wires
set pitch 0.7
set line 0.5             ;# metal3 bus lines
set line_pitch 0.9
set margin 0.6           ;# frame edge outside the ring, room for the dummy ties
set strap_low [expr {$unit / 2.0 - 0.25}]      ;# metal4 strap along the middle of each row
set strap_high [expr {$unit / 2.0 + 0.25}]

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

    # largest remainder over the rest, in order of distance
    set total 0
    dict for {name n} $counts { incr total [expr {$n / 2}] }
    set given [dict create]
    foreach name $names { dict set given $name 0 }
    set step 0
    foreach pair $pairs {
        incr step
        set best ""
        set lag -1e9
        foreach name $names {
            set want [expr {[dict get $counts $name] / 2}]
            if {[dict get $given $name] >= $want} continue
            set behind [expr {$want * $step / double($total) - [dict get $given $name]}]
            if {$behind > $lag} { set lag $behind; set best $name }
        }
        dict incr given $best
        lassign $pair d r c
        dict set grid $r,$c $best
        dict set grid [expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}] $best
    }
    if {[dict size $grid] != $slots} { error "placement left [expr {$slots - [dict size $grid]}] slots empty" }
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
# ring, MSB block, shield, bridge, shield, LSB block, ring
set columns [list ring]
for {set c 0} {$c < $msb_columns} {incr c} { lappend columns msb }
lappend columns shield bridge shield
for {set c 0} {$c < $lsb_columns} {incr c} { lappend columns lsb }
lappend columns ring
set column_x [list 0.0]
foreach kind [lrange $columns 1 end] {
    set space [expr {$kind eq "bridge" ? $bridge_gap : $gap}]
    lappend column_x [expr {[lindex $column_x end] + $unit + $space}]
}
set bridge_column [lsearch $columns bridge]
set shield_columns [lsearch -all $columns shield]
set ring_columns [lsearch -all $columns ring]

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

# DRAWING
# The P half is drawn as placed; the N half is its mirror image, x -> origin - x.
set flip 0
set origin 0.0
proc um {v} { format %.3fum $v }
proc place {x0 y0 x1 y1} {
    global flip origin
    if {$flip} { lassign [list [expr {$origin - $x1}] [expr {$origin - $x0}]] x0 x1 }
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

# capm on its metal3 plate, with a via3 patch to metal4. Metal4 over the plate reads as stray capacitance of the
# capm node in extraction, so an active unit has one small patch under its strap. A shield's patch sits below the
# strap that crosses it, and a ring dummy's is a strip on its outer side.
proc unit_cell {x y {field full}} {
    global unit enclosure contact_inset strap_low
    rect m3 [expr {$x - $enclosure}] [expr {$y - $enclosure}] [expr {$x + $unit + $enclosure}] [expr {$y + $unit + $enclosure}]
    rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    set near $contact_inset
    set far [expr {$unit - $contact_inset}]
    set strip [expr {$contact_inset + 1.5}]
    switch $field {
        full { set f [list [expr {$unit / 2.0 - 0.5}] [expr {$unit / 2.0 - 0.5}] [expr {$unit / 2.0 + 0.5}] [expr {$unit / 2.0 + 0.5}]] }
        lower { set f [list [expr {$unit / 2.0 - 0.5}] $near [expr {$unit / 2.0 + 0.5}] [expr {$near + 1.0}]] }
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

# The shield between the bridge and the LSB block is crossed by the bridge strap. Its plate is split round the strap
# so that the strap does not lie on grounded metal3 for the width of a unit; two metal2 jumpers keep the halves one
# piece of the frame.
proc split_shield {x y} {
    global unit enclosure strap_low strap_high
    set low [expr {$strap_low - 0.5}]
    set high [expr {$strap_high + 0.5}]
    cut m3 [expr {$x - $enclosure}] [expr {$y + $low}] [expr {$x + $unit + $enclosure}] [expr {$y + $high}]
    rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $low - 0.5}]
    rect mimcap $x [expr {$y + $high + 0.5}] [expr {$x + $unit}] [expr {$y + $unit}]
    set c0 [expr {$unit / 2.0 - 0.5}]
    rect mimcc [expr {$x + $c0}] [expr {$y + 0.5}] [expr {$x + $c0 + 1.0}] [expr {$y + $low - 0.8}]
    rect mimcc [expr {$x + $c0}] [expr {$y + $high + 0.8}] [expr {$x + $c0 + 1.0}] [expr {$y + $unit - 0.5}]
    tie $x $y below
    tie $x $y above
    foreach jx [list 1.0 [expr {$unit - 1.28}]] {
        set jx [expr {$x + $jx}]
        rect m2 [expr {$jx - 0.06}] [expr {$y + $low - 0.4}] [expr {$jx + 0.34}] [expr {$y + $high + 0.4}]
        rect via2 $jx [expr {$y + $low - 0.35}] [expr {$jx + 0.28}] [expr {$y + $low - 0.07}]
        rect via2 $jx [expr {$y + $high + 0.07}] [expr {$jx + 0.28}] [expr {$y + $high + 0.35}]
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

proc draw_half {side} {
    global unit enclosure contact_inset gap bridge_gap clear wire line line_pitch margin strap_low strap_high
    global rows channels columns column_x row_y frame_top wires msb_grid lsb_grid msb_columns lsb_columns
    global bridge_column shield_columns ring_columns

    set first [lindex $column_x 0]
    set last [expr {[lindex $column_x end] + $unit}]
    set bottom [lindex $row_y 0]
    set top_row [lindex $row_y end]
    set bx [lindex $column_x $bridge_column]
    set left_shield [lindex $column_x [lindex $shield_columns 0]]
    set right_shield [lindex $column_x [lindex $shield_columns 1]]

    # FRAME
    # The ring dummies and both shield columns sit on one grounded metal3 frame, which the bridge column leaves
    # at the top.
    rect m3 [expr {$first - $enclosure}] [expr {$bottom - $margin}] [expr {$last + $enclosure}] [expr {$bottom + $unit + $enclosure}]
    rect m3 [expr {$first - $enclosure}] [expr {$top_row - $enclosure}] [expr {$left_shield + $unit + $enclosure}] $frame_top
    rect m3 [expr {$right_shield - $enclosure}] [expr {$top_row - $enclosure}] [expr {$last + $enclosure}] $frame_top
    foreach c [concat $ring_columns $shield_columns] {
        set x [lindex $column_x $c]
        rect m3 [expr {$x - $enclosure}] $bottom [expr {$x + $unit + $enclosure}] $top_row
    }

    # taps in every other gap of the bottom ring
    foreach x [lrange $column_x 1 end] c [lrange [lsearch -all $columns *] 1 end] {
        if {$c % 2} { substrate_tap [expr {$x - $gap / 2}] [expr {$bottom + 1.0}] [expr {$bottom + $unit - 1.0}] }
    }

    # DUMMIES
    foreach x $column_x c [lsearch -all $columns *] {
        unit_cell $x $bottom bottom
        tie $x $bottom below
        if {$c == $bridge_column} continue
        unit_cell $x $top_row top
        tie $x $top_row above
    }
    for {set r 1} {$r <= $rows} {incr r} {
        set y [lindex $row_y $r]
        foreach c $ring_columns field {left right} along {0.2 0.8} {
            unit_cell [lindex $column_x $c] $y $field
            tie [lindex $column_x $c] $y below $along
        }
        unit_cell [lindex $column_x [lindex $shield_columns 0]] $y lower
        tie [lindex $column_x [lindex $shield_columns 0]] $y below
        split_shield [lindex $column_x [lindex $shield_columns 1]] $y
    }

    # BRIDGE
    # One bridge unit a row, its metal3 plate on the top plate: a column of metal3 that leaves at the top edge
    rect m3 [expr {$bx - $enclosure}] [expr {[lindex $row_y 1] - $enclosure}] [expr {$bx + $unit + $enclosure}] $frame_top
    pin top_$side m3 $bx [expr {$frame_top - 0.5}] [expr {$bx + $unit}] $frame_top
    for {set r 1} {$r <= $rows} {incr r} {
        set y [lindex $row_y $r]
        unit_cell $bx $y
        rect m3 [expr {$bx - 0.5}] [expr {$y + $strap_low}] [expr {$bx - $enclosure}] [expr {$y + $strap_high}]
        rect via3 [expr {$bx - 0.40}] [expr {$y + $strap_low + 0.09}] [expr {$bx - 0.08}] [expr {$y + $strap_low + 0.41}]
    }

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
                unit_cell $x $y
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

            # metal4 strap along the row: the top plate ends on the bridge unit's metal3, the bridge node
            # runs along the LSB block, crossed by the spine
            if {$section eq "msb"} {
                rect m4 [expr {[lindex $column_x 1] - $gap / 2}] [expr {$y + $strap_low}] [expr {$bx - 0.015}] [expr {$y + $strap_high}]
            } else {
                rect m4 [expr {$bx + $contact_inset}] [expr {$y + $strap_low}] $strap_end [expr {$y + $strap_high}]
            }
        }
    }

    # BRIDGE SPINE
    # The spine joins the rows in metal4 and climbs to metal5 in the top channel, which leaves over the
    # grounded ring: metal4 there would lie on the frame beside the ring dummies.
    set pad_y [expr {[lindex $row_y $rows] + $unit + 0.6}]
    set cx [expr {$spine + 0.25}]
    rect m4 $spine [expr {[lindex $row_y 1] + $strap_low}] [expr {$spine + 0.5}] $pad_y
    rect m4 [expr {$cx - 0.8}] $pad_y [expr {$cx + 0.8}] [expr {$pad_y + 1.6}]
    rect via4 [expr {$cx - 0.6}] [expr {$pad_y + 0.2}] [expr {$cx + 0.6}] [expr {$pad_y + 1.4}]
    rect m5 [expr {$cx - 0.8}] $pad_y [expr {$cx + 0.8}] $frame_top
    pin bridge_$side m5 [expr {$cx - 0.8}] [expr {$frame_top - 0.5}] [expr {$cx + 0.8}] $frame_top

    # BOTTOM-PLATE WIRES AND BUSES
    # MSB-side wires leave to the left, LSB-side ones to the right, each to a metal3 line outside the frame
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
draw_half p
set right_edge [expr {[lindex $column_x end] + $unit + $clear + [llength $lsb_units] * $line_pitch - ($line_pitch - $line)}]
set origin [expr {2 * $right_edge + 1.0}]
set flip 1
draw_half n
set flip 0

# The two frames join under the LSB-side buses, in metal2 below the bottom ring.
set bottom [lindex $row_y 0]
set join_x0 [expr {[lindex $column_x end] + 1.0}]
set join_x1 [expr {$origin - $join_x0}]
rect m2 [expr {$join_x0 - 0.3}] [expr {$bottom - 0.55}] [expr {$join_x1 + 0.3}] [expr {$bottom - 0.2}]
foreach x [list $join_x0 [expr {$join_x1 - 0.28}]] {
    rect via2 $x [expr {$bottom - 0.515}] [expr {$x + 0.28}] [expr {$bottom - 0.235}]
}
set mid [expr {[lindex $column_x [expr {$bridge_column + 2}]] + $unit / 2.0}]
pin VSS m3 [expr {$mid - 0.5}] [expr {$bottom - $margin}] [expr {$mid + 0.5}] [expr {$bottom - $margin + 0.5}]

# OUTPUT
select top cell
puts "cdac: [join [lmap v [box size] {format %.2f [expr {$v / 200.0}]}] { x }] um, $rows rows, MSB $msb_columns columns, LSB $lsb_columns columns, channels of $widest wires"
file mkdir [file join $root build/layout]
gds write [file join $root build/layout/cdac.gds]
quit -noprompt
