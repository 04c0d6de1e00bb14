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

.control
set num_threads=1
save i(vcore_low) i(vcore_high)
tran 1p 22n
meas tran core_low avg i(vcore_low) from=10n to=22n
meas tran core_high avg i(vcore_high) from=10n to=22n
let itail_low_ma = -1000 * core_low
let itail_high_ma = -1000 * core_high
let tail_spread_pct = 100 * (itail_high_ma - itail_low_ma) / (itail_high_ma + itail_low_ma)
print itail_low_ma itail_high_ma tail_spread_pct
.endc
.end
