Enable from rest with the crystal's motional arm removed, FSM co-simulated from reset, and a second macro held at the floor code
.include ../spice/xo_analog.spice
.include ../spice/xo_analog_wiring.spice
.include $ROOT/build/spice/xo_analog_probed.spice
.include drivers.spice

* the floor code, the lowest that the walk holds and where it settles at most corners with the bench crystal;
* benches.quiet checks it against the RTL's FLOOR_CODE
.param settled_code=8

* supplies up from the start, so that the operating point is the rest state with EN low: after a ramp, leakage
* charges XIN and the squarer's bias for milliseconds, and the current with EN low would still be falling at 20 us
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ven ensrc 0 pwl(0 0 20u 0 20.001u {vdd})
Xen ensrc en vbench 0 logic_driver
Vclk clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Xclk clksrc clk_aon vbench 0 logic_driver
Vrst rstsrc 0 pwl(0 0 10u 0 10.001u {vdd})
Xrst rstsrc rst_n vbench 0 logic_driver

* IBIAS from a PMOS mirror on a supply of its own, as an SoC's bias output: VDD's current is then the macro's alone,
* and with EN low the mirror's output saturates at its rail instead of forcing the pin above VDD, as an ideal source
* would. Long, wide devices keep the two outputs within a few percent of the reference. 2 pF of SoC wire on each pin.
Vref vref 0 {vdd}
Ibias pref 0 1u
XMref pref pref vref vref sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XMout ibias pref vref vref sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
Cibias ibias 0 2p

* FSM from its power-up reset, between bridges; it drives the macro's code, READY and squarer enable as in the SoC
aadc [clk_aon en rst_n det] [clk_d en_d rst_n_d det_d] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
afsm [clk_d en_d rst_n_d det_d] [code_d4 code_d3 code_d2 code_d1 code_d0 ready_d settled_d sq_en_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/xo_cal_fsm.vvp"]
adac [code_d4 code_d3 code_d2 code_d1 code_d0 ready_d settled_d sq_en_d] [csrc4 csrc3 csrc2 csrc1 csrc0 ready_src settled_src sq_en_src] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
Xcode4 csrc4 code4 vbench 0 logic_driver
Xcode3 csrc3 code3 vbench 0 logic_driver
Xcode2 csrc2 code2 vbench 0 logic_driver
Xcode1 csrc1 code1 vbench 0 logic_driver
Xcode0 csrc0 code0 vbench 0 logic_driver
Xready ready_src ready vbench 0 logic_driver
Xsettled settled_src settled vbench 0 logic_driver
Xsq_en sq_en_src sq_en vbench 0 logic_driver

* macro and its loads, crystal reduced to C0; the probed copy reads the DAC's output current as v(xana.hprobe)
Xana vdd 0 en ibias xin xout code4 code3 code2 code1 code0 sq_en ready det clk_out xo_analog_probed
Cclk clk_out 0 50f
C0 xin xout 3p

* second macro on its own supply, its code lines driven to the settled code, its squarer enabled and its gate open
* with EN: its squarer's bias gives the startup figure, and its CLK_OUT shows any edge that the squarer makes alone
Vset vset 0 {vdd}
XMout_set ibias_set pref vref vref sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
Cibias_set ibias_set 0 2p
Xen_set ensrc en_set vbench 0 logic_driver
Vset4 ssrc4 0 {vdd*(floor(settled_code/16)-2*floor(settled_code/32))}
Vset3 ssrc3 0 {vdd*(floor(settled_code/8)-2*floor(settled_code/16))}
Vset2 ssrc2 0 {vdd*(floor(settled_code/4)-2*floor(settled_code/8))}
Vset1 ssrc1 0 {vdd*(floor(settled_code/2)-2*floor(settled_code/4))}
Vset0 ssrc0 0 {vdd*(settled_code-2*floor(settled_code/2))}
Xset4 ssrc4 scode4 vbench 0 logic_driver
Xset3 ssrc3 scode3 vbench 0 logic_driver
Xset2 ssrc2 scode2 vbench 0 logic_driver
Xset1 ssrc1 scode1 vbench 0 logic_driver
Xset0 ssrc0 scode0 vbench 0 logic_driver
Xana_set vset 0 en_set ibias_set xin_set xout_set scode4 scode3 scode2 scode1 scode0 en_set en_set det_set clk_set xo_analog
Cclk_set clk_set 0 50f
C0_set xin_set xout_set 3p

.control
save v(xin) v(xana.ls) v(xana_set.xsq.bias) v(xana.vbn) v(xana.hprobe) v(clk_set) v(ready) v(en) i(vdd) i(vset) v(code4) v(code3) v(code2) v(code1) v(code0) v(scode4) v(scode3) v(scode2) v(scode1) v(scode0) v(clk_out) v(sq_en)
tran 5n 220u 0 20n
wrdata quiet.txt v(xin) v(xana.ls) v(xana_set.xsq.bias) v(xana.vbn) v(xana.hprobe) v(clk_set) v(ready) v(en) i(vdd) i(vset) v(code4) v(code3) v(code2) v(code1) v(code0) v(scode4) v(scode3) v(scode2) v(scode1) v(scode0) v(clk_out) v(sq_en)
.endc
.end
