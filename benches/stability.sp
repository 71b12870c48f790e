scarlet_cone loop gain, broken at the loop amplifier's input
.param range_h=0 iph=1e-7 vdd=1.8
.include cells/scarlet_cone.spice
.include benches/reference.spice

* LOOP BREAK
* The top level's own core, with the amplifier's input on a port of its own. A
* series source there sees the photodiode node as its source and a gate as its
* load, so one injection reads the loop gain without loading error.
xdut vdd 0 pd pd_amp range out above sink_on vdd sense sense scarlet_cone_core
xabove_in above 0 0 vdd vdd above_logic sky130_fd_sc_hd__buf_1
xsink_on_in sink_on 0 0 vdd vdd sink_on_logic sky130_fd_sc_hd__buf_1
cwire_above above 0 20f
cwire_sink_on sink_on 0 20f
vbreak pd_amp pd dc 0 ac 1

* PHOTODIODE, 10 pF and a dark current of 20 pA at 70 C that doubles every 10 C
cpd pd 0 10p
bdark pd 0 i = 20p * pow(2, (temper - 70) / 10)
iphoto pd 0 {iph}

* SAMPLING LOAD, 2 pF of MIM
xload0 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* SUPPLY AND RANGE
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vrange range_in 0 {range_h * vdd}
rrange range_in range 1k

.control
op
let iref_ua = 1e6 * v(xdut.xbias.source_k) / (4 * v(ref_strip) / 1u)
echo "iref_ua = $&iref_ua"

ac dec 50 10 1g
let loop = -v(pd) / v(pd_amp)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg at=crossover
let margin = 180 + phase_at_crossover
let crossover_mhz = crossover / 1e6
echo "crossover_mhz = $&crossover_mhz"

* half the lowest expected reference (0.81 uA at slow_cold) marks a dead bias
if op1.iref_ua > 0.4
  echo "phase_margin_deg = $&margin"
else
  echo "dead reference: no phase margin given"
end
.endc
.end
