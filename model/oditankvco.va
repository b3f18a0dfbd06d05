// Differential LC tank of the oditankvco core with a fitted tuning curve and a limiting negative conductance.
`include "constants.vams"
`include "disciplines.vams"

module oditankvco(tkp, tkn, vtune, band2, band1, band0, en, vss);
    inout tkp, tkn, vss;
    input vtune, band2, band1, band0, en;
    electrical tkp, tkn, vtune, band2, band1, band0, en, vss;
    electrical il;                              // inductor current, one volt per ampere

    // TANK
    parameter real l_diff = 0.3488e-9 from (0:inf);    // coil, differential
    parameter real r_loss = 300 from (0:inf);          // parallel loss, differential
    parameter real r_cm = 1e6 from (0:inf);            // common-mode path of each tank node

    // TUNING CURVE
    parameter real c_fix = 700e-15 from (0:inf);       // code 0 with the varactors at their smallest
    parameter real c_unit = 27e-15 from [0:inf);       // one band code
    parameter real c_var = 50e-15 from [0:inf);        // varactor span on code 0
    parameter real c_var_code = 0;                     // change of the span per code
    parameter real v_mid = 0.5;                        // vtune at half the span
    parameter real v_width = 0.2 from (0:inf);         // slope of the span against vtune

    // NEGATIVE CONDUCTANCE
    parameter real g_neg = 6.7e-3 from [0:inf);        // small-signal, loop gain times 1/r_loss
    parameter real i_lim = 1.3e-3 from (0:inf);        // limit of the pair's differential current

    // CONTROLS
    parameter real v_logic = 0.6;                      // threshold of band2..band0 and en
    parameter real v_edge = 0.02 from (0:inf);         // width of that threshold

    real code, on, c_tank, v_tank, i_neg;

    analog begin
        code = 4 * 0.5 * (1 + tanh((V(band2, vss) - v_logic) / v_edge))
             + 2 * 0.5 * (1 + tanh((V(band1, vss) - v_logic) / v_edge))
             + 0.5 * (1 + tanh((V(band0, vss) - v_logic) / v_edge));
        on = 0.5 * (1 + tanh((V(en, vss) - v_logic) / v_edge));

        // C = c_fix + code c_unit + (c_var + code c_var_code) / (1 + exp((vtune - v_mid) / v_width))
        c_tank = c_fix + code * c_unit
               + (c_var + code * c_var_code) / (1 + exp((V(vtune, vss) - v_mid) / v_width));

        // i = -i_lim tanh(g_neg v / i_lim)
        v_tank = V(tkp, tkn);
        i_neg = -on * i_lim * tanh(g_neg * v_tank / i_lim);

        I(tkp, tkn) <+ ddt(c_tank * v_tank) + v_tank / r_loss + i_neg + V(il);
        I(tkp, vss) <+ V(tkp, vss) / r_cm;
        I(tkn, vss) <+ V(tkn, vss) / r_cm;

        // l_diff d(il)/dt = v
        I(il) <+ ddt(l_diff * V(il)) - v_tank;
    end
endmodule
