// -----------------------------------------------------------------------------
// qtank.va    Q-enhanced 1950 MHz resonator, behavioural model
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module qtank(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // differential tank voltage on one node, coil current in one branch
    electrical tank;
    branch (tank) coil;

    // --- Codes ----------------------------------------------------------------
    parameter integer tune  = 16 from [0:31];
    parameter integer qcode = 16 from [0:63];

    // --- Input stage ----------------------------------------------------------
    parameter real g_in = 0.0   from [0:inf);
    parameter real c_in = 0.0   from [0:inf);
    parameter real gm   = 10e-3 from [0:inf);

    // relative fall of gm per V^2 of peak input voltage
    parameter real k_gm = 0.0   from [0:inf);

    // --- Tank -----------------------------------------------------------------
    parameter real l       = 3e-9    from (0:inf);
    parameter real r_coil  = 5.0     from [0:inf);
    parameter real c_fixed = 1.8e-12 from (0:inf);
    parameter real c_bit0  = 25e-15;
    parameter real c_bit1  = 50e-15;
    parameter real c_bit2  = 100e-15;
    parameter real c_bit3  = 200e-15;
    parameter real c_bit4  = 400e-15;
    parameter real g_par   = 0.0;
    parameter real g_bit0  = 0.0;
    parameter real g_bit1  = 0.0;
    parameter real g_bit2  = 0.0;
    parameter real g_bit3  = 0.0;
    parameter real g_bit4  = 0.0;

    // cell conductance and capacitance against x = qcode / 63
    parameter real g1 = 0.0;
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real g4 = 0.0;
    parameter real g5 = 0.0;
    parameter real c1 = 0.0;
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;

    // relative fall of the cell conductance per V^2 of peak tank swing
    parameter real k_large = 0.0 from [0:inf);

    // --- Buffer ---------------------------------------------------------------
    parameter real a_open = 0.7  from [0:inf);
    parameter real r_out  = 10.0 from (0:inf);

    // relative fall of a_open per V^2 of peak tank swing
    parameter real k_buffer = 0.0 from [0:inf);

    integer b0, b1, b2, b3, b4;
    real x, g_cell, c_bank, g_bank, c_total, v, v_in;
    real i_gm, v_follow;

    analog begin
        x       = qcode / 63.0;
        g_cell  = x * (g1 + x * (g2 + x * (g3 + x * (g4 + x * g5))));
        b0 = tune % 2;
        b1 = (tune / 2) % 2;
        b2 = (tune / 4) % 2;
        b3 = (tune / 8) % 2;
        b4 = (tune / 16) % 2;
        c_bank  = c_bit0 * b0 + c_bit1 * b1 + c_bit2 * b2 + c_bit3 * b3 + c_bit4 * b4;
        g_bank  = g_bit0 * b0 + g_bit1 * b1 + g_bit2 * b2 + g_bit3 * b3 + g_bit4 * b4;
        c_total = c_fixed + c_bank + x * (c1 + x * (c2 + x * c3));

        v    = V(tank);
        v_in = V(inp, inn);

        // Each stage's fundamental falls as 1 - k A^2 with its own peak input
        // A, which is what u / (1 + 4/3 k u^2) gives for a sine u.
        i_gm     = gm * v_in / (1.0 + 4.0 / 3.0 * k_gm * v_in * v_in);
        v_follow = a_open * v / (1.0 + 4.0 / 3.0 * k_buffer * v * v);

        // input stage
        I(inp, inn) <+ g_in * v_in + c_in * ddt(v_in);
        I(tank)     <+ -i_gm;

        // tank: coil with its series loss, bank and fixed capacitance with their loss
        V(coil) <+ l * ddt(I(coil)) + r_coil * I(coil);
        I(tank) <+ c_total * ddt(v) + (g_par + g_bank) * v;

        // cell, falling with the peak tank swing
        I(tank) <+ -g_cell * v / (1.0 + 4.0 / 3.0 * k_large * v * v);

        // buffer, as an open-circuit gain behind its output resistance
        I(outp, outn) <+ (V(outp, outn) - v_follow) / r_out;
    end
endmodule
