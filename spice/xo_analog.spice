* xo_analog: the six analog leaves as the top cell wires them
*
* Every leaf is drawn, so its own wiring comes with its extracted netlist. The wires
* between the leaves come from the top cell's extraction, as xo_analog_wiring in
* spice/xo_analog_wiring.spice (make wiring), which a deck includes beside this file.

.subckt xo_analog VDD VSS EN IBIAS XIN XOUT CODE4 CODE3 CODE2 CODE1 CODE0 SQ_EN READY DET CLK_OUT

* core and its gm
Xcore VDD VSS EN XIN XOUT LS LS xo_core
Xdac VDD VSS IDAC CODE4 CODE3 CODE2 CODE1 CODE0 XOUT gm_dac

* bias
Xbias VDD VSS EN IBIAS IDAC VBN VBP bias_gen

* amplitude detector
Xdet VDD VSS EN XIN VBP VBN VPK VTH peak_detector
Xcmp VDD VSS EN VPK VTH VBP DET hyst_comparator

* clock output
Xsq VDD VSS SQ_EN READY XIN CLK_OUT clock_squarer

* wires between the leaves
Xwiring VDD VSS EN IBIAS XIN XOUT CODE4 CODE3 CODE2 CODE1 CODE0 SQ_EN READY DET CLK_OUT IDAC VBN VBP VPK VTH LS
+ xo_analog_wiring
.ends
