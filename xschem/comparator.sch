v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PREAMPLIFIER} -40 -1160 0 0 0.5 0.5 {}
T {STRONGARM LATCH} 1160 -1160 0 0 0.5 0.5 {}
T {SR LATCH AND OUTPUTS} -40 -460 0 0 0.5 0.5 {}
T {diode load, 18 um^2} 60 -1060 0 0 0.2 0.2 {}
T {half of M5, 9 um^2: gain gm3/(gm5 - gm7) = 2 gm3/gm5} 360 -1060 0 0 0.2 0.2 {}
T {same as M7} 660 -1060 0 0 0.2 0.2 {}
T {same as M5} 960 -1060 0 0 0.2 0.2 {}
T {12 um^2 for offset, near weak inversion} 360 -860 0 0 0.2 0.2 {}
T {same as M3} 660 -860 0 0 0.2 0.2 {}
T {bias diode, 2 uA in} 360 -660 0 0 0.2 0.2 {}
T {seven units of M1, 14 uA} 660 -660 0 0 0.2 0.2 {}
T {precharge} 1260 -1060 0 0 0.2 0.2 {}
T {cross-coupled pair} 1560 -1060 0 0 0.2 0.2 {}
T {same as M15} 1860 -1060 0 0 0.2 0.2 {}
T {precharge} 2160 -1060 0 0 0.2 0.2 {}
T {precharge} 1260 -860 0 0 0.2 0.2 {}
T {cross-coupled pair, 1 um: small Cgs, so the falling x node kicks the far output little} 1560 -860 0 0 0.2 0.2 {}
T {same as M11} 1860 -860 0 0 0.2 0.2 {}
T {precharge} 2160 -860 0 0 0.2 0.2 {}
T {1 um^2 for offset} 1560 -660 0 0 0.2 0.2 {}
T {same as M9} 1860 -660 0 0 0.2 0.2 {}
T {clocked tail, weak (L = 1): the x nodes fall slowly, so the input pair, not Cgs kick, sets the race} 1710 -460 0 0 0.2 0.2 {}
T {NAND, minimum size} 60 -360 0 0 0.2 0.2 {}
T {NAND, minimum size} 360 -360 0 0 0.2 0.2 {}
T {NAND, minimum size} 60 -160 0 0 0.2 0.2 {}
T {NAND, minimum size} 360 -160 0 0 0.2 0.2 {}
T {NAND, minimum size} 660 -360 0 0 0.2 0.2 {}
T {NAND, minimum size} 960 -360 0 0 0.2 0.2 {}
T {NAND, minimum size} 660 -160 0 0 0.2 0.2 {}
T {NAND, minimum size} 960 -160 0 0 0.2 0.2 {}
T {output inverter} 1260 -360 0 0 0.2 0.2 {}
T {output inverter} 1260 -160 0 0 0.2 0.2 {}
T {output inverter} 1560 -360 0 0 0.2 0.2 {}
T {output inverter} 1560 -160 0 0 0.2 0.2 {}
T {first buffer: the same load on la whatever the SR latch holds} 1860 -360 0 0 0.2 0.2 {}
T {second buffer, restores the polarity of la} 2160 -360 0 0 0.2 0.2 {}
T {first buffer: the same load on lb whatever the SR latch holds} 2460 -360 0 0 0.2 0.2 {}
T {second buffer, restores the polarity of lb} 2760 -360 0 0 0.2 0.2 {}
T {wire estimate} 1060 -860 0 0 0.2 0.2 {}
T {wire estimate} 1060 -660 0 0 0.2 0.2 {}
T {wire estimate} 2460 -1060 0 0 0.2 0.2 {}
T {wire estimate} 2460 -860 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -1300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -1260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -1220 0 0 {name=p3 lab=strobe}
C {devices/ipin.sym} -300 -1180 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} -100 -1140 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -100 -1100 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -300 -1060 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 -1020 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1000 0 0 {name=M5
W=9
L=2
nf=2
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
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=om}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l3 lab=om}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1000 0 0 {name=M7
W=4.5
L=2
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
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l6 lab=op}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l7 lab=om}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1000 0 0 {name=M8
W=4.5
L=2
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
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l10 lab=om}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l11 lab=op}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1000 0 0 {name=M6
W=9
L=2
nf=2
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
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l14 lab=op}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l15 lab=op}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -800 0 0 {name=M3
W=12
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
C {devices/lab_pin.sym} 320 -830 0 1 {name=l17 lab=om}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -800 0 0 {name=M4
W=12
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
C {devices/lab_pin.sym} 620 -830 0 1 {name=l21 lab=op}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=M1
W=2
L=2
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
C {devices/lab_pin.sym} 320 -630 0 1 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M2
W=14
L=2
nf=7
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
C {devices/lab_pin.sym} 620 -630 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=M13
W=0.5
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
C {devices/lab_pin.sym} 1220 -1030 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l34 lab=strobe}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=l35 lab=la}
C {devices/lab_pin.sym} 1220 -1000 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1000 0 0 {name=M15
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l38 lab=lb}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=l39 lab=la}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1000 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l42 lab=la}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l43 lab=lb}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1000 0 0 {name=M14
W=0.5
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
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l46 lab=strobe}
C {devices/lab_pin.sym} 2120 -970 0 1 {name=l47 lab=lb}
C {devices/lab_pin.sym} 2120 -1000 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=M17
W=0.5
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
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l50 lab=strobe}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l51 lab=xa}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -800 0 0 {name=M11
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
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l53 lab=la}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l54 lab=lb}
C {devices/lab_pin.sym} 1520 -770 0 1 {name=l55 lab=xa}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -800 0 0 {name=M12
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
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l57 lab=lb}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l58 lab=la}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l59 lab=xb}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -800 0 0 {name=M18
W=0.5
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
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l62 lab=strobe}
C {devices/lab_pin.sym} 2120 -770 0 1 {name=l63 lab=xb}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l65 lab=xa}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l66 lab=op}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l67 lab=ltail}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=M10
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l69 lab=xb}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l70 lab=om}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l71 lab=ltail}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -400 0 0 {name=M19
W=0.42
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
C {devices/lab_pin.sym} 1670 -430 0 1 {name=l73 lab=ltail}
C {devices/lab_pin.sym} 1630 -400 0 0 {name=l74 lab=strobe}
C {devices/lab_pin.sym} 1670 -370 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1670 -400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M20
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l78 lab=la_d}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l79 lab=qa}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M21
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l83 lab=qa}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M22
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l85 lab=qa}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l86 lab=la_d}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l87 lab=sa}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M23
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l89 lab=sa}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M24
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l94 lab=lb_d}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l95 lab=qb}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M25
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
C {devices/lab_pin.sym} 920 -330 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l98 lab=qa}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l99 lab=qb}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M26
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
C {devices/lab_pin.sym} 620 -130 0 1 {name=l101 lab=qb}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l102 lab=lb_d}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l103 lab=sb}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M27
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
C {devices/lab_pin.sym} 920 -130 0 1 {name=l105 lab=sb}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l106 lab=qa}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M28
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l110 lab=qa}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l111 lab=outn}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M29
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
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l113 lab=outn}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l114 lab=qa}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M30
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
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l118 lab=qb}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l119 lab=outp}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M31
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
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l121 lab=outp}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l122 lab=qb}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l124 lab=VSS}
C {devices/capa.sym} 1000 -800 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 1000 -830 0 1 {name=l125 lab=om}
C {devices/lab_pin.sym} 1000 -770 0 1 {name=l126 lab=VSS}
C {devices/capa.sym} 1000 -600 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l127 lab=op}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l128 lab=VSS}
C {devices/capa.sym} 2400 -1000 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 2400 -1030 0 1 {name=l129 lab=la}
C {devices/lab_pin.sym} 2400 -970 0 1 {name=l130 lab=VSS}
C {devices/capa.sym} 2400 -800 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 2400 -830 0 1 {name=l131 lab=lb}
C {devices/lab_pin.sym} 2400 -770 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M32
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
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l201 lab=la}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l202 lab=la_b}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M33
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
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l204 lab=la_b}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l205 lab=la}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M34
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
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l209 lab=la_b}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l210 lab=la_d}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l211 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M35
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
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l212 lab=la_d}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l213 lab=la_b}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M36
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
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l216 lab=VDD}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l217 lab=lb}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l218 lab=lb_b}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l219 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=M37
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
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l220 lab=lb_b}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l221 lab=lb}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=M38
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
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l225 lab=lb_b}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l226 lab=lb_d}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l227 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=M39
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
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l228 lab=lb_d}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l229 lab=lb_b}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l231 lab=VSS}
