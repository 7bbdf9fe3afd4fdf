v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} -40 -1160 0 0 0.5 0.5 {}
T {VCM BUFFER} 960 -1160 0 0 0.5 0.5 {}
T {START-UP} -40 -460 0 0 0.5 0.5 {}
T {POWER-DOWN} -40 -160 0 0 0.5 0.5 {}
T {0.5 uA per branch, L=4 for matching} 60 -1060 0 0 0.2 0.2 {}
T {four units give 2 uA} 660 -1060 0 0 0.2 0.2 {}
T {weak-inversion unit} 60 -860 0 0 0.2 0.2 {}
T {lvt, four units: the Vt step flattens corners} 360 -860 0 0 0.2 0.2 {}
T {six 100 um segments, about 280 kohm for 0.5 uA} -40 -540 0 0 0.2 0.2 {}
T {one unit feeds the replica} 1060 -1060 0 0 0.2 0.2 {}
T {replica of M11, one third} 1060 -860 0 0 0.2 0.2 {}
T {W/L 1/20 sits near zero TC at 0.75 V} 1060 -660 0 0 0.2 0.2 {}
T {replica of M12, one sixth} 1360 -860 0 0 0.2 0.2 {}
T {half of M1, 0.25 uA} 1360 -660 0 0 0.2 0.2 {}
T {sources the wake charge} 1660 -1060 0 0 0.2 0.2 {}
T {lvt, sinks the top-plate charge} 1660 -860 0 0 0.2 0.2 {}
T {2.5 pF: small enough to settle in 600 ns} 1940 -1060 0 0 0.2 0.2 {}
T {holds vgp against M12 gate coupling} 1940 -860 0 0 0.2 0.2 {}
T {off in power-down} 60 -360 0 0 0.2 0.2 {}
T {long, off once vgn is up} 360 -360 0 0 0.2 0.2 {}
T {same as M1, outruns M14} 660 -360 0 0 0.2 0.2 {}
T {pulls vp toward vn until the core runs} 960 -360 0 0 0.2 0.2 {}
T {sense clamp, minimum size} 1260 -360 0 0 0.2 0.2 {}
T {pd inverter, minimum size} 60 -60 0 0 0.2 0.2 {}
T {pd inverter, minimum size} 60 140 0 0 0.2 0.2 {}
T {holds vp at VDD} 360 -60 0 0 0.2 0.2 {}
T {holds vn at VSS} 360 140 0 0 0.2 0.2 {}
T {turns M11 off} 660 140 0 0 0.2 0.2 {}
T {empties the replica} 960 140 0 0 0.2 0.2 {}
T {turns M12 off} 1260 140 0 0 0.2 0.2 {}
T {holds the comparator tail off} 1860 140 0 0 0.2 0.2 {}
T {wide, empties the decoupling} 1560 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -1300 0 0 {name=p1 lab=pd}
C {devices/opin.sym} -100 -1300 0 0 {name=p2 lab=ibias}
C {devices/opin.sym} -100 -1260 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -300 -1260 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -1220 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=M3
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=vp}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l3 lab=vp}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=M4
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l6 lab=vp}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l7 lab=vn}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 0 {name=M5
W=32
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l10 lab=vp}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=M1
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l13 lab=vn}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -800 0 0 {name=M2
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l17 lab=vp}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l18 lab=vn}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l19 lab=rs}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R1
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l21 lab=rs}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l22 lab=r1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -600 0 0 {name=R2
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -630 0 1 {name=l24 lab=r1}
C {devices/lab_pin.sym} 150 -570 0 1 {name=l25 lab=r2}
C {devices/lab_pin.sym} 130 -600 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=R3
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l27 lab=r2}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l28 lab=r3}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 -600 0 0 {name=R4
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -630 0 1 {name=l30 lab=r3}
C {devices/lab_pin.sym} 450 -570 0 1 {name=l31 lab=r4}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -600 0 0 {name=R5
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l33 lab=r4}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l34 lab=r5}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 750 -600 0 0 {name=R6
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -630 0 1 {name=l36 lab=r5}
C {devices/lab_pin.sym} 750 -570 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 730 -600 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1000 0 0 {name=M6
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l40 lab=vp}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l41 lab=vgn}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=M7
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l43 lab=vgn}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l44 lab=vgn}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l45 lab=x}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=M8
W=0.5
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l47 lab=x}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l48 lab=x}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -800 0 0 {name=M9
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -830 0 1 {name=l51 lab=x}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l52 lab=vgp}
C {devices/lab_pin.sym} 1320 -770 0 1 {name=l53 lab=vgp}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l54 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=M10
W=2.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l55 lab=vgp}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l56 lab=vn}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1000 0 0 {name=M11
W=12
L=1
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1030 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l60 lab=vgn}
C {devices/lab_pin.sym} 1620 -970 0 1 {name=l61 lab=vcm}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -800 0 0 {name=M12
W=12
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l64 lab=vgp}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l66 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -1030 0 1 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 1900 -970 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 -1000 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -1030 0 1 {name=l69 lab=vcm}
C {devices/lab_pin.sym} 2050 -970 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -800 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -830 0 1 {name=l71 lab=vgp}
C {devices/lab_pin.sym} 1900 -770 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M13
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l74 lab=pd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l75 lab=smid}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M14
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l77 lab=smid}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l78 lab=vgn}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l79 lab=sense}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M15
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l81 lab=sense}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l82 lab=vn}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M16
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l85 lab=vp}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l86 lab=sense}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l87 lab=vn}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M17
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l89 lab=sense}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l90 lab=pd}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M18
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l94 lab=pd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l95 lab=pdb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M19
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l97 lab=pdb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l98 lab=pd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M20
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l101 lab=vn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l102 lab=pd}
C {devices/lab_pin.sym} 320 230 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M21
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l106 lab=pdb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l107 lab=vp}
C {devices/lab_pin.sym} 320 0 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M22
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l109 lab=vgn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l110 lab=pd}
C {devices/lab_pin.sym} 620 230 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M23
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 1 {name=l113 lab=x}
C {devices/lab_pin.sym} 880 200 0 0 {name=l114 lab=pd}
C {devices/lab_pin.sym} 920 230 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M24
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l117 lab=vgp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l118 lab=pd}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M25
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l121 lab=vcm}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l122 lab=pd}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M26
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l125 lab=ibias}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l126 lab=pd}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l128 lab=VSS}
