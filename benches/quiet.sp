Power-up and enable with the crystal's motional arm removed, FSM co-simulated from reset
.include ../spice/xo_analog.spice
.include drivers.spice

* supplies ramp up together, EN follows 2 us later
Vdd vdd 0 pwl(0 0 1u {vdd})
Vbench vbench 0 pwl(0 0 1u {vdd})
Ibias vdd ibias 1u
Ven ensrc 0 pwl(0 0 2u 0 2.001u {vdd})
Xen ensrc en vbench 0 logic_driver
Vclk clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Xclk clksrc clk_aon vbench 0 logic_driver

* FSM from reset, between bridges
aadc [clk_aon en det] [clk_d en_d det_d] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
afsm [clk_d en_d det_d] [code_d4 code_d3 code_d2 code_d1 code_d0 ready_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/xo_cal_fsm.vvp"]
adac [code_d4 code_d3 code_d2 code_d1 code_d0 ready_d] [csrc4 csrc3 csrc2 csrc1 csrc0 ready_src] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
Xcode4 csrc4 code4 vbench 0 logic_driver
Xcode3 csrc3 code3 vbench 0 logic_driver
Xcode2 csrc2 code2 vbench 0 logic_driver
Xcode1 csrc1 code1 vbench 0 logic_driver
Xcode0 csrc0 code0 vbench 0 logic_driver
Xready ready_src ready vbench 0 logic_driver

* macro and its loads, crystal reduced to C0
Xana vdd 0 en ibias xin xout code4 code3 code2 code1 code0 det clk_out xo_analog
Cclk clk_out 0 50f
C0 xin xout 3p

.control
save v(xin) v(xana.ls) v(xana.xsq.bias) v(clk_out) v(ready) v(en)
tran 5n 200u 0 20n
wrdata quiet.txt v(xin) v(xana.ls) v(xana.xsq.bias) v(clk_out) v(ready) v(en)
.endc
.end
