* clock_squarer driven from a crystal pin, duty and supply current into 50 fF

.param vpp=0.55 xdc=0.25 fxo=14.481meg
.param rsource=1k csource=4.8p
.param tenable=0.5u
* scale the source so that XIN itself has vpp at nominal C1
.param vsource={vpp/2*sqrt(1+(6.2832*fxo*rsource*csource)**2)}

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd})

* crystal pin
vsig sig 0 dc {xdc} sin({xdc} {vsource} {fxo} 0 0 0)
rsig sig xin {rsource}
xc1 xin vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49

xdut vdd vss en en xin clk_out clock_squarer
cload clk_out vss 50f

* enabled copy for the input admittance, on its own supply
vddac vddac 0 {vdd}
venac enac 0 {vdd}
vsigac sigac 0 dc {xdc} ac 1
rsigac sigac xinac {rsource}
xc1ac xinac vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49
vpin xinac xinac_pin 0
xdutac vddac vss enac enac xinac_pin clkac clock_squarer
cloadac clkac vss 50f

* 6 us of settling, then 60 cycles
.ac lin 1 {fxo} {fxo}
.tran 0.2n 10.3u

.control
run

* loss on XIN at the crystal frequency
setplot ac1
let yin = i(vpin)/v(xinac)
let rloss_kohm = 1e-3/real(yin)
let cin_ff = real(1e15*imag(yin)/(2*pi*frequency))
print rloss_kohm cin_ff

* duty and current over whole cycles after settling
setplot tran1
let tstart = 6u
let tstop = tstart + 60/14.481e6
let vhalf = v(vdd)[0]/2
meas tran xin_max max v(xin) from=$&tstart to=$&tstop
meas tran xin_min min v(xin) from=$&tstart to=$&tstop
meas tran clk_avg avg v(clk_out) from=$&tstart to=$&tstop
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
meas tran rise_first when v(clk_out)=$&vhalf rise=1 td=$&tstart
meas tran rise_last when v(clk_out)=$&vhalf rise=61 td=$&tstart
meas tran fall_first when v(clk_out)=$&vhalf fall=1 td=$&rise_first
let xin_vpp = xin_max - xin_min
let duty_pct = 100*clk_avg/(2*vhalf)
let period_ns = 1e9*(rise_last - rise_first)/60
let duty_edge_pct = 100*(fall_first - rise_first)/(rise_last - rise_first)*60
let idd_ua = -1e6*idd

* disabled with XIN running
meas tran clk_off max v(clk_out) from=0.1u to=0.45u
meas tran idd_off avg i(vdd) from=0.1u to=0.45u
let clk_off_mv = 1e3*clk_off
let idd_off_na = -1e9*idd_off
print xin_vpp duty_pct duty_edge_pct period_ns idd_ua clk_off_mv idd_off_na
.endc
.end
