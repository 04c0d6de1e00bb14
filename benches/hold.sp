* saldiv latch hold bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_bias.spice
.include ../build/netlist/saldiv_core.spice

.param vdd=1.8 clock=0.1

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vdd vb_trk vb_lat nb_buf nb_c2c vcm saldiv_bias

.include hold_states.inc
.end
