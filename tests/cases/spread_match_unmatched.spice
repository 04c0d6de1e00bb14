* spread_pair, extracted by Magic
.subckt spread_pair VDD VSS INP INN OUTP OUTN NB VB
X0 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X1 TAIL INP OUTN VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X2 OUTP a_88_40# TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X3 OUTP a_88_40# TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58
+ w=2 l=0.15
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.15
X5 VSS NB TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.87 as=1.16 ps=9.16 w=6 l=0.25
X6 x1_cs VB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15 m=4
X7 OUTN VDD VSS sky130_fd_pr__res_high_po_2p85 l=13
X8 VDD OUTP VSS sky130_fd_pr__res_high_po_2p85 l=13
X9 INP a_120_340# VSS sky130_fd_pr__res_high_po_0p35 l=15
X10 VB a_120_340# VSS sky130_fd_pr__res_high_po_0p35 l=15
X11 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=7.25
X12 INP VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8
Cw0 OUTN VSS 1.2e-15
Cw1 a_120_340# VSS 2.1e-16
Cw2 INP a_120_340# 3.4e-17
.ends spread_pair
