// ---------------------------------------------------------------------
// comparator.va                   continuous-time model of the comparator
// ---------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module comparator(vin, vramp, az, az_b, out, out_b, vbias, vdd, vss);
    inout vin, vramp, az, az_b, out, out_b, vbias, vdd, vss;
    electrical vin, vramp, az, az_b, out, out_b, vbias, vdd, vss;
    electrical vin_held, vramp_held, bias_sensed, bias_held, decision;

    // The offset is zero because the design's residual offset follows
    // mismatch, corner and the az edges. It is an instance parameter, so
    // every comparator of an array can be given its own drawn value.
    (*type="instance"*)
    parameter real offset     = 0.0;

    // decision
    parameter real ratio      = 1.0    from [0:inf);
    parameter real width      = 1e-3   from (0:inf);

    // Trip shift on vin per volt of rise of vdd - vbias after auto-zero. It
    // is positive, as more source current raises the first stage's switching
    // point. The value is the transistor-level comparator's trip shift of
    // 5.11 mV at tt, on the schematic, for vbias stepped by -10 mV after
    // auto-zero (third frame of bench model); steps of -5 mV, -20 mV and
    // +10 mV give 0.507 to 0.519.
    parameter real bias_ratio = 0.511  from [0:inf);

    // The gate drive is sensed through a lag of bias_lag before it is held.
    // The fall of az kicks vbias by about 50 mV for a few nanoseconds through
    // the gates of M2 and M8, and a direct sample would store that kick.
    parameter real bias_lag   = 300e-9 from (0:inf);

    // output, delay as the design's at tt for vin falling at 1 V/us
    parameter real delay      = 13.8e-9 from [0:inf);
    parameter real r_out      = 1e3    from (0:inf);

    // c_vin is the extracted load at tt with y at either rail, measured on
    // the earlier inverter stage. Near the trip point and during auto-zero
    // that stage held x nearly still, which raised the load to about 99 fF.
    // The model leaves that out, and also the pull of a vramp step on a
    // floating vin.
    parameter real c_vin      = 60e-15 from [0:inf);

    // sample-and-hold
    parameter real g_on       = 1e-3   from (0:inf);
    parameter real g_off      = 1e-15  from (0:inf);
    parameter real c_hold     = 1e-12  from (0:inf);
    parameter real v_logic    = 50e-3  from (0:inf);

    real supply, phase, g, difference, target;

    analog begin
        supply = V(vdd, vss);

        // auto-zero phase, 0 to 1
        phase = 0.5 * (1.0 + tanh((V(az, vss) - 0.5 * supply) / v_logic));

        // source gate drive, sensed through a lag
        I(bias_sensed, vss) <+ V(bias_sensed, vss) - V(vdd, vbias);
        I(bias_sensed, vss) <+ ddt(bias_lag * V(bias_sensed, vss));

        // stored levels of vin, vramp and the source gate drive
        // az_b is left unused because it drives only the dummies of S_AZ.
        g = g_off + (g_on - g_off) * phase;
        I(vin_held, vss)   <+ g * (V(vin_held, vss) - V(vin, vss));
        I(vin_held, vss)   <+ ddt(c_hold * V(vin_held, vss));
        I(vramp_held, vss) <+ g * (V(vramp_held, vss) - V(vramp, vss));
        I(vramp_held, vss) <+ ddt(c_hold * V(vramp_held, vss));
        I(bias_held, vss)  <+ g * (V(bias_held, vss) - V(bias_sensed, vss));
        I(bias_held, vss)  <+ ddt(c_hold * V(bias_held, vss));

        // decision, held low during auto-zero
        difference = V(vin, vin_held) + ratio * V(vramp, vramp_held)
                   - bias_ratio * V(bias_sensed, bias_held) - offset;
        target = supply * 0.5 * (1.0 + tanh(difference / width)) * (1.0 - phase);

        // A first-order lag of time constant delay / ln 2 puts out at
        // mid-swing exactly delay after a step of the decision.
        I(decision, vss) <+ V(decision, vss) - target;
        I(decision, vss) <+ ddt(delay / `M_LN2 * V(decision, vss));

        // outputs
        I(out, vss)   <+ (V(out, vss) - V(decision, vss)) / r_out;
        I(out_b, vss) <+ (V(out_b, vss) - supply + V(decision, vss)) / r_out;

        // load of vin
        I(vin, vss) <+ ddt(c_vin * V(vin, vss));
    end
endmodule
