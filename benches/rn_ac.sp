Small-signal Rn at full code, crystal removed, xo_analog with all its loads
.include ../spice/xo_analog.spice
.include ../spice/xo_analog_wiring.spice
.include drivers.spice

.param f0=14.481e6

* supply, bias and logic levels
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Ven ensrc 0 {vdd}
Xen ensrc en vdd 0 logic_driver
Vcode csrc 0 {vdd}
Xcode4 csrc code4 vdd 0 logic_driver
Xcode3 csrc code3 vdd 0 logic_driver
Xcode2 csrc code2 vdd 0 logic_driver
Xcode1 csrc code1 vdd 0 logic_driver
Xcode0 csrc code0 vdd 0 logic_driver

* macro and its loads, the squarer off and CLK_OUT gated as in boost, before the detector trips
Xana vdd 0 en ibias xin xout code4 code3 code2 code1 code0 0 0 det clk_out xo_analog
Cclk clk_out 0 50f
Xsync det vdd 0 sync_load

* port current into XIN, out of XOUT
Iport xout xin dc 0 ac 1

.control
ac lin 3 14.4665e6 14.4955e6
let z = v(xin) - v(xout)
let rn_full_ohm = -real(z[1])
let load_pf = -1e12/(2*pi*real(frequency[1])*imag(z[1]))
print rn_full_ohm load_pf
.endc
.end
