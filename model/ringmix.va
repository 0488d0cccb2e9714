// Double-balanced commutating ring and its IF transimpedance amplifier, behavioural.
// Each switch conducts g(vgc) vds, where vgc is its gate against the middle of its channel, as in
// a MOS switch in triode, less the threshold's rise with the channel above v_ocm (body effect).
// The RF swing on the channel moves vgc, so the ring distorts as the transistors do. The TIA is
// the OTA's DC gain, gain-bandwidth product and second pole closed around the feedback and input
// networks. Its third order is the output stage's, in two parts: one at the node of the first pole,
// where the Miller integrator filters it as in the transistor OTA, and one at the output, which
// only the loop holds down.

`include "disciplines.vams"
`include "constants.vams"

module ringmix(rfp, rfn, lop, lon, ifp, ifn, vss);
    inout rfp, rfn, lop, lon, ifp, ifn, vss;
    electrical rfp, rfn, lop, lon, ifp, ifn, vss;
    electrical tip, tin;
    electrical stage1, stage2;

    // switches: lop and lon are the absolute gate voltages
    parameter real g_max = 0.1 from (0:inf);          // S, conductance of a switch fully on
    parameter real v_half = 0.5;                      // V, gate-to-channel voltage at which a switch is half on
    parameter real v_soft = 0.1 from (0:inf);         // V, width of the tanh
    parameter real body = 0 from [0:inf);             // V/V, threshold rise per volt of channel above v_ocm
    parameter real c_rf = 0 from [0:inf);             // F, from each RF pin to vss

    // OTA
    parameter real a0 = 100 from (0:inf);             // V/V, DC gain
    parameter real f_unity = 1.5e9 from (0:inf);      // Hz, gain-bandwidth product
    parameter real f_second = 1e9 from (0:inf);       // Hz, second pole
    parameter real c3_stage1 = 0 from [0:inf);        // 1/V^2, stage1 loaded by c3_stage1 * V(stage1)^3
    parameter real c3_stage2 = 0 from [0:inf);        // 1/V^2, stage2 driven by V(stage1) - c3_stage2 * V(stage1)^3

    // feedback and input networks, and the common mode
    parameter real r_feedback = 470 from (0:inf);     // ohm, each side
    parameter real c_feedback = 1.5e-12 from [0:inf); // F, each side
    parameter real c_input = 4e-12 from [0:inf);      // F, across the TIA inputs
    parameter real v_ocm = 0.4;                       // V, output common mode, which the TIA inputs follow

    real channel_a, channel_b, channel_c, channel_d;
    real g_a, g_b, g_c, g_d, vd, cube, tau1, tau2;

    analog begin
        tau1 = a0 / (`M_TWO_PI * f_unity);
        tau2 = 1.0 / (`M_TWO_PI * f_second);

        // channel middles
        channel_a = 0.5 * (V(rfp, vss) + V(tip, vss));
        channel_b = 0.5 * (V(rfn, vss) + V(tin, vss));
        channel_c = 0.5 * (V(rfp, vss) + V(tin, vss));
        channel_d = 0.5 * (V(rfn, vss) + V(tip, vss));

        // A (RFP-IFP) and B (RFN-IFN) on lop, C (RFP-IFN) and D (RFN-IFP) on lon
        g_a = 0.5 * g_max * (1.0 + tanh((V(lop, vss) - channel_a - body * (channel_a - v_ocm) - v_half) / v_soft));
        g_b = 0.5 * g_max * (1.0 + tanh((V(lop, vss) - channel_b - body * (channel_b - v_ocm) - v_half) / v_soft));
        g_c = 0.5 * g_max * (1.0 + tanh((V(lon, vss) - channel_c - body * (channel_c - v_ocm) - v_half) / v_soft));
        g_d = 0.5 * g_max * (1.0 + tanh((V(lon, vss) - channel_d - body * (channel_d - v_ocm) - v_half) / v_soft));
        I(rfp, tip) <+ g_a * V(rfp, tip);
        I(rfn, tin) <+ g_b * V(rfn, tin);
        I(rfp, tin) <+ g_c * V(rfp, tin);
        I(rfn, tip) <+ g_d * V(rfn, tip);
        I(rfp, vss) <+ c_rf * ddt(V(rfp, vss));
        I(rfn, vss) <+ c_rf * ddt(V(rfn, vss));

        // feedback crossed as in the transistor TIA, so current into tip raises ifp
        I(ifn, tip) <+ V(ifn, tip) / r_feedback + c_feedback * ddt(V(ifn, tip));
        I(ifp, tin) <+ V(ifp, tin) / r_feedback + c_feedback * ddt(V(ifp, tin));
        I(tip, tin) <+ c_input * ddt(V(tip, tin));

        // OTA: two poles, each a unit conductance and a capacitor
        vd = V(tip, tin);
        cube = V(stage1) * V(stage1) * V(stage1);
        I(stage1) <+ V(stage1) + c3_stage1 * cube - a0 * vd;
        I(stage1) <+ tau1 * ddt(V(stage1));
        I(stage2) <+ V(stage2) - (V(stage1) - c3_stage2 * cube);
        I(stage2) <+ tau2 * ddt(V(stage2));

        // outputs, common mode held at v_ocm
        V(ifp, vss) <+ v_ocm + 0.5 * V(stage2);
        V(ifn, vss) <+ v_ocm - 0.5 * V(stage2);
    end
endmodule
