* saldiv supply pushing bench, two dividers on one VCO at two supplies
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_bias.spice
.include ../build/netlist/saldiv_buffer.spice
.include ../build/netlist/saldiv_core.spice
.include ../build/netlist/saldiv_c2c.spice
.include ../spice/saldiv.spice

* The second supply sits 50 mV above the corner's, or below it at the top of the range, so both
* stay within 1.62 to 1.98 V.
.param vdd=1.8 vin=0.6 fin=4.96e9 tstop=10n
.param vdd_step={vdd + 0.05 > 1.98 ? -0.05 : 0.05}

* VCO
* one source for both dividers, so its zero crossings are the common time reference
vcm_vco vco_cm 0 0.9
vvco_p vco_p vco_cm sin(0 {vin / 4} {fin})
vvco_n vco_cm vco_n sin(0 {vin / 4} {fin})

* DIVIDER AT THE CORNER'S SUPPLY
* EN is high from the operating point, so the bias lines start settled and the divider locks
* within a few ns of the start
vdd_a vdd_a 0 {vdd}
vref_a ref_a 0 {vdd}
iref_a ref_a iref_a 10u
rsource_pa vco_p vinp_a 50
rsource_na vco_n vinn_a 50
xdut_a vdd_a 0 iref_a vdd_a vinp_a vinn_a loip_a loin_a loqp_a loqn_a saldiv
inoise_a xdut_a.ip xdut_a.in dc 0 trrandom(2 10p 0 1u 0)

* DIVIDER AT THE STEPPED SUPPLY
vdd_b vdd_b 0 {vdd + vdd_step}
vref_b ref_b 0 {vdd + vdd_step}
iref_b ref_b iref_b 10u
rsource_pb vco_p vinp_b 50
rsource_nb vco_n vinn_b 50
xdut_b vdd_b 0 iref_b vdd_b vinp_b vinn_b loip_b loin_b loqp_b loqn_b saldiv
inoise_b xdut_b.ip xdut_b.in dc 0 trrandom(2 10p 0 1u 0)

* MIXER SWITCH QUADS
vmix mix 0 0.6
xmia1 mix loip_a mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmia2 mix loin_a mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmia3 mix loin_a mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmia4 mix loip_a mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa1 mix loqp_a mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa2 mix loqn_a mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa3 mix loqn_a mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa4 mix loqp_a mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmib1 mix loip_b mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmib2 mix loin_b mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmib3 mix loin_b mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmib4 mix loip_b mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb1 mix loqp_b mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb2 mix loqn_b mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb3 mix loqn_b mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb4 mix loqp_b mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RUN
* pushing.txt and supplies.txt are read by saldiv.pushing
.csparam fin_hz={fin}
.csparam stop_s={tstop}
.csparam vdd_a_v={vdd}
.csparam vdd_b_v={vdd + vdd_step}
.control
set num_threads=1
save v(vco_p) v(vco_n) v(loip_a) v(loin_a) v(loip_b) v(loin_b)
tran 1p $&stop_s
let vco = v(vco_p) - v(vco_n)
let lo_i_a = v(loip_a) - v(loin_a)
let lo_i_b = v(loip_b) - v(loin_b)
set wr_singlescale
set wr_vecnames
wrdata pushing.txt vco lo_i_a lo_i_b
echo "$&fin_hz $&vdd_a_v $&vdd_b_v" > supplies.txt
.endc
.end
