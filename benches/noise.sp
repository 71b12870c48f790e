scarlet_cone contrast noise, photodiode shot noise excluded
.param range_h=0 iph=1e-8 vdd=1.8
.csparam iph=iph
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

* input-referred noise power, integrated over the band, as rms contrast
set sqrnoise
noise v(out) iphoto dec 20 10 10k 1
setplot noise2
let contrast = 100 * sqrt(inoise_total) / iph
let out_noise_uv = 1e6 * sqrt(onoise_total)
echo "out_noise_uv = $&out_noise_uv"

* largest contributions to the output noise power, in V^2
print all > contributions.txt
shell sort -g -r -k3 contributions.txt | head -24

if op1.iref_ua > 0.4
  echo "contrast_pct = $&contrast"
else
  echo "dead reference: no noise figure given"
end
.endc
.end
