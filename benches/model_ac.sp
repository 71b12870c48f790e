scarlet_cone model bandwidth for photocurrent modulation
.include benches/model_params_default.spice

* DEVICE UNDER TEST
ndut vdd 0 pd range out scmodel
cpd pd 0 10p
cout out 0 2p

* SUPPLY AND RANGE
vsupply vdd 0 1.8
vrange range 0 0

* PHOTOCURRENT
iphoto pd 0 dc 10n ac 1

.control
pre_osdi build/model/scarlet_cone.osdi
set num_threads=1

* RANGE L
foreach current 1e-9 1e-8 1e-7
  alter iphoto dc = $current
  ac dec 40 10 100meg
  let gain_db = vdb(out)
  meas ac gain_lf find gain_db at=10
  meas ac peak_db max gain_db
  let target = gain_lf - 3
  meas ac f3db when gain_db=target fall=1
  let bw_khz = f3db / 1000
  let peaking_db = peak_db - gain_lf
  echo "range L: iph = $current bw_khz = $&bw_khz peaking_db = $&peaking_db"
end

* RANGE H, WITH AND WITHOUT THE LEAD CAPACITOR
* 30 fF stands for Mfb_H's own gate-source capacitance once C_c is gone.
alter vrange dc = 1.8
alter iphoto dc = 1e-6
foreach lead 0.72e-12 30e-15
  alter ndut cgp_h = $lead
  ac dec 40 10 100meg
  let gain_db = vdb(out)
  meas ac gain_lf find gain_db at=10
  meas ac peak_db max gain_db
  let target = gain_lf - 3
  meas ac f3db when gain_db=target fall=1
  let bw_khz = f3db / 1000
  let peaking_db = peak_db - gain_lf
  echo "range H: iph = 1e-6 cgp_h = $lead bw_khz = $&bw_khz peaking_db = $&peaking_db"
end
.endc
.end
