Detector chain trip and release on a slowly ramped XIN

.param fxo=14.481e6
.param acpoint=0

* Envelope from 0.25 Vpp, below the lowest release met at any crossing, to 2.0 Vpp, above the trip even with ROFF
* five times too long. Where a level can lie it moves 1.2% a microsecond either way, so DET's 1 to 3 us of delay moves
* a level by about 2%: from 0.5 to 1.0 Vpp on the way up (trips of 0.64 to 0.82 Vpp at the crossings) and from 0.9 to
* 0.45 Vpp on the way down (releases of 0.51 to 0.71 Vpp), each band starting about 20 us before the first level it
* can meet and ending 10 to 17 us after the last.
* Outside those bands it moves five times as fast, which shortens the run by half.
.param low=0.25
.param top=2.0
.param rate=12e3
.param fast=60e3
.param up_from=0.5
.param up_to=1.0
.param down_from=0.9
.param down_to=0.45
.param start=20u
.param hold=5u
.param t1={start + ln(up_from/low)/fast}
.param t2={t1 + ln(up_to/up_from)/rate}
.param t3={t2 + ln(top/up_to)/fast}
.param t4={t3 + hold}
.param t5={t4 + ln(top/down_from)/fast}
.param t6={t5 + ln(down_from/down_to)/rate}
.param t7={t6 + ln(down_to/low)/fast}

* supplies, one a block
VBG vddbg 0 {vdd}
VPD vddpd 0 {vdd}
VHC vddhc 0 {vdd}
VBENCH vddx 0 {vdd}
VEN en 0 PWL(0 {vdd*acpoint} 1u {vdd*acpoint} 1.1u {vdd})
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
* The envelope comes up to its low end with EN, ramps up exponentially, holds, and ramps back down. The DC level
* follows the core's XIN, 0.45 V at 0.40 Vpp and falling 0.3 V for each volt of swing, which puts the trough at
* 1.6 Vpp near the -0.73 V that the calibration reads as XIN's lowest at tt.
VSTART on 0 PWL(0 {acpoint} 1u {acpoint} 5u 1)
* the envelope's logarithm, straight between the band edges, so that each piece is exponential
BLOG lenv 0 V = pwl(time, 0, {ln(low)}, {start}, {ln(low)}, {t1}, {ln(up_from)}, {t2}, {ln(up_to)}, {t3}, {ln(top)}, {t4}, {ln(top)}, {t5}, {ln(down_from)}, {t6}, {ln(down_to)}, {t7}, {ln(low)}, 1, {ln(low)})
BENV env 0 V = v(on) * exp(v(lenv))
BLEVEL level 0 V = 0.45 * v(on) - 0.3 * (v(env) - 0.40 * v(on))
BSRC src 0 V = v(level) + 0.5 * v(env) * sqrt(1 + (2 * pi * fxo * 1e3 * 5e-12)^2) * sin(2 * pi * fxo * time)
RSRC src pin 1k
XCXIN1 pin 0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
XCXIN2 pin 0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1

* The detector's input current, for its admittance with EN high at the start of the ramp
VPROBE pin xin DC 0 AC 1

.tran 2n {t7 + 10u}

.control
alterparam acpoint=1
reset
ac lin 1 14.481e6 14.481e6
let gin = real(i(VPROBE) / v(xin))
let rin_kohm = 1e-3 / gin
print rin_kohm
let cin_ff = 1e15 * imag(i(VPROBE) / v(xin)) / (2 * pi * 14.481e6)
print cin_ff
alterparam acpoint=0
reset

save v(xin) v(det) v(vpk) v(vth) v(env) v(vddx) i(VBG) i(VPD) i(VHC)
run
meas tran vsupply find v(vddx) at=1u
let half = vsupply / 2

* the release is taken after the trip, so that a DET that never rose cannot give one
meas tran t_trip when v(det)=half rise=1 from=12u
meas tran t_release when v(det)=half fall=1 from=$&t_trip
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
