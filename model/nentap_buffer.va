`include "constants.vams"
`include "disciplines.vams"

// stands in for nentap_analog, pins in the same order

module nentap_buffer(node0, node1, node2, node3, pad, mux_in0, mux_in1, mux_in2, mux_in3,
                     force_in, drive_in, ground_in, sleep_in, chop_in1, chop_in2, vddd, vdd, vss);
inout node0, node1, node2, node3, pad, mux_in0, mux_in1, mux_in2, mux_in3;
inout force_in, drive_in, ground_in, sleep_in, chop_in1, chop_in2, vddd, vdd, vss;
electrical node0, node1, node2, node3, pad, mux_in0, mux_in1, mux_in2, mux_in3;
electrical force_in, drive_in, ground_in, sleep_in, chop_in1, chop_in2, vddd, vdd, vss;
electrical mux_out, fb, vgn, cz, lag, x, sw, ready, phase;

// mux and force gates, ground switch
(* type="instance" *) parameter real ron_gate = 200 from (0:inf);
(* type="instance" *) parameter real goff_gate = 1e-12 from [0:inf);
(* type="instance" *) parameter real ron_ground = 60 from (0:inf);
(* type="instance" *) parameter real goff_ground = 1e-12 from [0:inf);
(* type="instance" *) parameter real switch_width = 0.02 from (0:inf);

// input stage
(* type="instance" *) parameter real gm1 = 75e-6 from (0:inf);
(* type="instance" *) parameter real itail = 10e-6 from (0:inf);
(* type="instance" *) parameter real ro1 = 5e6 from (0:inf);
(* type="instance" *) parameter real c_mux = 0.3e-12 from [0:inf);
(* type="instance" *) parameter real c_fb = 0.1e-12 from [0:inf);
(* type="instance" *) parameter real c_vgn = 0.5e-12 from [0:inf);

// input offset in each held chopper phase and while chopping
(* type="instance" *) parameter real vos = 0;
(* type="instance" *) parameter real vos_phase2 = 0;
(* type="instance" *) parameter real vos_chop = 0;
(* type="instance" *) parameter real t_chop = 200e-6 from (0:inf);

// miller compensation
(* type="instance" *) parameter real cc = 7e-12 from (0:inf);
(* type="instance" *) parameter real rz = 2.6e3 from [0:inf);

// output stage
(* type="instance" *) parameter real gm2 = 2e-3 from (0:inf);
(* type="instance" *) parameter real ro2 = 20e3 from (0:inf);
(* type="instance" *) parameter real vgn0 = 0.64;
(* type="instance" *) parameter real fp2 = 20e6 from (0:inf);
(* type="instance" *) parameter real iq = 50e-6 from (0:inf);
(* type="instance" *) parameter real isource = 10e-3 from (0:inf);
(* type="instance" *) parameter real vsource = 1 from (0:inf);
(* type="instance" *) parameter real isink = 10e-3 from (0:inf);
(* type="instance" *) parameter real vsink = 1 from (0:inf);
(* type="instance" *) parameter real c_x = 0.5e-12 from [0:inf);

// pad, string and supply
(* type="instance" *) parameter real rs = 24 from (0:inf);
(* type="instance" *) parameter real c_pad = 1e-12 from [0:inf);
(* type="instance" *) parameter real rf = 80e3 from (0:inf);
(* type="instance" *) parameter real rg = 80e3 from (0:inf);
(* type="instance" *) parameter real isupply = 30e-6 from [0:inf);

// power-down
(* type="instance" *) parameter real isupply_off = 50e-12 from [0:inf);
(* type="instance" *) parameter real gpad_off = 10e-12 from [0:inf);
(* type="instance" *) parameter real t_ready = 0.5e-6 from (0:inf);

real half, on0, on1, on2, on3, on_force, on_drive, on_ground, awake, enabled;
real held, offset;
real demand, source_limit, sink_limit, delivered, pull_up, pull_down;

analog function real step;
    input level, width;
    real level, width;
    step = 0.5 * (1 + tanh(level / width));
endfunction

analog function real positive;
    input level, width;
    real level, width;
    positive = 0.5 * (level + sqrt(level * level + width * width));
endfunction

analog begin
    // requests against half of vddd, as the level shifters see them
    half = V(vddd, vss) / 2;
    on0 = step(V(mux_in0, vss) - half, switch_width);
    on1 = step(V(mux_in1, vss) - half, switch_width);
    on2 = step(V(mux_in2, vss) - half, switch_width);
    on3 = step(V(mux_in3, vss) - half, switch_width);
    on_force = step(V(force_in, vss) - half, switch_width);
    on_drive = step(V(drive_in, vss) - half, switch_width);
    on_ground = step(V(ground_in, vss) - half, switch_width);
    awake = 1 - step(V(sleep_in, vss) - half, switch_width);

    // ready crosses its midpoint t_ready after a wake, and power-down clears it in a thousandth of that
    I(ready, vss) <+ V(ready, vss) - awake + 1e3 * (1 - awake) * V(ready, vss);
    I(ready, vss) <+ t_ready / `M_LN2 * ddt(V(ready, vss));
    enabled = on_drive * step(V(ready, vss) - 0.5, switch_width);

    // chopper phase: +1 held in phase 1, -1 held in phase 2, near 0 while chopping. t_chop spans
    // several chop periods, so the phase pins are seen as their average and the ripple is not modelled
    I(phase, vss) <+ V(phase, vss) - step(V(chop_in1, vss) - half, switch_width)
                     + step(V(chop_in2, vss) - half, switch_width);
    I(phase, vss) <+ t_chop * ddt(V(phase, vss));
    held = V(phase, vss) * V(phase, vss);
    offset = held * (0.5 * (1 + V(phase, vss)) * vos + 0.5 * (1 - V(phase, vss)) * vos_phase2)
             + (1 - held) * vos_chop;

    // gates
    I(node0, mux_out) <+ (on0 / ron_gate + (1 - on0) * goff_gate) * V(node0, mux_out);
    I(node1, mux_out) <+ (on1 / ron_gate + (1 - on1) * goff_gate) * V(node1, mux_out);
    I(node2, mux_out) <+ (on2 / ron_gate + (1 - on2) * goff_gate) * V(node2, mux_out);
    I(node3, mux_out) <+ (on3 / ron_gate + (1 - on3) * goff_gate) * V(node3, mux_out);
    I(pad, mux_out) <+ (on_force / ron_gate + (1 - on_force) * goff_gate) * V(pad, mux_out);

    // feedback string
    I(pad, fb) <+ V(pad, fb) / rf;
    I(fb, sw) <+ V(fb, sw) / rg;
    I(sw, vss) <+ (on_ground / ron_ground + (1 - on_ground) * goff_ground) * V(sw, vss);

    // input stage, tail current limits the pair
    I(vgn, vss) <+ awake * itail * tanh(gm1 * (V(mux_out, fb) - offset) / itail);
    I(vgn, vss) <+ (V(vgn, vss) - vgn0) / ro1;

    // miller capacitor with its nulling resistor
    I(vgn, cz) <+ V(vgn, cz) / rz;
    I(cz, x) <+ cc * ddt(V(cz, x));

    // output stage, its gate seen through the pole of the shifter and Mp
    I(lag, vss) <+ V(lag, vss) - V(vgn, vss);
    I(lag, vss) <+ ddt(V(lag, vss)) / (2 * `M_PI * fp2);

    // limited near each rail; a 1 pA floor keeps the limits finite at the rails themselves
    demand = -gm2 * (V(lag, vss) - vgn0) - (V(x, vss) - V(vdd, vss) / 2) / ro2;
    source_limit = isource * tanh(positive(V(vdd, x), 1e-3) / vsource) + 1e-12;
    sink_limit = isink * tanh(positive(V(x, vss), 1e-3) / vsink) + 1e-12;
    if (demand > 0)
        delivered = source_limit * tanh(demand / source_limit);
    else
        delivered = sink_limit * tanh(demand / sink_limit);

    // class AB, the product of the two device currents held at iq squared
    pull_up = 0.5 * (delivered + sqrt(delivered * delivered + 4 * iq * iq));
    pull_down = pull_up - delivered;
    I(vdd, x) <+ enabled * pull_up;
    I(x, vss) <+ enabled * pull_down;
    I(x, pad) <+ V(x, pad) / rs;

    // bias, tail and the output cell's own branches, or their leakage in power-down
    I(vdd, vss) <+ awake * isupply + (1 - awake) * isupply_off;

    // in power-down the output pair's leakage pulls an open pad toward vdd
    I(vdd, pad) <+ (1 - awake) * gpad_off * V(vdd, pad);

    // node capacitances
    I(mux_out, vss) <+ c_mux * ddt(V(mux_out, vss));
    I(fb, vss) <+ c_fb * ddt(V(fb, vss));
    I(vgn, vss) <+ c_vgn * ddt(V(vgn, vss));
    I(x, vss) <+ c_x * ddt(V(x, vss));
    I(pad, vss) <+ c_pad * ddt(V(pad, vss));
end
endmodule
