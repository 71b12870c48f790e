scarlet_cone model response to photocurrent modulation, for the datasheet
.include model_parameters.spice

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
pre_osdi scarlet_cone.osdi
set num_threads=1
set wr_singlescale

* RANGE L
foreach current 1e-9 1e-8 1e-7
  alter iphoto dc = $current
  ac dec 40 10 100meg
  let gain_db = vdb(out)
  let phase_deg = 180 / pi * cph(v(out))
  wrdata response_l_{$current}.txt gain_db phase_deg
end

* RANGE H
alter vrange dc = 1.8
alter iphoto dc = 1e-6
ac dec 40 10 100meg
let gain_db = vdb(out)
let phase_deg = 180 / pi * cph(v(out))
wrdata response_h_1e-6.txt gain_db phase_deg
.endc
.end
