// =============================================================================
// riolt_ilft.va -- behavioural model of the injection-locked tripler
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module riolt_ilft(inp, inn, tp, tn);
    inout inp, inn, tp, tn;
    electrical inp, inn, tp, tn;

    // state nodes: coil current and the three 2f sections
    electrical coil, s2bp, s2lp, s4bp, s4lp, s6bp, s6lp;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // static pins
    (*type="instance"*) parameter integer en   = 1 from [0:1];
    (*type="instance"*) parameter integer code = 1 from [0:3];

    // input termination
    parameter real r_in = 100 from (0:inf);

    // tank, one capacitance a trim code
    parameter real l_tank  = 500e-12 from (0:inf);
    parameter real g_tank  = 1e-3    from [0:inf);
    parameter real c_code0 = 80e-15  from (0:inf);
    parameter real c_code1 = 85e-15  from (0:inf);
    parameter real c_code2 = 90e-15  from (0:inf);
    parameter real c_code3 = 95e-15  from (0:inf);

    // oscillator pair: linear term, tanh negative conductance, capacitance
    parameter real g_lin = 0;
    parameter real g0    = 5e-3    from [0:inf);
    parameter real i_sat = 1e-3    from (0:inf);
    parameter real c_osc = 0       from [0:inf);

    // transformer's 16 GHz mode
    parameter real f_mix = 16e9 from (0:inf);
    parameter real q_mix = 3    from (0:inf);

    // injection, enhancement on: odd terms and mixed terms
    parameter real on_a1  = 0;
    parameter real on_a3  = 0;
    parameter real on_a5  = 0;
    parameter real on_a7  = 0;
    parameter real on_a9  = 0;
    parameter real on_m2i = 0;
    parameter real on_m2q = 0;
    parameter real on_m4i = 0;
    parameter real on_m4q = 0;
    parameter real on_m6i = 0;
    parameter real on_m6q = 0;

    // injection, enhancement off
    parameter real off_a1  = 0;
    parameter real off_a3  = 0;
    parameter real off_a5  = 0;
    parameter real off_a7  = 0;
    parameter real off_a9  = 0;
    parameter real off_m2i = 0;
    parameter real off_m2q = 0;
    parameter real off_m4i = 0;
    parameter real off_m4q = 0;
    parameter real off_m6i = 0;
    parameter real off_m6q = 0;

    // Scale of the state equations, so that their residuals weigh like the
    // circuit's currents: the coil state is in mA, the 2f states in V^2.
    localparam real i_unit = 1e-3;
    localparam real g_unit = 1e-3;

    real v, vin, c_tank, w0, a1, a3, a5, a7, a9, m2i, m2q, m4i, m4q, m6i, m6q;
    real mixed, own;

    analog begin
        v   = V(tp, tn);
        vin = V(inp, inn);
        w0  = `M_TWO_PI * f_mix;

        c_tank = (code == 0) ? c_code0 : (code == 1) ? c_code1 : (code == 2) ? c_code2 : c_code3;
        if (en == 1) begin
            a1 = on_a1;  a3 = on_a3;  a5 = on_a5;  a7 = on_a7;  a9 = on_a9;
            m2i = on_m2i;  m2q = on_m2q;  m4i = on_m4i;  m4q = on_m4q;  m6i = on_m6i;  m6q = on_m6q;
        end else begin
            a1 = off_a1;  a3 = off_a3;  a5 = off_a5;  a7 = off_a7;  a9 = off_a9;
            m2i = off_m2i;  m2q = off_m2q;  m4i = off_m4i;  m4q = off_m4q;  m6i = off_m6i;  m6q = off_m6q;
        end

        // input termination
        I(inp, inn) <+ vin / r_in;

        // tank: C, loss and L, with C dv/dt + G v + i_L = i_inj - i_osc
        I(tp, tn) <+ c_tank * ddt(v) + g_tank * v + i_unit * V(coil);
        I(coil)   <+ g_unit * (l_tank * i_unit * ddt(V(coil)) - v);

        // oscillator pair
        I(tp, tn) <+ g_lin * v - i_sat * tanh(g0 * v / i_sat);
        I(tp, tn) <+ c_osc * ddt(v);

        // 2f at the injection pair's emitters: vin^2, vin^4 and vin^6 through
        // the transformer's mode, each as a band-pass state and its quadrature
        I(s2bp) <+ g_unit * (ddt(V(s2bp)) / w0 + (V(s2bp) - vin * vin) / q_mix + V(s2lp));
        I(s2lp) <+ g_unit * (ddt(V(s2lp)) / w0 - V(s2bp));
        I(s4bp) <+ g_unit * (ddt(V(s4bp)) / w0 + (V(s4bp) - pow(vin, 4)) / q_mix + V(s4lp));
        I(s4lp) <+ g_unit * (ddt(V(s4lp)) / w0 - V(s4bp));
        I(s6bp) <+ g_unit * (ddt(V(s6bp)) / w0 + (V(s6bp) - pow(vin, 6)) / q_mix + V(s6lp));
        I(s6lp) <+ g_unit * (ddt(V(s6lp)) / w0 - V(s6bp));

        // injection current into tp: odd terms of the input, and the input
        // mixed with the 2f at the pair's emitters
        own   = a1 * vin + a3 * pow(vin, 3) + a5 * pow(vin, 5) + a7 * pow(vin, 7) + a9 * pow(vin, 9);
        mixed = vin * (m2i * V(s2bp) + m2q * V(s2lp) + m4i * V(s4bp) + m4q * V(s4lp)
                       + m6i * V(s6bp) + m6q * V(s6lp));
        I(tp, tn) <+ -(own + mixed);
    end
endmodule
