* saldiv_buffer testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_bias.spice
.include ../build/netlist/saldiv_buffer.spice

.param vdd=1.8
.param vin=0.6
.param fin=4.96e9
.csparam fin={fin}

* latch tail stand-ins, sized as the core's tails
.param ltail=0.25
.param wtrk=16 nftrk=8
.param wlat=14 nflat=7

* buffer tail replicas, which must follow M3 and M6 of saldiv_buffer
.param lrep=0.25
.param win=34 nfin=17
.param wlim=62 nflim=31

* SUPPLIES AND BIAS
* VCM and the lines come from saldiv_bias, because the tail headroom follows VCM across the corners.
* EN is high from the start. The input time constant is about 35 ns, so every figure is taken
* from the enabled operating point rather than after an enable step.
vvdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}       $ apart, so idd_ma is the buffer's own
ven en 0 {vdd}
iref vdd_bias iref 10u
xbias vdd_bias 0 iref en vb_trk vb_lat nb_buf nb_c2c vcm saldiv_bias

* VCO, 50 ohm each side
vcmvco cmvco 0 0.9
vsrcp srcp cmvco dc 0 ac 0.5 sin(0 {vin/4} {fin})
vsrcn srcn cmvco dc 0 ac 0.5 180 sin(0 {-vin/4} {fin})
rsrcp srcp vinp 50
rsrcn srcn vinn 50

x1 vdd 0 vinp vinn vcm nb_buf vb_trk vb_lat cktm cklm ckts ckls saldiv_buffer

* LATCH TAIL STAND-INS
vtail tdrain 0 0.6
xtm tdrain cktm 0 0 sky130_fd_pr__nfet_01v8 L={ltail} W={wtrk} nf={nftrk}
+ ad={0.29*wtrk*(nftrk+1)/(2*nftrk)} as={0.29*wtrk*(nftrk+1)/(2*nftrk)}
+ pd={(nftrk+1)*(wtrk/nftrk+0.29)} ps={(nftrk+1)*(wtrk/nftrk+0.29)}
xts tdrain ckts 0 0 sky130_fd_pr__nfet_01v8 L={ltail} W={wtrk} nf={nftrk}
+ ad={0.29*wtrk*(nftrk+1)/(2*nftrk)} as={0.29*wtrk*(nftrk+1)/(2*nftrk)}
+ pd={(nftrk+1)*(wtrk/nftrk+0.29)} ps={(nftrk+1)*(wtrk/nftrk+0.29)}
xlm tdrain cklm 0 0 sky130_fd_pr__nfet_01v8 L={ltail} W={wlat} nf={nflat}
+ ad={0.29*wlat*(nflat+1)/(2*nflat)} as={0.29*wlat*(nflat+1)/(2*nflat)}
+ pd={(nflat+1)*(wlat/nflat+0.29)} ps={(nflat+1)*(wlat/nflat+0.29)}
xls tdrain ckls 0 0 sky130_fd_pr__nfet_01v8 L={ltail} W={wlat} nf={nflat}
+ ad={0.29*wlat*(nflat+1)/(2*nflat)} as={0.29*wlat*(nflat+1)/(2*nflat)}
+ pd={(nflat+1)*(wlat/nflat+0.29)} ps={(nflat+1)*(wlat/nflat+0.29)}
cwtm cktm 0 5f
cwts ckts 0 5f
cwlm cklm 0 5f
cwls ckls 0 5f

* TAIL REPLICAS
* The extracted buffer has no device names to probe, so each of its tails is copied outside it
* by a device of the same size whose gate and drain follow the buffer's nets.
egate_in gate_in 0 nb_buf 0 1
edrain_in drain_in 0 x1.tail_in 0 1
xrep_in drain_in gate_in 0 0 sky130_fd_pr__nfet_01v8 L={lrep} W={win} nf={nfin}
+ ad={0.29*win/nfin*floor(nfin/2)} as={0.29*win/nfin*(floor(nfin/2)+1)}
+ pd={2*(win/nfin+0.29)*floor(nfin/2)} ps={2*(win/nfin+0.29)*(floor(nfin/2)+1)}
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
egate_lim gate_lim 0 nb_buf 0 1
edrain_lim drain_lim 0 x1.tail_lim 0 1
xrep_lim drain_lim gate_lim 0 0 sky130_fd_pr__nfet_01v8 L={lrep} W={wlim} nf={nflim}
+ ad={0.29*wlim/nflim*floor(nflim/2)} as={0.29*wlim/nflim*(floor(nflim/2)+1)}
+ pd={2*(wlim/nflim+0.29)*floor(nflim/2)} ps={2*(wlim/nflim+0.29)*(floor(nflim/2)+1)}
+ nrd=0 nrs=0 sa=0 sb=0 sd=0

.control
set num_threads=1
set rndseed=1
save v(vdd) v(cktm) v(cklm) v(ckts) v(ckls) v(x1.clk) v(x1.clkb) v(x1.tail_in) v(x1.tail_lim)
save v(vinp) v(vinn) vvdd#branch vsrcp#branch vsrcn#branch
save @m.xrep_in.msky130_fd_pr__nfet_01v8[vdsat] @m.xrep_lim.msky130_fd_pr__nfet_01v8[vdsat]

* SMALL SIGNAL AT FIN
op
if v(x1.clk) > v(vdd) - 0.1
  echo error: limiting pair is off at the operating point
  quit 1
end
ac lin 1 $&fin $&fin
let vdiff = v(vinp) - v(vinn)
* gain to the limiting pair's outputs, which drive the tail-gate MIMs
let gain = mag(v(x1.clk) - v(x1.clkb)) / mag(vdiff)
* differential input admittance at the pins
let yin = (i(vsrcn) - i(vsrcp)) / 2 / vdiff
let rin = 1 / real(yin) / 1000
let cin = imag(yin) / (2 * pi * fin) * 1e15
set gain_text = "$&gain"
set rin_text = "$&rin"
set cin_text = "$&cin"

* STEADY STATE
let tstop = 3e-9 + 21 / fin
tran 1p $&tstop 0 1p
let tstart = 3e-9
let tend = tstart + 20 / fin
let vd = v(x1.clk) - v(x1.clkb)
let margin1 = v(x1.tail_in) - @m.xrep_in.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = v(x1.tail_lim) - @m.xrep_lim.msky130_fd_pr__nfet_01v8[vdsat]
let fail = 0

let margin1min = 99
let margin2min = 99
let iavg = 1
meas tran margin1min min margin1 from=$&tstart to=$&tend
meas tran margin2min min margin2 from=$&tstart to=$&tend
meas tran iavg avg vvdd#branch from=$&tstart to=$&tend
if margin1min = 99 | margin2min = 99 | iavg = 1
  let fail = 1
end

* FUNDAMENTAL ON THE TAIL GATES
* quadrature integrals over the 20 whole input cycles of the window
let phase = 2 * pi * fin * time
let sine = sin(phase)
let cosine = cos(phase)
let trkm_s = v(cktm) * sine
let trkm_c = v(cktm) * cosine
let latm_s = v(cklm) * sine
let latm_c = v(cklm) * cosine
let trks_s = v(ckts) * sine
let trks_c = v(ckts) * cosine
let lats_s = v(ckls) * sine
let lats_c = v(ckls) * cosine
let int_trkm_s = 99
let int_trkm_c = 99
let int_latm_s = 99
let int_latm_c = 99
let int_trks_s = 99
let int_trks_c = 99
let int_lats_s = 99
let int_lats_c = 99
meas tran int_trkm_s integ trkm_s from=$&tstart to=$&tend
meas tran int_trkm_c integ trkm_c from=$&tstart to=$&tend
meas tran int_latm_s integ latm_s from=$&tstart to=$&tend
meas tran int_latm_c integ latm_c from=$&tstart to=$&tend
meas tran int_trks_s integ trks_s from=$&tstart to=$&tend
meas tran int_trks_c integ trks_c from=$&tstart to=$&tend
meas tran int_lats_s integ lats_s from=$&tstart to=$&tend
meas tran int_lats_c integ lats_c from=$&tstart to=$&tend
if int_trkm_s = 99 | int_trkm_c = 99 | int_latm_s = 99 | int_latm_c = 99
  let fail = 1
end
if int_trks_s = 99 | int_trks_c = 99 | int_lats_s = 99 | int_lats_c = 99
  let fail = 1
end

* TAIL CLOCKS IN ANTIPHASE
* correlation of each latch's tracking-tail and latch-tail clocks, -1 when they are in antiphase
let trkm_avg = 0
let latm_avg = 0
let trks_avg = 0
let lats_avg = 0
meas tran trkm_avg avg v(cktm) from=$&tstart to=$&tend
meas tran latm_avg avg v(cklm) from=$&tstart to=$&tend
meas tran trks_avg avg v(ckts) from=$&tstart to=$&tend
meas tran lats_avg avg v(ckls) from=$&tstart to=$&tend
let trkm = v(cktm) - trkm_avg
let latm = v(cklm) - latm_avg
let trks = v(ckts) - trks_avg
let lats = v(ckls) - lats_avg
let cross_m = trkm * latm
let cross_s = trks * lats
let power_trkm = trkm * trkm
let power_latm = latm * latm
let power_trks = trks * trks
let power_lats = lats * lats
let cov_m = 99
let cov_s = 99
let var_trkm = 0
let var_latm = 0
let var_trks = 0
let var_lats = 0
meas tran cov_m avg cross_m from=$&tstart to=$&tend
meas tran cov_s avg cross_s from=$&tstart to=$&tend
meas tran var_trkm avg power_trkm from=$&tstart to=$&tend
meas tran var_latm avg power_latm from=$&tstart to=$&tend
meas tran var_trks avg power_trks from=$&tstart to=$&tend
meas tran var_lats avg power_lats from=$&tstart to=$&tend
if cov_m = 99 | cov_s = 99 | var_trkm <= 0 | var_latm <= 0 | var_trks <= 0 | var_lats <= 0
  let fail = 1
end

* duty of CLK above CLKB over ten cycles
let high = 0
let period = 0
let tfrom = tstart
let cycle = 0
while cycle < 10
  let trise = -1
  let tfall = -1
  let tnext = -1
  meas tran trise when vd=0 rise=1 td=$&tfrom
  meas tran tfall when vd=0 fall=1 td=$&trise
  meas tran tnext when vd=0 rise=1 td=$&tfall
  if trise < 0 | tfall < 0 | tnext < 0
    let fail = 1
    break
  end
  let high = high + tfall - trise
  let period = period + tnext - trise
  let tfrom = tfall
  let cycle = cycle + 1
end

* duty of the master's clock as its tail gates see it, past the MIMs
let vg = trkm - latm
let high_gate = 0
let period_gate = 0
let tfrom = tstart
let cycle = 0
while cycle < 10
  let trise = -1
  let tfall = -1
  let tnext = -1
  meas tran trise when vg=0 rise=1 td=$&tfrom
  meas tran tfall when vg=0 fall=1 td=$&trise
  meas tran tnext when vg=0 rise=1 td=$&tfall
  if trise < 0 | tfall < 0 | tnext < 0
    let fail = 1
    break
  end
  let high_gate = high_gate + tfall - trise
  let period_gate = period_gate + tnext - trise
  let tfrom = tfall
  let cycle = cycle + 1
end

* no clock, or crossings off the input period
let vdmax = -99
let vdmin = 99
meas tran vdmax max vd from=$&tstart to=$&tend
meas tran vdmin min vd from=$&tstart to=$&tend
if vdmax - vdmin < 0.1 | abs(period * fin / 10 - 1) > 0.01 | abs(period_gate * fin / 10 - 1) > 0.01
  let fail = 1
end

if fail = 1
  echo error: a measurement failed
  quit 1
end

let window = tend - tstart
let amp_trk = 2 / window * sqrt(int_trkm_s^2 + int_trkm_c^2) * 1000
let amp_lat = 2 / window * sqrt(int_latm_s^2 + int_latm_c^2) * 1000
let amp_trk_slave = 2 / window * sqrt(int_trks_s^2 + int_trks_c^2) * 1000
let amp_lat_slave = 2 / window * sqrt(int_lats_s^2 + int_lats_c^2) * 1000
let headroom = margin1min * 1000
if margin2min < margin1min
  let headroom = margin2min * 1000
end
let corr_master = cov_m / sqrt(var_trkm * var_latm)
let corr_slave = cov_s / sqrt(var_trks * var_lats)
let duty = high / period * 100
let duty_gate = high_gate / period_gate * 100
let idd = -iavg * 1000
echo "amp_trk_mv = $&amp_trk"
echo "amp_lat_mv = $&amp_lat"
echo "amp_trk_slave_mv = $&amp_trk_slave"
echo "amp_lat_slave_mv = $&amp_lat_slave"
echo "gain = $gain_text"
echo "rin_kohm = $rin_text"
echo "cin_ff = $cin_text"
echo "tail_headroom_mv = $&headroom"
echo "clock_corr_master = $&corr_master"
echo "clock_corr_slave = $&corr_slave"
echo "duty_pct = $&duty"
echo "duty_gate_pct = $&duty_gate"
echo "idd_ma = $&idd"
quit 0
.endc

.end
