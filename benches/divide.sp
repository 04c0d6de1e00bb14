* saldiv divide bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_bias.spice
.include ../build/netlist/saldiv_buffer.spice
.include ../build/netlist/saldiv_core.spice
.include ../build/netlist/saldiv_c2c.spice
.include ../spice/saldiv.spice

* 26 ns leave the lock test its 16 output cycles after a settle of up to about 14 ns from EN at 2 ns.
* A divider that settles later fails the measurement instead of printing figures.
.param vdd=1.8 vin=0.6 fin=4.96e9 ten=2n tstop=26n
.include saldiv_bench.inc
.end
