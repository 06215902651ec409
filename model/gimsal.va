// Behavioural model of the Gimsal up-converter for conversion gain, compression and calibration

`include "constants.vams"
`include "disciplines.vams"

module gimsal(if_p, if_n, lo_p, lo_n, rf, c0, c1, c2, c3, c4, c5, inj, az_a, az_b, lat_a, lat_b, lower, det, gnd);
    inout if_p, if_n, lo_p, lo_n, rf, c0, c1, c2, c3, c4, c5, inj, az_a, az_b, lat_a, lat_b, lower, det, gnd;
    electrical if_p, if_n, lo_p, lo_n, rf, c0, c1, c2, c3, c4, c5, inj, az_a, az_b, lat_a, lat_b, lower, det, gnd;
    electrical out, code, sq1, sq2, hold_a, hold_b;
    branch (out, gnd) coil;

    // IF PORT AND TRANSCONDUCTOR
    parameter real r_in = 2e3;          // differential, at 1 GHz
    parameter real c_in = 0;
    parameter real gm = 35e-3;          // from the IF pins, at 1 GHz
    parameter real i_max = 10e-3;       // differential current at full compression

    // QUAD
    parameter real r_lo = 2e3;          // base bias network, differential
    parameter real a_lo = 0.15;         // LO peak differential at the quad bases
    parameter real v_sw = 0.03;         // sets the switching efficiency at a_lo

    // OUTPUT NETWORK AND BALUN
    // One parallel tank, differential at out_p/out_n: loads, quad and detector capacitance and
    // the balun's primary with its 50 ohm load.
    parameter real g_out = 5e-3;
    parameter real c_out = 100e-15;
    parameter real l_out = 150e-12;
    parameter real a_balun = 0.5;       // RF volts into 50 ohm per differential output volt
    parameter real r_rf = 50;

    // LO LEAKAGE
    // Phasor at out_p/out_n against the LO at the quad bases: L0 + trim x S. S is in phase with
    // the switching, so l0_im is the quadrature floor that no code reaches. trim is the code
    // through the DAC's settling plus the bench current at inj in LSBs.
    parameter real f_lo = 40e9;
    parameter real l0_re = 0;
    parameter real l0_im = 0;
    parameter real s_lsb = 0.36e-3;
    parameter real i_lsb = 8e-6;
    parameter real r_inj = 1;
    parameter real tau_dac = 0.3e-9;

    // DETECTOR
    // Limiter, square law and two poles, with the slope that the limiter leaves
    parameter real v_det0 = 0.6;        // level at no leakage
    parameter real v_sat = 0.15;
    parameter real a_lim = 1.5e-3;      // leakage at the limiter's knee
    parameter real g_slope = 0.5;
    parameter real tau_1 = 0.42e-9;
    parameter real tau_2 = 0.25e-9;

    // COMPARATOR
    parameter real c_hold = 0.5e-12;
    parameter real r_switch = 1e3;      // auto-zero switch and detector source together
    parameter real v_offset_a = 0;      // residual offset of each half, referred to det
    parameter real v_offset_b = 0;
    parameter real v_resolve = 20e-6;   // input that fully drives the latch
    parameter real tau_latch = 0.2e-9;
    parameter real g_leak = 1e-15;      // keeps the held nodes defined at the operating point

    // LOGIC LEVELS
    parameter real vdig = 1.2;
    parameter real v_edge = 0.05;       // width of a logic threshold

    real v_if, i_d, s_lo, q_lo, c_bits, trim, l_re, l_im, w, b_out, i_re, i_im, amp, level;
    real z_a, z_b, w_a, w_b, d_a, d_b;

    analog function real logic;
        input v, vdig, v_edge;
        real v, vdig, v_edge;
        logic = 0.5*(1 + tanh((v - vdig/2)/v_edge));
    endfunction

    analog begin
        // IF port and compressed transconductor
        v_if = V(if_p, if_n);
        I(if_p, if_n) <+ v_if/r_in + c_in*ddt(v_if);
        i_d = i_max*tanh(gm*v_if/i_max);

        // Quad, and the LO a quarter period ahead
        I(lo_p, lo_n) <+ V(lo_p, lo_n)/r_lo;
        s_lo = tanh(V(lo_p, lo_n)/v_sw);
        q_lo = ddt(V(lo_p, lo_n))/(2*`M_PI*f_lo);

        // Trim
        c_bits = logic(V(c0, gnd), vdig, v_edge) + 2*logic(V(c1, gnd), vdig, v_edge)
               + 4*logic(V(c2, gnd), vdig, v_edge) + 8*logic(V(c3, gnd), vdig, v_edge)
               + 16*logic(V(c4, gnd), vdig, v_edge) - 32*logic(V(c5, gnd), vdig, v_edge);
        I(code, gnd) <+ V(code, gnd) - c_bits + tau_dac*ddt(V(code, gnd));
        I(inj, gnd) <+ V(inj, gnd)/r_inj;
        trim = V(code, gnd) + V(inj, gnd)/(r_inj*i_lsb);

        // Leakage phasor, and the current that sets it up across the tank
        l_re = l0_re + trim*s_lsb;
        l_im = l0_im;
        w = 2*`M_PI*f_lo;
        b_out = w*c_out - 1/(w*l_out);
        i_re = l_re*g_out - l_im*b_out;
        i_im = l_re*b_out + l_im*g_out;

        // Output network: the switched current and the leakage drive the tank
        I(out, gnd) <+ -0.5*i_d*s_lo - (i_re*V(lo_p, lo_n) + i_im*q_lo)/a_lo
                       + g_out*V(out, gnd) + c_out*ddt(V(out, gnd));
        V(coil) <+ l_out*ddt(I(coil));
        I(rf, gnd) <+ (V(rf, gnd) - 2*a_balun*V(out, gnd))/r_rf;

        // Detector on the leakage amplitude. 1 nV keeps the derivative finite at an exact null.
        amp = sqrt(l_re*l_re + l_im*l_im + 1e-18);
        level = v_sat*pow(tanh(amp/a_lim), 2) + g_slope*(sqrt(amp*amp + a_lim*a_lim) - a_lim);
        I(sq1, gnd) <+ V(sq1, gnd) - level + tau_1*ddt(V(sq1, gnd));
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
        d_a = 0.5*(1 + tanh((V(hold_a, gnd) - V(det, gnd) - v_offset_a)/v_resolve));
        d_b = 0.5*(1 + tanh((V(hold_b, gnd) - V(det, gnd) - v_offset_b)/v_resolve));

        // Output latch: follows the deciding half while its latch phase is high, holds otherwise
        I(lower, gnd) <+ c_hold*ddt(V(lower, gnd)) + g_leak*V(lower, gnd)
                       - c_hold/tau_latch*(w_a*(vdig*d_a - V(lower, gnd)) + w_b*(vdig*d_b - V(lower, gnd)));
    end
endmodule
