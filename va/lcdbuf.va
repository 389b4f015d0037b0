// lcdbuf behavioural model, defaults fitted to the transistor cell at tt (schematic)
// The input stage is a transconductance whose current saturates at the slew current, into an integrating node
// that holds the output level against VSS. A first-order lag gives the second pole, and an output resistance
// drives the load from VLCD or into VSS, so the supply carries the load current as well as the quiescent current.

`include "constants.vams"
`include "disciplines.vams"

module lcdbuf(VLCD, VSS, INP, INN, OUT);
    inout VLCD, VSS, OUT;
    input INP, INN;
    electrical VLCD, VSS, INP, INN, OUT;
    electrical integ, lag;

    parameter real gain_db = 159.8 from [20:200];
    parameter real gbw_hz = 9.85e3 from (0:inf);
    parameter real pole2_hz = 43.5e3 from (0:inf);
    parameter real rout_ohm = 2750 from (0:inf);
    parameter real slew_rise_v_per_ms = 5.38 from (0:inf);
    parameter real slew_fall_v_per_ms = 4.63 from (0:inf);
    parameter real headroom_low_v = 50e-6 from [0:1];
    parameter real headroom_high_v = 50e-6 from [0:1];
    parameter real iq_ua = 1.543 from [0:inf);

    // The integrator capacitance only scales the internal currents. At 1 uF they sit in the microamp to milliamp
    // range, well above the simulator's current tolerance.
    localparam real c_integ = 1e-6;
    localparam real r_lag = 1e3;
    localparam real clip_v = 1e-3;
    localparam real windup_v = 25e-3;
    localparam real split_a = 1e-11;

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

    real gm, r_integ, i_rise, i_fall, g_windup, drive, i_in;
    real level, upper, lower, held, target;
    real i_out, i_source, i_sink;

    analog begin
        gm = `M_TWO_PI * gbw_hz * c_integ;
        r_integ = pow(10.0, gain_db / 20.0) / gm;
        i_rise = slew_rise_v_per_ms * 1e3 * c_integ;
        i_fall = slew_fall_v_per_ms * 1e3 * c_integ;
        g_windup = max(i_rise, i_fall) / windup_v;
        upper = V(VLCD, VSS) - headroom_high_v;
        lower = headroom_low_v;

        // input stage, tanh limited on each side
        drive = gm * V(INP, INN);
        if (drive > 0)
            i_in = i_rise * tanh(drive / i_rise);
        else
            i_in = i_fall * tanh(drive / i_fall);

        // integrating node
        // The windup clamp starts eight widths outside the swing limits, so it leaves the linear range alone. It is
        // kept soft (one slew current over 25 mV) because a stiffer clamp takes Newton steps smaller than reltol
        // and ngspice then accepts an operating point that is not a solution.
        level = V(integ, VSS);
        I(integ, VSS) <+ -i_in + level / r_integ + c_integ * ddt(level)
            + g_windup * windup_v * (softplus((level - upper) / windup_v - 8)
                                     - softplus((lower - level) / windup_v - 8));

        // second pole
        I(lag, VSS) <+ (V(lag, VSS) - level) / r_lag + ddt(V(lag, VSS)) / (`M_TWO_PI * pole2_hz * r_lag);

        // output swing limits
        held = V(lag, VSS);
        target = held - clip_v * softplus((held - upper) / clip_v) + clip_v * softplus((lower - held) / clip_v);

        // output stage, sourcing from VLCD and sinking into VSS
        i_out = (target - V(OUT, VSS)) / rout_ohm;
        i_source = 0.5 * (i_out + sqrt(i_out * i_out + split_a * split_a));
        i_sink = i_source - i_out;
        I(VLCD, OUT) <+ i_source;
        I(OUT, VSS) <+ i_sink;

        // quiescent current
        I(VLCD, VSS) <+ iq_ua * 1e-6;
    end
endmodule
