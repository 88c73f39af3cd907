Loop gain of the core's bias loop, broken between the level shifter and RBIAS, crystal replaced by C0
.include drivers.spice
.include ../spice/xo_analog_wiring.spice

.param code=31

* supply, bias and logic levels
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Ven ensrc 0 {vdd}
Xen ensrc en vdd 0 logic_driver
Vcode4 csrc4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vcode3 csrc3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2 csrc2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 csrc1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 csrc0 0 {vdd*(code-2*floor(code/2))}
Xcode4 csrc4 code4 vdd 0 logic_driver
Xcode3 csrc3 code3 vdd 0 logic_driver
Xcode2 csrc2 code2 vdd 0 logic_driver
Xcode1 csrc1 code1 vdd 0 logic_driver
Xcode0 csrc0 code0 vdd 0 logic_driver

* xo_analog's blocks, with LS and RB apart
Xcore vdd 0 en xin xout ls rb xo_core
Xdac vdd 0 idac code4 code3 code2 code1 code0 xout gm_dac
Xbias vdd 0 en ibias idac vbn vbp bias_gen
Xdet vdd 0 en xin vbp vbn vpk vth peak_detector
Xcmp vdd 0 en vpk vth vbp det hyst_comparator
Xsq vdd 0 en en xin clk_out clock_squarer
Xwiring vdd 0 en ibias xin xout code4 code3 code2 code1 code0 en en det clk_out idac vbn vbp vpk vth ls xo_analog_wiring
Cclk clk_out 0 50f
Xsync det vdd 0 sync_load

* crystal's shunt capacitance only
C0 xin xout 3p

* The injection source sits where the follower (low impedance) meets RBIAS (high impedance)
Vinject rb ls dc 0 ac 1

.control
foreach setting 31 16 8
  alterparam code=$setting
  reset
  ac dec 40 100 100e6
  let loop = -v(ls)/v(rb)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac unity_gain_hz when loop_db=0
  meas ac phase_at_unity find loop_phase when loop_db=0
  meas ac loop_gain_1k_db find loop_db at=1e3
  let phase_margin_deg = 180 + phase_at_unity
  print phase_margin_deg loop_gain_1k_db
end
.endc
.end
