// Behavioural model of the scarlet_cone logarithmic photoreceiver front end.

`include "constants.vams"
`include "disciplines.vams"

module scarlet_cone_model(VDD, VSS, PD, RANGE, OUT);
    inout VDD, VSS, PD, RANGE, OUT;
    electrical VDD, VSS, PD, RANGE, OUT;
    electrical VG;

    // FEEDBACK TRANSISTOR, RANGE L AND RANGE H
    (* type="instance" *) parameter real is_l = 1.74e-6 from (0:inf);   // specific current (A)
    (* type="instance" *) parameter real is_h = 17.4e-6 from (0:inf);
    (* type="instance" *) parameter real vt0_l = 0.556;                 // threshold (V)
    (* type="instance" *) parameter real vt0_h = 0.556;
    (* type="instance" *) parameter real n_l = 1.355 from (0:inf);      // log slope factor
    (* type="instance" *) parameter real n_h = 1.355 from (0:inf);
    (* type="instance" *) parameter real m_l = 1.21;                    // gate shift per volt of source shift
    (* type="instance" *) parameter real m_h = 1.21;
    (* type="instance" *) parameter real cgp_l = 5e-15 from [0:inf);    // VG to PD (F), C_c included on range H
    (* type="instance" *) parameter real cgp_h = 0.72e-12 from [0:inf);

    // LOOP AMPLIFIER
    // The amplifier inverts, so the trip voltage falls as VG rises and tr1 is
    // negative. A positive tr1 makes VG's own pole unstable.
    (* type="instance" *) parameter real tr0_l = 0.47;                  // trip voltage at vg_ref (V)
    (* type="instance" *) parameter real tr1_l = -1.0/30;               // trip slope, minus one over the gain
    (* type="instance" *) parameter real tr2_l = 0;                     // (V^-1)
    (* type="instance" *) parameter real tr3_l = 0;                     // (V^-2)
    (* type="instance" *) parameter real tr0_h = 0.47;
    (* type="instance" *) parameter real tr1_h = -1.0/30;
    (* type="instance" *) parameter real tr2_h = 0;
    (* type="instance" *) parameter real tr3_h = 0;
    (* type="instance" *) parameter real vg_ref = 0.8;                  // centre of the trip polynomial (V)
    (* type="instance" *) parameter real gm_l = 40e-6 from (0:inf);     // input transconductance (S)
    (* type="instance" *) parameter real gm_h = 40e-6 from (0:inf);
    (* type="instance" *) parameter real cvg_l = 0.3e-12 from (0:inf);  // VG to VSS (F)
    (* type="instance" *) parameter real cvg_h = 0.3e-12 from (0:inf);

    // FOLLOWER
    (* type="instance" *) parameter real a_sf = 0.986;                  // gain
    (* type="instance" *) parameter real v_sf = 0.55;                   // VG at which OUT is at VSS (V)
    (* type="instance" *) parameter real r_sf = 10e3 from (0:inf);      // output resistance (ohm)

    // RANGE AND PARASITICS
    (* type="instance" *) parameter real vrange_w = 0.02 from (0:inf);  // width of the range weight (V)
    (* type="instance" *) parameter real c_pd = 0 from [0:inf);         // PD to VSS (F)

    // The rail clamps only act once VG is past a rail, which happens while
    // VDD ramps up. They stay out of the way at every normal operating point.
    localparam real g_clamp = 1e-3;
    localparam real v_clamp = 0.01;
    localparam real g_min = 1e-12;

    // ln(1 + exp(arg)), written so that exp never sees a positive argument
    analog function real softplus;
        input arg;
        real arg;
        begin
            if (arg > 0)
                softplus = arg + ln(1 + exp(-arg));
            else
                softplus = ln(1 + exp(arg));
        end
    endfunction

    real ut, weight;
    real v_gate, v_pd, v_supply, x;
    real arg_l, arg_h, soft_l, soft_h, i_fb_l, i_fb_h;
    real trip_l, trip_h, trip, gm, cvg, cgp;
    real over_top, over_bottom, clamp_top, clamp_bottom;

    analog begin
        ut = `P_K * $temperature / `P_Q;
        v_gate = V(VG, VSS);
        v_pd = V(PD, VSS);
        v_supply = V(VDD, VSS);

        // RANGE WEIGHT
        weight = 0.5 * (1 + tanh((V(RANGE, VSS) - 0.5 * v_supply) / (2 * vrange_w)));

        // FEEDBACK CURRENT
        arg_l = (v_gate - vt0_l - m_l * v_pd) / (2 * n_l * ut);
        arg_h = (v_gate - vt0_h - m_h * v_pd) / (2 * n_h * ut);
        soft_l = softplus(arg_l);
        soft_h = softplus(arg_h);
        i_fb_l = is_l * soft_l * soft_l;
        i_fb_h = is_h * soft_h * soft_h;
        I(VDD, PD) <+ (1 - weight) * i_fb_l + weight * i_fb_h;

        // LOOP AMPLIFIER
        x = v_gate - vg_ref;
        trip_l = tr0_l + x * (tr1_l + x * (tr2_l + x * tr3_l));
        trip_h = tr0_h + x * (tr1_h + x * (tr2_h + x * tr3_h));
        trip = (1 - weight) * trip_l + weight * trip_h;
        gm = (1 - weight) * gm_l + weight * gm_h;
        cvg = (1 - weight) * cvg_l + weight * cvg_h;
        cgp = (1 - weight) * cgp_l + weight * cgp_h;
        I(VG, VSS) <+ gm * (v_pd - trip) + g_min * v_gate;
        // Capacitor currents rather than charges, so that a range change moves
        // no charge through PD, as the transistors hold C_c's plate while idle.
        I(VG, VSS) <+ cvg * ddt(v_gate);
        I(VG, PD) <+ cgp * ddt(V(VG, PD));

        // RAIL CLAMPS
        over_top = (v_gate - v_supply) / v_clamp;
        over_bottom = -v_gate / v_clamp;
        clamp_top = softplus(over_top);
        clamp_bottom = softplus(over_bottom);
        I(VG, VDD) <+ g_clamp * v_clamp * clamp_top;
        I(VSS, VG) <+ g_clamp * v_clamp * clamp_bottom;

        // FOLLOWER
        I(OUT, VSS) <+ (V(OUT, VSS) - a_sf * (v_gate - v_sf)) / r_sf;

        // PHOTODIODE NODE
        I(PD, VSS) <+ ddt(c_pd * v_pd);
    end
endmodule
