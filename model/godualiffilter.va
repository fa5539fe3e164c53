// ==================================================================================================
// godualiffilter.va: six-pole I/Q leapfrog with its integrators as built
// ==================================================================================================
// Behavioural model of the analog core (ip/filter.sp), continuous time only. Per path p (i, q) and
// section k, the integrating node N_k (voltage v_k from vb) obeys
//   (gn_k + s cn_k) v_k = m_k(v_{k-1}) + x_k(v_k of the other path) - f_{k+1}(v_{k+1})
// with v_0 the input. Each CCII is a transconductance g (1 - s t) acting on u + a u^3: g the gain and t
// the excess phase (t > 0 a lag, t < 0 a lead) measured at the corner, a the cubic term of its DC
// transfer. m_k is the main M_k (R_X into N_k), x_k the coupler K_k (R_IF,k; its sign gives the shift:
// negative on the I path, positive on the Q path), f_k the feedback CCII F_k entering at X of M_{k-1}
// (negative). The output is the W buffer of M3, a one-pole lag on 2 pF: out = aw (v_3 + a3w v_3^3) / (1 + s tw).
// en is a white input-referred noise density per path, entered at N1 through the main M1.
// Values: model/fit_model.py fits every parameter from the transistors at one corner and sets them on
// the instance line.
//
// ports: inI inQ (Y of M1) outI outQ (W of M3) vb (the signal ground, VDD/2)

`include "disciplines.vams"

module godualiffilter(inI, inQ, outI, outQ, vb);
    inout inI, inQ, outI, outQ, vb;
    electrical inI, inQ, outI, outQ, vb;
    electrical n1i, n2i, n3i, n1q, n2q, n3q;
    electrical wi, wq;                     // W buffers' outputs before the output branch

    // ---- node admittances: loss conductance (S) and capacitance (F)
    (* type="instance" *) parameter real gn1_i = 66.7u;
    (* type="instance" *) parameter real cn1_i = 11.2p;
    (* type="instance" *) parameter real gn2_i = 0.0;
    (* type="instance" *) parameter real cn2_i = 22.3p;
    (* type="instance" *) parameter real gn3_i = 66.7u;
    (* type="instance" *) parameter real cn3_i = 11.2p;
    (* type="instance" *) parameter real gn1_q = 66.7u;
    (* type="instance" *) parameter real cn1_q = 11.2p;
    (* type="instance" *) parameter real gn2_q = 0.0;
    (* type="instance" *) parameter real cn2_q = 22.3p;
    (* type="instance" *) parameter real gn3_q = 66.7u;
    (* type="instance" *) parameter real cn3_q = 11.2p;
    // ---- mains M1 M2 M3: gain (S), excess phase time (s), cubic (1/V^2)
    (* type="instance" *) parameter real gm1_i = 133.3u;
    (* type="instance" *) parameter real tm1_i = 0.0;
    (* type="instance" *) parameter real am1_i = 0.0;
    (* type="instance" *) parameter real gm2_i = 66.7u;
    (* type="instance" *) parameter real tm2_i = 0.0;
    (* type="instance" *) parameter real am2_i = 0.0;
    (* type="instance" *) parameter real gm3_i = 66.7u;
    (* type="instance" *) parameter real tm3_i = 0.0;
    (* type="instance" *) parameter real am3_i = 0.0;
    (* type="instance" *) parameter real gm1_q = 133.3u;
    (* type="instance" *) parameter real tm1_q = 0.0;
    (* type="instance" *) parameter real am1_q = 0.0;
    (* type="instance" *) parameter real gm2_q = 66.7u;
    (* type="instance" *) parameter real tm2_q = 0.0;
    (* type="instance" *) parameter real am2_q = 0.0;
    (* type="instance" *) parameter real gm3_q = 66.7u;
    (* type="instance" *) parameter real tm3_q = 0.0;
    (* type="instance" *) parameter real am3_q = 0.0;
    // ---- couplers K1 K2 K3: cross term from the other path's node (I negative, Q positive)
    (* type="instance" *) parameter real gk1_i = -135u;
    (* type="instance" *) parameter real tk1_i = 0.0;
    (* type="instance" *) parameter real ak1_i = 0.0;
    (* type="instance" *) parameter real gk2_i = -270u;
    (* type="instance" *) parameter real tk2_i = 0.0;
    (* type="instance" *) parameter real ak2_i = 0.0;
    (* type="instance" *) parameter real gk3_i = -135u;
    (* type="instance" *) parameter real tk3_i = 0.0;
    (* type="instance" *) parameter real ak3_i = 0.0;
    (* type="instance" *) parameter real gk1_q = 135u;
    (* type="instance" *) parameter real tk1_q = 0.0;
    (* type="instance" *) parameter real ak1_q = 0.0;
    (* type="instance" *) parameter real gk2_q = 270u;
    (* type="instance" *) parameter real tk2_q = 0.0;
    (* type="instance" *) parameter real ak2_q = 0.0;
    (* type="instance" *) parameter real gk3_q = 135u;
    (* type="instance" *) parameter real tk3_q = 0.0;
    (* type="instance" *) parameter real ak3_q = 0.0;
    // ---- feedback F2 (N2 into N1) and F3 (N3 into N2), negative
    (* type="instance" *) parameter real gf2_i = -66.7u;
    (* type="instance" *) parameter real tf2_i = 0.0;
    (* type="instance" *) parameter real af2_i = 0.0;
    (* type="instance" *) parameter real gf3_i = -66.7u;
    (* type="instance" *) parameter real tf3_i = 0.0;
    (* type="instance" *) parameter real af3_i = 0.0;
    (* type="instance" *) parameter real gf2_q = -66.7u;
    (* type="instance" *) parameter real tf2_q = 0.0;
    (* type="instance" *) parameter real af2_q = 0.0;
    (* type="instance" *) parameter real gf3_q = -66.7u;
    (* type="instance" *) parameter real tf3_q = 0.0;
    (* type="instance" *) parameter real af3_q = 0.0;
    // ---- W buffer of M3: gain, lag time constant, cubic
    (* type="instance" *) parameter real aw_i = 1.0;
    (* type="instance" *) parameter real tw_i = 0.0 from [0:inf);
    (* type="instance" *) parameter real a3w_i = 0.0;
    (* type="instance" *) parameter real aw_q = 1.0;
    (* type="instance" *) parameter real tw_q = 0.0 from [0:inf);
    (* type="instance" *) parameter real a3w_q = 0.0;
    // ---- input-referred white noise density per path (V/rtHz)
    (* type="instance" *) parameter real en = 0.0 from [0:inf);

    // each CCII's shaped input u + a u^3
    real ui, uq, v1i, v2i, v3i, v1q, v2q, v3q;
    real um1i, um2i, um3i, uk1i, uk2i, uk3i, uf2i, uf3i, uwi;
    real um1q, um2q, um3q, uk1q, uk2q, uk3q, uf2q, uf3q, uwq;

    analog begin
        ui  = V(inI, vb);   uq  = V(inQ, vb);
        v1i = V(n1i, vb);   v2i = V(n2i, vb);   v3i = V(n3i, vb);
        v1q = V(n1q, vb);   v2q = V(n2q, vb);   v3q = V(n3q, vb);

        // ---- I path
        um1i = ui  + am1_i * ui  * ui  * ui;
        um2i = v1i + am2_i * v1i * v1i * v1i;
        um3i = v2i + am3_i * v2i * v2i * v2i;
        uk1i = v1q + ak1_i * v1q * v1q * v1q;
        uk2i = v2q + ak2_i * v2q * v2q * v2q;
        uk3i = v3q + ak3_i * v3q * v3q * v3q;
        uf2i = v2i + af2_i * v2i * v2i * v2i;
        uf3i = v3i + af3_i * v3i * v3i * v3i;
        uwi  = v3i + a3w_i * v3i * v3i * v3i;
        I(n1i, vb) <+ gn1_i * v1i + cn1_i * ddt(v1i)
                      - gm1_i * (um1i - tm1_i * ddt(um1i))
                      - gk1_i * (uk1i - tk1_i * ddt(uk1i))
                      - gf2_i * (uf2i - tf2_i * ddt(uf2i));
        I(n2i, vb) <+ gn2_i * v2i + cn2_i * ddt(v2i)
                      - gm2_i * (um2i - tm2_i * ddt(um2i))
                      - gk2_i * (uk2i - tk2_i * ddt(uk2i))
                      - gf3_i * (uf3i - tf3_i * ddt(uf3i));
        I(n3i, vb) <+ gn3_i * v3i + cn3_i * ddt(v3i)
                      - gm3_i * (um3i - tm3_i * ddt(um3i))
                      - gk3_i * (uk3i - tk3_i * ddt(uk3i));
        I(wi, vb)   <+ V(wi, vb) - aw_i * uwi + tw_i * ddt(V(wi, vb));   // 1 S: V(wi) (1 + s tw) = aw uw
        V(outI, vb) <+ V(wi, vb);

        // ---- Q path
        um1q = uq  + am1_q * uq  * uq  * uq;
        um2q = v1q + am2_q * v1q * v1q * v1q;
        um3q = v2q + am3_q * v2q * v2q * v2q;
        uk1q = v1i + ak1_q * v1i * v1i * v1i;
        uk2q = v2i + ak2_q * v2i * v2i * v2i;
        uk3q = v3i + ak3_q * v3i * v3i * v3i;
        uf2q = v2q + af2_q * v2q * v2q * v2q;
        uf3q = v3q + af3_q * v3q * v3q * v3q;
        uwq  = v3q + a3w_q * v3q * v3q * v3q;
        I(n1q, vb) <+ gn1_q * v1q + cn1_q * ddt(v1q)
                      - gm1_q * (um1q - tm1_q * ddt(um1q))
                      - gk1_q * (uk1q - tk1_q * ddt(uk1q))
                      - gf2_q * (uf2q - tf2_q * ddt(uf2q));
        I(n2q, vb) <+ gn2_q * v2q + cn2_q * ddt(v2q)
                      - gm2_q * (um2q - tm2_q * ddt(um2q))
                      - gk2_q * (uk2q - tk2_q * ddt(uk2q))
                      - gf3_q * (uf3q - tf3_q * ddt(uf3q));
        I(n3q, vb) <+ gn3_q * v3q + cn3_q * ddt(v3q)
                      - gm3_q * (um3q - tm3_q * ddt(um3q))
                      - gk3_q * (uk3q - tk3_q * ddt(uk3q));
        I(wq, vb)   <+ V(wq, vb) - aw_q * uwq + tw_q * ddt(V(wq, vb));
        V(outQ, vb) <+ V(wq, vb);

        // ---- input-referred noise, entered at N1 through M1
        I(vb, n1i) <+ white_noise(gm1_i * gm1_i * en * en, "input_i");
        I(vb, n1q) <+ white_noise(gm1_q * gm1_q * en * en, "input_q");
    end
endmodule
