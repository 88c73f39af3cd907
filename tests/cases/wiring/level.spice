* two leaves and their wiring, for the wiring generator's tests
.subckt xo_analog A B VSS
Xleft A N VSS leaf
Xright N B VSS leaf
Xwiring A B VSS N xo_analog_wiring
.ends
