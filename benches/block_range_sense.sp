range_sense block: trip currents of ABOVE on SENSE, both ranges, current swept up and down
.param vdd=1.8
.include cells/bias_ref.spice
.save v(above) v(level) v(range)

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vbp vbn vbp_sense vbn_sense bias_ref

* RANGE
* low for the first 40 ms, high for the second
vrange range 0 pwl(0 0 40m 0 40.01m {vdd})

* REPLICA DRAIN CURRENT
* The replicas pull current out of SENSE. The sink rises by a factor of 4 over
* 20 ms and falls back, exponentially, so that each 0.1% takes 14 us. Range L
* sweeps 4 to 16 nA, range H 1.5 to 6 nA. level is the current in nA.
blevel level 0 v = time < 40m ? 4 * pow(4, min(time, 40m - time) / 20m)
+ : 1.5 * pow(4, min(time - 40m, 80m - time) / 20m)
bsense sense 0 i = 1n * v(level)

xdut vdd 0 sense range vbn_sense vbp_sense above range_sense

* ABOVE into a logic input
xlogic above 0 0 vdd vdd above_logic sky130_fd_sc_hd__buf_1
cwire_above above 0 20f

.control
tran 2u 80m
let vmid = @vdd[dc] / 2
set vmid = $&vmid
meas tran rise_l_na find v(level) when v(above)=$vmid rise=1 from=1m to=40m
meas tran fall_l_na find v(level) when v(above)=$vmid fall=1 from=1m to=40m
meas tran fall_h_na find v(level) when v(above)=$vmid fall=1 from=41m to=80m
meas tran rise_h_na find v(level) when v(above)=$vmid rise=1 from=41m to=80m
let hyst_l_pct = 100 * (rise_l_na / fall_l_na - 1)
let hyst_h_pct = 100 * (rise_h_na / fall_h_na - 1)
let ratio_lh = rise_l_na / fall_h_na
* the four trip currents are printed by meas
echo "hyst_l_pct = $&hyst_l_pct"
echo "hyst_h_pct = $&hyst_h_pct"
echo "ratio_lh = $&ratio_lh"
.endc
.end
