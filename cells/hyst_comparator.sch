v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by draw_schematic.py from src/hyst_comparator.cell; edit that file, not this one} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MENP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 680 0 0 1 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MOUTOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {DET low while EN is low} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MTAIL1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MTAIL2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 220 0 0 {name=MINP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 0 {name=l21 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 680 220 0 1 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 720 190 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 220 0 0 {name=l24 sig_type=std_logic lab=TAIL}
T {LVT, inputs sit 0.2 to 0.6 V above VSS} 760 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 220 0 0 {name=MINN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l25 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l26 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l28 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MDIOP L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l29 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l30 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MDION L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=MCRP L=4 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 0 {name=l37 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 680 440 0 1 {name=l38 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 720 470 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 440 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {1.25 times the diode sets the hysteresis} 760 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=MCRN L=4 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l41 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l42 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MOUTREF L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l45 sig_type=std_logic lab=OUTREF}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l46 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {copies the latch's two sides, so OUT flips only when the latch does} 2160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MOUTN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 660 0 1 {name=l50 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 660 0 0 {name=MOUTMD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 690 0 0 {name=l53 sig_type=std_logic lab=OUTREF}
C {devices/lab_pin.sym} 680 660 0 1 {name=l54 sig_type=std_logic lab=OUTREF}
C {devices/lab_pin.sym} 720 630 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 660 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 660 0 0 {name=MOUTMO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l58 sig_type=std_logic lab=OUTREF}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MB1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l61 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2080 660 0 1 {name=l62 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 660 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MB1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l65 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} -20 880 0 1 {name=l66 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 850 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 880 0 0 {name=MB2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 850 0 0 {name=l69 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 680 880 0 1 {name=l70 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 720 910 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 880 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 880 0 0 {name=MB2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 910 0 0 {name=l73 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l74 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=INP}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=INN}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VBP}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=DET}
