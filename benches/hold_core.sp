* saldiv latch hold bench, core alone
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_core.spice

.param vdd=1.8 clock=0.1

vdd vdd 0 {vdd}

* BIAS LINES
* the bias block's tail legs: 120 uA into two 2 um by 0.25 um diode fingers
itrk vdd vb_trk 120u
ilat vdd vb_lat 120u
xdtrk vb_trk vb_trk 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdlat vb_lat vb_lat 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.include hold_states.inc
.end
