Peak detector alone: XIN amplitude where VPK rises through VTH on a slow ramp
.include drivers.spice

.param fxo=14.481e6

* Envelope held at 0.2 Vpp, below any crossing met at a corner, while the bias and the replica settle, then an
* exponential ramp of 1.2% a microsecond up to 1.4 Vpp
.param low=0.2
.param top=1.4
.param rate=12e3
.param start=10u
.param t_top={start + ln(top/low)/rate}

* supplies, the detector's own apart
Vdd vdd 0 {vdd}
Vpd vddpd 0 {vdd}
Ven ensrc 0 PWL(0 0 1u 0 1.1u {vdd})
Xen ensrc en vdd 0 logic_driver

* bias as bias_gen draws it: IBIAS into 16 sink units (W = 2, L = 16 each), 0.5 uA out of two PMOS units
Ibn vdd vbn 1u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=32 L=16 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0 mult=1
Ibp vbp 0 0.5u
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* the detector
Xdut vddpd 0 en xin vbp vbn vpk vth peak_detector

* hyst_comparator's input stage on VPK and VTH: its tail, input pair and drain diodes
XTAIL tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XINP xp vpk tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
XINN xn vth tail tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
XDIOP xp xp 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
XDION xn xn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* crystal pin stand-in, as in the detector chain's bench: the DC level follows the core's XIN (0.45 V at 0.40 Vpp,
* falling 0.3 V for each volt of swing), through 1 kohm onto the pin's capacitance
BLOG lenv 0 V = pwl(time, 0, {ln(low)}, {start}, {ln(low)}, {t_top}, {ln(top)}, 1, {ln(top)})
BENV env 0 V = exp(v(lenv))
BLEVEL level 0 V = 0.45 - 0.3 * (v(env) - 0.40)
BSRC src 0 V = v(level) + 0.5 * v(env) * sin(2 * pi * fxo * time)
RSRC src xin 1k
XCXIN1 xin 0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
XCXIN2 xin 0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1

.tran 2n {t_top}

.control
save v(xin) v(vpk) v(vth) v(env) i(Vpd)
run

* offset between the two at rest, and the crossing on the way up
meas tran vpk_rest avg v(vpk) from=7u to=9u
meas tran vth_rest avg v(vth) from=7u to=9u
let offset_mv = 1e3 * (vth_rest - vpk_rest)
print offset_mv
meas tran t_cross when v(vpk)=v(vth) rise=1 from=10u
let t1 = t_cross - 0.5u
let t2 = t_cross + 0.5u
meas tran crossing_vpp pp v(xin) from=$&t1 to=$&t2
meas tran i_det avg i(Vpd) from=7u to=9u
let idd_det_ua = -1e6 * i_det
print idd_det_ua
.endc

.end
