// berlux receiver, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module berlux(pd, outp, outn, vdd, vss);
    inout pd, outp, outn, vdd, vss;
    electrical pd, outp, outn, vdd, vss;

    // internal states, each held as a voltage on a node of its own
    electrical white, rising, tia, slope, post, drive, sink;

    // input
    parameter real v_pd = 0.55 from (0:inf);            // photodiode node level (V)
    parameter real r_in = 1 from (0:inf);               // input resistance (ohm), a virtual ground

    // T-coil and TIA: gain and pole pair
    parameter real z_tia = 1250 from (0:inf);           // transimpedance (ohm)
    parameter real f_tia = 1.6e9 from (0:inf);          // natural frequency of the pole pair (Hz)
    parameter real q_tia = 0.7 from (0:inf);            // quality factor of the pole pair

    // post-amplifier
    parameter real a_pa = 4 from (0:inf);               // differential gain (V/V)
    parameter real f_pa = 4e9 from (0:inf);             // pole (Hz)

    // buffer
    parameter real f_buf = 10e9 from (0:inf);           // input pole (Hz)
    parameter real gm_buf = 0.03 from (0:inf);          // differential transconductance (S)
    parameter real i_tail = 6.6e-3 from (0:inf);        // tail current, the output swing limit (A)
    parameter real r_out = 50 from (0:inf);             // back termination at each output (ohm)
    parameter real c_out = 0.1e-12 from [0:inf);        // capacitance at each output (F)

    // cancellation loop
    parameter real f_hp = 400e3 from (0:inf);           // high-pass corner (Hz)

    // input-referred noise current: s_white + s_f2 * f^2
    parameter real s_white = 1e-23 from [0:inf);        // white density (A^2/Hz)
    parameter real s_f2 = 1e-41 from [0:inf);           // f-squared coefficient (A^2/Hz^3)

    // supply current outside the output stage
    parameter real i_quiescent = 12e-3 from [0:inf);    // (A)

    real i_in, i_net, v_drive, i_diff;

    analog begin
        // input current into a virtual ground
        I(pd, vss) <+ (V(pd, vss) - v_pd) / r_in;
        i_in = (V(pd, vss) - v_pd) / r_in;

        // noise current, white and rising with f^2
        I(white) <+ V(white);
        I(white) <+ white_noise(s_white, "input_white");
        I(rising) <+ V(rising);
        I(rising) <+ white_noise(1, "input_f2");

        // cancellation loop: the sink integrates the input-referred output
        i_net = i_in + V(white) + sqrt(s_f2) / `M_TWO_PI * ddt(V(rising)) - V(sink);
        I(sink) <+ ddt(V(sink)) - `M_TWO_PI * f_hp * V(drive) / (z_tia * a_pa);

        // T-coil and TIA pole pair
        I(tia) <+ ddt(V(tia)) / (`M_TWO_PI * f_tia) - V(slope);
        I(slope) <+ ddt(V(slope)) / (`M_TWO_PI * f_tia) + V(slope) / q_tia + V(tia) - z_tia * i_net;

        // post-amplifier and buffer input poles
        I(post) <+ ddt(V(post)) / (`M_TWO_PI * f_pa) + V(post) - a_pa * V(tia);
        I(drive) <+ ddt(V(drive)) / (`M_TWO_PI * f_buf) + V(drive) - V(post);

        // output pair, limited by its tail current
        i_diff = i_tail * tanh(gm_buf * V(drive) / i_tail);
        I(vdd, outp) <+ V(vdd, outp) / r_out;
        I(vdd, outn) <+ V(vdd, outn) / r_out;
        I(outp, vss) <+ i_tail / 2 - i_diff / 2 + c_out * ddt(V(outp, vss));
        I(outn, vss) <+ i_tail / 2 + i_diff / 2 + c_out * ddt(V(outn, vss));

        // supply
        I(vdd, vss) <+ i_quiescent;
    end
endmodule
