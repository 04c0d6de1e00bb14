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

* LATCH OUTPUTS HELD
* at their common mode, so both tails conduct at their bias level and the pairs are balanced
vhold hold 0 {vdd - 0.15}
rhold_ip hold xdut.ip 1m
rhold_in hold xdut.in 1m
rhold_qp hold xdut.qp 1m
rhold_qn hold xdut.qn 1m

* PROBES
* Each probe is a 0 V source behind 1 F, so it leaves the operating point alone. Its AC magnitude
* set to 1 drives the node, and its capacitor set to 1 F shorts the node for AC and senses the current.
vp_clk p_clk 0 dc 0 ac 0
cp_clk p_clk xdut.xbuffer.clk 1e-21
vp_clkb p_clkb 0 dc 0 ac 0
cp_clkb p_clkb xdut.xbuffer.clkb 1e-21
vp_cktm p_cktm 0 dc 0 ac 0
cp_cktm p_cktm xdut.cktm 1e-21
vp_ckls p_ckls 0 dc 0 ac 0
cp_ckls p_ckls xdut.ckls 1e-21
vp_cklm p_cklm 0 dc 0 ac 0
cp_cklm p_cklm xdut.cklm 1e-21
vp_ckts p_ckts 0 dc 0 ac 0
cp_ckts p_ckts xdut.ckts 1e-21
vp_str p_str 0 dc 0 ac 0
cp_str p_str xdut.xcore.xmaster_tail_trk 1e-21
vp_slat p_slat 0 dc 0 ac 0
cp_slat p_slat xdut.xcore.xmaster_tail_lat 1e-21

.control
set num_threads=1
set wr_singlescale
op
let supply = v(vdd)
let level_trk = v(xdut.cktm)
let level_lat = v(xdut.cklm)
let source_trk = v(xdut.xcore.xmaster_tail_trk)
let source_lat = v(xdut.xcore.xmaster_tail_lat)
echo "supply $&supply" > levels.txt
echo "level_trk $&level_trk" >> levels.txt
echo "level_lat $&level_lat" >> levels.txt
echo "source_trk $&source_trk" >> levels.txt
echo "source_lat $&source_lat" >> levels.txt

* Every file holds frequency, then the real and imaginary parts of the current that each listed
* probe delivers into its node, per volt on the driven node.

* BUFFER OUTPUTS
* CLK driven, the two gates that it feeds shorted
alter @vp_clk[acmag] = 1
alter cp_clk = 1
alter cp_cktm = 1
alter cp_ckls = 1
ac dec 10 1e9 2e10
let y_drive = -i(vp_clk)
let y_trk = -i(vp_cktm)
let y_lat = -i(vp_ckls)
let dr = real(y_drive)
let di = imag(y_drive)
let tr = real(y_trk)
let ti = imag(y_trk)
let lr = real(y_lat)
let li = imag(y_lat)
wrdata buffer_clk.txt dr di tr ti lr li
alter @vp_clk[acmag] = 0
alter cp_clk = 1e-21
alter cp_cktm = 1e-21
alter cp_ckls = 1e-21

* CLKB driven, the two gates that it feeds shorted
alter @vp_clkb[acmag] = 1
alter cp_clkb = 1
alter cp_ckts = 1
alter cp_cklm = 1
ac dec 10 1e9 2e10
let y_drive = -i(vp_clkb)
let y_trk = -i(vp_ckts)
let y_lat = -i(vp_cklm)
let dr = real(y_drive)
let di = imag(y_drive)
let tr = real(y_trk)
let ti = imag(y_trk)
let lr = real(y_lat)
let li = imag(y_lat)
wrdata buffer_clkb.txt dr di tr ti lr li
alter @vp_clkb[acmag] = 0
alter cp_clkb = 1e-21
alter cp_ckts = 1e-21
alter cp_cklm = 1e-21

* TRACKING TAIL GATE
* CKTM driven, its buffer output and its tail's drain shorted
alter @vp_cktm[acmag] = 1
alter cp_cktm = 1
alter cp_clk = 1
alter cp_str = 1
ac dec 10 1e9 2e10
let y_drive = -i(vp_cktm)
let y_drain = -i(vp_str)
let dr = real(y_drive)
let di = imag(y_drive)
let sr = real(y_drain)
let si = imag(y_drain)
wrdata gate_trk.txt dr di sr si
alter @vp_cktm[acmag] = 0
alter cp_clk = 1e-21
alter cp_str = 1e-21

* TRACKING PAIR'S COMMON SOURCE
* driven, its tail's gate shorted. The gate's current here gives the drain's kick on the gate, which
* in saturation is far smaller than the drain's response to the gate, so the two are taken apart.
alter @vp_str[acmag] = 1
alter cp_str = 1
ac dec 10 1e9 2e10
let y_drive = -i(vp_str)
let y_gate = -i(vp_cktm)
let dr = real(y_drive)
let di = imag(y_drive)
let gr = real(y_gate)
let gi = imag(y_gate)
wrdata source_trk.txt dr di gr gi
alter @vp_str[acmag] = 0
alter cp_str = 1e-21
alter cp_cktm = 1e-21

* LATCH TAIL GATE
alter @vp_cklm[acmag] = 1
alter cp_cklm = 1
alter cp_clkb = 1
alter cp_slat = 1
ac dec 10 1e9 2e10
let y_drive = -i(vp_cklm)
let y_drain = -i(vp_slat)
let dr = real(y_drive)
let di = imag(y_drive)
let sr = real(y_drain)
let si = imag(y_drain)
wrdata gate_lat.txt dr di sr si
alter @vp_cklm[acmag] = 0
alter cp_clkb = 1e-21
alter cp_slat = 1e-21

* LATCH PAIR'S COMMON SOURCE
alter @vp_slat[acmag] = 1
alter cp_slat = 1
ac dec 10 1e9 2e10
let y_drive = -i(vp_slat)
let y_gate = -i(vp_cklm)
let dr = real(y_drive)
let di = imag(y_drive)
let gr = real(y_gate)
let gi = imag(y_gate)
wrdata source_lat.txt dr di gr gi
.endc
