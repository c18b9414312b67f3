// berlux receiver, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module berlux(pd, outp, outn, vdd, vss);
    inout pd, outp, outn, vdd, vss;
    electrical pd, outp, outn, vdd, vss;

    // internal states, each held as a voltage on a node of its own
    electrical white, rising, tia, slope, tia2, slope2, stage, post, drive, sense, sink;

    // input
    parameter real v_pd = 0.55 from (0:inf);            // photodiode node level (V)
    parameter real r_in = 1 from (0:inf);               // input resistance (ohm), a virtual ground

    // T-coil and TIA: gain, two pole pairs and the zero pair of the bridging capacitance
    parameter real z_tia = 1250 from (0:inf);           // transimpedance (ohm)
    parameter real f_tia = 1.5e9 from (0:inf);          // natural frequency of the first pole pair (Hz)
    parameter real q_tia = 0.5 from (0:inf);            // quality factor of the first pole pair
    parameter real f_tia2 = 1.6e9 from (0:inf);         // natural frequency of the second pole pair (Hz)
    parameter real q_tia2 = 1.4 from (0:inf);           // quality factor of the second pole pair
    parameter real f_notch = 3.5e9 from (0:inf);        // natural frequency of the zero pair (Hz)
    parameter real q_notch = 100 from (0:inf);          // quality factor of the zero pair

    // post-amplifier
    parameter real a_pa = 4 from (0:inf);               // differential gain (V/V)
    parameter real f_pa = 3e9 from (0:inf);             // lower of the two stage poles (Hz)
    parameter real f_pa2 = 4e9 from (0:inf);            // higher of the two stage poles (Hz)

    // buffer
    parameter real f_buf = 10e9 from (0:inf);           // input pole (Hz)
    parameter real gm_buf = 0.03 from (0:inf);          // differential transconductance (S)
    parameter real i_tail = 6.6e-3 from (0:inf);        // tail current, the output swing limit (A)
    parameter real r_out = 50 from (0:inf);             // back termination at each output (ohm)
    parameter real c_out = 0.1e-12 from [0:inf);        // capacitance at each output (F)

    // cancellation loop, whose sink transconductance grows with the current it cancels
    parameter real f_loop = 450e3 from (0:inf);         // unity-gain frequency of the loop at i_loop, referred to the input (Hz)
    parameter real f_loop_dark = 300e3 from (0:inf);    // unity-gain frequency of the loop with no light (Hz)
    parameter real i_loop = 100e-6 from (0:inf);        // cancelled current at which f_loop holds (A)
    parameter real f_sense = 4e6 from (0:inf);          // pole of the loop beyond its integrator (Hz)

    // input-referred noise current: s_white + s_f2 * f^2
    parameter real s_white = 1e-23 from [0:inf);        // white density (A^2/Hz)
    parameter real s_f2 = 1e-41 from [0:inf);           // f-squared coefficient (A^2/Hz^3)

    // supply current outside the output stage
    parameter real i_quiescent = 12e-3 from [0:inf);    // (A)

    real i_in, i_net, v_coil, i_diff, f_rate;

    analog begin
        // input current into a virtual ground
        I(pd, vss) <+ (V(pd, vss) - v_pd) / r_in;
        i_in = (V(pd, vss) - v_pd) / r_in;

        // noise current, white and rising with f^2
        I(white) <+ V(white);
        I(white) <+ white_noise(s_white, "input_white");
        I(rising) <+ V(rising);
        // Give the f^2 part as a flicker source of exponent -2, because ngspice's .noise loses a source that only ddt reads
        I(rising) <+ flicker_noise(s_f2, -2, "input_f2");

        // cancellation loop: the sink integrates the sensed output, referred to the input
        // Interpolate the loop's rate linearly in the cancelled current, and hold it above a tenth of the dark rate,
        // so that a sink current of the wrong sign cannot turn the loop around.
        i_net = i_in + V(white) + V(rising) - V(sink);
        f_rate = max(f_loop_dark + (f_loop - f_loop_dark) * V(sink) / i_loop, 0.1 * f_loop_dark);
        I(sense) <+ ddt(V(sense)) / (`M_TWO_PI * f_sense) + V(sense) - V(drive);
        I(sink) <+ ddt(V(sink)) - `M_TWO_PI * f_rate * V(sense) / (z_tia * a_pa);

        // T-coil and TIA pole pairs
        I(tia) <+ ddt(V(tia)) / (`M_TWO_PI * f_tia) - V(slope);
        I(slope) <+ ddt(V(slope)) / (`M_TWO_PI * f_tia) + V(slope) / q_tia + V(tia) - z_tia * i_net;
        I(tia2) <+ ddt(V(tia2)) / (`M_TWO_PI * f_tia2) - V(slope2);
        I(slope2) <+ ddt(V(slope2)) / (`M_TWO_PI * f_tia2) + V(slope2) / q_tia2 + V(tia2) - V(tia);

        // Form the zero pair from the second pair's states, its slope and curvature, so that no ddt is nested
        v_coil = V(tia2) + f_tia2 / (f_notch * q_notch) * V(slope2)
            + (f_tia2 / f_notch) * (f_tia2 / f_notch) * (V(tia) - V(tia2) - V(slope2) / q_tia2);

        // post-amplifier stage poles and buffer input pole
        I(stage) <+ ddt(V(stage)) / (`M_TWO_PI * f_pa) + V(stage) - a_pa * v_coil;
        I(post) <+ ddt(V(post)) / (`M_TWO_PI * f_pa2) + V(post) - V(stage);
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
