bias generator start-up: forced zero-current state and slow supply ramp
.include $ROOT/build/bias.spice
.include $ROOT/build/cg_pair.spice

.options method=gear reltol=1e-4

* case A: supply already up, mirror held off at t=0
vsupply_a vdd_a 0 pwl(0 {vdd} 1 {vdd})
iref_a vdd_a iref_a 20u
rref_a vdd_a iref_a 1meg
XA vdd_a 0 iref_a vb_a vbn_a vcas_a bias
vdrain_a vdd_a drain_a 0
xpair_a in_p_a in_n_a drain_a drain_a gate_p_a gate_n_a pair_p_a pair_n_a vb_a vcas_a vdd_a 0 cg_pair
rsource_p_a in_p_a 0 14.78
rsource_n_a in_n_a 0 14.78
ehalf_a half_a 0 vdd_a 0 0.5
XMUA half_a vbn_a 0 0 sg13_lv_nmos w=6u l=2u ng=3
.ic v(iref_a)=0 v(vbn_a)=0 v(vb_a)=0 v(gate_p_a)=0 v(gate_n_a)=0 v(xa.pgate)={vdd}

* case B: supply ramp over 1 ms
vsupply_b vdd_b 0 pwl(0 0 1m {vdd})
iref_b vdd_b iref_b 20u
rref_b vdd_b iref_b 1meg
XB vdd_b 0 iref_b vb_b vbn_b vcas_b bias
vdrain_b vdd_b drain_b 0
xpair_b in_p_b in_n_b drain_b drain_b gate_p_b gate_n_b pair_p_b pair_n_b vb_b vcas_b vdd_b 0 cg_pair
rsource_p_b in_p_b 0 14.78
rsource_n_b in_n_b 0 14.78
ehalf_b half_b 0 vdd_b 0 0.5
XMUB half_b vbn_b 0 0 sg13_lv_nmos w=6u l=2u ng=3

.control
* settling is judged on vb, a port, because the pair current also follows the supply during the ramp
tran 1n 10u 0 5n uic
let last = length(time) - 1
let vb_final = v(vb_a)[last]
let away = abs(v(vb_a) / vb_final - 1) gt 0.05
let start_forced_us = vecmax(time * away) * 1e6
if i(vdrain_a)[last] > 0.2m
  print start_forced_us
end

tran 0.1u 1.2m 0 0.2u uic
let last = length(time) - 1
let vdd_final = v(vdd_b)[last]
let vb_final = v(vb_b)[last]
let below = v(vdd_b) lt 0.9 * vdd_final
let t90 = vecmin(time + below)
let away = abs(v(vb_b) / vb_final - 1) gt 0.05
let settled = vecmax(time * away)
let start_slow_us = (settled - t90) * 1e6

* vb that is already within 5% when the supply reaches 90% has settled in no time
if start_slow_us < 0
  let start_slow_us = 0
end
if i(vdrain_b)[last] > 0.2m
  print start_slow_us
end
.endc
.end
