// thetasf_biquad: model of sf_biquad, the fully differential composite source-follower
// 2nd-order low-pass, with its bias current I_F set by cs_dac7's law. Continuous time only
// (no cross, timer, transition, idtmod or absdelay).
//
// Ports: inp inn (inputs; no current drawn), outp outn (outputs, ideal voltages: the load is
// not seen, so the bench's load is counted in Cb). code and done are instance parameters,
// the DAC's input as the search logic leaves it; every other parameter is a model parameter.
//
// Equations: sf_biquad's header, half circuit of side p, vin = V(inp,inn)/2 (side n mirrors):
//   I_F = I_u*(N0 + code + done/2)                                  cs_dac7's law
//   I1 = k1*I_F (the follower M1),  I2 = k2*I_F (the feedback device M2)
//   U_T = k*T/q, T from $temperature
//   gm = I/(n*U_T) * 2/(1 + sqrt(1 + 4*I/I_spec))                   n, I_spec for M1 and M2
//   node A:  gm1*(vO - vin) = s*Ca*(vA - vO) + s*CA0*vA + gA*vA + s*Cgd1*(vA - vin)
//   node O:  gm1*(vO - vin) + gm2*vA + s*Ca*(vO - vA) + s*Cb*vO + s*Cgs1*(vO - vin)
//            + s*Cn*(vO + vin) = 0
// With CA0 = gA = Cgs1 = Cgd1 = Cn = 0 and I << I_spec this is the header's
//   H(s) = vO/vin = 1/(1 + s*Ca/gm1 + s^2*Ca*Cb/(gm1*gm2)).
// The added terms, each taken from a block run by the model bench: the moderate-inversion
// factor of gm (gm/I falls as the code raises I), CA0 (A to ground: wiring and the coupling to
// the other side's A), gA (the unit sink's output conductance at A), Cgs1 and Cgd1 (the
// follower's gate capacitance to O, its source and well, and to A, its drain: the input's
// feedforward), Cn (the neutraliser's gate capacitance, from the other side's input, -vin, to
// O: it cancels most of the feedforward, design review R14). Left out: M1's own output conductance (its well is its source) and the
// conductance at O (the top sources and M2), both small against gm1 in this cell, and any
// body effect of M1 (the model holds its well at its source).
//
// Common mode (modelled simply): the outputs sit at the input common mode plus vsg (the
// follower's V_SG at the operating point), unfiltered; only the differential signal goes
// through the biquad. The internal nodes a and o carry the half circuit's signal vA, vO in volts.

`include "constants.vams"
`include "disciplines.vams"

module thetasf_biquad(inp, inn, outp, outn);
    input inp, inn;
    output outp, outn;
    electrical inp, inn, outp, outn;
    electrical a, o;

    // the DAC's input
    (* type="instance" *) parameter integer code = 64 from [0:127];
    (* type="instance" *) parameter integer done = 1 from [0:1];
    // cs_dac7: unit current and always-on units
    parameter real I_u = 2.54e-9 from (0:inf);
    parameter real N0 = 56 from [0:inf);
    // currents of the follower (I1) and of the feedback device (I2) over I_F
    parameter real k1 = 1 from (0:inf);
    parameter real k2 = 1 from (0:inf);
    // slope factors and specific currents of the follower (1) and of the feedback device (2)
    parameter real n1 = 1.3 from [0.5:inf);
    parameter real Is1 = 1 from (0:inf);
    parameter real n2 = 1.5 from [0.5:inf);
    parameter real Is2 = 1 from (0:inf);
    // a half circuit's capacitances: A to O (Ca), O to ground in differential mode with the
    // load (Cb), A to ground (CA0), the follower's gate to O (Cgs1) and to A (Cgd1), the other
// input to O (Cn: the neutraliser's gate);
    // the conductance from A to ground (gA)
    parameter real Ca = 16.4e-12 from (0:inf);
    parameter real Cb = 7.7e-12 from (0:inf);
    parameter real CA0 = 0 from [0:inf);
    parameter real Cgs1 = 0 from [0:inf);
    parameter real Cgd1 = 0 from [0:inf);
    parameter real Cn = 0 from [0:inf);
    parameter real gA = 0 from [0:inf);
    // output common mode over the input's (the follower's V_SG)
    parameter real vsg = 0.28;

    real ut, i_f, i1, i2, gm1, gm2, vin, vicm;

    analog begin
        ut = `P_K*$temperature/`P_Q;
        i_f = I_u*(N0 + code + 0.5*done);
        i1 = k1*i_f;
        i2 = k2*i_f;
        gm1 = i1/(n1*ut)*2/(1 + sqrt(1 + 4*i1/Is1));
        gm2 = i2/(n2*ut)*2/(1 + sqrt(1 + 4*i2/Is2));
        vin = 0.5*V(inp, inn);
        vicm = 0.5*(V(inp) + V(inn));
        // node A, currents leaving it: Ca, CA0, gA, Cgd1, less M1's drain current gm1*(vO - vin)
        I(a) <+ ddt(Ca*(V(a) - V(o))) + ddt(CA0*V(a)) + gA*V(a) + ddt(Cgd1*(V(a) - vin))
                - gm1*(V(o) - vin);
        // node O, currents leaving it: M1 (to A), M2 (to ground), Ca, Cb, Cgs1, Cn (to the
        // other input, at -vin)
        I(o) <+ gm1*(V(o) - vin) + gm2*V(a) + ddt(Ca*(V(o) - V(a))) + ddt(Cb*V(o))
                + ddt(Cgs1*(V(o) - vin)) + ddt(Cn*(V(o) + vin));
        V(outp) <+ vicm + vsg + V(o);
        V(outn) <+ vicm + vsg - V(o);
    end
endmodule
