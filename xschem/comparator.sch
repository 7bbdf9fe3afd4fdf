v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PREAMPLIFIER} 200 -1220 0 0 0.5 0.5 {}
T {STRONGARM LATCH} 1540 -1220 0 0 0.5 0.5 {}
T {SR LATCH AND OUTPUTS} 3120 -1220 0 0 0.5 0.5 {}
T {diode load, 18 um^2} 170 -930 0 0 0.2 0.2 {}
T {half of M5, 9 um^2:
gain gm3/(gm5 - gm7) = 2 gm3/gm5} 510 -930 0 1 0.2 0.2 {}
T {same as M7} 1010 -930 0 0 0.2 0.2 {}
T {same as M5} 1350 -930 0 1 0.2 0.2 {}
T {12 um^2 for offset,
near weak inversion} 530 -630 0 0 0.2 0.2 {}
T {same as M3} 990 -630 0 1 0.2 0.2 {}
T {bias diode, 2 uA in} 530 -230 0 1 0.2 0.2 {}
T {seven units of M1, 14 uA} 770 -230 0 0 0.2 0.2 {}
T {precharge} 1870 -930 0 0 0.2 0.2 {}
T {cross-coupled pair} 2070 -930 0 0 0.2 0.2 {}
T {same as M15} 2530 -930 0 1 0.2 0.2 {}
T {precharge} 2730 -930 0 1 0.2 0.2 {}
T {precharge} 1750 -680 0 0 0.2 0.2 {}
T {cross-coupled pair, 1 um: small Cgs,
so the falling x node kicks
the far output little} 2070 -730 0 0 0.2 0.2 {}
T {same as M11} 2530 -730 0 1 0.2 0.2 {}
T {precharge} 2850 -680 0 1 0.2 0.2 {}
T {1 um^2 for offset} 2070 -490 0 0 0.2 0.2 {}
T {same as M9} 2530 -490 0 1 0.2 0.2 {}
T {clocked tail, weak (L = 1): the x nodes
fall slowly, so the input pair, not Cgs
kick, sets the race} 2420 -300 0 0 0.2 0.2 {}
T {NAND, minimum size} 3930 -930 0 0 0.2 0.2 {}
T {NAND, minimum size} 4210 -930 0 1 0.2 0.2 {}
T {NAND, minimum size} 3930 -750 0 0 0.2 0.2 {}
T {NAND, minimum size} 3910 -620 0 1 0.2 0.2 {}
T {NAND, minimum size} 3930 -370 0 0 0.2 0.2 {}
T {NAND, minimum size} 4210 -370 0 1 0.2 0.2 {}
T {NAND, minimum size} 3930 -190 0 0 0.2 0.2 {}
T {NAND, minimum size} 3910 -60 0 1 0.2 0.2 {}
T {output inverter} 4530 -930 0 0 0.2 0.2 {}
T {output inverter} 4530 -620 0 0 0.2 0.2 {}
T {output inverter} 4530 -370 0 0 0.2 0.2 {}
T {output inverter} 4530 -60 0 0 0.2 0.2 {}
T {first buffer: the same load on la
whatever the SR latch holds} 3350 -930 0 0 0.2 0.2 {}
T {second buffer, restores
the polarity of la} 3650 -930 0 0 0.2 0.2 {}
T {first buffer: the same load on lb
whatever the SR latch holds} 3350 -370 0 0 0.2 0.2 {}
T {second buffer, restores
the polarity of lb} 3650 -370 0 0 0.2 0.2 {}
N 0 -1100 160 -1100 {}
N 160 -1100 340 -1100 {}
N 340 -1100 520 -1100 {}
N 520 -1100 1000 -1100 {}
N 1000 -1100 1180 -1100 {}
N 1180 -1100 1360 -1100 {}
N 1360 -1100 1740 -1100 {}
N 1740 -1100 1860 -1100 {}
N 1860 -1100 1970 -1100 {}
N 1970 -1100 2060 -1100 {}
N 2060 -1100 2300 -1100 {}
N 2300 -1100 2540 -1100 {}
N 2540 -1100 2630 -1100 {}
N 2630 -1100 2740 -1100 {}
N 2740 -1100 2860 -1100 {}
N 2860 -1100 3340 -1100 {}
N 3340 -1100 3460 -1100 {}
N 3460 -1100 3640 -1100 {}
N 3640 -1100 3760 -1100 {}
N 3760 -1100 3920 -1100 {}
N 3920 -1100 4070 -1100 {}
N 4070 -1100 4220 -1100 {}
N 4220 -1100 4520 -1100 {}
N 4520 -1100 4640 -1100 {}
N 4640 -1100 4800 -1100 {}
N 0 0 420 0 {}
N 420 0 540 0 {}
N 540 0 760 0 {}
N 760 0 860 0 {}
N 860 0 2300 0 {}
N 2300 0 2400 0 {}
N 2400 0 3120 0 {}
N 3120 0 3340 0 {}
N 3340 0 3460 0 {}
N 3460 0 3640 0 {}
N 3640 0 3760 0 {}
N 3760 0 3800 0 {}
N 3800 0 3920 0 {}
N 3920 0 4040 0 {}
N 4040 0 4520 0 {}
N 4520 0 4640 0 {}
N 160 -990 160 -1100 {}
N 520 -990 520 -1100 {}
N 1000 -990 1000 -1100 {}
N 1360 -990 1360 -1100 {}
N 160 -960 340 -960 {}
N 340 -960 520 -960 {}
N 340 -960 340 -1100 {}
N 1360 -960 1180 -960 {}
N 1180 -960 1000 -960 {}
N 1180 -960 1180 -1100 {}
N 120 -960 120 -880 {}
N 120 -880 160 -880 {}
N 160 -930 160 -880 {}
N 160 -880 220 -880 {}
N 220 -880 520 -880 {}
N 1400 -960 1400 -880 {}
N 1400 -880 1360 -880 {}
N 1360 -930 1360 -880 {}
N 1360 -880 1220 -880 {}
N 1220 -880 1000 -880 {}
N 520 -930 520 -880 {}
N 520 -880 520 -850 {}
N 520 -850 520 -690 {}
N 1000 -930 1000 -880 {}
N 1000 -880 1000 -820 {}
N 1000 -820 1000 -690 {}
N 560 -960 640 -960 {}
N 640 -960 640 -820 {}
N 640 -820 1000 -820 {}
N 960 -960 880 -960 {}
N 880 -960 880 -850 {}
N 880 -850 520 -850 {}
N 520 -630 520 -560 {}
N 520 -560 600 -560 {}
N 600 -560 760 -560 {}
N 760 -560 1000 -560 {}
N 1000 -560 1000 -630 {}
N 760 -560 760 -290 {}
N 520 -660 860 -660 {}
N 860 -660 1000 -660 {}
N 860 -660 860 -260 {}
N 860 -260 860 0 {}
N 760 -260 860 -260 {}
N 760 -230 760 0 {}
N 580 -260 620 -260 {}
N 620 -260 720 -260 {}
N 540 -290 540 -340 {}
N 540 -340 620 -340 {}
N 620 -340 620 -260 {}
N 540 -230 540 0 {}
N 540 -260 420 -260 {}
N 420 -260 420 0 {}
N 1860 -990 1860 -1100 {}
N 2060 -990 2060 -1100 {}
N 2540 -990 2540 -1100 {}
N 2740 -990 2740 -1100 {}
N 1740 -740 1740 -770 {}
N 1740 -770 1740 -1100 {}
N 2860 -740 2860 -770 {}
N 2860 -770 2860 -1100 {}
N 1860 -960 1970 -960 {}
N 1970 -960 1970 -1100 {}
N 2740 -960 2630 -960 {}
N 2630 -960 2630 -1100 {}
N 2060 -960 2300 -960 {}
N 2300 -960 2540 -960 {}
N 2300 -960 2300 -1100 {}
N 1740 -710 1840 -710 {}
N 1840 -710 1840 -770 {}
N 1840 -770 1740 -770 {}
N 2860 -710 2760 -710 {}
N 2760 -710 2760 -770 {}
N 2760 -770 2860 -770 {}
N 1860 -930 1860 -900 {}
N 1860 -900 1900 -900 {}
N 1900 -900 2060 -900 {}
N 2740 -930 2740 -900 {}
N 2740 -900 2600 -900 {}
N 2600 -900 2540 -900 {}
N 2020 -960 2020 -870 {}
N 2020 -870 2020 -760 {}
N 2580 -960 2580 -840 {}
N 2580 -840 2580 -760 {}
N 2060 -930 2060 -900 {}
N 2060 -900 2060 -840 {}
N 2060 -840 2060 -790 {}
N 2540 -930 2540 -900 {}
N 2540 -900 2540 -870 {}
N 2540 -870 2540 -790 {}
N 2020 -870 2540 -870 {}
N 2580 -840 2060 -840 {}
N 2060 -760 2300 -760 {}
N 2300 -760 2540 -760 {}
N 2300 -760 2300 -520 {}
N 2060 -730 2060 -680 {}
N 2060 -680 2060 -550 {}
N 2540 -730 2540 -680 {}
N 2540 -680 2540 -550 {}
N 1740 -680 1880 -680 {}
N 1880 -680 2060 -680 {}
N 2860 -680 2600 -680 {}
N 2600 -680 2540 -680 {}
N 2020 -520 1920 -520 {}
N 2580 -520 2680 -520 {}
N 2060 -520 2300 -520 {}
N 2300 -520 2400 -520 {}
N 2400 -520 2540 -520 {}
N 2400 -520 2400 -300 {}
N 2400 -300 2400 0 {}
N 2060 -490 2060 -430 {}
N 2060 -430 2140 -430 {}
N 2140 -430 2300 -430 {}
N 2300 -430 2540 -430 {}
N 2540 -430 2540 -490 {}
N 2300 -430 2300 -330 {}
N 2300 -270 2300 0 {}
N 2300 -300 2400 -300 {}
N 1540 -180 1620 -180 {}
N 1620 -180 2260 -180 {}
N 2260 -180 2980 -180 {}
N 2260 -300 2260 -180 {}
N 1620 -180 1620 -710 {}
N 1620 -710 1620 -960 {}
N 1620 -960 1820 -960 {}
N 2980 -180 2980 -710 {}
N 2980 -710 2980 -960 {}
N 2980 -960 2780 -960 {}
N 1620 -710 1700 -710 {}
N 2980 -710 2900 -710 {}
N 3300 -960 3300 -805 {}
N 3300 -805 3300 -650 {}
N 3340 -930 3340 -805 {}
N 3340 -805 3340 -680 {}
N 3340 -990 3340 -1100 {}
N 3340 -620 3340 -560 {}
N 3340 -960 3460 -960 {}
N 3460 -960 3460 -1100 {}
N 3340 -650 3460 -650 {}
N 3460 -650 3460 -560 {}
N 3600 -960 3600 -805 {}
N 3600 -805 3600 -650 {}
N 3640 -930 3640 -870 {}
N 3640 -870 3640 -680 {}
N 3640 -990 3640 -1100 {}
N 3640 -620 3640 -560 {}
N 3640 -960 3760 -960 {}
N 3760 -960 3760 -1100 {}
N 3640 -650 3760 -650 {}
N 3760 -650 3760 -560 {}
N 4480 -960 4480 -850 {}
N 4480 -850 4480 -650 {}
N 4520 -930 4520 -805 {}
N 4520 -805 4520 -680 {}
N 4520 -990 4520 -1100 {}
N 4520 -620 4520 -560 {}
N 4520 -960 4640 -960 {}
N 4640 -960 4640 -1100 {}
N 4520 -650 4640 -650 {}
N 4640 -650 4640 -560 {}
N 3200 -805 3300 -805 {}
N 3340 -805 3420 -805 {}
N 3420 -805 3600 -805 {}
N 3640 -870 3720 -870 {}
N 3720 -870 3880 -870 {}
N 3880 -960 3880 -870 {}
N 3880 -870 3880 -780 {}
N 3920 -930 3920 -890 {}
N 3920 -890 3920 -850 {}
N 3920 -850 3920 -810 {}
N 4220 -930 4220 -890 {}
N 4220 -890 3920 -890 {}
N 3920 -990 3920 -1100 {}
N 4220 -990 4220 -1100 {}
N 3920 -960 4070 -960 {}
N 4070 -960 4220 -960 {}
N 4070 -960 4070 -1100 {}
N 3920 -750 3920 -715 {}
N 3920 -715 3920 -680 {}
N 3920 -620 3920 -560 {}
N 3920 -780 4040 -780 {}
N 4040 -780 4040 -560 {}
N 3920 -650 3800 -650 {}
N 3800 -650 3800 -560 {}
N 4260 -960 4300 -960 {}
N 4300 -960 4300 -650 {}
N 3960 -650 4300 -650 {}
N 3920 -850 3980 -850 {}
N 3980 -850 4380 -850 {}
N 4380 -850 4480 -850 {}
N 4520 -805 4660 -805 {}
N 3300 -400 3300 -245 {}
N 3300 -245 3300 -90 {}
N 3340 -370 3340 -245 {}
N 3340 -245 3340 -120 {}
N 3340 -430 3340 -500 {}
N 3340 -60 3340 0 {}
N 3340 -400 3460 -400 {}
N 3460 -400 3460 -500 {}
N 3340 -90 3460 -90 {}
N 3460 -90 3460 0 {}
N 3600 -400 3600 -245 {}
N 3600 -245 3600 -90 {}
N 3640 -370 3640 -310 {}
N 3640 -310 3640 -120 {}
N 3640 -430 3640 -500 {}
N 3640 -60 3640 0 {}
N 3640 -400 3760 -400 {}
N 3760 -400 3760 -500 {}
N 3640 -90 3760 -90 {}
N 3760 -90 3760 0 {}
N 4480 -400 4480 -290 {}
N 4480 -290 4480 -90 {}
N 4520 -370 4520 -245 {}
N 4520 -245 4520 -120 {}
N 4520 -430 4520 -500 {}
N 4520 -60 4520 0 {}
N 4520 -400 4640 -400 {}
N 4640 -400 4640 -500 {}
N 4520 -90 4640 -90 {}
N 4640 -90 4640 0 {}
N 3200 -245 3300 -245 {}
N 3340 -245 3420 -245 {}
N 3420 -245 3600 -245 {}
N 3640 -310 3720 -310 {}
N 3720 -310 3880 -310 {}
N 3880 -400 3880 -310 {}
N 3880 -310 3880 -220 {}
N 3920 -370 3920 -330 {}
N 3920 -330 3920 -290 {}
N 3920 -290 3920 -250 {}
N 4220 -370 4220 -330 {}
N 4220 -330 3920 -330 {}
N 3920 -430 3920 -500 {}
N 4220 -430 4220 -500 {}
N 3920 -400 4070 -400 {}
N 4070 -400 4220 -400 {}
N 4070 -400 4070 -500 {}
N 3920 -190 3920 -155 {}
N 3920 -155 3920 -120 {}
N 3920 -60 3920 0 {}
N 3920 -220 4040 -220 {}
N 4040 -220 4040 0 {}
N 3920 -90 3800 -90 {}
N 3800 -90 3800 0 {}
N 4260 -400 4300 -400 {}
N 4300 -400 4300 -90 {}
N 3960 -90 4300 -90 {}
N 3920 -290 3980 -290 {}
N 3980 -290 4340 -290 {}
N 4340 -290 4480 -290 {}
N 4520 -245 4660 -245 {}
N 3120 -560 3340 -560 {}
N 3340 -560 3460 -560 {}
N 3460 -560 3640 -560 {}
N 3640 -560 3760 -560 {}
N 3760 -560 3800 -560 {}
N 3800 -560 3920 -560 {}
N 3920 -560 4040 -560 {}
N 4040 -560 4520 -560 {}
N 4520 -560 4640 -560 {}
N 3120 -560 3120 0 {}
N 3340 -500 3460 -500 {}
N 3460 -500 3640 -500 {}
N 3640 -500 3760 -500 {}
N 3760 -500 3920 -500 {}
N 3920 -500 4070 -500 {}
N 4070 -500 4220 -500 {}
N 4220 -500 4520 -500 {}
N 4520 -500 4640 -500 {}
N 4640 -500 4800 -500 {}
N 4800 -500 4800 -1100 {}
N 4380 -850 4380 -440 {}
N 4380 -440 4300 -440 {}
N 4300 -440 4300 -400 {}
N 4340 -290 4340 -620 {}
N 4340 -620 4300 -620 {}
N 4300 -620 4300 -650 {}
N 360 -660 480 -660 {}
N 1160 -660 1040 -660 {}
N 360 -340 540 -340 {}
C {devices/ipin.sym} 360 -660 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1160 -660 0 1 {name=p2 lab=inn}
C {devices/ipin.sym} 1540 -180 0 0 {name=p3 lab=strobe}
C {devices/ipin.sym} 360 -340 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} 4660 -245 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 4660 -805 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 0 -1100 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -960 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -960 0 1 {name=M7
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -960 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -960 0 1 {name=M6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -660 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -660 0 1 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 740 -260 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 560 -260 0 1 {name=M1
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
C {devices/lab_wire.sym} 220 -880 0 0 {name=l1 lab=om}
C {devices/lab_wire.sym} 1220 -880 0 0 {name=l2 lab=op}
C {devices/lab_wire.sym} 600 -560 0 0 {name=l3 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -960 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8.sym} 2040 -960 0 0 {name=M15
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
C {sky130_fd_pr/pfet_01v8.sym} 2560 -960 0 1 {name=M16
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
C {sky130_fd_pr/pfet_01v8.sym} 2760 -960 0 1 {name=M14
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
C {sky130_fd_pr/pfet_01v8.sym} 1720 -710 0 0 {name=M17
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
C {sky130_fd_pr/nfet_01v8.sym} 2040 -760 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 2560 -760 0 1 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 2880 -710 0 1 {name=M18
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
C {sky130_fd_pr/nfet_01v8.sym} 2040 -520 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 2560 -520 0 1 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 2280 -300 0 0 {name=M19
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
C {devices/lab_wire.sym} 1900 -900 0 0 {name=l4 lab=la}
C {devices/lab_wire.sym} 2600 -900 0 0 {name=l5 lab=lb}
C {devices/lab_wire.sym} 1880 -680 0 0 {name=l6 lab=xa}
C {devices/lab_wire.sym} 2600 -680 0 0 {name=l7 lab=xb}
C {devices/lab_pin.sym} 1920 -520 0 0 {name=l8 lab=op}
C {devices/lab_pin.sym} 2680 -520 0 1 {name=l9 lab=om}
C {devices/lab_wire.sym} 2140 -430 0 0 {name=l10 lab=ltail}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -960 0 0 {name=M32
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
C {sky130_fd_pr/nfet_01v8.sym} 3320 -650 0 0 {name=M33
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
C {sky130_fd_pr/pfet_01v8.sym} 3620 -960 0 0 {name=M34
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
C {sky130_fd_pr/nfet_01v8.sym} 3620 -650 0 0 {name=M35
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
C {sky130_fd_pr/pfet_01v8.sym} 4500 -960 0 0 {name=M28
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
C {sky130_fd_pr/nfet_01v8.sym} 4500 -650 0 0 {name=M29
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
C {devices/lab_pin.sym} 3200 -805 0 0 {name=l11 lab=la}
C {devices/lab_wire.sym} 3420 -805 0 0 {name=l12 lab=la_b}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -960 0 0 {name=M20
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
C {sky130_fd_pr/nfet_01v8.sym} 3900 -780 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8.sym} 4240 -960 0 1 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 3940 -650 0 1 {name=M23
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
C {devices/lab_wire.sym} 3720 -870 0 0 {name=l13 lab=la_d}
C {devices/lab_wire.sym} 3920 -715 0 0 {name=l14 lab=sa}
C {devices/lab_wire.sym} 3980 -850 0 0 {name=l15 lab=qa}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -400 0 0 {name=M36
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
C {sky130_fd_pr/nfet_01v8.sym} 3320 -90 0 0 {name=M37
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
C {sky130_fd_pr/pfet_01v8.sym} 3620 -400 0 0 {name=M38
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
C {sky130_fd_pr/nfet_01v8.sym} 3620 -90 0 0 {name=M39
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
C {sky130_fd_pr/pfet_01v8.sym} 4500 -400 0 0 {name=M30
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
C {sky130_fd_pr/nfet_01v8.sym} 4500 -90 0 0 {name=M31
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
C {devices/lab_pin.sym} 3200 -245 0 0 {name=l16 lab=lb}
C {devices/lab_wire.sym} 3420 -245 0 0 {name=l17 lab=lb_b}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -400 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 3900 -220 0 0 {name=M26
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
C {sky130_fd_pr/pfet_01v8.sym} 4240 -400 0 1 {name=M25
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
C {sky130_fd_pr/nfet_01v8.sym} 3940 -90 0 1 {name=M27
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
C {devices/lab_wire.sym} 3720 -310 0 0 {name=l18 lab=lb_d}
C {devices/lab_wire.sym} 3920 -155 0 0 {name=l19 lab=sb}
C {devices/lab_wire.sym} 3980 -290 0 0 {name=l20 lab=qb}
