feedback block: range L gate law with PD held, the CC_TOP hold and VG's capacitance on range L
.param vdd=1.8 vpd=0.47
.options sparse

* SUPPLY, RANGE L AND PD
vdd vdd 0 {vdd}
vrange range_src 0 0
rrange range_src range 10k
vpd pd 0 {vpd}
but thermal 0 v = 8.617333e-5 * (temper + 273.15)

* GATE, from a source with the loop amplifier's output resistance on range L
vgate gate 0 dc 0.8 ac 1
rgate gate vg 600k noisy=0
xfb vdd 0 pd vg range vdd feedback

.control
set wr_singlescale
dc vgate 0.4 1.5 0.001
let current = i(vpd)
let ut = v(thermal)[0]
meas dc vg_1n find v(vg) when current=1e-9
meas dc vg_10n find v(vg) when current=1e-8
meas dc vg_100n find v(vg) when current=1e-7
let n_low = (vg_10n - vg_1n) / (ut * ln(10))
let n_high = (vg_100n - vg_10n) / (ut * ln(10))
echo "n_1n_10n = $&n_low"
echo "n_10n_100n = $&n_high"
echo "vg_10n = $&vg_10n"

* gate voltage against ln(I), 1 nA to 100 nA, for the log fit
let index = vector(41)
let targets = 1e-9 * 10^(index/20)
let gates = 0 * index
let k = 0
while k < 41
  let target = targets[k]
  meas dc vgk find v(vg) when current=target
  let gates[k] = vgk
  let k = k + 1
end
setplot new
let current = dc1.targets
let gate = dc1.gates
setscale current
wrdata gate_sweep.txt gate
setplot dc1

* CC_TOP HOLD
* At 100 Hz the hold's current charges C_c and the plate's parasitics (taken as
* 0.7 pF), so its conductance is 2*pi*f*C times CC_TOP's share of VG's swing.
meas dc vs_10n when current=1e-8
alter vgate dc = vs_10n
op
let offset_mv = 1000 * (v(xfb.cc_top) - v(vg))
echo "hold_offset_mv = $&offset_mv"
ac lin 1 100 100
let follow = abs(v(xfb.cc_top) / v(vg))
let hold_ps = 1e12 * 2 * pi * 100 * 0.7p * follow
echo "hold_ps = $&hold_ps"

* VG CAPACITANCE ON RANGE L
* Total from the gate resistor's current, and the part that returns through the
* PD source, which acts across the loop instead of loading it.
ac lin 1 100k 100k
let omega = 2 * pi * real(frequency)
let cvg_l = 1e15 * imag(-i(vgate) / v(vg)) / omega
let cvg_pd = 1e15 * imag(i(vpd) / v(vg)) / omega
echo "cvg_l_ff = $&cvg_l"
echo "cvg_pd_ff = $&cvg_pd"
.endc
.end
