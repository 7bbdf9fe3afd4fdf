# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc xschem/sample_switch_layout.tcl

set root [file normalize [file join [file dirname [info script]] ..]]

# SWITCH SIZES FROM THE NETLIST
set chan [open [file join $root build/xschem/sample_switch.spice]]
set text [regsub -all {\n\+} [read $chan] { }]
close $chan
set widths [dict create]
foreach line [split $text \n] {
    if {[regexp {^XM\d+\s+bp_([pn])\[(\d+)\]\s+gate_\1\s+vin\1\s+VSS\s+sky130_fd_pr__nfet_01v8\s+L=0\.15\s+W=(\S+)} $line -> side index w]} {
        dict set widths $side $index $w
    }
}
foreach side {p n} {
    if {[dict size [dict get $widths $side]] != 12} { error "the netlist does not have twelve $side switches of L = 0.15" }
}

# PLATE PINS
# The bottom-plate pins sit where the drivers and the array have them, read from the drivers' GDS.
gds readonly true
gds read [file join $root build/layout/dac_driver.gds]
load dac_driver
set grid [cif scale out]
select top cell
lassign [lmap v [box values] {expr {$v * $grid}}] left - right -
set axis [expr {($left + $right) / 2.0}]
set half [expr {($right - $left) / 2.0}]
set pins [dict create p {} n {}]
foreach side {p n} sign {-1 1} {
    for {set index 0} {$index <= 11} {incr index} {
        findlabel bp_$side\[$index\]
        lassign [lmap v [box values] {expr {$v * $grid}}] x0 - x1 -
        dict set pins $side $index [expr {$sign * (($x0 + $x1) / 2.0 - $axis)}]
    }
}

# DIMENSIONS (um)
# x runs outward from the axis, y up from the bottom edge
set vss_high 0.6
set sample_y 1.05        ;# sample line, metal2
set vin_y 1.9            ;# input bus, metal2
set gate_y 2.75          ;# gate line, metal3, over the switches' poly bars
set switch_y 3.3         ;# switch diffusion
set finger_max 2.0
set track_y 6.0          ;# lowest drain track
set track_pitch 0.8
set vdd_low 12.5
set top 13.0
set pin_width 0.5
set switch_space 0.95    ;# diffusion to the next switch, room for its gate contact
set boot_x 14.0          ;# bootstrap's inner edge
set nmos_y 3.8           ;# bootstrap rows
set pmos_y 9.0
set well_low 8.6
set tap_low 11.75
set sample_b_y 5.8       ;# bootstrap tracks, metal2
set gate_track_y 6.5
set en_y 7.2
set base_y 7.9
set unit 6.0             ;# boot capacitor unit
set unit_gap 1.5

# DRAWING
set flip 0
set origin 0
proc um {v} { format %.3fum $v }
proc place {x0 y0 x1 y1} {
    global flip origin
    if {$flip} { lassign [list [expr {-$x0}] [expr {-$x1}]] x0 x1 }
    lassign [lsort -real [list $x0 $x1]] x0 x1
    lassign [lsort -real [list $y0 $y1]] y0 y1
    box [um [expr {$x0 + $origin}]] [um $y0] [um [expr {$x1 + $origin}]] [um $y1]
}
proc rect {layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    paint $layer
}
proc pin {name layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
proc name {name layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    label $name c $layer
}

# CONTACTS
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# poly contact at x y on poly drawn by the caller
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    mcon $x $y
}

# tap strip contacted along its length
proc tap {type x0 y0 x1 y1} {
    set contact [dict get {psd psc nsd nsc mvpsd mvpsc mvnsd mvnsc} $type]
    set ix [expr {min(0.12, ($x1 - $x0 - 0.17) / 2)}]
    set iy [expr {min(0.12, ($y1 - $y0 - 0.17) / 2)}]
    set cut [list [expr {$x0 + $ix}] [expr {$y0 + $iy}] [expr {$x1 - $ix}] [expr {$y1 - $iy}]]
    rect $type $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect $contact {*}$cut
    rect mcon {*}$cut
}

# Fingers with vertical gates: parts alternates stripe width and gate length. Returns the stripe centres and
# the gate spans.
proc row {device x0 y0 w parts} {
    set diff [dict get {nfet ndiff pfet pdiff mvnfet mvndiff mvpfet mvpdiff} $device]
    set contact [dict get {nfet ndc pfet pdc mvnfet mvndc mvpfet mvpdc} $device]
    set reach [expr {[string match mv* $device] ? 0.2 : 0.13}]
    rect $diff $x0 $y0 [expr {$x0 + [tcl::mathop::+ {*}$parts]}] [expr {$y0 + $w}]
    set x $x0
    set centres {}
    set gates {}
    foreach part $parts index [lsearch -all $parts *] {
        if {$index % 2} {
            rect poly $x [expr {$y0 - $reach}] [expr {$x + $part}] [expr {$y0 + $w + $reach}]
            rect $device $x $y0 [expr {$x + $part}] [expr {$y0 + $w}]
            lappend gates [list $x [expr {$x + $part}]]
        } else {
            set c [expr {$x + $part / 2.0}]
            lappend centres $c
            set cut [list [expr {$c - 0.085}] [expr {$y0 + 0.06}] [expr {$c + 0.085}] [expr {$y0 + $w - 0.06}]]
            rect $contact {*}$cut
            rect li [expr {$c - 0.085}] [expr {$y0 - 0.02}] [expr {$c + 0.085}] [expr {$y0 + $w + 0.02}]
            rect mcon {*}$cut
            rect m1 [expr {$c - 0.115}] $y0 [expr {$c + 0.115}] [expr {$y0 + $w}]
        }
        set x [expr {$x + $part}]
    }
    return [list $centres $gates]
}

# n fingers of stripe, gate length l, stripe
proc fingers {n l} {
    set parts {0.29}
    for {set i 0} {$i < $n} {incr i} { lappend parts $l 0.29 }
    return $parts
}

# metal1 from a stripe centre at x between two heights
proc riser {x y0 y1} {
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# INPUT SWITCH
# Fingers of at most finger_max on one diffusion, sources on the input bus below, drains up to their track and
# the gate on a poly bar under the diffusion, contacted at its inner end onto the gate line.
proc switch_extent {w} {
    global finger_max
    set n [expr {int(ceil($w / $finger_max - 1e-9))}]
    return [expr {($n + 1) * 0.29 + $n * 0.15}]
}
proc input_switch {x0 w track u} {
    global finger_max switch_y vin_y gate_y top pin_width
    set n [expr {int(ceil($w / $finger_max - 1e-9))}]
    set wf [expr {round($w / $n / 0.005) * 0.005}]
    lassign [row nfet $x0 $switch_y $wf [fingers $n 0.15]] centres gates
    set g [expr {$x0 - 0.38}]
    rect poly [expr {$x0 - 0.6}] [expr {$gate_y - 0.17}] [lindex $gates end 1] [expr {$gate_y + 0.17}]
    foreach gate $gates { rect poly [lindex $gate 0] [expr {$gate_y + 0.17}] [lindex $gate 1] $switch_y }
    rect poly [expr {$g - 0.165}] [expr {$gate_y - 0.17}] [expr {$g + 0.165}] [expr {$gate_y + 0.17}]
    poly_contact $g $gate_y
    via1 $g $gate_y
    via2 $g $gate_y
    set top_y [expr {$switch_y + $wf}]
    foreach c $centres index [lsearch -all $centres *] {
        if {$index % 2} {
            riser $c $switch_y $track
            via1 $c $track
        } else {
            riser $c $vin_y $top_y
            via1 $c $vin_y
        }
    }
    set drains [lmap c $centres index [lsearch -all $centres *] {expr {$index % 2 ? $c : [continue]}}]
    set near [expr {min([lindex $drains 0], $u) - 0.16}]
    set far [expr {max([lindex $drains end], $u) + 0.16}]
    rect m2 $near [expr {$track - 0.16}] $far [expr {$track + 0.16}]
    via2 $u $track
    rect m3 [expr {$u - $pin_width / 2}] [expr {$track - 0.19}] [expr {$u + $pin_width / 2}] $top
    return [list $g [expr {$x0 + [switch_extent $w]}]]
}

# BOOTSTRAP CELL
# Drawn once for the N side, x outward from the axis, and placed mirrored for the P side.
load bootstrap -silent
drc off
snap internal
set b $boot_x

# sample inverter, M2 under M1 on one gate
lassign [row mvnfet [expr {$b + 0.3}] $nmos_y 0.42 [fingers 1 1.0]] nmos_a
lassign [row mvpfet [expr {$b + 0.8}] $pmos_y 0.84 [fingers 1 0.5]] pmos_a
rect poly [expr {$b + 1.09}] [expr {$nmos_y + 0.62}] [expr {$b + 1.59}] [expr {$pmos_y - 0.2}]
rect poly [expr {$b - 0.265}] 4.835 [expr {$b + 1.09}] 5.165
poly_contact [expr {$b - 0.1}] 5.0
riser [expr {$b - 0.1}] [expr {$sample_y}] 5.0
via1 [expr {$b - 0.1}] $sample_y
set sample_b_x [lindex $nmos_a 1]
riser $sample_b_x $nmos_y [expr {$pmos_y + 0.84}]
via1 $sample_b_x $sample_b_y
riser [lindex $nmos_a 0] 0 $nmos_y
riser [lindex $pmos_a 0] $pmos_y $vdd_low

# gate inverter, M8 under M7, M7 in two fingers joined by a bar under it
set x [expr {$b + 2.5}]
lassign [row mvnfet $x $nmos_y 1.0 [fingers 1 0.5]] nmos_b
lassign [row mvpfet $x $pmos_y 2.0 [fingers 2 0.5]] pmos_b gates_b
rect poly [expr {$x + 0.29}] [expr {$nmos_y + 1.2}] [expr {$x + 0.79}] $pmos_y
set head [expr {$x + 2.05}]
rect poly [expr {$x + 0.29}] 8.45 [expr {$head + 0.165}] 8.8
poly_contact $head 8.62
riser $head $gate_track_y 8.62
via1 $head $gate_track_y
set en_x [lindex $nmos_b 1]
riser $en_x $nmos_y [expr {$pmos_y + 2.0}]
via1 $en_x $en_y
riser [lindex $nmos_b 0] 0 $nmos_y
foreach c [list [lindex $pmos_b 0] [lindex $pmos_b 2]] { riser $c $pmos_y $vdd_low }
set vdd_well [list [expr {$b + 0.4}] [expr {$x + 2.25}]]

# M6 with its gate contacted inside the long gate, M9 in four fingers
set x [expr {$b + 5.4}]
lassign [row mvnfet $x $nmos_y 0.42 [fingers 1 1.0]] nmos_c
rect poly [expr {$x + 0.29}] [expr {$nmos_y + 0.62}] [expr {$x + 1.29}] 5.415
set c [expr {$x + 0.79}]
poly_contact $c 5.25
riser $c 5.25 $sample_b_y
via1 $c $sample_b_y
riser [lindex $nmos_c 1] $nmos_y $gate_track_y
via1 [lindex $nmos_c 1] $gate_track_y
riser [lindex $nmos_c 0] 0 $nmos_y
set x [expr {$b + 7.5}]
lassign [row mvnfet $x $nmos_y 1.0 [fingers 4 0.5]] nmos_d gates_d
set head [expr {$x + 3.6}]
rect poly [expr {$x + 0.29}] 5.1 [expr {$head + 0.165}] 5.44
foreach g $gates_d { rect poly [lindex $g 0] [expr {$nmos_y + 1.2}] [lindex $g 1] 5.1 }
poly_contact $head 5.27
riser $head 5.27 $en_y
via1 $head $en_y
foreach c $nmos_d index [lsearch -all $nmos_d *] {
    if {$index % 2} {
        riser $c $nmos_y $base_y
        via1 $c $base_y
    } else {
        riser $c 0 $nmos_y
    }
}
set base_x0 [lindex $nmos_d 1]

# M4 and M3 in the boost well, each two fingers joined by a bar under it
set x [expr {$b + 12.3}]
lassign [row mvpfet $x $pmos_y 2.35 [fingers 2 0.5]] pmos_e gates_e
set head [expr {$x - 0.15}]
rect poly [expr {$head - 0.165}] 8.45 [lindex $gates_e end 1] 8.8
poly_contact $head 8.62
riser $head $sample_b_y 8.62
via1 $head $sample_b_y
riser [lindex $pmos_e 1] $gate_track_y $pmos_y
via1 [lindex $pmos_e 1] $gate_track_y
set boost_sources [list [lindex $pmos_e 0] [lindex $pmos_e 2]]
set x [expr {$b + 14.8}]
lassign [row mvpfet $x $pmos_y 2.0 [fingers 2 0.5]] pmos_f gates_f
set head [expr {$x + 2.05}]
rect poly [lindex $gates_f 0 0] 8.45 [expr {$head + 0.165}] 8.8
poly_contact $head 8.62
riser $head $gate_track_y 8.62
via1 $head $gate_track_y
riser [lindex $pmos_f 1] $en_y $pmos_y
via1 [lindex $pmos_f 1] $en_y
lappend boost_sources [lindex $pmos_f 0] [lindex $pmos_f 2]
foreach c $boost_sources { riser $c $pmos_y $tap_low }
set boost_well [list [expr {$b + 11.6}] [expr {$x + 2.6}]]

# M5, thin oxide, clear of the thick-oxide marker
set x [expr {$b + 20.0}]
lassign [row nfet $x $nmos_y 1.15 [fingers 2 0.15]] nmos_g gates_g
set head [expr {$x + 1.45}]
rect poly [lindex $gates_g 0 0] 5.1 [expr {$head + 0.165}] 5.44
foreach g $gates_g { rect poly [lindex $g 0] [expr {$nmos_y + 1.15}] [lindex $g 1] 5.1 }
poly_contact $head 5.27
riser $head 5.27 $gate_track_y
via1 $head $gate_track_y
riser [lindex $nmos_g 1] $nmos_y $base_y
via1 [lindex $nmos_g 1] $base_y
foreach c [list [lindex $nmos_g 0] [lindex $nmos_g 2]] {
    riser $c $vin_y $nmos_y
    via1 $c $vin_y
}

# gate down to the gate line
set gate_x [expr {$b + 22.2}]
via2 $gate_x $gate_track_y
rect m3 [expr {$gate_x - 0.25}] $gate_y [expr {$gate_x + 0.25}] $gate_track_y
via2 $gate_x $gate_y

# tracks
set cap_x [expr {$b + 25.0}]
rect m2 $sample_b_x [expr {$sample_b_y - 0.16}] [expr {$b + 12.15}] [expr {$sample_b_y + 0.16}]
rect m2 [expr {$b + 4.55}] [expr {$gate_track_y - 0.16}] $gate_x [expr {$gate_track_y + 0.16}]
rect m2 $en_x [expr {$en_y - 0.16}] [lindex $pmos_f 1] [expr {$en_y + 0.16}]
rect m2 $base_x0 [expr {$base_y - 0.16}] [expr {$cap_x - 0.75}] [expr {$base_y + 0.16}]
name sample_b m2 $sample_b_x [expr {$sample_b_y - 0.16}] [expr {$sample_b_x + 0.3}] [expr {$sample_b_y + 0.16}]
name en m2 $en_x [expr {$en_y - 0.16}] [expr {$en_x + 0.3}] [expr {$en_y + 0.16}]
name base m2 $base_x0 [expr {$base_y - 0.16}] [expr {$base_x0 + 0.3}] [expr {$base_y + 0.16}]

# wells and taps
lassign $vdd_well x0 x1
rect nwell $x0 $well_low $x1 $vdd_low
tap mvnsd [expr {$x0 + 0.4}] $tap_low [expr {$x1 - 0.4}] [expr {$tap_low + 0.4}]
rect m1 [expr {$x0 + 0.4}] $tap_low [expr {$x1 - 0.4}] $vdd_low
lassign $boost_well x0 x1
rect nwell $x0 $well_low $x1 $vdd_low
tap mvnsd [expr {$x0 + 0.4}] $tap_low [expr {$x1 - 0.4}] [expr {$tap_low + 0.4}]
name boost m1 [expr {$x0 + 0.4}] $tap_low [expr {$x0 + 0.8}] [expr {$tap_low + 0.4}]

# BOOT CAPACITOR
# Ten units in a row on one metal3 plate (base), joined by metal4 over their contact strips (boost).
set cap_low 4.5
set cap_end [expr {$cap_x + 10 * $unit + 9 * $unit_gap}]
rect m3 [expr {$cap_x - 1.0}] [expr {$cap_low - 0.15}] [expr {$cap_end + 0.15}] [expr {$cap_low + $unit + 0.15}]
via2 [expr {$cap_x - 0.75}] $base_y
set strap_y 11.9
for {set i 0} {$i < 10} {incr i} {
    set cx [expr {$cap_x + $i * ($unit + $unit_gap)}]
    rect mimcap $cx $cap_low [expr {$cx + $unit}] [expr {$cap_low + $unit}]
    rect mimcc [expr {$cx + 1.0}] [expr {$cap_low + $unit - 2.0}] [expr {$cx + $unit - 1.0}] [expr {$cap_low + $unit - 0.5}]
    rect m4 [expr {$cx + 0.9}] [expr {$cap_low + $unit - 2.1}] [expr {$cx + $unit - 0.9}] [expr {$strap_y + 0.4}]
}
set stack_x [expr {[lindex $boost_well 1] + 0.6}]
rect m1 [expr {[lindex $boost_well 0] + 0.4}] $tap_low [expr {$stack_x + 0.16}] [expr {$tap_low + 0.4}]
via1 $stack_x $strap_y
via2 $stack_x $strap_y
via3 $stack_x $strap_y
rect m4 [expr {$stack_x - 0.3}] [expr {$strap_y - 0.4}] [expr {$cap_end - 0.9}] [expr {$strap_y + 0.4}]

# rails through the cell
rect m1 [expr {$b - 0.5}] 0 [expr {$cap_end + 0.5}] $vss_high
rect m1 [expr {$b - 0.5}] $vdd_low [expr {$cap_end + 0.5}] $top
set boot_end [expr {$cap_end + 0.5}]

# TOP CELL
load sample_switch -silent
drc off
snap internal
set origin $axis

# the bootstrap instances, the N one as drawn
# Keep the bootstrap a subcell under the schematic's instance names: the flat extraction then names its nets
# xboot_p_boost and so on, which the benches probe.
box [um $axis] 0 [um $axis] 0
getcell bootstrap child 0 0 parent [um $axis] 0
identify xboot_n
box [um $axis] 0 [um $axis] 0
getcell bootstrap h child 0 0 parent [um $axis] 0
identify xboot_p

foreach side {p n} {
    set flip [expr {$side eq "p"}]

    # switches near the axis, then at the outer edge
    set msb {4 3 2 1 0}
    set lsb {5 6 7 8 9 10 11}
    set x 0.9
    set inner {}
    foreach index $msb track [lsearch -all $msb *] {
        set w [dict get $widths $side $index]
        lassign [input_switch $x $w [expr {$track_y + $track * $track_pitch}] [dict get $pins $side $index]] g end
        if {$inner eq ""} { set inner $g }
        set x [expr {$end + $switch_space}]
    }
    if {$x > $boot_x - 0.6} { error "the $side switches near the axis run into the bootstrap" }
    set span 0
    foreach index $lsb { set span [expr {$span + [switch_extent [dict get $widths $side $index]] + $switch_space}] }
    set x [expr {$half - 0.3 - $span + $switch_space}]
    if {$x < $boot_end + 1.0} { error "the $side switches at the edge run into the bootstrap" }
    foreach index $lsb track [lsearch -all $lsb *] {
        set w [dict get $widths $side $index]
        lassign [input_switch $x $w [expr {$track_y + $track * $track_pitch}] [dict get $pins $side $index]] g end
        set x [expr {$end + $switch_space}]
    }
    set outer [expr {$end + 0.3}]

    # gate line, input bus and input pin
    rect m3 [expr {$inner - 0.25}] [expr {$gate_y - 0.25}] [expr {$g + 0.25}] [expr {$gate_y + 0.25}]
    name gate_$side m3 [expr {$inner - 0.25}] [expr {$gate_y - 0.25}] [expr {$inner + 0.25}] [expr {$gate_y + 0.25}]
    rect m2 0.6 [expr {$vin_y - 0.3}] $outer [expr {$vin_y + 0.3}]
    via2 2.0 $vin_y
    rect m3 1.75 0 2.25 $vin_y
    pin vin$side m3 1.75 0 2.25 0.5

    # each plate pin on the top edge
    foreach index [concat $msb $lsb] {
        set u [dict get $pins $side $index]
        pin bp_$side\[$index\] m3 [expr {$u - $pin_width / 2}] [expr {$top - 0.5}] [expr {$u + $pin_width / 2}] $top
    }
}
set flip 0

# sample in at the axis, out to both bootstraps
set reach [expr {$boot_x + 0.06}]
rect m2 -$reach [expr {$sample_y - 0.2}] $reach [expr {$sample_y + 0.2}]
via2 0 $sample_y
rect m3 -0.25 0 0.25 $sample_y
pin sample m3 -0.25 0 0.25 0.5

# RAILS
rect m1 -$half 0 $half $vss_high
tap psd [expr {-$half + 0.3}] 0.1 [expr {$half - 0.3}] 0.5
rect m1 -$half $vdd_low $half $top
pin VDD m1 -$half $vdd_low [expr {-$half + 1.0}] $top
pin VSS m1 -$half 0 [expr {-$half + 1.0}] $vss_high

# OUTPUT
select top cell
puts "sample_switch: [join [lmap v [box size] {format %.2f [expr {$v * $grid}]}] { x }] um, axis at x = [format %.2f $half] um"
file mkdir [file join $root build/layout]
gds write [file join $root build/layout/sample_switch.gds]
quit -noprompt
