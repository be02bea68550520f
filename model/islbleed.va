// islbleed: double-balanced Gilbert-cell downconversion mixer with current bleeding, behavioural model.
//
// The model follows the signal path of the transistor circuit:
//   pins -> input divider alpha -> M1 transconductor with a third-order term
//        -> two quad currents iq +- i_d/2 into the source nodes, whose capacitance stores what a side's
//           switches cannot take while they are off
//        -> each side's switch pair, a square law in its overdrive with a subthreshold knee
//        -> commutation by tanh(k_lo * v_lo / v_x)
//        -> each output: rl beside the load current source, the quad current and one output pole,
//           with soft limits at the headroom floor and ceiling
//        -> source followers of gain a_buf.
// Every parameter is taken from block simulations at one corner (benches/model.py); the defaults
// are typical-corner values of the schematic and stand only for a quick run.
// Continuous-time constructs only (tanh, exp, ln, ddt): OpenVAF compiles cross, timer, transition,
// idtmod and absdelay but simulates them wrongly.

`include "disciplines.vams"
`include "constants.vams"

module islbleed_model(rfp, rfn, lop, lon, ifp, ifn, iref, en, vdd, vss);
    inout rfp, rfn, lop, lon, ifp, ifn, iref, en, vdd, vss;
    electrical rfp, rfn, lop, lon, ifp, ifn, iref, en, vdd, vss;
    // overdrive of each side's switch pair, in units of its overdrive at iq
    electrical sp, sn;
    // quad outputs, the follower inputs
    electrical outp, outn;

    // input
    parameter real alpha = 0.57 from (0:1];          // RF at the M1 gates over RF at the pins
    parameter real c_rf = 0.26e-12 from [0:inf);     // capacitance of each RF pin to vss (F)
    parameter real g_rf = 0.0 from [0:inf);          // conductance of each RF pin to vss (S)
    parameter real gm = 11.0e-3 from (0:inf);        // differential M1 current over differential gate voltage (S)
    parameter real g3 = -10.0e-3 from (-inf:0];      // third-order term of the same (A/V^3): i_d = gm*v + g3*v^3 + ...

    // quad
    parameter real iq = 0.9e-3 from (0:inf);         // quad current of each side at rest (A)
    parameter real i_clip = 50e-6 from (0:inf);      // switch pair's current at zero overdrive, the knee of the clip (A)
    parameter real tau = 10e-12 from [0:inf);        // source-node time constant at iq (s)
    parameter real k_leak = 0.0 from [0:inf);        // conductance beside the switches at the source node, over theirs at iq
    parameter real c_lo = 0.4e-12 from [0:inf);      // capacitance of each LO pin to vss (F)
    parameter real g_lo = 0.0 from [0:inf);          // conductance of each LO pin to vss (S)
    parameter real k_lo = 0.9 from (0:inf);          // LO at the switch gates over LO at the pins
    parameter real v_x = 0.1 from (0:inf);           // commutation width at the gates: tanh(v_gate/v_x) (V)

    // outputs
    parameter real rl = 1.9e3 from (0:inf);          // load resistance of each side (ohm)
    parameter real i_load = 0.48e-3 from [0:inf);    // load current source of each side (A)
    parameter real c_out = 1.0e-12 from (0:inf);     // capacitance of each output, which sets the output pole (F)
    parameter real v_floor = 0.3;                           // output level at which the quad current stops (V)
    parameter real w_floor = 0.15 from (0:inf);      // saturation width of the stack below the output (V)
    parameter real w_ceil = 0.15 from (0:inf);       // source-drain voltage at which the load source saturates (V)

    // reference input: the diode that takes the 50 uA reference current, as a resistor at its level
    parameter real r_ref = 12e3 from (0:inf);        // (ohm)
    parameter real r_clamp = 360.0 from (0:inf);     // the reference clamp with en low (ohm)

    // follower
    parameter real a_buf = 0.83 from (0:inf);        // follower gain
    parameter real v_shift = 0.3;                    // follower level shift (V)

    localparam real CS = 1.0e-15;                    // scale of the node equations on sp and sn
    localparam real V_SMOOTH = 0.01;                 // rounding of the floor's knee (V)
    localparam real V_EN = 0.05;                     // width of the enable's threshold (V)

    // x above zero, smoothly: w*ln(1 + exp(x/w))
    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x / w > 40.0)
                softplus = x;
            else
                softplus = w * ln(1.0 + exp(x / w));
        end
    endfunction

    real on, v_g, i_d, v_3, w, v_rest, g_rest, g_leak, c_node, t_lo, i_sp, i_sn, i_outp, i_outn;

    analog begin
        // enable: the inverter switches at half the supply
        on = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / V_EN));

        // pins
        I(iref, vss) <+ V(iref, vss) * (on / r_ref + (1.0 - on) / r_clamp);
        I(rfp, vss) <+ g_rf * V(rfp, vss) + ddt(c_rf * V(rfp, vss));
        I(rfn, vss) <+ g_rf * V(rfn, vss) + ddt(c_rf * V(rfn, vss));
        I(lop, vss) <+ g_lo * V(lop, vss) + ddt(c_lo * V(lop, vss));
        I(lon, vss) <+ g_lo * V(lon, vss) + ddt(c_lo * V(lon, vss));

        // transconductor: gm*v_3*tanh(v_g/v_3) has the third-order term g3 = -gm/(3*v_3^2) and saturates
        v_g = alpha * V(rfp, rfn);
        if (g3 < 0.0) begin
            v_3 = sqrt(-gm / (3.0 * g3));
            i_d = gm * v_3 * tanh(v_g / v_3);
        end else
            i_d = gm * v_g;

        // switch pairs: iq*softplus(v, w)^2, which is i_clip at zero overdrive and iq at v_rest, near 1
        w = sqrt(i_clip / iq) / ln(2.0);
        v_rest = 1.0 + w * ln(1.0 - exp(-1.0 / w));
        g_rest = 2.0 * iq * (1.0 - exp(-1.0 / w));
        i_sp = iq * pow(softplus(V(sp), w), 2.0);
        i_sn = iq * pow(softplus(V(sn), w), 2.0);

        // source nodes
        // A side's node stores the excess of the bleed over M1 while its switches are off, and gives it back
        // before they conduct again. M1's output conductance and the bleed's, g_leak, take part of it. The
        // signal current is raised by 1 + k_leak and the capacitance set for tau at rest, so the small-signal
        // gain and pole stay those that gm and tau were fitted to.
        g_leak = k_leak * g_rest;
        c_node = max(tau, 1e-15) * (g_rest + g_leak);
        I(sp) <+ CS * ddt(V(sp));
        I(sp) <+ CS * (i_sp + g_leak * (V(sp) - v_rest) - iq - 0.5 * (1.0 + k_leak) * i_d) / c_node;
        I(sn) <+ CS * ddt(V(sn));
        I(sn) <+ CS * (i_sn + g_leak * (V(sn) - v_rest) - iq + 0.5 * (1.0 + k_leak) * i_d) / c_node;

        // commutation: outp takes the p side while lop is high and the n side while it is low
        t_lo = tanh(k_lo * V(lop, lon) / v_x);
        i_outp = 0.5 * (i_sp * (1.0 + t_lo) + i_sn * (1.0 - t_lo));
        i_outn = 0.5 * (i_sp * (1.0 - t_lo) + i_sn * (1.0 + t_lo));

        // outputs: the quad current stops at the floor, the load source saturates at the ceiling
        // With en low, every current stops and rl pulls the outputs to vdd.
        I(vdd, outp) <+ V(vdd, outp) / rl + on * i_load * tanh(V(vdd, outp) / w_ceil);
        I(vdd, outn) <+ V(vdd, outn) / rl + on * i_load * tanh(V(vdd, outn) / w_ceil);
        I(outp, vss) <+ on * i_outp * tanh(softplus(V(outp, vss) - v_floor, V_SMOOTH) / w_floor);
        I(outn, vss) <+ on * i_outn * tanh(softplus(V(outn, vss) - v_floor, V_SMOOTH) / w_floor);
        I(outp, vss) <+ ddt(c_out * V(outp, vss));
        I(outn, vss) <+ ddt(c_out * V(outn, vss));

        // source followers, which follow the outputs up to vdd once their sinks are off
        V(ifp, vss) <+ on * (a_buf * V(outp, vss) - v_shift) + (1.0 - on) * V(outp, vss);
        V(ifn, vss) <+ on * (a_buf * V(outn, vss) - v_shift) + (1.0 - on) * V(outn, vss);
    end
endmodule
