scarlet_cone output noise density by device, for the datasheet
.param range_h=0 iph=1e-8 vdd=1.8
.options sparse
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.include benches/reference.spice

* SUPPLY AND RANGE
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vrange range_in 0 {range_h * vdd}
rrange range_in range 1k

* PHOTOCURRENT, an ideal source, so the photodiode adds no shot noise
iphoto pd 0 dc {iph} ac 1

.control
op
let iref_sense = v(xdut.xcore.xbias.source_k) / (4 * v(ref_strip) / 1u)
let iref_ua = abs(iref_sense) * 1e6
echo "iref_ua = $&iref_ua"

* Spectra are kept as power (V^2/Hz), so that the driver can add devices up.
set sqrnoise
noise v(out) iphoto dec 20 10 100k 1
set filetype=ascii
setplot noise1
write noise_spectra.raw
setplot noise2
write noise_totals.raw
let out_noise_uv = 1e6 * sqrt(onoise_total)
echo "out_noise_uv = $&out_noise_uv"
.endc
.end
