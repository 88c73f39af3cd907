v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_squarer: XIN to CLK_OUT through a self-biased inverter chain} -400 -600 0 0 0.6 0.6 {}
T {opened by the
loop testbench} -150 4 0 0 0.2 0.2 {}
T {copy of Mp1} 40 -222 0 0 0.2 0.2 {}
T {copy of Mn1} 40 14 0 0 0.2 0.2 {}
T {copy of Men1} 40 158 0 0 0.2 0.2 {}
T {100 fF, more would load XIN
through the Cgd of Mp1 and Mn1} 140 -296 0 0 0.2 0.2 {}
T {400 kohm, in1 follows
bias within 0.5 us} 300 -90 0 0 0.2 0.2 {}
T {2x Mn1 for a trip near
mid-rail, 2.5 uA at tt} 640 -222 0 0 0.2 0.2 {}
T {LVT, Vtn+Vtp fits 1.62 V
at -40 C, long for matching} 640 14 0 0 0.2 0.2 {}
T {EN low stops the
current, out1 rises} 640 158 0 0 0.2 0.2 {}
T {trips above the quiet out1,
so CLK_OUT rests high} 940 -320 0 0 0.2 0.2 {}
T {weak, limits the
crowbar current} 940 -34 0 0 0.2 0.2 {}
T {about equal rise and
fall into 50 fF} 1340 -320 0 0 0.2 0.2 {}
T {50 fF load} 1340 -34 0 0 0.2 0.2 {}
N -400 -460 1320 -460 {}
N -400 300 1320 300 {}
N 20 -460 20 -290 {}
N 20 -290 20 -260 {}
N 20 -230 20 -140 {}
N 20 -140 20 -50 {}
N 20 -20 130 -20 {}
N 20 10 20 90 {}
N 20 120 20 150 {}
N 20 150 20 300 {}
N -20 -260 -160 -260 {}
N -160 -260 -160 -20 {}
N -160 -20 -80 -20 {}
N -80 -20 -20 -20 {}
N 20 -140 -80 -140 {}
N -80 -140 -80 -110 {}
N -80 -50 -80 -20 {}
N -200 120 -20 120 {}
N 20 -140 410 -140 {}
N 470 -140 560 -140 {}
N 440 -120 440 -100 {}
N 300 -320 390 -320 {}
N 450 -320 560 -320 {}
N 560 -320 560 -260 {}
N 560 -260 560 -140 {}
N 560 -140 560 -20 {}
N 560 -260 580 -260 {}
N 560 -20 580 -20 {}
N 620 -460 620 -290 {}
N 620 -290 620 -260 {}
N 620 -230 620 -140 {}
N 620 -140 620 -50 {}
N 620 -20 730 -20 {}
N 620 10 620 90 {}
N 620 120 620 150 {}
N 620 150 620 300 {}
N 620 -140 860 -140 {}
N 880 -200 860 -200 {}
N 860 -200 860 -140 {}
N 860 -140 860 -80 {}
N 860 -80 880 -80 {}
N 920 -460 920 -230 {}
N 920 -230 920 -200 {}
N 920 -170 920 -140 {}
N 920 -140 920 -110 {}
N 920 -80 920 -50 {}
N 920 -50 920 300 {}
N 920 -140 1060 -140 {}
N 1080 -200 1060 -200 {}
N 1060 -200 1060 -140 {}
N 1060 -140 1060 -80 {}
N 1060 -80 1080 -80 {}
N 1120 -460 1120 -230 {}
N 1120 -230 1120 -200 {}
N 1120 -170 1120 -140 {}
N 1120 -140 1120 -110 {}
N 1120 -80 1120 -50 {}
N 1120 -50 1120 300 {}
N 1120 -140 1260 -140 {}
N 1280 -200 1260 -200 {}
N 1260 -200 1260 -140 {}
N 1260 -140 1260 -80 {}
N 1260 -80 1280 -80 {}
N 1320 -460 1320 -230 {}
N 1320 -230 1320 -200 {}
N 1320 -170 1320 -140 {}
N 1320 -140 1320 -110 {}
N 1320 -80 1320 -50 {}
N 1320 -50 1320 300 {}
N 1320 -140 1440 -140 {}
C {devices/iopin.sym} -400 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 300 -320 0 0 {name=p4 lab=XIN}
C {devices/opin.sym} 1440 -140 0 0 {name=p5 lab=CLK_OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=Mrepp L=4.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -20 0 0 {name=Mrepn L=4.5 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 130 -20 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Mrepen L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -80 -80 0 0 {name=Rtie W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -60 -260 0 0 {name=l3 sig_type=std_logic lab=gate_rep}
C {devices/lab_wire.sym} 20 76 0 1 {name=l4 sig_type=std_logic lab=foot_rep}
C {devices/lab_wire.sym} 280 -140 0 0 {name=l5 sig_type=std_logic lab=bias}
C {sky130_fd_pr/res_high_po.sym} 440 -140 3 0 {name=Rbias W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -320 3 0 {name=Ccouple model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 560 -60 0 0 {name=l7 sig_type=std_logic lab=in1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -260 0 0 {name=Mp1 L=4.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -20 0 0 {name=Mn1 L=4.5 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 730 -20 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=Men1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l9 sig_type=std_logic lab=EN}
C {devices/lab_wire.sym} 620 76 0 1 {name=l10 sig_type=std_logic lab=foot1}
C {devices/lab_wire.sym} 780 -140 0 0 {name=l11 sig_type=std_logic lab=out1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=Mp2 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -80 0 0 {name=Mn2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 1020 -140 0 0 {name=l12 sig_type=std_logic lab=out2}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=Mp3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=Mn3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1220 -140 0 0 {name=l13 sig_type=std_logic lab=out3}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=Mp4 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -80 0 0 {name=Mn4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
