`include "disciplines.vams"
`include "constants.vams"

module indrailsense(vdd, vss, inp, inn, vref, out);
    inout vdd, vss, inp, inn, vref, out;
    electrical vdd, vss, inp, inn, vref, out;
    electrical input_noise, pole1, pole2;

    // differential path
    parameter real gain = 20.0;
    parameter real offset = 0.0;
    parameter real pole1_hz = 10e6 from (0:inf);
    parameter real pole2_hz = 20e6 from (0:inf);

    // common-mode path about vref with one zero, negative for a right-half-plane zero
    parameter real cm_gain = 0.0;
    parameter real cm_zero_hz = 1e6 from (-inf:inf) exclude 0;

    // input-referred noise, white density in V^2/Hz and 1/f coefficient in V^2
    parameter real noise_white = 0.0 from [0:inf);
    parameter real noise_flicker = 0.0 from [0:inf);

    // output swing, output resistance and quiescent supply current
    parameter real out_low = 0.2;
    parameter real out_high = 1.6;
    parameter real out_knee = 0.01 from (0:inf);
    parameter real out_resistance = 1.0 from (0:inf);
    parameter real supply_current = 0.0;

    real differential, common, drive, linear, over_high, under_low, clipped;

    analog begin
        // input noise across 1 ohm, so its voltage is the density
        I(input_noise) <+ V(input_noise);
        I(input_noise) <+ white_noise(noise_white, "white");
        I(input_noise) <+ flicker_noise(noise_flicker, 1.0, "flicker");

        differential = V(inp, inn) + V(input_noise) + offset;
        common = 0.5 * (V(inp, vref) + V(inn, vref));
        drive = gain * differential + cm_gain * (common + ddt(common) / (`M_TWO_PI * cm_zero_hz));

        // two real poles, each a unit conductance with its capacitance
        I(pole1) <+ V(pole1) - drive;
        I(pole1) <+ ddt(V(pole1)) / (`M_TWO_PI * pole1_hz);
        I(pole2) <+ V(pole2) - V(pole1);
        I(pole2) <+ ddt(V(pole2)) / (`M_TWO_PI * pole2_hz);

        // smooth clip to the measured swing, a softplus knee at each end
        linear = V(vref, vss) + V(pole2);
        over_high = (linear - out_high) / out_knee;
        under_low = (out_low - linear) / out_knee;
        clipped = linear
            - out_knee * (max(over_high, 0.0) + ln(1.0 + exp(-abs(over_high))))
            + out_knee * (max(under_low, 0.0) + ln(1.0 + exp(-abs(under_low))));
        I(out, vss) <+ (V(out, vss) - clipped) / out_resistance;

        I(vdd, vss) <+ supply_current;
    end
endmodule
