# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc xschem/bias_layout.tcl

set root [file normalize [file join [file dirname [info script]] ..]]

# DIMENSIONS (um)
set width 120.5
set top 34.2
set res_x 1.5            ;# outer edge of the resistor's left terminals
set res_pitch 1.17       ;# 0.69 segments 0.48 apart
set res_body 99.84       ;# drawn length; extraction adds 0.16 for the terminal overlap
set track_pitch 0.6
set tracks {pd pdb x vgp vcm vgn vn vp ibias}   ;# channel lines from y = 17.0 up

# DRAWING
proc um {v} { format %.3fum $v }
proc place {x0 y0 x1 y1} {
    lassign [lsort -real [list $x0 $x1]] x0 x1
    lassign [lsort -real [list $y0 $y1]] y0 y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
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
proc tag {name layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    label $name c $layer
}

# CONTACTS
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# gate contact on a 0.33 poly square, poly to it drawn by the caller
proc pad {x y {metal 1}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    if {$metal} { mcon $x $y }
}

# tap strip contacted along its length, with or without metal1
proc tap {type x0 y0 x1 y1 {metal 1}} {
    set contact [dict get {psd psc nsd nsc} $type]
    set ix [expr {min(0.12, ($x1 - $x0 - 0.17) / 2)}]
    set iy [expr {min(0.12, ($y1 - $y0 - 0.17) / 2)}]
    set cut [list [expr {$x0 + $ix}] [expr {$y0 + $iy}] [expr {$x1 - $ix}] [expr {$y1 - $iy}]]
    rect $type $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect $contact {*}$cut
    if {$metal} {
        rect m1 $x0 $y0 $x1 $y1
        rect mcon {*}$cut
    }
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

# metal1 from y to a channel line, with its via
proc track {net} {
    global tracks track_pitch
    expr {17.0 + $track_pitch * [lsearch -exact $tracks $net]}
}
proc drop {net x y} {
    set ty [track $net]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
    via1 $x $ty
}
proc line {net x0 x1} {
    set ty [track $net]
    rect m2 $x0 [expr {$ty - 0.16}] $x1 [expr {$ty + 0.16}]
}

# metal1 down to the VSS strip or up to the VDD rail
proc to_vss {x y} { rect m1 [expr {$x - 0.115}] 8.71 [expr {$x + 0.115}] $y }
proc to_vdd {x y} { rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] 33.45 }

load bias -silent
drc off
snap internal

# RAILS
rect m1 0 0 $width 0.5
tap psd 0.15 0.13 [expr {$width - 0.15}] 0.47
tap psd 0.3 8.3 [expr {$width - 0.3}] 8.71
rect m1 0 0 0.5 8.71
rect m1 [expr {$width - 0.5}] 0 $width 8.71
rect m1 0 33.45 57.2 33.96

# RESISTOR
# Six segments of the kit's high-resistance poly joined at alternate ends, R1 at the top from rs and R6 at
# the bottom to VSS, both on the left.
proc contact_box {k side} {
    global res_x res_pitch res_body
    set y0 [expr {1.2 + $k * $res_pitch}]
    set x0 [expr {$side eq "left" ? $res_x : $res_x + 2.16 + $res_body}]
    set inner [expr {$side eq "left" ? 0.085 : 0.09}]
    set outer [expr {$side eq "left" ? 0.09 : 0.085}]
    return [list [expr {$x0 + $outer}] [expr {$y0 + 0.08}] [expr {$x0 + 2.16 - $inner}] [expr {$y0 + 0.61}]]
}
for {set k 0} {$k < 6} {incr k} {
    set y0 [expr {1.2 + $k * $res_pitch}]
    set y1 [expr {$y0 + 0.69}]
    set body_x [expr {$res_x + 2.16}]
    set end_x [expr {$body_x + $res_body}]
    rect xpc $res_x $y0 $body_x $y1
    rect xhrpoly $body_x $y0 $end_x $y1
    rect xpc $end_x $y0 [expr {$end_x + 2.16}] $y1
    foreach side {left right} {
        lassign [contact_box $k $side] x0 cy0 x1 cy1
        rect mcon $x0 $cy0 $x1 $cy1
        rect m1 [expr {$x0 - 0.06}] [expr {$cy0 - 0.03}] [expr {$x1 + 0.06}] [expr {$cy1 + 0.03}]
    }
}
foreach {a b side} {5 4 right 4 3 left 3 2 right 2 1 left 1 0 right} {
    lassign [contact_box $a $side] x0 - x1 high
    lassign [contact_box $b $side] - low
    rect m1 [expr {$x0 - 0.06}] [expr {$low - 0.03}] [expr {$x1 + 0.06}] [expr {$high + 0.03}]
}
lassign [contact_box 0 left] x0 - x1 high
rect m1 [expr {$x0 - 0.06}] 0.5 [expr {$x1 + 0.06}] [expr {$high + 0.03}]

# rs up to XM2
via1 2.5 7.395
rect m2 2.34 7.235 2.66 9.32
rect m2 2.34 9.0 12.715 9.32
tag rs m2 2.34 9.0 3.0 9.32

# MATCHED NMOS PAIR
# Dummy, XM2 (two fingers), XM1, XM2 (two fingers), dummy, so that XM1 sits at the centroid of XM2. The
# dummies have their own diffusion, with gate, source and drain on the guard ring.
tap psd 1.09 8.71 1.5 15.8
tap psd 15.38 8.71 15.79 15.8
tap psd 1.09 15.8 15.79 16.21 0    ;# li only, crossed by the drains
foreach x0 {2.0 13.3} {
    foreach c [row nfetlvt $x0 9.6 5.0 {0.29 1 0.29} {1 2}] {
        rect li [expr {$c - 0.085}] 8.71 [expr {$c + 0.085}] 9.6
    }
    set g [expr {$x0 + 0.79}]
    rect poly [expr {$x0 + 0.29}] 9.035 [expr {$x0 + 1.29}] 9.6
    rect pc [expr {$g - 0.085}] 9.115 [expr {$g + 0.085}] 9.285
    rect li [expr {$g - 0.165}] 9.115 [expr {$g + 0.165}] 9.285
    rect li [expr {$g - 0.085}] 8.71 [expr {$g + 0.085}] 9.115
}
set pair_a [row nfetlvt 4.18 9.6 5.0 {0.29 1 0.29 1 0.29}]
set pair_1 [row nfet 7.65 9.6 5.0 {0.29 1 0.29}]
set pair_b [row nfetlvt 9.83 9.6 5.0 {0.29 1 0.29 1 0.29}]

# sources
foreach c [list [lindex $pair_a 0] [lindex $pair_a 2] [lindex $pair_b 0] [lindex $pair_b 2]] {
    rect m1 [expr {$c - 0.115}] 9.16 [expr {$c + 0.115}] 9.6
    via1 $c 9.16
}
to_vss [lindex $pair_1 0] 9.6

# gates on one bar
foreach g {4.47 5.76 7.94 10.12 11.41} {
    rect poly $g 14.73 [expr {$g + 1}] 15.4
    rect pc [expr {$g + 0.415}] 15.065 [expr {$g + 0.585}] 15.235
}
rect poly 4.47 14.9 12.41 15.4
rect li 4.7 15.065 12.2 15.235

# drains, XM1's on the gate bar
set drain [lindex $pair_1 1]
mcon $drain 15.15
drop vn $drain 14.6
drop vp [lindex $pair_a 1] 14.6
drop vp [lindex $pair_b 1] 14.6

# PMOS MIRROR
# One finger of W = 8 each: dummy, XM5, XM4, XM5, XM3, XM5, XM6, XM5, dummy. XM3 and the four XM5 fingers
# share the centre, with XM4 and XM6 either side of it. Every finger has its source on the left.
set mirror_nets {{} ibias vn ibias vp ibias vgn ibias {}}
rect nwell 0.91 22.82 51.5 34.09
tap nsd 1.09 23.0 46.29 23.41 0    ;# li only, crossed by the drains
tap nsd 1.09 33.5 46.29 33.91
tap nsd 1.09 23.41 1.5 33.5
tap nsd 45.88 23.41 46.29 33.5
foreach net $mirror_nets index [lsearch -all $mirror_nets *] {
    set x0 [expr {2.0 + 4.85 * $index}]
    lassign [row pfet $x0 24.5 8.0 {0.29 4 0.29}] source drain
    to_vdd $source 32.5
    if {$net eq ""} {
        to_vdd $drain 32.5
        set g [expr {$x0 + 2.29}]
        rect poly [expr {$x0 + 0.29}] 32.63 [expr {$x0 + 4.29}] 33.2
        rect pc [expr {$g - 0.085}] 32.865 [expr {$g + 0.085}] 33.035
        rect li [expr {$g - 0.165}] 32.865 [expr {$g + 0.165}] 33.035
        rect li [expr {$g - 0.085}] 33.035 [expr {$g + 0.085}] 33.5
        continue
    }
    drop $net $drain 24.5
    if {$net eq "vp"} { mcon $drain 23.95 }    ;# XM3's drain on the gate bar
    rect poly [expr {$x0 + 0.29}] 23.7 [expr {$x0 + 4.29}] 24.37
    rect pc [expr {$x0 + 2.205}] 23.865 [expr {$x0 + 2.375}] 24.035
}
rect poly 7.14 23.7 40.24 24.2
rect li 8.84 23.865 38.54 24.035

# ibias up to the top edge
via2 43.5 [track ibias]
rect m3 43.25 [expr {[track ibias] - 0.19}] 43.75 $top
pin ibias m3 43.25 [expr {$top - 0.5}] 43.75 $top

# VCM BUFFER
# XM8 along the bottom
set xm8 [row nfet 16.5 9.2 0.5 {0.29 10 0.29}]
rect poly 16.79 9.83 26.79 10.3
rect pc 17.115 9.965 17.285 10.135
rect li 16.56 9.72 16.73 10.135
rect li 16.56 9.965 17.365 10.135
drop x [lindex $xm8 0] 9.7
rect m1 26.82 8.71 27.05 9.2

# XM7
lassign [row nfet 17.3 10.8 4.0 {0.29 1 0.29}] source drain
rect poly 17.59 14.93 18.59 15.4
rect pc 18.005 15.115 18.175 15.285
rect li 17.925 15.115 18.82 15.285
rect li 18.65 14.82 18.82 15.285
drop x $source 14.8
drop vgn $drain 14.8

# XM10
lassign [row nfet 19.5 10.8 2.5 {0.29 1 0.29}] source drain
to_vss $source 10.8
rect poly 19.79 13.43 20.79 13.9
rect pc 20.205 13.615 20.375 13.785
rect li 20.125 13.615 20.455 13.785
mcon 20.29 13.7
drop vn 20.29 13.7
drop vgp $drain 13.3

# XM12, well on vcm
rect nwell 28.12 10.62 32.63 13.98
tap nsd 28.3 10.8 28.71 13.8
drop vcm 28.505 13.8
set xm12 [row pfetlvt 29.0 10.8 3.0 {0.29 0.5 0.29 0.5 0.29 0.5 0.29 0.5 0.29}]
rect poly 29.29 13.93 32.16 14.4
foreach g {29.54 30.33 31.12 31.91} {
    rect pc [expr {$g - 0.085}] 14.115 [expr {$g + 0.085}] 14.285
}
rect li 29.37 14.115 32.08 14.285
mcon 29.935 14.2
drop vgp 29.935 14.2
foreach c $xm12 net {vcm VSS vcm VSS vcm} {
    if {$net eq "vcm"} { drop vcm $c 13.8 } else { to_vss $c 10.8 }
}

# XM9, well on x
rect nwell 33.9 10.62 36.04 12.98
tap nsd 34.08 10.8 34.49 12.8 0
lassign [row pfetlvt 34.78 10.8 2.0 {0.29 0.5 0.29}] source drain
rect li 34.08 10.78 35.01 10.95
rect poly 35.07 12.93 35.57 13.4
rect pc 35.235 13.115 35.405 13.285
rect li 35.155 13.115 35.8 13.285
rect li 35.63 12.82 35.8 13.285
drop x $source 12.8
drop vgp $drain 12.8

# XM11 and a substrate tap
set xm11 [row nfet 52.0 10.8 4.0 {0.29 1 0.29 1 0.29 1 0.29}]
foreach g {52.29 53.58 54.87} {
    rect poly $g 10.0 [expr {$g + 1}] 10.8
    rect pc [expr {$g + 0.415}] 10.14 [expr {$g + 0.585}] 10.31
}
rect poly 52.29 10.0 55.87 10.45
rect li 51.515 10.14 55.535 10.31
mcon 51.6 10.225
drop vgn 51.6 10.225
foreach c $xm11 net {vcm VDD vcm VDD} {
    if {$net eq "vcm"} { drop vcm $c 14.8 } else { to_vdd $c 14.8 }
}
tap psd 56.5 10.8 56.91 14.8
rect m1 56.5 8.71 56.91 10.8

# POWER-DOWN
# pairs on a shared source
foreach x0 {21.7 23.3 24.9} nets {{pdb vn} {vgn x} {ibias vgp}} {
    lassign [row nfet $x0 10.8 0.42 {0.29 0.15 0.29 0.15 0.29}] left source right
    to_vss $source 10.8
    rect poly [expr {$x0 + 0.29}] 11.35 [expr {$x0 + 0.88}] 11.72
    rect pc [expr {$source - 0.085}] 11.47 [expr {$source + 0.085}] 11.64
    rect li [expr {$source - 0.17}] 11.47 [expr {$source + 0.17}] 11.64
    mcon $source 11.555
    drop pd $source 11.555
    drop [lindex $nets 0] $left 11.22
    drop [lindex $nets 1] $right 11.22
}

# XM25
lassign [row nfet 26.4 10.8 1.0 {0.29 0.15 0.29}] source drain
to_vss $source 10.8
rect poly 26.69 11.8 26.84 12.415
pad $source 12.25
drop pd $source 12.25
drop vcm $drain 11.8

# XM18 and XM21
lassign [row pfet 49.0 31.5 0.84 {0.29 0.15 0.29}] source drain
to_vdd $source 32.34
rect poly 48.785 30.785 49.44 31.115
rect poly 49.29 30.785 49.44 31.5
pad 48.95 30.95
drop pd 48.95 30.95
drop pdb $drain 31.5
lassign [row pfet 50.2 31.5 0.42 {0.29 0.15 0.29}] source drain
to_vdd $source 31.92
rect poly 50.49 30.9 50.64 31.5
pad 50.565 30.9 0
rect li 49.5 30.815 50.65 30.985
mcon 49.585 30.9
drop vp $drain 31.5

# START-UP
rect pdiff 46.8 23.2 47.3 33.07     ;# XM13 over XM14, smid between them uncontacted
foreach {y0 y1} {23.49 31.49 31.78 32.78} {
    rect poly 46.67 $y0 47.43 $y1
    rect pfet 46.8 $y0 47.3 $y1
}
foreach y {23.345 32.925} {
    rect pdc 46.86 [expr {$y - 0.085}] 47.24 [expr {$y + 0.085}]
    rect li 46.78 [expr {$y - 0.085}] 47.32 [expr {$y + 0.085}]
    rect mcon 46.965 [expr {$y - 0.085}] 47.135 [expr {$y + 0.085}]
}
to_vdd 47.05 32.78
rect m1 46.935 16.14 47.165 23.49
via1 47.05 16.3
rect poly 47.3 31.78 47.95 32.78
rect pc 47.665 32.195 47.835 32.365
rect li 47.665 32.115 47.835 32.445
mcon 47.75 32.28
drop pd 47.75 32.28
rect poly 47.3 27.335 48.515 27.665
pad 48.35 27.5
drop vgn 48.35 27.5

lassign [row nfet 41.0 10.8 1.0 {0.29 0.5 0.29}] source drain
rect poly 41.29 11.8 41.79 12.4
rect pc 41.455 12.115 41.625 12.285
rect li 41.375 12.115 41.705 12.285
mcon 41.54 12.2
rect m1 41.425 12.2 41.655 16.3
via1 41.54 16.3
drop vn $source 11.8
drop vp $drain 11.8

lassign [row nfet 43.0 10.8 5.0 {0.29 1 0.29}] source drain
to_vss $source 10.8
rect poly 43.29 15.93 44.29 16.45
rect pc 43.705 16.115 43.875 16.285
rect li 43.625 16.115 43.955 16.285
mcon 43.79 16.2
drop vn 43.79 16.2
rect m1 [expr {$drain - 0.115}] 15.8 [expr {$drain + 0.115}] 16.3
via1 $drain 16.3

lassign [row nfet 45.2 10.8 0.42 {0.29 0.15 0.29}] drain source
to_vss $source 10.8
rect poly 45.49 11.22 45.64 11.96
rect poly 45.49 11.63 45.95 11.96
pad $source 11.795
drop pd $source 11.795
rect m1 [expr {$drain - 0.115}] 11.22 [expr {$drain + 0.115}] 16.3
via1 $drain 16.3

rect m2 41.38 16.14 47.21 16.46    ;# sense, under the channel
tag sense m2 46.0 16.14 46.5 16.46

# CHANNEL
line pd 0 49.11
line pdb 21.685 49.745
line x 16.485 35.085
line vgp 20.775 57.69
line vcm 26.825 56.9
line vgn 18.575 51.76
line vn 8.925 43.95
line vp 5.455 50.945
line ibias 11.125 43.69
foreach net {vn vp vgn vgp x} {
    set y [track $net]
    tag $net m2 30.0 [expr {$y - 0.16}] 30.5 [expr {$y + 0.16}]
}

# DECOUPLING
# The three MIM capacitors share one metal3 bottom plate on VSS, tied down to the VSS strip along its edge.
proc mim {x0 y0 x1 y1} {
    rect mimcap $x0 $y0 $x1 $y1
    rect m4 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect mimcc [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$x1 - 0.5}] [expr {$y1 - 0.5}]
}
rect m3 59.06 8.3 120.14 34.14
mim 59.2 9.5 67.2 17.5
mim 68.5 9.0 93.5 34.0
mim 95.0 9.0 120.0 34.0
rect m2 59.06 8.3 120.14 8.71
for {set x 59.5} {$x < 120.0} {set x [expr {$x + 1.0}]} {
    via1 $x 8.505
    via2 $x 8.505
}

# vgp to XC3
set y [track vgp]
via2 57.5 $y
via3 57.5 $y
rect m3 57.25 [expr {$y - 0.3}] 57.75 [expr {$y + 0.3}]
rect m4 57.3 [expr {$y - 0.2}] 63.0 [expr {$y + 0.2}]
rect m4 62.6 17.0 63.0 $y

# vcm to XC1 and XC2 and up to the top edge
set y [track vcm]
via2 56.7 $y
rect m3 56.5 [expr {$y - 0.19}] 56.9 $top
via3 56.7 32.0
rect m4 56.5 31.5 69.0 32.5
rect m4 93.0 20.0 95.5 22.0
pin vcm m3 56.5 [expr {$top - 0.5}] 56.9 $top

# PORTS
pin pd m2 0 [expr {[track pd] - 0.16}] 0.5 [expr {[track pd] + 0.16}]
pin VDD m1 0 33.45 1.0 33.96
pin VSS m1 0 0 1.0 0.5

# OUTPUT
select top cell
puts "bias: [join [lmap v [box size] {format %.2f [expr {$v / 200.0}]}] { x }] um"
file mkdir [file join $root build/layout]
gds write [file join $root build/layout/bias.gds]
quit -noprompt
