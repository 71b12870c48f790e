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

.control
save @m.xbias.xmref.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xmpu1.msky130_fd_pr__pfet_01v8[id] i(vblock) VBP VBN VBP_SENSE VBN_SENSE
tran 10n 100u 0 20n

let iref = abs(@m.xbias.xmref.msky130_fd_pr__pfet_01v8[id])
let istart = abs(@m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id])
let ileg = istart + abs(@m.xbias.xmpu1.msky130_fd_pr__pfet_01v8[id])
let iblock = abs(i(vblock))

* STATE BEFORE THE KILL
meas tran iref_final avg iref from=66u to=69u
meas tran ileg_final avg ileg from=66u to=69u
meas tran istart_final avg istart from=66u to=69u
meas tran iblock_final avg iblock from=66u to=69u
meas tran vbp_final find v(VBP) at=69u
meas tran vbn_final find v(VBN) at=69u
meas tran vbp_sense_final find v(VBP_SENSE) at=69u
meas tran vbn_sense_final find v(VBN_SENSE) at=69u

* SETTLING AFTER THE RAMP
let off_ramp = (abs(iref / iref_final - 1) gt 0.05) * (time lt 69u)
let settle_us = vecmax(off_ramp * time) * 1e6

* RECOVERY AFTER THE KILL
meas tran iref_end avg iref from=96u to=99u
let off_kill = (abs(iref / iref_end - 1) gt 0.05) * (time gt 72u)
let restart_us = vecmax(off_kill * time) * 1e6 - 72

* A reference outside 0.73 to 1.44 uA or a leg above 0.3 uA is a failed start,
* so the settling times are then reported as the whole run.
if (iref_final lt 0.73u) or (iref_final gt 1.44u) or (ileg_final gt 0.3u)
  let settle_us = 100
end
if (iref_end lt 0.73u) or (iref_end gt 1.44u)
  let restart_us = 100
end

let iref_ua = iref_final * 1e6
let ileg_ua = ileg_final * 1e6
let istart_ua = istart_final * 1e6
let iblock_ua = iblock_final * 1e6
let iref_end_ua = iref_end * 1e6
echo "iref_ua = $&iref_ua"
echo "ileg_ua = $&ileg_ua"
echo "istart_ua = $&istart_ua"
echo "iblock_ua = $&iblock_ua"
echo "settle_us = $&settle_us"
echo "vbp = $&vbp_final"
echo "vbn = $&vbn_final"
echo "vbp_sense = $&vbp_sense_final"
echo "vbn_sense = $&vbn_sense_final"
echo "iref_end_ua = $&iref_end_ua"
echo "restart_us = $&restart_us"
.endc

.end
