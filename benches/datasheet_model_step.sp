scarlet_cone model response to 10 percent photocurrent steps, for the datasheet
.param edge=200u
.options reltol=1e-5 method=gear
.include model_parameters.spice
.save v(out_l_bottom) v(out_l_top) v(out_h_bottom) v(out_h_top)

* SUPPLY
vsupply vdd 0 1.8
vrange_l range_l 0 0
vrange_h range_h 0 1.8

* ONE COPY AT EACH END OF EACH RANGE
* The photocurrent rises by 10 % after one window and falls back after another.
nl_bottom vdd 0 pd_l_bottom range_l out_l_bottom scmodel
cpd_l_bottom pd_l_bottom 0 10p
cout_l_bottom out_l_bottom 0 2p
il_bottom pd_l_bottom 0 pwl(0 1n {edge} 1n {edge + 10n} 1.1n {2 * edge} 1.1n {2 * edge + 10n} 1n)

nl_top vdd 0 pd_l_top range_l out_l_top scmodel
cpd_l_top pd_l_top 0 10p
cout_l_top out_l_top 0 2p
il_top pd_l_top 0 pwl(0 90.91n {edge} 90.91n {edge + 10n} 100n {2 * edge} 100n {2 * edge + 10n} 90.91n)

nh_bottom vdd 0 pd_h_bottom range_h out_h_bottom scmodel
cpd_h_bottom pd_h_bottom 0 10p
cout_h_bottom out_h_bottom 0 2p
ih_bottom pd_h_bottom 0 pwl(0 10n {edge} 10n {edge + 10n} 11n {2 * edge} 11n {2 * edge + 10n} 10n)

nh_top vdd 0 pd_h_top range_h out_h_top scmodel
cpd_h_top pd_h_top 0 10p
cout_h_top out_h_top 0 2p
ih_top pd_h_top 0 pwl(0 909.1n {edge} 909.1n {edge + 10n} 1u {2 * edge} 1u {2 * edge + 10n} 909.1n)

.control
pre_osdi scarlet_cone.osdi
set num_threads=1
set wr_singlescale
tran 20n 600u 0 5n
wrdata step.txt v(out_l_bottom) v(out_l_top) v(out_h_bottom) v(out_h_top)
.endc
.end
