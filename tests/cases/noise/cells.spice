* Test netlist: the shapes of the extracted xo_core and gm_dac lines that the noise bench reads
.subckt xo_core VDD VSS EN XIN XOUT LS RB
X0 VSS XIN XOUT VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X2 XOUT VSS sky130_fd_pr__cap_mim_m3_1 l=19.5 w=19.5
X3 XIN RB VSS sky130_fd_pr__res_high_po_0p35 l=420.03
X4 l1 EN LS VSS sky130_fd_pr__nfet_01v8 ad=0.07975 pd=0.84 as=0.1595 ps=1.68 w=0.55 l=20
.ends
.subckt gm_dac VDD VSS IREF CODE4 CODE3 CODE2 CODE1 CODE0 OUT
X0 OUT IREF s0 VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 codeb2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X12 IREF IREF s1 VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X13 s0 codeb2 VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
.ends
