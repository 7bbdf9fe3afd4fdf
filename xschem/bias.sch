v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} 140 -1200 0 0 0.5 0.5 {}
T {CORE} 900 -1200 0 0 0.5 0.5 {}
T {VCM BUFFER} 1900 -1200 0 0 0.5 0.5 {}
T {POWER-DOWN} 3460 -1200 0 0 0.5 0.5 {}
T {off in power-down} 230 -970 0 0 0.2 0.2 {}
T {long, off once vgn is up} 230 -830 0 0 0.2 0.2 {}
T {same as M1, outruns M14} 230 -748 0 0 0.2 0.2 {}
T {sense clamp, minimum size} 510 -748 0 0 0.2 0.2 {}
T {pulls vp toward vn until the core runs} 710 -828 0 0 0.2 0.2 {}
T {0.5 uA per branch, L=4 for matching} 1370 -970 0 0 0.2 0.2 {}
T {four units give 2 uA} 1730 -970 0 0 0.2 0.2 {}
T {weak-inversion unit} 1070 -848 0 1 0.2 0.2 {}
T {lvt, four units: the Vt step flattens corners} 1370 -848 0 0 0.2 0.2 {}
T {six 100 um segments, about 280 kohm for 0.5 uA} 1500 -560 0 0 0.2 0.2 {}
T {one unit feeds the replica} 2090 -970 0 1 0.2 0.2 {}
T {replica of M11, one third} 2090 -908 0 1 0.2 0.2 {}
T {W/L 1/20 sits near zero TC at 0.75 V} 2090 -768 0 1 0.2 0.2 {}
T {replica of M12, one sixth} 2350 -710 0 0 0.2 0.2 {}
T {half of M1, 0.25 uA} 2350 -648 0 0 0.2 0.2 {}
T {sources the wake charge} 2790 -978 0 0 0.2 0.2 {}
T {lvt, sinks the top-plate charge} 2790 -640 0 0 0.2 0.2 {}
T {2.5 pF: small enough to settle in 600 ns} 3000 -870 0 0 0.2 0.2 {}
T {holds vgp against M12 gate coupling} 2555 -540 0 0 0.2 0.2 {}
T {holds vn at VSS} 3670 -448 0 0 0.2 0.2 {}
T {turns M11 off} 3930 -448 0 0 0.2 0.2 {}
T {empties the replica} 4190 -448 0 0 0.2 0.2 {}
T {turns M12 off} 4450 -448 0 0 0.2 0.2 {}
T {wide, empties the decoupling} 4710 -448 0 0 0.2 0.2 {}
T {holds the comparator tail off} 4970 -448 0 0 0.2 0.2 {}
T {pd inverter, minimum size} 5230 -970 0 0 0.2 0.2 {}
T {pd inverter, minimum size} 5230 -908 0 0 0.2 0.2 {}
T {holds vp at VDD} 5490 -970 0 0 0.2 0.2 {}
N 0 -1100 220 -1100 {}
N 220 -1100 360 -1100 {}
N 360 -1100 960 -1100 {}
N 960 -1100 1080 -1100 {}
N 1080 -1100 1360 -1100 {}
N 1360 -1100 1480 -1100 {}
N 1480 -1100 1720 -1100 {}
N 1720 -1100 1840 -1100 {}
N 1840 -1100 2000 -1100 {}
N 2000 -1100 2100 -1100 {}
N 2100 -1100 2780 -1100 {}
N 2780 -1100 5220 -1100 {}
N 5220 -1100 5340 -1100 {}
N 5340 -1100 5480 -1100 {}
N 5480 -1100 5600 -1100 {}
N 0 -200 220 -200 {}
N 220 -200 340 -200 {}
N 340 -200 500 -200 {}
N 500 -200 620 -200 {}
N 620 -200 820 -200 {}
N 820 -200 960 -200 {}
N 960 -200 1080 -200 {}
N 1080 -200 1320 -200 {}
N 1320 -200 1360 -200 {}
N 1360 -200 1480 -200 {}
N 1480 -200 1870 -200 {}
N 1870 -200 2100 -200 {}
N 2100 -200 2340 -200 {}
N 2340 -200 2460 -200 {}
N 2460 -200 2540 -200 {}
N 2540 -200 2780 -200 {}
N 2780 -200 3000 -200 {}
N 3000 -200 3160 -200 {}
N 3160 -200 3360 -200 {}
N 3360 -200 3660 -200 {}
N 3660 -200 3780 -200 {}
N 3780 -200 3920 -200 {}
N 3920 -200 4040 -200 {}
N 4040 -200 4180 -200 {}
N 4180 -200 4300 -200 {}
N 4300 -200 4440 -200 {}
N 4440 -200 4560 -200 {}
N 4560 -200 4700 -200 {}
N 4700 -200 4820 -200 {}
N 4820 -200 4960 -200 {}
N 4960 -200 5080 -200 {}
N 5080 -200 5220 -200 {}
N 5220 -200 5340 -200 {}
N 220 -1030 220 -1100 {}
N 220 -1000 360 -1000 {}
N 360 -860 360 -1000 {}
N 360 -1000 360 -1100 {}
N 220 -860 360 -860 {}
N 140 -1000 180 -1000 {}
N 220 -970 220 -890 {}
N 140 -860 180 -860 {}
N 220 -830 220 -780 {}
N 220 -780 220 -730 {}
N 220 -780 500 -780 {}
N 500 -780 500 -730 {}
N 500 -780 660 -780 {}
N 140 -700 180 -700 {}
N 220 -670 220 -200 {}
N 220 -700 340 -700 {}
N 340 -700 340 -200 {}
N 420 -700 460 -700 {}
N 500 -670 500 -200 {}
N 500 -700 620 -700 {}
N 620 -700 620 -200 {}
N 700 -810 700 -860 {}
N 700 -750 700 -720 {}
N 700 -780 820 -780 {}
N 820 -780 820 -200 {}
N 1080 -1030 1080 -1100 {}
N 1080 -1000 960 -1000 {}
N 960 -1000 960 -1100 {}
N 1360 -1030 1360 -1100 {}
N 1360 -1000 1480 -1000 {}
N 1480 -1000 1480 -1100 {}
N 1720 -1030 1720 -1100 {}
N 1720 -1000 1840 -1000 {}
N 1840 -1000 1840 -1100 {}
N 1120 -1000 1280 -1000 {}
N 1280 -1000 1320 -1000 {}
N 1360 -970 1360 -940 {}
N 1360 -940 1360 -900 {}
N 1360 -900 1360 -830 {}
N 1360 -940 1280 -940 {}
N 1280 -940 1280 -1000 {}
N 1360 -900 1640 -900 {}
N 1640 -900 1640 -1000 {}
N 1640 -1000 1680 -1000 {}
N 1080 -970 1080 -860 {}
N 1080 -860 1080 -830 {}
N 1080 -860 1160 -860 {}
N 1160 -860 1160 -800 {}
N 1120 -800 1160 -800 {}
N 1160 -800 1320 -800 {}
N 1080 -770 1080 -200 {}
N 1080 -800 960 -800 {}
N 960 -800 960 -200 {}
N 1360 -770 1360 -750 {}
N 1360 -800 1480 -800 {}
N 1480 -800 1480 -200 {}
N 1360 -690 1360 -670 {}
N 1360 -610 1360 -590 {}
N 1360 -530 1360 -510 {}
N 1360 -450 1360 -430 {}
N 1360 -370 1360 -350 {}
N 1360 -290 1360 -200 {}
N 1340 -720 1320 -720 {}
N 1340 -640 1320 -640 {}
N 1340 -560 1320 -560 {}
N 1340 -480 1320 -480 {}
N 1340 -400 1320 -400 {}
N 1340 -320 1320 -320 {}
N 1320 -720 1320 -640 {}
N 1320 -640 1320 -560 {}
N 1320 -560 1320 -480 {}
N 1320 -480 1320 -400 {}
N 1320 -400 1320 -320 {}
N 1320 -320 1320 -200 {}
N 1720 -970 1720 -880 {}
N 1720 -880 1760 -880 {}
N 2100 -1030 2100 -1100 {}
N 2100 -1000 2000 -1000 {}
N 2000 -1000 2000 -1100 {}
N 2140 -1000 2180 -1000 {}
N 2100 -970 2100 -930 {}
N 2100 -930 2100 -890 {}
N 2100 -930 2180 -930 {}
N 2180 -930 2180 -860 {}
N 2140 -860 2180 -860 {}
N 2180 -930 2740 -930 {}
N 2100 -860 1870 -860 {}
N 1870 -860 1870 -720 {}
N 1870 -720 1870 -200 {}
N 2100 -720 1870 -720 {}
N 2100 -830 2100 -790 {}
N 2100 -790 2100 -750 {}
N 2100 -790 2180 -790 {}
N 2180 -790 2180 -720 {}
N 2140 -720 2180 -720 {}
N 2100 -690 2100 -200 {}
N 2180 -790 2340 -790 {}
N 2340 -790 2340 -770 {}
N 2340 -790 2460 -790 {}
N 2460 -790 2460 -740 {}
N 2460 -740 2340 -740 {}
N 2340 -710 2340 -670 {}
N 2340 -670 2340 -630 {}
N 2340 -670 2260 -670 {}
N 2260 -670 2260 -740 {}
N 2260 -740 2300 -740 {}
N 2340 -670 2540 -670 {}
N 2540 -670 2740 -670 {}
N 2540 -670 2540 -630 {}
N 2540 -570 2540 -200 {}
N 2300 -600 2260 -600 {}
N 2340 -570 2340 -200 {}
N 2340 -600 2460 -600 {}
N 2460 -600 2460 -200 {}
N 2780 -960 2780 -1100 {}
N 2780 -900 2780 -800 {}
N 2780 -800 2780 -700 {}
N 2780 -640 2780 -200 {}
N 2780 -930 3360 -930 {}
N 3360 -930 3360 -200 {}
N 2780 -670 2900 -670 {}
N 2900 -670 2900 -800 {}
N 2780 -800 2900 -800 {}
N 2900 -800 3000 -800 {}
N 3000 -800 3000 -770 {}
N 3000 -710 3000 -200 {}
N 3000 -800 3160 -800 {}
N 3160 -800 3160 -770 {}
N 3160 -710 3160 -200 {}
N 3160 -800 3280 -800 {}
N 3520 -560 3600 -560 {}
N 3600 -560 3860 -560 {}
N 3860 -560 4120 -560 {}
N 4120 -560 4380 -560 {}
N 4380 -560 4640 -560 {}
N 4640 -560 4900 -560 {}
N 4900 -560 5160 -560 {}
N 3600 -560 3600 -400 {}
N 3600 -400 3620 -400 {}
N 3660 -430 3660 -500 {}
N 3660 -370 3660 -200 {}
N 3660 -400 3780 -400 {}
N 3780 -400 3780 -200 {}
N 3860 -560 3860 -400 {}
N 3860 -400 3880 -400 {}
N 3920 -430 3920 -500 {}
N 3920 -370 3920 -200 {}
N 3920 -400 4040 -400 {}
N 4040 -400 4040 -200 {}
N 4120 -560 4120 -400 {}
N 4120 -400 4140 -400 {}
N 4180 -430 4180 -500 {}
N 4180 -370 4180 -200 {}
N 4180 -400 4300 -400 {}
N 4300 -400 4300 -200 {}
N 4380 -560 4380 -400 {}
N 4380 -400 4400 -400 {}
N 4440 -430 4440 -500 {}
N 4440 -370 4440 -200 {}
N 4440 -400 4560 -400 {}
N 4560 -400 4560 -200 {}
N 4640 -560 4640 -400 {}
N 4640 -400 4660 -400 {}
N 4700 -430 4700 -500 {}
N 4700 -370 4700 -200 {}
N 4700 -400 4820 -400 {}
N 4820 -400 4820 -200 {}
N 4900 -560 4900 -400 {}
N 4900 -400 4920 -400 {}
N 4960 -430 4960 -500 {}
N 4960 -370 4960 -200 {}
N 4960 -400 5080 -400 {}
N 5080 -400 5080 -200 {}
N 5220 -1030 5220 -1100 {}
N 5220 -1000 5340 -1000 {}
N 5340 -1000 5340 -1100 {}
N 5160 -1000 5180 -1000 {}
N 5160 -1000 5160 -860 {}
N 5160 -860 5180 -860 {}
N 5160 -860 5160 -560 {}
N 5220 -970 5220 -930 {}
N 5220 -930 5220 -890 {}
N 5220 -830 5220 -200 {}
N 5220 -860 5340 -860 {}
N 5340 -860 5340 -200 {}
N 5220 -930 5400 -930 {}
N 5400 -930 5400 -1000 {}
N 5400 -1000 5440 -1000 {}
N 5480 -1030 5480 -1100 {}
N 5480 -1000 5600 -1000 {}
N 5600 -1000 5600 -1100 {}
N 5480 -970 5480 -900 {}
C {devices/ipin.sym} 3520 -560 0 0 {name=p1 lab=pd}
C {devices/opin.sym} 1760 -880 0 0 {name=p2 lab=ibias}
C {devices/opin.sym} 3280 -800 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} 0 -1100 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -200 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -860 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=M15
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
C {sky130_fd_pr/nfet_01v8.sym} 680 -780 0 0 {name=M16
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -700 0 0 {name=M17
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
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} 140 -860 0 0 {name=l2 lab=vgn}
C {devices/lab_pin.sym} 140 -700 0 0 {name=l3 lab=vn}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l4 lab=pd}
C {devices/lab_pin.sym} 700 -860 0 1 {name=l5 lab=vp}
C {devices/lab_pin.sym} 700 -720 0 1 {name=l6 lab=vn}
C {devices/lab_wire.sym} 220 -930 0 0 {name=l7 lab=smid}
C {devices/lab_wire.sym} 420 -780 0 0 {name=l8 lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1000 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1000 0 1 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1000 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 -800 0 1 {name=M1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -800 0 0 {name=M2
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
C {sky130_fd_pr/res_high_po.sym} 1360 -720 0 0 {name=R1
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1360 -640 0 0 {name=R2
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1360 -560 0 0 {name=R3
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1360 -480 0 0 {name=R4
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1360 -400 0 0 {name=R5
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1360 -320 0 0 {name=R6
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 1560 -900 0 0 {name=l9 lab=vp}
C {devices/lab_wire.sym} 1140 -860 0 0 {name=l10 lab=vn}
C {devices/lab_wire.sym} 1360 -760 0 0 {name=l11 lab=rs}
C {devices/lab_wire.sym} 1360 -680 0 0 {name=l12 lab=r1}
C {devices/lab_wire.sym} 1360 -600 0 0 {name=l13 lab=r2}
C {devices/lab_wire.sym} 1360 -520 0 0 {name=l14 lab=r3}
C {devices/lab_wire.sym} 1360 -440 0 0 {name=l15 lab=r4}
C {devices/lab_wire.sym} 1360 -360 0 0 {name=l16 lab=r5}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -1000 0 1 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 2120 -860 0 1 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 2120 -720 0 1 {name=M8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 -740 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 2320 -600 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 2760 -930 0 0 {name=M11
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 -670 0 0 {name=M12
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -740 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 -740 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -600 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -1000 0 1 {name=l17 lab=vp}
C {devices/lab_pin.sym} 2260 -600 0 0 {name=l18 lab=vn}
C {devices/lab_wire.sym} 2500 -930 0 0 {name=l19 lab=vgn}
C {devices/lab_wire.sym} 2260 -790 0 0 {name=l20 lab=x}
C {devices/lab_wire.sym} 2440 -670 0 0 {name=l21 lab=vgp}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -1000 0 0 {name=M18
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
C {sky130_fd_pr/nfet_01v8.sym} 5200 -860 0 0 {name=M19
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
C {sky130_fd_pr/nfet_01v8.sym} 3640 -400 0 0 {name=M20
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
C {sky130_fd_pr/pfet_01v8.sym} 5460 -1000 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 3900 -400 0 0 {name=M22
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
C {sky130_fd_pr/nfet_01v8.sym} 4160 -400 0 0 {name=M23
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
C {sky130_fd_pr/nfet_01v8.sym} 4420 -400 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 4680 -400 0 0 {name=M25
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
C {sky130_fd_pr/nfet_01v8.sym} 4940 -400 0 0 {name=M26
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
C {devices/lab_pin.sym} 3660 -500 0 1 {name=l22 lab=vn}
C {devices/lab_pin.sym} 3920 -500 0 1 {name=l23 lab=vgn}
C {devices/lab_pin.sym} 4180 -500 0 1 {name=l24 lab=x}
C {devices/lab_pin.sym} 4440 -500 0 1 {name=l25 lab=vgp}
C {devices/lab_pin.sym} 4700 -500 0 1 {name=l26 lab=vcm}
C {devices/lab_pin.sym} 4960 -500 0 1 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 5480 -900 0 1 {name=l28 lab=vp}
C {devices/lab_wire.sym} 5320 -930 0 0 {name=l29 lab=pdb}
