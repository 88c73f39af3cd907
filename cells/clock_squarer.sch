v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_squarer: XIN to CLK_OUT through a self-biased inverter chain and a clock gate} -400 -600 0 0 0.6 0.6 {}
T {opened by the
loop testbench} -150 4 0 0 0.2 0.2 {}
T {copy of Mp1} 40 -222 0 0 0.2 0.2 {}
T {copy of Mn1} 40 14 0 0 0.2 0.2 {}
T {copy of Men1} 40 158 0 0 0.2 0.2 {}
T {100 fF, more would load XIN
through the Cgd of Mp1 and Mn1} 140 -296 0 0 0.2 0.2 {}
T {off: bias and in1 at VDD,
so Mp1 stays off} 260 -236 0 0 0.2 0.2 {}
T {400 kohm, in1 follows
bias within 0.5 us} 300 -90 0 0 0.2 0.2 {}
T {2x Mn1 for a trip near
mid-rail, 2.5 uA at tt} 640 -222 0 0 0.2 0.2 {}
T {LVT, Vtn+Vtp fits 1.62 V
at -40 C, long for matching} 640 14 0 0 0.2 0.2 {}
T {run low stops the current} 640 158 0 0 0.2 0.2 {}
T {off: out1 low, so ck rests
low as it does with XIN quiet} 800 40 0 0 0.2 0.2 {}
T {trips above the quiet out1,
so ck rests low} 940 -320 0 0 0.2 0.2 {}
T {weak, limits the
crowbar current} 940 -34 0 0 0.2 0.2 {}
T {about equal rise and
fall into 50 fF} 1340 -320 0 0 0.2 0.2 {}
T {50 fF load} 1340 -34 0 0 0.2 0.2 {}
T {clock gate: CLK_OUT = ck AND gate_en} -400 340 0 0 0.4 0.4 {}
T {run stays high until the gate has
closed, so the last pulse is whole} -340 380 0 0 0.2 0.2 {}
T {ck delayed for the latches: B opens
after the NAND closes, and A opens
after B closes} 120 370 0 0 0.2 0.2 {}
T {latch A, open while ck is high,
resynchronises READY and holds
0 while SQ_EN is low} 780 370 0 0 0.2 0.2 {}
T {weak keepers, L = 4 um: the 0.84 um pass gates must overwrite them at ss_cold} 1240 400 0 0 0.2 0.2 {}
T {latch B, open while ck is low} 1440 400 0 0 0.2 0.2 {}
T {gate_en only moves
while ck is low} 2000 380 0 0 0.2 0.2 {}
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
N 20 -140 240 -140 {}
N 240 -140 410 -140 {}
N 240 -170 240 -140 {}
N 240 -230 240 -200 {}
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
N 620 -140 780 -140 {}
N 780 -140 860 -140 {}
N 780 -90 780 -140 {}
N 780 -60 780 -30 {}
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
N 1120 -140 1200 -140 {}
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
N -400 440 2160 440 {}
N -400 820 2160 820 {}
N -380 600 -340 600 {}
N -320 500 -340 500 {}
N -340 500 -340 600 {}
N -340 600 -340 700 {}
N -340 700 -320 700 {}
N -280 440 -280 470 {}
N -280 470 -280 500 {}
N -280 530 -280 550 {}
N -280 610 -280 640 {}
N -280 640 -280 670 {}
N -280 640 -180 640 {}
N -180 640 -180 670 {}
N -280 700 -280 730 {}
N -280 730 -280 820 {}
N -180 700 -180 730 {}
N -180 730 -180 820 {}
N -180 640 -100 640 {}
N -80 520 -100 520 {}
N -100 520 -100 640 {}
N -100 640 -100 680 {}
N -100 680 -80 680 {}
N -40 440 -40 490 {}
N -40 490 -40 520 {}
N -40 550 -40 600 {}
N -40 600 -40 650 {}
N -40 680 -40 710 {}
N -40 710 -40 820 {}
N -40 600 20 600 {}
N 60 600 100 600 {}
N 120 520 100 520 {}
N 100 520 100 600 {}
N 100 600 100 680 {}
N 100 680 120 680 {}
N 160 440 160 490 {}
N 160 490 160 520 {}
N 160 550 160 600 {}
N 160 600 160 650 {}
N 160 680 160 710 {}
N 160 710 160 820 {}
N 160 600 220 600 {}
N 240 520 220 520 {}
N 220 520 220 600 {}
N 220 600 220 680 {}
N 220 680 240 680 {}
N 280 440 280 490 {}
N 280 490 280 520 {}
N 280 550 280 600 {}
N 280 600 280 650 {}
N 280 680 280 710 {}
N 280 710 280 820 {}
N 280 600 340 600 {}
N 360 520 340 520 {}
N 340 520 340 600 {}
N 340 600 340 680 {}
N 340 680 360 680 {}
N 400 440 400 490 {}
N 400 490 400 520 {}
N 400 550 400 600 {}
N 400 600 400 650 {}
N 400 680 400 710 {}
N 400 710 400 820 {}
N 400 600 460 600 {}
N 480 520 460 520 {}
N 460 520 460 600 {}
N 460 600 460 680 {}
N 460 680 480 680 {}
N 520 440 520 490 {}
N 520 490 520 520 {}
N 520 550 520 600 {}
N 520 600 520 650 {}
N 520 680 520 710 {}
N 520 710 520 820 {}
N 520 600 580 600 {}
N 600 520 580 520 {}
N 580 520 580 600 {}
N 580 600 580 680 {}
N 580 680 600 680 {}
N 640 440 640 490 {}
N 640 490 640 520 {}
N 640 550 640 600 {}
N 640 600 640 650 {}
N 640 680 640 710 {}
N 640 710 640 820 {}
N 640 600 680 600 {}
N 740 570 820 570 {}
N 820 570 920 570 {}
N 820 630 920 630 {}
N 920 630 1020 630 {}
N 1040 520 1020 520 {}
N 1020 520 1020 630 {}
N 1020 630 1020 680 {}
N 1020 680 1040 680 {}
N 1080 440 1080 490 {}
N 1080 490 1080 520 {}
N 1180 440 1180 490 {}
N 1180 490 1180 520 {}
N 1080 550 1080 600 {}
N 1180 550 1180 600 {}
N 1080 600 1180 600 {}
N 1080 600 1080 650 {}
N 1080 710 1080 740 {}
N 1080 770 1080 800 {}
N 1080 800 1080 820 {}
N 1180 600 1260 600 {}
N 1280 520 1260 520 {}
N 1260 520 1260 600 {}
N 1260 600 1260 680 {}
N 1260 680 1280 680 {}
N 1320 440 1320 490 {}
N 1320 490 1320 520 {}
N 1320 550 1320 600 {}
N 1320 600 1320 650 {}
N 1320 680 1320 710 {}
N 1320 710 1320 820 {}
N 1320 600 1360 600 {}
N 1420 570 1480 570 {}
N 1480 570 1580 570 {}
N 1480 630 1580 630 {}
N 1580 630 1660 630 {}
N 1680 520 1660 520 {}
N 1660 520 1660 630 {}
N 1660 630 1660 680 {}
N 1660 680 1680 680 {}
N 1720 440 1720 490 {}
N 1720 490 1720 520 {}
N 1720 550 1720 600 {}
N 1720 600 1720 650 {}
N 1720 680 1720 710 {}
N 1720 710 1720 820 {}
N 1720 600 1800 600 {}
N 1820 520 1800 520 {}
N 1800 520 1800 600 {}
N 1800 600 1800 680 {}
N 1800 680 1820 680 {}
N 1860 440 1860 490 {}
N 1860 490 1860 520 {}
N 1860 550 1860 600 {}
N 1860 600 1860 650 {}
N 1860 680 1860 710 {}
N 1860 710 1860 820 {}
N 1860 600 1900 600 {}
N 1940 600 1980 600 {}
N 2000 520 1980 520 {}
N 1980 520 1980 600 {}
N 1980 600 1980 680 {}
N 1980 680 2000 680 {}
N 2040 440 2040 490 {}
N 2040 490 2040 520 {}
N 2140 440 2140 490 {}
N 2140 490 2140 520 {}
N 2040 550 2040 600 {}
N 2140 550 2140 600 {}
N 2040 600 2140 600 {}
N 2040 600 2040 650 {}
N 2040 710 2040 740 {}
N 2040 770 2040 800 {}
N 2040 800 2040 820 {}
N 2140 600 2200 600 {}
C {devices/iopin.sym} -400 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 600 0 0 {name=p3 lab=SQ_EN}
C {devices/ipin.sym} 740 570 0 0 {name=p4 lab=READY}
C {devices/ipin.sym} 300 -320 0 0 {name=p5 lab=XIN}
C {devices/opin.sym} 1440 -140 0 0 {name=p6 lab=CLK_OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=Mrepp L=4.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -20 0 0 {name=Mrepn L=4.5 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 130 -20 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Mrepen L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 120 0 0 {name=l14 sig_type=std_logic lab=run}
C {sky130_fd_pr/res_high_po.sym} -80 -80 0 0 {name=Rtie W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -60 -260 0 0 {name=l3 sig_type=std_logic lab=gate_rep}
C {devices/lab_wire.sym} 20 76 0 1 {name=l4 sig_type=std_logic lab=foot_rep}
C {sky130_fd_pr/pfet_01v8.sym} 220 -200 0 0 {name=Mbup L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l15 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 240 -230 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 320 -140 0 0 {name=l5 sig_type=std_logic lab=bias}
C {sky130_fd_pr/res_high_po.sym} 440 -140 3 0 {name=Rbias W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -320 3 0 {name=Ccouple model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 560 -60 0 0 {name=l7 sig_type=std_logic lab=in1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -260 0 0 {name=Mp1 L=4.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -20 0 0 {name=Mn1 L=4.5 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 730 -20 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=Men1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l9 sig_type=std_logic lab=run}
C {devices/lab_wire.sym} 620 76 0 1 {name=l10 sig_type=std_logic lab=foot1}
C {devices/lab_wire.sym} 700 -140 0 0 {name=l11 sig_type=std_logic lab=out1}
C {sky130_fd_pr/nfet_01v8.sym} 760 -60 0 0 {name=Mdn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l17 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=Mp2 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -80 0 0 {name=Mn2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 1020 -140 0 0 {name=l12 sig_type=std_logic lab=out2}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=Mp3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=Mn3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -140 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1260 -140 0 0 {name=l19 sig_type=std_logic lab=nclk}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=Mp4 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -80 0 0 {name=Mn4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -400 440 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 820 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 500 0 0 {name=Mrun_pa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 580 0 0 {name=Mrun_pb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 580 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 580 0 0 {name=l23 sig_type=std_logic lab=gate_en}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=Mrun_na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 0 {name=Mrun_nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 700 0 0 {name=l24 sig_type=std_logic lab=gate_en}
C {devices/lab_wire.sym} -140 640 0 0 {name=l25 sig_type=std_logic lab=runb}
C {sky130_fd_pr/pfet_01v8.sym} -60 520 0 0 {name=Mrun_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -60 680 0 0 {name=Mrun_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 600 0 1 {name=l26 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 60 600 0 0 {name=l27 sig_type=std_logic lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 140 520 0 0 {name=Mck1_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 680 0 0 {name=Mck1_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 200 600 0 0 {name=l28 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=Mck2_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 680 0 0 {name=Mck2_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 320 600 0 0 {name=l29 sig_type=std_logic lab=ckd}
C {sky130_fd_pr/pfet_01v8.sym} 380 520 0 0 {name=Mck3_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 680 0 0 {name=Mck3_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 440 600 0 0 {name=l30 sig_type=std_logic lab=ckbd}
C {sky130_fd_pr/pfet_01v8.sym} 500 520 0 0 {name=Mck4_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 680 0 0 {name=Mck4_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 560 600 0 0 {name=l31 sig_type=std_logic lab=ckdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=Mck5_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 680 0 0 {name=Mck5_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 600 0 1 {name=l32 sig_type=std_logic lab=ckbdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mta_n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l33 sig_type=std_logic lab=ckdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=Mta_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 600 0 0 {name=l35 sig_type=std_logic lab=ckbdd}
C {devices/lab_pin.sym} 920 600 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 980 630 0 0 {name=l37 sig_type=std_logic lab=xa}
C {sky130_fd_pr/pfet_01v8.sym} 1060 520 0 0 {name=Mna_pa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 520 0 0 {name=Mna_pb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l38 sig_type=std_logic lab=SQ_EN}
C {sky130_fd_pr/nfet_01v8.sym} 1060 680 0 0 {name=Mna_na L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 680 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 770 0 0 {name=Mna_nb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l40 sig_type=std_logic lab=SQ_EN}
C {devices/lab_wire.sym} 1220 600 0 0 {name=l41 sig_type=std_logic lab=ya}
C {sky130_fd_pr/pfet_01v8.sym} 1300 520 0 0 {name=Mka_p L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 680 0 0 {name=Mka_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 600 0 1 {name=l42 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l43 sig_type=std_logic lab=ya}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=Mtb_n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l44 sig_type=std_logic lab=ckbd}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=Mtb_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l46 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1620 630 0 0 {name=l48 sig_type=std_logic lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 1700 520 0 0 {name=Mb_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 680 0 0 {name=Mb_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1760 600 0 0 {name=l49 sig_type=std_logic lab=gate_en}
C {sky130_fd_pr/pfet_01v8.sym} 1840 520 0 0 {name=Mkb_p L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 680 0 0 {name=Mkb_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l50 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l51 sig_type=std_logic lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 2020 520 0 0 {name=Mgo_pa L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 520 0 0 {name=Mgo_pb L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 520 0 0 {name=l52 sig_type=std_logic lab=gate_en}
C {sky130_fd_pr/nfet_01v8.sym} 2020 680 0 0 {name=Mgo_na L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 680 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 770 0 0 {name=Mgo_nb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l54 sig_type=std_logic lab=gate_en}
C {devices/lab_pin.sym} 2200 600 0 1 {name=l55 sig_type=std_logic lab=nclk}
