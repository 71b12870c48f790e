feedback transistor in weak inversion, source held at the photodiode voltage
.param vdd=1.8 wfb=7 lfb=1.7 vpd=0.5
.csparam wfb=wfb lfb=lfb
vdd vdd 0 {vdd}
vgate gate 0 0.8
vsource source 0 {vpd}
but thermal 0 v = 8.617333e-5 * (temper + 273.15)
xm vdd gate source 0 sky130_fd_pr__nfet_01v8 w={wfb} l={lfb} ad={wfb*0.29} as={wfb*0.29} pd={2*wfb+0.58} ps={2*wfb+0.58}

.control
set wr_singlescale
dc vgate 0.2 1.4 0.001
let id = i(vsource)
let ut = v(thermal)[0]
meas dc vg_1n when id=1e-9
meas dc vg_10n when id=1e-8
meas dc vg_100n when id=1e-7
meas dc vg_1u when id=1e-6
let n_low = (vg_10n - vg_1n) / (ut * ln(10))
let n_high = (vg_100n - vg_10n) / (ut * ln(10))
let n_range_h = (vg_1u - vg_10n) / (ut * ln(100))
echo "n_1n_10n = $&n_low"
echo "n_10n_100n = $&n_high"
echo "n_10n_1u = $&n_range_h"
echo "vg_10n = $&vg_10n"

* gate voltage against ln(I), 1 nA to 100 nA, for the log fit
let index = vector(41)
let i_pts = 1e-9 * 10^(index/20)
let vg_pts = 0 * index
let k = 0
while k < 41
  let target = i_pts[k]
  meas dc vgk when id=target
  let vg_pts[k] = vgk
  let k = k + 1
end
setplot new
let current = dc1.i_pts
let gate = dc1.vg_pts
setscale current
wrdata gate_sweep.txt gate
setplot dc1

* operating point at 10 nA
alter vgate dc = vg_10n
op
let gm = @m.xm.msky130_fd_pr__nfet_01v8[gm]
let gmbs = @m.xm.msky130_fd_pr__nfet_01v8[gmbs]
let gds = @m.xm.msky130_fd_pr__nfet_01v8[gds]
let kappa_10n = gm / (gm + gmbs + gds)
let gs_norm = (gm + gmbs + gds) * v(thermal) / 1e-8
echo "kappa_10n = $&kappa_10n"
echo "gs_norm_10n = $&gs_norm"
.endc
.end
