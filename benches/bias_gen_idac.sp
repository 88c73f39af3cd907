DAC reference current of bias_gen alone, IBIAS 1 uA from an SoC-like PMOS mirror
.include drivers.spice

* supply and enable
Vdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Xen ensrc en vdd 0 logic_driver

* IBIAS through a 1:1 PMOS mirror of W = 4, L = 4 um
Iref mref 0 1u
XMSRC1 mref mref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XMSRC2 ibias mref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

Xbias vdd 0 en ibias idac vbn vbp bias_gen

* DAC reference diode on IDAC, its current read through Vidac
Vidac vdd vref 0
XDACREF idac idac vref vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* wire loads of the level above
Cw_idac idac 0 20f
Cw_vbn vbn 0 10f
Cw_vbp vbp 0 10f

.control
op
let idac_ua = i(vidac) * 1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
print idac_ua vbn_v vbp_v
.endc
.end
