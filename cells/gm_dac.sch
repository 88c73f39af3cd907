v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by draw_schematic.py from src/gm_dac.cell; edit that file, not this one} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MREF0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=SREF0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {three units take 2 uA, so one unit is 0.67 uA} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MSREF0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l5 sig_type=std_logic lab=SREF0}
C {devices/lab_pin.sym} 680 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {always on, matches the units' switch drop} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MREF1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l11 sig_type=std_logic lab=SREF1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSREF1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l13 sig_type=std_logic lab=SREF1}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MREF2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l17 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 sig_type=std_logic lab=SREF2}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 220 0 0 {name=MSREF2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 0 {name=l21 sig_type=std_logic lab=SREF2}
C {devices/lab_pin.sym} 680 220 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 190 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 220 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 220 0 0 {name=MINVP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l25 sig_type=std_logic lab=CODEB0}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l26 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MINVN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l29 sig_type=std_logic lab=CODEB0}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l30 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MINVP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=CODEB1}
C {devices/lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=MINVN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 0 {name=l37 sig_type=std_logic lab=CODEB1}
C {devices/lab_pin.sym} 680 440 0 1 {name=l38 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 720 470 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 440 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 440 0 0 {name=MINVP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l41 sig_type=std_logic lab=CODEB2}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l42 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MINVN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l45 sig_type=std_logic lab=CODEB2}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l46 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MINVP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l49 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} -20 660 0 1 {name=l50 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 660 0 0 {name=MINVN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 0 {name=l53 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} 680 660 0 1 {name=l54 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 720 690 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 660 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 660 0 0 {name=MINVP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l57 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l58 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MINVN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l61 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 2080 660 0 1 {name=l62 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 660 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MU0_0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l65 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 880 0 1 {name=l66 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 850 0 0 {name=l67 sig_type=std_logic lab=S0_0}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {L = 2 um for matching and output resistance} 60 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 880 0 0 {name=MS0_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 910 0 0 {name=l69 sig_type=std_logic lab=S0_0}
C {devices/lab_pin.sym} 680 880 0 1 {name=l70 sig_type=std_logic lab=CODEB0}
C {devices/lab_pin.sym} 720 850 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 880 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {source switch, under 20 mV at one unit} 760 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 880 0 0 {name=MU1_0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 910 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l74 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l75 sig_type=std_logic lab=S1_0}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 880 0 0 {name=MS1_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 910 0 0 {name=l77 sig_type=std_logic lab=S1_0}
C {devices/lab_pin.sym} 2080 880 0 1 {name=l78 sig_type=std_logic lab=CODEB1}
C {devices/lab_pin.sym} 2120 850 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 880 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MU1_1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l81 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l82 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l83 sig_type=std_logic lab=S1_1}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=MS1_1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l85 sig_type=std_logic lab=S1_1}
C {devices/lab_pin.sym} 680 1100 0 1 {name=l86 sig_type=std_logic lab=CODEB1}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MU2_0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l89 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l90 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l91 sig_type=std_logic lab=S2_0}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=MS2_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l93 sig_type=std_logic lab=S2_0}
C {devices/lab_pin.sym} 2080 1100 0 1 {name=l94 sig_type=std_logic lab=CODEB2}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MU2_1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l98 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l99 sig_type=std_logic lab=S2_1}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 1320 0 0 {name=MS2_1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1350 0 0 {name=l101 sig_type=std_logic lab=S2_1}
C {devices/lab_pin.sym} 680 1320 0 1 {name=l102 sig_type=std_logic lab=CODEB2}
C {devices/lab_pin.sym} 720 1290 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1320 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1320 0 0 {name=MU2_2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l105 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 1320 0 1 {name=l106 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 1290 0 0 {name=l107 sig_type=std_logic lab=S2_2}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1320 0 0 {name=MS2_2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1350 0 0 {name=l109 sig_type=std_logic lab=S2_2}
C {devices/lab_pin.sym} 2080 1320 0 1 {name=l110 sig_type=std_logic lab=CODEB2}
C {devices/lab_pin.sym} 2120 1290 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1320 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MU2_3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l113 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1540 0 1 {name=l114 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l115 sig_type=std_logic lab=S2_3}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 1540 0 0 {name=MS2_3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l117 sig_type=std_logic lab=S2_3}
C {devices/lab_pin.sym} 680 1540 0 1 {name=l118 sig_type=std_logic lab=CODEB2}
C {devices/lab_pin.sym} 720 1510 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1540 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1540 0 0 {name=MU3_0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l121 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 1540 0 1 {name=l122 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 1510 0 0 {name=l123 sig_type=std_logic lab=S3_0}
C {devices/lab_pin.sym} 1420 1540 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1540 0 0 {name=MS3_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l125 sig_type=std_logic lab=S3_0}
C {devices/lab_pin.sym} 2080 1540 0 1 {name=l126 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} 2120 1510 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1540 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MU3_1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l129 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l130 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l131 sig_type=std_logic lab=S3_1}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 1760 0 0 {name=MS3_1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1790 0 0 {name=l133 sig_type=std_logic lab=S3_1}
C {devices/lab_pin.sym} 680 1760 0 1 {name=l134 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1760 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1760 0 0 {name=MU3_2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l137 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 1760 0 1 {name=l138 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l139 sig_type=std_logic lab=S3_2}
C {devices/lab_pin.sym} 1420 1760 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1760 0 0 {name=MS3_2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l141 sig_type=std_logic lab=S3_2}
C {devices/lab_pin.sym} 2080 1760 0 1 {name=l142 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} 2120 1730 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1760 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MU3_3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l145 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1980 0 1 {name=l146 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l147 sig_type=std_logic lab=S3_3}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 1980 0 0 {name=MS3_3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2010 0 0 {name=l149 sig_type=std_logic lab=S3_3}
C {devices/lab_pin.sym} 680 1980 0 1 {name=l150 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} 720 1950 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1980 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1980 0 0 {name=MU3_4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2010 0 0 {name=l153 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 1980 0 1 {name=l154 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 1950 0 0 {name=l155 sig_type=std_logic lab=S3_4}
C {devices/lab_pin.sym} 1420 1980 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1980 0 0 {name=MS3_4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2010 0 0 {name=l157 sig_type=std_logic lab=S3_4}
C {devices/lab_pin.sym} 2080 1980 0 1 {name=l158 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} 2120 1950 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1980 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MU3_5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l161 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 2200 0 1 {name=l162 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l163 sig_type=std_logic lab=S3_5}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 2200 0 0 {name=MS3_5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2230 0 0 {name=l165 sig_type=std_logic lab=S3_5}
C {devices/lab_pin.sym} 680 2200 0 1 {name=l166 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} 720 2170 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2200 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2200 0 0 {name=MU3_6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2230 0 0 {name=l169 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 2200 0 1 {name=l170 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 2170 0 0 {name=l171 sig_type=std_logic lab=S3_6}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2200 0 0 {name=MS3_6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2230 0 0 {name=l173 sig_type=std_logic lab=S3_6}
C {devices/lab_pin.sym} 2080 2200 0 1 {name=l174 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} 2120 2170 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 2200 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=MU3_7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l177 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 2420 0 1 {name=l178 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l179 sig_type=std_logic lab=S3_7}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 2420 0 0 {name=MS3_7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2450 0 0 {name=l181 sig_type=std_logic lab=S3_7}
C {devices/lab_pin.sym} 680 2420 0 1 {name=l182 sig_type=std_logic lab=CODEB3}
C {devices/lab_pin.sym} 720 2390 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2420 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2420 0 0 {name=MU4_0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2450 0 0 {name=l185 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 2420 0 1 {name=l186 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 2390 0 0 {name=l187 sig_type=std_logic lab=S4_0}
C {devices/lab_pin.sym} 1420 2420 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2420 0 0 {name=MS4_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2450 0 0 {name=l189 sig_type=std_logic lab=S4_0}
C {devices/lab_pin.sym} 2080 2420 0 1 {name=l190 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 2120 2390 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 2420 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MU4_1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l193 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 2640 0 1 {name=l194 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l195 sig_type=std_logic lab=S4_1}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 2640 0 0 {name=MS4_1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2670 0 0 {name=l197 sig_type=std_logic lab=S4_1}
C {devices/lab_pin.sym} 680 2640 0 1 {name=l198 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 720 2610 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2640 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2640 0 0 {name=MU4_2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2670 0 0 {name=l201 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 2640 0 1 {name=l202 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 2610 0 0 {name=l203 sig_type=std_logic lab=S4_2}
C {devices/lab_pin.sym} 1420 2640 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2640 0 0 {name=MS4_2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2670 0 0 {name=l205 sig_type=std_logic lab=S4_2}
C {devices/lab_pin.sym} 2080 2640 0 1 {name=l206 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 2120 2610 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 2640 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MU4_3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l209 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 2860 0 1 {name=l210 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l211 sig_type=std_logic lab=S4_3}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 2860 0 0 {name=MS4_3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2890 0 0 {name=l213 sig_type=std_logic lab=S4_3}
C {devices/lab_pin.sym} 680 2860 0 1 {name=l214 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 720 2830 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 2860 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2860 0 0 {name=MU4_4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2890 0 0 {name=l217 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 2860 0 1 {name=l218 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 2830 0 0 {name=l219 sig_type=std_logic lab=S4_4}
C {devices/lab_pin.sym} 1420 2860 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2860 0 0 {name=MS4_4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2890 0 0 {name=l221 sig_type=std_logic lab=S4_4}
C {devices/lab_pin.sym} 2080 2860 0 1 {name=l222 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 2120 2830 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 2860 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=MU4_5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3110 0 0 {name=l225 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 3080 0 1 {name=l226 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 3050 0 0 {name=l227 sig_type=std_logic lab=S4_5}
C {devices/lab_pin.sym} 20 3080 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 3080 0 0 {name=MS4_5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3110 0 0 {name=l229 sig_type=std_logic lab=S4_5}
C {devices/lab_pin.sym} 680 3080 0 1 {name=l230 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 720 3050 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3080 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3080 0 0 {name=MU4_6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3110 0 0 {name=l233 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 3080 0 1 {name=l234 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 3050 0 0 {name=l235 sig_type=std_logic lab=S4_6}
C {devices/lab_pin.sym} 1420 3080 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3080 0 0 {name=MS4_6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3110 0 0 {name=l237 sig_type=std_logic lab=S4_6}
C {devices/lab_pin.sym} 2080 3080 0 1 {name=l238 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 2120 3050 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 3080 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MU4_7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l241 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 3300 0 1 {name=l242 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l243 sig_type=std_logic lab=S4_7}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 3300 0 0 {name=MS4_7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3330 0 0 {name=l245 sig_type=std_logic lab=S4_7}
C {devices/lab_pin.sym} 680 3300 0 1 {name=l246 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 720 3270 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3300 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3300 0 0 {name=MU4_8 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3330 0 0 {name=l249 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 3300 0 1 {name=l250 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 3270 0 0 {name=l251 sig_type=std_logic lab=S4_8}
C {devices/lab_pin.sym} 1420 3300 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3300 0 0 {name=MS4_8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3330 0 0 {name=l253 sig_type=std_logic lab=S4_8}
C {devices/lab_pin.sym} 2080 3300 0 1 {name=l254 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 2120 3270 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 3300 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3520 0 0 {name=MU4_9 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l257 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 3520 0 1 {name=l258 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 3490 0 0 {name=l259 sig_type=std_logic lab=S4_9}
C {devices/lab_pin.sym} 20 3520 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 3520 0 0 {name=MS4_9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3550 0 0 {name=l261 sig_type=std_logic lab=S4_9}
C {devices/lab_pin.sym} 680 3520 0 1 {name=l262 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 720 3490 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3520 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3520 0 0 {name=MU4_10 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3550 0 0 {name=l265 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 3520 0 1 {name=l266 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 3490 0 0 {name=l267 sig_type=std_logic lab=S4_10}
C {devices/lab_pin.sym} 1420 3520 0 0 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3520 0 0 {name=MS4_10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3550 0 0 {name=l269 sig_type=std_logic lab=S4_10}
C {devices/lab_pin.sym} 2080 3520 0 1 {name=l270 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 2120 3490 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 3520 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3740 0 0 {name=MU4_11 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l273 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 3740 0 1 {name=l274 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 3710 0 0 {name=l275 sig_type=std_logic lab=S4_11}
C {devices/lab_pin.sym} 20 3740 0 0 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 3740 0 0 {name=MS4_11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3770 0 0 {name=l277 sig_type=std_logic lab=S4_11}
C {devices/lab_pin.sym} 680 3740 0 1 {name=l278 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 720 3710 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3740 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3740 0 0 {name=MU4_12 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3770 0 0 {name=l281 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 3740 0 1 {name=l282 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 3710 0 0 {name=l283 sig_type=std_logic lab=S4_12}
C {devices/lab_pin.sym} 1420 3740 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3740 0 0 {name=MS4_12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3770 0 0 {name=l285 sig_type=std_logic lab=S4_12}
C {devices/lab_pin.sym} 2080 3740 0 1 {name=l286 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 2120 3710 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 3740 0 0 {name=l288 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3960 0 0 {name=MU4_13 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3990 0 0 {name=l289 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 3960 0 1 {name=l290 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l291 sig_type=std_logic lab=S4_13}
C {devices/lab_pin.sym} 20 3960 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 3960 0 0 {name=MS4_13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3990 0 0 {name=l293 sig_type=std_logic lab=S4_13}
C {devices/lab_pin.sym} 680 3960 0 1 {name=l294 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 720 3930 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 3960 0 0 {name=l296 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3960 0 0 {name=MU4_14 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3990 0 0 {name=l297 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 3960 0 1 {name=l298 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 3930 0 0 {name=l299 sig_type=std_logic lab=S4_14}
C {devices/lab_pin.sym} 1420 3960 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3960 0 0 {name=MS4_14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3990 0 0 {name=l301 sig_type=std_logic lab=S4_14}
C {devices/lab_pin.sym} 2080 3960 0 1 {name=l302 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 2120 3930 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 3960 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 4180 0 0 {name=MU4_15 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4210 0 0 {name=l305 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 4180 0 1 {name=l306 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 4150 0 0 {name=l307 sig_type=std_logic lab=S4_15}
C {devices/lab_pin.sym} 20 4180 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 4180 0 0 {name=MS4_15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 4210 0 0 {name=l309 sig_type=std_logic lab=S4_15}
C {devices/lab_pin.sym} 680 4180 0 1 {name=l310 sig_type=std_logic lab=CODEB4}
C {devices/lab_pin.sym} 720 4150 0 0 {name=l311 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 4180 0 0 {name=l312 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=CODE4}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=CODE3}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=CODE2}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=CODE1}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=CODE0}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=OUT}
