# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc xschem/comparator_layout.tcl

set root [file normalize [file join [file dirname [info script]] ..]]

# DIMENSIONS (um)
# x runs from the axis and y from the bottom edge. A shape drawn for both sides is given for the A side
# (negative x) and mirrored for the B side.
set half 11.2            ;# half the cell width
set top 35.4
set input_x 6.8          ;# under the array's top_p and top_n pins

# DRAWING
set flip 0
proc um {v} { format %.3fum $v }
proc place {x0 y0 x1 y1} {
    global flip half
    if {$flip} { lassign [list [expr {-$x0}] [expr {-$x1}]] x0 x1 }
    lassign [lsort -real [list $x0 $x1]] x0 x1
    lassign [lsort -real [list $y0 $y1]] y0 y1
    box [um [expr {$x0 + $half}]] [um $y0] [um [expr {$x1 + $half}]] [um $y1]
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

# the body once as drawn and once mirrored
proc both {body} {
    global flip
    foreach flip {0 1} { uplevel 1 $body }
    set flip 0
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

# poly contact of half width w, on poly drawn by the caller
proc poly_contact {x y w {metal 1}} {
    rect li [expr {$x - $w - 0.08}] [expr {$y - 0.085}] [expr {$x + $w + 0.08}] [expr {$y + 0.085}]
    rect pc [expr {$x - $w}] [expr {$y - 0.085}] [expr {$x + $w}] [expr {$y + 0.085}]
    if {$metal} { mcon $x $y }
}

# contact on a jog from a narrow gate's edge at gx
proc head {gx x y {metal 1}} {
    rect poly $gx [expr {$y - 0.165}] [expr {$x + ($x > $gx ? 0.165 : -0.165)}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$metal} { mcon $x $y }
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

# tap ring 0.41 wide outside the box x0 y0 x1 y1
proc ring {type x0 y0 x1 y1} {
    set w 0.41
    tap $type [expr {$x0 - $w}] [expr {$y0 - $w}] [expr {$x1 + $w}] $y0
    tap $type [expr {$x0 - $w}] $y1 [expr {$x1 + $w}] [expr {$y1 + $w}]
    tap $type [expr {$x0 - $w}] $y0 $x0 $y1
    tap $type $x1 $y0 [expr {$x1 + $w}] $y1
}

# Fingers with vertical gates: parts alternates stripe width and gate length, and stripes numbered in bare
# (from 1) get li only. Returns the stripe centres.
proc row {device x0 y0 w parts {bare {}} {strip 0.115}} {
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
                rect m1 [expr {$c - $strip}] $y0 [expr {$c + $strip}] [expr {$y0 + $w}]
            }
        }
        set x [expr {$x + $part}]
    }
    return $centres
}

# One finger with its gate across the current: source strip at y0, drain strip above. Returns their centres.
proc column {device x0 x1 y0 l} {
    set diff [expr {[string match n* $device] ? "ndiff" : "pdiff"}]
    set contact [expr {[string match n* $device] ? "ndc" : "pdc"}]
    set y1 [expr {$y0 + 0.58 + $l}]
    rect $diff $x0 $y0 $x1 $y1
    rect poly [expr {$x0 - 0.13}] [expr {$y0 + 0.29}] [expr {$x1 + 0.13}] [expr {$y1 - 0.29}]
    rect $device $x0 [expr {$y0 + 0.29}] $x1 [expr {$y1 - 0.29}]
    set centres [list [expr {$y0 + 0.145}] [expr {$y1 - 0.145}]]
    foreach y $centres {
        rect $contact [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
        rect li [expr {$x0 - 0.02}] [expr {$y - 0.085}] [expr {$x1 + 0.02}] [expr {$y + 0.085}]
    }
    return $centres
}

proc strip_metal {x0 y x1} {
    rect mcon [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

load comparator -silent
drc off
snap internal

# BOTTOM RAIL
rect m1 -$half 0 $half 0.5
tap psd [expr {-$half + 0.15}] 0.13 [expr {$half - 0.15}] 0.47

# TAIL AND BIAS
# XM2 is two halves of W = 7 either side of XM1, all on one poly strip across the current, so the mirror is
# symmetric about the axis. The strip is contacted in the gaps, where XM1's drain ties it to ibias.
set tail_y 0.74
foreach {x0 x1} {-8.8 -1.8 -1.0 1.0 1.8 8.8} {
    lassign [column nfet $x0 $x1 $tail_y 2.0] source drain
    strip_metal $x0 $source $x1
    rect m1 $x0 0.5 $x1 $source
    strip_metal $x0 $drain $x1
}
set gate_y [expr {$tail_y + 1.29}]
rect poly -1.8 [expr {$gate_y - 1.0}] 1.8 [expr {$gate_y + 1.0}]
both {
    rect pc -1.485 [expr {$gate_y - 0.085}] -1.315 [expr {$gate_y + 0.085}]
    rect li -1.485 [expr {$gate_y - 0.165}] -1.315 [expr {$drain + 0.085}]
    rect li -1.485 [expr {$drain - 0.085}] -1.0 [expr {$drain + 0.085}]
}

# ibias out at the bottom edge, tail up to the pair
via1 0 $drain
via2 0 $drain
rect m3 -0.25 0 0.25 [expr {$drain + 0.19}]
pin ibias m3 -0.25 0 0.25 0.5
both {
    via1 -2.2 $drain
    via2 -2.2 $drain
}

# INPUT PAIR
# Rows ABBA over BAAB, A being XM3 (inp, om) and B XM4 (inn, op). The dummy at each end of a row has its own
# diffusion, so that gate, source and drain all sit on VSS and the dummy drops out of LVS.
set pair_rows {9.1 5.54}         ;# row 1 above row 2
set pair_w 3.0
set pair_gates {-1.935 -0.645 0.645 1.935}
set pair_dummy -3.865

ring psd -4.995 4.01 4.995 13.45
foreach y0 $pair_rows {
    row nfetlvt -2.725 $y0 $pair_w {0.29 1.0 0.29 1.0 0.29 1.0 0.29 1.0 0.29} {} 0.16
    both { row nfetlvt -4.655 $y0 $pair_w {0.29 1.0 0.29} {1 2} }
}

# gate channels
# Each row's gates are contacted in the channel outside it: the middle fingers on the near bus and the end
# fingers by stubs to the far bus. inp takes the top channel's far bus and the bottom channel's near one.
foreach y0 $pair_rows channel {top bottom} {
    set sign [expr {$channel eq "top" ? 1 : -1}]
    set edge [expr {$channel eq "top" ? $y0 + $pair_w : $y0}]
    set near [expr {$edge + $sign * 0.35}]
    set far [expr {$near + $sign * 0.65}]
    set reach [expr {$near + $sign * 0.165}]
    foreach g $pair_gates {
        rect poly [expr {$g - 0.5}] $edge [expr {$g + 0.5}] $reach
        poly_contact $g $near 0.26
        rect m1 [expr {$g - 0.4}] [expr {$near - 0.16}] [expr {$g + 0.4}] [expr {$near + 0.16}]
    }
    foreach g {-0.645 0.645} { via1 $g $near }
    foreach g {-1.935 1.935} {
        rect m1 [expr {$g - 0.16}] $near [expr {$g + 0.16}] $far
        via1 $g $far
    }
    foreach y [list $near $far] { rect m2 -7.05 [expr {$y - 0.16}] 7.05 [expr {$y + 0.16}] }
    dict set input_buses $channel [list $near $far]

    # dummies to the ring
    both {
        rect poly [expr {$pair_dummy - 0.5}] $edge [expr {$pair_dummy + 0.5}] $reach
        poly_contact $pair_dummy $near 0.26 0
        rect li -5.0 [expr {$near - 0.085}] -3.135 [expr {$near + 0.085}]
        foreach x {-3.22 -4.51} { rect li [expr {$x - 0.085}] $near [expr {$x + 0.085}] [expr {$y0 + $pair_w / 2}] }
    }
}

# inputs
lassign [dict get $input_buses top] top_near top_far
lassign [dict get $input_buses bottom] bottom_near bottom_far
foreach name {inp inn} sign {-1 1} buses [list [list $top_far $bottom_near] [list $top_near $bottom_far]] {
    set x [expr {$sign * $input_x}]
    rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$top_far + 0.16}]
    foreach y $buses { via2 $x $y }
    pin $name m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
}

# drain and tail buses
# om runs next to the bottom channel's inp bus and op next to the top channel's inn bus, so the coupling from
# each input to its own drain node is alike on both sides. om leaves on the B side and op on the A side.
foreach y0 $pair_rows nets {{om tail op tail om} {op tail om tail op}} {
    set bus [dict create om [expr {$y0 + 0.5}] tail [expr {$y0 + 1.5}] op [expr {$y0 + 2.5}]]
    dict for {net y} $bus {
        set height [expr {$net eq "tail" ? 0.4 : 0.2}]
        rect m2 -2.9 [expr {$y - $height}] 2.9 [expr {$y + $height}]
    }
    foreach x {-2.58 -1.29 0 1.29 2.58} net $nets { via1 $x [dict get $bus $net] }
    via2 1.0 [dict get $bus om]
    via2 -1.0 [dict get $bus op]
    both { via2 -2.2 [dict get $bus tail] }
}
both { rect m3 -2.45 [expr {$drain - 0.19}] -1.95 [expr {[lindex $pair_rows 0] + 1.69}] }

# ring to the VSS edges
both { rect m1 -10.85 8.6 -5.405 9.0 }

# Shield the input buses on metal2 over the ring's top and bottom sides, each as far from its far bus: the
# loads' om bus above would otherwise couple to inp alone.
foreach y [list [expr {$top_far + 0.62}] [expr {$bottom_far - 0.62}]] {
    rect m2 -7.05 [expr {$y - 0.16}] 7.05 [expr {$y + 0.16}]
    foreach x {-3.6 -1.2 1.2 3.6} { via1 $x $y }
}

# PMOS LOADS
# Rows A B D C A B over B A C D B A, with A XM5, B XM6, C XM7 and D XM8 split into fingers of W = 2.25, so
# that all four have their centroid in the middle. Dummies as for the pair, on VDD.
set load_rows {18.9 16.15}
set load_w 2.25
set load_gates {-5.725 -3.435 -1.145 1.145 3.435 5.725}
set load_dummy -8.655

rect nwell -10.875 14.12 10.875 23.14
ring nsd -10.285 14.71 10.285 22.55
foreach y0 $load_rows {
    row pfetlvt -7.015 $y0 $load_w {0.29 2 0.29 2 0.29 2 0.29 2 0.29 2 0.29 2 0.29} {} 0.16
    both { row pfetlvt -9.945 $y0 $load_w {0.29 2 0.29} {1 2} }
}

# gate channels; om and op alternate along a row, and row 2 is row 1 with the two exchanged
foreach y0 $load_rows channel {top bottom} near_net {om op} far_net {op om} {
    set sign [expr {$channel eq "top" ? 1 : -1}]
    set edge [expr {$channel eq "top" ? $y0 + $load_w : $y0}]
    set near [expr {$edge + $sign * 0.4}]
    set far [expr {$near + $sign * 0.65}]
    set reach [expr {$near + $sign * 0.165}]
    foreach g $load_gates on_near {1 0 1 0 1 0} {
        rect poly [expr {$g - 1.0}] $edge [expr {$g + 1.0}] $reach
        poly_contact $g $near 0.5 0
        rect mcon [expr {$g - 0.3}] [expr {$near - 0.085}] [expr {$g + 0.3}] [expr {$near + 0.085}]
        rect m1 [expr {$g - 0.4}] [expr {$near - 0.16}] [expr {$g + 0.4}] [expr {$near + 0.16}]
        if {$on_near} {
            via1 $g $near
        } else {
            rect m1 [expr {$g - 0.16}] $near [expr {$g + 0.16}] $far
            via1 $g $far
        }
    }
    foreach y [list $near $far] net [list $near_net $far_net] {
        rect m2 -7.0 [expr {$y - 0.16}] 7.0 [expr {$y + 0.16}]
        via2 [expr {$net eq "om" ? 1.0 : -1.0}] $y
    }

    # sources out to the ring
    set ring_y [expr {$channel eq "top" ? 22.6 : 14.65}]
    foreach x {-4.58 0 4.58} { rect m1 [expr {$x - 0.16}] $edge [expr {$x + 0.16}] $ring_y }

    both {
        rect poly [expr {$load_dummy - 1.0}] $edge [expr {$load_dummy + 1.0}] $reach
        poly_contact $load_dummy $near 0.5 0
        rect li -10.3 [expr {$near - 0.085}] -7.425 [expr {$near + 0.085}]
        foreach x {-7.51 -9.8} { rect li [expr {$x - 0.085}] $near [expr {$x + 0.085}] [expr {$y0 + $load_w / 2}] }
    }
}

# drain buses
foreach y0 $load_rows nets {{om VDD op VDD om VDD op} {op VDD om VDD op VDD om}} low {om op} high {op om} {
    set bus [dict create $low [expr {$y0 + 0.525}] $high [expr {$y0 + 1.725}]]
    dict for {net y} $bus {
        rect m2 -7.0 [expr {$y - 0.225}] 7.0 [expr {$y + 0.225}]
        via2 [expr {$net eq "om" ? 1.0 : -1.0}] $y
    }
    foreach x {-6.87 -4.58 -2.29 0 2.29 4.58 6.87} net $nets {
        if {$net ne "VDD"} { via1 $x [dict get $bus $net] }
    }
}

# om and op up to the latch inputs
set latch_input_y 25.87
rect m3 0.75 5.84 1.25 [expr {$latch_input_y + 0.19}]
rect m3 -1.25 5.84 -0.75 [expr {$latch_input_y + 0.19}]

# MIDDLE RAIL
rect m1 -$half 23.25 $half 23.76
tap psd [expr {-$half + 0.15}] 23.3 [expr {$half - 0.15}] 23.71

# load VDD over the middle rail to the top rail, VSS up both edges
both {
    rect m2 -10.65 22.6 -10.33 35.0
    via1 -10.49 22.755
    via1 -10.49 34.905
    rect m1 -$half 0 -10.85 23.76
}

# STRONGARM LATCH
# XM19 has its gate across the current, so that it is symmetric about the axis too
lassign [column nfet -0.21 0.21 24.0 1.0] source drain
rect mcon -0.15 [expr {$source - 0.085}] 0.15 [expr {$source + 0.085}]
rect m1 -0.21 23.25 0.21 [expr {$source + 0.145}]
rect poly -0.65 24.29 0.65 25.29
both {
    rect pc -0.57 24.705 -0.40 24.875
    rect li -0.57 24.625 -0.40 24.955
    mcon -0.485 24.79
    via1 -0.485 24.79
}
rect m2 -0.645 24.63 0.645 24.95
via2 0 24.79

# XM9 and XM10 on ltail
row nfet -0.935 26.2 2.0 {0.29 0.5 0.29 0.5 0.29} {2}
rect li -0.085 [expr {$drain - 0.085}] 0.085 26.3
both {
    rect poly -0.645 25.705 -0.145 26.2
    rect pc -0.53 25.785 -0.26 25.955
    rect li -0.53 25.705 -0.26 26.035
    mcon -0.395 $latch_input_y
    via1 -0.395 $latch_input_y
    rect m2 -1.19 25.71 -0.235 26.03
    via2 -1.0 $latch_input_y
}

# XM11 over XM15 on gate lb, precharge XM17 and XM13 above
both {
    row nfet -0.935 28.75 1.0 {0.29 0.15 0.29}
    row pfet -0.935 31.85 1.0 {0.29 0.15 0.29}
    rect poly -0.645 29.75 -0.495 31.85
    row pfet -1.375 33.4 0.5 {0.29 0.15 0.29 0.15 0.29}

    # xa
    rect m1 -1.345 28.35 -0.235 28.58
    rect m1 -0.905 26.2 -0.675 28.58
    rect m1 -0.465 28.35 -0.235 28.75
    rect m1 -1.345 28.35 -1.115 33.9

    # la
    rect m1 -0.905 29.75 -0.675 33.22
    rect m1 -0.905 32.99 -0.235 33.22
    rect m1 -0.465 32.99 -0.235 33.4

    # VDD of XM15 under la in li
    rect li -0.435 32.79 -0.265 33.21
    rect li -0.875 33.04 -0.265 33.21
    rect li -0.875 33.04 -0.705 33.46
    rect m1 -0.905 33.9 -0.675 34.9
}

# cross-coupling
# Each gate column is contacted inside the other side's output, the A one a level below the B one.
set cross_low 30.1
set cross_high 30.7
head -0.495 -0.3 $cross_low
rect m1 -0.445 [expr {$cross_low - 0.115}] 0.905 [expr {$cross_low + 0.115}]
head 0.495 0.3 $cross_high
rect m1 -0.905 [expr {$cross_high - 0.115}] 0.445 [expr {$cross_high + 0.115}]

# strobe on the precharge gates and XM19
rect poly -1.915 34.1 1.915 34.4
both {
    rect poly -1.085 33.9 -0.935 34.1
    rect poly -0.645 33.9 -0.495 34.1
    rect pc -1.835 34.165 -1.665 34.335
    rect li -1.875 34.085 -1.625 34.415
    mcon -1.75 34.25
    via1 -1.75 34.25
}
rect m2 -1.91 34.09 1.91 34.41
via2 0 34.25
rect m3 -0.25 24.6 0.25 $top
pin strobe m3 -0.25 [expr {$top - 0.5}] 0.25 $top

# BUFFERS AND SR LATCH
# Cell style on each side, n fingers level with XM11 and p fingers with XM15, gates contacted in the gap
set nmos_y 29.33
set pmos_y 31.85
set gap_low 30.1
set gap_mid 30.7
set gap_high 31.3
both {
    # la -> la_b -> la_d
    row nfet -4.035 $nmos_y 0.42 {0.29 0.15 0.8 0.15 0.29}
    row pfet -4.035 $pmos_y 0.42 {0.29 0.15 0.8 0.15 0.29}
    rect poly -3.745 [expr {$nmos_y + 0.42}] -3.595 $pmos_y
    rect poly -2.795 [expr {$nmos_y + 0.42}] -2.645 $pmos_y
    foreach x {-2.5 -3.89} { rect m1 [expr {$x - 0.115}] $nmos_y [expr {$x + 0.115}] [expr {$pmos_y + 0.42}] }
    head -2.645 -3.195 $gap_low
    via1 -3.195 $gap_low
    rect m2 -3.355 [expr {$gap_low - 0.16}] -0.63 [expr {$gap_low + 0.16}]
    via1 -0.79 $gap_low
    head -3.595 -3.195 $gap_mid 0
    rect li -3.28 [expr {$gap_mid - 0.085}] -2.415 [expr {$gap_mid + 0.085}]
    mcon -2.5 $gap_mid

    # NAND: n fingers qa la_d sa qb VSS, p fingers qa la_d VDD qb qa
    row nfet -6.28 $nmos_y 0.42 {0.29 0.15 0.8 0.15 0.29} {2}
    row pfet -6.28 $pmos_y 0.42 {0.29 0.15 0.8 0.15 0.29} {1}
    rect poly -5.99 [expr {$nmos_y + 0.42}] -5.84 $pmos_y
    rect poly -5.04 [expr {$nmos_y + 0.42}] -4.89 $pmos_y
    rect m1 -4.86 $nmos_y -4.63 [expr {$pmos_y + 0.42}]
    head -4.89 -5.44 $gap_mid 0
    rect li -5.525 [expr {$gap_mid - 0.085}] -3.805 [expr {$gap_mid + 0.085}]
    mcon -3.89 $gap_mid
    head -5.84 -5.44 $gap_high
    via1 -5.44 $gap_high
    rect m1 -5.6 [expr {$gap_mid - 0.16}] -5.28 [expr {$gap_high + 0.16}]
    rect li -6.22 [expr {$gap_low - 0.085}] -6.05 [expr {$pmos_y + 0.36}]
    rect li -6.785 [expr {$gap_low - 0.085}] -4.66 [expr {$gap_low + 0.085}]
    mcon -4.745 $gap_low

    # qa -> outn
    row nfet -7.73 $nmos_y 0.42 {0.29 0.15 0.29}
    row pfet -7.73 $pmos_y 0.84 {0.29 0.15 0.29}
    rect poly -7.44 [expr {$nmos_y + 0.42}] -7.29 $pmos_y
    head -7.29 -6.7 $gap_low 0
    rect m1 -7.7 $nmos_y -7.47 [expr {$pmos_y + 0.84}]
    via1 -7.585 31.0
    via2 -7.585 31.0
    rect m3 -7.835 30.81 -7.335 $top

    # supplies
    foreach x {-3.195 -6.135 -7.145} { rect m1 [expr {$x - 0.115}] 23.5 [expr {$x + 0.115}] $nmos_y }
    foreach x {-3.195 -5.44 -7.145} { rect m1 [expr {$x - 0.115}] $pmos_y [expr {$x + 0.115}] 34.9 }
}

# qa and qb across the axis
via1 -4.745 $gap_mid
rect m2 -4.905 [expr {$gap_mid - 0.16}] 5.6 [expr {$gap_mid + 0.16}]
via1 5.44 $gap_mid
via1 4.745 $gap_high
rect m2 -5.6 [expr {$gap_high - 0.16}] 4.905 [expr {$gap_high + 0.16}]

pin outn m3 -7.835 [expr {$top - 0.5}] -7.335 $top
pin outp m3 7.335 [expr {$top - 0.5}] 7.835 $top

# TOP RAIL
rect nwell -8.0 30.1 8.0 35.29
rect m1 -$half 34.65 $half 35.16
tap nsd -7.8 34.7 7.8 35.11
pin VDD m1 -$half 34.65 [expr {-$half + 1.0}] 35.16
pin VSS m1 -$half 0 [expr {-$half + 1.0}] 0.5

# OUTPUT
select top cell
puts "comparator: [join [lmap v [box size] {format %.2f [expr {$v / 200.0}]}] { x }] um, axis at x = [format %.2f $half] um"
file mkdir [file join $root build/layout]
gds write [file join $root build/layout/comparator.gds]
quit -noprompt
