v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by draw_schematic.py from src/clock_squarer.cell; edit that file, not this one} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Ccouple model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=XIN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=in1}
T {100 fF, larger costs loss on XIN through Mp1 and Mn1 gate-drain} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=Rbias W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l3 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 700 30 0 0 {name=l4 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 680 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {400 kohm, in1 follows bias within 0.5 us} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=Mrepn L=4.5 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l6 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l7 sig_type=std_logic lab=gate_rep}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l8 sig_type=std_logic lab=foot_rep}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {copy of Mn1} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=Mrepp L=4.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l10 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l11 sig_type=std_logic lab=gate_rep}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {copy of Mp1} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mrepen L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l14 sig_type=std_logic lab=foot_rep}
C {devices/lab_pin.sym} -20 220 0 1 {name=l15 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 250 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {copy of Men1} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 220 0 0 {name=Rtie W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 190 0 0 {name=l18 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 700 250 0 0 {name=l19 sig_type=std_logic lab=gate_rep}
C {devices/lab_pin.sym} 680 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {opened by the loop testbench} 760 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 220 0 0 {name=Mn1 L=4.5 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l21 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l22 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l23 sig_type=std_logic lab=foot1}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {LVT, Vtn+Vtp fits 1.62 V at -40 C; long for matching} 1460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 220 0 0 {name=Mp1 L=4.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l25 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l26 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {2x Mn1, trip near mid-rail, 2.5 uA at tt} 2160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Men1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l29 sig_type=std_logic lab=foot1}
C {devices/lab_pin.sym} -20 440 0 1 {name=l30 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 470 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 440 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {EN low stops the current, out1 rises} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 440 0 0 {name=Mn2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 0 {name=l33 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 680 440 0 1 {name=l34 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 720 470 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 440 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {weak, limits crowbar current} 760 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 440 0 0 {name=Mp2 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l37 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l38 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {trips above out1 quiet, so CLK_OUT rests high} 1460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=Mn3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l41 sig_type=std_logic lab=out3}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l42 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mp3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l45 sig_type=std_logic lab=out3}
C {devices/lab_pin.sym} -20 660 0 1 {name=l46 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 660 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 660 0 0 {name=Mn4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 0 {name=l49 sig_type=std_logic lab=CLK_OUT}
C {devices/lab_pin.sym} 680 660 0 1 {name=l50 sig_type=std_logic lab=out3}
C {devices/lab_pin.sym} 720 690 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {50 fF load} 760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 660 0 0 {name=Mp4 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l53 sig_type=std_logic lab=CLK_OUT}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l54 sig_type=std_logic lab=out3}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {about equal rise and fall into 50 fF} 1460 650 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=XIN}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=CLK_OUT}
