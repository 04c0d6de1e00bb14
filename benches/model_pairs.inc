* SUPPLY, REFERENCE, ENABLE
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}

* VCO PORT AT REST
vcm_vco vco_cm 0 0.9
rsource_p vco_cm vinp 50
rsource_n vco_cm vinn 50

xdut vdd 0 iref en vinp vinn loip loin loqp loqn saldiv
.include mixer_load.inc

* TAIL GATES
* held by sources, so the buffer's coupling caps and bias resistors stay as load only
vgtm xdut.cktm 0 0
vglm xdut.cklm 0 0
vgts xdut.ckts 0 0
vgls xdut.ckls 0 0

* MASTER INPUTS
* the master's DP and DN are the slave outputs QN and QP, whose tails are off here
vdi di 0 dc 0 ac 1
vcm_in cm_in 0 {vdd - 0.15}
edp xdut.qn cm_in di 0 0.5
edn xdut.qp cm_in di 0 -0.5

* MASTER OUTPUTS
* held at their common mode for the DC sweeps and let go for the AC run
vdo do 0 0
vcm_out cm_out 0 {vdd - 0.15}
eop hold_p cm_out do 0 0.5
eon hold_n cm_out do 0 -0.5
vsense_p hold_p sense_p 0
vsense_n hold_n sense_n 0
rhold_p sense_p xdut.ip 1m
rhold_n sense_n xdut.in 1m

* the tracking tail's gate level for the AC run comes from the clock fit
.csparam gate_trk={vb_trk}

.control
set num_threads=1
set wr_singlescale
set appendwrite

* TRACKING PAIR
* the pair's inputs and common source are written too, for its devices' own current against gate-source voltage
* outputs held at the common mode, input swept, tail gate stepped
foreach gate 0 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.9 1.0 1.1 1.2
  alter vgtm dc = $gate
  dc vdi -0.4 0.4 0.02
  let sweep = v(di)
  let gate_v = 0 * sweep + $gate
  let into_p = i(vsense_p)
  let into_n = i(vsense_n)
  wrdata tracking.txt sweep gate_v into_p into_n
  let in_p = v(xdut.qn)
  let in_n = v(xdut.qp)
  let source = v(xdut.xcore.xmaster_tail_trk)
  wrdata tracking_source.txt sweep gate_v in_p in_n source
end
alter vgtm dc = 0

* LATCH PAIR
* outputs swept about their common mode, latch-tail gate stepped
foreach gate 0 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.9 1.0 1.1 1.2
  alter vglm dc = $gate
  dc vdo -0.4 0.4 0.02
  let sweep = v(do)
  let gate_v = 0 * sweep + $gate
  let into_p = i(vsense_p)
  let into_n = i(vsense_n)
  wrdata latching.txt sweep gate_v into_p into_n
  let in_p = v(xdut.ip)
  let in_n = v(xdut.in)
  let source = v(xdut.xcore.xmaster_tail_lat)
  wrdata latching_source.txt sweep gate_v in_p in_n source
end
alter vglm dc = 0

* TRACKING TIME CONSTANT
* outputs free, tracking tail at the clock's mean level, latch tail off
alter rhold_p = 1e12
alter rhold_n = 1e12
alter vgtm dc = $&gate_trk
ac dec 20 1e7 2e11
let gain_db = db(v(xdut.ip) - v(xdut.in))
let gain_deg = 180 / pi * cph(v(xdut.ip) - v(xdut.in))
wrdata tracking_ac.txt gain_db gain_deg
.endc
