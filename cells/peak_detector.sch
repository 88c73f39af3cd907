v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peak_detector: peak follower on XIN and its threshold reference} -600 -720 0 0 0.6 0.6 {}
T {part of the threshold offset,
70 mV at 1 uA} 130 -340 0 0 0.2 0.2 {}
T {MFOL's device at the
replica's current density} 40 -96 0 0 0.2 0.2 {}
T {0.35 V keeps the comparator inputs high
enough for hysteresis at ff and 105 C} 130 346 0 0 0.2 0.2 {}
T {1.5 Mohm keeps the
loss on XIN low} 490 -196 0 0 0.2 0.2 {}
T {0.2 pF, counted
in the core's C1} 150 0 0 0 0.2 0.2 {}
T {regular Vt against the LVT replica gives
a flat 0.11 V offset, a quarter of the
replica's current cancels rectifier drift;
the replica 2.5 wide adds n UT ln 2.5,
which holds the release above 0.4 Vpp
with IBIAS 0.8 uA and resistors low} 870 -140 0 0 0.2 0.2 {}
T {four units in series,
a quarter of the
replica's current, each
four wide and 16 long as
bias_gen's reference units} 430 290 0 0 0.2 0.2 {}
T {1 pF} 976 126 0 0 0.2 0.2 {}
T {holds VPK on the
reference while
EN is low} 1110 -60 0 0 0.2 0.2 {}
T {matches CHOLD} 1576 126 0 0 0.2 0.2 {}
N -600 -560 1420 -560 {}
N -600 460 1780 460 {}
N -380 -560 -380 230 {}
N -380 230 -380 260 {}
N -420 260 -440 260 {}
N -440 260 -440 360 {}
N -440 360 -420 360 {}
N -500 310 -440 310 {}
N -380 290 -380 310 {}
N -380 310 -380 330 {}
N -380 360 -380 390 {}
N -380 390 -380 460 {}
N -380 310 -200 310 {}
N -200 310 -200 -370 {}
N -200 -370 -160 -370 {}
N -120 -370 -120 -340 {}
N -120 -340 -120 460 {}
N -300 -460 -20 -460 {}
N 20 -560 20 -490 {}
N 20 -490 20 -460 {}
N 20 -430 20 -400 {}
N 20 -400 20 -350 {}
N -120 -400 20 -400 {}
N 20 -400 100 -400 {}
N 20 -290 20 -240 {}
N 20 -240 20 -200 {}
N 20 -200 20 -170 {}
N -20 -140 -40 -140 {}
N -40 -140 -40 -200 {}
N -40 -200 20 -200 {}
N 20 -140 130 -140 {}
N 20 -110 20 330 {}
N 20 390 20 460 {}
N 0 360 0 460 {}
N 20 -240 380 -240 {}
N 380 -240 380 -200 {}
N 380 -140 380 -40 {}
N 180 -40 250 -40 {}
N 310 -40 380 -40 {}
N 380 -40 680 -40 {}
N 720 -560 720 -70 {}
N 720 -40 830 -40 {}
N 720 -10 720 20 {}
N 720 20 720 50 {}
N 720 110 720 150 {}
N 720 210 720 250 {}
N 720 310 720 350 {}
N 720 410 720 460 {}
N 660 80 680 80 {}
N 660 180 680 180 {}
N 660 280 680 280 {}
N 660 380 680 380 {}
N 660 80 660 180 {}
N 660 180 660 280 {}
N 660 280 660 380 {}
N 600 230 660 230 {}
N 720 80 830 80 {}
N 720 180 830 180 {}
N 720 280 830 280 {}
N 720 380 830 380 {}
N 830 80 830 460 {}
N 720 20 960 20 {}
N 960 20 960 50 {}
N 960 110 960 460 {}
N 960 20 1100 20 {}
N 1100 20 1200 20 {}
N 1100 20 1100 -160 {}
N 1200 20 1200 50 {}
N 1200 80 1310 80 {}
N 1200 110 1200 130 {}
N 1200 130 1420 130 {}
N 1420 -560 1420 -70 {}
N 1420 -40 1530 -40 {}
N 1420 -10 1420 20 {}
N 1420 20 1420 130 {}
N 1420 130 1420 150 {}
N 1420 180 1420 210 {}
N 1420 210 1420 460 {}
N 1420 20 1560 20 {}
N 1560 20 1560 50 {}
N 1560 110 1560 460 {}
N 1560 20 1780 20 {}
N 1780 20 1780 50 {}
N 1780 80 1780 110 {}
N 1780 110 1780 460 {}
N 1780 20 1920 20 {}
C {devices/iopin.sym} -600 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 460 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 310 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 180 -40 0 0 {name=p4 lab=XIN}
C {devices/ipin.sym} -300 -460 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} 600 230 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} 1100 -160 0 0 {name=p7 lab=VPK}
C {devices/opin.sym} 1920 20 0 0 {name=p8 lab=VTH}
C {sky130_fd_pr/pfet_01v8.sym} -400 260 0 0 {name=MENP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 360 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 310 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} -140 -370 0 0 {name=MVBOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=MPVB[3:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -400 0 1 {name=l2 sig_type=std_logic lab=VB}
C {sky130_fd_pr/res_high_po.sym} 20 -320 0 0 {name=ROFF W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MVBD[3:0] L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 130 -140 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 360 0 0 {name=RVBS W=0.35 L=350 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -40 3 0 {name=CIN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 380 -170 0 0 {name=RIN W=0.35 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MFOL L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 830 -40 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MFSINK1 L=16 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=MFSINK2 L=16 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=MFSINK3 L=16 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=MFSINK4 L=16 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 80 0 0 {name=CHOLD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 80 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 80 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1310 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -40 0 0 {name=MREP L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l9 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1530 -40 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 180 0 0 {name=MRSINK L=16 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 80 0 0 {name=CREF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 80 0 0 {name=MTHOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 80 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 300 -240 0 0 {name=l13 sig_type=std_logic lab=VBD}
C {devices/lab_wire.sym} 20 100 0 1 {name=l14 sig_type=std_logic lab=VBS}
C {devices/lab_wire.sym} 560 -40 0 0 {name=l15 sig_type=std_logic lab=G}
C {devices/lab_wire.sym} 720 130 0 1 {name=l16 sig_type=std_logic lab=FS1}
C {devices/lab_wire.sym} 720 230 0 1 {name=l17 sig_type=std_logic lab=FS2}
C {devices/lab_wire.sym} 720 330 0 1 {name=l18 sig_type=std_logic lab=FS3}
