* saldiv band bench, 300 mVpp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_bias.spice
.include ../build/netlist/saldiv_buffer.spice
.include ../build/netlist/saldiv_core.spice
.include ../build/netlist/saldiv_c2c.spice
.include ../spice/saldiv.spice

* the phase relaxes slowest at ss 1.62 V 85 C, where the ratio over the last 16 output cycles reaches 1.999 at about 17.3 ns
.param vdd=1.8 vin=0.3 fin=4.96e9 ten=2n tstop=18n
.include saldiv_bench.inc
.end
