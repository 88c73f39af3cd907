v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by draw_schematic.py from src/peak_detector.cell; edit that file, not this one} 0 -260 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MVBOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l9 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l13 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l15 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {holds VPK on the reference while EN is low} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MTHOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 220 0 0 {name=MPVB1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 0 {name=l21 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 680 220 0 1 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 190 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 220 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 220 0 0 {name=MPVB2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l25 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l26 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=MPVB3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l29 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPVB4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 410 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 440 0 0 {name=ROFF W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 410 0 0 {name=l37 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 700 470 0 0 {name=l38 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 680 440 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {part of the threshold offset, 70 mV at 1 uA} 760 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=MVBD1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l40 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l41 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l42 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {the follower's device at the replica's density} 1460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MVBD2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l44 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l45 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l46 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MVBD3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l48 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} -20 660 0 1 {name=l49 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 20 690 0 0 {name=l50 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 20 660 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 660 0 0 {name=MVBD4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 0 {name=l52 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 680 660 0 1 {name=l53 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 720 690 0 0 {name=l54 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 720 660 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 660 0 0 {name=RVBS W=0.35 L=350 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l56 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1400 690 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {0.35 V, keeps the comparator's inputs high enough for its hysteresis at ff 105 C} 1460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 660 0 0 {name=CIN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l59 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l60 sig_type=std_logic lab=G}
T {0.2 pF, counted in the core's C1} 2160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=RIN W=0.35 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l61 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 0 910 0 0 {name=l62 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -20 880 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {1.5 Mohm keeps the loss on XIN low} 60 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 880 0 0 {name=MFOL L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 850 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 880 0 1 {name=l65 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 720 910 0 0 {name=l66 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 720 880 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {regular Vt against the LVT replica gives a flat 0.11 V of offset, a quarter of its density cancels the rectifier's drift} 760 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 880 0 0 {name=MFSINK1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l68 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l69 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 910 0 0 {name=l70 sig_type=std_logic lab=FS1}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {four units in series, a quarter of the replica's current} 1460 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=MFSINK2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 850 0 0 {name=l72 sig_type=std_logic lab=FS1}
C {devices/lab_pin.sym} 2080 880 0 1 {name=l73 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2120 910 0 0 {name=l74 sig_type=std_logic lab=FS2}
C {devices/lab_pin.sym} 2120 880 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MFSINK3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l76 sig_type=std_logic lab=FS2}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l77 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l78 sig_type=std_logic lab=FS3}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=MFSINK4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l80 sig_type=std_logic lab=FS3}
C {devices/lab_pin.sym} 680 1100 0 1 {name=l81 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1100 0 0 {name=CHOLD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l84 sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {1 pF} 1460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1100 0 0 {name=MREP L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 1100 0 1 {name=l87 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l88 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MRSINK L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l90 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l91 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1320 0 0 {name=CREF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1290 0 0 {name=l94 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 700 1350 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {matches the hold capacitor} 760 1310 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=XIN}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VPK}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VTH}
