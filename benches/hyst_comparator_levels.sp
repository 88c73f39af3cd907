Comparator trip and release on a slow triangle at INP

* INN sits where the detector's replica holds VTH; INP ramps 60 mV either side of it and back at 0.4 mV/us, so
* the comparator's 1 to 3 us of delay moves a level by about 1 mV.
.param vref=0.51
.param span=60m
.param ramp=400
.param start=10u
.param t1={start + span/ramp}
.param t2={t1 + 2*span/ramp}
.param t3={t2 + 2*span/ramp}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.1u {vdd})

* tail bias: 0.5 uA into a copy of bias_gen's VBP diode pair
ibp vbp 0 0.5u
xpref1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xpref2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* inputs through the detector's output resistance, held by its capacitors
vinn srcn 0 {vref}
rinn srcn inn 100k
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vinp srcp 0 pwl(0 {vref-span} {start} {vref-span} {t1} {vref} {t2} {vref+span} {t3} {vref-span})
rinp srcp inp 100k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xdut vdd 0 en inp inn vbp det hyst_comparator

* synchroniser input on DET
xsynn detb det 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
xsynp detb det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1

.tran 50n {t3}
.control
set num_threads=1
run
let half = {vdd}/2
meas tran t_trip when v(det)=half rise=1 td=5u
meas tran t_release when v(det)=half fall=1 td=t_trip
meas tran inp_trip find v(inp) at=t_trip
meas tran inn_trip find v(inn) at=t_trip
meas tran inp_release find v(inp) at=t_release
meas tran inn_release find v(inn) at=t_release
let trip_mv = 1e3 * (inp_trip - inn_trip)
let release_mv = 1e3 * (inp_release - inn_release)
let hysteresis_mv = trip_mv - release_mv
print trip_mv release_mv hysteresis_mv
.endc
.end
