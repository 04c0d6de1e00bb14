.subckt pair VSS A OUT
X0 OUT A TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=half ps=4.2 w=2 l=0.15
.ends
