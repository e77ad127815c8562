// =============================================================================
// seslog_model.va  Behavioural model of the Seslog power-law compressor
// =============================================================================

`include "disciplines.vams"

module seslog_model(VDD, VSS, IIN, IREF, IOUT, EN, ASEL1, ASEL0);
    inout VDD, VSS, IIN, IREF, IOUT, EN, ASEL1, ASEL0;
    electrical VDD, VSS, IIN, IREF, IOUT, EN, ASEL1, ASEL0;
    electrical loop;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // log pair source slope, k(I) = k0 + k1*L + k2*L^2 with L = ln(I/iunit)
    parameter real k0                = 1.10        from (0:inf);
    parameter real k1                = 0.07;
    parameter real k2                = 0.0;

    // OTA slice: tanh slope factor, current, input-referred offset
    parameter real m                 = 2.8         from (0:inf);
    parameter real islice            = 50e-9       from (0:inf);
    parameter real tail_ratio        = 1.0         from (0:inf);
    parameter real offset            = 0.0;
    parameter real offset_slope      = 0.0;
    parameter real offset_curve      = 0.0;
    parameter real offset_cube       = 0.0;

    // current that each log slice switched off still passes into VC
    parameter real off_current       = 0.0;
    parameter real off_current_slope = 0.0;
    parameter real off_current_curve = 0.0;
    parameter real off_current_cube  = 0.0;

    // intercept: bias currents and mirror ratios against iunit
    parameter real iunit             = 100e-9      from (0:inf);
    parameter real ratio_x           = 1.0         from (0:inf);
    parameter real ratio_w           = 1.0         from (0:inf);
    parameter real ratio_in          = 1.0         from (0:inf);
    parameter real ratio_out         = 1.0         from (0:inf);
    parameter real ratio_out_slope   = 0.0;
    parameter real ratio_out_curve   = 0.0;
    parameter real ratio_out_cube    = 0.0;

    // range of x over which the offset and ratio_out polynomials were fitted
    parameter real x_low             = -2.35;
    parameter real x_high            = 2.35;

    // input pin: diode drop at iunit, its slope factor, the mirror gates
    parameter real vpin              = 0.8         from (0:inf);
    parameter real npin              = 1.3         from (0:inf);
    parameter real cin               = 0.4e-12     from [0:inf);

    // pins
    parameter real rref              = 1e9         from (0:inf);
    parameter real vsat              = 0.1         from (0:inf);
    parameter real vlogic            = 0.01        from (0:inf);
    parameter real gleak             = 1e-12       from [0:inf);

    real ut, supply, v_pin, i_sat, v_critical, enable, high1, high0, slices;
    real i_diode, i_log, i_x, i_w, i_c, i_out, x, level;
    real f_log, f_x, f_c, f_w, v_offset, i_off, drive_log, drive_antilog;

    // f(I): integral of k d(ln I) from iunit to I, in units of UT
    analog function real slope_integral;
        input current, kz, kl, kq, ref;
        real current, kz, kl, kq, ref, level;
        begin
            level = ln(current/ref);
            slope_integral = kz*level + kl*level*level/2 + kq*level*level*level/3;
        end
    endfunction

    // 0 to 1 step of a logic pin about half the supply
    analog function real logic_level;
        input pin, half, width;
        real pin, half, width;
        begin
            logic_level = 0.5*(1 + tanh((pin - half)/width));
        end
    endfunction

    analog begin
        ut = $vt;
        supply = V(VDD, VSS);

        // ---------------------------------------------------------------------
        // Control decode
        // ---------------------------------------------------------------------
        enable = logic_level(V(EN, VSS), supply/2, vlogic);
        high1  = logic_level(V(ASEL1, VSS), supply/2, vlogic);
        high0  = logic_level(V(ASEL0, VSS), supply/2, vlogic);
        slices = 1 + (high1 + high0 - high1*high0) + 2*high1;

        // ---------------------------------------------------------------------
        // Input pin and input pole
        // ---------------------------------------------------------------------
        // The log side sees the diode current only, so the pin capacitance
        // (host source plus cin) forms the input pole with the diode.
        i_sat = iunit*exp(-vpin/(npin*ut));
        v_critical = npin*ut*ln(npin*ut/(sqrt(2)*i_sat));
        v_pin = $limit(V(VDD, IIN), "pnjlim", npin*ut, v_critical);
        i_diode = i_sat*limexp(v_pin/(npin*ut));
        I(VDD, IIN) <+ i_diode;
        I(VDD, IIN) <+ cin*ddt(V(VDD, IIN));
        I(VDD, IIN) <+ gleak*V(VDD, IIN);

        // ---------------------------------------------------------------------
        // Bias and mirrors
        // ---------------------------------------------------------------------
        // floor keeps ln() defined with no input
        i_log = ratio_in*i_diode + 1e-18;
        i_x   = ratio_x*iunit;
        i_w   = ratio_w*iunit;
        I(IREF, VSS) <+ V(IREF, VSS)/rref;

        // ---------------------------------------------------------------------
        // Log cells
        // ---------------------------------------------------------------------
        // The polynomials in x hold only within their fitted range.
        x = V(loop, VSS);
        level = min(max(x, x_low), x_high);
        i_out = i_w*exp(x);
        i_c = i_out/(ratio_out*exp(ratio_out_slope*level + ratio_out_curve*level*level
                                    + ratio_out_cube*level*level*level));
        f_log = slope_integral(i_log, k0, k1, k2, iunit);
        f_x   = slope_integral(i_x,   k0, k1, k2, iunit);
        f_c   = slope_integral(i_c,   k0, k1, k2, iunit);
        f_w   = slope_integral(i_w,   k0, k1, k2, iunit);

        // ---------------------------------------------------------------------
        // OTA slices
        // ---------------------------------------------------------------------
        v_offset = offset + offset_slope*level + offset_curve*level*level + offset_cube*level*level*level;
        i_off = off_current + off_current_slope*level + off_current_curve*level*level
                + off_current_cube*level*level*level;
        drive_log     = slices*tail_ratio*islice*tanh(((f_log - f_x)*ut - v_offset)/(2*m*ut))
                        + (4 - slices)*i_off;
        drive_antilog = 4*islice*tanh(((f_c - f_w)*ut + v_offset)/(2*m*ut));

        // ---------------------------------------------------------------------
        // Antilog loop
        // ---------------------------------------------------------------------
        // Implicit: the simulator sets x so that the two OTA currents cancel
        // on VC. The balance is scaled by islice to keep its slope near 1 S,
        // and gleak keeps the node defined while the tanh terms saturate.
        I(loop, VSS) <+ (drive_antilog - drive_log)/islice;
        I(loop, VSS) <+ gleak*V(loop, VSS);

        // ---------------------------------------------------------------------
        // Output
        // ---------------------------------------------------------------------
        I(VDD, IOUT) <+ enable*i_out*(1 - limexp(-V(VDD, IOUT)/vsat));
    end
endmodule
