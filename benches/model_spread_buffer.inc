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
* The nominal run, then one run for each device with its threshold or its resistance moved by one
* step. Each run writes the tracking and latch clocks at the tail gates, differential, to its own
* file, read by saldiv.spread.
.csparam stop_s = {tstop}
.csparam vth_step_v = {vth_step}
.csparam res_step = {res_step}
.control
set num_threads=1
set wr_singlescale

* NOMINAL
tran 1p $&stop_s 0 1p
let track = v(cktm) - v(ckts)
let latch = v(ckls) - v(cklm)
wrdata nominal.txt track latch
destroy all

* NMOS
foreach name m1 m4
  let value = @m.xbuffer.x{$name}.msky130_fd_pr__nfet_01v8[delvto]
  set saved = "$&value"
  let value = value + vth_step_v
  alter @m.xbuffer.x{$name}.msky130_fd_pr__nfet_01v8[delvto] = $&value
  tran 1p $&stop_s 0 1p
  let track = v(cktm) - v(ckts)
  let latch = v(ckls) - v(cklm)
  wrdata vth_{$name}.txt track latch
  destroy all
  alter @m.xbuffer.x{$name}.msky130_fd_pr__nfet_01v8[delvto] = $saved
end

* RESISTORS
* The body is moved by res_step of the whole resistance, head included, and both parts of each
* resistor are written out for the kit's mismatch of each.
foreach name r1 r2 r11 r12
  let body = @r.xbuffer.x{$name}.rbody[resistance]
  let head = @r.xbuffer.x{$name}.rhead[resistance]
  echo "$name $&body $&head" >> resistors.txt
end
foreach name r1 r11
  let body = @r.xbuffer.x{$name}.rbody[resistance]
  let head = @r.xbuffer.x{$name}.rhead[resistance]
  set saved = "$&body"
  let body = body + res_step * (body + head)
  alter @r.xbuffer.x{$name}.rbody[resistance] = $&body
  tran 1p $&stop_s 0 1p
  let track = v(cktm) - v(ckts)
  let latch = v(ckls) - v(cklm)
  wrdata res_{$name}.txt track latch
  destroy all
  alter @r.xbuffer.x{$name}.rbody[resistance] = $saved
end
.endc
