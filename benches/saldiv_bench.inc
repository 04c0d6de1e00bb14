* SUPPLY, REFERENCE, ENABLE
vdd vdd 0 {vdd}
* the reference has its own supply, so the VDD pin's current is the divider's alone
vref_supply vdd_ref 0 {vdd}
iref vdd_ref iref 10u
ven en 0 pwl(0 0 {ten} 0 {ten + 50p} {vdd})

* VCO THROUGH 100 OHM DIFFERENTIAL
* vin is the open-circuit differential peak-to-peak voltage
vcm_vco vco_cm 0 0.9
vvco_p vco_p vco_cm sin(0 {vin / 4} {fin})
vvco_n vco_cm vco_n sin(0 {vin / 4} {fin})
rsource_p vco_p vinp 50
rsource_n vco_n vinn 50

xdut vdd 0 iref en vinp vinn loip loin loqp loqn saldiv

.include mixer_load.inc

* NOISE AT THE MASTER OUTPUTS
* ngspice devices are silent in transient, so EN would leave the core at its balanced point.
* 1 uA rms in 10 ps steps gives about 0.3 mV rms on a 40 fF, 690 ohm output node, its kT/C level.
inoise xdut.ip xdut.in dc 0 trrandom(2 10p 0 1u 0)

* RUN
* lo.txt, lines.txt, stimulus.txt and vdd.txt are read by saldiv.measure
.csparam fin_hz={fin}
.csparam enable_s={ten}
.csparam stop_s={tstop}
.csparam vdd_v={vdd}
.control
set num_threads=1
save v(loip) v(loin) v(loqp) v(loqn) i(vdd)
tran 1p $&stop_s
let lo_i = v(loip) - v(loin)
let lo_q = v(loqp) - v(loqn)
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata lo.txt lo_i lo_q supply
wrdata lines.txt v(loip) v(loin) v(loqp) v(loqn)
echo "$&fin_hz $&enable_s" > stimulus.txt
echo "$&vdd_v" > vdd.txt
.endc
