* saldiv_buffer testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_buffer.spice

.param vdd=1.8
.param vin=0.6
.param fin=4.96e9
.csparam fin={fin}

* SUPPLIES AND ENABLE
vvdd vdd 0 {vdd}
vaux aux 0 {vdd}
ven en 0 dc {vdd} pulse(0 {vdd} 0.5n 50p 50p 1 2)
xenp enb en aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn enb en 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS LINES
ibuf 0 nb_buf 60u
itrk 0 vb_trk 60u
ilat 0 vb_lat 60u
xdbuf nb_buf nb_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtrk vb_trk vb_trk 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlat vb_lat vb_lat 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffbuf nb_buf enb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xofftrk vb_trk enb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xofflat vb_lat enb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCM comes from the IREF leg and stays up while EN is low
vcmref vcmref 0 1.1
rvcm vcmref vcm 20k

* VCO, 50 ohm each side
vcmvco cmvco 0 0.9
vsrcp srcp cmvco dc 0 ac 0.5 sin(0 {vin/4} {fin})
vsrcn srcn cmvco dc 0 ac 0.5 180 sin(0 {-vin/4} {fin})
rsrcp srcp vinp 50
rsrcn srcn vinn 50

x1 vdd 0 vinp vinn vcm nb_buf vb_trk vb_lat cktm cklm ckts ckls saldiv_buffer

* LATCH TAIL STAND-INS
vtail tdrain 0 0.6
xtm tdrain cktm 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xts tdrain ckts 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xlm tdrain cklm 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=18 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
xls tdrain ckls 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=18 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
cwtm cktm 0 5f
cwts ckts 0 5f
cwlm cklm 0 5f
cwls ckls 0 5f

.control
set num_threads=1
set rndseed=1
save v(vdd) v(cktm) v(cklm) v(x1.clk) v(x1.clkb) v(vinp) v(vinn) vvdd#branch

* SMALL-SIGNAL GAIN AT FIN
op
if v(x1.clk) > v(vdd) - 0.1
  echo error: buffer pair is off at the operating point
  quit 1
end
ac lin 1 $&fin $&fin
let gain = mag(v(x1.clk) - v(x1.clkb)) / mag(v(vinp) - v(vinn))
set gain_text = "$&gain"

* STEADY STATE AFTER ENABLE
let tstop = 9e-9 + 21 / fin
tran 1p $&tstop 0 1p
let tstart = 9e-9
let tend = tstart + 20 / fin
let vd = v(x1.clk) - v(x1.clkb)
let fail = 0

let trkmax = -99
let trkmin = 99
let latmax = -99
let latmin = 99
let iavg = 1
meas tran trkmax max v(cktm) from=$&tstart to=$&tend
meas tran trkmin min v(cktm) from=$&tstart to=$&tend
meas tran latmax max v(cklm) from=$&tstart to=$&tend
meas tran latmin min v(cklm) from=$&tstart to=$&tend
meas tran iavg avg vvdd#branch from=$&tstart to=$&tend
if trkmax = -99 | trkmin = 99 | latmax = -99 | latmin = 99 | iavg = 1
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

* no clock, or crossings off the input period
let vdmax = -99
let vdmin = 99
meas tran vdmax max vd from=$&tstart to=$&tend
meas tran vdmin min vd from=$&tstart to=$&tend
if vdmax - vdmin < 0.1 | abs(period * fin / 10 - 1) > 0.01
  let fail = 1
end

if fail = 1
  echo error: a measurement failed
  quit 1
end

let amp_trk = (trkmax - trkmin) / 2 * 1000
let amp_lat = (latmax - latmin) / 2 * 1000
let duty = high / period * 100
let idd = -iavg * 1000
echo "amp_trk_mv = $&amp_trk"
echo "amp_lat_mv = $&amp_lat"
echo "gain = $gain_text"
echo "duty_pct = $&duty"
echo "idd_ma = $&idd"
quit 0
.endc

.end
