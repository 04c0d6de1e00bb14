* saldiv band bench, 300 mVpp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_bias.spice
.include ../build/netlist/saldiv_buffer.spice
.include ../build/netlist/saldiv_core.spice
.include ../build/netlist/saldiv_c2c.spice
.include ../spice/saldiv.spice

* the band rows judge the ratio of a locked divider, and 300 mVpp settles within about 7 ns
.param vdd=1.8 vin=0.3 fin=4.96e9 ten=2n tstop=14n
.include saldiv_bench.inc
.end
