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

    // the sink's current
    parameter real isink = 400e-6 from (0:inf);

    // ends of the swing: out1 stays above the tail node, the input common
    // mode less the pair's gate-source voltage, and below avdd; each device
    // leaves saturation within vdsat of where its drain meets its source.
    // not fitted: they bound only large excursions. vgs1 read 0.82 to 0.90 V
    // over ff, tt and ss at the extracted core's operating point
    parameter real vgs1 = 0.86 from (0:inf);
    parameter real vdsat = 0.1 from (0:inf);

    // the sink's gate, coupled to out and held by the bias filter: a series
    // rb, cb branch from out, fitted from the output admittance (5.2 to
    // 5.6 kohm and 9.0 to 9.9 pF at ss, tt and ff); the defaults are the fit
    // at tt, so that a card without them still carries the branch
    parameter real rb = 5.3e3 from (0:inf);
    parameter real cb = 9.5e-12 from [0:inf);

    // compensation
    parameter real cc = 3e-12 from (0:inf);
    parameter real rz = 400 from (0:inf);

    // input noise, white in V/rtHz and flicker in V^2 at 1 Hz
    parameter real noise_white = 10e-9 from [0:inf);
    parameter real noise_flicker = 0 from [0:inf);

    parameter real rtrim = 1 from (0:inf);

    real vd, vc, gm, i1, itrim, u, curve, fit_low, fit_high, slope_low, slope_high;
    real ip, ip_low, ip_high, rip, fp, fn;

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

        // the pair cannot pull out1 below its tail node, nor the mirror push
        // it above avdd
        if (i1 > 0)
            i1 = i1 * tanh((V(out1, vss) - (vc + vcm0 - vgs1)) / vdsat);
        else
            i1 = i1 * tanh(V(avdd, out1) / vdsat);

        I(out1, vss) <+ i1 + itrim;
        I(avdd, out1) <+ (V(avdd, out1) - vsgq) / r1;
        I(out1, vss) <+ c1 * ddt(V(out1, vss));

        // input noise as a current at out1
        I(out1, vss) <+ white_noise(gm1 * gm1 * noise_white * noise_white, "white");
        I(out1, vss) <+ flicker_noise(gm1 * gm1 * noise_flicker, 1, "flicker");

        // ends of the fitted curve, and its slopes there
        fit_low = a0 + umin * (a1 + umin * (a2 + umin * (a3 + umin * (a4 + umin * a5))));
        fit_high = a0 + umax * (a1 + umax * (a2 + umax * (a3 + umax * (a4 + umax * a5))));
        slope_low = a1 + umin * (2 * a2 + umin * (3 * a3 + umin * (4 * a4 + umin * 5 * a5)));
        slope_high = a1 + umax * (2 * a2 + umax * (3 * a3 + umax * (4 * a4 + umax * 5 * a5)));

        // current of the output device against u. inside the fitted range the
        // open-circuit curve behind ro2 gives isink + (curve - a0) / ro2; beyond
        // it the device follows the square law, matched to the curve in value
        // and slope at each end, so that it sources milliamperes when driven
        // hard and turns off, softly, when its gate is pulled up
        u = V(avdd, out1) - vsgq;
        ip_low = max(isink + (fit_low - a0) / ro2, 1e-3 * isink);
        ip_high = max(isink + (fit_high - a0) / ro2, 1e-3 * isink);
        // rip is the square root of ip
        if (u > umax) begin
            rip = sqrt(ip_high) + slope_high / ro2 / (2 * sqrt(ip_high)) * (u - umax);
            ip = rip * rip;
        end else if (u < umin) begin
            rip = softplus(sqrt(ip_low) + slope_low / ro2 / (2 * sqrt(ip_low)) * (u - umin),
                0.02 * sqrt(isink));
            ip = rip * rip;
        end else begin
            curve = a0 + u * (a1 + u * (a2 + u * (a3 + u * (a4 + u * a5))));
            ip = isink + (curve - a0) / ro2;
        end

        // output node: source less sink, and the output conductance about a0.
        // each device's current fades as its drain reaches its rail, and turns
        // back beyond it, so the output stops there and not at a clamp on the
        // curve; the conductance stays whole, because fading it with both
        // devices made a negative conductance beyond a rail. the source's
        // saturation voltage grows with its overdrive, as the square root of
        // its current; a fixed one pinned the output at avdd so hard that the
        // operating point needed source stepping
        fp = tanh(V(avdd, out) / (vdsat * sqrt(1 + ip / isink)));
        fn = tanh(V(out, vss) / vdsat);
        I(out, vss) <+ isink * fn - ip * fp - (a0 - V(out, vss)) / ro2;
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
