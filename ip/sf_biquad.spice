* sf_biquad -- fully differential composite source-follower biquad, 2nd-order Butterworth low-pass,
* f_-3dB = 100 kHz at I_F ~ 248 nA (tt). Ports (fixed): vdd vss inp inn outp outn nbias.
* Technique: first reference (A 100 kHz - 20 MHz source follower continuous time filter for SDR
* applications), sections 2.1-2.4: PMOS followers in weak inversion, wells tied to their sources,
* output common mode self-biased at V_ICM + V_SG.
*
* Half circuit (side p; side n mirrors it), O = outp:
*   top PMOS source 2*I_F (XMT1p, XMT2p) from vdd into O;
*   M1 (follower unit): source O, gate inp, drain A, bulk O;  unit sink of I_F at A (XMSp);
*   M2 (NMOS feedback): drain O, gate A, source vss, carries the remaining I_F;
*   Ca from A to O;  Cb at O = 2*Cd (Cd between outp and outn) + load (+ the neutraliser, below).
* Node equations, small signal, gds neglected, i1 = gm1*(vO - vin) from O to A:
*   A:  gm1*(vO - vin) = s*Ca*(vA - vO)            (the sink at A is a current source)
*   O:  gm1*(vO - vin) + gm2*vA + s*Ca*(vO - vA) + s*Cb*vO = 0
*   A into O: gm2*vA = -s*Cb*vO;  back into A:
*   H(s) = vO/vin = 1 / (1 + s*Ca/gm1 + s^2*Ca*Cb/(gm1*gm2))
* No zero; H(0) = 1 exactly, because M1's bulk is its source (no gmb term: a well tied to vdd
* would give H(0) ~ 1/n). w0 = sqrt(gm1*gm2/(Ca*Cb)); from 1/(w0*Q) = Ca/gm1:
*   Q = gm1/(w0*Ca) = sqrt(Cb*gm1/(Ca*gm2))
* (its reciprocal, sqrt(Ca*gm2/(Cb*gm1)), gave Q = 1.26 in a first sizing: docs/failures.md).
* Butterworth Q = 1/sqrt(2):  Ca = gm1/(w0*Q),  Cb = Ca*Q^2*gm2/gm1 = 0.5*Ca*gm2/gm1.
* Weak inversion gm = I/(n*U_T). benches/pmos_n.sp, M1 at 250 nA: n = 1.287 (tt), 1.290 (slow),
* 1.289 (fast); gm1 = 7.51 uS (tt, 250 nA). M2 (8 segments, below): n = 1.50 / 1.47 / 1.47.
* Design (tt, I_F = 248 nA; measured op: I1 = 252 nA, I2 = 255 nA):
*   gm1 = 7.56 uS, gm2 = I2/(n2*U_T) = 6.6 uS (gm2/gm1 = 0.87)
*   Ca = 108 units cap_cmim 10u x 10u (151.6 fF each) = 16.37 pF per side
*   Cb = 2*Cd + load + Cn = 2*3.34 pF (Cd: 22 units) + 0.50 pF + 0.02 pF (bench load: 0.5 pF
*      cap_cmim and a next-stage gate) + 0.19 pF (the neutraliser's gate, below) = 7.39 pF
*   Cb/Ca set on the transistor bench (biquad_ac, at the I_F giving 100 kHz: 248 / 245.5 / 260 nA
*   at tt / slow / fast) to Q = 0.714 (tt), 0.715 (slow), 0.700 (fast): centred in +-1.5 %;
*   gA (unit-sink gds at A, 75 nS) lowers Q by about 0.5*gA/gm1 = 0.5 %. The neutralisers (R14)
*   raised biquad_ac's Q by 3.6 % (schematic, tt, 250 nA: 0.716 -> 0.742): their gate adds
*   about 0.19 pF to Cb, and the feedthrough they cancel had put a pair of zeros near 0.6 MHz that
*   flattened |H| near f0. Cb re-centred by 0.45 pF: Cg (1 unit to vss a side) and one Cd unit
*   made dummies: Q 0.721 (schematic, tt); extracted 0.728 / 0.726 / 0.717 at tt / slow / fast
*   (before R14: 0.723 / 0.723 / 0.710).
*   Cb is mostly differential: the common mode sees Cb_cm = load = 0.52 pF, so its Q is
*   sqrt(0.52*gm1/(16.4*gm2)) = 0.19 (overdamped); 238 MIM units active (0.024 mm^2).
* Stopband (design review R14): M1's gate capacitance (Cgs1 + Cgd1, 0.21 pF at tt) carries the
*   input to O against Cb + CA0: a floor of -32.5 dB from 5 to 30 MHz (extracted, tt). Per side a
*   neutraliser XMN, a PMOS of M1's finger (8u x 2u) with its gate on the OTHER input and its
*   drain, source and well on THIS side's output, injects the opposite current. Sized on the
*   stopband bench (benches/stopband.sp, the whole circuit at the code nearest 100 kHz, schematic,
*   tt), worst attenuation from 1 to 30 MHz below the DC gain: no neutraliser 32.4 dB (extracted);
*   2 fingers (16u) 40.3 dB (under-cancelled: floor 40.4 dB at 10 MHz); 3 fingers (24u) 43.3 dB
*   (at 1 MHz; >= 53.4 dB from 3 to 30 MHz); 4 fingers (32u, M1's whole width) 37.0 dB
*   (over-cancelled: M1's Cgd goes to A, not to O). 3 fingers kept: drawn and extracted 43.1 /
*   42.4 / 43.5 dB at tt / slow / fast, >= 50 dB from 3 to 100 MHz. A slight under-cancellation
*   leaves a zero pair above 1 MHz that deepens the response there.
* M2, 8 x (W=4u ng=4 L=0.2u) in series: a single long NMOS in weak inversion has V_GS = 0.13 V at
*   ff/70 C, below the unit sink's V_dsat (0.17 V at ff): the sink at A would leave saturation
*   (its gds triples; Q -5 %). A long device in moderate inversion (W=1u L=8u, V_GS = V_nbias) keeps
*   the sink saturated but has gm2 = gm1/2 and gives 147 uVrms (the output-node noise, top
*   sources and M2, is input-referred as i_n*w*Ca/(gm1*gm2) above f0). Short segments carry the
*   halo threshold (+0.15 V), so the series stack is a weak-inversion device (n2 = 1.5) with
*   V_GS = 0.35 V (tt), 0.43 V (slow), 0.26 V (fast): sink margin >= 89 mV, noise 96 uVrms (tt).
*   M2's offset does not reach the output at DC (it enters as s*Ca/gm1 * H).
* Top current: I2 = 2*I_ref - I1 magnifies a mirror error 2x, and the unit sink's drain
*   conductance is 0.31 %/10 mV. With XMR's drain on pm (0.7 V, vs V_A = 0.35 V), I2/I1 was 1.25
*   and Q moved +4 % (slow) .. -6 % (fast) and +-1.2 % with vdd. The cascode XMC holds XMR's drain
*   at V_A (vcn from a replica of M2 at the same current density, fed by its own mirror XMB/XMPB/XMQ,
*   so there is no zero-current state): Q now moves -0.2 %..+0.2 % with vdd. The mirror PMOS units
*   are W=3u L=10u (V_SG 0.47 V): with W=2u the cascode had only 44 mV at ss/0 C/1.14 V (now 74 mV).
* Unit sinks XMR, XMB, XMSp, XMSn (and the DAC's nbias diode they mirror): W=2u L=16u, the same
*   W/L as the first cut's W=1u L=8u (the same V_GS and V_dsat, so the same headroom at A) at four
*   times the area: sigma(V_T) 0.69 mV, about 0.9 % of current a unit (design review R12;
*   benches/mirrors.sp ranks the filter's sinks second among the cut-off's mismatch terms).
* Input common-mode window (first reference, section 2.4, written for this cell; benches/biquad_window.sp):
*   lower limit, M1 at the lowest input: V_ICM - v_sw + V_SG1 - V_GS2 >= 4*U_T
*   upper limit, top source at the highest input: vdd - (V_ICM + v_sw + V_SG1) >= V_dsat(top)
*   V_GS2 sits above V_SG1 (stack), so the lower limit is 0.178 V (worst, ff/70 C); the upper one
*   is 0.634 V (ss/0 C/1.14 V). With 50 mV kept at both ends: 0.23 V .. 0.58 V at every corner.
*   Chosen V_ICM = 0.40 V for all corners (v_sw = 50 mV per side, 200 mVpp diff): the worst margins
*   are then 172 mV (M1, ff/70 C) and 184 mV (top source, ss/0 C/1.14 V).
* Supply current (tt, 248 nA): top 4*I_F + reference I_F + bias mirror I_F + I_F/4 = 1.62 uA.
* M1's current is the sink's at V_DS = V_A, not at V_nbias: I1/I_F = 1.016 (tt), 1.027 (slow),
* 1.004 (fast); a replica of the follower should hold its sink's drain at V_A (0.35/0.43/0.26 V).
.subckt sf_biquad vdd vss inp inn outp outn nbias
* --- PMOS copy of I_F for the top sources (reference branch, cascoded) ---
XMR  xr  nbias vss vss sg13_lv_nmos W=2u L=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ unit sink: I_F from nbias
XMC  pm  vcn   xr  vss sg13_lv_nmos W=4u L=1u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ cascode: holds XMR's drain at ~V_A (0.31 %/10 mV of V_DS on the unit sink)
XMPD pm  pm    vdd vdd sg13_lv_pmos W=3u L=10u ad=1.02p as=1.02p pd=6.68u ps=6.68u    $ PMOS diode, same unit as the top sources; L=10u for matching and r_out
* --- cascode bias: vcn = V_GS(M2 replica) + V_GS(XMCB), from its own mirror (no zero-current state) ---
XMB  pmb nbias vss vss sg13_lv_nmos W=2u L=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ unit sink feeding the bias diode
XMPB pmb pmb   vdd vdd sg13_lv_pmos W=3u L=10u ad=1.02p as=1.02p pd=6.68u ps=6.68u    $ PMOS diode (unit)
XMQ  vcn pmb   vdd vdd sg13_lv_pmos W=0.75u L=10u ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ ~I_F/4 into the replica stack (quarter width)
XMCB vcn vcn   yr  vss sg13_lv_nmos W=1u L=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ one finger of XMC: same current density at I_F/4
XM2Ra yr yr yr1 vss sg13_lv_nmos W=1u L=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ M2 replica: one finger of each M2 segment, diode, I_F/4 -> V_GS = V_A
XM2Rb yr1 yr yr2 vss sg13_lv_nmos W=1u L=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ M2 replica: one M2 finger (1u of 4u) at I_F/4, same density
XM2Rc yr2 yr yr3 vss sg13_lv_nmos W=1u L=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ M2 replica: one M2 finger (1u of 4u) at I_F/4, same density
XM2Rd yr3 yr yr4 vss sg13_lv_nmos W=1u L=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ M2 replica: one M2 finger (1u of 4u) at I_F/4, same density
XM2Re yr4 yr yr5 vss sg13_lv_nmos W=1u L=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ M2 replica: one M2 finger (1u of 4u) at I_F/4, same density
XM2Rf yr5 yr yr6 vss sg13_lv_nmos W=1u L=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ M2 replica: one M2 finger (1u of 4u) at I_F/4, same density
XM2Rg yr6 yr yr7 vss sg13_lv_nmos W=1u L=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ M2 replica: one M2 finger (1u of 4u) at I_F/4, same density
XM2Rh yr7 yr vss vss sg13_lv_nmos W=1u L=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ M2 replica: one M2 finger (1u of 4u) at I_F/4, same density
* --- half p: O = outp, A = ap ---
XMT1p outp pm vdd vdd sg13_lv_pmos W=3u L=10u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ top source, 1st unit of 2*I_F
XMT2p outp pm vdd vdd sg13_lv_pmos W=3u L=10u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ top source, 2nd unit
XM1p  ap inp outp outp sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ follower unit, own n-well tied to its source
XMSp  ap nbias vss vss sg13_lv_nmos W=2u L=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit sink of I_F at A
XM2pa outp ap m2p1 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2: 8 short segments in series (see header)
XM2pb m2p1 ap m2p2 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2pc m2p2 ap m2p3 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2pd m2p3 ap m2p4 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2pe m2p4 ap m2p5 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2pf m2p5 ap m2p6 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2pg m2p6 ap m2p7 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2ph m2p7 ap vss vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XCAp1 ap outp cap_cmim w=10u l=10u  $ Ca: 108 units
XCAp2 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp3 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp4 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp5 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp6 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp7 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp8 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp9 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp10 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp11 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp12 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp13 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp14 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp15 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp16 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp17 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp18 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp19 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp20 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp21 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp22 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp23 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp24 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp25 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp26 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp27 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp28 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp29 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp30 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp31 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp32 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp33 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp34 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp35 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp36 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp37 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp38 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp39 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp40 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp41 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp42 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp43 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp44 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp45 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp46 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp47 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp48 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp49 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp50 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp51 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp52 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp53 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp54 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp55 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp56 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp57 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp58 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp59 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp60 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp61 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp62 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp63 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp64 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp65 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp66 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp67 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp68 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp69 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp70 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp71 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp72 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp73 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp74 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp75 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp76 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp77 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp78 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp79 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp80 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp81 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp82 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp83 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp84 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp85 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp86 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp87 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp88 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp89 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp90 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp91 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp92 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp93 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp94 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp95 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp96 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp97 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp98 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp99 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp100 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp101 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp102 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp103 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp104 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp105 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp106 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp107 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAp108 ap outp cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
* --- half n: O = outn, A = an ---
XMT1n outn pm vdd vdd sg13_lv_pmos W=3u L=10u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ top source, 1st unit of 2*I_F
XMT2n outn pm vdd vdd sg13_lv_pmos W=3u L=10u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ top source, 2nd unit
XM1n  an inn outn outn sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ follower unit, own n-well tied to its source
XMSn  an nbias vss vss sg13_lv_nmos W=2u L=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit sink of I_F at A
XM2na outn an m2n1 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2: 8 short segments in series (see header)
XM2nb m2n1 an m2n2 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2nc m2n2 an m2n3 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2nd m2n3 an m2n4 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2ne m2n4 an m2n5 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2nf m2n5 an m2n6 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2ng m2n6 an m2n7 vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XM2nh m2n7 an vss vss sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ M2 segment: short L carries the halo V_T (header)
XCAn1 an outn cap_cmim w=10u l=10u  $ Ca: 108 units
XCAn2 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn3 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn4 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn5 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn6 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn7 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn8 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn9 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn10 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn11 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn12 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn13 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn14 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn15 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn16 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn17 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn18 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn19 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn20 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn21 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn22 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn23 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn24 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn25 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn26 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn27 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn28 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn29 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn30 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn31 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn32 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn33 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn34 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn35 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn36 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn37 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn38 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn39 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn40 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn41 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn42 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn43 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn44 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn45 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn46 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn47 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn48 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn49 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn50 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn51 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn52 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn53 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn54 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn55 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn56 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn57 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn58 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn59 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn60 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn61 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn62 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn63 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn64 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn65 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn66 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn67 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn68 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn69 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn70 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn71 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn72 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn73 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn74 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn75 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn76 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn77 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn78 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn79 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn80 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn81 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn82 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn83 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn84 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn85 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn86 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn87 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn88 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn89 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn90 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn91 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn92 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn93 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn94 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn95 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn96 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn97 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn98 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn99 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn100 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn101 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn102 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn103 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn104 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn105 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn106 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn107 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
XCAn108 an outn cap_cmim w=10u l=10u  $ Ca unit: 10u x 10u MIM, the one unit; 108 units (16.37 pF): Ca = gm1/(w0*Q)
* --- Cb, differential part: counts twice per side ---
XCD1 outp outn cap_cmim w=10u l=10u  $ Cd: 22 units
XCD2 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD3 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD4 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD5 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD6 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD7 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD8 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD9 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD10 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD11 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD12 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD13 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD14 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD15 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD16 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD17 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD18 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD19 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD20 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD21 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
XCD22 outp outn cap_cmim w=10u l=10u  $ Cd unit: 10u x 10u MIM, the one unit; 22 units, counted twice in Cb
* --- neutralisation of the follower's gate feedthrough (design review R14): per side a dummy of
* M1 (the same 8u x 2u finger, own n-well) with its gate on the OTHER input and its source, drain
* and well on THIS side's output, so that it injects into O the opposite of what M1's gate
* capacitance carries from this side's input ---
XMNp  outp inn outp outp sg13_lv_pmos W=24u L=2u ng=3 ad=8.16p as=8.16p pd=16.68u ps=16.68u  $ neutraliser of side p: 3 of M1's 4 fingers (size from the bench, header)
XMNn  outn inp outn outn sg13_lv_pmos W=24u L=2u ng=3 ad=8.16p as=8.16p pd=16.68u ps=16.68u  $ neutraliser of side n: 3 of M1's 4 fingers (size from the bench, header)
.ends sf_biquad
