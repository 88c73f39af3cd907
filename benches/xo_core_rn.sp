Small-signal Rn of xo_core alone at full code, crystal removed
.include drivers.spice

.param f0=14.481e6
.param idac=31u

* supply and enable
Vdd vdd 0 {vdd}
Ven ensrc 0 {vdd}
Xen ensrc en vdd 0 logic_driver

* code 31's current into XOUT through a 1:1 PMOS mirror
Iref mref 0 {idac}
XMREF mref mref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1
XMOUT xout mref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1

* core, with LS and RB joined as in the level above
Xcore vdd 0 en xin xout ls ls xo_core

* port current into XIN, out of XOUT
Iport xout xin dc 0 ac 1

.control
ac lin 3 14.4665e6 14.4955e6
let z = v(xin) - v(xout)
let rn_core_ohm = -real(z[1])
print rn_core_ohm
.endc
.end
