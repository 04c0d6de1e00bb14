* TAIL GATES AT THE HOLD EXTREMES
* both latches hold at once, tracking tails at their lowest and latch tails at their highest
vtrk ckt vb_trk {-clock}
vlat ckl vb_lat {clock}

* TWO STORED STATES
* master and slave agree, so the slave drives each master against its own state
xup vdd 0 ckt ckl ckt ckl ip_up in_up qp_up qn_up saldiv_core
xdown vdd 0 ckt ckl ckt ckl ip_down in_down qp_down qn_down saldiv_core
.ic v(ip_up)={vdd} v(in_up)={vdd - 0.4} v(qp_up)={vdd} v(qn_up)={vdd - 0.4}
.ic v(ip_down)={vdd - 0.4} v(in_down)={vdd} v(qp_down)={vdd - 0.4} v(qn_down)={vdd}

.control
set num_threads=1
save v(ip_up) v(in_up) v(ip_down) v(in_down)
tran 10p 10n
meas tran held_up find v(ip_up) at=10n
meas tran held_up_n find v(in_up) at=10n
meas tran held_down find v(in_down) at=10n
meas tran held_down_n find v(ip_down) at=10n
let up_mv = 1000 * (held_up - held_up_n)
let down_mv = 1000 * (held_down - held_down_n)
let hold_mv = up_mv
if down_mv < up_mv
  let hold_mv = down_mv
end
print up_mv down_mv hold_mv
.endc
