* SUPPLY, REFERENCE, ENABLE
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
xbias vdd 0 iref en vb_trk vb_lat nb_buf nb_c2c vcm saldiv_bias
cw_nb_c2c nb_c2c 0 10f

* LATCH OUTPUTS
* A limited sine between VDD and VDD - vsw (about the latch's held difference), through the source
* resistance of the converter bench. It starts at its middle, so every coupling capacitor begins the
* run at its mean charge.
bsource_p source_p 0 v = {vdd - vsw / 2} + {vsw / 2} * tanh({sharpness} * sin({2 * pi * fout} * time))
bsource_n source_n 0 v = {vdd - vsw / 2} - {vsw / 2} * tanh({sharpness} * sin({2 * pi * fout} * time))
rsource_p source_p ip {rsource}
rsource_n source_n in {rsource}
cw_ip ip 0 4f
cw_in in 0 4f

xc2c vdd 0 en nb_c2c ip in loip loin saldiv_c2c

* MIXER SWITCH QUAD
vmix mix 0 0.6
xmi1 mix loip mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi2 mix loin mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi3 mix loin mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi4 mix loip mix 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_loip loip 0 10f
cw_loin loin 0 10f

* RUNS
* The nominal run, then one run for each step of a threshold or a resistance, each writing the
* differential output to its own file. saldiv.spread writes the control block after this deck,
* because the converter's devices are named differently in its schematic and in its extraction.
.csparam stop_s = {tstop}
.csparam vth_step_v = {vth_step}
.csparam res_step = {res_step}
