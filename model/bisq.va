// BISQ behavioural model

`include "constants.vams"
`include "disciplines.vams"

module bisq(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;
    electrical tank_p, tank_n;
    branch (tank_p, tank_n) coil;

    // Each noise source has a branch of its own, because a second white_noise on an
    // unnamed branch between the same nodes was dropped from .noise in this OSDI build.
    branch (tank_n, tank_p) input_noise;
    branch (tank_p, tank_n) tank_noise;

    // codes
    parameter integer q_code = 0 from [0:63];
    parameter integer f_code = 0 from [0:15];

    // input, each pin to ground
    parameter real g_in = 0 from [0:inf);
    parameter real c_in = 0 from [0:inf);

    // input transconductor, differential, with its delay as a feedforward capacitance,
    // and the gate-drain capacitance of each device
    parameter real gm_in = 7m from (0:inf);
    parameter real c_feed = 0;
    parameter real c_gd = 0 from [0:inf);

    // resonator, differential; the coil's own loss is in series with its inductance,
    // and g_loss is the rest of the tank's loss with the array off
    parameter real l_tank = 16n from (0:inf);
    parameter real r_coil = 0 from [0:inf);
    parameter real c_zero = 1.5p from (0:inf);
    parameter real c_step = 48f from [0:inf);
    parameter real g_loss = 0.05m;

    // negative-gm array, each code unit
    parameter real g_unit = 20u;
    parameter real c_unit = 2f;
    parameter real v_sat = 0.2 from (0:inf);

    // buffer, each side into its own load
    parameter real gm_buffer = 40m from (0:inf);
    parameter real g_out = 40m from (0:inf);
    parameter real c_out = 0 from [0:inf);

    // white noise currents into the tank
    parameter real noise_input = 0 from [0:inf);
    parameter real noise_tank = 0 from [0:inf);
    parameter real noise_unit = 0 from [0:inf);

    // common-mode leak, so that the tank nodes have a DC path to ground
    parameter real g_common = 1n from (0:inf);

    real v_in, v_tank, c_tank;

    analog begin
        v_in = V(in_p, in_n);
        v_tank = V(tank_p, tank_n);
        c_tank = c_zero + f_code * c_step + q_code * c_unit;

        // input pins
        I(in_p) <+ g_in * V(in_p) + c_in * ddt(V(in_p));
        I(in_n) <+ g_in * V(in_n) + c_in * ddt(V(in_n));

        // input transconductor drives the tank
        I(tank_n, tank_p) <+ gm_in * v_in - c_feed * ddt(v_in);
        I(input_noise) <+ white_noise(noise_input, "input");

        // gate-drain capacitance to the opposite tank node, because the drains are crossed
        I(in_p, tank_n) <+ c_gd * ddt(V(in_p, tank_n));
        I(in_n, tank_p) <+ c_gd * ddt(V(in_n, tank_p));

        // parallel resonator
        V(coil) <+ l_tank * ddt(I(coil)) + r_coil * I(coil);
        I(tank_p, tank_n) <+ g_loss * v_tank + c_tank * ddt(v_tank);
        I(tank_noise) <+ white_noise(noise_tank + q_code * noise_unit, "tank");

        // array conductance, linear for small signals and limited by tanh
        I(tank_p, tank_n) <+ -q_code * g_unit * v_sat * tanh(v_tank / v_sat);

        // common-mode leak
        I(tank_p) <+ g_common * V(tank_p);
        I(tank_n) <+ g_common * V(tank_n);

        // buffer, a transconductance with its output admittance
        I(out_p) <+ -gm_buffer * V(tank_p) + g_out * V(out_p) + c_out * ddt(V(out_p));
        I(out_n) <+ -gm_buffer * V(tank_n) + g_out * V(out_n) + c_out * ddt(V(out_n));
    end
endmodule
