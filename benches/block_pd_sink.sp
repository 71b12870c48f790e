pd_sink block: set and release levels on VG, sink current and leakage when off
.param vdd=1.8 vpd=0.54
.include cells/bias_ref.spice
.save v(vg) i(vpd)

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vbp vbn vbp_sense vbn_sense bias_ref

* PD, held at the top of its hold range (0.54 V, slow_cold in the dark)
vpd pd 0 {vpd}

* VG
* Ramps down to 0 and back up at 0.7 mV/us for the levels, then a step down and
* up for the set delay. The last stretch holds VG at 0.5 V, the lowest it sits
* in operation (range H in the dark at fast_hot).
vvg vg 0 pwl(0 1.4 0.1m 1.4 2.1m 0 2.2m 0 4.2m 1.4 4.3m 1.4 4.30001m 0 4.4m 0 4.40001m 1.4
+ 4.5m 1.4 4.50001m 0.5 5m 0.5)

xsink vdd 0 pd vg vbn vbp sink_on pd_sink

* SINK_ON into a logic input
xlogic sink_on 0 0 vdd vdd sink_on_logic sky130_fd_sc_hd__buf_1
cwire_sink_on sink_on 0 20f

.control
tran 100n 5m
let sink = -i(vpd)

* SINK CURRENT
meas tran sink_on avg sink from=2.15m to=2.2m
let sink_na = 1e9 * sink_on
echo "sink_na = $&sink_na"

* SET AND RELEASE LEVELS
let half = sink_on / 2
meas tran vg_set find v(vg) when sink=$&half rise=1
meas tran vg_release find v(vg) when sink=$&half fall=1
echo "vg_set = $&vg_set"
echo "vg_release = $&vg_release"

* SET DELAY after VG steps to 0
meas tran set_at when sink=$&half rise=1 from=4.3m
let set_us = 1e6 * set_at - 4300
echo "set_us = $&set_us"

* LEAKAGE WHEN OFF
meas tran leak avg sink from=4.8m to=5m
let leak_pa = 1e12 * leak
echo "leak_pa = $&leak_pa"
.endc
.end
