* leaf, extracted
.subckt leaf IN OUT VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
C0 IN VSS 2e-15
C1 OUT VSS 3e-15
C2 IN inner 1e-15
C3 inner VSS 4e-15
.ends
