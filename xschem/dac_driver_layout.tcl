# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc xschem/dac_driver_layout.tcl

set root [file normalize [file join [file dirname [info script]] ..]]

# SIZES FROM THE NETLIST
set chan [open [file join $root build/xschem/dac_driver.spice]]
set text [regsub -all {\n\+} [read $chan] { }]
close $chan
set devices {}
foreach line [split $text \n] {
    if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__([np])fet_01v8\s+L=(\S+)\s+W=(\S+)} $line -> d g s type l w]} {
        lappend devices [dict create type $type d $d g $g s $s w $w l $l]
    }
}

# the one device of a type with the given drain and gate
proc device {type d g} {
    global devices
    set found {}
    foreach dev $devices {
        if {[dict get $dev type] eq $type && [dict get $dev d] eq $d && [dict get $dev g] eq $g} { lappend found $dev }
    }
    if {[llength $found] != 1} { error "the netlist has [llength $found] ${type}fets from $g to $d" }
    return [lindex $found 0]
}
proc gate_of {type d} {
    global devices
    foreach dev $devices {
        if {[dict get $dev type] eq $type && [dict get $dev d] eq $d} { return [dict get $dev g] }
    }
    error "the netlist has no ${type}fet on $d"
}

# ARRAY PINS
# The bottom-plate pins sit where the drawn array has them, read from its GDS.
gds readonly true
gds read [file join $root build/layout/cdac.gds]
load cdac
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
set bus_b 1.2            ;# drive_b bus centre
set strap_low 1.8        ;# VREF strap, metal1 and metal2
set strap_high 3.4
set nwell_low 3.0
set up_y 3.3             ;# pull-up diffusion, its source row on the strap
set input_y 3.78         ;# inverter gate contacts
set pmos_top 5.08
set vdd_low 5.3
set vdd_high 5.8
set nwell_high 5.95
set nmos_y 6.4
set down_head_y 6.05     ;# pull-down gate contact under its strip
set late_y 7.17          ;# drive_late bus centre
set vss_low 7.6
set vss_high 8.1
set track_y 8.7          ;# lowest channel track centre
set track_pitch 0.8
set top_clear 1.2        ;# last track centre to the top edge
set pin_width 0.5
set inverter_gap 1.2     ;# inverter gate to the pull-up diffusion
set slice_space 1.3      ;# slice edge to the next inverter gate
set first_gate 5.2       ;# innermost slice's inverter gate
set fingers_gap 0.3      ;# between the two pull-down gates
set source_run 0.6       ;# pull-down source end, room for the enable gate's contact

# DRAWING
# The N half is drawn as given and the P half as its mirror image.
set flip 0
proc um {v} { format %.3fum $v }
proc place {x0 y0 x1 y1} {
    global flip axis
    if {$flip} { lassign [list [expr {-$x0}] [expr {-$x1}]] x0 x1 }
    lassign [lsort -real [list $x0 $x1]] x0 x1
    lassign [lsort -real [list $y0 $y1]] y0 y1
    box [um [expr {$x0 + $axis}]] [um $y0] [um [expr {$x1 + $axis}]] [um $y1]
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
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# contact on a jog from a narrow gate's edge at gx
proc head {gx x y} {
    rect poly $gx [expr {$y - 0.165}] [expr {$x + ($x > $gx ? 0.165 : -0.165)}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

# tap strip contacted along its length
proc tap {type x0 y0 x1 y1} {
    set contact [dict get {psd psc nsd nsc} $type]
    set ix [expr {min(0.12, ($x1 - $x0 - 0.17) / 2)}]
    set iy [expr {min(0.12, ($y1 - $y0 - 0.17) / 2)}]
    set cut [list [expr {$x0 + $ix}] [expr {$y0 + $iy}] [expr {$x1 - $ix}] [expr {$y1 - $iy}]]
    rect $type $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect $contact {*}$cut
    rect mcon {*}$cut
}

# Fingers with vertical gates: parts alternates stripe width and gate length, and stripes numbered in bare
# (from 1) get li only. Returns the stripe centres.
proc row {device x0 y0 w parts {bare {}}} {
    set diff [expr {[string match n* $device] ? "ndiff" : "pdiff"}]
    set contact [expr {[string match n* $device] ? "ndc" : "pdc"}]
    rect $diff $x0 $y0 [expr {$x0 + [tcl::mathop::+ {*}$parts]}] [expr {$y0 + $w}]
    set x $x0
    set centres {}
    foreach part $parts index [lsearch -all $parts *] {
        if {$index % 2} {
            rect poly $x [expr {$y0 - 0.13}] [expr {$x + $part}] [expr {$y0 + $w + 0.13}]
            rect $device $x $y0 [expr {$x + $part}] [expr {$y0 + $w}]
        } else {
            set c [expr {$x + $part / 2.0}]
            lappend centres $c
            set cut [list [expr {$c - 0.085}] [expr {$y0 + 0.06}] [expr {$c + 0.085}] [expr {$y0 + $w - 0.06}]]
            rect $contact {*}$cut
            rect li [expr {$c - 0.085}] [expr {$y0 - 0.02}] [expr {$c + 0.085}] [expr {$y0 + $w + 0.02}]
            if {[llength $centres] ni $bare} {
                rect mcon {*}$cut
                rect m1 [expr {$c - 0.115}] $y0 [expr {$c + 0.115}] [expr {$y0 + $w}]
            }
        }
        set x [expr {$x + $part}]
    }
    return $centres
}

# contact row across a diffusion column from x0 to x1, centred at y, with its metal1 from m0 to m1
proc contact_row {contact x0 x1 y m0 m1} {
    rect $contact [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.06}] [expr {$y - 0.165}] [expr {$x1 - 0.06}] [expr {$y + 0.165}]
    rect mcon [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
    rect m1 $x0 $m0 $x1 $m1
}

# SLICES
# A slice is its level inverter, the pull-up pair from the VREF strap up to the plate's row and the pull-down
# strip above the VDD rail. Positions are relative to the inverter's gate at x; the dummy plate has the
# pull-up enable alone.
proc slice_data {side index} {
    set plate bp_$side\[$index\]
    set data [dict create plate $plate]
    set inverse [gate_of p $plate]
    if {$inverse eq "drive_b"} {
        set dummy [device p $plate drive_b]
        if {[dict get $dummy s] ne "VREF"} { error "$plate is not held at VREF" }
        return [dict merge $data [dict create dummy 1 up [dict get $dummy w]]]
    }
    set level dac_$side\[$index\]
    set pull_up [device p $plate $inverse]
    set inverter [list [device p $inverse $level] [device n $inverse $level]]
    set enable [device p [dict get $pull_up s] drive_b]
    set pull_down [device n $plate $inverse]
    set late [device n [dict get $pull_down s] drive_late]
    if {[dict get $pull_up w] != [dict get $enable w]} { error "$plate: the pull-up pair differs in width" }
    if {[dict get $pull_down w] != [dict get $late w]} { error "$plate: the pull-down pair differs in width" }
    foreach dev [list $pull_up $enable {*}$inverter] {
        if {[dict get $dev l] != 0.15} { error "$plate: the drawing takes gates of 0.15 in the pull-up and inverter" }
    }
    if {[dict get [lindex $inverter 0] w] > 0.84} { error "$plate: the level inverter's pfet is wider than its band" }
    dict set data dummy 0
    dict set data level $level
    dict set data wp [dict get [lindex $inverter 0] w]
    dict set data wn [dict get [lindex $inverter 1] w]
    dict set data up [dict get $pull_up w]
    dict set data down [dict get $pull_down w]
    dict set data down_l [dict get $pull_down l]
    dict set data late_l [dict get $late l]
    return $data
}

# right edge of a slice from its inverter gate
proc slice_extent {data} {
    global inverter_gap fingers_gap source_run
    set right [expr {$inverter_gap + [dict get $data up] + 0.43}]
    if {![dict get $data dummy]} {
        set strip [expr {0.065 + 0.29 + [dict get $data down_l] + $fingers_gap + [dict get $data late_l] + $source_run}]
        set right [expr {max($right, $inverter_gap + $strip)}]
    }
    return $right
}

proc slice {data x} {
    global bus_b strap_high up_y input_y pmos_top vdd_low nmos_y down_head_y late_y vss_low inverter_gap
    global fingers_gap source_run
    set dl [expr {$x + $inverter_gap}]
    set dr [expr {$dl + [dict get $data up]}]
    set riser [expr {$dl + 0.21}]
    set dummy [dict get $data dummy]

    # pull-up pair, drive_b gate on the VREF side
    set top [expr {$up_y + ($dummy ? 0.9 : 1.19)}]
    rect pdiff $dl $up_y $dr $top
    contact_row pdc $dl $dr [expr {$up_y + 0.145}] $strap_high [expr {$up_y + 0.29}]
    set g1 [expr {$up_y + 0.29}]
    rect poly [expr {$dl - 0.13}] $g1 [expr {$dr + 0.43}] [expr {$g1 + 0.15}]
    rect pfet $dl $g1 $dr [expr {$g1 + 0.15}]
    if {!$dummy} {
        set g2 [expr {$up_y + 0.75}]
        rect poly [expr {$dl - 0.52}] $g2 [expr {$dr + 0.13}] [expr {$g2 + 0.15}]
        rect pfet $dl $g2 $dr [expr {$g2 + 0.15}]
        set c [expr {$g2 + 0.075}]
        rect poly [expr {$dl - 0.52}] [expr {$c - 0.135}] [expr {$dl - 0.12}] [expr {$c + 0.135}]
        rect pc [expr {$dl - 0.44}] [expr {$c - 0.085}] [expr {$dl - 0.27}] [expr {$c + 0.085}]
        rect li [expr {$x + 0.21}] [expr {$c - 0.085}] [expr {$dl - 0.19}] [expr {$c + 0.085}]
    }
    set plate_y [expr {$top - 0.145}]
    contact_row pdc $dl $dr $plate_y [expr {$plate_y - 0.115}] [expr {$plate_y + 0.115}]
    via1 $riser $plate_y
    via2 $riser $plate_y

    # enable gate down a poly leg under the strap to the drive_b bus
    set leg [expr {$dr + 0.265}]
    rect poly [expr {$dr + 0.1}] [expr {$bus_b - 0.135}] [expr {$dr + 0.43}] [expr {$g1 + 0.15}]
    rect li [expr {$leg - 0.085}] [expr {$bus_b - 0.165}] [expr {$leg + 0.085}] [expr {$bus_b + 0.165}]
    rect pc [expr {$leg - 0.085}] [expr {$bus_b - 0.085}] [expr {$leg + 0.085}] [expr {$bus_b + 0.085}]
    mcon $leg $bus_b
    via1 $leg $bus_b
    if {$dummy} { return [list $riser $plate_y] }

    # level inverter, one gate through a gap in the VDD tap
    set wp [dict get $data wp]
    set wn [dict get $data wn]
    rect poly $x [expr {$input_y - 0.165}] [expr {$x + 0.15}] [expr {$nmos_y + $wn + 0.13}]
    row pfet [expr {$x - 0.29}] [expr {$pmos_top - $wp}] $wp {0.29 0.15 0.29} {2}
    row nfet [expr {$x - 0.29}] $nmos_y $wn {0.29 0.15 0.29} {2}
    rect li [expr {$x + 0.21}] [expr {$g2 + 0.075 - 0.085}] [expr {$x + 0.38}] [expr {$nmos_y + $wn + 0.02}]
    rect m1 [expr {$x - 0.26}] $pmos_top [expr {$x - 0.03}] $vdd_low
    rect m1 [expr {$x - 0.26}] [expr {$nmos_y + $wn}] [expr {$x - 0.03}] $vss_low
    set input [expr {$x - 0.35}]
    head $x $input $input_y
    via1 $input $input_y
    via2 $input $input_y
    rect m3 [expr {$input - 0.2}] 0 [expr {$input + 0.2}] $input_y
    pin [dict get $data level] m3 [expr {$input - 0.2}] 0 [expr {$input + 0.2}] 0.5

    # pull-down strip, plate end over the pull-up's riser
    set w [dict get $data down]
    set sx [expr {$riser - 0.145}]
    set gi [expr {$sx + 0.29}]
    set gl [expr {$gi + [dict get $data down_l] + $fingers_gap}]
    set se [expr {$gl + [dict get $data late_l] + $source_run}]
    rect ndiff $sx $nmos_y $se [expr {$nmos_y + $w}]
    foreach g [list $gi $gl] l [list [dict get $data down_l] [dict get $data late_l]] {
        rect poly $g [expr {$nmos_y - 0.13}] [expr {$g + $l}] [expr {$nmos_y + $w + 0.13}]
        rect nfet $g $nmos_y [expr {$g + $l}] [expr {$nmos_y + $w}]
    }
    set ends [list $riser [expr {$se - 0.145}]]
    foreach c $ends {
        rect ndc [expr {$c - 0.085}] [expr {$nmos_y + 0.06}] [expr {$c + 0.085}] [expr {$nmos_y + $w - 0.06}]
        rect li [expr {$c - 0.085}] [expr {$nmos_y - 0.02}] [expr {$c + 0.085}] [expr {$nmos_y + $w + 0.02}]
        rect mcon [expr {$c - 0.085}] [expr {$nmos_y + 0.06}] [expr {$c + 0.085}] [expr {$nmos_y + $w - 0.06}]
        rect m1 [expr {$c - 0.115}] $nmos_y [expr {$c + 0.115}] [expr {$nmos_y + $w}]
    }
    set down_y [expr {$nmos_y + $w / 2.0}]
    via1 $riser $down_y
    via2 $riser $down_y
    rect m1 [expr {$se - 0.26}] $nmos_y [expr {$se - 0.03}] $vss_low

    # pull-down gate from the inverter below the strip, enable gate to the drive_late bus above it
    set c [expr {$gi + [dict get $data down_l] / 2.0}]
    set reach [expr {max([dict get $data down_l] / 2.0, 0.165)}]
    rect poly [expr {$c - $reach}] [expr {$down_head_y - 0.135}] [expr {$c + $reach}] $nmos_y
    rect pc [expr {$c - 0.085}] [expr {$down_head_y - 0.085}] [expr {$c + 0.085}] [expr {$down_head_y + 0.085}]
    rect li [expr {$x + 0.21}] [expr {$down_head_y - 0.085}] [expr {$c + 0.165}] [expr {$down_head_y + 0.085}]
    set c [expr {$gl + [dict get $data late_l] / 2.0}]
    set reach [expr {max([dict get $data late_l] / 2.0, 0.165)}]
    rect poly [expr {$c - $reach}] [expr {$nmos_y + $w}] [expr {$c + $reach}] [expr {$late_y + 0.135}]
    rect pc [expr {$c - 0.085}] [expr {$late_y - 0.085}] [expr {$c + 0.085}] [expr {$late_y + 0.085}]
    rect li [expr {$c - 0.165}] [expr {$late_y - 0.085}] [expr {$c + 0.165}] [expr {$late_y + 0.085}]
    mcon $c $late_y
    via1 $c $late_y
    return [list $riser $plate_y]
}

# ENABLE INVERTER
# Two fingers each way on gates joined under the pfets, input from metal3 at x - 0.6; returns the drain centre.
proc enable_inverter {x wp wn} {
    global input_y pmos_top nmos_y vdd_low vss_low
    set parts {0.29 0.15 0.29 0.15 0.29}
    lassign [row pfet $x [expr {$pmos_top - $wp / 2.0}] [expr {$wp / 2.0}] $parts {2}] s0 drain s1
    row nfet $x $nmos_y [expr {$wn / 2.0}] $parts
    foreach g [list [expr {$x + 0.29}] [expr {$x + 0.73}]] {
        rect poly $g [expr {$input_y - 0.165}] [expr {$g + 0.15}] [expr {$nmos_y + $wn / 2.0 + 0.13}]
    }
    head [expr {$x + 0.88}] [expr {$x - 0.6}] $input_y
    via1 [expr {$x - 0.6}] $input_y
    via2 [expr {$x - 0.6}] $input_y
    rect li [expr {$drain - 0.085}] $pmos_top [expr {$drain + 0.085}] $nmos_y
    foreach s [list $s0 $s1] {
        rect m1 [expr {$s - 0.115}] $pmos_top [expr {$s + 0.115}] $vdd_low
        rect m1 [expr {$s - 0.115}] [expr {$nmos_y + $wn / 2.0}] [expr {$s + 0.115}] $vss_low
    }
    return $drain
}

# the array's pins of one side in two groups, each in order outward; split where the pins jump
proc pin_groups {side} {
    global pins half
    set groups {}
    set group {}
    set last ""
    foreach {index u} [lsort -real -stride 2 -index 1 [dict get $pins $side]] {
        if {$last ne "" && $u - $last > $half / 2} {
            lappend groups $group
            set group {}
        }
        lappend group $index
        set last $u
    }
    lappend groups $group
    if {[llength $groups] != 2} { error "the array's $side pins are not in two groups" }
    return $groups
}

# BOTH HALVES
load dac_driver -silent
drc off
snap internal

set n_tracks 0
foreach side {p n} {
    foreach group [pin_groups $side] { set n_tracks [expr {max($n_tracks, [llength $group])}] }
}
# The array's lowest capm sits 0.6 above this cell's top edge, and only its own pins may come within 1.34 of
# it in metal3: keep the channel's vias low enough.
set top [expr {$track_y + ($n_tracks - 1) * $track_pitch + $top_clear}]
set tap_gaps {}
set outer 0
foreach side {p n} {
    set flip [expr {$side eq "p"}]
    set sign [expr {$flip ? -1 : 1}]
    lassign [pin_groups $side] msb lsb
    set slices [dict create]
    foreach index [concat $msb $lsb] { dict set slices $index [slice_data $side $index] }

    # axis side from the enable inverters outward, LSB side packed in from the innermost LSB pin
    set placed [dict create]
    set x $first_gate
    foreach index $msb {
        dict set placed $index $x
        set x [expr {$x + [slice_extent [dict get $slices $index]] + $slice_space}]
    }
    set msb_end $x
    set x [expr {[dict get $pins $side [lindex $lsb 0]] - $pin_width / 2 - 1.0 + $slice_space}]
    foreach index $lsb { set x [expr {$x - [slice_extent [dict get $slices $index]] - $slice_space}] }
    if {$x < $msb_end} { error "the $side slices do not fit under the array" }
    foreach index $lsb {
        dict set placed $index $x
        set x [expr {$x + [slice_extent [dict get $slices $index]] + $slice_space}]
    }
    set outer [expr {max($outer, $x)}]

    # slices, each with a channel track to the metal3 line under its pin
    foreach group [list $msb $lsb] {
        foreach index $group track [lsearch -all $group *] {
            set data [dict get $slices $index]
            set x [dict get $placed $index]
            lassign [slice $data $x] riser plate_y
            if {![dict get $data dummy]} {
                lappend tap_gaps [lsort -real [list [expr {$sign * ($x - 0.3)}] [expr {$sign * ($x + 0.6)}]]]
            }
            set y [expr {$track_y + $track * $track_pitch}]
            set u [dict get $pins $side $index]
            rect m3 [expr {$riser - 0.19}] $plate_y [expr {$riser + 0.19}] $y
            via2 $riser $y
            rect m2 $riser [expr {$y - 0.2}] $u [expr {$y + 0.2}]
            via2 $u $y
            rect m3 [expr {$u - $pin_width / 2}] [expr {$y - 0.19}] [expr {$u + $pin_width / 2}] $top
            pin [dict get $data plate] m3 [expr {$u - $pin_width / 2}] [expr {$top - 0.5}] [expr {$u + $pin_width / 2}] $top
        }
    }
}
set flip 0

# ENABLE INVERTERS
# drive -> drive_b left of the axis, drive_b -> drive_late right of it
set first -2.8
set second 2.7
set drain [enable_inverter $first [dict get [device p drive_b drive] w] [dict get [device n drive_b drive] w]]
lappend tap_gaps [list $first [expr {$first + 1.17}]]

# drive in from the bottom edge, drive_b down to its bus under the strap
rect m3 [expr {$first - 0.8}] 0 [expr {$first - 0.4}] $input_y
pin drive m3 [expr {$first - 0.8}] 0 [expr {$first - 0.4}] 0.5
set y [expr {$nmos_y + 0.2}]
via1 $drain $y
via2 $drain $y
rect m3 [expr {$drain - 0.2}] $bus_b [expr {$drain + 0.2}] $y
via2 $drain $bus_b

set drain [enable_inverter $second [dict get [device p drive_late drive_b] w] [dict get [device n drive_late drive_b] w]]
lappend tap_gaps [list $second [expr {$second + 1.17}]]

# drive_b up from its bus, drive_late up to its own
rect m3 [expr {$second - 0.8}] $bus_b [expr {$second - 0.4}] $input_y
via2 [expr {$second - 0.6}] $bus_b
rect m1 [expr {$drain - 0.16}] $nmos_y [expr {$drain + 0.16}] $late_y
via1 $drain $late_y

# RAILS AND BUSES
set reach [expr {$outer + 0.5}]
rect m2 -$reach [expr {$bus_b - 0.2}] $reach [expr {$bus_b + 0.2}]
rect m2 -$reach [expr {$late_y - 0.2}] $reach [expr {$late_y + 0.2}]
rect m1 -$reach $strap_low $reach $strap_high
rect m2 -$reach $strap_low $reach $strap_high
rect via1 -$reach [expr {$strap_low + 0.1}] $reach [expr {$strap_high - 0.1}]

# VREF in at the axis
rect m3 -1.5 0 1.5 $strap_high
rect via2 -1.4 [expr {$strap_low + 0.1}] 1.4 [expr {$strap_high - 0.1}]
pin VREF m3 -1.5 0 1.5 0.5

# wells, the VDD tap in pieces between the inverters' gates
set edge [expr {$half - 0.3}]
rect nwell -$edge $nwell_low $edge $nwell_high
rect m1 -$half $vdd_low $half $vdd_high
set x [expr {-$edge + 0.2}]
foreach gap [lsort -real -index 0 $tap_gaps] {
    lassign $gap x0 x1
    if {$x0 - $x > 1.0} { tap nsd $x [expr {$vdd_low + 0.05}] $x0 [expr {$vdd_high - 0.05}] }
    set x $x1
}
tap nsd $x [expr {$vdd_low + 0.05}] [expr {$edge - 0.2}] [expr {$vdd_high - 0.05}]
rect m1 -$half $vss_low $half $vss_high
tap psd -$edge [expr {$vss_low + 0.05}] $edge [expr {$vss_high - 0.05}]
pin VDD m1 -$half $vdd_low [expr {-$half + 1.0}] $vdd_high
pin VSS m1 -$half $vss_low [expr {-$half + 1.0}] $vss_high

# OUTPUT
select top cell
puts "dac_driver: [join [lmap v [box size] {format %.2f [expr {$v * $grid}]}] { x }] um, axis at x = [format %.2f $half] um"
file mkdir [file join $root build/layout]
gds write [file join $root build/layout/dac_driver.gds]
quit -noprompt
