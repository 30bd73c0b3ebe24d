* sc_ref: switched-capacitor reference resistor for the calibration (thetasf)
* Ports: vdd vss clk en_cal nbias vref vx
*
* R_sc = 1/(f_clk*C_sc) between vx and vref, f_clk = 1 MHz. A PMOS copy of I_F flows into vx,
* through the SC resistor into vref (bias's rppd takes it: vref moves, which cancels).
* C_sc (flying): 12 units of cap_cmim 10u x 10u (151.6 fF each at tt) and a 10u x 11.2u trim, 1.99 pF, bottom plate
* (MINUS) on vref, top plate ns switched:
*   phi1 (clk low):  ns to vx  -> C_sc charges to vx - vref;
*   phi2 (clk high): ns to vref -> C_sc is shorted; its charge stays inside (vref does not jump).
* The charge per clock is C_sc*(vx - vref) taken at the end of phi1, i.e. at the rising clk edge,
* where the strobe samples: there v(vx) - v(vref) = I_F*R_sc exactly in steady state, whatever
* vref's own ripple. (First cut: bottom plate on vss, charge dumped into vref at phi2: vref's
* decay through its rppd added ~40 % to R_sc and moved the balance to 174 nA; docs/failures.md.)
* Centring (design review R3): benches/replica.sp measures G = gm*R_sc at balance with one filter
* follower; at tt G = 3.60 (0.866*ln 64: inversion level ~3 %, and the PMOS copies of I_F in
* sf_replica and sc_ref run ~11 % above the bench diode's current, their unit sinks seeing
* V_DS ~ 0.6 V against the diode's 0.29 V). C_sc = gm_f0/(f_clk*G), gm_f0 the filter follower's
* gm at the I_F giving 100 kHz (248 nA, sf_biquad), gave 2.07 pF (13 units and a 10u x 6.8u trim).
* The whole-circuit cal run at tt then settled at code 56 and 104.35 kHz (schematic): the
* calibrated cut-off scales with C_sc (gm = G*f_clk*C_sc), so C_sc is centred there: 13 units,
* -5 %. With vref lowered in bias (297 kOhm) the cal runs read 102.0 (tt), 102.8
* (slow) and 102.4 kHz (fast): the 13th unit is a 10u x 7u trim (-2.3 %). With it the replica
* bench reads G = 3.65 (tt), 3.74 (slow), 3.57 (fast). With the core drawn (sf_biquad and
* sf_replica extracted), the same C_sc (1.926 pF measured) calibrated to 97.74 kHz at tt (code
* 50; the schematic 100.73 kHz, code 51): the drawn outputs and A carry more capacitance (the
* MIM bottom plates to the substrate, the plates' coupling), which C_sc does not see. C_sc is
* centred on that run: x 1.023, so the trim becomes a whole 13th unit (+45 fF).
* The neutralised biquad (design review R14: a cross-coupled dummy of the follower per side, Cb
* re-centred) raised the calibrated cut-off by about 2.4 % at every corner with C_sc unchanged
* (101.59 / 103.32 / 102.47 kHz at tt / slow / fast, `cal`, sf_biquad extracted, branch
* wt-stopband at 9b88e86): C_sc x 1/1.024, so the 13th unit is a 10u x 6.9u trim again (104 fF;
* 1.5 fF/um^2 and 0.04 fF/um of edge). With it: 100.05 / 101.19 / 100.16 kHz (`cal`, the
* merged design with the R15 DAC, codes 41 / 63 / 31).
* The comparator with a current-limiting tail (strongarm's header) kicks the replica's outputs at
* the strobe a quarter as hard as the wide switch did, and that kick, which grew towards fast, had
* been part of the balance: with C_sc unchanged the loop calibrated to 96.33 / 99.72 / 93.77 kHz
* (codes 37 / 61 / 25; `cal`, sf_biquad and sf_replica extracted, design runs), the spread of G
* over the corners (r3_g_spread) no longer offset by it. C_sc x 1.034, centred between slow and
* fast: the trim 10u x 11.2u (170 fF), 13.12 units in all; 100.13 / 102.81 / 97.01 kHz (codes
* 41 / 65 / 28; design runs).
* Non-overlap generator: NAND(clk, en_cal), a four-inverter delay (~80 ns at tt) and
* cross-coupled NORs whose feedback runs through slow (long-L) inverter pairs. Each delayed clk
* edge opens the conducting switch at once and closes the other one D ~ 40 ns later (tt), so no
* charge moves while the strobed comparator decides (it is strobed a few ns after the rising
* clk edge).
* Hold capacitor: 40 units (~6.1 pF) from vx to vref (not to vss), so vx follows vref's slow
* level changes (I_F steps move vref by dI_F*R_vref) and only vx - vref settles through R_sc:
* it settles by (C_vx + C_gK)/(C_vx + C_gK + C_sc) per clock, tau ~ 4.5 clocks; a 1/8 step of
* I_F is within 0.1 LSB at the strobe phase after 19 clocks (benches/replica.sp, settle_us).
* Decoupling on vref: 48 units (~7.3 pF) to vss.
* MIM: 101 units, ~0.010 mm^2.
* en_cal low: clock blocked (phi1 = 1, phi2 = 0), the I_F copy cut, vx pulled to vss: 0 current.
.subckt sc_ref vdd vss clk en_cal nbias vref vx
* --- enable inverter
XPI enb en_cal vdd vdd sg13_lv_pmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ enable inverter: logic size, minimum L
XNI enb en_cal vss vss sg13_lv_nmos W=0.3u L=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ enable inverter: logic size, minimum L
* --- NAND(clk, en_cal) -> cb ; c = not cb (logic sizes)
XPA1 cb0 clk vdd vdd sg13_lv_pmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ NAND(clk, en_cal) pull-up: logic size
XPA2 cb0 en_cal vdd vdd sg13_lv_pmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ NAND(clk, en_cal) pull-up: logic size
XNA1 cb0 clk na vss sg13_lv_nmos W=0.6u L=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ NAND pull-down, 2 in series: 2x the inverter's 0.3u
* --- switching delay: four long-L inverters (L = 10u, ~40 ns a pair at tt) after the gate, so
* both switch events come ~80 ns after each clk edge (>= 30 ns at fast/70 C): the comparator,
* strobed by the logic a few ns after the rising clk edge, decides on the end-of-phi1 state
* before any charge moves. Behind the en_cal gate: no toggling (and no crowbar current) after
* calibration.
XPW1 w1 cb0 vdd vdd sg13_lv_pmos W=0.3u L=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ delay inverter: L=10u on purpose, ~40 ns a pair at tt
XNW1 w1 cb0 vss vss sg13_lv_nmos W=0.15u L=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ delay inverter: L=10u on purpose, ~40 ns a pair at tt
XPW2 w2 w1 vdd vdd sg13_lv_pmos W=0.3u L=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ delay inverter: L=10u on purpose, ~40 ns a pair at tt
XNW2 w2 w1 vss vss sg13_lv_nmos W=0.15u L=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ delay inverter: L=10u on purpose, ~40 ns a pair at tt
XPW3 w3 w2 vdd vdd sg13_lv_pmos W=0.3u L=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ delay inverter: L=10u on purpose, ~40 ns a pair at tt
XNW3 w3 w2 vss vss sg13_lv_nmos W=0.15u L=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ delay inverter: L=10u on purpose, ~40 ns a pair at tt
XPW4 cb w3 vdd vdd sg13_lv_pmos W=0.3u L=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ delay inverter: L=10u on purpose, ~40 ns a pair at tt
XNW4 cb w3 vss vss sg13_lv_nmos W=0.15u L=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ delay inverter: L=10u on purpose, ~40 ns a pair at tt
XNA2 na en_cal vss vss sg13_lv_nmos W=0.6u L=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ NAND pull-down, 2 in series: 2x the inverter's 0.3u
XPC c cb vdd vdd sg13_lv_pmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ c = not cb: logic size, minimum L
XNC c cb vss vss sg13_lv_nmos W=0.3u L=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ c = not cb: logic size, minimum L
* --- phi1 = NOR(c, d2): on while clk is low: series PMOS, parallel NMOS
XPN11 n1 c vdd vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ NOR pull-up, 2 in series: 2x the logic PMOS's 0.5u
XPN12 phi1 d2 n1 vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ NOR pull-up, 2 in series: 2x the logic PMOS's 0.5u
XNN11 phi1 c vss vss sg13_lv_nmos W=0.3u L=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ NOR pull-down, in parallel: logic size, minimum L
XNN12 phi1 d2 vss vss sg13_lv_nmos W=0.3u L=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ NOR pull-down, in parallel: logic size, minimum L
* --- phi2 = NOR(cb, d1): on while clk is high
XPN21 n2 cb vdd vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ NOR pull-up, 2 in series: 2x the logic PMOS's 0.5u
XPN22 phi2 d1 n2 vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ NOR pull-up, 2 in series: 2x the logic PMOS's 0.5u
XNN21 phi2 cb vss vss sg13_lv_nmos W=0.3u L=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ NOR pull-down, in parallel: logic size, minimum L
XNN22 phi2 d1 vss vss sg13_lv_nmos W=0.3u L=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ NOR pull-down, in parallel: logic size, minimum L
* --- dead-time delays d1 = delay(phi1), d2 = delay(phi2): two long-L inverters each
* (L = 10u: ~1 uA of drive into ~50 fF of gate: D ~ 40 ns at tt)
XPD11 e1 phi1 vdd vdd sg13_lv_pmos W=0.3u L=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ dead-time inverter: L=10u gives D ~ 40 ns at tt
XND11 e1 phi1 vss vss sg13_lv_nmos W=0.15u L=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ dead-time inverter: L=10u gives D ~ 40 ns at tt
XPD12 d1 e1 vdd vdd sg13_lv_pmos W=0.3u L=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ dead-time inverter: L=10u gives D ~ 40 ns at tt
XND12 d1 e1 vss vss sg13_lv_nmos W=0.15u L=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ dead-time inverter: L=10u gives D ~ 40 ns at tt
XPD21 e2 phi2 vdd vdd sg13_lv_pmos W=0.3u L=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ dead-time inverter: L=10u gives D ~ 40 ns at tt
XND21 e2 phi2 vss vss sg13_lv_nmos W=0.15u L=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ dead-time inverter: L=10u gives D ~ 40 ns at tt
XPD22 d2 e2 vdd vdd sg13_lv_pmos W=0.3u L=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ dead-time inverter: L=10u gives D ~ 40 ns at tt
XND22 d2 e2 vss vss sg13_lv_nmos W=0.15u L=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ dead-time inverter: L=10u gives D ~ 40 ns at tt
* --- switches: NMOS at 0.3..0.5 V with the gate at vdd, Ron of a few kOhm: tau ~ 10 ns against
* ~400 ns of each phase; minimum L, W=0.5u keeps injected charge ~0.1 % of C_sc*(vx - vref)
XS1 vx phi1 ns vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ phi1 switch: tau ~ 10 ns; W=0.5u, min L: ~0.1 % injection
XS2 ns phi2 vref vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ phi2 switch: as XS1 (tau ~ 10 ns, ~0.1 % injection)
* --- C_sc: 13 equal units (flying: bottom plates on vref)
XCSC ns vref sc_ref_csc  $ C_sc (below): one subcircuit, so that benches/replica.sp measures this very capacitor
* --- hold capacitor from vx to vref (40 units)
XCVX1 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX2 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX3 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX4 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX5 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX6 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX7 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX8 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX9 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX10 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX11 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX12 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX13 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX14 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX15 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX16 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX17 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX18 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX19 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX20 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX21 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX22 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX23 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX24 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX25 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX26 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX27 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX28 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX29 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX30 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX31 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX32 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX33 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX34 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX35 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX36 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX37 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX38 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX39 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
XCVX40 vx vref cap_cmim w=10u l=10u  $ hold cap unit: 10u x 10u MIM, the one unit; 40 units set tau ~ 4.5 clocks (header)
* --- decoupling on vref (48 units)
XCVR1 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR2 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR3 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR4 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR5 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR6 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR7 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR8 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR9 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR10 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR11 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR12 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR13 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR14 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR15 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR16 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR17 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR18 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR19 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR20 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR21 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR22 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR23 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR24 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR25 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR26 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR27 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR28 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR29 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR30 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR31 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR32 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR33 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR34 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR35 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR36 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR37 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR38 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR39 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR40 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR41 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR42 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR43 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR44 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR45 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR46 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR47 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
XCVR48 vref vss cap_cmim w=10u l=10u  $ vref decoupling unit: 10u x 10u MIM, the one unit; 48 units, ~7.3 pF
* --- PMOS copy of I_F into vx: four unit sinks into a four-unit PMOS diode, one PMOS unit out.
* The calibrated cut-off goes as the filter's I_F over this copy, so its mismatch enters 1:1:
* four sinks (W=2u L=16u, sigma(V_T) 0.69 mV each) average to 0.34 mV, and the output unit
* (W=2u L=10u, ~0.4 % sigma) sees the mean of four diode units (benches/mirrors.sp ranked this
* copy first among the mirrors with two sinks: 1.3 % of cut-off sigma). Costs 2*I_F more, only
* while calibrating. V_SD ~ 0.6 V at vx ~ 0.5 V.
XNS1 ds1 nbias vss vss sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit sink: sigma(V_T) 0.69 mV; four average to 0.34 mV
XNS2 ds2 nbias vss vss sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit sink: sigma(V_T) 0.69 mV; four average to 0.34 mV
XNS3 ds3 nbias vss vss sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit sink: sigma(V_T) 0.69 mV; four average to 0.34 mV
XNS4 ds4 nbias vss vss sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit sink: sigma(V_T) 0.69 mV; four average to 0.34 mV
* enable switches in the sinks' drains: small Ron against the sinks' ~0.3 V headroom
XNE1 pg en_cal ds1 vss sg13_lv_nmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ enable switch: small Ron vs the sinks' ~0.3 V headroom
XNE2 pg en_cal ds2 vss sg13_lv_nmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ enable switch: small Ron vs the sinks' ~0.3 V headroom
XNE3 pg en_cal ds3 vss sg13_lv_nmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ enable switch: small Ron vs the sinks' ~0.3 V headroom
XNE4 pg en_cal ds4 vss sg13_lv_nmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ enable switch: small Ron vs the sinks' ~0.3 V headroom
* PMOS diode, four units (W=2u L=10u, the replica's mirror unit)
XPD1 pg pg vdd vdd sg13_lv_pmos W=2u L=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ diode unit: the replica's mirror unit, one per sink
XPD2 pg pg vdd vdd sg13_lv_pmos W=2u L=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ diode unit: the replica's mirror unit, one per sink
XPD3 pg pg vdd vdd sg13_lv_pmos W=2u L=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ diode unit: the replica's mirror unit, one per sink
XPD4 pg pg vdd vdd sg13_lv_pmos W=2u L=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ diode unit: the replica's mirror unit, one per sink
XPU pg en_cal vdd vdd sg13_lv_pmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ pulls pg to vdd with en_cal low: logic size, minimum L
XPO vx pg vdd vdd sg13_lv_pmos W=2u L=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ output unit (~0.4 % sigma): the copy of I_F into vx
* --- vx to vss with en_cal low
XNPX vx enb vss vss sg13_lv_nmos W=0.3u L=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pulls vx to vss with en_cal low: logic size, minimum L
Cw_ns ns vss 5f  $ estimated wire load (C_sc top plate)
Cw_phi phi1 vss 2f  $ estimated wire load
Cw_phi2 phi2 vss 2f  $ estimated wire load
.ends sc_ref

* C_sc, the flying capacitor of the SC resistor: 12 units of cap_cmim 10u x 10u and a 10u x 11.2u
* trim (the count and the trim centre the calibrated cut-off, see the header). benches/replica.sp measures
* it by instantiating this subcircuit (design review R9).
.subckt sc_ref_csc ns vref
XCSC1 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC2 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC3 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC4 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC5 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC6 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC7 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC8 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC9 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC10 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC11 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC12 ns vref cap_cmim w=10u l=10u  $ C_sc unit: 10u x 10u MIM, the one unit; 12 units and a trim centre the calibrated cut-off
XCSC13 ns vref cap_cmim w=10u l=11.2u  $ C_sc trim: 10u x 11.2u (170 fF), 13.12 units in all, centred on the whole loop with the current-limited comparator (header)
.ends sc_ref_csc
