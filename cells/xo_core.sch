v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by draw_schematic.py from src/xo_core.cell; edit that file, not this one} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MGAIN L=0.5 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {weak inversion up to 21 uA, V0 above 0.3 V at ff_hot} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l5 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 700 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {with gate, detector and squarer loads, 3.3 pF on XIN} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C2 model=cap_mim_m3_1 W=57 L=57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l7 sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {twice C1 with the DAC drains, halves the XOUT swing} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l9 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l10 sig_type=std_logic lab=XOUT}
T {1 pF Miller capacitor, keeps the bias loop stable without C0} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RBIAS W=0.35 L=420 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l11 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 0 250 0 0 {name=l12 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} -20 220 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {about 400 kohm, 0.35 Re of loss from an AC ground} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 220 0 0 {name=RLP W=0.35 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 190 0 0 {name=l14 sig_type=std_logic lab=XOUT}
C {devices/lab_pin.sym} 700 250 0 0 {name=l15 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 680 220 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {100 kohm, with CLP a 3 MHz low-pass} 760 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 220 0 0 {name=CLP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 190 0 0 {name=l17 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {0.5 pF} 1460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 220 0 0 {name=MFOL L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l20 sig_type=std_logic lab=GF}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l21 sig_type=std_logic lab=LS}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {level shifter, LVT keeps the DAC headroom at ss_cold} 2160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MLOAD1 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l23 sig_type=std_logic lab=LS}
C {devices/lab_pin.sym} -20 440 0 1 {name=l24 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 470 0 0 {name=l25 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 20 440 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {triode load, three in series near 400 kohm, reaches VSS when LS must} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=MLOAD2 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 0 {name=l27 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 680 440 0 1 {name=l28 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 470 0 0 {name=l29 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 720 440 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=MLOAD3 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l31 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l32 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 440 0 0 {name=RLOSS W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 410 0 0 {name=l35 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l36 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {75 kohm, about 2 Re of loss with the others, does not compress} 2160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=CLOSS model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l38 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 0 690 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {1 pF, blocks DC, 11 kohm at f0} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 660 0 0 {name=CLS model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 630 0 0 {name=l40 sig_type=std_logic lab=LS}
C {devices/lab_pin.sym} 700 690 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {2 pF, makes LS an AC ground for RBIAS} 760 650 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=XIN}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=XOUT}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=LS}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=RB}
