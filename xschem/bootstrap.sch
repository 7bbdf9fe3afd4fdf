v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAMPLE INVERTER} -1100 -640 0 0 0.4 0.4 {}
T {BOOT CAPACITOR AND PASS DEVICE} -600 -640 0 0 0.4 0.4 {}
T {GATE DISCHARGE} 1880 -640 0 0 0.4 0.4 {}
T {BASE RELEASE} 2300 -640 0 0 0.4 0.4 {}
T {M1 and M2 thick oxide, because the edges of the kit buffer
on sample overshoot the rails} -740 -60 0 0 0.2 0.2 {}
T {M2 long (L = 1 um) to let sample_b fall over about 2 ns. The pass
device then shares the boot charge with the switch gates gradually,
which keeps the base from dipping below the input at the start
of tracking; longer, its channel charge pulls sample_b below ground
at the hold edge} -740 -20 0 0 0.2 0.2 {}
T {ten 6 um units, several times the switch-gate load, lift the gates to about 0.88 VDD above the input} 0 -60 0 0 0.2 0.2 {}
T {thick, so its gate can rest at ground under the boosted source. At the hold edge
it turns off as soon as boost falls to within a thick-oxide threshold of VDD, and
the gate discharge then draws little of the boot charge through the input} 190 -450 0 1 0.2 0.2 {}
T {recharges the boot cap from en in hold. en is low while tracking, so no junction of
the boost well faces VDD when a low input leaves boost below VDD. Thick, because its gate
falls to ground while boost is still boosted} 860 -440 0 0 0.2 0.2 {}
T {puts the input under the boot cap while tracking.
Thin oxide, it only ever sees the boot voltage} 1460 40 0 1 0.2 0.2 {}
T {thick, the boosted gate sits on its drain.
L = 1 um limits the discharge to about
20 uA. The gates then fall over about
10 ns and the input pin is barely kicked} 1970 -440 0 0 0.2 0.2 {}
T {thick, because the input is the boosted gate.
en rises only once the switch gates are below threshold.
M7 is wide, as it also recharges the boot cap through M3} 2600 -440 0 0 0.2 0.2 {}
T {the base falls only once the gates are off
and never pulls on the input. 4 um holds
the base as the boot charge moves into
the gates at the start of tracking} 2900 20 0 0 0.2 0.2 {}
N -1060 -200 -980 -200 {}
N -940 -300 -980 -300 {}
N -980 -300 -980 -200 {}
N -940 -100 -980 -100 {}
N -980 -100 -980 -200 {}
N -900 -330 -900 -540 {}
N -900 -270 -900 -200 {}
N -900 -130 -900 -200 {}
N -900 -300 -760 -300 {}
N -760 -300 -760 -540 {}
N -900 -70 -900 240 {}
N -900 -100 -760 -100 {}
N -760 -100 -760 240 {}
N -900 -200 -700 -200 {}
N -700 -200 -700 -380 {}
N 0 -190 0 -240 {}
N 0 -130 0 -80 {}
N 180 -190 180 -240 {}
N 180 -130 180 -80 {}
N 360 -190 360 -240 {}
N 360 -130 360 -80 {}
N 540 -190 540 -240 {}
N 540 -130 540 -80 {}
N 720 -190 720 -240 {}
N 720 -130 720 -80 {}
N 900 -190 900 -240 {}
N 900 -130 900 -80 {}
N 1080 -190 1080 -240 {}
N 1080 -130 1080 -80 {}
N 1260 -190 1260 -240 {}
N 1260 -130 1260 -80 {}
N 1440 -190 1440 -240 {}
N 1440 -130 1440 -80 {}
N 1620 -190 1620 -240 {}
N 1620 -130 1620 -80 {}
N 0 -80 180 -80 {}
N -700 -380 220 -380 {}
N 260 -350 260 -240 {}
N 260 -380 400 -380 {}
N 400 -380 400 -240 {}
N 260 -410 260 -470 {}
N 780 -410 780 -440 {}
N 780 -350 780 -240 {}
N 780 -380 640 -380 {}
N 640 -380 640 -240 {}
N 260 -470 1840 -470 {}
N 1840 -470 1940 -470 {}
N 820 -380 1840 -380 {}
N 1840 -470 1840 -380 {}
N 1660 -10 1660 -80 {}
N 1700 20 1840 20 {}
N 1660 20 1480 20 {}
N 1480 20 1480 240 {}
N 1660 50 1660 140 {}
N 1660 140 1600 140 {}
N 1840 -300 2040 -300 {}
N 2040 -210 2040 -300 {}
N 2040 -150 2040 240 {}
N 2040 -180 2180 -180 {}
N 2180 -180 2180 240 {}
N 2380 -420 2340 -420 {}
N 2340 -420 2340 -300 {}
N 2380 -180 2340 -180 {}
N 2340 -180 2340 -300 {}
N 2420 -450 2420 -540 {}
N 2420 -420 2560 -420 {}
N 2560 -420 2560 -540 {}
N 2420 -150 2420 240 {}
N 2420 -180 2560 -180 {}
N 2560 -180 2560 240 {}
N 2420 -390 2420 -300 {}
N 2420 -210 2420 -300 {}
N 2420 -300 2660 -300 {}
N 2660 -300 2660 60 {}
N 2660 60 2700 60 {}
N 2740 90 2740 240 {}
N 2740 60 2880 60 {}
N 2880 60 2880 240 {}
N 2740 30 2740 -20 {}
N 2740 -20 2800 -20 {}
N -1100 -540 -900 -540 {}
N -1100 240 -900 240 {}
N 780 -240 900 -240 {}
N 260 -240 360 -240 {}
N 0 -240 180 -240 {}
N 1440 -80 1620 -80 {}
N 900 -80 1080 -80 {}
N 360 -80 540 -80 {}
N 180 -80 360 -80 {}
N 1840 -300 1840 20 {}
N 1840 -380 1840 -300 {}
N 2040 -300 2340 -300 {}
N 2420 -540 2560 -540 {}
N 780 -540 2420 -540 {}
N -900 -540 -760 -540 {}
N -760 240 -200 240 {}
N -900 240 -760 240 {}
N 1440 -240 1620 -240 {}
N 900 -240 1080 -240 {}
N 400 -240 540 -240 {}
N 360 -240 400 -240 {}
N 180 -240 260 -240 {}
N 1620 -80 1660 -80 {}
N 1260 -80 1440 -80 {}
N 1080 -80 1260 -80 {}
N 720 -80 900 -80 {}
N 540 -80 720 -80 {}
N -760 -540 780 -540 {}
N 2180 240 2420 240 {}
N -200 240 1480 240 {}
N 1260 -240 1440 -240 {}
N 1080 -240 1260 -240 {}
N 720 -240 780 -240 {}
N 540 -240 640 -240 {}
N 2740 240 2880 240 {}
N 2420 240 2560 240 {}
N 2040 240 2180 240 {}
N 1480 240 2040 240 {}
N 640 -240 720 -240 {}
N 2560 240 2740 240 {}
C {devices/ipin.sym} 1600 140 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -1060 -200 0 0 {name=p2 lab=sample}
C {devices/opin.sym} 1940 -470 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -1100 -540 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -1100 240 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -920 -300 0 0 {name=M1
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -920 -100 0 0 {name=M2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_wire.sym} -800 -200 0 0 {name=l1 lab=sample_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -160 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -160 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -160 0 0 {name=C4 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -160 0 0 {name=C5 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -160 0 0 {name=C6 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -160 0 0 {name=C7 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -160 0 0 {name=C8 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -160 0 0 {name=C9 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -160 0 0 {name=C10 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1350 -240 0 0 {name=l2 lab=boost}
C {devices/lab_wire.sym} 1350 -80 0 0 {name=l3 lab=base}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -380 2 1 {name=M4
W=4.7
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -380 2 0 {name=M3
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1680 20 0 1 {name=M5
W=2.3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -180 0 0 {name=M6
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l4 lab=sample_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -420 0 0 {name=M7
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -180 0 0 {name=M8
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 60 0 0 {name=M9
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_wire.sym} 2520 -300 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 780 -440 1 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 2800 -20 0 1 {name=l6 lab=base}
