v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen  NMOS and PMOS bias, DAC reference sink} -60 -640 0 0 0.6 0.6 {}
T {enable} 0 -550 0 0 0.3 0.3 {}
T {IBIAS reference, 16 units} 1020 -550 0 0 0.3 0.3 {}
T {PMOS reference, 0.5 uA} 1420 -550 0 0 0.3 0.3 {}
T {DAC reference sink, 48 units} 1820 -550 0 0 0.3 0.3 {}
T {minimum, static logic} 150 245 0 0 0.2 0.2 {}
T {gate path only,
carries no current} 440 40 0 0 0.2 0.2 {}
T {every NMOS mirror off
while EN is low} 880 240 0 0 0.2 0.2 {}
T {every PMOS mirror off
while EN is low} 1740 -280 0 0 0.2 0.2 {}
T {LVT cascode holds the units at
the DAC sink's drain voltage} 1140 -60 0 0 0.2 0.2 {}
T {long L for matching and low output
conductance; 16 units of 2/16 (512 um2)
keep IBIAS's diode flicker out of the
DAC's current, whose S_I/I^2 sets the
flicker FM at 1 kHz} 1140 245 0 0 0.2 0.2 {}
T {62.5 nA a unit} 1540 -345 0 0 0.2 0.2 {}
T {3 uA into the DAC's PMOS
diode, full code sized for
READY within 1.5 ms} 1940 245 0 0 0.2 0.2 {}
N -60 -500 120 -500 {lab=VDD}
N 120 -500 1520 -500 {lab=VDD}
N 1520 -500 1720 -500 {lab=VDD}
N 120 -500 120 -410 {lab=VDD}
N 1520 -500 1520 -410 {lab=VDD}
N 1720 -500 1720 -410 {lab=VDD}
N -60 300 120 300 {lab=VSS}
N 120 300 860 300 {lab=VSS}
N 860 300 1120 300 {lab=VSS}
N 1120 300 1520 300 {lab=VSS}
N 1520 300 1920 300 {lab=VSS}
N 120 230 120 300 {lab=VSS}
N 860 230 860 300 {lab=VSS}
N 1120 230 1120 300 {lab=VSS}
N 1520 230 1520 300 {lab=VSS}
N 1920 230 1920 300 {lab=VSS}
N 120 -350 120 -20 {lab=ENB}
N 120 -20 120 170 {lab=ENB}
N 120 -20 180 -20 {lab=ENB}
N 40 -380 80 -380 {lab=EN}
N 40 -380 40 -100 {lab=EN}
N 40 -100 40 200 {lab=EN}
N 40 200 80 200 {lab=EN}
N -60 -100 40 -100 {lab=EN}
N 300 -100 420 -100 {lab=IBIAS}
N 420 -100 700 -100 {lab=IBIAS}
N 700 -100 1120 -100 {lab=IBIAS}
N 420 -100 420 -50 {lab=IBIAS}
N 700 -100 700 -50 {lab=IBIAS}
N 1120 -100 1120 10 {lab=IBIAS}
N 420 10 420 140 {lab=VBN}
N 700 10 700 140 {lab=VBN}
N 420 140 700 140 {lab=VBN}
N 700 140 860 140 {lab=VBN}
N 860 140 1080 140 {lab=VBN}
N 860 140 860 170 {lab=VBN}
N 1080 40 1080 100 {lab=VBN}
N 1080 100 1080 140 {lab=VBN}
N 1080 140 1080 200 {lab=VBN}
N 1080 100 1480 100 {lab=VBN}
N 1480 100 1480 130 {lab=VBN}
N 1480 130 1480 200 {lab=VBN}
N 1480 130 1880 130 {lab=VBN}
N 1880 40 1880 100 {lab=VBN}
N 1880 100 1880 130 {lab=VBN}
N 1880 130 1880 200 {lab=VBN}
N 1880 100 2300 100 {lab=VBN}
N 1120 70 1120 140 {lab=REFC}
N 1120 140 1120 170 {lab=REFC}
N 1920 70 1920 140 {lab=DACC}
N 1920 140 1920 170 {lab=DACC}
N 1920 10 1920 -60 {lab=IDAC}
N 1920 -60 2300 -60 {lab=IDAC}
N 1520 -350 1520 -320 {lab=VBP}
N 1520 -320 1520 -300 {lab=VBP}
N 1480 -380 1480 -320 {lab=VBP}
N 1480 -320 1520 -320 {lab=VBP}
N 1520 -300 1520 170 {lab=VBP}
N 1520 -300 1720 -300 {lab=VBP}
N 1720 -350 1720 -300 {lab=VBP}
N 1720 -300 2300 -300 {lab=VBP}
C {devices/iopin.sym} -60 -500 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 300 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -60 -100 0 1 {name=p3 lab=EN}
C {devices/iopin.sym} 300 -100 0 1 {name=p4 lab=IBIAS}
C {devices/iopin.sym} 2300 -60 0 0 {name=p5 lab=IDAC}
C {devices/iopin.sym} 2300 100 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} 2300 -300 0 0 {name=p7 lab=VBP}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -380 0 0 {name=MENP L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 200 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -20 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -20 0 0 {name=MGATEN L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l2 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet3_01v8.sym} 680 -20 2 1 {name=MGATEP L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -20 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet3_01v8.sym} 840 200 0 0 {name=MVBNOFF L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 200 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1100 40 0 0 {name=MREFC[8:1] L=1 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 200 0 0 {name=MREF[16:1] L=16 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1120 140 0 1 {name=l5 sig_type=std_logic lab=REFC}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -380 0 0 {name=MPREF[2:1] L=4 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 200 0 0 {name=MPSINK[8:1] L=16 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 -380 0 0 {name=MVBPOFF L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l6 sig_type=std_logic lab=EN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1900 40 0 0 {name=MDACC[24:1] L=1 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 200 0 0 {name=MDAC[48:1] L=16 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1920 140 0 1 {name=l7 sig_type=std_logic lab=DACC}
