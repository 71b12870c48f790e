# Supply and passive crossings

Written by tools/crossings.tcl (`make crossings`), which runs every row bench and
block bench at each crossing below without mismatch and keeps what signoff printed.
The four supply crossings take a locked corner's process and temperature with the
other end's supply. The two passive crossings, defined in
signoff/crossings/crossings.toml, take the resistors and capacitors to the
opposite end from the transistors. None of this runs in CI.

## ff, 1.62 V, 0 C

```
$ signoff sim signoff/crossings/crossings.toml function --corner fast_cold --samples 0 --at vdd=1.62
function fast_cold vdd=1.62: l_1n=0.44712, l_10n=0.51792, l_100n=0.59306, l_10n_again=0.51792, h_10n=0.44645, h_100n=0.51766, h_1u=0.59291, h_100n_again=0.51766, l_100n_again=0.59306, decade_mv=70.796..75.25, step_lh_mv=-71.47, step_hl_mv=75.404, repeat_l_mv=-0.004, out_final=0.44645..0.59306, pd_hold=0.43759..0.44262, iref_final=1.0601e-06..1.0601e-06, pd_swing_lh_10n_mv=7.9018, pd_above_lh_10n_mv=7.9018, settle_lh_10n_us=24.841, iref_lh_10n_ua=1.0601, pd_swing_hl_100n_mv=5.3338, pd_above_hl_100n_mv=2.5144, settle_hl_100n_us=4.105, iref_hl_100n_ua=1.0601, pd_swing_lh_100n_mv=13.643, pd_above_lh_100n_mv=5.9302, settle_lh_100n_us=4.3958, iref_lh_100n_ua=1.0601, pd_swing_hl_10n_mv=2.7122, pd_above_hl_10n_mv=2.499 and 2 more
row function_tt, met on the schematic: 70.7956 mV (at least 55, at most 115) at fast_cold vdd=1.62; 4 values from 70.796 to 75.25
row function, met on the schematic: 70.7956 mV (at least 55, at most 115) at fast_cold vdd=1.62; 4 values from 70.796 to 75.25
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner fast_cold --samples 0 --at vdd=1.62
dc_sweep fast_cold range_h=0 vdd=1.62: iref_ua=1.0601, iref_min_ua=1.0601, out_bottom_v=0.44706, vg_top_v=1.0005, load_headroom_v=0.61953, vpd_bottom_v=0.44261, vpd_top_v=0.43759, slope_mv_dec=72.8, conformity_mv=1.6188
dc_sweep fast_cold range_h=1 vdd=1.62: iref_ua=1.0601, iref_min_ua=1.0601, out_bottom_v=0.44645, vg_top_v=1.0003, load_headroom_v=0.61969, vpd_bottom_v=0.44261, vpd_top_v=0.43759, slope_mv_dec=73.012, conformity_mv=1.5442
row conformity_l, met on the schematic: 1.6188 mV (at most 8) at fast_cold range_h=0 vdd=1.62
row conformity_h, met on the schematic: 1.5442 mV (at most 8) at fast_cold range_h=1 vdd=1.62
row slope_l, met on the schematic: 72.7999 mV/decade (at least 55, at most 115) at fast_cold range_h=0 vdd=1.62
row slope_h, met on the schematic: 73.0122 mV/decade (at least 55, at most 115) at fast_cold range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner fast_cold --samples 0 --at vdd=1.62
bandwidth fast_cold iph=1e-08 range_h=0 vdd=1.62: iref_ua=1.0601, out_v=0.51792, gain_lf=-30.044, peak_db=-30.043, peaking_db=0.00047, f3db=1.004e+05, bw_khz=100.4
row bandwidth, met on the schematic: 100.402 kHz (at least 20) at fast_cold iph=1e-08 range_h=0 vdd=1.62
row bandwidth_stretch, met on the schematic: 100.402 kHz (at least 60) at fast_cold iph=1e-08 range_h=0 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml overshoot --corner fast_cold --samples 0 --at vdd=1.62
overshoot fast_cold iph=1e-09 range_h=0 vdd=1.62: iref_ua=1.0601, base=0.44706, high=0.44994, low=0.44706, peak=0.44994, trough=0.44706, step_up_mv=2.8805, step_down_mv=2.8809, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0
overshoot fast_cold iph=9.091e-08 range_h=0 vdd=1.62: iref_ua=1.0601, base=0.58982, high=0.59307, low=0.58982, peak=0.5934, trough=0.58951, step_up_mv=3.248, step_down_mv=3.248, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=9.5012..10.212
overshoot fast_cold iph=1e-08 range_h=1 vdd=1.62: iref_ua=1.0601, base=0.44645, high=0.44933, low=0.44648, peak=0.44934, trough=0.44647, step_up_mv=2.8824, step_down_mv=2.8513, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=0.34693..0.45593
overshoot fast_cold iph=9.091e-07 range_h=1 vdd=1.62: iref_ua=1.0601, base=0.58966, high=0.59291, low=0.58966, peak=0.59322, trough=0.58937, step_up_mv=3.2478, step_down_mv=3.2478, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=8.9322..9.5265
row overshoot_l_bottom, met on the schematic: 0 % (at most 30) at fast_cold iph=1e-09 range_h=0 vdd=1.62
row overshoot_l_top, met on the schematic: 10.2124 % (at most 30) at fast_cold iph=9.091e-08 range_h=0 vdd=1.62; 2 values from 9.5012 to 10.212
row overshoot_h_bottom, met on the schematic: 0.455932 % (at most 30) at fast_cold iph=1e-08 range_h=1 vdd=1.62; 2 values from 0.34693 to 0.45593
row overshoot_h_top, met on the schematic: 9.52645 % (at most 30) at fast_cold iph=9.091e-07 range_h=1 vdd=1.62; 2 values from 8.9322 to 9.5265
$ signoff sim signoff/crossings/crossings.toml stability --corner fast_cold --samples 0 --at vdd=1.62
stability fast_cold iph=1e-07 range_h=0 vdd=1.62: iref_ua=1.0601, loop_dc_db=28.343, crossover=9.0588e+05, phase_at_crossover=-117.37, crossover_mhz=0.90588, phase_margin_deg=62.629
stability fast_cold iph=1e-06 range_h=1 vdd=1.62: iref_ua=1.0601, loop_dc_db=28.348, crossover=4.139e+06, phase_at_crossover=-119.43, crossover_mhz=4.139, phase_margin_deg=60.57
row stability_l, met on the schematic: 62.6288 deg (at least 45) at fast_cold iph=1e-07 range_h=0 vdd=1.62
row stability_h, met on the schematic: 60.5696 deg (at least 45) at fast_cold iph=1e-06 range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml noise --corner fast_cold --samples 0 --at vdd=1.62
noise fast_cold iph=1e-08 range_h=0 vdd=1.62: iref_ua=1.0601, out_noise_uv=34.731..34.731, contrast=0.11055, onoise_total=1.2063e-09, contrast_pct=0.11055
row noise, met on the schematic: 0.11055 % (at most 0.15) at fast_cold iph=1e-08 range_h=0 vdd=1.62
row noise_stretch, missed on the schematic: 0.11055 % (at most 0.08) at fast_cold iph=1e-08 range_h=0 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml supply --corner fast_cold --samples 0 --at vdd=1.62
supply fast_cold iph=1e-06 range_h=1 vdd=1.62: idd=-2.0467e-05, iref_ua=1.0601, idd_ua=20.467
row supply_current, met on the schematic: 20.467 uA (at most 34) at fast_cold iph=1e-06 range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml startup --corner fast_cold --samples 0 --at vdd=1.62
startup fast_cold vdd=1.62: final=1.0601e-06, leg_final=6.3647e-08, strip=0.015362, kelvin=273.15, iref_final_ua=1.0601, iref_expected_ua=1.0633, leg_ua=0.063647, settle_us=26.892
row startup, met on the schematic: 26.8916 us (at most 50) at fast_cold vdd=1.62
$ signoff sim signoff/crossings/crossings.toml range_threshold --corner fast_cold --samples 0 --at vdd=1.62
range_threshold fast_cold vdd=1.62: t_coarse=0.0027208..0.0029251, t_fine=0.0074158..0.0088818, i_up_na=50.562, sense_idd_ua=0.028937..0.16108, i_down_na=19.818, t_answer=4.7206e-05..6.3423e-05, delay_up_us=43.423, above_changes=1, delay_down_us=27.206, vds_l_v=0.80227, share_l=0.15358, share_change_l_pct=2.1296, vds_h_v=0.6577, share_h=0.16053, share_change_h_pct=3.9873
row threshold_up, met on the schematic: 50.5617 nA (at least 10, at most 100) at fast_cold vdd=1.62
row threshold_down, met on the schematic: 19.8183 nA (at least 10, at most 100) at fast_cold vdd=1.62
row threshold_up_aim, met on the schematic: 50.5617 nA (at least 35, at most 75) at fast_cold vdd=1.62
row threshold_down_aim, met on the schematic: 19.8183 nA (at least 12, at most 27) at fast_cold vdd=1.62
row sense_supply, met on the schematic: 0.161083 uA (at most 2.5) at fast_cold vdd=1.62; 4 values from 0.028937 to 0.16108
row replica_vds_l, met on the schematic: 0.802268 V (at least 0.3) at fast_cold vdd=1.62
row replica_vds_h, met on the schematic: 0.657695 V (at least 0.3) at fast_cold vdd=1.62
row share_change_l, missed on the schematic: 2.12962 % (at most 2) at fast_cold vdd=1.62
row share_change_h, missed on the schematic: 3.98729 % (at most 2) at fast_cold vdd=1.62
row above_delay_up, met on the schematic: 43.4226 us (at most 100) at fast_cold vdd=1.62
row above_delay_down, met on the schematic: 27.206 us (at most 100) at fast_cold vdd=1.62
row above_changes, met on the schematic: 1 (at least 1, at most 1) at fast_cold vdd=1.62
$ signoff sim signoff/crossings/crossings.toml above_kick --corner fast_cold --samples 0 --at vdd=1.62
above_kick fast_cold vdd=1.62: t_flip=0.00052138..0.0010653, threshold_l_na=50.74, t_first=4.7063e-05..6.2778e-05, t_second=0.00044418..0.00050507, out_start=0.46105..0.57632, out_middle=0.46049..0.57632, out_end=0.46042..0.57632, delay_l_rise_us=42.778, delay_l_fall_us=24.178, iref_ua=1.0601..1.0601, kick_l_rise_mv=0.0011807, kick_mv=0.00071242..0.0014399, kick_l_fall_mv=0.0014399, threshold_h_na=19.741, delay_h_fall_us=27.063, delay_h_rise_us=85.073, kick_h_fall_mv=0.0014022, kick_h_rise_mv=0.00071242
row above_kick, met on the schematic: 0.00143988 mV (at most 0.2) at fast_cold vdd=1.62; 4 values from 0.00071242 to 0.0014399
$ signoff sim signoff/crossings/crossings.toml supply_rejection --corner fast_cold --samples 0 --at vdd=1.62
supply_rejection fast_cold vdd=1.62: iref_ua=1.0601, out_v=0.51792, out_per_pct_uv=314.63, psrr_100hz_pct_mv=0.018806, psrr_10khz_pct_mv=0.020306, psrr_100khz_pct_mv=0.095819, psrr_1mhz_pct_mv=0.34803, psrr_worst_pct_mv=0.34803, f_worst_khz=1001, vsg_load_100hz_uv_mv=7.7245, vsg_load_10khz_uv_mv=7.7434, vsg_load_100khz_uv_mv=8.7078, vsg_load_1mhz_uv_mv=9.6537, vg_ripple_100hz_uv_mv=1.8865, vg_ripple_10khz_uv_mv=3.1671, vg_ripple_100khz_uv_mv=27.945, vg_ripple_1mhz_uv_mv=101.48, vbn_ripple_100hz_uv_mv=6.5818, vbn_ripple_10khz_uv_mv=6.5969, vbn_ripple_100khz_uv_mv=7.3507, vbn_ripple_1mhz_uv_mv=6.5668, psrr_bias_100hz_pct_mv=1.646, psrr_bias_10khz_pct_mv=3.4056, psrr_bias_100khz_pct_mv=18.578, psrr_bias_1mhz_pct_mv=15.297, psrr_amp_100hz_pct_mv=1.6443, psrr_amp_10khz_pct_mv=3.4194, psrr_amp_100khz_pct_mv=18.815, psrr_amp_1mhz_pct_mv=15.739, psrr_fb_100hz_pct_mv=0.014679 and 19 more
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner fast_cold --samples 0 --at vdd=1.62
block_bias_ref fast_cold vdd=1.62: iref_final=1.0601e-06, ileg_final=6.3623e-08, istart_final=2.0235e-14, iblock_final=3.5934e-06, vbp_final=0.44919, vbn_final=0.62587, vbp_sense_final=0.4495, vbn_sense_final=0.62173, iref_end=1.0601e-06, iref_ua=1.0601, ileg_ua=0.063623, istart_ua=2.0235e-08, iblock_ua=3.5934, settle_us=26.385, vbp=0.44919, vbn=0.62587, vbp_sense=0.4495, vbn_sense=0.62173, iref_end_ua=1.0601, restart_us=9.7142
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner fast_cold --samples 0 --at vdd=1.62
block_loop_amp fast_cold vdd=1.62: ibias_ua=1.0601, vg_l=0.93851, vg_h=0.9385, vpd_l=0.43961, vpd_h=0.43961, idd_l_ua=2.1128, idd_h_ua=10.56, vg_low=0.60207, vg_high=1.2979, load_low_pct=-0.047367, load_high_pct=-0.97854, a_l=29.892..29.892, a_h=29.937, a_c=29.937, a_d=29.892, a_low=20.681..20.681, a_high=37.976..37.976, fo_l=5.7374e+05, fo_h=2.5028e+06, fo_c=1.7228e+06, fo_d=3.8157e+05, gain=29.892..29.937, fo_l_mhz=0.57374, fo_h_mhz=2.5028, tau_h_ns=63.591, cvg_h_ff=362.59, cvg_l_ff=295.68, vn_l_uv=14.022, vn_l_wt_uv=17.2
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner fast_cold --samples 0 --at vdd=1.62
block_feedback fast_cold vdd=1.62: vg_1n=0.88563, vg_10n=0.96021, vg_100n=1.0391, n_1n_10n=1.376, n_10n_100n=1.4552, vgk=0.88563..1.0391, vs_10n=0.96021, hold_offset_mv=217.76, hold_ps=2.7305, cvg_l_ff=112.89, cvg_pd_ff=53.155, slope_mv_dec=76.506, conformity_mv=1.6334
$ signoff sim signoff/crossings/crossings.toml block_follower --corner fast_cold --samples 0 --at vdd=1.62
block_follower fast_cold vdd=1.62: iref_ua=1.0601, idd_ua=5.2656, gm_id=26.88, gain=0.98657, bw_hz=8.0882e+06, bw_mhz=8.0882, vout_06=0.198..0.198, vout_08=0.39531..0.39531, vout_10=0.59262..0.59262, vout_12=0.78977..0.78977, vg_out=0.60203..0.60203, vg_ref=0.90611, isat=5.267e-06, vg_sat=0.51139..0.51139, vg_min=0.60203, vn_sink_uv=2.5637, vn_vbn_uv=5.7227, vn_out_uv=6.2707, vn_contrast_pct=0.019596, vn_follower_uv=2.316, vn_total_uv=12.92, total_contrast_pct=0.040375
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner fast_cold --samples 0 --at vdd=1.62
block_pd_sink fast_cold vdd=1.62: sink_on=2.3284e-07, sink_na=232.84, vg_set=0.38288, vg_release=0.87298..0.87298, set_at=0.0043018, set_us=1.785, leak=5.4999e-13, leak_pa=0.54999
```

## ff, 1.62 V, 70 C

```
$ signoff sim signoff/crossings/crossings.toml function --corner fast_hot --samples 0 --at vdd=1.62
function fast_hot vdd=1.62: l_1n=0.32946, l_10n=0.41655, l_100n=0.50905, l_10n_again=0.41667, h_10n=0.32717, h_100n=0.41544, h_1u=0.50833, h_100n_again=0.41544, l_100n_again=0.50908, decade_mv=87.096..92.891, step_lh_mv=-89.503, step_hl_mv=93.643, repeat_l_mv=0.035, out_final=0.32717..0.50908, pd_hold=0.3825..0.39013, iref_final=1.2726e-06..1.2726e-06, pd_swing_lh_10n_mv=8.9964, pd_above_lh_10n_mv=4.5338, settle_lh_10n_us=15.955, iref_lh_10n_ua=1.2726, pd_swing_hl_100n_mv=4.4247, pd_above_hl_100n_mv=3.511, settle_hl_100n_us=4.4943, iref_hl_100n_ua=1.2726, pd_swing_lh_100n_mv=10.795, pd_above_lh_100n_mv=5.6643, settle_lh_100n_us=4.992, iref_lh_100n_ua=1.2726, pd_swing_hl_10n_mv=3.5782, pd_above_hl_10n_mv=3.5782 and 2 more
row function_tt, met on the schematic: 92.8912 mV (at least 55, at most 115) at fast_hot vdd=1.62; 4 values from 87.096 to 92.891
row function, met on the schematic: 92.8912 mV (at least 55, at most 115) at fast_hot vdd=1.62; 4 values from 87.096 to 92.891
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner fast_hot --samples 0 --at vdd=1.62
dc_sweep fast_hot range_h=0 vdd=1.62: iref_ua=1.2726, iref_min_ua=1.2726, out_bottom_v=0.33, vg_top_v=0.86192, load_headroom_v=0.75807, vpd_bottom_v=0.39069, vpd_top_v=0.3825, slope_mv_dec=89.477, conformity_mv=1.9512
dc_sweep fast_hot range_h=1 vdd=1.62: iref_ua=1.2726, iref_min_ua=1.2726, out_bottom_v=0.32717, vg_top_v=0.86115, load_headroom_v=0.75883, vpd_bottom_v=0.39013, vpd_top_v=0.3821, slope_mv_dec=90.379, conformity_mv=1.7171
row conformity_l, met on the schematic: 1.9512 mV (at most 8) at fast_hot range_h=0 vdd=1.62
row conformity_h, met on the schematic: 1.7171 mV (at most 8) at fast_hot range_h=1 vdd=1.62
row slope_l, met on the schematic: 89.4765 mV/decade (at least 55, at most 115) at fast_hot range_h=0 vdd=1.62
row slope_h, met on the schematic: 90.3789 mV/decade (at least 55, at most 115) at fast_hot range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner fast_hot --samples 0 --at vdd=1.62
bandwidth fast_hot iph=1e-08 range_h=0 vdd=1.62: iref_ua=1.2726, out_v=0.41671, gain_lf=-28.226, peak_db=-28.226, peaking_db=0.00029, f3db=64532, bw_khz=64.531
row bandwidth, met on the schematic: 64.5315 kHz (at least 20) at fast_hot iph=1e-08 range_h=0 vdd=1.62
row bandwidth_stretch, met on the schematic: 64.5315 kHz (at least 60) at fast_hot iph=1e-08 range_h=0 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml overshoot --corner fast_hot --samples 0 --at vdd=1.62
overshoot fast_hot iph=1e-09 range_h=0 vdd=1.62: iref_ua=1.2726, base=0.33, high=0.33346, low=0.32999, peak=0.33346, trough=0.32999, step_up_mv=3.468, step_down_mv=3.4693, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0.011534..0.031707
overshoot fast_hot iph=9.091e-08 range_h=0 vdd=1.62: iref_ua=1.2726, base=0.50512, high=0.50909, low=0.50512, peak=0.50918, trough=0.50506, step_up_mv=3.9695, step_down_mv=3.9695, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=1.509..2.0758
overshoot fast_hot iph=1e-08 range_h=1 vdd=1.62: iref_ua=1.2726, base=0.32717, high=0.33067, low=0.3273, peak=0.3307, trough=0.32726, step_up_mv=3.4954, step_down_mv=3.3721, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=1.0013..1.1921
overshoot fast_hot iph=9.091e-07 range_h=1 vdd=1.62: iref_ua=1.2726, base=0.50435, high=0.50833, low=0.50435, peak=0.5085, trough=0.5042, step_up_mv=3.9854, step_down_mv=3.9854, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=3.7311..4.3509
row overshoot_l_bottom, met on the schematic: 0.0317067 % (at most 30) at fast_hot iph=1e-09 range_h=0 vdd=1.62; 2 values from 0.011534 to 0.031707
row overshoot_l_top, met on the schematic: 2.07583 % (at most 30) at fast_hot iph=9.091e-08 range_h=0 vdd=1.62; 2 values from 1.509 to 2.0758
row overshoot_h_bottom, met on the schematic: 1.19214 % (at most 30) at fast_hot iph=1e-08 range_h=1 vdd=1.62; 2 values from 1.0013 to 1.1921
row overshoot_h_top, met on the schematic: 4.35088 % (at most 30) at fast_hot iph=9.091e-07 range_h=1 vdd=1.62; 2 values from 3.7311 to 4.3509
$ signoff sim signoff/crossings/crossings.toml stability --corner fast_hot --samples 0 --at vdd=1.62
stability fast_hot iph=1e-07 range_h=0 vdd=1.62: iref_ua=1.2726, loop_dc_db=26.002, crossover=7.2326e+05, phase_at_crossover=-102.51, crossover_mhz=0.72326, phase_margin_deg=77.486
stability fast_hot iph=1e-06 range_h=1 vdd=1.62: iref_ua=1.2726, loop_dc_db=26.238, crossover=3.8735e+06, phase_at_crossover=-110.68, crossover_mhz=3.8735, phase_margin_deg=69.318
row stability_l, met on the schematic: 77.4862 deg (at least 45) at fast_hot iph=1e-07 range_h=0 vdd=1.62
row stability_h, met on the schematic: 69.3179 deg (at least 45) at fast_hot iph=1e-06 range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml noise --corner fast_hot --samples 0 --at vdd=1.62
noise fast_hot iph=1e-08 range_h=0 vdd=1.62: iref_ua=1.2726, out_noise_uv=40.97..40.97, contrast=0.10599, onoise_total=1.6785e-09, contrast_pct=0.10599
row noise, met on the schematic: 0.105993 % (at most 0.15) at fast_hot iph=1e-08 range_h=0 vdd=1.62
row noise_stretch, missed on the schematic: 0.105993 % (at most 0.08) at fast_hot iph=1e-08 range_h=0 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml supply --corner fast_hot --samples 0 --at vdd=1.62
supply fast_hot iph=1e-06 range_h=1 vdd=1.62: idd=-2.4423e-05, iref_ua=1.2726, idd_ua=24.423
row supply_current, met on the schematic: 24.423 uA (at most 34) at fast_hot iph=1e-06 range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml startup --corner fast_hot --samples 0 --at vdd=1.62
startup fast_hot vdd=1.62: final=1.2726e-06, leg_final=6.5727e-08, strip=0.015923, kelvin=343.15, iref_final_ua=1.2726, iref_expected_ua=1.2888, leg_ua=0.065727, settle_us=26.23
row startup, met on the schematic: 26.23 us (at most 50) at fast_hot vdd=1.62
$ signoff sim signoff/crossings/crossings.toml range_threshold --corner fast_hot --samples 0 --at vdd=1.62
range_threshold fast_hot vdd=1.62: t_coarse=0.0023719..0.0033299, t_fine=0.0062059..0.0081954, i_up_na=57.169, sense_idd_ua=0.073418..0.1771, i_down_na=22.168, t_answer=4.6719e-05..6.4206e-05, delay_up_us=44.206, above_changes=1, delay_down_us=26.719, vds_l_v=0.99491, share_l=0.1552, share_change_l_pct=2.4697, vds_h_v=0.82973, share_h=0.16507, share_change_h_pct=3.8922
row threshold_up, met on the schematic: 57.1688 nA (at least 10, at most 100) at fast_hot vdd=1.62
row threshold_down, met on the schematic: 22.1675 nA (at least 10, at most 100) at fast_hot vdd=1.62
row threshold_up_aim, met on the schematic: 57.1688 nA (at least 35, at most 75) at fast_hot vdd=1.62
row threshold_down_aim, met on the schematic: 22.1675 nA (at least 12, at most 27) at fast_hot vdd=1.62
row sense_supply, met on the schematic: 0.177098 uA (at most 2.5) at fast_hot vdd=1.62; 4 values from 0.073418 to 0.1771
row replica_vds_l, met on the schematic: 0.994908 V (at least 0.3) at fast_hot vdd=1.62
row replica_vds_h, met on the schematic: 0.829732 V (at least 0.3) at fast_hot vdd=1.62
row share_change_l, missed on the schematic: 2.46967 % (at most 2) at fast_hot vdd=1.62
row share_change_h, missed on the schematic: 3.8922 % (at most 2) at fast_hot vdd=1.62
row above_delay_up, met on the schematic: 44.206 us (at most 100) at fast_hot vdd=1.62
row above_delay_down, met on the schematic: 26.719 us (at most 100) at fast_hot vdd=1.62
row above_changes, met on the schematic: 1 (at least 1, at most 1) at fast_hot vdd=1.62
$ signoff sim signoff/crossings/crossings.toml above_kick --corner fast_hot --samples 0 --at vdd=1.62
above_kick fast_hot vdd=1.62: t_flip=0.00040023..0.0013878, threshold_l_na=57.166, t_first=4.6266e-05..6.4631e-05, t_second=0.00044166..0.00049617, out_start=0.35038..0.49348, out_middle=0.34898..0.49348, out_end=0.34872..0.49348, delay_l_rise_us=44.631, delay_l_fall_us=21.66, iref_ua=1.2726, kick_l_rise_mv=0.0023355, kick_mv=0.00073081..0.0029888, kick_l_fall_mv=0.0029888, threshold_h_na=22.05, delay_h_fall_us=26.266, delay_h_rise_us=76.172, kick_h_fall_mv=0.0029474, kick_h_rise_mv=0.00073081
row above_kick, met on the schematic: 0.00298878 mV (at most 0.2) at fast_hot vdd=1.62; 4 values from 0.00073081 to 0.0029888
$ signoff sim signoff/crossings/crossings.toml supply_rejection --corner fast_hot --samples 0 --at vdd=1.62
supply_rejection fast_hot vdd=1.62: iref_ua=1.2726, out_v=0.41671, out_per_pct_uv=387.87, psrr_100hz_pct_mv=0.018244, psrr_10khz_pct_mv=0.023005, psrr_100khz_pct_mv=0.1044, psrr_1mhz_pct_mv=0.2545, psrr_worst_pct_mv=0.2545, f_worst_khz=1001, vsg_load_100hz_uv_mv=7.5277, vsg_load_10khz_uv_mv=7.5508, vsg_load_100khz_uv_mv=8.6908, vsg_load_1mhz_uv_mv=9.7871, vg_ripple_100hz_uv_mv=1.1103, vg_ripple_10khz_uv_mv=5.0245, vg_ripple_100khz_uv_mv=36.079, vg_ripple_1mhz_uv_mv=90.331, vbn_ripple_100hz_uv_mv=6.5232, vbn_ripple_10khz_uv_mv=6.5416, vbn_ripple_100khz_uv_mv=7.437, vbn_ripple_1mhz_uv_mv=6.7304, psrr_bias_100hz_pct_mv=1.2664, psrr_bias_10khz_pct_mv=3.0745, psrr_bias_100khz_pct_mv=13.473, psrr_bias_1mhz_pct_mv=10.404, psrr_amp_100hz_pct_mv=1.2676, psrr_amp_10khz_pct_mv=3.0949, psrr_amp_100khz_pct_mv=13.679, psrr_amp_1mhz_pct_mv=10.725, psrr_fb_100hz_pct_mv=0.012231 and 19 more
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner fast_hot --samples 0 --at vdd=1.62
block_bias_ref fast_hot vdd=1.62: iref_final=1.2726e-06, ileg_final=6.5701e-08, istart_final=1.4946e-12, iblock_final=4.3117e-06, vbp_final=0.53901, vbn_final=0.59997, vbp_sense_final=0.53911, vbn_sense_final=0.59651, iref_end=1.2726e-06, iref_ua=1.2726, ileg_ua=0.065701, istart_ua=1.4946e-06, iblock_ua=4.3117, settle_us=24.79, vbp=0.53901, vbn=0.59997, vbp_sense=0.53911, vbn_sense=0.59651, iref_end_ua=1.2726, restart_us=8.4744
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner fast_hot --samples 0 --at vdd=1.62
block_loop_amp fast_hot vdd=1.62: ibias_ua=1.2726, vg_l=0.88008, vg_h=0.87967, vpd_l=0.38176, vpd_h=0.38136, idd_l_ua=2.577, idd_h_ua=12.703, vg_low=0.5464, vg_high=1.2917, load_low_pct=2.8472, load_high_pct=-0.88926, a_l=24.746..24.746, a_h=25.423..25.424, a_c=25.423, a_d=24.746, a_low=16.982..16.982, a_high=32.951..32.951, fo_l=7.1019e+05, fo_h=2.9779e+06, fo_c=2.0582e+06, fo_d=4.7317e+05, gain=24.746..25.424, fo_l_mhz=0.71019, fo_h_mhz=2.9779, tau_h_ns=53.445, cvg_h_ff=371.35, cvg_l_ff=298.88, vn_l_uv=14.069, vn_l_wt_uv=17.335
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner fast_hot --samples 0 --at vdd=1.62
block_feedback fast_hot vdd=1.62: vg_1n=0.77725, vg_10n=0.87019..0.87019, vg_100n=0.96796, n_1n_10n=1.365, n_10n_100n=1.436, vgk=0.77725..0.96796, vs_10n=0.87037, hold_offset_mv=158.54, hold_ps=5.9959, cvg_l_ff=110.96, cvg_pd_ff=51.771, slope_mv_dec=95.192, conformity_mv=1.7594
$ signoff sim signoff/crossings/crossings.toml block_follower --corner fast_hot --samples 0 --at vdd=1.62
block_follower fast_hot vdd=1.62: iref_ua=1.2726, idd_ua=6.3493, gm_id=21.87, gain=0.98567, bw_hz=8.0273e+06, bw_mhz=8.0273, vout_06=0.2509..0.2509, vout_08=0.44805..0.44805, vout_10=0.64518..0.64518, vout_12=0.84215..0.84215, vg_out=0.54823..0.54823, vg_ref=0.8527, isat=6.3391e-06, vg_sat=0.47809..0.47809, vg_min=0.54823, vn_sink_uv=2.733, vn_vbn_uv=6.0983, vn_out_uv=6.6827, vn_contrast_pct=0.020883, vn_follower_uv=2.7234, vn_total_uv=13.949, total_contrast_pct=0.043592
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner fast_hot --samples 0 --at vdd=1.62
block_pd_sink fast_hot vdd=1.62: sink_on=2.8637e-07, sink_na=286.37, vg_set=0.31213..0.31213, vg_release=0.71009..0.71009, set_at=0.0043021, set_us=2.08, leak=1.4669e-12, leak_pa=1.4669
```

## ss, 1.98 V, 0 C

```
$ signoff sim signoff/crossings/crossings.toml function --corner slow_cold --samples 0 --at vdd=1.98
function slow_cold vdd=1.98: l_1n=0.52099, l_10n=0.59182, l_100n=0.66683, l_10n_again=0.59182, h_10n=0.51961, h_100n=0.59073, h_1u=0.66582, h_100n_again=0.59073, l_100n_again=0.66683, decade_mv=70.829..75.091, step_lh_mv=-72.202, step_hl_mv=76.099, repeat_l_mv=-0.0031, out_final=0.51961..0.66683, pd_hold=0.50397..0.50863, iref_final=8.3669e-07..8.3669e-07, pd_swing_lh_10n_mv=8.9375, pd_above_lh_10n_mv=8.9375, settle_lh_10n_us=31.64, iref_lh_10n_ua=0.83669, pd_swing_hl_100n_mv=6.8383, pd_above_hl_100n_mv=2.3401, settle_hl_100n_us=4.839, iref_hl_100n_ua=0.83669, pd_swing_lh_100n_mv=14.529, pd_above_lh_100n_mv=6.3262, settle_lh_100n_us=5.2194, iref_lh_100n_ua=0.83669, pd_swing_hl_10n_mv=3.316, pd_above_hl_10n_mv=2.2884 and 2 more
row function_tt, met on the schematic: 70.8286 mV (at least 55, at most 115) at slow_cold vdd=1.98; 4 values from 70.829 to 75.091
row function, met on the schematic: 70.8286 mV (at least 55, at most 115) at slow_cold vdd=1.98; 4 values from 70.829 to 75.091
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner slow_cold --samples 0 --at vdd=1.98
dc_sweep slow_cold range_h=0 vdd=1.98: iref_ua=0.83669, iref_min_ua=0.83669, out_bottom_v=0.52107, vg_top_v=1.111, load_headroom_v=0.86901, vpd_bottom_v=0.50859, vpd_top_v=0.50397, slope_mv_dec=72.675, conformity_mv=1.6138
dc_sweep slow_cold range_h=1 vdd=1.98: iref_ua=0.83669, iref_min_ua=0.83669, out_bottom_v=0.51962, vg_top_v=1.1099, load_headroom_v=0.87003, vpd_bottom_v=0.50862, vpd_top_v=0.504, slope_mv_dec=72.879, conformity_mv=1.5309
row conformity_l, met on the schematic: 1.6138 mV (at most 8) at slow_cold range_h=0 vdd=1.98
row conformity_h, met on the schematic: 1.5309 mV (at most 8) at slow_cold range_h=1 vdd=1.98
row slope_l, met on the schematic: 72.6752 mV/decade (at least 55, at most 115) at slow_cold range_h=0 vdd=1.98
row slope_h, met on the schematic: 72.8794 mV/decade (at least 55, at most 115) at slow_cold range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner slow_cold --samples 0 --at vdd=1.98
bandwidth slow_cold iph=1e-08 range_h=0 vdd=1.98: iref_ua=0.83669, out_v=0.59183, gain_lf=-30.06, peak_db=-30.059, peaking_db=0.00033, f3db=1.1113e+05, bw_khz=111.12
row bandwidth, met on the schematic: 111.125 kHz (at least 20) at slow_cold iph=1e-08 range_h=0 vdd=1.98
row bandwidth_stretch, met on the schematic: 111.125 kHz (at least 60) at slow_cold iph=1e-08 range_h=0 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml overshoot --corner slow_cold --samples 0 --at vdd=1.98
overshoot slow_cold iph=1e-09 range_h=0 vdd=1.98: iref_ua=0.83669, base=0.52108, high=0.52395, low=0.52108, peak=0.52395, trough=0.52108, step_up_mv=2.8765, step_down_mv=2.8767, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0
overshoot slow_cold iph=9.091e-08 range_h=0 vdd=1.98: iref_ua=0.83669, base=0.6636, high=0.66684, low=0.6636, peak=0.66745, trough=0.66301, step_up_mv=3.2437, step_down_mv=3.2437, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=18.152..18.673
overshoot slow_cold iph=1e-08 range_h=1 vdd=1.98: iref_ua=0.83669, base=0.51962, high=0.52249, low=0.51966, peak=0.5225, trough=0.51965, step_up_mv=2.8695, step_down_mv=2.8243, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=0.49138..0.6267
overshoot slow_cold iph=9.091e-07 range_h=1 vdd=1.98: iref_ua=0.83669, base=0.66258, high=0.66582, low=0.66258, peak=0.66622, trough=0.66221, step_up_mv=3.2423, step_down_mv=3.2423, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=11.603..12.066
row overshoot_l_bottom, met on the schematic: 0 % (at most 30) at slow_cold iph=1e-09 range_h=0 vdd=1.98
row overshoot_l_top, met on the schematic: 18.6731 % (at most 30) at slow_cold iph=9.091e-08 range_h=0 vdd=1.98; 2 values from 18.152 to 18.673
row overshoot_h_bottom, met on the schematic: 0.626704 % (at most 30) at slow_cold iph=1e-08 range_h=1 vdd=1.98; 2 values from 0.49138 to 0.6267
row overshoot_h_top, met on the schematic: 12.0655 % (at most 30) at slow_cold iph=9.091e-07 range_h=1 vdd=1.98; 2 values from 11.603 to 12.066
$ signoff sim signoff/crossings/crossings.toml stability --corner slow_cold --samples 0 --at vdd=1.98
stability slow_cold iph=1e-07 range_h=0 vdd=1.98: iref_ua=0.83669, loop_dc_db=28.795, crossover=7.7065e+05, phase_at_crossover=-128.14, crossover_mhz=0.77065, phase_margin_deg=51.863
stability slow_cold iph=1e-06 range_h=1 vdd=1.98: iref_ua=0.83669, loop_dc_db=28.795, crossover=3.3062e+06, phase_at_crossover=-123.86, crossover_mhz=3.3062, phase_margin_deg=56.139
row stability_l, met on the schematic: 51.863 deg (at least 45) at slow_cold iph=1e-07 range_h=0 vdd=1.98
row stability_h, met on the schematic: 56.1392 deg (at least 45) at slow_cold iph=1e-06 range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml noise --corner slow_cold --samples 0 --at vdd=1.98
noise slow_cold iph=1e-08 range_h=0 vdd=1.98: iref_ua=0.83669, out_noise_uv=35.885..35.885, contrast=0.1144, onoise_total=1.2877e-09, contrast_pct=0.1144
row noise, met on the schematic: 0.114398 % (at most 0.15) at slow_cold iph=1e-08 range_h=0 vdd=1.98
row noise_stretch, missed on the schematic: 0.114398 % (at most 0.08) at slow_cold iph=1e-08 range_h=0 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml supply --corner slow_cold --samples 0 --at vdd=1.98
supply slow_cold iph=1e-06 range_h=1 vdd=1.98: idd=-1.6483e-05, iref_ua=0.83669, idd_ua=16.483
row supply_current, met on the schematic: 16.483 uA (at most 34) at slow_cold iph=1e-06 range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml startup --corner slow_cold --samples 0 --at vdd=1.98
startup slow_cold vdd=1.98: final=8.3669e-07, leg_final=1.1951e-07, strip=0.01986, kelvin=273.15, iref_final_ua=0.83669, iref_expected_ua=0.82251, leg_ua=0.11951, settle_us=27.511
row startup, met on the schematic: 27.511 us (at most 50) at slow_cold vdd=1.98
$ signoff sim signoff/crossings/crossings.toml range_threshold --corner slow_cold --samples 0 --at vdd=1.98
range_threshold slow_cold vdd=1.98: t_coarse=0.002271..0.0042583, t_fine=0.0046106..0.0047132, i_up_na=46.062, sense_idd_ua=0.023003..0.1562, i_down_na=15.339, t_answer=5.7206e-05..7.3513e-05, delay_up_us=53.513, above_changes=1, delay_down_us=37.206, vds_l_v=0.93951, share_l=0.12683, share_change_l_pct=1.4991, vds_h_v=0.79293, share_h=0.15703, share_change_h_pct=3.7238
row threshold_up, met on the schematic: 46.0621 nA (at least 10, at most 100) at slow_cold vdd=1.98
row threshold_down, met on the schematic: 15.3387 nA (at least 10, at most 100) at slow_cold vdd=1.98
row threshold_up_aim, met on the schematic: 46.0621 nA (at least 35, at most 75) at slow_cold vdd=1.98
row threshold_down_aim, met on the schematic: 15.3387 nA (at least 12, at most 27) at slow_cold vdd=1.98
row sense_supply, met on the schematic: 0.156198 uA (at most 2.5) at slow_cold vdd=1.98; 4 values from 0.023003 to 0.1562
row replica_vds_l, met on the schematic: 0.939509 V (at least 0.3) at slow_cold vdd=1.98
row replica_vds_h, met on the schematic: 0.792932 V (at least 0.3) at slow_cold vdd=1.98
row share_change_l, met on the schematic: 1.49915 % (at most 2) at slow_cold vdd=1.98
row share_change_h, missed on the schematic: 3.72378 % (at most 2) at slow_cold vdd=1.98
row above_delay_up, met on the schematic: 53.5128 us (at most 100) at slow_cold vdd=1.98
row above_delay_down, met on the schematic: 37.2059 us (at most 100) at slow_cold vdd=1.98
row above_changes, met on the schematic: 1 (at least 1, at most 1) at slow_cold vdd=1.98
$ signoff sim signoff/crossings/crossings.toml above_kick --corner slow_cold --samples 0 --at vdd=1.98
above_kick slow_cold vdd=1.98: t_flip=0.00045959..0.0015585, threshold_l_na=46.315, t_first=5.64e-05..7.1923e-05, t_second=0.00045201..0.00054498, out_start=0.5257..0.64708, out_middle=0.52562..0.64708, out_end=0.5256..0.64708, delay_l_rise_us=51.922, delay_l_fall_us=32.011, iref_ua=0.83669, kick_l_rise_mv=0.0016773, kick_mv=0.00071985..0.0016773, kick_l_fall_mv=0.00113, threshold_h_na=15.208, delay_h_fall_us=36.4, delay_h_rise_us=124.98, kick_h_fall_mv=0.00093289, kick_h_rise_mv=0.00071985
row above_kick, met on the schematic: 0.0016773 mV (at most 0.2) at slow_cold vdd=1.98; 4 values from 0.00071985 to 0.0016773
$ signoff sim signoff/crossings/crossings.toml supply_rejection --corner slow_cold --samples 0 --at vdd=1.98
supply_rejection slow_cold vdd=1.98: iref_ua=0.83669, out_v=0.59183, out_per_pct_uv=314.06, psrr_100hz_pct_mv=0.017818, psrr_10khz_pct_mv=0.0186, psrr_100khz_pct_mv=0.13107, psrr_1mhz_pct_mv=0.38747, psrr_worst_pct_mv=0.38747, f_worst_khz=1001, vsg_load_100hz_uv_mv=6.1024, vsg_load_10khz_uv_mv=6.1568, vsg_load_100khz_uv_mv=8.0089, vsg_load_1mhz_uv_mv=8.876, vg_ripple_100hz_uv_mv=1.6485, vg_ripple_10khz_uv_mv=3.2197, vg_ripple_100khz_uv_mv=39.848, vg_ripple_1mhz_uv_mv=114.32, vbn_ripple_100hz_uv_mv=5.271, vbn_ripple_10khz_uv_mv=5.315, vbn_ripple_100khz_uv_mv=6.7927, vbn_ripple_1mhz_uv_mv=5.7876, psrr_bias_100hz_pct_mv=1.9009, psrr_bias_10khz_pct_mv=3.9449, psrr_bias_100khz_pct_mv=21.792, psrr_bias_1mhz_pct_mv=15.513, psrr_amp_100hz_pct_mv=1.9013, psrr_amp_10khz_pct_mv=3.9592, psrr_amp_100khz_pct_mv=22.124, psrr_amp_1mhz_pct_mv=15.906, psrr_fb_100hz_pct_mv=0.014328 and 19 more
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner slow_cold --samples 0 --at vdd=1.98
block_bias_ref slow_cold vdd=1.98: iref_final=8.3668e-07, ileg_final=1.1948e-07, istart_final=8.2751e-15, iblock_final=2.9162e-06, vbp_final=0.80398, vbn_final=0.64565, vbp_sense_final=0.80371, vbn_sense_final=0.64244, iref_end=8.3666e-07, iref_ua=0.83668, ileg_ua=0.11948, istart_ua=8.2751e-09, iblock_ua=2.9162, settle_us=26.63, vbp=0.80398, vbn=0.64565, vbp_sense=0.80371, vbn_sense=0.64244, iref_end_ua=0.83666, restart_us=11.24
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner slow_cold --samples 0 --at vdd=1.98
block_loop_amp slow_cold vdd=1.98: ibias_ua=0.83669, vg_l=1.0068, vg_h=1.0068, vpd_l=0.5072, vpd_h=0.50719, idd_l_ua=1.671, idd_h_ua=8.3533, vg_low=0.66863, vg_high=1.6639, load_low_pct=0.088787, load_high_pct=-1.0179, a_l=31.529..31.529, a_h=31.598..31.598, a_c=31.598, a_d=31.529, a_low=26.058..26.058, a_high=38.441..38.441, fo_l=3.7721e+05, fo_h=1.6949e+06, fo_c=1.1747e+06, fo_d=2.5467e+05, gain=31.529..31.598, fo_l_mhz=0.37721, fo_h_mhz=1.6949, tau_h_ns=93.903, cvg_h_ff=377.42, cvg_l_ff=323.51, vn_l_uv=15.783, vn_l_wt_uv=19.444
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner slow_cold --samples 0 --at vdd=1.98
block_feedback slow_cold vdd=1.98: vg_1n=0.91629, vg_10n=0.99086..0.99086, vg_100n=1.0697, n_1n_10n=1.376, n_10n_100n=1.4553, vgk=0.91629..1.0697, vs_10n=0.99086, hold_offset_mv=321.7, hold_ps=2.6912, cvg_l_ff=123.51, cvg_pd_ff=63.928, slope_mv_dec=76.503, conformity_mv=1.6412
$ signoff sim signoff/crossings/crossings.toml block_follower --corner slow_cold --samples 0 --at vdd=1.98
block_follower slow_cold vdd=1.98: iref_ua=0.83669, idd_ua=4.1534, gm_id=27.364, gain=0.98806, bw_hz=6.3771e+06, bw_mhz=6.3771, vout_06=0.16218..0.16218, vout_08=0.35962..0.35962, vout_10=0.55722..0.55722, vout_12=0.75474..0.75474, vg_out=0.6384..0.6384, vg_ref=0.94208, isat=4.1613e-06, vg_sat=0.54409..0.5441, vg_min=0.6384, vn_sink_uv=2.708, vn_vbn_uv=6.0444, vn_out_uv=6.6233, vn_contrast_pct=0.020698, vn_follower_uv=2.3006, vn_total_uv=13.246, total_contrast_pct=0.041392
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner slow_cold --samples 0 --at vdd=1.98
block_pd_sink slow_cold vdd=1.98: sink_on=1.4881e-07, sink_na=148.81, vg_set=0.44455..0.44455, vg_release=1.0299..1.0299, set_at=0.0043032, set_us=3.194, leak=5.4311e-13, leak_pa=0.54311
```

## ss, 1.98 V, 70 C

```
$ signoff sim signoff/crossings/crossings.toml function --corner slow_hot --samples 0 --at vdd=1.98
function slow_hot vdd=1.98: l_1n=0.38818, l_10n=0.47606, l_100n=0.56891, l_10n_again=0.47622, h_10n=0.38603, h_100n=0.47467, h_1u=0.56773, h_100n_again=0.47467, l_100n_again=0.56896, decade_mv=87.887..93.051, step_lh_mv=-90.183, step_hl_mv=94.283, repeat_l_mv=0.0439, out_final=0.38603..0.56896, pd_hold=0.43512..0.44214, iref_final=1.0001e-06, pd_swing_lh_10n_mv=8.7284, pd_above_lh_10n_mv=5.6987, settle_lh_10n_us=21.259, iref_lh_10n_ua=1.0001, pd_swing_hl_100n_mv=6.247, pd_above_hl_100n_mv=3.5007, settle_hl_100n_us=5.478, iref_hl_100n_ua=1.0001, pd_swing_lh_100n_mv=11.226, pd_above_lh_100n_mv=6.6661, settle_lh_100n_us=6.1232, iref_lh_100n_ua=1.0001, pd_swing_hl_10n_mv=3.4893, pd_above_hl_10n_mv=3.4893 and 2 more
row function_tt, met on the schematic: 93.0509 mV (at least 55, at most 115) at slow_hot vdd=1.98; 4 values from 87.887 to 93.051
row function, met on the schematic: 93.0509 mV (at least 55, at most 115) at slow_hot vdd=1.98; 4 values from 87.887 to 93.051
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner slow_hot --samples 0 --at vdd=1.98
dc_sweep slow_hot range_h=0 vdd=1.98: iref_ua=1.0001, iref_min_ua=1.0001, out_bottom_v=0.38902, vg_top_v=0.95682, load_headroom_v=1.0232, vpd_bottom_v=0.44207, vpd_top_v=0.43512, slope_mv_dec=89.893, conformity_mv=1.8959
dc_sweep slow_hot range_h=1 vdd=1.98: iref_ua=1.0001, iref_min_ua=1.0001, out_bottom_v=0.38604, vg_top_v=0.95555, load_headroom_v=1.0244, vpd_bottom_v=0.44214, vpd_top_v=0.43514, slope_mv_dec=90.633, conformity_mv=1.6601
row conformity_l, met on the schematic: 1.8959 mV (at most 8) at slow_hot range_h=0 vdd=1.98
row conformity_h, met on the schematic: 1.6601 mV (at most 8) at slow_hot range_h=1 vdd=1.98
row slope_l, met on the schematic: 89.8928 mV/decade (at least 55, at most 115) at slow_hot range_h=0 vdd=1.98
row slope_h, met on the schematic: 90.6333 mV/decade (at least 55, at most 115) at slow_hot range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner slow_hot --samples 0 --at vdd=1.98
bandwidth slow_hot iph=1e-08 range_h=0 vdd=1.98: iref_ua=1.0001, out_v=0.47626, gain_lf=-28.188, peak_db=-28.187, peaking_db=0.00041, f3db=75246, bw_khz=75.246
row bandwidth, met on the schematic: 75.246 kHz (at least 20) at slow_hot iph=1e-08 range_h=0 vdd=1.98
row bandwidth_stretch, met on the schematic: 75.246 kHz (at least 60) at slow_hot iph=1e-08 range_h=0 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml overshoot --corner slow_hot --samples 0 --at vdd=1.98
overshoot slow_hot iph=1e-09 range_h=0 vdd=1.98: iref_ua=1.0001, base=0.38902, high=0.39251, low=0.38902, peak=0.39251, trough=0.38902, step_up_mv=3.4945, step_down_mv=3.4951, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0.0057233..0.017167
overshoot slow_hot iph=9.091e-08 range_h=0 vdd=1.98: iref_ua=1.0001, base=0.56499, high=0.56897, low=0.56499, peak=0.56941, trough=0.56457, step_up_mv=3.9818, step_down_mv=3.9817, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=10.408..11.098
overshoot slow_hot iph=1e-08 range_h=1 vdd=1.98: iref_ua=1.0001, base=0.38604, high=0.38953, low=0.38619, peak=0.38957, trough=0.38614, step_up_mv=3.4939, step_down_mv=3.3459, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=1.1706..1.3778
overshoot slow_hot iph=9.091e-07 range_h=1 vdd=1.98: iref_ua=1.0001, base=0.56373, high=0.56773, low=0.56373, peak=0.56804, trough=0.56345, step_up_mv=3.9908, step_down_mv=3.9908, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=7.2467..7.7979
row overshoot_l_bottom, met on the schematic: 0.0171669 % (at most 30) at slow_hot iph=1e-09 range_h=0 vdd=1.98; 2 values from 0.0057233 to 0.017167
row overshoot_l_top, met on the schematic: 11.098 % (at most 30) at slow_hot iph=9.091e-08 range_h=0 vdd=1.98; 2 values from 10.408 to 11.098
row overshoot_h_bottom, met on the schematic: 1.37781 % (at most 30) at slow_hot iph=1e-08 range_h=1 vdd=1.98; 2 values from 1.1706 to 1.3778
row overshoot_h_top, met on the schematic: 7.79794 % (at most 30) at slow_hot iph=9.091e-07 range_h=1 vdd=1.98; 2 values from 7.2467 to 7.7979
$ signoff sim signoff/crossings/crossings.toml stability --corner slow_hot --samples 0 --at vdd=1.98
stability slow_hot iph=1e-07 range_h=0 vdd=1.98: iref_ua=1.0001, loop_dc_db=27.075, crossover=6.4344e+05, phase_at_crossover=-118.31, crossover_mhz=0.64344, phase_margin_deg=61.691
stability slow_hot iph=1e-06 range_h=1 vdd=1.98: iref_ua=1.0001, loop_dc_db=27.084, crossover=3.0146e+06, phase_at_crossover=-117.61, crossover_mhz=3.0146, phase_margin_deg=62.386
row stability_l, met on the schematic: 61.6914 deg (at least 45) at slow_hot iph=1e-07 range_h=0 vdd=1.98
row stability_h, met on the schematic: 62.3861 deg (at least 45) at slow_hot iph=1e-06 range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml noise --corner slow_hot --samples 0 --at vdd=1.98
noise slow_hot iph=1e-08 range_h=0 vdd=1.98: iref_ua=1.0001, out_noise_uv=43.484..43.484, contrast=0.11191, onoise_total=1.8909e-09, contrast_pct=0.11191
row noise, met on the schematic: 0.111914 % (at most 0.15) at slow_hot iph=1e-08 range_h=0 vdd=1.98
row noise_stretch, missed on the schematic: 0.111914 % (at most 0.08) at slow_hot iph=1e-08 range_h=0 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml supply --corner slow_hot --samples 0 --at vdd=1.98
supply slow_hot iph=1e-06 range_h=1 vdd=1.98: idd=-1.9479e-05, iref_ua=1.0001, idd_ua=19.479
row supply_current, met on the schematic: 19.4793 uA (at most 34) at slow_hot iph=1e-06 range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml startup --corner slow_hot --samples 0 --at vdd=1.98
startup slow_hot vdd=1.98: final=1.0001e-06, leg_final=1.0915e-07, strip=0.020586, kelvin=343.15, iref_final_ua=1.0001, iref_expected_ua=0.99689, leg_ua=0.10915, settle_us=26.93
row startup, met on the schematic: 26.93 us (at most 50) at slow_hot vdd=1.98
$ signoff sim signoff/crossings/crossings.toml range_threshold --corner slow_hot --samples 0 --at vdd=1.98
range_threshold slow_hot vdd=1.98: t_coarse=0.0027672..0.0036572, t_fine=0.0045979..0.0054558, i_up_na=51.06, sense_idd_ua=0.035143..0.16237, i_down_na=17.274, t_answer=5.5978e-05..7.492e-05, delay_up_us=54.92, above_changes=1, delay_down_us=35.978, vds_l_v=1.1454, share_l=0.13205, share_change_l_pct=2.9618, vds_h_v=0.97872, share_h=0.16202, share_change_h_pct=3.6798
row threshold_up, met on the schematic: 51.06 nA (at least 10, at most 100) at slow_hot vdd=1.98
row threshold_down, met on the schematic: 17.2739 nA (at least 10, at most 100) at slow_hot vdd=1.98
row threshold_up_aim, met on the schematic: 51.06 nA (at least 35, at most 75) at slow_hot vdd=1.98
row threshold_down_aim, met on the schematic: 17.2739 nA (at least 12, at most 27) at slow_hot vdd=1.98
row sense_supply, met on the schematic: 0.162371 uA (at most 2.5) at slow_hot vdd=1.98; 4 values from 0.035143 to 0.16237
row replica_vds_l, met on the schematic: 1.14535 V (at least 0.3) at slow_hot vdd=1.98
row replica_vds_h, met on the schematic: 0.978725 V (at least 0.3) at slow_hot vdd=1.98
row share_change_l, missed on the schematic: 2.96182 % (at most 2) at slow_hot vdd=1.98
row share_change_h, missed on the schematic: 3.67978 % (at most 2) at slow_hot vdd=1.98
row above_delay_up, met on the schematic: 54.9205 us (at most 100) at slow_hot vdd=1.98
row above_delay_down, met on the schematic: 35.9778 us (at most 100) at slow_hot vdd=1.98
row above_changes, met on the schematic: 1 (at least 1, at most 1) at slow_hot vdd=1.98
$ signoff sim signoff/crossings/crossings.toml above_kick --corner slow_hot --samples 0 --at vdd=1.98
above_kick slow_hot vdd=1.98: t_flip=0.00059882..0.0013004, threshold_l_na=50.861, t_first=5.492e-05..7.6072e-05, t_second=0.0004471..0.00052524, out_start=0.39834..0.5485, out_middle=0.39808..0.5485, out_end=0.39801..0.5485, delay_l_rise_us=56.072, delay_l_fall_us=27.103, iref_ua=1.0001, kick_l_rise_mv=0.0020296, kick_mv=0.0013682..0.0026816, kick_l_fall_mv=0.0026816, threshold_h_na=17.113, delay_h_fall_us=34.92, delay_h_rise_us=105.24, kick_h_fall_mv=0.0019893, kick_h_rise_mv=0.0013682
row above_kick, met on the schematic: 0.00268158 mV (at most 0.2) at slow_hot vdd=1.98; 4 values from 0.0013682 to 0.0026816
$ signoff sim signoff/crossings/crossings.toml supply_rejection --corner slow_hot --samples 0 --at vdd=1.98
supply_rejection slow_hot vdd=1.98: iref_ua=1.0001, out_v=0.47626, out_per_pct_uv=389.6, psrr_100hz_pct_mv=0.014839, psrr_10khz_pct_mv=0.015964, psrr_100khz_pct_mv=0.10917, psrr_1mhz_pct_mv=0.29499, psrr_worst_pct_mv=0.29499, f_worst_khz=1001, vsg_load_100hz_uv_mv=6.0778, vsg_load_10khz_uv_mv=6.1361, vsg_load_100khz_uv_mv=8.0776, vsg_load_1mhz_uv_mv=8.9669, vg_ripple_100hz_uv_mv=1.8743, vg_ripple_10khz_uv_mv=3.7389, vg_ripple_100khz_uv_mv=40.175, vg_ripple_1mhz_uv_mv=106.97, vbn_ripple_100hz_uv_mv=5.3094, vbn_ripple_10khz_uv_mv=5.3565, vbn_ripple_100khz_uv_mv=6.908, vbn_ripple_1mhz_uv_mv=5.8582, psrr_bias_100hz_pct_mv=1.551, psrr_bias_10khz_pct_mv=3.7838, psrr_bias_100khz_pct_mv=17.672, psrr_bias_1mhz_pct_mv=11.577, psrr_amp_100hz_pct_mv=1.5512, psrr_amp_10khz_pct_mv=3.7987, psrr_amp_100khz_pct_mv=17.939, psrr_amp_1mhz_pct_mv=11.849, psrr_fb_100hz_pct_mv=0.011937 and 19 more
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner slow_hot --samples 0 --at vdd=1.98
block_bias_ref slow_hot vdd=1.98: iref_final=1.0001e-06, ileg_final=1.0912e-07, istart_final=7.4659e-13, iblock_final=3.4588e-06, vbp_final=0.89756, vbn_final=0.61667, vbp_sense_final=0.89709, vbn_sense_final=0.61425, iref_end=1e-06, iref_ua=1.0001, ileg_ua=0.10912, istart_ua=7.4659e-07, iblock_ua=3.4588, settle_us=25.97, vbp=0.89756, vbn=0.61667, vbp_sense=0.89709, vbn_sense=0.61425, iref_end_ua=1, restart_us=10.763
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner slow_hot --samples 0 --at vdd=1.98
block_loop_amp slow_hot vdd=1.98: ibias_ua=1.0001, vg_l=0.93479, vg_h=0.93476, vpd_l=0.43593, vpd_h=0.4359, idd_l_ua=2.0011, idd_h_ua=9.9974, vg_low=0.59848, vg_high=1.6562, load_low_pct=0.30635, load_high_pct=-0.97131, a_l=27.141, a_h=27.203..27.204, a_c=27.204, a_d=27.14, a_low=22.459..22.459, a_high=33.263..33.263, fo_l=4.1951e+05, fo_h=1.8567e+06, fo_c=1.2951e+06, fo_d=2.8395e+05, gain=27.141..27.203, fo_l_mhz=0.41951, fo_h_mhz=1.8567, tau_h_ns=85.718, cvg_h_ff=391.77, cvg_l_ff=328.37, vn_l_uv=17.391, vn_l_wt_uv=21.48
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner slow_hot --samples 0 --at vdd=1.98
block_feedback slow_hot vdd=1.98: vg_1n=0.80796, vg_10n=0.90092..0.90092, vg_100n=0.99874, n_1n_10n=1.3653, n_10n_100n=1.4368, vgk=0.80796..0.99874, vs_10n=0.90092, hold_offset_mv=214.32, hold_ps=9.2577, cvg_l_ff=121.5, cvg_pd_ff=62.531, slope_mv_dec=95.223, conformity_mv=1.7799
$ signoff sim signoff/crossings/crossings.toml block_follower --corner slow_hot --samples 0 --at vdd=1.98
block_follower slow_hot vdd=1.98: iref_ua=1.0001, idd_ua=4.9907, gm_id=22.168, gain=0.98715, bw_hz=6.2922e+06, bw_mhz=6.2922, vout_06=0.21684..0.21684, vout_08=0.41417, vout_10=0.61159..0.61159, vout_12=0.80893..0.80893, vg_out=0.58288..0.58288, vg_ref=0.88694, isat=4.9883e-06, vg_sat=0.50707..0.50707, vg_min=0.58288, vn_sink_uv=2.9163, vn_vbn_uv=6.5098, vn_out_uv=7.1331, vn_contrast_pct=0.022291, vn_follower_uv=2.7164, vn_total_uv=14.461, total_contrast_pct=0.045191
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner slow_hot --samples 0 --at vdd=1.98
block_pd_sink slow_hot vdd=1.98: sink_on=1.8386e-07, sink_na=183.86, vg_set=0.36444..0.36444, vg_release=0.83042..0.83042, set_at=0.0043046, set_us=4.581, leak=9.7403e-13, leak_pa=0.97403
```

## ss, 1.62 V, 0 C, low res and cap

```
$ signoff sim signoff/crossings/crossings.toml function --corner slow_cold_low_rc --samples 0
function slow_cold_low_rc: l_1n=0.52029, l_10n=0.59103, l_100n=0.66599, l_10n_again=0.59103, h_10n=0.51892, h_100n=0.58995, h_1u=0.66499, h_100n_again=0.58995, l_100n_again=0.66599, decade_mv=70.743..75.032, step_lh_mv=-72.114, step_hl_mv=76.038, repeat_l_mv=-0.0024, out_final=0.51892..0.66599, pd_hold=0.51311..0.51776, iref_final=1.0916e-06..1.0916e-06, pd_swing_lh_10n_mv=8.4411, pd_above_lh_10n_mv=8.4411, settle_lh_10n_us=25.705, iref_lh_10n_ua=1.0916, pd_swing_hl_100n_mv=6.0283, pd_above_hl_100n_mv=2.4132, settle_hl_100n_us=4.0342, iref_hl_100n_ua=1.0916, pd_swing_lh_100n_mv=13.342, pd_above_lh_100n_mv=6.6805, settle_lh_100n_us=4.2996, iref_lh_100n_ua=1.0916, pd_swing_hl_10n_mv=3.2801, pd_above_hl_10n_mv=2.2927 and 2 more
row function_tt, met on the schematic: 70.7431 mV (at least 55, at most 115) at slow_cold_low_rc; 4 values from 70.743 to 75.032
row function, met on the schematic: 70.7431 mV (at least 55, at most 115) at slow_cold_low_rc; 4 values from 70.743 to 75.032
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner slow_cold_low_rc --samples 0
dc_sweep slow_cold_low_rc range_h=0: iref_ua=1.0916, iref_min_ua=1.0916, out_bottom_v=0.52038, vg_top_v=1.1241, load_headroom_v=0.49588, vpd_bottom_v=0.51772, vpd_top_v=0.51311, slope_mv_dec=72.608, conformity_mv=1.6161
dc_sweep slow_cold_low_rc range_h=1: iref_ua=1.0916, iref_min_ua=1.0916, out_bottom_v=0.51892, vg_top_v=1.1231, load_headroom_v=0.4969, vpd_bottom_v=0.51776, vpd_top_v=0.51314, slope_mv_dec=72.812, conformity_mv=1.5332
row conformity_l, met on the schematic: 1.6161 mV (at most 8) at slow_cold_low_rc range_h=0
row conformity_h, met on the schematic: 1.5332 mV (at most 8) at slow_cold_low_rc range_h=1
row slope_l, met on the schematic: 72.6082 mV/decade (at least 55, at most 115) at slow_cold_low_rc range_h=0
row slope_h, met on the schematic: 72.8124 mV/decade (at least 55, at most 115) at slow_cold_low_rc range_h=1
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner slow_cold_low_rc --samples 0
bandwidth slow_cold_low_rc iph=1e-08 range_h=0: iref_ua=1.0916, out_v=0.59104, gain_lf=-30.067, peak_db=-30.067, peaking_db=0.00033, f3db=1.11e+05, bw_khz=111
row bandwidth, met on the schematic: 110.996 kHz (at least 20) at slow_cold_low_rc iph=1e-08 range_h=0
row bandwidth_stretch, met on the schematic: 110.996 kHz (at least 60) at slow_cold_low_rc iph=1e-08 range_h=0
$ signoff sim signoff/crossings/crossings.toml overshoot --corner slow_cold_low_rc --samples 0
overshoot slow_cold_low_rc iph=1e-09 range_h=0: iref_ua=1.0916, base=0.52038, high=0.52325, low=0.52038, peak=0.52325, trough=0.52038, step_up_mv=2.8719, step_down_mv=2.8721, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0
overshoot slow_cold_low_rc iph=9.091e-08 range_h=0: iref_ua=1.0916, base=0.66276, high=0.666, low=0.66276, peak=0.66647, trough=0.66231, step_up_mv=3.2396, step_down_mv=3.2396, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=13.863..14.483
overshoot slow_cold_low_rc iph=1e-08 range_h=1: iref_ua=1.0916, base=0.51892, high=0.5218, low=0.51895, peak=0.52181, trough=0.51894, step_up_mv=2.8807, step_down_mv=2.8552, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=0.28465..0.38526
overshoot slow_cold_low_rc iph=9.091e-07 range_h=1: iref_ua=1.0916, base=0.66175, high=0.66499, low=0.66175, peak=0.66537, trough=0.66139, step_up_mv=3.2383, step_down_mv=3.2383, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=11.185..11.732
row overshoot_l_bottom, met on the schematic: 0 % (at most 30) at slow_cold_low_rc iph=1e-09 range_h=0
row overshoot_l_top, met on the schematic: 14.4833 % (at most 30) at slow_cold_low_rc iph=9.091e-08 range_h=0; 2 values from 13.863 to 14.483
row overshoot_h_bottom, met on the schematic: 0.385262 % (at most 30) at slow_cold_low_rc iph=1e-08 range_h=1; 2 values from 0.28465 to 0.38526
row overshoot_h_top, met on the schematic: 11.7315 % (at most 30) at slow_cold_low_rc iph=9.091e-07 range_h=1; 2 values from 11.185 to 11.732
$ signoff sim signoff/crossings/crossings.toml stability --corner slow_cold_low_rc --samples 0
stability slow_cold_low_rc iph=1e-07 range_h=0: iref_ua=1.0916, loop_dc_db=28.788, crossover=8.5902e+05, phase_at_crossover=-122.98, crossover_mhz=0.85902, phase_margin_deg=57.021
stability slow_cold_low_rc iph=1e-06 range_h=1: iref_ua=1.0916, loop_dc_db=28.788, crossover=3.8779e+06, phase_at_crossover=-122.34, crossover_mhz=3.8779, phase_margin_deg=57.657
row stability_l, met on the schematic: 57.0211 deg (at least 45) at slow_cold_low_rc iph=1e-07 range_h=0
row stability_h, met on the schematic: 57.6573 deg (at least 45) at slow_cold_low_rc iph=1e-06 range_h=1
$ signoff sim signoff/crossings/crossings.toml noise --corner slow_cold_low_rc --samples 0
noise slow_cold_low_rc iph=1e-08 range_h=0: iref_ua=1.0916, out_noise_uv=35.768..35.768, contrast=0.11413, onoise_total=1.2793e-09, contrast_pct=0.11413
row noise, met on the schematic: 0.114127 % (at most 0.15) at slow_cold_low_rc iph=1e-08 range_h=0
row noise_stretch, missed on the schematic: 0.114127 % (at most 0.08) at slow_cold_low_rc iph=1e-08 range_h=0
$ signoff sim signoff/crossings/crossings.toml supply --corner slow_cold_low_rc --samples 0
supply slow_cold_low_rc iph=1e-06 range_h=1: idd=-2.101e-05, iref_ua=1.0916, idd_ua=21.01
row supply_current, met on the schematic: 21.0102 uA (at most 34) at slow_cold_low_rc iph=1e-06 range_h=1
$ signoff sim signoff/crossings/crossings.toml startup --corner slow_cold_low_rc --samples 0
startup slow_cold_low_rc: final=1.0916e-06, leg_final=5.066e-08, strip=0.014882, kelvin=273.15, iref_final_ua=1.0916, iref_expected_ua=1.0977, leg_ua=0.05066, settle_us=27.047
row startup, met on the schematic: 27.047 us (at most 50) at slow_cold_low_rc
$ signoff sim signoff/crossings/crossings.toml range_threshold --corner slow_cold_low_rc --samples 0
range_threshold slow_cold_low_rc: t_coarse=0.0030679..0.003458, t_fine=0.0036259..0.0060336, i_up_na=58.127, sense_idd_ua=0.025448..0.15598, i_down_na=19.317, t_answer=4.8706e-05..6.6193e-05, delay_up_us=46.193, above_changes=1, delay_down_us=28.706, vds_l_v=0.57095, share_l=0.12498, share_change_l_pct=1.0163, vds_h_v=0.42449, share_h=0.15606, share_change_h_pct=4.0556
row threshold_up, met on the schematic: 58.1267 nA (at least 10, at most 100) at slow_cold_low_rc
row threshold_down, met on the schematic: 19.3174 nA (at least 10, at most 100) at slow_cold_low_rc
row threshold_up_aim, met on the schematic: 58.1267 nA (at least 35, at most 75) at slow_cold_low_rc
row threshold_down_aim, met on the schematic: 19.3174 nA (at least 12, at most 27) at slow_cold_low_rc
row sense_supply, met on the schematic: 0.155983 uA (at most 2.5) at slow_cold_low_rc; 4 values from 0.025448 to 0.15598
row replica_vds_l, met on the schematic: 0.570949 V (at least 0.3) at slow_cold_low_rc
row replica_vds_h, met on the schematic: 0.42449 V (at least 0.3) at slow_cold_low_rc
row share_change_l, met on the schematic: 1.01627 % (at most 2) at slow_cold_low_rc
row share_change_h, missed on the schematic: 4.05557 % (at most 2) at slow_cold_low_rc
row above_delay_up, met on the schematic: 46.1931 us (at most 100) at slow_cold_low_rc
row above_delay_down, met on the schematic: 28.7061 us (at most 100) at slow_cold_low_rc
row above_changes, met on the schematic: 1 (at least 1, at most 1) at slow_cold_low_rc
$ signoff sim signoff/crossings/crossings.toml above_kick --corner slow_cold_low_rc --samples 0
above_kick slow_cold_low_rc: t_flip=0.00055107..0.0014381, threshold_l_na=58.457, t_first=4.867e-05..6.4745e-05, t_second=0.00044567..0.00051475, out_start=0.53238..0.65402, out_middle=0.5321..0.65402, out_end=0.53207..0.65402, delay_l_rise_us=44.745, delay_l_fall_us=25.672, iref_ua=1.0916, kick_l_rise_mv=0.00058811, kick_mv=0.00040387..0.0013824, kick_l_fall_mv=0.0011881, threshold_h_na=19.238, delay_h_fall_us=28.669, delay_h_rise_us=94.752, kick_h_fall_mv=0.0013824, kick_h_rise_mv=0.00040387
row above_kick, met on the schematic: 0.00138238 mV (at most 0.2) at slow_cold_low_rc; 4 values from 0.00040387 to 0.0013824
$ signoff sim signoff/crossings/crossings.toml supply_rejection --corner slow_cold_low_rc --samples 0
supply_rejection slow_cold_low_rc: iref_ua=1.0916, out_v=0.59104, out_per_pct_uv=313.79, psrr_100hz_pct_mv=0.019767, psrr_10khz_pct_mv=0.021784, psrr_100khz_pct_mv=0.12701, psrr_1mhz_pct_mv=0.38257, psrr_worst_pct_mv=0.38257, f_worst_khz=1001, vsg_load_100hz_uv_mv=7.9677, vsg_load_10khz_uv_mv=7.9935, vsg_load_100khz_uv_mv=9.3304, vsg_load_1mhz_uv_mv=10.721, vg_ripple_100hz_uv_mv=1.6934, vg_ripple_10khz_uv_mv=3.5892, vg_ripple_100khz_uv_mv=38.069, vg_ripple_1mhz_uv_mv=111.71, vbn_ripple_100hz_uv_mv=6.8236, vbn_ripple_10khz_uv_mv=6.8442, vbn_ripple_100khz_uv_mv=7.8982, vbn_ripple_1mhz_uv_mv=7.4117, psrr_bias_100hz_pct_mv=1.7992, psrr_bias_10khz_pct_mv=3.7243, psrr_bias_100khz_pct_mv=21.412, psrr_bias_1mhz_pct_mv=16.363, psrr_amp_100hz_pct_mv=1.7983, psrr_amp_10khz_pct_mv=3.7401, psrr_amp_100khz_pct_mv=21.693, psrr_amp_1mhz_pct_mv=16.858, psrr_fb_100hz_pct_mv=0.015439 and 19 more
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner slow_cold_low_rc --samples 0
block_bias_ref slow_cold_low_rc: iref_final=1.0916e-06, ileg_final=5.064e-08, istart_final=6.7058e-15, iblock_final=3.6824e-06, vbp_final=0.42523, vbn_final=0.66057, vbp_sense_final=0.42565, vbn_sense_final=0.65626, iref_end=1.0916e-06, iref_ua=1.0916, ileg_ua=0.05064, istart_ua=6.7058e-09, iblock_ua=3.6824, settle_us=26.429, vbp=0.42523, vbn=0.66057, vbp_sense=0.42565, vbn_sense=0.65626, iref_end_ua=1.0916, restart_us=9.5151
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner slow_cold_low_rc --samples 0
block_loop_amp slow_cold_low_rc: ibias_ua=1.0916, vg_l=1.0161, vg_h=1.0161, vpd_l=0.51645, vpd_h=0.51645, idd_l_ua=2.1725, idd_h_ua=10.86, vg_low=0.67795, vg_high=1.3058, load_low_pct=-0.17464, load_high_pct=-1.0559, a_l=31.542..31.542, a_h=31.607..31.607, a_c=31.607, a_d=31.542, a_low=26.141..26.141, a_high=34.409..34.409, fo_l=4.7852e+05, fo_h=2.0938e+06, fo_c=1.4599e+06, fo_d=3.2333e+05, gain=31.542..31.607, fo_l_mhz=0.47852, fo_h_mhz=2.0938, tau_h_ns=76.014, cvg_h_ff=390.9, cvg_l_ff=325.05, vn_l_uv=15.717, vn_l_wt_uv=19.242
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner slow_cold_low_rc --samples 0
block_feedback slow_cold_low_rc: vg_1n=0.91825, vg_10n=0.99288..0.99288, vg_100n=1.0719, n_1n_10n=1.3771, n_10n_100n=1.4571, vgk=0.91825..1.0719, vs_10n=0.99288, hold_offset_mv=208.84, hold_ps=2.7437, cvg_l_ff=113.23, cvg_pd_ff=52.951, slope_mv_dec=76.585, conformity_mv=1.6493
$ signoff sim signoff/crossings/crossings.toml block_follower --corner slow_cold_low_rc --samples 0
block_follower slow_cold_low_rc: iref_ua=1.0916, idd_ua=5.4013, gm_id=26.85, gain=0.98686, bw_hz=8.1738e+06, bw_mhz=8.1738, vout_06=0.14914..0.14914, vout_08=0.34622..0.34622, vout_10=0.54359..0.54359, vout_12=0.74082..0.74082, vg_out=0.65178..0.65178, vg_ref=0.95582, isat=5.414e-06, vg_sat=0.56237..0.56237, vg_min=0.65178, vn_sink_uv=2.5437, vn_vbn_uv=5.6848, vn_out_uv=6.2279, vn_contrast_pct=0.019462, vn_follower_uv=2.3062, vn_total_uv=12.87, total_contrast_pct=0.040218
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner slow_cold_low_rc --samples 0
block_pd_sink slow_cold_low_rc: sink_on=1.9764e-07, sink_na=197.64, vg_set=0.4537..0.45371, vg_release=1.04..1.04, set_at=0.0043019, set_us=1.886, leak=5.4311e-13, leak_pa=0.54311
```

## ff, 1.98 V, 70 C, high res and cap

```
$ signoff sim signoff/crossings/crossings.toml function --corner fast_hot_high_rc --samples 0
function fast_hot_high_rc: l_1n=0.33311, l_10n=0.42008, l_100n=0.51248, l_10n_again=0.42021, h_10n=0.32934, h_100n=0.41774, h_1u=0.51075, h_100n_again=0.41774, l_100n_again=0.51253, decade_mv=86.968..93.016, step_lh_mv=-90.87, step_hl_mv=94.792, repeat_l_mv=0.0459, out_final=0.32934..0.51253, pd_hold=0.3736..0.3804, iref_final=9.7113e-07..9.7113e-07, pd_swing_lh_10n_mv=9.2523, pd_above_lh_10n_mv=5.1322, settle_lh_10n_us=22.424, iref_lh_10n_ua=0.97113, pd_swing_hl_100n_mv=4.97, pd_above_hl_100n_mv=2.6564, settle_hl_100n_us=5.538, iref_hl_100n_ua=0.97113, pd_swing_lh_100n_mv=14.681, pd_above_lh_100n_mv=5.2615, settle_lh_100n_us=6.0327, iref_lh_100n_ua=0.97113, pd_swing_hl_10n_mv=3.9631, pd_above_hl_10n_mv=2.5555 and 2 more
row function_tt, met on the schematic: 93.016 mV (at least 55, at most 115) at fast_hot_high_rc; 4 values from 86.968 to 93.016
row function, met on the schematic: 93.016 mV (at least 55, at most 115) at fast_hot_high_rc; 4 values from 86.968 to 93.016
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner fast_hot_high_rc --samples 0
dc_sweep fast_hot_high_rc range_h=0: iref_ua=0.97113, iref_min_ua=0.97113, out_bottom_v=0.33366, vg_top_v=0.84889, load_headroom_v=1.1311, vpd_bottom_v=0.38217, vpd_top_v=0.37361, slope_mv_dec=89.364, conformity_mv=1.964
dc_sweep fast_hot_high_rc range_h=1: iref_ua=0.97113, iref_min_ua=0.97113, out_bottom_v=0.32934, vg_top_v=0.84708, load_headroom_v=1.1329, vpd_bottom_v=0.3804, vpd_top_v=0.37235, slope_mv_dec=90.499, conformity_mv=1.7238
row conformity_l, met on the schematic: 1.964 mV (at most 8) at fast_hot_high_rc range_h=0
row conformity_h, met on the schematic: 1.7238 mV (at most 8) at fast_hot_high_rc range_h=1
row slope_l, met on the schematic: 89.3642 mV/decade (at least 55, at most 115) at fast_hot_high_rc range_h=0
row slope_h, met on the schematic: 90.4987 mV/decade (at least 55, at most 115) at fast_hot_high_rc range_h=1
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner fast_hot_high_rc --samples 0
bandwidth fast_hot_high_rc iph=1e-08 range_h=0: iref_ua=0.97113, out_v=0.42025, gain_lf=-28.238, peak_db=-28.238, peaking_db=0.00022, f3db=61791, bw_khz=61.791
row bandwidth, met on the schematic: 61.7907 kHz (at least 20) at fast_hot_high_rc iph=1e-08 range_h=0
row bandwidth_stretch, met on the schematic: 61.7907 kHz (at least 60) at fast_hot_high_rc iph=1e-08 range_h=0
$ signoff sim signoff/crossings/crossings.toml overshoot --corner fast_hot_high_rc --samples 0
overshoot fast_hot_high_rc iph=1e-09 range_h=0: iref_ua=0.97113, base=0.33366, high=0.33712, low=0.33366, peak=0.33712, trough=0.33365, step_up_mv=3.4621, step_down_mv=3.4623, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0.020219..0.051989
overshoot fast_hot_high_rc iph=9.091e-08 range_h=0: iref_ua=0.97113, base=0.50857, high=0.51254, low=0.50857, peak=0.51269, trough=0.50845, step_up_mv=3.9681, step_down_mv=3.9681, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=2.9813..3.6617
overshoot fast_hot_high_rc iph=1e-08 range_h=1: iref_ua=0.97113, base=0.32934, high=0.3328, low=0.32952, peak=0.33284, trough=0.32947, step_up_mv=3.4509, step_down_mv=3.2734, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=1.3794..1.5947
overshoot fast_hot_high_rc iph=9.091e-07 range_h=1: iref_ua=0.97113, base=0.50676, high=0.51075, low=0.50676, peak=0.51095, trough=0.50659, step_up_mv=3.9928, step_down_mv=3.9928, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=4.418..4.9915
row overshoot_l_bottom, met on the schematic: 0.0519886 % (at most 30) at fast_hot_high_rc iph=1e-09 range_h=0; 2 values from 0.020219 to 0.051989
row overshoot_l_top, met on the schematic: 3.6617 % (at most 30) at fast_hot_high_rc iph=9.091e-08 range_h=0; 2 values from 2.9813 to 3.6617
row overshoot_h_bottom, met on the schematic: 1.59467 % (at most 30) at fast_hot_high_rc iph=1e-08 range_h=1; 2 values from 1.3794 to 1.5947
row overshoot_h_top, met on the schematic: 4.99148 % (at most 30) at fast_hot_high_rc iph=9.091e-07 range_h=1; 2 values from 4.418 to 4.9915
$ signoff sim signoff/crossings/crossings.toml stability --corner fast_hot_high_rc --samples 0
stability fast_hot_high_rc iph=1e-07 range_h=0: iref_ua=0.97113, loop_dc_db=25.621, crossover=6.6305e+05, phase_at_crossover=-106.19, crossover_mhz=0.66305, phase_margin_deg=73.805
stability fast_hot_high_rc iph=1e-06 range_h=1: iref_ua=0.97113, loop_dc_db=26.232, crossover=3.3139e+06, phase_at_crossover=-112.97, crossover_mhz=3.3139, phase_margin_deg=67.032
row stability_l, met on the schematic: 73.8053 deg (at least 45) at fast_hot_high_rc iph=1e-07 range_h=0
row stability_h, met on the schematic: 67.0322 deg (at least 45) at fast_hot_high_rc iph=1e-06 range_h=1
$ signoff sim signoff/crossings/crossings.toml noise --corner fast_hot_high_rc --samples 0
noise fast_hot_high_rc iph=1e-08 range_h=0: iref_ua=0.97113, out_noise_uv=40.992..40.992, contrast=0.10623, onoise_total=1.6804e-09, contrast_pct=0.10623
row noise, met on the schematic: 0.10623 % (at most 0.15) at fast_hot_high_rc iph=1e-08 range_h=0
row noise_stretch, missed on the schematic: 0.10623 % (at most 0.08) at fast_hot_high_rc iph=1e-08 range_h=0
$ signoff sim signoff/crossings/crossings.toml supply --corner fast_hot_high_rc --samples 0
supply fast_hot_high_rc iph=1e-06 range_h=1: idd=-1.908e-05, iref_ua=0.97113, idd_ua=19.08
row supply_current, met on the schematic: 19.0796 uA (at most 34) at fast_hot_high_rc iph=1e-06 range_h=1
$ signoff sim signoff/crossings/crossings.toml startup --corner fast_hot_high_rc --samples 0
startup fast_hot_high_rc: final=9.7113e-07, leg_final=1.394e-07, strip=0.021251, kelvin=343.15, iref_final_ua=0.97113, iref_expected_ua=0.96569, leg_ua=0.1394, settle_us=26.13
row startup, met on the schematic: 26.13 us (at most 50) at fast_hot_high_rc
$ signoff sim signoff/crossings/crossings.toml range_threshold --corner fast_hot_high_rc --samples 0
range_threshold fast_hot_high_rc: t_coarse=0.0021679..0.0035724, t_fine=0.0052094..0.0058542, i_up_na=45.431, sense_idd_ua=0.050225..0.18608, i_down_na=17.567, t_answer=5.4578e-05..7.1748e-05, delay_up_us=51.748, above_changes=1, delay_down_us=34.578, vds_l_v=1.3636, share_l=0.15641, share_change_l_pct=2.9239, vds_h_v=1.1992, share_h=0.16534, share_change_h_pct=3.7342
row threshold_up, met on the schematic: 45.4306 nA (at least 10, at most 100) at fast_hot_high_rc
row threshold_down, met on the schematic: 17.5665 nA (at least 10, at most 100) at fast_hot_high_rc
row threshold_up_aim, met on the schematic: 45.4306 nA (at least 35, at most 75) at fast_hot_high_rc
row threshold_down_aim, met on the schematic: 17.5665 nA (at least 12, at most 27) at fast_hot_high_rc
row sense_supply, met on the schematic: 0.186083 uA (at most 2.5) at fast_hot_high_rc; 4 values from 0.050225 to 0.18608
row replica_vds_l, met on the schematic: 1.36359 V (at least 0.3) at fast_hot_high_rc
row replica_vds_h, met on the schematic: 1.19918 V (at least 0.3) at fast_hot_high_rc
row share_change_l, missed on the schematic: 2.92388 % (at most 2) at fast_hot_high_rc
row share_change_h, missed on the schematic: 3.73419 % (at most 2) at fast_hot_high_rc
row above_delay_up, met on the schematic: 51.7484 us (at most 100) at fast_hot_high_rc
row above_delay_down, met on the schematic: 34.5779 us (at most 100) at fast_hot_high_rc
row above_changes, met on the schematic: 1 (at least 1, at most 1) at fast_hot_high_rc
$ signoff sim signoff/crossings/crossings.toml above_kick --corner fast_hot_high_rc --samples 0
above_kick fast_hot_high_rc: t_flip=0.0004421..0.0012616, threshold_l_na=45.237, t_first=5.3608e-05..7.363e-05, t_second=0.00044633..0.00051855, out_start=0.34244..0.48736, out_middle=0.34204..0.48736, out_end=0.34192..0.48736, delay_l_rise_us=53.63, delay_l_fall_us=26.326, iref_ua=0.97113..0.97113, kick_l_rise_mv=0.0046152, kick_mv=0.0030174..0.0064224, kick_l_fall_mv=0.0064224, threshold_h_na=17.4, delay_h_fall_us=33.608, delay_h_rise_us=98.548, kick_h_fall_mv=0.0030174, kick_h_rise_mv=0.0031622
row above_kick, met on the schematic: 0.00642245 mV (at most 0.2) at fast_hot_high_rc; 4 values from 0.0030174 to 0.0064224
$ signoff sim signoff/crossings/crossings.toml supply_rejection --corner fast_hot_high_rc --samples 0
supply_rejection fast_hot_high_rc: iref_ua=0.97113, out_v=0.42025, out_per_pct_uv=387.34, psrr_100hz_pct_mv=0.023779, psrr_10khz_pct_mv=0.036236, psrr_100khz_pct_mv=0.17809, psrr_1mhz_pct_mv=0.29391, psrr_worst_pct_mv=0.29391, f_worst_khz=1001, vsg_load_100hz_uv_mv=5.9735, vsg_load_10khz_uv_mv=6.0268, vsg_load_100khz_uv_mv=7.6936, vsg_load_1mhz_uv_mv=8.3819, vg_ripple_100hz_uv_mv=1.5977, vg_ripple_10khz_uv_mv=10.149, vg_ripple_100khz_uv_mv=64.546, vg_ripple_1mhz_uv_mv=107.02, vbn_ripple_100hz_uv_mv=5.1847, vbn_ripple_10khz_uv_mv=5.2273, vbn_ripple_100khz_uv_mv=6.5484, vbn_ripple_1mhz_uv_mv=5.4934, psrr_bias_100hz_pct_mv=1.2924, psrr_bias_10khz_pct_mv=3.1444, psrr_bias_100khz_pct_mv=12.861, psrr_bias_1mhz_pct_mv=10.002, psrr_amp_100hz_pct_mv=1.3012, psrr_amp_10khz_pct_mv=3.1797, psrr_amp_100khz_pct_mv=13.164, psrr_amp_1mhz_pct_mv=10.337, psrr_fb_100hz_pct_mv=0.011477 and 19 more
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner fast_hot_high_rc --samples 0
block_bias_ref fast_hot_high_rc: iref_final=9.7112e-07, ileg_final=1.3937e-07, istart_final=1.768e-12, iblock_final=3.3947e-06, vbp_final=0.92218, vbn_final=0.58147, vbp_sense_final=0.92161, vbn_sense_final=0.57925, iref_end=9.711e-07, iref_ua=0.97112, ileg_ua=0.13937, istart_ua=1.768e-06, iblock_ua=3.3947, settle_us=25.23, vbp=0.92218, vbn=0.58147, vbp_sense=0.92161, vbn_sense=0.57925, iref_end_ua=0.9711, restart_us=10.512
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner fast_hot_high_rc --samples 0
block_loop_amp fast_hot_high_rc: ibias_ua=0.97113, vg_l=0.8709, vg_h=0.86967, vpd_l=0.37268, vpd_h=0.37146, idd_l_ua=2.0306, idd_h_ua=9.7348, vg_low=0.53794, vg_high=1.6498, load_low_pct=8.3686, load_high_pct=-0.7002, a_l=23.809..23.809, a_h=25.521, a_c=25.521, a_d=23.809, a_low=16.151..16.151, a_high=39.816..39.816, fo_l=5.9372e+05, fo_h=2.3611e+06, fo_c=1.6278e+06, fo_d=3.9533e+05, gain=23.809..25.521, fo_l_mhz=0.59372, fo_h_mhz=2.3611, tau_h_ns=67.406, cvg_h_ff=365.87, cvg_l_ff=297.82, vn_l_uv=14.015, vn_l_wt_uv=17.396
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner fast_hot_high_rc --samples 0
block_feedback fast_hot_high_rc: vg_1n=0.77518, vg_10n=0.86807..0.86807, vg_100n=0.96577, n_1n_10n=1.3643, n_10n_100n=1.4349, vgk=0.77518..0.96577, vs_10n=0.86825, hold_offset_mv=202.68, hold_ps=10.869, cvg_l_ff=121.31, cvg_pd_ff=62.566, slope_mv_dec=95.126, conformity_mv=1.761
$ signoff sim signoff/crossings/crossings.toml block_follower --corner fast_hot_high_rc --samples 0
block_follower fast_hot_high_rc: iref_ua=0.97113, idd_ua=4.8622, gm_id=22.165, gain=0.98689, bw_hz=6.2062e+06, bw_mhz=6.2062, vout_06=0.26689..0.2669, vout_08=0.46428..0.46428, vout_10=0.66166..0.66166, vout_12=0.85892..0.85892, vg_out=0.53209..0.53209, vg_ref=0.83619, isat=4.851e-06, vg_sat=0.45478..0.45478, vg_min=0.53209, vn_sink_uv=2.9422, vn_vbn_uv=6.5619, vn_out_uv=7.1913, vn_contrast_pct=0.022473, vn_follower_uv=2.7318, vn_total_uv=14.562, total_contrast_pct=0.045505
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner fast_hot_high_rc --samples 0
block_pd_sink fast_hot_high_rc: sink_on=2.1466e-07, sink_na=214.66, vg_set=0.29965..0.29965, vg_release=0.69812, set_at=0.0043039, set_us=3.885, leak=1.4669e-12, leak_pa=1.4669
```
