* clock_squarer's clock gate on a growing crystal pin: runt pulses with READY at eight phases of the cycle

.param xdc=0.25 fxo=14.481meg
.param rsource=1k csource=4.8p
.param period={1/fxo}
* XIN from 0.05 Vpp, growing as a starting crystal, past the detector's trip (1.1 Vpp near 12.4 us) to 1.4 Vpp
.param vstart=0.025 vlimit=0.7 grow=4u
.param scale={sqrt(1+(6.2832*fxo*rsource*csource)**2)}
* SQ_EN near the trip, READY 3.5 us later at eight phases, and READY falling 2 us after that
.param tsq=12u tready=15.5u tfall=17.5u edge=0.2n

vdd vdd 0 {vdd}
vss vss 0 0

* crystal pin
bsig sig 0 v={xdc + scale*min(vstart*exp(time/grow), vlimit)*sin(6.2832*fxo*time)}
rsig sig xin {rsource}
xc1 xin vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49

* Copies on the same pin, READY delayed by an eighth of a period each. The odd copies also lose SQ_EN with
* READY, as when EN falls.
vsq0 sq0 0 pwl(0 0 {tsq} 0 {tsq+edge} {vdd})
vrd0 rd0 0 pwl(0 0 {tready} 0 {tready+edge} {vdd} {tfall} {vdd} {tfall+edge} 0)
x0 vdd vss sq0 rd0 xin clk0 clock_squarer
c0 clk0 vss 50f

vsq1 sq1 0 pwl(0 0 {tsq} 0 {tsq+edge} {vdd} {tfall+period/8} {vdd} {tfall+period/8+edge} 0)
vrd1 rd1 0 pwl(0 0 {tready+period/8} 0 {tready+period/8+edge} {vdd} {tfall+period/8} {vdd} {tfall+period/8+edge} 0)
x1 vdd vss sq1 rd1 xin clk1 clock_squarer
c1 clk1 vss 50f

vsq2 sq2 0 pwl(0 0 {tsq} 0 {tsq+edge} {vdd})
vrd2 rd2 0 pwl(0 0 {tready+2*period/8} 0 {tready+2*period/8+edge} {vdd} {tfall+2*period/8} {vdd} {tfall+2*period/8+edge} 0)
x2 vdd vss sq2 rd2 xin clk2 clock_squarer
c2 clk2 vss 50f

vsq3 sq3 0 pwl(0 0 {tsq} 0 {tsq+edge} {vdd} {tfall+3*period/8} {vdd} {tfall+3*period/8+edge} 0)
vrd3 rd3 0 pwl(0 0 {tready+3*period/8} 0 {tready+3*period/8+edge} {vdd} {tfall+3*period/8} {vdd} {tfall+3*period/8+edge} 0)
x3 vdd vss sq3 rd3 xin clk3 clock_squarer
c3 clk3 vss 50f

vsq4 sq4 0 pwl(0 0 {tsq} 0 {tsq+edge} {vdd})
vrd4 rd4 0 pwl(0 0 {tready+4*period/8} 0 {tready+4*period/8+edge} {vdd} {tfall+4*period/8} {vdd} {tfall+4*period/8+edge} 0)
x4 vdd vss sq4 rd4 xin clk4 clock_squarer
c4 clk4 vss 50f

vsq5 sq5 0 pwl(0 0 {tsq} 0 {tsq+edge} {vdd} {tfall+5*period/8} {vdd} {tfall+5*period/8+edge} 0)
vrd5 rd5 0 pwl(0 0 {tready+5*period/8} 0 {tready+5*period/8+edge} {vdd} {tfall+5*period/8} {vdd} {tfall+5*period/8+edge} 0)
x5 vdd vss sq5 rd5 xin clk5 clock_squarer
c5 clk5 vss 50f

vsq6 sq6 0 pwl(0 0 {tsq} 0 {tsq+edge} {vdd})
vrd6 rd6 0 pwl(0 0 {tready+6*period/8} 0 {tready+6*period/8+edge} {vdd} {tfall+6*period/8} {vdd} {tfall+6*period/8+edge} 0)
x6 vdd vss sq6 rd6 xin clk6 clock_squarer
c6 clk6 vss 50f

vsq7 sq7 0 pwl(0 0 {tsq} 0 {tsq+edge} {vdd} {tfall+7*period/8} {vdd} {tfall+7*period/8+edge} 0)
vrd7 rd7 0 pwl(0 0 {tready+7*period/8} 0 {tready+7*period/8+edge} {vdd} {tfall+7*period/8} {vdd} {tfall+7*period/8+edge} 0)
x7 vdd vss sq7 rd7 xin clk7 clock_squarer
c7 clk7 vss 50f

* quiet copies on supplies of their own, enabled and disabled; their pins also carry the AC source for the
* input admittance in both states
vddon vddon 0 {vdd}
vsigon sigon 0 dc {xdc} ac 1
rsigon sigon xinon {rsource}
xc1on xinon vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49
vpinon xinon xinon_pin 0
xon vddon vss vddon vddon xinon_pin clkon clock_squarer
cloadon clkon vss 50f

vddoff vddoff 0 {vdd}
vsigoff sigoff 0 dc {xdc} ac 1
rsigoff sigoff xinoff {rsource}
xc1off xinoff vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49
vpinoff xinoff xinoff_pin 0
xoff vddoff vss 0 0 xinoff_pin clkoff clock_squarer
cloadoff clkoff vss 50f

.ac lin 1 {fxo} {fxo}
.tran 0.4n 18.5u 6u

.control
save v(sig) v(sq0) v(x0.bias) v(x0.ck) v(rd0) v(clk0) v(rd1) v(clk1) v(rd2) v(clk2) v(rd3) v(clk3) v(rd4) v(clk4) v(rd5) v(clk5) v(rd6) v(clk6) v(rd7) v(clk7) i(vddon) i(vddoff) i(vpinon) i(vpinoff) v(xinon) v(xinoff)
run

* input admittance at f0, enabled and disabled
setplot ac1
let yon = i(vpinon)/v(xinon)
let yoff = i(vpinoff)/v(xinoff)
let rloss_on_kohm = 1e-3/real(yon)
let cin_on_ff = real(1e15*imag(yon)/(2*pi*frequency))
let rloss_off_kohm = 1e-3/real(yoff)
let cin_off_ff = real(1e15*imag(yoff)/(2*pi*frequency))
print rloss_on_kohm cin_on_ff rloss_off_kohm cin_off_ff
setplot tran1

* supply currents of the quiet copies, long after the enable
meas tran idd_on avg i(vddon) from=16u to=18u
meas tran idd_off avg i(vddoff) from=16u to=18u
let idd_quiet_on_ua = -1e6*idd_on
let idd_quiet_off_na = -1e9*idd_off
print idd_quiet_on_ua idd_quiet_off_na

set wr_singlescale
wrdata squarer_runts.txt v(sig) v(sq0) v(x0.bias) v(x0.ck) v(rd0) v(clk0) v(rd1) v(clk1) v(rd2) v(clk2) v(rd3) v(clk3) v(rd4) v(clk4) v(rd5) v(clk5) v(rd6) v(clk6) v(rd7) v(clk7)
.endc
.end
