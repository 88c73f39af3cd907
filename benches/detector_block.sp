Detector chain trip and release on a slowly ramped XIN

.param fxo=14.481e6
.param ramp=100u

* supplies, one a block
VBG vddbg 0 {vdd}
VPD vddpd 0 {vdd}
VHC vddhc 0 {vdd}
VBENCH vddx 0 {vdd}
VEN en 0 PWL(0 0 1u 0 1.1u {vdd})
IBIAS vddx ibias 1u

* chain
Xbias vddbg 0 en ibias idac vbn vbp bias_gen
Xdet vddpd 0 en xin vbp vbn vpk vth peak_detector
Xcmp vddhc 0 en vpk vth vbp det hyst_comparator

* DAC reference diode on IDAC
XDACREF idac idac vddx vddx sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* synchroniser input on DET
XSYNN detb det 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
XSYNP detb det vddx vddx sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1

* crystal pin stand-in
* The DC level steps to 0.45 V at enable and drifts down as the amplitude
* grows, as on the core's XIN. The envelope rises from 0.40 to 0.80 Vpp and
* falls back at the same rate.
VENV env 0 PWL(0 0 1u 0 5u 0.40 20u 0.40 {20u+ramp} 0.80 {30u+ramp} 0.80 {30u+2*ramp} 0.40)
VLEVEL level 0 PWL(0 0 1u 0 2u 0.45 {20u+ramp} 0.30 {30u+2*ramp} 0.30)
BSRC src 0 V = v(level) + 0.5 * v(env) * sqrt(1 + (2 * pi * fxo * 1e3 * 5e-12)^2) * sin(2 * pi * fxo * time)
RSRC src xin 1k
XCXIN1 xin 0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
XCXIN2 xin 0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1

* input admittance, a second detector at its operating point
VBG2 vddbg2 0 {vdd}
IBIAS2 vddbg2 ibias2 1u
Xbias2 vddbg2 0 vddbg2 ibias2 idac2 vbn2 vbp2 bias_gen
XDACREF2 idac2 idac2 vddbg2 vddbg2 sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Xdet2 vddbg2 0 vddbg2 xin2 vbp2 vbn2 vpk2 vth2 peak_detector
VXIN2 xin2 0 DC 0.35 AC 1

.tran 2n {40u+2*ramp}

.control
save v(xin) v(det) v(vpk) v(vth) v(env) v(vddx) i(VBG) i(VPD) i(VHC) i(VXIN2)
ac lin 1 14.481e6 14.481e6
let gin = real(-i(VXIN2))
let rin_kohm = 1e-3 / gin
print rin_kohm
let cin_ff = 1e15 * imag(-i(VXIN2)) / (2 * pi * 14.481e6)
print cin_ff

run
meas tran vsupply find v(vddx) at=1u
let half = vsupply / 2
meas tran t_trip when v(det)=half rise=1 from=12u
meas tran t_release when v(det)=half fall=1 from=12u
let t1 = t_trip - 0.5u
let t2 = t_trip + 0.5u
let t3 = t_release - 0.5u
let t4 = t_release + 0.5u
meas tran trip_vpp pp v(xin) from=$&t1 to=$&t2
meas tran release_vpp pp v(xin) from=$&t3 to=$&t4
meas tran trip_env find v(env) at=$&t_trip
meas tran release_env find v(env) at=$&t_release
let hyst_vpp = trip_vpp - release_vpp
print hyst_vpp
meas tran i_bias avg i(VBG) from=15u to=18u
meas tran i_det avg i(VPD) from=15u to=18u
meas tran i_cmp avg i(VHC) from=15u to=18u
let idd_bias_ua = -1e6 * i_bias
let idd_det_ua = -1e6 * i_det
let idd_cmp_ua = -1e6 * i_cmp
let idd_ua = idd_bias_ua + idd_det_ua + idd_cmp_ua
print idd_bias_ua idd_det_ua idd_cmp_ua idd_ua
meas tran det_high_early max v(det) from=12u to=18u
meas tran det_kick integ v(det) from=1u to=12u
let det_kick_us = 1e6 * det_kick / vsupply
print det_kick_us
let late = time gt 12u
let high = v(det) gt half
let n = length(high)
let steps = abs(high[1,n-1] - high[0,n-2]) * late[1,n-1]
let det_edges = mean(steps) * (n - 1)
print det_edges
meas tran vpk_rest avg v(vpk) from=15u to=18u
meas tran vth_rest avg v(vth) from=15u to=18u
.endc

.end
