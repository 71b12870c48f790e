feedback transistor drain noise at 10 nA against 2qI, and nfet_01v8 flicker per area
.param vdd=1.8 wfb=7 lfb=1.7 vpd=0.5
.csparam wfb=wfb lfb=lfb
vdd vdd 0 {vdd}
vgate gate 0 dc 0.9 ac 1
vsource source 0 {vpd}
vsense vdd drain 0
xm drain gate source 0 sky130_fd_pr__nfet_01v8 w={wfb} l={lfb} ad={wfb*0.29} as={wfb*0.29} pd={2*wfb+0.58} ps={2*wfb+0.58}
hsense sense 0 vsense 1

.control
set sqrnoise
dc vgate 0.2 1.4 0.0005
meas dc vg_bias when i(vsense)=1e-8
alter vgate dc = vg_bias
op
let gm = @m.xm.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xm.msky130_fd_pr__nfet_01v8[id]
let id_na = id * 1e9
echo "id_na = $&id_na"

* spectrum at exact decades: 20 points a decade from 1 Hz
noise v(sense) vgate dec 20 1 1e6
setplot noise1
let sid = onoise_spectrum
let twoqi = 2 * 1.602177e-19 * op1.id
let ratio_1k = sid[60] / twoqi
let ratio_10k = sid[80] / twoqi
let ratio_100k = sid[100] / twoqi
let flicker_10 = (sid[20] - sid[100]) / twoqi
echo "thermal_over_2qi_1k = $&ratio_1k"
echo "thermal_over_2qi_10k = $&ratio_10k"
echo "thermal_over_2qi_100k = $&ratio_100k"
echo "flicker_over_2qi_10hz = $&flicker_10"

* gate-referred flicker at 10 Hz and per unit area, V^2 um^2/Hz at 1 Hz
let svg_10 = (sid[20] - sid[100]) / (op1.gm * op1.gm)
let kf_area = svg_10 * 10 * wfb * lfb
echo "svg_10hz = $&svg_10"
echo "flicker_area_1hz = $&kf_area"

* contrast noise of the device alone, 10 Hz to 10 kHz
noise v(sense) vgate dec 20 10 1e4
setplot noise4
let contrast_pct = 100 * sqrt(onoise_total) / op1.id
echo "device_contrast_pct = $&contrast_pct"
.endc
.end
