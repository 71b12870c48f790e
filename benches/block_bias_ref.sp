bias_ref block testbench: supply ramp, bias line loads, forced restart
.param vdd=1.8

* SUPPLY
vsupply supply 0 pwl(0 0 20u {vdd})
rsupply supply VDD_LOAD 10
vblock VDD_LOAD VDD 0

xbias VDD 0 VBP VBN VBP_SENSE VBN_SENSE bias_ref

* LOOP AMPLIFIER LOADS
vpload pload 0 0.9
xload1 pload VBP VDD_LOAD VDD_LOAD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 pload VBP VDD_LOAD VDD_LOAD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 pload VBP VDD_LOAD VDD_LOAD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload4 pload VBP VDD_LOAD VDD_LOAD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload5 pload VBP VDD_LOAD VDD_LOAD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload6 pload VBP VDD_LOAD VDD_LOAD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload7 pload VBP VDD_LOAD VDD_LOAD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload8 pload VBP VDD_LOAD VDD_LOAD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload9 pload VBP VDD_LOAD VDD_LOAD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload10 pload VBP VDD_LOAD VDD_LOAD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FOLLOWER SINK
vnsink nsink 0 0.9
xsink1 nsink VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 nsink VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 nsink VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 nsink VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink5 nsink VBN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FORCED RESTART
* VBP is shorted to VDD from 70 us to 72 us, which stops the core.
vkill kill 0 pwl(0 0 70u 0 70.01u 1 72u 1 72.01u 0)
skill VDD VBP kill 0 kill_switch
.model kill_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* RESISTOR SENSE
* One source strip, fed 1 uA, gives this corner's strip resistance; the
* reference current is the core's source voltage over four strips.
isense 0 rsense 1u
xsense rsense 0 0 sky130_fd_pr__res_high_po w=0.69 l=37

.control
save v(xbias.source_k) v(xbias.detect) v(rsense) i(vblock) VBP VBN VBP_SENSE VBN_SENSE
tran 10n 100u 0 20n

let strip = v(rsense) / 1u
let iref = v(xbias.source_k) / (4 * strip)
let iblock = abs(i(vblock))

* STATE BEFORE THE KILL
meas tran iref_final avg iref from=66u to=69u
meas tran detect_final avg v(xbias.detect) from=66u to=69u
meas tran iblock_final avg iblock from=66u to=69u
meas tran strip_final avg strip from=66u to=69u
meas tran vbp_final find v(VBP) at=69u
meas tran vbn_final find v(VBN) at=69u
meas tran vbp_sense_final find v(VBP_SENSE) at=69u
meas tran vbn_sense_final find v(VBN_SENSE) at=69u

* SETTLING AFTER THE RAMP
let off_ramp = (abs(iref / iref_final - 1) gt 0.05) * (time lt 69u)
let settle_us = vecmax(off_ramp * time) * 1e6

* RECOVERY AFTER THE KILL
meas tran iref_end avg iref from=96u to=99u
meas tran detect_end avg v(xbias.detect) from=96u to=99u
let off_kill = (abs(iref / iref_end - 1) gt 0.05) * (time gt 72u)
let restart_us = vecmax(off_kill * time) * 1e6 - 72

* A reference outside 0.73 to 1.44 uA, or XMSTART's gate (detect) above
* 0.2 V, is a failed start, so the settling times are then the whole run.
if (iref_final lt 0.73u) or (iref_final gt 1.44u) or (detect_final gt 0.2)
  let settle_us = 100
end
if (iref_end lt 0.73u) or (iref_end gt 1.44u) or (detect_end gt 0.2)
  let restart_us = 100
end

let iref_ua = iref_final * 1e6
let iblock_ua = iblock_final * 1e6
let iref_end_ua = iref_end * 1e6
let strip_kohm = strip_final / 1e3
echo "iref_ua = $&iref_ua"
echo "detect_v = $&detect_final"
echo "iblock_ua = $&iblock_ua"
echo "settle_us = $&settle_us"
echo "vbp = $&vbp_final"
echo "vbn = $&vbn_final"
echo "vbp_sense = $&vbp_sense_final"
echo "vbn_sense = $&vbn_sense_final"
echo "iref_end_ua = $&iref_end_ua"
echo "restart_us = $&restart_us"
echo "strip_kohm = $&strip_kohm"
.endc

.end
