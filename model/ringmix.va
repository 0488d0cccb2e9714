// Double-balanced commutating ring and its IF transimpedance amplifier, behavioural.
// Each switch conductance follows a smooth tanh of the LO voltage. The TIA is the OTA's
// DC gain, unity-gain frequency and second pole closed around the feedback and input
// networks, so its input impedance comes out of the equations. The third-order term sits
// on the OTA's input stage, where the error voltage of the loop is largest at the IF.

`include "disciplines.vams"
`include "constants.vams"

module ringmix(rfp, rfn, lop, lon, ifp, ifn, vss);
    inout rfp, rfn, lop, lon, ifp, ifn, vss;
    electrical rfp, rfn, lop, lon, ifp, ifn, vss;
    electrical tip, tin;
    electrical stage1, stage2;

    // switches
    parameter real g_max = 0.1 from (0:inf);          // S, conductance of a switch fully on
    parameter real lo_half_on = 0.0;                  // V, LO voltage at which a switch is half on
    parameter real lo_soft = 0.05 from (0:inf);       // V, width of the tanh
    parameter real c_rf = 0 from [0:inf);             // F, from each RF pin to vss

    // OTA
    parameter real a0 = 100 from (0:inf);             // DC gain
    parameter real f_unity = 1.5e9 from (0:inf);      // Hz, gain-bandwidth product
    parameter real f_second = 1e9 from (0:inf);       // Hz, second pole
    parameter real c3 = 0 from [0:inf);               // 1/V^2, input stage: a0 * (vd - c3 * vd^3)

    // feedback and input networks, and the common mode
    parameter real r_feedback = 470 from (0:inf);     // ohm, each side
    parameter real c_feedback = 1.5e-12 from [0:inf); // F, each side
    parameter real c_input = 4e-12 from [0:inf);      // F, across the TIA inputs
    parameter real v_ocm = 0.4;                       // V

    real lo, g_plus, g_minus, vd, tau1, tau2;

    analog begin
        tau1 = a0 / (`M_TWO_PI * f_unity);
        tau2 = 1.0 / (`M_TWO_PI * f_second);

        // commutation: A (RFP-IFP) and B (RFN-IFN) on LO+, C (RFP-IFN) and D (RFN-IFP) on LO-
        lo = V(lop, lon);
        g_plus = 0.5 * g_max * (1.0 + tanh((lo - lo_half_on) / lo_soft));
        g_minus = 0.5 * g_max * (1.0 + tanh((-lo - lo_half_on) / lo_soft));
        I(rfp, tip) <+ g_plus * V(rfp, tip);
        I(rfn, tin) <+ g_plus * V(rfn, tin);
        I(rfp, tin) <+ g_minus * V(rfp, tin);
        I(rfn, tip) <+ g_minus * V(rfn, tip);
        I(rfp, vss) <+ c_rf * ddt(V(rfp, vss));
        I(rfn, vss) <+ c_rf * ddt(V(rfn, vss));

        // feedback crossed as in the transistor TIA, so current into tip raises ifp
        I(ifn, tip) <+ V(ifn, tip) / r_feedback + c_feedback * ddt(V(ifn, tip));
        I(ifp, tin) <+ V(ifp, tin) / r_feedback + c_feedback * ddt(V(ifp, tin));
        I(tip, tin) <+ c_input * ddt(V(tip, tin));

        // OTA: two poles, each a unit conductance and a capacitor
        vd = V(tip, tin);
        I(stage1) <+ V(stage1) - a0 * (vd - c3 * vd * vd * vd);
        I(stage1) <+ tau1 * ddt(V(stage1));
        I(stage2) <+ V(stage2) - V(stage1);
        I(stage2) <+ tau2 * ddt(V(stage2));

        // outputs, common mode held at v_ocm
        V(ifp, vss) <+ v_ocm + 0.5 * V(stage2);
        V(ifn, vss) <+ v_ocm - 0.5 * V(stage2);
    end
endmodule
