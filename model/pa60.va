`include "disciplines.vams"

module pa60(rfin, rfout, vcc, gnd, range);
    inout rfin, rfout, vcc, gnd, range;
    electrical rfin, rfout, vcc, gnd, range;
    electrical ms;

    parameter real r0 = 50 from (0:inf);
    parameter real tau = 200e-12 from (0:inf);
    parameter real vlogic = 1.2 from (0:inf);
    parameter real rpull = 40e3 from (0:inf);

    // defaults: the fit at tt, 3.0 V, 27 C on the extracted core (model testbench of make release);
    // the model testbench writes the set of each corner to its run folder as fit.params
    parameter real g_high = 4.987 from (0:inf);
    parameter real vsat_high = 2.306 from (0:inf);
    parameter real p_high = 1.528 from [0.3:20];
    parameter real iq_high = 36.22e-3 from [0:inf);
    parameter real kdc_high = 13.60e-3 from [0:inf);

    parameter real g_low = 3.928 from (0:inf);
    parameter real vsat_low = 2.187 from (0:inf);
    parameter real p_low = 2.485 from [0.3:20];
    parameter real iq_low = 21.03e-3 from [0:inf);
    parameter real kdc_low = 19.77e-3 from [0:inf);

    // a floor on the mean square, (1 uV)^2, keeps the Rapp term's derivative finite at zero drive
    parameter real ms_floor = 1e-12 from (0:inf);

    real g, vsat, p, iq, kdc;
    real vin, a2, a, comp, aout;

    analog begin
        // RANGE above half the logic level selects the high range
        if (V(range, gnd) > vlogic / 2) begin
            g = g_high; vsat = vsat_high; p = p_high; iq = iq_high; kdc = kdc_high;
        end else begin
            g = g_low; vsat = vsat_low; p = p_low; iq = iq_low; kdc = kdc_low;
        end

        // 50 ohm input, and RANGE pulled down as on the transistors
        vin = V(rfin, gnd);
        I(rfin, gnd) <+ vin / r0;
        I(range, gnd) <+ V(range, gnd) / rpull;

        // envelope: tau d(ms)/dt + ms = 2 vin^2, so ms settles to A^2
        I(ms) <+ V(ms) - 2 * vin * vin;
        I(ms) <+ ddt(tau * V(ms));
        a2 = max(V(ms), 0) + ms_floor;
        a = sqrt(a2);

        // Rapp AM-AM: vout = G vin / (1 + (G A / Vsat)^(2p))^(1/(2p)) into 50 ohm
        comp = pow(1 + pow(g * g * a2 / (vsat * vsat), p), -1 / (2 * p));
        I(rfout, gnd) <+ (V(rfout, gnd) - 2 * g * vin * comp) / r0;

        // supply: Iq + kdc A_out, with the 100 uA reference current inside Iq
        aout = g * a * comp;
        I(vcc, gnd) <+ iq + kdc * aout;
    end
endmodule
