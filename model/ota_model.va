`include "constants.vams"
`include "disciplines.vams"

module ota_model(inp, inn, out, avdd, vss, trim);
    inout inp, inn, out, avdd, vss, trim;
    electrical inp, inn, out, avdd, vss, trim;
    electrical out1, cz, nb;

    // input pair and mirror
    parameter real gm1 = 0.6e-3 from (0:inf);
    parameter real itail = 60e-6 from (0:inf);
    parameter real itail_fall = 60e-6 from (0:inf);
    parameter real r1 = 2e6 from (0:inf);
    parameter real c1 = 2e-12 from [0:inf);

    // offset in series with inp, so a positive vos raises out
    parameter real vos = 0;

    // transconductance against the input common mode, about vcm0
    parameter real vcm0 = 1.6;
    parameter real k1 = 0;
    parameter real k2 = 0;

    // second stage, open-circuit output against u = vsg - vsgq
    parameter real vsgq = 1.0 from (0:inf);
    parameter real a0 = 1.6;
    parameter real a1 = 100;
    parameter real a2 = 0;
    parameter real a3 = 0;
    parameter real a4 = 0;
    parameter real a5 = 0;
    parameter real umin = -0.02;
    parameter real umax = 0.02 from (umin:inf);
    parameter real ro2 = 20e3 from (0:inf);
    parameter real co = 0.5e-12 from [0:inf);
    parameter real cm = 0 from [0:inf);
    parameter real rail = 0.05 from (0:inf);

    // the sink's gate, coupled to out and held by the bias filter
    parameter real rb = 5e3 from (0:inf);
    parameter real cb = 0 from [0:inf);

    // compensation
    parameter real cc = 3e-12 from (0:inf);
    parameter real rz = 400 from (0:inf);

    // input noise, white in V/rtHz and flicker in V^2 at 1 Hz
    parameter real noise_white = 10e-9 from [0:inf);
    parameter real noise_flicker = 0 from [0:inf);

    parameter real rtrim = 1 from (0:inf);

    real vd, vc, gm, i1, itrim, u, uc, curve, slope, low, high, fit_low, fit_high;

    analog function real softplus;
        input x, scale;
        real x, scale;
        begin
            if (x > 0)
                softplus = x + scale * ln(1 + exp(-x / scale));
            else
                softplus = scale * ln(1 + exp(x / scale));
        end
    endfunction

    analog begin
        // first stage, limited by the tail current when it slews; the limit
        // is taken apart for each direction because the falling edge is slower
        vd = V(inp, inn) + vos;
        vc = (V(inp, vss) + V(inn, vss)) / 2 - vcm0;
        gm = gm1 * (1 + vc * (k1 + vc * k2));
        if (vd > 0)
            i1 = itail * tanh(gm * vd / itail);
        else
            i1 = itail_fall * tanh(gm * vd / itail_fall);

        // trim current, taken in at vss potential and sunk from out1 as the dac's
        itrim = V(trim, vss) / rtrim;
        I(trim, vss) <+ itrim;

        I(out1, vss) <+ i1 + itrim;
        I(avdd, out1) <+ (V(avdd, out1) - vsgq) / r1;
        I(out1, vss) <+ c1 * ddt(V(out1, vss));

        // input noise as a current at out1
        I(out1, vss) <+ white_noise(gm1 * gm1 * noise_white * noise_white, "white");
        I(out1, vss) <+ flicker_noise(gm1 * gm1 * noise_flicker, 1, "flicker");

        // ends of the fitted curve
        fit_low = a0 + umin * (a1 + umin * (a2 + umin * (a3 + umin * (a4 + umin * a5))));
        fit_high = a0 + umax * (a1 + umax * (a2 + umax * (a3 + umax * (a4 + umax * a5))));

        // static curve, straight beyond the fitted range
        u = V(avdd, out1) - vsgq;
        uc = min(max(u, umin), umax);
        curve = a0 + uc * (a1 + uc * (a2 + uc * (a3 + uc * (a4 + uc * a5))));
        slope = a1 + uc * (2 * a2 + uc * (3 * a3 + uc * (4 * a4 + uc * 5 * a5)));
        curve = curve + slope * (u - uc);

        // soft limits at the rails, moved out past the fitted range where the
        // open-circuit curve goes beyond them, because the clamp would otherwise
        // take the second stage's gain in normal swing and the loop with it
        low = min(rail, fit_low - 0.1);
        high = max(V(avdd, vss) - rail, fit_high + 0.1);
        curve = curve - softplus(curve - high, 0.4 * rail) + softplus(low - curve, 0.4 * rail);

        I(out, vss) <+ (V(out, vss) - curve) / ro2;
        I(out, vss) <+ co * ddt(V(out, vss));

        // drain charge of the output device follows its gate
        I(out, vss) <+ -cm * ddt(V(out1, vss));

        I(out, nb) <+ V(out, nb) / rb;
        I(nb, vss) <+ cb * ddt(V(nb, vss));

        // miller capacitor with its nulling resistor
        I(out1, cz) <+ V(out1, cz) / rz;
        I(cz, out) <+ cc * ddt(V(cz, out));
    end
endmodule
