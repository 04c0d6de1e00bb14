* two fingers of MA, one drawn the other way round, beside a dummy, MB and a MIM
.subckt pair VDD VSS A B OUT
X0 OUT A TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.15
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X2 TAIL A OUT VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.4 as=0.1 ps=1.2
+ w=2 l=0.15
X3 OUT B TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.15
X4 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8
C0 OUT VSS 1.5f
X5 VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=3 l=0.15
.ends
