* clock_squarer replica self-bias loop, double injection at the replica tie

.param xdc=0.25 rsource=1k csource=4.8p

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* voltage injection copy
vsiga siga 0 {xdc}
rsiga siga xina {rsource}
xc1a xina vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xa vdd vss en en xina clka clock_squarer
cloada clka vss 50f
vinja xa.gate_rep xa.bias dc 0 ac 1

* current injection copy
vsigb sigb 0 {xdc}
rsigb sigb xinb {rsource}
xc1b xinb vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xb vdd vss en en xinb clkb clock_squarer
cloadb clkb vss 50f
vinjb xb.gate_rep xb.bias dc 0
iinjb 0 xb.bias dc 0 ac 1

.control
* The replica's own tie stays in. It sits across each injection source, so it takes no part in
* either injection, and the extracted netlist keeps no instance name to alter it by.
ac dec 40 1k 10g

* Middlebrook's double injection
let tv = -v(xa.bias)/v(xa.gate_rep)
let iload = -i(vinjb)
let ti = (1 - iload)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_gain_hz when loop_mag=1 fall=1
meas ac phase_at_unity find loop_phase at=$&unity_gain_hz
meas ac dc_gain find loop_mag at=1k
let phase_margin_deg = 180 + phase_at_unity
print dc_gain unity_gain_hz phase_margin_deg
.endc
.end
