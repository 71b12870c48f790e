scarlet_cone model power-up and photocurrent step on range L
.include benches/model_params_default.spice
.save v(out_up) v(pd_up) v(vdd_up) v(out_step) v(pd_step)

* POWER-UP AT 10 NA, a 20 us ramp
vsupply_up vdd_up 0 pwl(0 0 20u 1.8)
nup vdd_up 0 pd_up 0 out_up scmodel
cpd_up pd_up 0 10p
cout_up out_up 0 2p
iphoto_up pd_up 0 10n

* 10% STEP AT 100 NA, 150 us after a settled start
vsupply_step vdd_step 0 1.8
nstep vdd_step 0 pd_step 0 out_step scmodel
cpd_step pd_step 0 10p
cout_step out_step 0 2p
iphoto_step pd_step 0 pwl(0 100n 150u 100n 150.01u 110n)

.control
pre_osdi build/model/scarlet_cone.osdi
set num_threads=1
tran 10n 300u 0 20n

* POWER-UP
meas tran out_up_final avg v(out_up) from=290u to=300u
meas tran pd_up_final avg v(pd_up) from=290u to=300u
meas tran pd_up_min min v(pd_up)
meas tran pd_up_max max v(pd_up)
let off = abs(v(out_up) - out_up_final) gt 1m
let startup_us = 1e6 * vecmax(off * time)
echo "power-up: out_final_v = $&out_up_final pd_final_v = $&pd_up_final startup_us = $&startup_us"
echo "power-up: pd_min_v = $&pd_up_min pd_max_v = $&pd_up_max"

* STEP
meas tran out_before avg v(out_step) from=140u to=150u
meas tran out_after avg v(out_step) from=290u to=300u
meas tran out_peak max v(out_step) from=150u to=300u
let step_mv = 1000 * (out_after - out_before)
let overshoot_pct = 100 * (out_peak - out_after) / (out_after - out_before)
let off = (abs(v(out_step) - out_after) gt 0.02 * (out_after - out_before)) * (time gt 150u)
let settle_us = 1e6 * (vecmax(off * time) - 150u)
echo "step: out_before_v = $&out_before step_mv = $&step_mv overshoot_pct = $&overshoot_pct settle_2pct_us = $&settle_us"
.endc
.end
