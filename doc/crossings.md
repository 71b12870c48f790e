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
function fast_cold vdd=1.62: l_1n=0.478, l_10n=0.54897, l_100n=0.62423, l_10n_again=0.54897, h_10n=0.47797, h_100n=0.54896, h_1u=0.62422, h_100n_again=0.54896, l_100n_again=0.62423, decade_mv=70.969..75.266, step_lh_mv=-71.002, step_hl_mv=75.269, repeat_l_mv=-0.0034, out_final=0.47797..0.62423, pd_hold=0.45897..0.46413, iref_final=1.0601e-06..1.0601e-06, pd_swing_lh_10n_mv=11.093, pd_above_lh_10n_mv=11.093, settle_lh_10n_us=21.39, iref_lh_10n_ua=1.0601, pd_swing_hl_100n_mv=4.8506, pd_above_hl_100n_mv=2.6662, settle_hl_100n_us=1.8151, iref_hl_100n_ua=1.0601, pd_swing_lh_100n_mv=11.242, pd_above_lh_100n_mv=11.242, settle_lh_100n_us=2.3479, iref_lh_100n_ua=1.0601, pd_swing_hl_10n_mv=2.5923, pd_above_hl_10n_mv=2.5923 and 2 more
row function_tt, met on the schematic: 70.9694 mV (at least 55, at most 115) at fast_cold vdd=1.62; 4 values from 70.969 to 75.266
row function, met on the schematic: 70.9694 mV (at least 55, at most 115) at fast_cold vdd=1.62; 4 values from 70.969 to 75.266
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner fast_cold --samples 0 --at vdd=1.62
dc_sweep fast_cold range_h=0 vdd=1.62: iref_ua=1.0601, iref_min_ua=1.0601, out_bottom_v=0.47814, vg_top_v=1.0321, load_headroom_v=0.58793, vpd_bottom_v=0.46413, vpd_top_v=0.45897, slope_mv_dec=72.834, conformity_mv=1.6593
dc_sweep fast_cold range_h=1 vdd=1.62: iref_ua=1.0601, iref_min_ua=1.0601, out_bottom_v=0.47797, vg_top_v=1.0321, load_headroom_v=0.58792, vpd_bottom_v=0.46413, vpd_top_v=0.45896, slope_mv_dec=72.899, conformity_mv=1.6312
row conformity_l, met on the schematic: 1.6593 mV (at most 8) at fast_cold range_h=0 vdd=1.62
row conformity_h, met on the schematic: 1.6312 mV (at most 8) at fast_cold range_h=1 vdd=1.62
row slope_l, met on the schematic: 72.8342 mV/decade (at least 55, at most 115) at fast_cold range_h=0 vdd=1.62
row slope_h, met on the schematic: 72.8993 mV/decade (at least 55, at most 115) at fast_cold range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner fast_cold --samples 0 --at vdd=1.62
bandwidth fast_cold iph=1e-08 range_h=0 vdd=1.62: iref_ua=1.0601, out_v=0.54898, gain_lf=-30.041, peak_db=-30.041, peaking_db=0.0002, f3db=1.2168e+05, bw_khz=121.68
row bandwidth, met on the schematic: 121.682 kHz (at least 20) at fast_cold iph=1e-08 range_h=0 vdd=1.62
row bandwidth_stretch, met on the schematic: 121.682 kHz (at least 60) at fast_cold iph=1e-08 range_h=0 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml overshoot --corner fast_cold --samples 0 --at vdd=1.62
overshoot fast_cold iph=1e-09 range_h=0 vdd=1.62: iref_ua=1.0601, base=0.47814, high=0.48102, low=0.47814, peak=0.48102, trough=0.47814, step_up_mv=2.8793, step_down_mv=2.8796, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0..0.0034731
overshoot fast_cold iph=9.091e-08 range_h=0 vdd=1.62: iref_ua=1.0601, base=0.62098, high=0.62423, low=0.62098, peak=0.62455, trough=0.62068, step_up_mv=3.2544, step_down_mv=3.2544, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=9.0739..9.8206
overshoot fast_cold iph=1e-08 range_h=1 vdd=1.62: iref_ua=1.0601, base=0.47797, high=0.48085, low=0.478, peak=0.48086, trough=0.47798, step_up_mv=2.877, step_down_mv=2.8536, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=0.26764..0.36445
overshoot fast_cold iph=9.091e-07 range_h=1 vdd=1.62: iref_ua=1.0601, base=0.62097, high=0.62422, low=0.62097, peak=0.62456, trough=0.62065, step_up_mv=3.2547, step_down_mv=3.2547, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=9.6353..10.213
row overshoot_l_bottom, met on the schematic: 0.00347307 % (at most 30) at fast_cold iph=1e-09 range_h=0 vdd=1.62; 2 values from 0 to 0.0034731
row overshoot_l_top, met on the schematic: 9.82055 % (at most 30) at fast_cold iph=9.091e-08 range_h=0 vdd=1.62; 2 values from 9.0739 to 9.8206
row overshoot_h_bottom, met on the schematic: 0.364452 % (at most 30) at fast_cold iph=1e-08 range_h=1 vdd=1.62; 2 values from 0.26764 to 0.36445
row overshoot_h_top, met on the schematic: 10.2129 % (at most 30) at fast_cold iph=9.091e-07 range_h=1 vdd=1.62; 2 values from 9.6353 to 10.213
$ signoff sim signoff/crossings/crossings.toml stability --corner fast_cold --samples 0 --at vdd=1.62
stability fast_cold iph=1e-07 range_h=0 vdd=1.62: iref_ua=1.0601, loop_dc_db=28.12, crossover=1.0185e+06, phase_at_crossover=-117.86, crossover_mhz=1.0185, phase_margin_deg=62.144
stability fast_cold iph=1e-06 range_h=1 vdd=1.62: iref_ua=1.0601, loop_dc_db=28.126, crossover=4.2624e+06, phase_at_crossover=-120.22, crossover_mhz=4.2624, phase_margin_deg=59.782
row stability_l, met on the schematic: 62.1439 deg (at least 45) at fast_cold iph=1e-07 range_h=0 vdd=1.62
row stability_h, met on the schematic: 59.7815 deg (at least 45) at fast_cold iph=1e-06 range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml noise --corner fast_cold --samples 0 --at vdd=1.62
noise fast_cold iph=1e-08 range_h=0 vdd=1.62: iref_ua=1.0601, out_noise_uv=40.136..40.136, contrast=0.12763, onoise_total=1.6109e-09, contrast_pct=0.12763
row noise, met on the schematic: 0.127632 % (at most 0.15) at fast_cold iph=1e-08 range_h=0 vdd=1.62
row noise_stretch, missed on the schematic: 0.127632 % (at most 0.08) at fast_cold iph=1e-08 range_h=0 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml supply --corner fast_cold --samples 0 --at vdd=1.62
supply fast_cold iph=1e-06 range_h=1 vdd=1.62: idd=-2.0112e-05, iref_ua=1.0601, idd_ua=20.112
row supply_current, met on the schematic: 20.1119 uA (at most 34) at fast_cold iph=1e-06 range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml startup --corner fast_cold --samples 0 --at vdd=1.62
startup fast_cold vdd=1.62: final=1.0601e-06, leg_final=6.3647e-08, strip=0.015362, kelvin=273.15, iref_final_ua=1.0601, iref_expected_ua=1.0633, leg_ua=0.063647, settle_us=18.336
row startup, met on the schematic: 18.3363 us (at most 50) at fast_cold vdd=1.62
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner fast_cold --samples 0 --at vdd=1.62
block_bias_ref fast_cold vdd=1.62: iref_final=1.0601e-06, ileg_final=6.3624e-08, istart_final=2.0235e-14, iblock_final=3.2419e-06, vbp_final=0.44919, vbn_final=0.62327, iref_end=1.0601e-06, iref_ua=1.0601, ileg_ua=0.063624, istart_ua=2.0235e-08, iblock_ua=3.2419, settle_us=18.13, vbp=0.44919, vbn=0.62327, iref_end_ua=1.0601, restart_us=0.80334
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner fast_cold --samples 0 --at vdd=1.62
block_loop_amp fast_cold vdd=1.62: ibias_ua=1.0601, vg_l=0.96049, vg_h=0.96048, vpd_l=0.46138, vpd_h=0.46137, idd_l_ua=2.1123, idd_h_ua=10.558, vg_low=0.62454, vg_high=1.3001, load_low_pct=-0.065955, load_high_pct=-0.98624, a_l=28.833..28.833, a_h=28.868..28.868, a_c=28.868, a_d=28.833, a_low=19.937..19.937, a_high=36.319..36.319, fo_l=7.059e+05, fo_h=2.8084e+06, fo_c=1.7932e+06, fo_d=4.3235e+05, gain=28.833..28.868, fo_l_mhz=0.70591, fo_h_mhz=2.8084, tau_h_ns=56.672, cvg_h_ff=229.89, cvg_l_ff=174.13, vn_l_uv=18.258, vn_l_wt_uv=22.145
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner fast_cold --samples 0 --at vdd=1.62
block_feedback fast_cold vdd=1.62: vg_1n=0.89093, vg_10n=0.96591, vg_100n=1.0453, n_1n_10n=1.3835, n_10n_100n=1.4652, vgk=0.89093..1.0453, vs_10n=0.96592, hold_offset_mv=215.62, hold_ps=2.7292, slope_mv_dec=76.976, conformity_mv=1.6783
$ signoff sim signoff/crossings/crossings.toml block_follower --corner fast_cold --samples 0 --at vdd=1.62
block_follower fast_cold vdd=1.62: iref_ua=1.0601, idd_ua=5.2484, gm_id=26.885, gain=0.98557, bw_hz=8.0832e+06, bw_mhz=8.0832, vout_06=0.19853..0.19853, vout_08=0.39553..0.39553, vout_10=0.59264..0.59264, vout_12=0.78961, vg_out=0.6015, vg_ref=0.90599, isat=5.2506e-06, vg_sat=0.53299..0.533, vg_min=0.6015, vn_sink_uv=5.2195, vn_vbn_uv=11.682, vn_out_uv=12.795, vn_contrast_pct=0.039984, vn_follower_uv=2.3142, vn_total_uv=16.906, total_contrast_pct=0.052832
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner fast_cold --samples 0 --at vdd=1.62
block_pd_sink fast_cold vdd=1.62: sink_on=2.22e-07, sink_na=222, vg_set=0.38288..0.38288, vg_release=0.87298..0.87298, set_at=0.0043018, set_us=1.785, leak=5.4999e-13, leak_pa=0.54999
```

## ff, 1.62 V, 70 C

```
$ signoff sim signoff/crossings/crossings.toml function --corner fast_hot --samples 0 --at vdd=1.62
function fast_hot vdd=1.62: l_1n=0.36641, l_10n=0.45337, l_100n=0.54601, l_10n_again=0.45337, h_10n=0.36462, h_100n=0.45266, h_1u=0.54554, h_100n_again=0.45266, l_100n_again=0.54601, decade_mv=86.967..92.88, step_lh_mv=-88.757, step_hl_mv=93.355, repeat_l_mv=-0.0002, out_final=0.36462..0.54601, pd_hold=0.40712..0.41476, iref_final=1.2726e-06..1.2726e-06, pd_swing_lh_10n_mv=8.4105, pd_above_lh_10n_mv=7.5261, settle_lh_10n_us=10.147, iref_lh_10n_ua=1.2726, pd_swing_hl_100n_mv=3.5886, pd_above_hl_100n_mv=3.5286, settle_hl_100n_us=1.7841, iref_hl_100n_ua=1.2726, pd_swing_lh_100n_mv=10.918, pd_above_lh_100n_mv=10.918, settle_lh_100n_us=2.7436, iref_lh_100n_ua=1.2726, pd_swing_hl_10n_mv=3.5735, pd_above_hl_10n_mv=3.5735 and 2 more
row function_tt, met on the schematic: 92.8803 mV (at least 55, at most 115) at fast_hot vdd=1.62; 4 values from 86.967 to 92.88
row function, met on the schematic: 92.8803 mV (at least 55, at most 115) at fast_hot vdd=1.62; 4 values from 86.967 to 92.88
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner fast_hot --samples 0 --at vdd=1.62
dc_sweep fast_hot range_h=0 vdd=1.62: iref_ua=1.2726, iref_min_ua=1.2726, out_bottom_v=0.36652, vg_top_v=0.89934, load_headroom_v=0.72065, vpd_bottom_v=0.41532, vpd_top_v=0.40712, slope_mv_dec=89.662, conformity_mv=1.9982
dc_sweep fast_hot range_h=1 vdd=1.62: iref_ua=1.2726, iref_min_ua=1.2726, out_bottom_v=0.36462, vg_top_v=0.89885, load_headroom_v=0.72113, vpd_bottom_v=0.41475, vpd_top_v=0.40673, slope_mv_dec=90.254, conformity_mv=1.7919
row conformity_l, met on the schematic: 1.9982 mV (at most 8) at fast_hot range_h=0 vdd=1.62
row conformity_h, met on the schematic: 1.7919 mV (at most 8) at fast_hot range_h=1 vdd=1.62
row slope_l, met on the schematic: 89.662 mV/decade (at least 55, at most 115) at fast_hot range_h=0 vdd=1.62
row slope_h, met on the schematic: 90.254 mV/decade (at least 55, at most 115) at fast_hot range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner fast_hot --samples 0 --at vdd=1.62
bandwidth fast_hot iph=1e-08 range_h=0 vdd=1.62: iref_ua=1.2726, out_v=0.45338, gain_lf=-28.211, peak_db=-28.211, peaking_db=0, f3db=76819, bw_khz=76.819
row bandwidth, met on the schematic: 76.8194 kHz (at least 20) at fast_hot iph=1e-08 range_h=0 vdd=1.62
row bandwidth_stretch, met on the schematic: 76.8194 kHz (at least 60) at fast_hot iph=1e-08 range_h=0 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml overshoot --corner fast_hot --samples 0 --at vdd=1.62
overshoot fast_hot iph=1e-09 range_h=0 vdd=1.62: iref_ua=1.2726, base=0.36652, high=0.36999, low=0.36652, peak=0.36999, trough=0.36652, step_up_mv=3.4754, step_down_mv=3.4762, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0.0028767..0.0028774
overshoot fast_hot iph=9.091e-08 range_h=0 vdd=1.62: iref_ua=1.2726, base=0.54203, high=0.54602, low=0.54203, peak=0.54607, trough=0.542, step_up_mv=3.9832, step_down_mv=3.9833, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=0.92888..1.3858
overshoot fast_hot iph=1e-08 range_h=1 vdd=1.62: iref_ua=1.2726, base=0.36462, high=0.36812, low=0.36471, peak=0.36815, trough=0.36468, step_up_mv=3.506, step_down_mv=3.407, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=0.82715..1.0009
overshoot fast_hot iph=9.091e-07 range_h=1 vdd=1.62: iref_ua=1.2726, base=0.54155, high=0.54554, low=0.54155, peak=0.54574, trough=0.54138, step_up_mv=3.9896, step_down_mv=3.9896, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=4.3513..4.9629
row overshoot_l_bottom, met on the schematic: 0.00287737 % (at most 30) at fast_hot iph=1e-09 range_h=0 vdd=1.62; 2 values from 0.0028767 to 0.0028774
row overshoot_l_top, met on the schematic: 1.38582 % (at most 30) at fast_hot iph=9.091e-08 range_h=0 vdd=1.62; 2 values from 0.92888 to 1.3858
row overshoot_h_bottom, met on the schematic: 1.00088 % (at most 30) at fast_hot iph=1e-08 range_h=1 vdd=1.62; 2 values from 0.82715 to 1.0009
row overshoot_h_top, met on the schematic: 4.9629 % (at most 30) at fast_hot iph=9.091e-07 range_h=1 vdd=1.62; 2 values from 4.3513 to 4.9629
$ signoff sim signoff/crossings/crossings.toml stability --corner fast_hot --samples 0 --at vdd=1.62
stability fast_hot iph=1e-07 range_h=0 vdd=1.62: iref_ua=1.2726, loop_dc_db=26.029, crossover=7.7163e+05, phase_at_crossover=-103.34, crossover_mhz=0.77163, phase_margin_deg=76.664
stability fast_hot iph=1e-06 range_h=1 vdd=1.62: iref_ua=1.2726, loop_dc_db=26.262, crossover=4.0076e+06, phase_at_crossover=-111.49, crossover_mhz=4.0076, phase_margin_deg=68.509
row stability_l, met on the schematic: 76.6639 deg (at least 45) at fast_hot iph=1e-07 range_h=0 vdd=1.62
row stability_h, met on the schematic: 68.5087 deg (at least 45) at fast_hot iph=1e-06 range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml noise --corner fast_hot --samples 0 --at vdd=1.62
noise fast_hot iph=1e-08 range_h=0 vdd=1.62: iref_ua=1.2726, out_noise_uv=46.001..46.001, contrast=0.11865, onoise_total=2.1161e-09, contrast_pct=0.11865
row noise, met on the schematic: 0.118652 % (at most 0.15) at fast_hot iph=1e-08 range_h=0 vdd=1.62
row noise_stretch, missed on the schematic: 0.118652 % (at most 0.08) at fast_hot iph=1e-08 range_h=0 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml supply --corner fast_hot --samples 0 --at vdd=1.62
supply fast_hot iph=1e-06 range_h=1 vdd=1.62: idd=-2.3963e-05, iref_ua=1.2726, idd_ua=23.963
row supply_current, met on the schematic: 23.9633 uA (at most 34) at fast_hot iph=1e-06 range_h=1 vdd=1.62
$ signoff sim signoff/crossings/crossings.toml startup --corner fast_hot --samples 0 --at vdd=1.62
startup fast_hot vdd=1.62: final=1.2726e-06, leg_final=6.5727e-08, strip=0.015923, kelvin=343.15, iref_final_ua=1.2726, iref_expected_ua=1.2888, leg_ua=0.065727, settle_us=17.507
row startup, met on the schematic: 17.5068 us (at most 50) at fast_hot vdd=1.62
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner fast_hot --samples 0 --at vdd=1.62
block_bias_ref fast_hot vdd=1.62: iref_final=1.2726e-06, ileg_final=6.5701e-08, istart_final=1.4946e-12, iblock_final=3.8832e-06, vbp_final=0.53901, vbn_final=0.59568, iref_end=1.2726e-06, iref_ua=1.2726, ileg_ua=0.065701, istart_ua=1.4946e-06, iblock_ua=3.8832, settle_us=17.276, vbp=0.53901, vbn=0.59568, iref_end_ua=1.2726, restart_us=0.78903
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner fast_hot --samples 0 --at vdd=1.62
block_loop_amp fast_hot vdd=1.62: ibias_ua=1.2726, vg_l=0.90544, vg_h=0.90505, vpd_l=0.40687, vpd_h=0.40648, idd_l_ua=2.5746, idd_h_ua=12.7, vg_low=0.57192, vg_high=1.2943, load_low_pct=2.6926, load_high_pct=-0.90002, a_l=24.494..24.494, a_h=25.151..25.151, a_c=25.151, a_d=24.494, a_low=16.82..16.82, a_high=32.219..32.219, fo_l=8.6862e+05, fo_h=3.3647e+06, fo_c=2.1554e+06, fo_d=5.3173e+05, gain=24.494..25.151, fo_l_mhz=0.86862, fo_h_mhz=3.3647, tau_h_ns=47.302, cvg_h_ff=234.72, cvg_l_ff=173.5, vn_l_uv=17.78, vn_l_wt_uv=21.624
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner fast_hot --samples 0 --at vdd=1.62
block_feedback fast_hot vdd=1.62: vg_1n=0.78359, vg_10n=0.87712..0.87712, vg_100n=0.97563, n_1n_10n=1.3737, n_10n_100n=1.4468, vgk=0.78359..0.97563, vs_10n=0.87731, hold_offset_mv=156.24, hold_ps=5.7967, slope_mv_dec=95.84, conformity_mv=1.8209
$ signoff sim signoff/crossings/crossings.toml block_follower --corner fast_hot --samples 0 --at vdd=1.62
block_follower fast_hot vdd=1.62: iref_ua=1.2726, idd_ua=6.3436, gm_id=21.871, gain=0.98468, bw_hz=8.0315e+06, bw_mhz=8.0315, vout_06=0.25134..0.25134, vout_08=0.44819, vout_10=0.64512..0.64513, vout_12=0.84192..0.84192, vg_out=0.54763..0.54764, vg_ref=0.85261, isat=6.3267e-06, vg_sat=0.49509..0.49509, vg_min=0.54763, vn_sink_uv=5.5419, vn_vbn_uv=12.367, vn_out_uv=13.552, vn_contrast_pct=0.042351, vn_follower_uv=2.7208, vn_total_uv=18.067, total_contrast_pct=0.056459
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner fast_hot --samples 0 --at vdd=1.62
block_pd_sink fast_hot vdd=1.62: sink_on=2.683e-07, sink_na=268.3, vg_set=0.31212..0.31212, vg_release=0.71009..0.71009, set_at=0.0043021, set_us=2.082, leak=1.4669e-12, leak_pa=1.4669
```

## ss, 1.98 V, 0 C

```
$ signoff sim signoff/crossings/crossings.toml function --corner slow_cold --samples 0 --at vdd=1.98
function slow_cold vdd=1.98: l_1n=0.55278, l_10n=0.62381, l_100n=0.69905, l_10n_again=0.62381, h_10n=0.55278, h_100n=0.6238, h_1u=0.69905, h_100n_again=0.6238, l_100n_again=0.69905, decade_mv=71.018..75.25, step_lh_mv=-71.033, step_hl_mv=75.249, repeat_l_mv=-0.0043, out_final=0.55278..0.69905, pd_hold=0.52722..0.53178, iref_final=8.3669e-07..8.3669e-07, pd_swing_lh_10n_mv=12.22, pd_above_lh_10n_mv=12.22, settle_lh_10n_us=25.17, iref_lh_10n_ua=0.83669, pd_swing_hl_100n_mv=6.529, pd_above_hl_100n_mv=2.2978, settle_hl_100n_us=2.4276, iref_hl_100n_ua=0.83669, pd_swing_lh_100n_mv=12.367, pd_above_lh_100n_mv=12.367, settle_lh_100n_us=2.5791, iref_lh_100n_ua=0.83669, pd_swing_hl_10n_mv=2.2224, pd_above_hl_10n_mv=2.2224 and 2 more
row function_tt, met on the schematic: 71.0183 mV (at least 55, at most 115) at slow_cold vdd=1.98; 4 values from 71.018 to 75.25
row function, met on the schematic: 71.0183 mV (at least 55, at most 115) at slow_cold vdd=1.98; 4 values from 71.018 to 75.25
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner slow_cold --samples 0 --at vdd=1.98
dc_sweep slow_cold range_h=0 vdd=1.98: iref_ua=0.83669, iref_min_ua=0.83669, out_bottom_v=0.55297, vg_top_v=1.1437, load_headroom_v=0.83634, vpd_bottom_v=0.53178, vpd_top_v=0.52722, slope_mv_dec=72.827, conformity_mv=1.6574
dc_sweep slow_cold range_h=1 vdd=1.98: iref_ua=0.83669, iref_min_ua=0.83669, out_bottom_v=0.55278, vg_top_v=1.1437, load_headroom_v=0.83633, vpd_bottom_v=0.53178, vpd_top_v=0.52722, slope_mv_dec=72.898, conformity_mv=1.6267
row conformity_l, met on the schematic: 1.6574 mV (at most 8) at slow_cold range_h=0 vdd=1.98
row conformity_h, met on the schematic: 1.6267 mV (at most 8) at slow_cold range_h=1 vdd=1.98
row slope_l, met on the schematic: 72.8266 mV/decade (at least 55, at most 115) at slow_cold range_h=0 vdd=1.98
row slope_h, met on the schematic: 72.8978 mV/decade (at least 55, at most 115) at slow_cold range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner slow_cold --samples 0 --at vdd=1.98
bandwidth slow_cold iph=1e-08 range_h=0 vdd=1.98: iref_ua=0.83669, out_v=0.62382, gain_lf=-30.043, peak_db=-30.043, peaking_db=0.00015, f3db=1.4405e+05, bw_khz=144.05
row bandwidth, met on the schematic: 144.053 kHz (at least 20) at slow_cold iph=1e-08 range_h=0 vdd=1.98
row bandwidth_stretch, met on the schematic: 144.053 kHz (at least 60) at slow_cold iph=1e-08 range_h=0 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml overshoot --corner slow_cold --samples 0 --at vdd=1.98
overshoot slow_cold iph=1e-09 range_h=0 vdd=1.98: iref_ua=0.83669, base=0.55296, high=0.55585, low=0.55296, peak=0.55585, trough=0.55296, step_up_mv=2.8806, step_down_mv=2.8808, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0
overshoot slow_cold iph=9.091e-08 range_h=0 vdd=1.98: iref_ua=0.83669, base=0.6958, high=0.69905, low=0.6958, peak=0.6997, trough=0.69517, step_up_mv=3.2559, step_down_mv=3.2559, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=19.273..19.81
overshoot slow_cold iph=1e-08 range_h=1 vdd=1.98: iref_ua=0.83669, base=0.55278, high=0.55565, low=0.55281, peak=0.55566, trough=0.5528, step_up_mv=2.8718, step_down_mv=2.8372, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=0.38652..0.50402
overshoot slow_cold iph=9.091e-07 range_h=1 vdd=1.98: iref_ua=0.83669, base=0.69579, high=0.69905, low=0.69579, peak=0.69945, trough=0.69541, step_up_mv=3.2562, step_down_mv=3.2562, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=11.845..12.287
row overshoot_l_bottom, met on the schematic: 0 % (at most 30) at slow_cold iph=1e-09 range_h=0 vdd=1.98
row overshoot_l_top, met on the schematic: 19.8102 % (at most 30) at slow_cold iph=9.091e-08 range_h=0 vdd=1.98; 2 values from 19.273 to 19.81
row overshoot_h_bottom, met on the schematic: 0.504018 % (at most 30) at slow_cold iph=1e-08 range_h=1 vdd=1.98; 2 values from 0.38652 to 0.50402
row overshoot_h_top, met on the schematic: 12.2873 % (at most 30) at slow_cold iph=9.091e-07 range_h=1 vdd=1.98; 2 values from 11.845 to 12.287
$ signoff sim signoff/crossings/crossings.toml stability --corner slow_cold --samples 0 --at vdd=1.98
stability slow_cold iph=1e-07 range_h=0 vdd=1.98: iref_ua=0.83669, loop_dc_db=28.958, crossover=9.3779e+05, phase_at_crossover=-130.03, crossover_mhz=0.93779, phase_margin_deg=49.968
stability slow_cold iph=1e-06 range_h=1 vdd=1.98: iref_ua=0.83669, loop_dc_db=28.962, crossover=3.4937e+06, phase_at_crossover=-124.41, crossover_mhz=3.4937, phase_margin_deg=55.593
row stability_l, met on the schematic: 49.9679 deg (at least 45) at slow_cold iph=1e-07 range_h=0 vdd=1.98
row stability_h, met on the schematic: 55.5928 deg (at least 45) at slow_cold iph=1e-06 range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml noise --corner slow_cold --samples 0 --at vdd=1.98
noise slow_cold iph=1e-08 range_h=0 vdd=1.98: iref_ua=0.83669, out_noise_uv=41.429..41.429, contrast=0.13175, onoise_total=1.7164e-09, contrast_pct=0.13175
row noise, met on the schematic: 0.131746 % (at most 0.15) at slow_cold iph=1e-08 range_h=0 vdd=1.98
row noise_stretch, missed on the schematic: 0.131746 % (at most 0.08) at slow_cold iph=1e-08 range_h=0 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml supply --corner slow_cold --samples 0 --at vdd=1.98
supply slow_cold iph=1e-06 range_h=1 vdd=1.98: idd=-1.6203e-05, iref_ua=0.83669, idd_ua=16.203
row supply_current, met on the schematic: 16.2034 uA (at most 34) at slow_cold iph=1e-06 range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml startup --corner slow_cold --samples 0 --at vdd=1.98
startup slow_cold vdd=1.98: final=8.3669e-07, leg_final=1.1951e-07, strip=0.01986, kelvin=273.15, iref_final_ua=0.83669, iref_expected_ua=0.82251, leg_ua=0.11951, settle_us=16.376
row startup, met on the schematic: 16.3763 us (at most 50) at slow_cold vdd=1.98
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner slow_cold --samples 0 --at vdd=1.98
block_bias_ref slow_cold vdd=1.98: iref_final=8.3668e-07, ileg_final=1.1948e-07, istart_final=8.2752e-15, iblock_final=2.6316e-06, vbp_final=0.80398, vbn_final=0.64359, iref_end=8.3668e-07, iref_ua=0.83668, ileg_ua=0.11948, istart_ua=8.2751e-09, iblock_ua=2.6316, settle_us=16.139, vbp=0.80398, vbn=0.64359, iref_end_ua=0.83668, restart_us=0.93365
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner slow_cold --samples 0 --at vdd=1.98
block_loop_amp slow_cold vdd=1.98: ibias_ua=0.83669, vg_l=1.0305, vg_h=1.0305, vpd_l=0.53068, vpd_h=0.53067, idd_l_ua=1.6707, idd_h_ua=8.3521, vg_low=0.69222, vg_high=1.6663, load_low_pct=0.074012, load_high_pct=-1.0263, a_l=31.916..31.916, a_h=31.97..31.97, a_c=31.97, a_d=31.916, a_low=26.327..26.327, a_high=38.825..38.825, fo_l=4.6559e+05, fo_h=1.8724e+06, fo_c=1.2033e+06, fo_d=2.8909e+05, gain=31.916..31.97, fo_l_mhz=0.46559, fo_h_mhz=1.8724, tau_h_ns=85.002, cvg_h_ff=239.48, cvg_l_ff=191.36, vn_l_uv=19.76, vn_l_wt_uv=24.018
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner slow_cold --samples 0 --at vdd=1.98
block_feedback slow_cold vdd=1.98: vg_1n=0.92064, vg_10n=0.99561..0.99561, vg_100n=1.075, n_1n_10n=1.3832, n_10n_100n=1.4652, vgk=0.92064..1.075, vs_10n=0.99561, hold_offset_mv=320.44, hold_ps=2.6678, slope_mv_dec=76.955, conformity_mv=1.695
$ signoff sim signoff/crossings/crossings.toml block_follower --corner slow_cold --samples 0 --at vdd=1.98
block_follower slow_cold vdd=1.98: iref_ua=0.83669, idd_ua=4.1324, gm_id=27.372, gain=0.98699, bw_hz=6.3713e+06, bw_mhz=6.3713, vout_06=0.16283..0.16283, vout_08=0.35991..0.35991, vout_10=0.5573..0.55731, vout_12=0.75463..0.75463, vg_out=0.63784..0.63784, vg_ref=0.94193, isat=4.1452e-06, vg_sat=0.56676..0.56676, vg_min=0.63784, vn_sink_uv=5.4653, vn_vbn_uv=12.249, vn_out_uv=13.413, vn_contrast_pct=0.041916, vn_follower_uv=2.2993, vn_total_uv=17.443, total_contrast_pct=0.05451
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner slow_cold --samples 0 --at vdd=1.98
block_pd_sink slow_cold vdd=1.98: sink_on=1.4292e-07, sink_na=142.92, vg_set=0.44461..0.44461, vg_release=1.0299..1.0299, set_at=0.0043032, set_us=3.197, leak=5.4311e-13, leak_pa=0.54311
```

## ss, 1.98 V, 70 C

```
$ signoff sim signoff/crossings/crossings.toml function --corner slow_hot --samples 0 --at vdd=1.98
function slow_hot vdd=1.98: l_1n=0.42845, l_10n=0.51615, l_100n=0.60919, l_10n_again=0.51616, h_10n=0.42752, h_100n=0.51602, h_1u=0.60917, h_100n_again=0.51602, l_100n_again=0.6092, decade_mv=87.707..93.151, step_lh_mv=-88.641, step_hl_mv=93.182, repeat_l_mv=0.0061, out_final=0.42752..0.6092, pd_hold=0.46357..0.47037, iref_final=1.0001e-06, pd_swing_lh_10n_mv=10.928, pd_above_lh_10n_mv=10.928, settle_lh_10n_us=13.163, iref_lh_10n_ua=1.0001, pd_swing_hl_100n_mv=5.4295, pd_above_hl_100n_mv=3.374, settle_hl_100n_us=2.2484, iref_hl_100n_ua=1.0001, pd_swing_lh_100n_mv=13.761, pd_above_lh_100n_mv=13.761, settle_lh_100n_us=3.1058, iref_lh_100n_ua=1.0001, pd_swing_hl_10n_mv=3.3465, pd_above_hl_10n_mv=3.3465 and 2 more
row function_tt, met on the schematic: 93.1507 mV (at least 55, at most 115) at slow_hot vdd=1.98; 4 values from 87.707 to 93.151
row function, met on the schematic: 93.1507 mV (at least 55, at most 115) at slow_hot vdd=1.98; 4 values from 87.707 to 93.151
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner slow_hot --samples 0 --at vdd=1.98
dc_sweep slow_hot range_h=0 vdd=1.98: iref_ua=1.0001, iref_min_ua=1.0001, out_bottom_v=0.42873, vg_top_v=0.99758, load_headroom_v=0.98241, vpd_bottom_v=0.47036, vpd_top_v=0.46357, slope_mv_dec=90.142, conformity_mv=1.9486
dc_sweep slow_hot range_h=1 vdd=1.98: iref_ua=1.0001, iref_min_ua=1.0001, out_bottom_v=0.42752, vg_top_v=0.99754, load_headroom_v=0.98244, vpd_bottom_v=0.47037, vpd_top_v=0.46355, slope_mv_dec=90.606, conformity_mv=1.7451
row conformity_l, met on the schematic: 1.9486 mV (at most 8) at slow_hot range_h=0 vdd=1.98
row conformity_h, met on the schematic: 1.7451 mV (at most 8) at slow_hot range_h=1 vdd=1.98
row slope_l, met on the schematic: 90.1424 mV/decade (at least 55, at most 115) at slow_hot range_h=0 vdd=1.98
row slope_h, met on the schematic: 90.6057 mV/decade (at least 55, at most 115) at slow_hot range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner slow_hot --samples 0 --at vdd=1.98
bandwidth slow_hot iph=1e-08 range_h=0 vdd=1.98: iref_ua=1.0001, out_v=0.51617, gain_lf=-28.166, peak_db=-28.166, peaking_db=0.00013, f3db=94844, bw_khz=94.844
row bandwidth, met on the schematic: 94.8441 kHz (at least 20) at slow_hot iph=1e-08 range_h=0 vdd=1.98
row bandwidth_stretch, met on the schematic: 94.8441 kHz (at least 60) at slow_hot iph=1e-08 range_h=0 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml overshoot --corner slow_hot --samples 0 --at vdd=1.98
overshoot slow_hot iph=1e-09 range_h=0 vdd=1.98: iref_ua=1.0001, base=0.42873, high=0.43223, low=0.42872, peak=0.43223, trough=0.42872, step_up_mv=3.5046, step_down_mv=3.5054, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0
overshoot slow_hot iph=9.091e-08 range_h=0 vdd=1.98: iref_ua=1.0001, base=0.60521, high=0.60921, low=0.60521, peak=0.60964, trough=0.6048, step_up_mv=3.9993, step_down_mv=3.9993, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=10.067..10.802
overshoot slow_hot iph=1e-08 range_h=1 vdd=1.98: iref_ua=1.0001, base=0.42752, high=0.43103, low=0.42764, peak=0.43106, trough=0.4276, step_up_mv=3.5114, step_down_mv=3.3908, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=0.98251..1.1679
overshoot slow_hot iph=9.091e-07 range_h=1 vdd=1.98: iref_ua=1.0001, base=0.60517, high=0.60917, low=0.60517, peak=0.60949, trough=0.60487, step_up_mv=4.0008, step_down_mv=4.0008, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=7.541..8.0784
row overshoot_l_bottom, met on the schematic: 0 % (at most 30) at slow_hot iph=1e-09 range_h=0 vdd=1.98
row overshoot_l_top, met on the schematic: 10.8019 % (at most 30) at slow_hot iph=9.091e-08 range_h=0 vdd=1.98; 2 values from 10.067 to 10.802
row overshoot_h_bottom, met on the schematic: 1.16787 % (at most 30) at slow_hot iph=1e-08 range_h=1 vdd=1.98; 2 values from 0.98251 to 1.1679
row overshoot_h_top, met on the schematic: 8.07838 % (at most 30) at slow_hot iph=9.091e-07 range_h=1 vdd=1.98; 2 values from 7.541 to 8.0784
$ signoff sim signoff/crossings/crossings.toml stability --corner slow_hot --samples 0 --at vdd=1.98
stability slow_hot iph=1e-07 range_h=0 vdd=1.98: iref_ua=1.0001, loop_dc_db=27.331, crossover=7.5973e+05, phase_at_crossover=-119.13, crossover_mhz=0.75973, phase_margin_deg=60.871
stability slow_hot iph=1e-06 range_h=1 vdd=1.98: iref_ua=1.0001, loop_dc_db=27.346, crossover=3.1888e+06, phase_at_crossover=-118.09, crossover_mhz=3.1888, phase_margin_deg=61.906
row stability_l, met on the schematic: 60.8707 deg (at least 45) at slow_hot iph=1e-07 range_h=0 vdd=1.98
row stability_h, met on the schematic: 61.9056 deg (at least 45) at slow_hot iph=1e-06 range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml noise --corner slow_hot --samples 0 --at vdd=1.98
noise slow_hot iph=1e-08 range_h=0 vdd=1.98: iref_ua=1.0001, out_noise_uv=49.378..49.378, contrast=0.12662, onoise_total=2.4382e-09, contrast_pct=0.12662
row noise, met on the schematic: 0.126621 % (at most 0.15) at slow_hot iph=1e-08 range_h=0 vdd=1.98
row noise_stretch, missed on the schematic: 0.126621 % (at most 0.08) at slow_hot iph=1e-08 range_h=0 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml supply --corner slow_hot --samples 0 --at vdd=1.98
supply slow_hot iph=1e-06 range_h=1 vdd=1.98: idd=-1.9132e-05, iref_ua=1.0001, idd_ua=19.132
row supply_current, met on the schematic: 19.1316 uA (at most 34) at slow_hot iph=1e-06 range_h=1 vdd=1.98
$ signoff sim signoff/crossings/crossings.toml startup --corner slow_hot --samples 0 --at vdd=1.98
startup slow_hot vdd=1.98: final=1.0001e-06, leg_final=1.0915e-07, strip=0.020586, kelvin=343.15, iref_final_ua=1.0001, iref_expected_ua=0.99689, leg_ua=0.10915, settle_us=16.015
row startup, met on the schematic: 16.0154 us (at most 50) at slow_hot vdd=1.98
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner slow_hot --samples 0 --at vdd=1.98
block_bias_ref slow_hot vdd=1.98: iref_final=1.0001e-06, ileg_final=1.0912e-07, istart_final=7.4659e-13, iblock_final=3.1132e-06, vbp_final=0.89757, vbn_final=0.61327, iref_end=1.0001e-06, iref_ua=1.0001, ileg_ua=0.10912, istart_ua=7.4659e-07, iblock_ua=3.1132, settle_us=15.783, vbp=0.89756, vbn=0.61327, iref_end_ua=1.0001, restart_us=0.92519
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner slow_hot --samples 0 --at vdd=1.98
block_loop_amp slow_hot vdd=1.98: ibias_ua=1.0001, vg_l=0.96392, vg_h=0.9639, vpd_l=0.46478, vpd_h=0.46475, idd_l_ua=2.0007, idd_h_ua=9.9956, vg_low=0.62733, vg_high=1.6593, load_low_pct=0.28484, load_high_pct=-0.98319, a_l=27.739..27.74, a_h=27.796, a_c=27.796, a_d=27.739, a_low=22.963..22.963, a_high=33.791..33.791, fo_l=5.1677e+05, fo_h=2.0529e+06, fo_c=1.326e+06, fo_d=3.2113e+05, gain=27.739..27.796, fo_l_mhz=0.51677, fo_h_mhz=2.0528, tau_h_ns=77.529, cvg_h_ff=247.29, cvg_l_ff=192.42, vn_l_uv=21.627, vn_l_wt_uv=26.322
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner slow_hot --samples 0 --at vdd=1.98
block_feedback slow_hot vdd=1.98: vg_1n=0.81328, vg_10n=0.90681..0.90681, vg_100n=1.0054, n_1n_10n=1.3736, n_10n_100n=1.4473, vgk=0.81328..1.0054, vs_10n=0.90682, hold_offset_mv=213.81, hold_ps=9.1629, slope_mv_dec=95.847, conformity_mv=1.8422
$ signoff sim signoff/crossings/crossings.toml block_follower --corner slow_hot --samples 0 --at vdd=1.98
block_follower slow_hot vdd=1.98: iref_ua=1.0001, idd_ua=4.9799, gm_id=22.17, gain=0.98611, bw_hz=6.2959e+06, bw_mhz=6.2959, vout_06=0.21737..0.21737, vout_08=0.41437..0.41437, vout_10=0.61159..0.61159, vout_12=0.80874..0.80874, vg_out=0.58229..0.58229, vg_ref=0.88683, isat=4.976e-06, vg_sat=0.52412..0.52412, vg_min=0.58229, vn_sink_uv=5.8529, vn_vbn_uv=13.084, vn_out_uv=14.334, vn_contrast_pct=0.044793, vn_follower_uv=2.7141, vn_total_uv=18.819, total_contrast_pct=0.058808
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner slow_hot --samples 0 --at vdd=1.98
block_pd_sink slow_hot vdd=1.98: sink_on=1.7392e-07, sink_na=173.92, vg_set=0.36445..0.36445, vg_release=0.8304..0.8304, set_at=0.0043046, set_us=4.591, leak=9.7403e-13, leak_pa=0.97403
```

## ss, 1.62 V, 0 C, low res and cap

```
$ signoff sim signoff/crossings/crossings.toml function --corner slow_cold_low_rc --samples 0
function slow_cold_low_rc: l_1n=0.55228, l_10n=0.62321, l_100n=0.69836, l_10n_again=0.62321, h_10n=0.55227, h_100n=0.62319, h_1u=0.69836, h_100n_again=0.62319, l_100n_again=0.69836, decade_mv=70.92..75.164, step_lh_mv=-70.938, step_hl_mv=75.165, repeat_l_mv=-0.0033, out_final=0.55227..0.69836, pd_hold=0.53658..0.54114, iref_final=1.0916e-06..1.0916e-06, pd_swing_lh_10n_mv=11.698, pd_above_lh_10n_mv=11.698, settle_lh_10n_us=22.95, iref_lh_10n_ua=1.0916, pd_swing_hl_100n_mv=5.5216, pd_above_hl_100n_mv=2.4032, settle_hl_100n_us=1.8153, iref_hl_100n_ua=1.0916, pd_swing_lh_100n_mv=12.058, pd_above_lh_100n_mv=12.058, settle_lh_100n_us=2.3489, iref_lh_100n_ua=1.0916, pd_swing_hl_10n_mv=2.2332, pd_above_hl_10n_mv=2.2332 and 2 more
row function_tt, met on the schematic: 70.9204 mV (at least 55, at most 115) at slow_cold_low_rc; 4 values from 70.92 to 75.164
row function, met on the schematic: 70.9204 mV (at least 55, at most 115) at slow_cold_low_rc; 4 values from 70.92 to 75.164
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner slow_cold_low_rc --samples 0
dc_sweep slow_cold_low_rc range_h=0: iref_ua=1.0916, iref_min_ua=1.0916, out_bottom_v=0.55246, vg_top_v=1.157, load_headroom_v=0.46302, vpd_bottom_v=0.54115, vpd_top_v=0.53658, slope_mv_dec=72.74, conformity_mv=1.6536
dc_sweep slow_cold_low_rc range_h=1: iref_ua=1.0916, iref_min_ua=1.0916, out_bottom_v=0.55227, vg_top_v=1.157, load_headroom_v=0.46301, vpd_bottom_v=0.54114, vpd_top_v=0.53658, slope_mv_dec=72.812, conformity_mv=1.6224
row conformity_l, met on the schematic: 1.6536 mV (at most 8) at slow_cold_low_rc range_h=0
row conformity_h, met on the schematic: 1.6224 mV (at most 8) at slow_cold_low_rc range_h=1
row slope_l, met on the schematic: 72.7404 mV/decade (at least 55, at most 115) at slow_cold_low_rc range_h=0
row slope_h, met on the schematic: 72.8122 mV/decade (at least 55, at most 115) at slow_cold_low_rc range_h=1
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner slow_cold_low_rc --samples 0
bandwidth slow_cold_low_rc iph=1e-08 range_h=0: iref_ua=1.0916, out_v=0.62322, gain_lf=-30.053, peak_db=-30.053, peaking_db=0.00014, f3db=1.398e+05, bw_khz=139.8
row bandwidth, met on the schematic: 139.803 kHz (at least 20) at slow_cold_low_rc iph=1e-08 range_h=0
row bandwidth_stretch, met on the schematic: 139.803 kHz (at least 60) at slow_cold_low_rc iph=1e-08 range_h=0
$ signoff sim signoff/crossings/crossings.toml overshoot --corner slow_cold_low_rc --samples 0
overshoot slow_cold_low_rc iph=1e-09 range_h=0: iref_ua=1.0916, base=0.55246, high=0.55534, low=0.55246, peak=0.55534, trough=0.55246, step_up_mv=2.8757, step_down_mv=2.8759, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0
overshoot slow_cold_low_rc iph=9.091e-08 range_h=0: iref_ua=1.0916, base=0.69511, high=0.69836, low=0.69511, peak=0.69884, trough=0.69466, step_up_mv=3.2499, step_down_mv=3.25, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=13.941..14.588
overshoot slow_cold_low_rc iph=1e-08 range_h=1: iref_ua=1.0916, base=0.55255, high=0.55515, low=0.55229, peak=0.55516, trough=0.55228, step_up_mv=2.6051, step_down_mv=2.8625, check_base=0, check_high=1, check_low=-2.9972e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=0.2188..0.28996
overshoot slow_cold_low_rc iph=9.091e-07 range_h=1: iref_ua=1.0916, base=0.69511, high=0.69836, low=0.69511, peak=0.69875, trough=0.69474, step_up_mv=3.2502, step_down_mv=3.2502, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=11.458..11.987
row overshoot_l_bottom, met on the schematic: 0 % (at most 30) at slow_cold_low_rc iph=1e-09 range_h=0
row overshoot_l_top, met on the schematic: 14.5881 % (at most 30) at slow_cold_low_rc iph=9.091e-08 range_h=0; 2 values from 13.941 to 14.588
row overshoot_h_bottom, met on the schematic: 0.289956 % (at most 30) at slow_cold_low_rc iph=1e-08 range_h=1; 2 values from 0.2188 to 0.28996
row overshoot_h_top, met on the schematic: 11.987 % (at most 30) at slow_cold_low_rc iph=9.091e-07 range_h=1; 2 values from 11.458 to 11.987
$ signoff sim signoff/crossings/crossings.toml stability --corner slow_cold_low_rc --samples 0
stability slow_cold_low_rc iph=1e-07 range_h=0: iref_ua=1.0916, loop_dc_db=28.915, crossover=1.0139e+06, phase_at_crossover=-123.89, crossover_mhz=1.0139, phase_margin_deg=56.114
stability slow_cold_low_rc iph=1e-06 range_h=1: iref_ua=1.0916, loop_dc_db=28.917, crossover=4.1055e+06, phase_at_crossover=-122.69, crossover_mhz=4.1055, phase_margin_deg=57.312
row stability_l, met on the schematic: 56.1139 deg (at least 45) at slow_cold_low_rc iph=1e-07 range_h=0
row stability_h, met on the schematic: 57.3118 deg (at least 45) at slow_cold_low_rc iph=1e-06 range_h=1
$ signoff sim signoff/crossings/crossings.toml noise --corner slow_cold_low_rc --samples 0
noise slow_cold_low_rc iph=1e-08 range_h=0: iref_ua=1.0916, out_noise_uv=41.29..41.29, contrast=0.13145, onoise_total=1.7048e-09, contrast_pct=0.13145
row noise, met on the schematic: 0.131448 % (at most 0.15) at slow_cold_low_rc iph=1e-08 range_h=0
row noise_stretch, missed on the schematic: 0.131448 % (at most 0.08) at slow_cold_low_rc iph=1e-08 range_h=0
$ signoff sim signoff/crossings/crossings.toml supply --corner slow_cold_low_rc --samples 0
supply slow_cold_low_rc iph=1e-06 range_h=1: idd=-2.0651e-05, iref_ua=1.0916, idd_ua=20.651
row supply_current, met on the schematic: 20.6513 uA (at most 34) at slow_cold_low_rc iph=1e-06 range_h=1
$ signoff sim signoff/crossings/crossings.toml startup --corner slow_cold_low_rc --samples 0
startup slow_cold_low_rc: final=1.0916e-06, leg_final=5.066e-08, strip=0.014882, kelvin=273.15, iref_final_ua=1.0916, iref_expected_ua=1.0977, leg_ua=0.05066, settle_us=19.083
row startup, met on the schematic: 19.0833 us (at most 50) at slow_cold_low_rc
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner slow_cold_low_rc --samples 0
block_bias_ref slow_cold_low_rc: iref_final=1.0916e-06, ileg_final=5.0641e-08, istart_final=6.7058e-15, iblock_final=3.3223e-06, vbp_final=0.42523, vbn_final=0.65775, iref_end=1.0916e-06, iref_ua=1.0916, ileg_ua=0.050641, istart_ua=6.7058e-09, iblock_ua=3.3224, settle_us=18.843, vbp=0.42523, vbn=0.65775, iref_end_ua=1.0916, restart_us=0.80244
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner slow_cold_low_rc --samples 0
block_loop_amp slow_cold_low_rc: ibias_ua=1.0916, vg_l=1.0401, vg_h=1.0401, vpd_l=0.54016, vpd_h=0.54016, idd_l_ua=2.1719, idd_h_ua=10.857, vg_low=0.7018, vg_high=1.3082, load_low_pct=-0.19303, load_high_pct=-1.0653, a_l=31.834..31.834, a_h=31.883..31.883, a_c=31.883, a_d=31.834, a_low=26.341..26.341, a_high=34.494..34.494, fo_l=5.9078e+05, fo_h=2.3072e+06, fo_c=1.4936e+06, fo_d=3.6713e+05, gain=31.834..31.883, fo_l_mhz=0.59078, fo_h_mhz=2.3072, tau_h_ns=68.983, cvg_h_ff=250.71, cvg_l_ff=192.47, vn_l_uv=19.865, vn_l_wt_uv=24.077
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner slow_cold_low_rc --samples 0
block_feedback slow_cold_low_rc: vg_1n=0.92259, vg_10n=0.99762..0.99762, vg_100n=1.0771, n_1n_10n=1.3842, n_10n_100n=1.4668, vgk=0.92259..1.0771, vs_10n=0.99762, hold_offset_mv=207.26, hold_ps=2.7436, slope_mv_dec=77.034, conformity_mv=1.6954
$ signoff sim signoff/crossings/crossings.toml block_follower --corner slow_cold_low_rc --samples 0
block_follower slow_cold_low_rc: iref_ua=1.0916, idd_ua=5.3721, gm_id=26.859, gain=0.98582, bw_hz=8.1688e+06, bw_mhz=8.1688, vout_06=0.14984..0.14984, vout_08=0.34653..0.34653, vout_10=0.54369..0.54369, vout_12=0.74074, vg_out=0.65122..0.65122, vg_ref=0.95567, isat=5.3929e-06, vg_sat=0.58352..0.58352, vg_min=0.65122, vn_sink_uv=5.1788, vn_vbn_uv=11.638, vn_out_uv=12.738, vn_contrast_pct=0.039807, vn_follower_uv=2.3046, vn_total_uv=16.857, total_contrast_pct=0.052677
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner slow_cold_low_rc --samples 0
block_pd_sink slow_cold_low_rc: sink_on=1.8757e-07, sink_na=187.57, vg_set=0.45371..0.45371, vg_release=1.04..1.04, set_at=0.0043018, set_us=1.804, leak=5.4311e-13, leak_pa=0.54311
```

## ff, 1.98 V, 70 C, high res and cap

```
$ signoff sim signoff/crossings/crossings.toml function --corner fast_hot_high_rc --samples 0
function fast_hot_high_rc: l_1n=0.36947, l_10n=0.45638, l_100n=0.549, l_10n_again=0.45643, h_10n=0.36635, h_100n=0.45454, h_1u=0.54759, h_100n_again=0.45454, l_100n_again=0.54904, decade_mv=86.907..93.043, step_lh_mv=-90.083, step_hl_mv=94.5, repeat_l_mv=0.0397, out_final=0.36635..0.54904, pd_hold=0.39781..0.40461, iref_final=9.7113e-07..9.7113e-07, pd_swing_lh_10n_mv=9.8547, pd_above_lh_10n_mv=9.8547, settle_lh_10n_us=20.666, iref_lh_10n_ua=0.97113, pd_swing_hl_100n_mv=4.8058, pd_above_hl_100n_mv=2.6897, settle_hl_100n_us=2.0751, iref_hl_100n_ua=0.97113, pd_swing_lh_100n_mv=11.404, pd_above_lh_100n_mv=11.404, settle_lh_100n_us=3.05, iref_lh_100n_ua=0.97113, pd_swing_hl_10n_mv=2.5678, pd_above_hl_10n_mv=2.5678 and 2 more
row function_tt, met on the schematic: 93.0432 mV (at least 55, at most 115) at fast_hot_high_rc; 4 values from 86.907 to 93.043
row function, met on the schematic: 93.0432 mV (at least 55, at most 115) at fast_hot_high_rc; 4 values from 86.907 to 93.043
$ signoff sim signoff/crossings/crossings.toml dc_sweep --corner fast_hot_high_rc --samples 0
dc_sweep fast_hot_high_rc range_h=0: iref_ua=0.97113, iref_min_ua=0.97113, out_bottom_v=0.36969, vg_top_v=0.88586, load_headroom_v=1.0941, vpd_bottom_v=0.40636, vpd_top_v=0.39781, slope_mv_dec=89.586, conformity_mv=2.0169
dc_sweep fast_hot_high_rc range_h=1: iref_ua=0.97113, iref_min_ua=0.97113, out_bottom_v=0.36635, vg_top_v=0.88438, load_headroom_v=1.0956, vpd_bottom_v=0.40461, vpd_top_v=0.39661, slope_mv_dec=90.406, conformity_mv=1.8059
row conformity_l, met on the schematic: 2.0169 mV (at most 8) at fast_hot_high_rc range_h=0
row conformity_h, met on the schematic: 1.8059 mV (at most 8) at fast_hot_high_rc range_h=1
row slope_l, met on the schematic: 89.5863 mV/decade (at least 55, at most 115) at fast_hot_high_rc range_h=0
row slope_h, met on the schematic: 90.4056 mV/decade (at least 55, at most 115) at fast_hot_high_rc range_h=1
$ signoff sim signoff/crossings/crossings.toml bandwidth --corner fast_hot_high_rc --samples 0
bandwidth fast_hot_high_rc iph=1e-08 range_h=0: iref_ua=0.97113, out_v=0.45646, gain_lf=-28.219, peak_db=-28.219, peaking_db=0, f3db=74689, bw_khz=74.689
row bandwidth, met on the schematic: 74.6893 kHz (at least 20) at fast_hot_high_rc iph=1e-08 range_h=0
row bandwidth_stretch, met on the schematic: 74.6893 kHz (at least 60) at fast_hot_high_rc iph=1e-08 range_h=0
$ signoff sim signoff/crossings/crossings.toml overshoot --corner fast_hot_high_rc --samples 0
overshoot fast_hot_high_rc iph=1e-09 range_h=0: iref_ua=0.97113, base=0.36969, high=0.37316, low=0.36969, peak=0.37316, trough=0.36969, step_up_mv=3.4712, step_down_mv=3.4717, check_base=0, check_high=1, check_low=3.6703e-37, check_peak=1.1635, check_trough=-0.16349, check_rise_pct=16.349, check_fall_pct=16.349, overshoot_pct=0.0028808..0.0086413
overshoot fast_hot_high_rc iph=9.091e-08 range_h=0: iref_ua=0.97113, base=0.54506, high=0.54905, low=0.54506, peak=0.54916, trough=0.54498, step_up_mv=3.9844, step_down_mv=3.9844, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=2.1082..2.7507
overshoot fast_hot_high_rc iph=1e-08 range_h=1: iref_ua=0.97113, base=0.36635, high=0.36981, low=0.3665, peak=0.36986, trough=0.36645, step_up_mv=3.4678, step_down_mv=3.3186, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=1.1881..1.3921
overshoot fast_hot_high_rc iph=9.091e-07 range_h=1: iref_ua=0.97113, base=0.54359, high=0.54759, low=0.54359, peak=0.54781, trough=0.54339, step_up_mv=3.9994, step_down_mv=3.9994, check_base=0, check_high=1, check_low=-2.9969e-05, check_peak=1.163, check_trough=-0.16304, check_rise_pct=16.3, check_fall_pct=16.3, overshoot_pct=4.9407..5.5033
row overshoot_l_bottom, met on the schematic: 0.0086413 % (at most 30) at fast_hot_high_rc iph=1e-09 range_h=0; 2 values from 0.0028808 to 0.0086413
row overshoot_l_top, met on the schematic: 2.75073 % (at most 30) at fast_hot_high_rc iph=9.091e-08 range_h=0; 2 values from 2.1082 to 2.7507
row overshoot_h_bottom, met on the schematic: 1.39215 % (at most 30) at fast_hot_high_rc iph=1e-08 range_h=1; 2 values from 1.1881 to 1.3921
row overshoot_h_top, met on the schematic: 5.50333 % (at most 30) at fast_hot_high_rc iph=9.091e-07 range_h=1; 2 values from 4.9407 to 5.5033
$ signoff sim signoff/crossings/crossings.toml stability --corner fast_hot_high_rc --samples 0
stability fast_hot_high_rc iph=1e-07 range_h=0: iref_ua=0.97113, loop_dc_db=25.694, crossover=7.2619e+05, phase_at_crossover=-106.81, crossover_mhz=0.72619, phase_margin_deg=73.186
stability fast_hot_high_rc iph=1e-06 range_h=1: iref_ua=0.97113, loop_dc_db=26.299, crossover=3.4381e+06, phase_at_crossover=-113.68, crossover_mhz=3.4381, phase_margin_deg=66.32
row stability_l, met on the schematic: 73.1859 deg (at least 45) at fast_hot_high_rc iph=1e-07 range_h=0
row stability_h, met on the schematic: 66.3195 deg (at least 45) at fast_hot_high_rc iph=1e-06 range_h=1
$ signoff sim signoff/crossings/crossings.toml noise --corner fast_hot_high_rc --samples 0
noise fast_hot_high_rc iph=1e-08 range_h=0: iref_ua=0.97113, out_noise_uv=46.062..46.062, contrast=0.11894, onoise_total=2.1217e-09, contrast_pct=0.11894
row noise, met on the schematic: 0.118942 % (at most 0.15) at fast_hot_high_rc iph=1e-08 range_h=0
row noise_stretch, missed on the schematic: 0.118942 % (at most 0.08) at fast_hot_high_rc iph=1e-08 range_h=0
$ signoff sim signoff/crossings/crossings.toml supply --corner fast_hot_high_rc --samples 0
supply fast_hot_high_rc iph=1e-06 range_h=1: idd=-1.8696e-05, iref_ua=0.97113, idd_ua=18.696
row supply_current, met on the schematic: 18.6959 uA (at most 34) at fast_hot_high_rc iph=1e-06 range_h=1
$ signoff sim signoff/crossings/crossings.toml startup --corner fast_hot_high_rc --samples 0
startup fast_hot_high_rc: final=9.7113e-07, leg_final=1.394e-07, strip=0.021251, kelvin=343.15, iref_final_ua=0.97113, iref_expected_ua=0.96569, leg_ua=0.1394, settle_us=15.073
row startup, met on the schematic: 15.0731 us (at most 50) at fast_hot_high_rc
$ signoff sim signoff/crossings/crossings.toml block_bias_ref --corner fast_hot_high_rc --samples 0
block_bias_ref fast_hot_high_rc: iref_final=9.7112e-07, ileg_final=1.3937e-07, istart_final=1.768e-12, iblock_final=3.0571e-06, vbp_final=0.92219, vbn_final=0.57836, iref_end=9.7112e-07, iref_ua=0.97112, ileg_ua=0.13937, istart_ua=1.768e-06, iblock_ua=3.0571, settle_us=14.847, vbp=0.92219, vbn=0.57836, iref_end_ua=0.97112, restart_us=0.93739
$ signoff sim signoff/crossings/crossings.toml block_loop_amp --corner fast_hot_high_rc --samples 0
block_loop_amp fast_hot_high_rc: ibias_ua=0.97113, vg_l=0.89587, vg_h=0.89466, vpd_l=0.39739, vpd_h=0.3962, idd_l_ua=2.0266, idd_h_ua=9.7333, vg_low=0.563, vg_high=1.6523, load_low_pct=7.9949, load_high_pct=-0.7094, a_l=23.681..23.681, a_h=25.368..25.368, a_c=25.368, a_d=23.681, a_low=16.062..16.062, a_high=39.38..39.38, fo_l=7.2268e+05, fo_h=2.6499e+06, fo_c=1.6916e+06, fo_d=4.4226e+05, gain=23.681..25.368, fo_l_mhz=0.72268, fo_h_mhz=2.6499, tau_h_ns=60.06, cvg_h_ff=229.56, cvg_l_ff=173.15, vn_l_uv=17.544, vn_l_wt_uv=21.413
$ signoff sim signoff/crossings/crossings.toml block_feedback --corner fast_hot_high_rc --samples 0
block_feedback fast_hot_high_rc: vg_1n=0.78153, vg_10n=0.87501..0.87501, vg_100n=0.97346, n_1n_10n=1.3729, n_10n_100n=1.4459, vgk=0.78153..0.97346, vs_10n=0.8752, hold_offset_mv=202.18, hold_ps=10.749, slope_mv_dec=95.775, conformity_mv=1.8263
$ signoff sim signoff/crossings/crossings.toml block_follower --corner fast_hot_high_rc --samples 0
block_follower fast_hot_high_rc: iref_ua=0.97113, idd_ua=4.8611, gm_id=22.165, gain=0.98587, bw_hz=6.2105e+06, bw_mhz=6.2105, vout_06=0.26729..0.26729, vout_08=0.4644..0.4644, vout_10=0.66157..0.66157, vout_12=0.85865..0.85865, vg_out=0.53153..0.53153, vg_ref=0.83611, isat=4.8426e-06, vg_sat=0.47207..0.47207, vg_min=0.53153, vn_sink_uv=5.9001, vn_vbn_uv=13.147, vn_out_uv=14.411, vn_contrast_pct=0.045033, vn_follower_uv=2.729, vn_total_uv=18.907, total_contrast_pct=0.059084
$ signoff sim signoff/crossings/crossings.toml block_pd_sink --corner fast_hot_high_rc --samples 0
block_pd_sink fast_hot_high_rc: sink_on=2.0412e-07, sink_na=204.12, vg_set=0.2997..0.2997, vg_release=0.69815..0.69815, set_at=0.0043039, set_us=3.887, leak=1.4669e-12, leak_pa=1.4669
```
