* xo_analog: the six analog leaves with estimated wire loads
*
* Wire loads are estimated from the floorplan: the crystal pins run about 150 um on
* met2 to the core, detector and squarer (0.2 fF/um, 30 fF each), the bias and DET
* lines about 50 um (10 fF each). They stay here until the blocks are drawn.

.subckt xo_analog VDD VSS EN IBIAS XIN XOUT CODE4 CODE3 CODE2 CODE1 CODE0 DET CLK_OUT

* core and its gm
Xcore VDD VSS EN XIN XOUT LS LS xo_core
Xdac VDD VSS IDAC CODE4 CODE3 CODE2 CODE1 CODE0 XOUT gm_dac

* bias
Xbias VDD VSS EN IBIAS IDAC VBN VBP bias_gen

* amplitude detector
Xdet VDD VSS EN XIN VBP VBN VPK VTH peak_detector
Xcmp VDD VSS EN VPK VTH VBP DET hyst_comparator

* clock output
Xsq VDD VSS EN XIN CLK_OUT clock_squarer

* wire loads
Cw_xin XIN VSS 30f
Cw_xout XOUT VSS 30f
Cw_idac IDAC VSS 10f
Cw_vbn VBN VSS 10f
Cw_vbp VBP VSS 10f
Cw_det DET VSS 10f
.ends
