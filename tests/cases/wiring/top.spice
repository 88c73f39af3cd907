* top, extracted: each leaf's own capacitance, 5 fF more on N, 1 fF from A to B, and 0.5 fF from B onto the left leaf's inner node
.subckt xo_analog A B VSS
C0 A VSS 2e-15
C1 N VSS 3e-15
C2 A xleft_inner 1e-15
C3 xleft_inner VSS 4e-15
C4 N VSS 2e-15
C5 B VSS 3e-15
C6 N xright_inner 1e-15
C7 xright_inner VSS 4e-15
C8 VSS N 5e-15
C9 A B 1e-15
C10 B xleft_inner 0.5e-15
.ends
