* saldiv_bias testbench: enable step, line levels, settling, supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_bias.spice
.param vdd=1.8

* SUPPLIES AND INPUTS
vsup vdd 0 {vdd}
vmeas vdd vdd_bias 0
vdrain tail 0 0.5
ven en 0 pwl(0 0 20n 0 20.05n {vdd})
iref vdd iref 10u

xbias vdd_bias 0 iref en vb_trk vb_lat nb_buf nb_c2c vcm saldiv_bias

* TRACKING TAILS
* the buffer's gate networks: 1.5 kohm from the line, MIM to the clock (8 um square at the
* high MIM corner), the latch's tail gate
xrt1 vb_trk gt1 0 sky130_fd_pr__res_high_po W=0.69 L=2 mult=1 m=1
xrt2 vb_trk gt2 0 sky130_fd_pr__res_high_po W=0.69 L=2 mult=1 m=1
xmt1 tail gt1 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmt2 tail gt2 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
ct1 gt1 0 152f
ct2 gt2 0 152f

* LATCH TAILS
xrl1 vb_lat gl1 0 sky130_fd_pr__res_high_po W=0.69 L=2 mult=1 m=1
xrl2 vb_lat gl2 0 sky130_fd_pr__res_high_po W=0.69 L=2 mult=1 m=1
xml1 tail gl1 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xml2 tail gl2 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
cl1 gl1 0 152f
cl2 gl2 0 152f

* BUFFER AND CML-TO-CMOS TAILS
xmb tail nb_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=98 nf=49 ad=14.5 as=14.5 pd=114.5 ps=114.5
* each converter's pair tail and its cross-coupled pair's tail
xmc1 tail nb_c2c 0 0 sky130_fd_pr__nfet_01v8 L=1 W=28 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64
xmc2 tail nb_c2c 0 0 sky130_fd_pr__nfet_01v8 L=1 W=28 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64
xmx1 tail nb_c2c 0 0 sky130_fd_pr__nfet_01v8 L=1 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmx2 tail nb_c2c 0 0 sky130_fd_pr__nfet_01v8 L=1 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* BUFFER INPUT BIAS
* 30 kohm into each 1 pF input coupling capacitor
xrv1 vcm gv1 0 sky130_fd_pr__res_high_po W=0.35 L=30 mult=1 m=1
xrv2 vcm gv2 0 sky130_fd_pr__res_high_po W=0.35 L=30 mult=1 m=1
cv1 gv1 0 1p
cv2 gv2 0 1p

* WIRES
cw1 vb_trk 0 10f
cw2 vb_lat 0 10f
cw3 nb_buf 0 10f
cw4 nb_c2c 0 10f
cw5 vcm 0 10f

* UNIT FINGERS AT 0.8 V
vunit unit 0 0.8
vut unit ut 0
vul unit ul 0
vub unit ub 0
vuc unit uc 0
xut ut vb_trk 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xul ul vb_lat 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xub ub nb_buf 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc uc nb_c2c 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vb_trk) v(vb_lat) v(nb_buf) v(nb_c2c) v(vcm) v(iref) i(vmeas) i(vut) i(vul) i(vub) i(vuc)
tran 5p 80n 0 20p

* FINAL VALUES
let trk = -1
let lat = -1
let buf = -1
let c2c = -1
let cm = -1
let pin = -1
let idd = -1
let ut = -1
let ul = -1
let ub = -1
let uc = -1
meas tran trk find v(vb_trk) at=79.9n
meas tran lat find v(vb_lat) at=79.9n
meas tran buf find v(nb_buf) at=79.9n
meas tran c2c find v(nb_c2c) at=79.9n
meas tran cm find v(vcm) at=79.9n
meas tran pin find v(iref) at=79.9n
meas tran idd avg i(vmeas) from=60n to=79.9n
meas tran ut find i(vut) at=79.9n
meas tran ul find i(vul) at=79.9n
meas tran ub find i(vub) at=79.9n
meas tran uc find i(vuc) at=79.9n
if trk < 0.5 | lat < 0.5 | buf < 0.5 | c2c < 0.5 | cm < 0.5 | pin < 0
  echo "error: a line did not come up"
  quit 1
end
if idd < 0 | ut < 0 | ul < 0 | ub < 0 | uc < 0
  echo "error: a current measurement failed"
  quit 1
end

* SETTLING
* The last crossing of the 1 pct band counts, so a late glitch also shows.
let etrk = abs(v(vb_trk)/trk - 1)
let elat = abs(v(vb_lat)/lat - 1)
let ebuf = abs(v(nb_buf)/buf - 1)
let ec2c = abs(v(nb_c2c)/c2c - 1)
let strk = -1
let slat = -1
let sbuf = -1
let sc2c = -1
meas tran strk when etrk=0.01 fall=last
meas tran slat when elat=0.01 fall=last
meas tran sbuf when ebuf=0.01 fall=last
meas tran sc2c when ec2c=0.01 fall=last
if strk < 20n | slat < 20n | sbuf < 20n | sc2c < 20n
  echo "error: settling not found"
  quit 1
end
let settle = strk
if slat > settle
  let settle = slat
end
if sbuf > settle
  let settle = sbuf
end
if sc2c > settle
  let settle = sc2c
end

* ENABLE LOW
let off = -1
let o1 = -1
let o2 = -1
let o3 = -1
let o4 = -1
let idd_start = -1
let idd_low = -1
meas tran o1 max v(vb_trk) from=1n to=19.9n
meas tran o2 max v(vb_lat) from=1n to=19.9n
meas tran o3 max v(nb_buf) from=1n to=19.9n
meas tran o4 max v(nb_c2c) from=1n to=19.9n
meas tran idd_start avg i(vmeas) from=20n to=40n
meas tran idd_low avg i(vmeas) from=10n to=19.9n
if o1 = -1 | o2 = -1 | o3 = -1 | o4 = -1 | idd_start < 0 | idd_low = -1
  echo "error: enable-low measurement failed"
  quit 1
end
let off = o1
if o2 > off
  let off = o2
end
if o3 > off
  let off = o3
end
if o4 > off
  let off = o4
end

* RESULTS
let vb_trk_mv = 1000*trk
let vb_lat_mv = 1000*lat
let nb_buf_mv = 1000*buf
let nb_c2c_mv = 1000*c2c
let vcm_mv = 1000*cm
let settle_ns = 1e9*(settle - 20n)
let off_mv = 1000*off
let idd_ma = 1000*idd
let idd_start_ma = 1000*idd_start
let idd_off_ua = 1e6*idd_low
let iunit_trk_ua = 1e6*ut
let iunit_lat_ua = 1e6*ul
let iunit_buf_ua = 1e6*ub
let iunit_c2c_ua = 1e6*uc
let iref_pin_mv = 1000*pin
echo "vb_trk_mv = $&vb_trk_mv"
echo "vb_lat_mv = $&vb_lat_mv"
echo "nb_buf_mv = $&nb_buf_mv"
echo "nb_c2c_mv = $&nb_c2c_mv"
echo "vcm_mv = $&vcm_mv"
echo "settle_ns = $&settle_ns"
echo "off_mv = $&off_mv"
echo "idd_ma = $&idd_ma"
echo "idd_start_ma = $&idd_start_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "iunit_trk_ua = $&iunit_trk_ua"
echo "iunit_lat_ua = $&iunit_lat_ua"
echo "iunit_buf_ua = $&iunit_buf_ua"
echo "iunit_c2c_ua = $&iunit_c2c_ua"
echo "iref_pin_mv = $&iref_pin_mv"
.endc
.end
