* xo_analog: the six analog leaves with the wire loads between them
*
* xo_core and gm_dac are drawn, so their own wiring comes with their extracted
* netlists. The wires between blocks are estimated from the floorplan: gm_dac
* (130 x 16 um) abuts xo_core (163 x 95 um) below it, and bias_gen, the detector,
* the comparator and the squarer stand in a column to the core's right. Each load
* is the route's length at 0.2 fF/um, about twice what minimum met2 shows the
* substrate, to cover its neighbours.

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

* wire loads: XIN 100 um from the core to both couplings, XOUT 30 um across the
* abutment, IDAC 100 um from bias_gen to the DAC, the rest 50 um within the column
Cw_xin XIN VSS 20f
Cw_xout XOUT VSS 6f
Cw_idac IDAC VSS 20f
Cw_vbn VBN VSS 10f
Cw_vbp VBP VSS 10f
Cw_det DET VSS 10f
.ends
