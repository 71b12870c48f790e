loop_amp block bench: gain, output pole, headroom and input noise on both ranges

.param vdd=1.8
.param vg_above_pd=0.5
.options sparse
.include cells/bias_ref.spice
.include benches/reference.spice

* Every amplifier copy has its own supply, bias_ref and servo, so no copy disturbs another.
* The bias_ref instances share a supply of their own, which keeps them out of the amplifier
* currents. The servo moves PD until VG sits where it is asked to, and its 0.16 uHz pole
* leaves the amplifier open from 1 Hz up.

Vdd_bias vdd_bias 0 {vdd}

* RANGE L, VG AT PD + 0.5 V
Vdd_l vdd_l 0 {vdd}
Xbias_l vdd_bias 0 vbp_l vbn_l vbp_sense_l vbn_sense_l bias_ref
Vrange_l range_src_l 0 0
Rrange_l range_src_l range_l 10k
Xamp_l vdd_l 0 pd_l vg_l vbp_l range_l loop_amp
Cload_l vg_l 0 0.3p
Bservo_l servo_l 0 V=0.55+100*(v(vg_l)-v(pd_l)-vg_above_pd)
Rservo_l servo_l hold_l 1meg
Cservo_l hold_l 0 1
Vin_l pd_l hold_l dc 0 ac 1

* RANGE H, VG AT PD + 0.5 V
Vdd_h vdd_h 0 {vdd}
Xbias_h vdd_bias 0 vbp_h vbn_h vbp_sense_h vbn_sense_h bias_ref
Vrange_h range_src_h 0 {vdd}
Rrange_h range_src_h range_h 10k
Xamp_h vdd_h 0 pd_h vg_h vbp_h range_h loop_amp
Cload_h vg_h 0 0.3p
Bservo_h servo_h 0 V=0.55+100*(v(vg_h)-v(pd_h)-vg_above_pd)
Rservo_h servo_h hold_h 1meg
Cservo_h hold_h 0 1
Vin_h pd_h hold_h dc 0 ac 1

* RANGE H WITH 0.6 PF, FOR THE AMPLIFIER'S OWN CAPACITANCE ON VG
Vdd_c vdd_c 0 {vdd}
Xbias_c vdd_bias 0 vbp_c vbn_c vbp_sense_c vbn_sense_c bias_ref
Vrange_c range_src_c 0 {vdd}
Rrange_c range_src_c range_c 10k
Xamp_c vdd_c 0 pd_c vg_c vbp_c range_c loop_amp
Cload_c vg_c 0 0.6p
Bservo_c servo_c 0 V=0.55+100*(v(vg_c)-v(pd_c)-vg_above_pd)
Rservo_c servo_c hold_c 1meg
Cservo_c hold_c 0 1
Vin_c pd_c hold_c dc 0 ac 1

* RANGE L WITH 0.6 PF, FOR THE AMPLIFIER'S OWN CAPACITANCE ON VG
Vdd_d vdd_d 0 {vdd}
Xbias_d vdd_bias 0 vbp_d vbn_d vbp_sense_d vbn_sense_d bias_ref
Vrange_d range_src_d 0 0
Rrange_d range_src_d range_d 10k
Xamp_d vdd_d 0 pd_d vg_d vbp_d range_d loop_amp
Cload_d vg_d 0 0.6p
Bservo_d servo_d 0 V=0.55+100*(v(vg_d)-v(pd_d)-vg_above_pd)
Rservo_d servo_d hold_d 1meg
Cservo_d hold_d 0 1
Vin_d pd_d hold_d dc 0 ac 1

* RANGE L AT THE LOW END OF VG, PD + 0.15 V
Vdd_lo vdd_lo 0 {vdd}
Xbias_lo vdd_bias 0 vbp_lo vbn_lo vbp_sense_lo vbn_sense_lo bias_ref
Vrange_lo range_src_lo 0 0
Rrange_lo range_src_lo range_lo 10k
Xamp_lo vdd_lo 0 pd_lo vg_lo vbp_lo range_lo loop_amp
Cload_lo vg_lo 0 0.3p
Bservo_lo servo_lo 0 V=0.55+100*(v(vg_lo)-v(pd_lo)-0.15)
Rservo_lo servo_lo hold_lo 1meg
Cservo_lo hold_lo 0 1
Vin_lo pd_lo hold_lo dc 0 ac 1

* RANGE H AT THE HIGH END OF VG, VDD - 0.31 V
Vdd_hi vdd_hi 0 {vdd}
Xbias_hi vdd_bias 0 vbp_hi vbn_hi vbp_sense_hi vbn_sense_hi bias_ref
Vrange_hi range_src_hi 0 {vdd}
Rrange_hi range_src_hi range_hi 10k
Xamp_hi vdd_hi 0 pd_hi vg_hi vbp_hi range_hi loop_amp
Cload_hi vg_hi 0 0.3p
Bservo_hi servo_hi 0 V=0.55+10*(v(vg_hi)-vdd+0.31)
Rservo_hi servo_hi hold_hi 1meg
Cservo_hi hold_hi 0 1
Vin_hi pd_hi hold_hi dc 0 ac 1

.control
op
let strip = v(ref_strip) / 1u
let iref = v(xbias_l.source_k) / (4 * strip)
let ibias_ua = iref*1e6
let vg_l = v(vg_l)
let vg_h = v(vg_h)
let vpd_l = v(pd_l)
let vpd_h = v(pd_h)
let idd_l_ua = -i(vdd_l)*1e6
let idd_h_ua = -i(vdd_h)*1e6
let vg_low = v(vg_lo)
let vg_high = v(vg_hi)
let load_low_pct = 100*(-i(vdd_lo)/(2*v(xbias_lo.source_k)/(4*strip))-1)
let load_high_pct = 100*(-i(vdd_hi)/(10*v(xbias_hi.source_k)/(4*strip))-1)
echo "ibias_ua = $&ibias_ua"
echo "vg_l = $&vg_l"
echo "vg_h = $&vg_h"
echo "vpd_l = $&vpd_l"
echo "vpd_h = $&vpd_h"
echo "idd_l_ua = $&idd_l_ua"
echo "idd_h_ua = $&idd_h_ua"
echo "vg_low = $&vg_low"
echo "vg_high = $&vg_high"
echo "load_low_pct = $&load_low_pct"
echo "load_high_pct = $&load_high_pct"

* Gain at 1 kHz, output pole where the gain is 3 dB down
ac dec 50 100 1g
meas ac a_l find vm(vg_l) at=1k
meas ac a_h find vm(vg_h) at=1k
meas ac a_c find vm(vg_c) at=1k
meas ac a_d find vm(vg_d) at=1k
meas ac a_low find vm(vg_lo) at=1k
meas ac a_high find vm(vg_hi) at=1k
let corner_l = a_l/sqrt(2)
let corner_h = a_h/sqrt(2)
let corner_c = a_c/sqrt(2)
let corner_d = a_d/sqrt(2)
meas ac fo_l when vm(vg_l)=$&corner_l
meas ac fo_h when vm(vg_h)=$&corner_h
meas ac fo_c when vm(vg_c)=$&corner_c
meas ac fo_d when vm(vg_d)=$&corner_d
let fo_l_mhz = fo_l/1e6
let fo_h_mhz = fo_h/1e6
let cvg_h_ff = 1e15*(0.6p*fo_c-0.3p*fo_h)/(fo_h-fo_c)
let cvg_l_ff = 1e15*(0.6p*fo_d-0.3p*fo_l)/(fo_l-fo_d)
let tau_h_ns = 1e9/(2*pi*fo_h)
echo "a_l = $&a_l"
echo "a_h = $&a_h"

* half the lowest expected reference (0.81 uA at slow_cold) marks a dead bias
if op1.ibias_ua > 0.4
  echo "gain = $&a_l"
  echo "gain = $&a_h"
else
  echo "dead reference: no gain given"
end
echo "a_low = $&a_low"
echo "a_high = $&a_high"
echo "fo_l_mhz = $&fo_l_mhz"
echo "fo_h_mhz = $&fo_h_mhz"
echo "tau_h_ns = $&tau_h_ns"
echo "cvg_h_ff = $&cvg_h_ff"
echo "cvg_l_ff = $&cvg_l_ff"

* Input-referred noise on range L, plain and weighted by |1 + jf/5 kHz|
noise v(vg_l) vin_l dec 50 10 10k
setplot noise1
let density = inoise_spectrum^2
let weighted = density*(1+(frequency/5k)^2)
let points = length(frequency)
let step = frequency[1,points-1]-frequency[0,points-2]
let vn_l_uv = 1e6*sqrt(mean((density[0,points-2]+density[1,points-1])/2*step)*(points-1))
let vn_l_wt_uv = 1e6*sqrt(mean((weighted[0,points-2]+weighted[1,points-1])/2*step)*(points-1))
echo "vn_l_uv = $&vn_l_uv"
echo "vn_l_wt_uv = $&vn_l_wt_uv"
.endc

.end
