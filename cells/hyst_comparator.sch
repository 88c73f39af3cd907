v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hyst_comparator: PMOS-input comparator with a latching load, buffered to DET} -400 -540 0 0 0.6 0.6 {}
T {0.5 uA} 420 -260 0 0 0.2 0.2 {}
T {LVT, the inputs sit
0.2 to 0.6 V above VSS} 236 -116 0 0 0.2 0.2 {}
T {1.25 times the
diode sets the
hysteresis} 452 150 0 0 0.2 0.2 {}
T {copies both sides of the latch,
so OUT flips only when
the latch does} 1092 144 0 0 0.2 0.2 {}
T {DET low while
EN is low} 1512 144 0 0 0.2 0.2 {}
N -400 -400 1860 -400 {}
N -400 260 1860 260 {}
N -180 -400 -180 -170 {}
N -180 -170 -180 -140 {}
N -220 -140 -240 -140 {}
N -240 -140 -240 -80 {}
N -240 -80 -240 -20 {}
N -240 -20 -220 -20 {}
N -320 -80 -240 -80 {}
N -180 -110 -180 -80 {}
N -180 -80 -180 -50 {}
N -180 -80 -100 -80 {}
N -180 -20 -180 10 {}
N -180 10 -180 260 {}
N 0 -300 360 -300 {}
N 400 -400 400 -330 {}
N 400 -330 400 -300 {}
N 400 -270 400 -220 {}
N 220 -220 400 -220 {}
N 400 -220 780 -220 {}
N 220 -220 220 -190 {}
N 780 -220 780 -190 {}
N 220 -190 220 -160 {}
N 780 -190 780 -160 {}
N 60 -160 180 -160 {}
N 820 -160 940 -160 {}
N 220 -130 220 0 {}
N 220 0 220 40 {}
N 220 40 220 70 {}
N 780 -130 780 0 {}
N 780 0 780 40 {}
N 780 40 780 70 {}
N 180 100 160 100 {}
N 160 100 160 40 {}
N 160 40 220 40 {}
N 820 100 840 100 {}
N 840 100 840 40 {}
N 840 40 780 40 {}
N 220 0 440 0 {}
N 440 0 440 70 {}
N 560 0 780 0 {}
N 560 0 560 70 {}
N 480 100 490 100 {}
N 490 100 490 40 {}
N 490 40 560 40 {}
N 520 100 510 100 {}
N 510 100 510 20 {}
N 510 20 440 20 {}
N 220 100 220 130 {}
N 440 100 440 130 {}
N 560 100 560 130 {}
N 780 100 780 130 {}
N 220 130 220 260 {}
N 440 130 440 260 {}
N 560 130 560 260 {}
N 780 130 780 260 {}
N 840 100 1040 100 {}
N 1080 -400 1080 -330 {}
N 1080 -330 1080 -300 {}
N 1320 -400 1320 -330 {}
N 1320 -330 1320 -300 {}
N 1120 -300 1160 -300 {}
N 1160 -300 1280 -300 {}
N 1080 -270 1080 -240 {}
N 1080 -240 1080 70 {}
N 1080 -240 1160 -240 {}
N 1160 -240 1160 -300 {}
N 1080 100 1080 130 {}
N 1080 130 1080 260 {}
N 1320 -270 1320 -80 {}
N 1320 -80 1320 70 {}
N 1320 100 1320 130 {}
N 1320 130 1320 260 {}
N 1320 -80 1500 -80 {}
N 1500 -80 1620 -80 {}
N 1500 -80 1500 70 {}
N 1500 100 1500 130 {}
N 1500 130 1500 260 {}
N 1620 -140 1620 -80 {}
N 1620 -80 1620 -20 {}
N 1660 -400 1660 -170 {}
N 1660 -170 1660 -140 {}
N 1660 -110 1660 -80 {}
N 1660 -80 1660 -50 {}
N 1660 -20 1660 10 {}
N 1660 10 1660 260 {}
N 1660 -80 1820 -80 {}
N 1820 -140 1820 -80 {}
N 1820 -80 1820 -20 {}
N 1860 -400 1860 -170 {}
N 1860 -170 1860 -140 {}
N 1860 -110 1860 -80 {}
N 1860 -80 1860 -50 {}
N 1860 -20 1860 10 {}
N 1860 10 1860 260 {}
N 1860 -80 1960 -80 {}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -320 -80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 60 -160 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 940 -160 0 1 {name=p5 lab=INN}
C {devices/ipin.sym} 0 -300 0 0 {name=p6 lab=VBP}
C {devices/opin.sym} 1960 -80 0 0 {name=p7 lab=DET}
C {sky130_fd_pr/pfet_01v8.sym} -200 -140 0 0 {name=MENP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 -20 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -80 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 380 -300 0 0 {name=MTAIL[1:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 620 -220 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -160 0 0 {name=MINP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -160 0 1 {name=MINN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MDIOP L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 1 {name=MDION L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 1 {name=MCRP L=4 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=MCRN L=4 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 340 0 0 0 {name=l3 sig_type=std_logic lab=XP}
C {devices/lab_wire.sym} 700 0 0 0 {name=l4 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 1 {name=MOUTMD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=MOUTMO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 1080 -120 0 1 {name=l5 sig_type=std_logic lab=OUTREF}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MOUTREF L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MOUTN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l6 sig_type=std_logic lab=XP}
C {devices/lab_wire.sym} 1440 -80 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1480 100 0 0 {name=MOUTOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l8 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -140 0 0 {name=MB1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -20 0 0 {name=MB1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1760 -80 0 0 {name=l9 sig_type=std_logic lab=OUTB}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -140 0 0 {name=MB2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -20 0 0 {name=MB2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
