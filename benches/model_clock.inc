* SUPPLY, REFERENCE, ENABLE
* EN is high from the start, so every run begins at the enabled operating point
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}

* VCO THROUGH 100 OHM DIFFERENTIAL
* vin is the open-circuit differential peak-to-peak voltage, and an AC magnitude of 0.25 a side is 1 Vpp
vcm_vco vco_cm 0 0.9
vvco_p vco_p vco_cm dc 0 ac 0.25 sin(0 {vin / 4} {fin})
vvco_n vco_cm vco_n dc 0 ac 0.25 sin(0 {vin / 4} {fin})
rsource_p vco_p vinp 50
rsource_n vco_n vinn 50

xdut vdd 0 iref en vinp vinn loip loin loqp loqn saldiv
.include mixer_load.inc

* LATCH OUTPUTS HELD
* Held at their common mode, so the tail gates carry the buffer's drive alone. A running core
* kicks its tail gates by tens of mV at twice its own output frequency, which no window of a
* few nanoseconds can part from the drive.
vhold hold 0 {vdd - 0.15}
rhold_ip hold xdut.ip 1m
rhold_in hold xdut.in 1m
rhold_qp hold xdut.qp 1m
rhold_qn hold xdut.qn 1m

* a 10 uA, 50 ps kick across the master outputs starts the free run, and does nothing while they are held
ikick xdut.ip xdut.in dc 0 pulse(0 10u 10p 10p 10p 50p)

.control
set num_threads=1
save v(xdut.cktm) v(xdut.cklm) v(xdut.ckts) v(xdut.ckls)

* SMALL SIGNAL, PER VPP OF DRIVE
op
ac dec 20 1e9 2e10
let trk = mag(v(xdut.cktm))
let lat = mag(v(xdut.cklm))
wrdata clock_ac.txt trk lat

* LARGE SIGNAL AT FIN
* the tail gates over the second nanosecond of each run, with the drive as a column
set wr_singlescale
set appendwrite
foreach drive 0.02 0.05 0.1 0.2 0.4 0.8 1.2
  alterparam vin = $drive
  reset
  tran 1p 2n 1n 1p
  let gate_trk = v(xdut.cktm)
  let gate_lat = v(xdut.cklm)
  let drive_v = 0 * time + $drive
  wrdata clock_tran.txt gate_trk gate_lat drive_v
  destroy all
end
unset appendwrite

* FREE RUN
* no drive and the latch outputs let go, so the divider runs at its own frequency with the buffer
* and its kick on the tail gates in place
* reset reads the netlist again, so the holds are let go after it
alterparam vin = 0
reset
alter rhold_ip = 1e12
alter rhold_in = 1e12
alter rhold_qp = 1e12
alter rhold_qn = 1e12
tran 1p 8n 0 1p
let master = v(xdut.ip) - v(xdut.in)
wrdata free_run.txt master
.endc
