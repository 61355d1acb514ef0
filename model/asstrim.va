// asstrim behavioural model: VREF against temperature, supply and trim code

`include "constants.vams"
`include "disciplines.vams"

module asstrim(vref, vdd, vss);
    inout vref, vdd, vss;
    electrical vref, vdd, vss;

    (*type="instance"*) parameter integer code = 16 from [0:31];

    // junctions, written as VEB(T) = VG0 - (VG0 - VEB0) x - (eta - m) VT0 x ln x with x = T/T0
    parameter real tnom = 300.15 from (0:inf);
    parameter real vg0 = 1.112 from (0:inf);
    parameter real eta = 5.49;
    parameter real veb_out0 = 0.734 from (0:inf);
    parameter real m_out = 1.0;
    parameter real veb1_0 = 0.734 from (0:inf);
    parameter real veb3_0 = 0.731 from (0:inf);
    parameter real m = 0.0;

    // core weights
    parameter real ratio = 6.78 from (0:inf);
    parameter real density = 8 from (1:inf);
    parameter real w = 4.49 from [0:inf);

    // offset at the OTA input and its trim, each a quadratic in T - T0
    parameter real gain = 15.0;
    parameter real gain_tc1 = 0.0;
    parameter real gain_tc2 = 0.0;
    parameter real offset = 0.0;
    parameter real offset_tc1 = 0.0;
    parameter real offset_tc2 = 0.0;
    parameter real step = 0.64e-3 from [0:inf);
    parameter real step_tc1 = 0.0;
    parameter real step_tc2 = 0.0;

    // buffer and supply
    parameter real buffer = 0.0;
    parameter real psr = 0.0;
    parameter real vdd0 = 1.8 from (0:inf);

    real x, dt, vt, vt0, veb_out, veb1, veb3, ptat, curvature, trim, supply;

    analog begin
        x = $temperature / tnom;
        dt = $temperature - tnom;
        vt = `P_K * $temperature / `P_Q;
        vt0 = `P_K * tnom / `P_Q;

        veb_out = vg0 - (vg0 - veb_out0) * x - (eta - m_out) * vt0 * x * ln(x);
        veb1 = vg0 - (vg0 - veb1_0) * x - (eta - 1.0) * vt0 * x * ln(x);
        veb3 = vg0 - (vg0 - veb3_0) * x - (eta - m) * vt0 * x * ln(x);

        ptat = ratio * vt * ln(density);
        curvature = w * (veb1 - veb3);
        trim = gain * (1.0 + gain_tc1 * dt + gain_tc2 * dt * dt)
            * (offset + offset_tc1 * dt + offset_tc2 * dt * dt - code * step * (1.0 + step_tc1 * dt + step_tc2 * dt * dt));
        supply = psr * (V(vdd, vss) - vdd0);

        V(vref, vss) <+ veb_out + ptat + curvature + trim + buffer + supply;
    end
endmodule
