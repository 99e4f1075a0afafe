// =============================================================================
// docmixfe.va   behavioural model of the docmixfe front end
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module docmixfe_va(rfin, lop, lon, ifp, ifn, gain, iref, vdd, vss);
    inout rfin, lop, lon, ifp, ifn, gain, iref, vdd, vss;
    electrical rfin, lop, lon, ifp, ifn, gain, iref, vdd, vss;

    // Helper nodes are referred to vss with unit conductance, so each holds
    // its signal as a voltage: the quad gate voltage, the inductor current of
    // the input, and the common-mode current scaled by cm_ohm.
    electrical gates, mix, in_current, cm_first, cm_second;

    // ---- tone plan
    parameter real f_rf          = 3.7e9   from (0:inf);    // Hz, RF of the fit
    parameter real f_if          = 20e6    from (0:inf);    // Hz

    // ---- input admittance at frf
    parameter real in_g          = 0.02    from [0:inf);    // S
    parameter real in_c          = 0       from [0:inf);    // F
    parameter real in_l          = 0       from [0:inf);    // H, 0 for none

    // ---- RF gain, RFIN to the quad gates, differential
    parameter real rf_gain_hi    = 4.0;                     // V/V, high range
    parameter real rf_gain_lo    = 1.0;                     // V/V, low range
    parameter real rf_sat_hi     = 100     from (0:inf);    // V at the gates
    parameter real rf_sat_lo     = 100     from (0:inf);    // V at the gates
    parameter real rf_c3_hi      = 0;                       // 1/V2
    parameter real rf_c3_lo      = 0;                       // 1/V2
    parameter real gain_edge     = 0.05    from (0:inf);    // V, GAIN decode width

    // ---- S2D output imbalance at frf, high range
    parameter real s2d_imb_amp   = 0       from (-1:inf);   // 1
    parameter real s2d_imb_phase = 0       from [-`M_PI:`M_PI]; // rad

    // ---- quad, i_ifp - i_ifn and (i_ifp + i_ifn)/2 in v(gp) - v(gn)
    parameter real quad_gm_p     = 5e-3;                    // A/V, phase P held
    parameter real quad_gm_n     = -5e-3;                   // A/V, phase N held
    parameter real quad_k2_p     = 0;                       // A/V2
    parameter real quad_k2_n     = 0;                       // A/V2
    parameter real quad_k2_cm    = 0;                       // A/V2
    parameter real quad_c3       = 0;                       // 1/V2, LO-weighted
    parameter real quad_clip     = 1.0     from (0:inf);    // V
    parameter real quad_on_p     = -0.2;                    // V at LOP where quad_gm_p holds
    parameter real quad_on_n     = -0.2;                    // V at LON where quad_gm_n holds

    // ---- LO switching and LO pin load
    parameter real sw_vp         = 0.0;                     // V
    parameter real sw_slope      = 0.04    from (0:inf);    // V
    parameter real lo_ispec      = 1e-4    from [0:inf);    // A
    parameter real lo_vp         = 0.0;                     // V
    parameter real lo_slope      = 0.04    from (0:inf);    // V
    parameter real lo_c          = 0       from [0:inf);    // F a pin

    // ---- mixer output and common-mode path at the IF
    parameter real mix_g         = 1e-3    from (0:inf);    // S, differential
    parameter real mix_c         = 0       from [0:inf);    // F, differential
    parameter real diff_ohm_re   = 0;                       // V/A
    parameter real diff_ohm_im   = 0;                       // V/A
    parameter real cm_to_diff_re = 0;                       // V/A
    parameter real cm_to_diff_im = 0;                       // V/A
    parameter real cm_ohm        = 1e3     from (0:inf);    // V/A, helper node scale
    parameter real cm_corner     = 100e6   from (0:inf);    // Hz

    // ---- IF buffer into the IF load
    parameter real buf_gain      = -2.7;                    // V/V, loaded
    parameter real buf_sat       = 100     from (0:inf);    // V, loaded output
    parameter real buf_c3        = 0;                       // 1/V2
    parameter real buf_k2        = 0;                       // 1/V, in phase at f_if
    parameter real buf_k2_q      = 0;                       // 1/V, quadrature at f_if
    parameter real buf_open      = 1.0     from (0:inf);    // open over loaded output
    parameter real out_g         = 2e-3    from (0:inf);    // S a side
    parameter real out_c         = 0;                       // F a side
    parameter real if_dc         = 0.6;                     // V

    // ---- bias and supply
    parameter real iref_g        = 1e-4    from [0:inf);    // S
    parameter real vdd_g         = 6e-3    from [0:inf);    // S

    // ---- noise, an estimate from .noise with the LO held in each phase
    // rf_noise is the front end's own density at the quad gates at frf. if_noise
    // is that of the quad and what follows it, as a differential current at the
    // mixer output, since the gate-side noise at the IF does not pass a
    // switching quad. Neither follows the temperature of the run.
    parameter real rf_noise      = 0       from [0:inf);    // V/rtHz
    parameter real if_noise      = 0       from [0:inf);    // A/rtHz

    real select, rf_gain, rf_sat, rf_c3, rf_in, drive;
    real z_re, z_im, imb_re, imb_im, ratio_den, vg, vc, vq;
    real w_p, w_n, s_p, s_n, c_p, c_n, held_p, held_n;
    real soft_p, soft_n, odd, diff_current, cm_current;
    real ratio_re, ratio_im, filter_re, filter_im, cm_re, cm_im, cm_equivalent;
    real vm, linear, loaded, opened, omega_rf, omega_if, cm_tau;

    // EKV interpolation, ln(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // Derivative of the EKV current softplus(x)^2, less its factor 2
    analog function real switching;
        input v, vp, slope;
        real v, vp, slope, x;
        begin
            x = (vp - v)/slope;
            switching = softplus(x)*0.5*(1 + tanh(0.5*x));
        end
    endfunction

    // Second derivative of the EKV current softplus(x)^2, less its factor 2
    analog function real squaring;
        input v, vp, slope;
        real v, vp, slope, x, half;
        begin
            x = (vp - v)/slope;
            half = 0.5*(1 + tanh(0.5*x));
            squaring = half*half + softplus(x)*half*(1 - half);
        end
    endfunction

    analog begin
        omega_rf = 2*`M_PI*f_rf;
        omega_if = 2*`M_PI*f_if;
        cm_tau = 1/(2*`M_PI*cm_corner);

        // ---- input admittance
        I(rfin, vss) <+ in_g*V(rfin, vss) + in_c*ddt(V(rfin, vss));
        if (in_l > 0) begin
            I(rfin, vss) <+ V(in_current, vss);
            I(in_current, vss) <+ V(rfin, vss) - in_l*ddt(V(in_current, vss));
        end else
            I(in_current, vss) <+ V(in_current, vss);

        // ---- range select
        select = 0.5*(1 + tanh((V(gain, vss) - 0.5*V(vdd, vss))/gain_edge));
        rf_gain = rf_gain_lo + (rf_gain_hi - rf_gain_lo)*select;
        rf_sat = rf_sat_lo + (rf_sat_hi - rf_sat_lo)*select;
        rf_c3 = rf_c3_lo + (rf_c3_hi - rf_c3_lo)*select;

        // ---- RF gain with compression
        rf_in = rf_gain*V(rfin, vss);
        drive = rf_sat*tanh((rf_in + rf_c3*rf_in*rf_in*rf_in)/rf_sat);
        I(gates, vss) <+ V(gates, vss) - drive;
        I(gates, vss) <+ white_noise(rf_noise*rf_noise, "rf_path");
        vg = V(gates, vss);

        // ---- S2D imbalance as gate common mode
        // With v(gp) = (1 + a) exp(j phi) u and v(gn) = -u, the common mode
        // over the differential gate voltage is (z - 1)/(2 (z + 1)).
        z_re = (1 + s2d_imb_amp)*cos(s2d_imb_phase);
        z_im = (1 + s2d_imb_amp)*sin(s2d_imb_phase);
        ratio_den = (z_re + 1)*(z_re + 1) + z_im*z_im;
        imb_re = 0.5*(z_re*z_re + z_im*z_im - 1)/ratio_den;
        imb_im = z_im/ratio_den;
        vc = imb_re*vg + imb_im*ddt(vg)/omega_rf;

        // ---- LO switching weights, 1 at the held levels
        w_p = switching(V(lop, vss), sw_vp, sw_slope)/switching(quad_on_p, sw_vp, sw_slope);
        w_n = switching(V(lon, vss), sw_vp, sw_slope)/switching(quad_on_n, sw_vp, sw_slope);

        // ---- square-law weights
        // The square-law coefficient follows the second derivative of the LO
        // pin current. quad_k2_cm holds at the held levels as the mean of the
        // two phases, so c_p and c_n keep the larger LO swing of one side.
        // quad_k2_p and quad_k2_n are fitted so that the weight gives each
        // pair's mean coefficient over the LO cycle.
        held_p = squaring(quad_on_p, lo_vp, lo_slope);
        held_n = squaring(quad_on_n, lo_vp, lo_slope);
        s_p = squaring(V(lop, vss), lo_vp, lo_slope)/held_p;
        s_n = squaring(V(lon, vss), lo_vp, lo_slope)/held_n;
        c_p = 2*s_p*held_p/(held_p + held_n);
        c_n = 2*s_n*held_n/(held_p + held_n);

        // ---- quad source current at the LO pins
        soft_p = softplus((lo_vp - V(lop, vss))/lo_slope);
        soft_n = softplus((lo_vp - V(lon, vss))/lo_slope);
        I(vdd, lop) <+ lo_ispec*soft_p*soft_p;
        I(vdd, lon) <+ lo_ispec*soft_n*soft_n;
        I(lop, vss) <+ lo_c*ddt(V(lop, vss));
        I(lon, vss) <+ lo_c*ddt(V(lon, vss));

        // ---- conversion and second-order terms of the quad
        // The sign of quad_gm_n carries phase N's inversion. The quad's square
        // law with the gate common mode gives 8 quad_k2_cm vc vg, which passes
        // the LO as the difference of the two sides' weights.
        vq = quad_clip*tanh(vg/quad_clip);
        odd = vq + quad_c3*vq*vq*vq;
        diff_current = (w_p*quad_gm_p + w_n*quad_gm_n)*odd
                     + (s_p*quad_k2_p + s_n*quad_k2_n)*vg*vg
                     + (c_p - c_n)*8*quad_k2_cm*vc*vg;
        cm_current = (c_p + c_n)*quad_k2_cm*(vg*vg + 4*vc*vc);

        // ---- common-mode path
        // The common-mode current passes two poles at cm_corner, which keep
        // the LO products out of the quadrature term, and is applied as the
        // differential current that gives cm_to_diff at f_if.
        I(cm_first, vss) <+ V(cm_first, vss) - cm_ohm*cm_current + cm_tau*ddt(V(cm_first, vss));
        I(cm_second, vss) <+ V(cm_second, vss) - V(cm_first, vss) + cm_tau*ddt(V(cm_second, vss));
        if (diff_ohm_re != 0 || diff_ohm_im != 0) begin
            ratio_re = (cm_to_diff_re*diff_ohm_re + cm_to_diff_im*diff_ohm_im)
                       /(diff_ohm_re*diff_ohm_re + diff_ohm_im*diff_ohm_im);
            ratio_im = (cm_to_diff_im*diff_ohm_re - cm_to_diff_re*diff_ohm_im)
                       /(diff_ohm_re*diff_ohm_re + diff_ohm_im*diff_ohm_im);
        end else begin
            ratio_re = 0;
            ratio_im = 0;
        end
        filter_re = 1 - omega_if*cm_tau*omega_if*cm_tau;
        filter_im = 2*omega_if*cm_tau;
        cm_re = ratio_re*filter_re - ratio_im*filter_im;
        cm_im = ratio_re*filter_im + ratio_im*filter_re;
        cm_equivalent = (cm_re*V(cm_second, vss) + cm_im*ddt(V(cm_second, vss))/omega_if)/cm_ohm;

        // ---- mixer output, differential
        I(mix, vss) <+ mix_g*V(mix, vss) + mix_c*ddt(V(mix, vss));
        I(mix, vss) <+ 0.5*diff_current + cm_equivalent;
        I(mix, vss) <+ white_noise(if_noise*if_noise, "if_path");

        // ---- IF buffer into the IF load
        // The buffer's square law passes partly through its output common
        // mode, whose pole lies near the IF, so its coefficient at f_if is
        // complex; buf_k2_q is applied through a quarter period at f_if.
        vm = V(mix, vss);
        linear = buf_gain*vm;
        loaded = buf_sat*tanh((linear + buf_c3*linear*linear*linear)/buf_sat)
               + buf_k2*vm*vm + buf_k2_q*ddt(vm*vm)/omega_if;
        opened = buf_open*loaded;
        I(ifp, vss) <+ out_g*(V(ifp, vss) - if_dc - 0.5*opened) + out_c*ddt(V(ifp, vss));
        I(ifn, vss) <+ out_g*(V(ifn, vss) - if_dc + 0.5*opened) + out_c*ddt(V(ifn, vss));

        // ---- bias and supply
        I(iref, vss) <+ iref_g*V(iref, vss);
        I(vdd, vss) <+ vdd_g*V(vdd, vss);
    end
endmodule
