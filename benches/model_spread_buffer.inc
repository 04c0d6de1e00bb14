* SUPPLY, REFERENCE, ENABLE
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
xbias vdd 0 iref en vb_trk vb_lat nb_buf nb_c2c vcm saldiv_bias

* VCO THROUGH 100 OHM DIFFERENTIAL
* vin is the open-circuit differential peak-to-peak voltage
vcm_vco vco_cm 0 0.9
vvco_p vco_p vco_cm sin(0 {vin / 4} {fin})
vvco_n vco_cm vco_n sin(0 {vin / 4} {fin})
rsource_p vco_p vinp 50
rsource_n vco_n vinn 50

xbuffer vdd 0 vinp vinn vcm nb_buf vb_trk vb_lat cktm cklm ckts ckls saldiv_buffer
cw_vb_trk vb_trk 0 8f
cw_vb_lat vb_lat 0 8f
cw_nb_buf nb_buf 0 4f
cw_vcm vcm 0 4f
* CORE TAILS
* sized and fingered as the core's tails, with their drains held, as in the buffer bench
vtail tail_drain 0 {tail_drain}
xtail_trk_m tail_drain cktm 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=16 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
xtail_trk_s tail_drain ckts 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=16 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
xtail_lat_m tail_drain cklm 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xtail_lat_s tail_drain ckls 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
cw_tail_trk_m cktm 0 5f
cw_tail_trk_s ckts 0 5f
cw_tail_lat_m cklm 0 5f
cw_tail_lat_s ckls 0 5f

* RUNS
* The nominal run, then one run for each step of a threshold or a resistance, each writing the
* tracking and latch clocks at the tail gates, differential, to its own file. saldiv.spread writes
* the control block after this deck, because the buffer's devices are named differently in its
* schematic and in its extraction.
.csparam stop_s = {tstop}
.csparam vth_step_v = {vth_step}
.csparam res_step = {res_step}
