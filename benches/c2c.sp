* saldiv_c2c testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_c2c.spice

.param vdd=1.8
.param fout=2.48e9 vsw=0.4
.param per={1/fout} edge=40p

* SUPPLIES AND ENABLE
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Ven en 0 pulse(0 {vdd} 2n 20p 20p 1 2)

* BIAS LINE
Ibias aux nb 120u
XD nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Sgnd nb 0 0 en swgnd
.model swgnd sw vt={-vdd/2} vh=0 ron=1 roff=1e12

* LATCH OUTPUTS
Vsp sp 0 pulse({vdd-vsw} {vdd} 0 {edge} {edge} {per/2-edge} {per})
Vsn sn 0 pulse({vdd} {vdd-vsw} 0 {edge} {edge} {per/2-edge} {per})
Rlp sp inp_r 400
Vprobe inp_r inp 0
Rln sn inn 400

X1 vdd 0 en nb inp inn lop lon saldiv_c2c

* MIXER SWITCH GATES
Vmix mix 0 0.6
XGP1 mix lop mix 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XGP2 mix lop mix 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XGN1 mix lon mix 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XGN2 mix lon mix 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cwp lop 0 10f
Cwn lon 0 10f

.control
set num_threads=1
save v(en) v(inp) v(inn) v(lop) v(lon) i(vdd) i(vprobe)
tran 1p 13n

* EDGES FROM 5 NS AFTER ENABLE
let ten = -1
meas tran ten when v(en)=0.9 rise=1
let tstart = ten + 5n
let tr1 = -1
let tr9 = -1
let tin = -1
let tinf = -1
let tout = -1
let toutf = -1
meas tran tr1 when v(lop)=v(lon) rise=1 td=$&tstart
meas tran tr9 when v(lop)=v(lon) rise=9 td=$&tstart
meas tran tin when v(inp)=v(inn) rise=1 td=$&tstart
meas tran tinf when v(inp)=v(inn) fall=1 td=$&tin
meas tran tout when v(lop)=v(lon) rise=1 td=$&tin
meas tran toutf when v(lop)=v(lon) fall=1 td=$&tinf
if ten < 0 or tr1 < 0 or tr9 < 0 or tin < 0 or tinf < 0 or tout < 0 or toutf < 0
  echo "error: outputs do not toggle"
  quit 1
end
let period = (tr9 - tr1)/8

* DUTY OVER EIGHT CYCLES
let high = 0
let k = 1
while k le 8
  let tr = -1
  let tf = -1
  meas tran tr when v(lop)=v(lon) rise=$&k td=$&tstart
  meas tran tf when v(lop)=v(lon) fall=1 td=$&tr
  if tr < 0 or tf < 0
    echo "error: missing output crossing"
    quit 1
  end
  let high = high + tf - tr
  let k = k + 1
end

* SUPPLY, PARKED OUTPUTS, INPUT CHARGE
let idd = 1
let ioff = 1
let offp = -1
let offn = -1
meas tran idd avg i(vdd) from=$&tr1 to=$&tr9
meas tran ioff avg i(vdd) from=1n to=1.9n
meas tran offp max v(lop) from=0.2n to=1.9n
meas tran offn max v(lon) from=0.2n to=1.9n
* input charge taken between the middles of a high and a low flat top
let t1 = tin + period/4
let t2 = t1 + period/2
let q = 0
let v1 = 0
let v2 = 0
meas tran q integ i(vprobe) from=$&t1 to=$&t2
meas tran v1 find v(inp) at=$&t1
meas tran v2 find v(inp) at=$&t2
if idd > 0 or ioff = 1 or offp < 0 or offn < 0 or v1 = v2 or q = 0
  echo "error: failed measurement"
  quit 1
end

let duty_pct = 100*high/(8*period)
let delay_ps = 1e12*(tout - tin)
let skew_ps = 1e12*((tout - tin) - (toutf - tinf))
let delay_mean_ps = 1e12*((tout - tin) + (toutf - tinf))/2
let idd_ma = -1e3*idd
let ioff_ua = -1e6*ioff
let off_mv = 1e3*offp
if offn > offp
  let off_mv = 1e3*offn
end
let cin_ff = 1e15*q/(v2 - v1)
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "skew_ps = $&skew_ps"
echo "delay_mean_ps = $&delay_mean_ps"
echo "idd_ma = $&idd_ma"
echo "ioff_ua = $&ioff_ua"
echo "off_mv = $&off_mv"
echo "cin_ff = $&cin_ff"
quit 0
.endc
.end
