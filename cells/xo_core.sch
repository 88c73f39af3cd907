v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xo_core  Pierce oscillator core} -300 -480 0 0 0.6 0.6 {}
T {about 400 kohm, 0.35 Re of
loss from an AC ground} -40 -110 0 0 0.2 0.2 {}
T {2.9 pF on XIN with the gate,
detector and squarer loads, four
units matched to C2, sized for a
3.2 pF load at tt} 20 170 0 0 0.2 0.2 {}
T {75 kohm, about 2 Re of loss
with the others, no compression} 420 40 0 0 0.2 0.2 {}
T {1 pF, blocks DC,
11 kohm at f0} 420 150 0 0 0.2 0.2 {}
T {1 pF Miller capacitor, keeps the
bias loop stable without C0} 600 -240 0 0 0.2 0.2 {}
T {weak inversion at the settled code,
moderate at 31 uA full code,
V0 above 0.3 V at ff_hot} 940 50 0 0 0.2 0.2 {}
T {twice C1 with the DAC drains,
halves the XOUT swing, eight
units of C1's for a 1:2 ratio} 1220 170 0 0 0.2 0.2 {}
T {100 kohm, with CLP
a 3 MHz low-pass} 1640 -90 0 0 0.2 0.2 {}
T {0.5 pF} 1640 80 0 0 0.2 0.2 {}
T {level shifter, LVT keeps
DAC headroom at ss_cold} 1990 -40 0 0 0.2 0.2 {}
T {triode load, three in series
near 400 kohm, reaches VSS
when LS must} 1990 200 0 0 0.2 0.2 {}
T {2 pF, makes LS an AC
ground for RBIAS} 2320 240 0 0 0.2 0.2 {}
N -300 -360 1880 -360 {lab=VDD}
N -300 400 0 400 {lab=VSS}
N 0 400 300 400 {lab=VSS}
N 300 400 920 400 {lab=VSS}
N 920 400 1200 400 {lab=VSS}
N 1200 400 1520 400 {lab=VSS}
N 1520 400 1880 400 {lab=VSS}
N 1880 400 2300 400 {lab=VSS}
N 0 150 0 400 {lab=VSS}
N 300 190 300 400 {lab=VSS}
N 920 30 920 400 {lab=VSS}
N 1200 150 1200 400 {lab=VSS}
N 1520 120 1520 400 {lab=VSS}
N 1880 350 1880 400 {lab=VSS}
N 2300 230 2300 400 {lab=VSS}
N -300 0 -160 0 {lab=XIN}
N -160 0 0 0 {lab=XIN}
N 0 0 300 0 {lab=XIN}
N 300 0 620 0 {lab=XIN}
N 620 0 880 0 {lab=XIN}
N -160 -60 -160 0 {lab=XIN}
N 0 0 0 90 {lab=XIN}
N 300 0 300 30 {lab=XIN}
N 620 -50 620 0 {lab=XIN}
N 300 90 300 110 {lab=LX}
N 300 110 300 130 {lab=LX}
N -160 -200 -160 -120 {lab=RB}
N -300 -200 -160 -200 {lab=RB}
N 620 -160 620 -110 {lab=XOUT}
N 620 -160 920 -160 {lab=XOUT}
N 920 -160 920 -30 {lab=XOUT}
N 920 -160 1200 -160 {lab=XOUT}
N 1200 -160 1200 90 {lab=XOUT}
N 1200 -160 1520 -160 {lab=XOUT}
N 1520 -160 1520 -100 {lab=XOUT}
N 1520 -160 1600 -160 {lab=XOUT}
N 1520 -40 1520 0 {lab=GF}
N 1520 0 1520 60 {lab=GF}
N 1520 0 1680 0 {lab=GF}
N 1680 0 1840 0 {lab=GF}
N 1880 -360 1880 -30 {lab=VDD}
N 1880 30 1880 100 {lab=LS}
N 1880 100 1880 130 {lab=LS}
N 1880 100 2300 100 {lab=LS}
N 2300 100 2300 170 {lab=LS}
N 2300 100 2420 100 {lab=LS}
N 1880 190 1880 200 {lab=L1}
N 1880 200 1880 210 {lab=L1}
N 1880 270 1880 280 {lab=L2}
N 1880 280 1880 290 {lab=L2}
N 1700 160 1800 160 {lab=EN}
N 1800 160 1840 160 {lab=EN}
N 1800 160 1800 240 {lab=EN}
N 1800 240 1840 240 {lab=EN}
N 1800 240 1800 320 {lab=EN}
N 1800 320 1840 320 {lab=EN}
C {devices/iopin.sym} -300 -360 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1700 160 0 1 {name=p3 lab=EN}
C {devices/iopin.sym} -300 0 0 1 {name=p4 lab=XIN}
C {devices/iopin.sym} 1600 -160 0 0 {name=p5 lab=XOUT}
C {devices/iopin.sym} 2420 100 0 0 {name=p6 lab=LS}
C {devices/iopin.sym} -300 -200 0 1 {name=p7 lab=RB}
C {sky130_fd_pr/res_high_po.sym} -160 -90 0 0 {name=RBIAS W=0.35 L=420 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -90 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=C1[3:0] model=cap_mim_m3_1 W=18.3 L=18.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 60 0 0 {name=RLOSS W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=CLOSS model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -80 2 1 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 0 0 0 {name=MGAIN L=0.5 W=160 nf=32 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 120 0 0 {name=C2[7:0] model=cap_mim_m3_1 W=18.3 L=18.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1520 -70 0 0 {name=RLP W=0.35 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 90 0 0 {name=CLP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1860 0 0 0 {name=MFOL L=1 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 160 0 0 {name=MLOAD1 L=20 W=0.55 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 240 0 0 {name=MLOAD2 L=20 W=0.55 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 320 0 0 {name=MLOAD3 L=20 W=0.55 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 200 0 0 {name=CLS model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 300 110 0 1 {name=l9 sig_type=std_logic lab=LX}
C {devices/lab_wire.sym} 1680 0 0 1 {name=l10 sig_type=std_logic lab=GF}
C {devices/lab_wire.sym} 1880 200 0 0 {name=l11 sig_type=std_logic lab=L1}
C {devices/lab_wire.sym} 1880 280 0 0 {name=l12 sig_type=std_logic lab=L2}
