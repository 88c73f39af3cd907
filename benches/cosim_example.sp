* xo_cal_fsm in ngspice through d_cosim and Icarus, no PDK

* hold_code = -1 runs the plain FSM from reset, compiled into fsm.vvp with
*   iverilog -g2012 -s xo_cal_fsm -P xo_cal_fsm.DWELL_CYCLES=16 -o fsm.vvp rtl/xo_cal_fsm.sv
* hold_code = 0 to 31 runs the HOLD preload, compiled into fsm.vvp with
*   iverilog -g2012 -s fsm_hold -P fsm_hold.HOLD_CODE=12 -o fsm.vvp benches/fsm_hold.sv rtl/xo_cal_fsm.sv
.param hold_code=-1
.param vdd=1.8
.csparam vdd={vdd}

* output polarity
* The HOLD wrapper sends code XOR HOLD_CODE and inverted ready, because d_cosim
* holds its outputs low at the operating point. These flips restore them.
.param held={hold_code >= 0 ? 1 : 0}
.param en0={held*vdd}
.param flip4={held*(floor(hold_code/16)-2*floor(hold_code/32))}
.param flip3={held*(floor(hold_code/8)-2*floor(hold_code/16))}
.param flip2={held*(floor(hold_code/4)-2*floor(hold_code/8))}
.param flip1={held*(floor(hold_code/2)-2*floor(hold_code/4))}
.param flip0={held*(hold_code-2*floor(hold_code/2))}

* stimuli through 1 kohm
ven en_src 0 pwl(0 {en0} 5u {en0} 5.01u {vdd} 250u {vdd} 250.01u 0 255u 0 255.01u {vdd})
ren en_src en 1k
cen en 0 20f
vdet det_src 0 pwl(0 0 50u 0 50.01u {vdd} 190u {vdd} 190.01u 0 300u 0 300.01u {vdd})
rdet det_src det 1k
cdet det 0 20f
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk_aon 1k
cclk clk_aon 0 20f

* logic
* A single threshold keeps the inputs out of the unknown state on slow edges.
aadc [clk_aon en det] [clk_d en_d det_d] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

afsm [clk_d en_d det_d] [code_d4 code_d3 code_d2 code_d1 code_d0 ready_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["fsm.vvp"]

adac4 [code_d4] [code_a4] dac_bit4
adac3 [code_d3] [code_a3] dac_bit3
adac2 [code_d2] [code_a2] dac_bit2
adac1 [code_d1] [code_a1] dac_bit1
adac0 [code_d0] [code_a0] dac_bit0
adacr [ready_d] [ready_a] dac_ready
.model dac_bit4 dac_bridge(out_low={vdd*flip4} out_high={vdd*(1-flip4)} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model dac_bit3 dac_bridge(out_low={vdd*flip3} out_high={vdd*(1-flip3)} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model dac_bit2 dac_bridge(out_low={vdd*flip2} out_high={vdd*(1-flip2)} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model dac_bit1 dac_bridge(out_low={vdd*flip1} out_high={vdd*(1-flip1)} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model dac_bit0 dac_bridge(out_low={vdd*flip0} out_high={vdd*(1-flip0)} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model dac_ready dac_bridge(out_low={vdd*held} out_high={vdd*(1-held)} out_undef={vdd/2} t_rise=1n t_fall=1n)

* output drive and loads
rc4 code_a4 code4 1k
rc3 code_a3 code3 1k
rc2 code_a2 code2 1k
rc1 code_a1 code1 1k
rc0 code_a0 code0 1k
rr ready_a ready 1k
cc4 code4 0 20f
cc3 code3 0 20f
cc2 code2 0 20f
cc1 code1 0 20f
cc0 code0 0 20f
cr ready 0 20f

.control
* One Icarus instance per ngspice process. A second analysis, or a second
* d_cosim instance, finds libvvp already used.
tran 10n 420u
let code = (code4*16 + code3*8 + code2*4 + code1*2 + code0)/vdd
meas tran code_start find code at=0
meas tran ready_start find ready at=0
meas tran code_hold_min min code from=0 to=249u
meas tran code_hold_max max code from=0 to=249u
meas tran ready_trip when ready=$&vdd/2 rise=1
meas tran code_200u find code at=240u
meas tran code_reset find code at=251u
meas tran ready_reset find ready at=251u
meas tran code_end find code at=419u
meas tran ready_end find ready at=419u
wrdata cosim_example.txt code ready
.endc

.end
