v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_dac  5-bit binary-weighted PMOS current DAC} -100 -560 0 0 0.6 0.6 {}
T {code inverters, bit 0 to bit 4} 40 -470 0 0 0.3 0.3 {}
T {reference, 3 units} 2140 -470 0 0 0.3 0.3 {}
T {bit 0, 1 unit} 2440 -470 0 0 0.3 0.3 {}
T {bit 1, 2 units} 2740 -470 0 0 0.3 0.3 {}
T {bit 2, 4 units} 3040 -470 0 0 0.3 0.3 {}
T {bit 3, 8 units} 3340 -470 0 0 0.3 0.3 {}
T {bit 4, 16 units} 3640 -470 0 0 0.3 0.3 {}
T {always on, matches
the units' switch drop} 2240 -215 0 0 0.2 0.2 {}
T {three units take 3 uA,
so one unit is 1 uA} 2240 55 0 0 0.2 0.2 {}
T {source switch, under
20 mV at one unit} 2540 -215 0 0 0.2 0.2 {}
T {L = 2 um for matching
and output resistance} 2540 55 0 0 0.2 0.2 {}
N -100 -420 120 -420 {lab=VDD}
N 120 -420 520 -420 {lab=VDD}
N 520 -420 920 -420 {lab=VDD}
N 920 -420 1320 -420 {lab=VDD}
N 1320 -420 1720 -420 {lab=VDD}
N 1720 -420 2220 -420 {lab=VDD}
N 2220 -420 2520 -420 {lab=VDD}
N 2520 -420 2820 -420 {lab=VDD}
N 2820 -420 3120 -420 {lab=VDD}
N 3120 -420 3420 -420 {lab=VDD}
N 3420 -420 3720 -420 {lab=VDD}
N -100 300 120 300 {lab=VSS}
N 120 300 520 300 {lab=VSS}
N 520 300 920 300 {lab=VSS}
N 920 300 1320 300 {lab=VSS}
N 1320 300 1720 300 {lab=VSS}
N 120 -420 120 -130 {lab=VDD}
N 120 -70 120 -20 {lab=CODEB0}
N 120 -20 120 30 {lab=CODEB0}
N 120 -20 160 -20 {lab=CODEB0}
N 120 90 120 300 {lab=VSS}
N 40 -100 80 -100 {lab=CODE0}
N 40 -100 40 -20 {lab=CODE0}
N 40 -20 40 60 {lab=CODE0}
N 40 60 80 60 {lab=CODE0}
N -20 -20 40 -20 {lab=CODE0}
N 520 -420 520 -130 {lab=VDD}
N 520 -70 520 -20 {lab=CODEB1}
N 520 -20 520 30 {lab=CODEB1}
N 520 -20 560 -20 {lab=CODEB1}
N 520 90 520 300 {lab=VSS}
N 440 -100 480 -100 {lab=CODE1}
N 440 -100 440 -20 {lab=CODE1}
N 440 -20 440 60 {lab=CODE1}
N 440 60 480 60 {lab=CODE1}
N 380 -20 440 -20 {lab=CODE1}
N 920 -420 920 -130 {lab=VDD}
N 920 -70 920 -20 {lab=CODEB2}
N 920 -20 920 30 {lab=CODEB2}
N 920 -20 960 -20 {lab=CODEB2}
N 920 90 920 300 {lab=VSS}
N 840 -100 880 -100 {lab=CODE2}
N 840 -100 840 -20 {lab=CODE2}
N 840 -20 840 60 {lab=CODE2}
N 840 60 880 60 {lab=CODE2}
N 780 -20 840 -20 {lab=CODE2}
N 1320 -420 1320 -130 {lab=VDD}
N 1320 -70 1320 -20 {lab=CODEB3}
N 1320 -20 1320 30 {lab=CODEB3}
N 1320 -20 1360 -20 {lab=CODEB3}
N 1320 90 1320 300 {lab=VSS}
N 1240 -100 1280 -100 {lab=CODE3}
N 1240 -100 1240 -20 {lab=CODE3}
N 1240 -20 1240 60 {lab=CODE3}
N 1240 60 1280 60 {lab=CODE3}
N 1180 -20 1240 -20 {lab=CODE3}
N 1720 -420 1720 -130 {lab=VDD}
N 1720 -70 1720 -20 {lab=CODEB4}
N 1720 -20 1720 30 {lab=CODEB4}
N 1720 -20 1760 -20 {lab=CODEB4}
N 1720 90 1720 300 {lab=VSS}
N 1640 -100 1680 -100 {lab=CODE4}
N 1640 -100 1640 -20 {lab=CODE4}
N 1640 -20 1640 60 {lab=CODE4}
N 1640 60 1680 60 {lab=CODE4}
N 1580 -20 1640 -20 {lab=CODE4}
N 2220 -420 2220 -290 {lab=VDD}
N 2220 -230 2220 -150 {lab=SREF[2:0] bus=true}
N 2220 -150 2220 -90 {lab=SREF[2:0] bus=true}
N 2520 -420 2520 -290 {lab=VDD}
N 2520 -230 2520 -150 {lab=S0}
N 2520 -150 2520 -90 {lab=S0}
N 2820 -420 2820 -290 {lab=VDD}
N 2820 -230 2820 -150 {lab=S1[1:0] bus=true}
N 2820 -150 2820 -90 {lab=S1[1:0] bus=true}
N 3120 -420 3120 -290 {lab=VDD}
N 3120 -230 3120 -150 {lab=S2[3:0] bus=true}
N 3120 -150 3120 -90 {lab=S2[3:0] bus=true}
N 3420 -420 3420 -290 {lab=VDD}
N 3420 -230 3420 -150 {lab=S3[7:0] bus=true}
N 3420 -150 3420 -90 {lab=S3[7:0] bus=true}
N 3720 -420 3720 -290 {lab=VDD}
N 3720 -230 3720 -150 {lab=S4[15:0] bus=true}
N 3720 -150 3720 -90 {lab=S4[15:0] bus=true}
N 2180 -60 2180 40 {lab=IREF}
N 2480 -60 2480 40 {lab=IREF}
N 2780 -60 2780 40 {lab=IREF}
N 3080 -60 3080 40 {lab=IREF}
N 3380 -60 3380 40 {lab=IREF}
N 3680 -60 3680 40 {lab=IREF}
N 2220 -30 2220 40 {lab=IREF}
N 2040 40 2180 40 {lab=IREF}
N 2180 40 2220 40 {lab=IREF}
N 2220 40 2480 40 {lab=IREF}
N 2480 40 2780 40 {lab=IREF}
N 2780 40 3080 40 {lab=IREF}
N 3080 40 3380 40 {lab=IREF}
N 3380 40 3680 40 {lab=IREF}
N 2520 -30 2520 120 {lab=OUT}
N 2820 -30 2820 120 {lab=OUT}
N 3120 -30 3120 120 {lab=OUT}
N 3420 -30 3420 120 {lab=OUT}
N 3720 -30 3720 120 {lab=OUT}
N 2520 120 2820 120 {lab=OUT}
N 2820 120 3120 120 {lab=OUT}
N 3120 120 3420 120 {lab=OUT}
N 3420 120 3720 120 {lab=OUT}
N 3720 120 3900 120 {lab=OUT}
C {devices/iopin.sym} -100 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 300 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 2040 40 0 1 {name=p3 lab=IREF}
C {devices/iopin.sym} 1580 -20 0 1 {name=p4 lab=CODE4}
C {devices/iopin.sym} 1180 -20 0 1 {name=p5 lab=CODE3}
C {devices/iopin.sym} 780 -20 0 1 {name=p6 lab=CODE2}
C {devices/iopin.sym} 380 -20 0 1 {name=p7 lab=CODE1}
C {devices/iopin.sym} -20 -20 0 1 {name=p8 lab=CODE0}
C {devices/iopin.sym} 3900 120 0 0 {name=p9 lab=OUT}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -100 0 0 {name=MINVP0 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 60 0 0 {name=MINVN0 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -20 0 1 {name=l1 sig_type=std_logic lab=CODEB0}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -100 0 0 {name=MINVP1 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 60 0 0 {name=MINVN1 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -20 0 1 {name=l2 sig_type=std_logic lab=CODEB1}
C {sky130_fd_pr/pfet3_01v8.sym} 900 -100 0 0 {name=MINVP2 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 60 0 0 {name=MINVN2 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -20 0 1 {name=l3 sig_type=std_logic lab=CODEB2}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -100 0 0 {name=MINVP3 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 60 0 0 {name=MINVN3 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -20 0 1 {name=l4 sig_type=std_logic lab=CODEB3}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 -100 0 0 {name=MINVP4 L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 60 0 0 {name=MINVN4 L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -20 0 1 {name=l5 sig_type=std_logic lab=CODEB4}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 -260 0 0 {name=MSREF[2:0] L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -260 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l7 sig_type=std_logic lab=SREF[2:0]}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 -60 0 0 {name=MREF[2:0] L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -260 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -260 0 0 {name=l8 sig_type=std_logic lab=CODEB0}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l9 sig_type=std_logic lab=S0}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -60 0 0 {name=MU0 L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -260 0 0 {name=MS1[1:0] L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -260 0 0 {name=l10 sig_type=std_logic lab=CODEB1}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l11 sig_type=std_logic lab=S1[1:0]}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -60 0 0 {name=MU1[1:0] L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 -260 0 0 {name=MS2[3:0] L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -260 0 0 {name=l12 sig_type=std_logic lab=CODEB2}
C {devices/lab_pin.sym} 3120 -150 0 1 {name=l13 sig_type=std_logic lab=S2[3:0]}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 -60 0 0 {name=MU2[3:0] L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 -260 0 0 {name=MS3[7:0] L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -260 0 0 {name=l14 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} 3420 -150 0 1 {name=l15 sig_type=std_logic lab=S3[7:0]}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 -60 0 0 {name=MU3[7:0] L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3700 -260 0 0 {name=MS4[15:0] L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 -260 0 0 {name=l16 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 3720 -150 0 1 {name=l17 sig_type=std_logic lab=S4[15:0]}
C {sky130_fd_pr/pfet3_01v8.sym} 3700 -60 0 0 {name=MU4[15:0] L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
