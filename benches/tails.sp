* saldiv tail current bench, clocked mean at both supply ends
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/saldiv_bias.spice
.include ../build/netlist/saldiv_buffer.spice
.include ../build/netlist/saldiv_core.spice
.include ../build/netlist/saldiv_c2c.spice

.param vdd=1.8 vin=0.6 fin=4.96e9 supply_low=1.62 supply_high=1.98

* LOW SUPPLY
vdd_low vdd_low 0 {supply_low}
vcore_low core_low 0 {supply_low}
iref_low vdd_low iref_low 10u
vvco_p_low vco_p_low vco_cm_low sin(0 {vin / 4} {fin})
vvco_n_low vco_cm_low vco_n_low sin(0 {vin / 4} {fin})
vcm_vco_low vco_cm_low 0 0.9
rsource_p_low vco_p_low vinp_low 50
rsource_n_low vco_n_low vinn_low 50
xbias_low vdd_low 0 iref_low vdd_low vb_trk_low vb_lat_low nb_buf_low nb_c2c_low vcm_low saldiv_bias
xbuffer_low vdd_low 0 vinp_low vinn_low vcm_low nb_buf_low vb_trk_low vb_lat_low cktm_low cklm_low ckts_low ckls_low saldiv_buffer
xcore_low core_low 0 cktm_low cklm_low ckts_low ckls_low ip_low in_low qp_low qn_low saldiv_core
xc2ci_low vdd_low 0 vdd_low nb_c2c_low ip_low in_low loip_low loin_low saldiv_c2c
xc2cq_low vdd_low 0 vdd_low nb_c2c_low qp_low qn_low loqp_low loqn_low saldiv_c2c
inoise_low ip_low in_low dc 0 trrandom(2 10p 0 1u 0)

* HIGH SUPPLY
vdd_high vdd_high 0 {supply_high}
vcore_high core_high 0 {supply_high}
iref_high vdd_high iref_high 10u
vvco_p_high vco_p_high vco_cm_high sin(0 {vin / 4} {fin})
vvco_n_high vco_cm_high vco_n_high sin(0 {vin / 4} {fin})
vcm_vco_high vco_cm_high 0 0.9
rsource_p_high vco_p_high vinp_high 50
rsource_n_high vco_n_high vinn_high 50
xbias_high vdd_high 0 iref_high vdd_high vb_trk_high vb_lat_high nb_buf_high nb_c2c_high vcm_high saldiv_bias
xbuffer_high vdd_high 0 vinp_high vinn_high vcm_high nb_buf_high vb_trk_high vb_lat_high cktm_high cklm_high ckts_high ckls_high saldiv_buffer
xcore_high core_high 0 cktm_high cklm_high ckts_high ckls_high ip_high in_high qp_high qn_high saldiv_core
xc2ci_high vdd_high 0 vdd_high nb_c2c_high ip_high in_high loip_high loin_high saldiv_c2c
xc2cq_high vdd_high 0 vdd_high nb_c2c_high qp_high qn_high loqp_high loqn_high saldiv_c2c
inoise_high ip_high in_high dc 0 trrandom(2 10p 0 1u 0)

* TAIL REPLICAS
* The extracted core has no device names to probe, so each tail is copied outside it by a device
* of the same size whose gate and drain follow the core's nets. Sizes must follow M5 and M6 of
* saldiv_latch.
.subckt tail_trk gate drain
egate g 0 gate 0 1
edrain d 0 drain 0 1
vsense d dr 0
xm dr g 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
.ends tail_trk
.subckt tail_lat gate drain
egate g 0 gate 0 1
edrain d 0 drain 0 1
vsense d dr 0
xm dr g 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=14 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
.ends tail_lat
xtrkm_low cktm_low xcore_low.xmaster_tail_trk tail_trk
xlatm_low cklm_low xcore_low.xmaster_tail_lat tail_lat
xtrks_low ckts_low xcore_low.xslave_tail_trk tail_trk
xlats_low ckls_low xcore_low.xslave_tail_lat tail_lat
xtrkm_high cktm_high xcore_high.xmaster_tail_trk tail_trk
xlatm_high cklm_high xcore_high.xmaster_tail_lat tail_lat
xtrks_high ckts_high xcore_high.xslave_tail_trk tail_trk
xlats_high ckls_high xcore_high.xslave_tail_lat tail_lat

.control
set num_threads=1
save i(vcore_low) i(vcore_high)
+ i(v.xtrkm_low.vsense) i(v.xlatm_low.vsense) i(v.xtrks_low.vsense) i(v.xlats_low.vsense)
+ i(v.xtrkm_high.vsense) i(v.xlatm_high.vsense) i(v.xtrks_high.vsense) i(v.xlats_high.vsense)
tran 1p 14n

* MEANS OVER THE LOCKED PART
* twenty output periods at 2.48 GHz, from about 6 ns, when both dividers have locked from the
* enabled operating point
* a failed meas keeps its preset, so every figure starts on the wrong side of zero
let core_low = 1
let core_high = 1
let trkm_low = -1
let latm_low = -1
let trks_low = -1
let lats_low = -1
let trkm_high = -1
let latm_high = -1
let trks_high = -1
let lats_high = -1
meas tran core_low avg i(vcore_low) from=5.935n to=14n
meas tran core_high avg i(vcore_high) from=5.935n to=14n
meas tran trkm_low avg i(v.xtrkm_low.vsense) from=5.935n to=14n
meas tran latm_low avg i(v.xlatm_low.vsense) from=5.935n to=14n
meas tran trks_low avg i(v.xtrks_low.vsense) from=5.935n to=14n
meas tran lats_low avg i(v.xlats_low.vsense) from=5.935n to=14n
meas tran trkm_high avg i(v.xtrkm_high.vsense) from=5.935n to=14n
meas tran latm_high avg i(v.xlatm_high.vsense) from=5.935n to=14n
meas tran trks_high avg i(v.xtrks_high.vsense) from=5.935n to=14n
meas tran lats_high avg i(v.xlats_high.vsense) from=5.935n to=14n
if core_low >= 0 | core_high >= 0
  echo error: a core current measurement failed
  quit 1
end
if trkm_low <= 0 | latm_low <= 0 | trks_low <= 0 | lats_low <= 0
  echo error: a tail current measurement failed at the low supply
  quit 1
end
if trkm_high <= 0 | latm_high <= 0 | trks_high <= 0 | lats_high <= 0
  echo error: a tail current measurement failed at the high supply
  quit 1
end

* FIGURES
let itail_low_ma = -1000 * core_low
let itail_high_ma = -1000 * core_high
let tail_spread_pct = 100 * (itail_high_ma - itail_low_ma) / (itail_high_ma + itail_low_ma)
let itrk_low_ma = 1000 * (trkm_low + trks_low)
let ilat_low_ma = 1000 * (latm_low + lats_low)
let itrk_high_ma = 1000 * (trkm_high + trks_high)
let ilat_high_ma = 1000 * (latm_high + lats_high)
let lat_over_trk = ilat_low_ma / itrk_low_ma
if ilat_high_ma / itrk_high_ma > lat_over_trk
  let lat_over_trk = ilat_high_ma / itrk_high_ma
end
print itail_low_ma itail_high_ma tail_spread_pct
print itrk_low_ma ilat_low_ma itrk_high_ma ilat_high_ma lat_over_trk
.endc
.end
