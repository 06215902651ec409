// Behavioural model of the Gimsal up-converter for conversion gain, compression and calibration.

`include "constants.vams"
`include "disciplines.vams"

module gimsal(if_p, if_n, lo_p, lo_n, rf, c0, c1, c2, c3, c4, c5, az_a, az_b, lat_a, lat_b, lower, det, gnd);
    inout if_p, if_n, lo_p, lo_n, rf, c0, c1, c2, c3, c4, c5, az_a, az_b, lat_a, lat_b, lower, det, gnd;
    electrical if_p, if_n, lo_p, lo_n, rf, c0, c1, c2, c3, c4, c5, az_a, az_b, lat_a, lat_b, lower, det, gnd;
    electrical out, sq1, sq2, code, hold_a, hold_b;

    // RF PATH
    parameter real r_in = 2e3;          // IF input, both 1 kohm bias resistors
    parameter real r_lo = 200;          // LO input, quad base bias network
    parameter real gm = 35e-3;          // degenerated pair, small signal
    parameter real i_max = 5e-3;        // differential current at full compression
    parameter real v_sw = 0.03;         // quad switching voltage, sets the switching efficiency
    parameter real r_load = 200;        // differential load
    parameter real c_load = 20e-15;     // differential output capacitance
    parameter real a_balun = 0.35;      // rf voltage into 50 ohm per differential output volt
    parameter real r_rf = 50;           // balun output impedance

    // LO LEAKAGE
    // Phasor at the mixer output, in volts, against the LO at the quad bases: L0 + code x S.
    // The part of L0 that S cannot reach is the quadrature floor.
    parameter real f_lo = 40e9;
    parameter real a_lo = 0.15;         // LO peak differential at the quad bases
    parameter real l0_re = 0;
    parameter real l0_im = 0;
    parameter real s_re = 0.36e-3;
    parameter real s_im = 0;
    parameter real tau_dac = 0.3e-9;

    // DETECTOR
    parameter real k_det = 1e3;         // V per V^2 of leakage amplitude
    parameter real v_sat = 30e-3;       // leakage amplitude where the limiter saturates
    parameter real tau_1 = 0.42e-9;
    parameter real tau_2 = 0.25e-9;
    parameter real v_det0 = 0.6;        // output at zero leakage

    // COMPARATOR
    parameter real c_hold = 0.5e-12;
    parameter real r_switch = 1e3;      // auto-zero switch and detector source together
    parameter real v_offset = 0;        // residual offset, referred to the detector output
    parameter real v_resolve = 20e-6;   // input that fully drives the latch
    parameter real tau_latch = 0.2e-9;
    parameter real g_leak = 1e-15;      // keeps the held nodes defined at the operating point

    // LOGIC LEVELS
    parameter real vdig = 1.2;
    parameter real v_edge = 0.05;       // width of a logic threshold

    real v_if, i_d, s_lo, q_lo, c_bits, l_re, l_im, v_leak, amp, sq, w_a, w_b, z_a, z_b, d_a, d_b;

    analog function real logic;
        input v, vdig, v_edge;
        real v, vdig, v_edge;
        logic = 0.5*(1 + tanh((v - vdig/2)/v_edge));
    endfunction

    analog begin
        // Transconductor with its compression, switched by the LO
        v_if = V(if_p, if_n);
        I(if_p, if_n) <+ v_if/r_in;
        I(lo_p, lo_n) <+ V(lo_p, lo_n)/r_lo;
        i_d = i_max*tanh(gm*v_if/i_max);
        s_lo = tanh(V(lo_p, lo_n)/v_sw);

        // Code through the DAC's own settling
        c_bits = logic(V(c0, gnd), vdig, v_edge) + 2*logic(V(c1, gnd), vdig, v_edge)
               + 4*logic(V(c2, gnd), vdig, v_edge) + 8*logic(V(c3, gnd), vdig, v_edge)
               + 16*logic(V(c4, gnd), vdig, v_edge) - 32*logic(V(c5, gnd), vdig, v_edge);
        I(code, gnd) <+ V(code, gnd) - c_bits + tau_dac*ddt(V(code, gnd));

        // Leakage phasor on the LO's in-phase and quadrature parts
        q_lo = -ddt(V(lo_p, lo_n))/(2*`M_PI*f_lo);
        l_re = l0_re + V(code, gnd)*s_re;
        l_im = l0_im + V(code, gnd)*s_im;
        v_leak = (l_re*V(lo_p, lo_n) + l_im*q_lo)/a_lo;

        // Output network: the switched current and the leakage into the load
        I(out, gnd) <+ -0.5*i_d*s_lo - v_leak/r_load + V(out, gnd)/r_load + c_load*ddt(V(out, gnd));
        I(rf, gnd) <+ (V(rf, gnd) - 2*a_balun*V(out, gnd))/r_rf;

        // Detector: a square law on the leakage amplitude, limited, and two poles
        amp = sqrt(l_re*l_re + l_im*l_im);
        sq = k_det*v_sat*v_sat*tanh(amp*amp/(v_sat*v_sat));
        I(sq1, gnd) <+ V(sq1, gnd) - sq + tau_1*ddt(V(sq1, gnd));
        I(sq2, gnd) <+ V(sq2, gnd) - V(sq1, gnd) + tau_2*ddt(V(sq2, gnd));
        V(det, gnd) <+ v_det0 + V(sq2, gnd);

        // Comparator halves: each samples while its auto-zero phase is high and holds after
        z_a = logic(V(az_a, gnd), vdig, v_edge);
        z_b = logic(V(az_b, gnd), vdig, v_edge);
        I(hold_a, gnd) <+ c_hold*ddt(V(hold_a, gnd)) - z_a*(V(det, gnd) - V(hold_a, gnd))/r_switch
                        + g_leak*V(hold_a, gnd);
        I(hold_b, gnd) <+ c_hold*ddt(V(hold_b, gnd)) - z_b*(V(det, gnd) - V(hold_b, gnd))/r_switch
                        + g_leak*V(hold_b, gnd);

        // The deciding half compares the present level with the one it held a period before
        w_a = logic(V(lat_a, gnd), vdig, v_edge);
        w_b = logic(V(lat_b, gnd), vdig, v_edge);
        d_a = 0.5*(1 + tanh((V(hold_a, gnd) - V(det, gnd) - v_offset)/v_resolve));
        d_b = 0.5*(1 + tanh((V(hold_b, gnd) - V(det, gnd) - v_offset)/v_resolve));

        // Output latch: follows the deciding half while its latch phase is high, holds otherwise
        I(lower, gnd) <+ c_hold*ddt(V(lower, gnd)) + g_leak*V(lower, gnd)
                       - c_hold/tau_latch*(w_a*(vdig*d_a - V(lower, gnd)) + w_b*(vdig*d_b - V(lower, gnd)));
    end
endmodule
