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
* The nominal run, then one run for each step of a threshold or a resistance. Each run writes the
* differential output to its own file, read by saldiv.spread.
.csparam stop_s = {tstop}
.csparam vth_step_v = {vth_step}
.csparam res_step = {res_step}
.control
set num_threads=1
set wr_singlescale

* NOMINAL
tran 1p $&stop_s 0 1p
let output = v(loip) - v(loin)
wrdata nominal.txt output
destroy all

* LOP SIDE AND SHARED DEVICES
* The LON side mirrors the LOP side, which gives the mean delay the same change.
foreach name mt mtx mn1p mep mndp
  let value = @m.xc2c.x{$name}.msky130_fd_pr__nfet_01v8[delvto]
  set saved = "$&value"
  let value = value + vth_step_v
  alter @m.xc2c.x{$name}.msky130_fd_pr__nfet_01v8[delvto] = $&value
  tran 1p $&stop_s 0 1p
  let output = v(loip) - v(loin)
  wrdata vth_{$name}.txt output
  destroy all
  alter @m.xc2c.x{$name}.msky130_fd_pr__nfet_01v8[delvto] = $saved
end
foreach name mh mp1p mpdp
  let value = @m.xc2c.x{$name}.msky130_fd_pr__pfet_01v8[delvto]
  set saved = "$&value"
  let value = value + vth_step_v
  alter @m.xc2c.x{$name}.msky130_fd_pr__pfet_01v8[delvto] = $&value
  tran 1p $&stop_s 0 1p
  let output = v(loip) - v(loin)
  wrdata vth_{$name}.txt output
  destroy all
  alter @m.xc2c.x{$name}.msky130_fd_pr__pfet_01v8[delvto] = $saved
end

* INPUT PAIR, CROSS PAIR AND LOADS, BOTH DEVICES TOGETHER
* One device alone unbalances DN against DP at the operating point, and the coupling capacitors
* then take several nanoseconds to block it. Both devices of a pair are moved together instead,
* and each carries half of the change, because the mirror gives both the same.
foreach name m mx
  let first = @m.xc2c.x{$name}1.msky130_fd_pr__nfet_01v8[delvto]
  let second = @m.xc2c.x{$name}2.msky130_fd_pr__nfet_01v8[delvto]
  set saved_first = "$&first"
  set saved_second = "$&second"
  let first = first + vth_step_v
  let second = second + vth_step_v
  alter @m.xc2c.x{$name}1.msky130_fd_pr__nfet_01v8[delvto] = $&first
  alter @m.xc2c.x{$name}2.msky130_fd_pr__nfet_01v8[delvto] = $&second
  tran 1p $&stop_s 0 1p
  let output = v(loip) - v(loin)
  wrdata vth_{$name}1_{$name}2.txt output
  destroy all
  alter @m.xc2c.x{$name}1.msky130_fd_pr__nfet_01v8[delvto] = $saved_first
  alter @m.xc2c.x{$name}2.msky130_fd_pr__nfet_01v8[delvto] = $saved_second
end

* RESISTORS
* The body is moved by res_step of the whole resistance, head included, and both parts are
* written out for the kit's mismatch of each.
foreach name rl1 rl2 rfp rfn
  let body = @r.xc2c.x{$name}.rbody[resistance]
  let head = @r.xc2c.x{$name}.rhead[resistance]
  echo "$name $&body $&head" >> resistors.txt
end
foreach name rfp
  let body = @r.xc2c.x{$name}.rbody[resistance]
  let head = @r.xc2c.x{$name}.rhead[resistance]
  set saved = "$&body"
  let body = body + res_step * (body + head)
  alter @r.xc2c.x{$name}.rbody[resistance] = $&body
  tran 1p $&stop_s 0 1p
  let output = v(loip) - v(loin)
  wrdata res_{$name}.txt output
  destroy all
  alter @r.xc2c.x{$name}.rbody[resistance] = $saved
end
foreach name rl
  let first = @r.xc2c.x{$name}1.rbody[resistance]
  let second = @r.xc2c.x{$name}2.rbody[resistance]
  let first_head = @r.xc2c.x{$name}1.rhead[resistance]
  let second_head = @r.xc2c.x{$name}2.rhead[resistance]
  set saved_first = "$&first"
  set saved_second = "$&second"
  let first = first + res_step * (first + first_head)
  let second = second + res_step * (second + second_head)
  alter @r.xc2c.x{$name}1.rbody[resistance] = $&first
  alter @r.xc2c.x{$name}2.rbody[resistance] = $&second
  tran 1p $&stop_s 0 1p
  let output = v(loip) - v(loin)
  wrdata res_{$name}1_{$name}2.txt output
  destroy all
  alter @r.xc2c.x{$name}1.rbody[resistance] = $saved_first
  alter @r.xc2c.x{$name}2.rbody[resistance] = $saved_second
end
.endc
