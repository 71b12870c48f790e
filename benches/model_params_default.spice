.model scmodel scarlet_cone_model
+ is_l=1.74e-6 vt0_l=0.556 n_l=1.355 m_l=1.21 cgp_l=5e-15
+ is_h=17.4e-6 vt0_h=0.556 n_h=1.355 m_h=1.21 cgp_h=0.72e-12
+ tr0_l=0.47 tr1_l=-0.0333333 tr2_l=0 tr3_l=0 gm_l=40e-6 cvg_l=0.3e-12
+ tr0_h=0.47 tr1_h=-0.0333333 tr2_h=0 tr3_h=0 gm_h=40e-6 cvg_h=0.3e-12
+ vg_ref=0.8 a_sf=0.986 v_sf=0.55 r_sf=10e3 vrange_w=0.02 c_pd=0
