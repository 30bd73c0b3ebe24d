* cs_dac7: 7-bit current-steering DAC for the follower bias I_F, output into the nbias diode
*
* I_F = I_u*(N0 + code + 0.5*half), N0 = 56. Current steering (first reference, section 3: a
* 7-bit current-steering DAC), here with PMOS unit sources steered by PMOS switch pairs either
* into the nbias diode or to vss: every unit's drain sees nearly the same voltage whatever the
* code, and the shared gate node pr gets no switching kick (a switched-off unit runs into vss).
* Why PMOS units: at I_u ~ 2 nA this kit's NMOS unit (W=2u L=8u) sits at V_GS = 60 mV (tt) and
* 14 mV (fast, 70 C), below 4 U_T, so its current would follow its V_DS; the PMOS unit W=1u L=8u
* sits at V_SG ~ 0.25 V, and PMOS matches better (A_VT 2.2 mV*um against 3.9).
*
* Chain: nref (bias: ibias into 2 self-cascoded NMOS fingers 1u x 32u) -> XMcp/XMcpc, three such
* fingers: 1.5*ibias -> PMOS reference diode XMpr (75 fingers 0.78u x 8u) -> unit sources W=1u
* L=8u (fingers). I_u = 1.5*ibias/75 x (1u/0.78u) = 2.56 nA at tt (dac bench: LSB 2.54 nA, code
* 48 272 nA, I_F/ibias 2.72).
* Why 1.5*ibias in the reference: pr carries the gates of ~260 unit fingers (~8 pF) and is held
* at vss with en low; the reference diode pulls it up with its full strong-inversion current, and
* its last approach goes as C_pr/gm_pr: at ibias/2 (a first cut) nbias settled ~40 us after en,
* too late for the replica start-up row (40 us); 2*ibias (the previous cut) cost 0.05 uA more
* than 1.5*ibias, which the wider span's units now take (replica start-up at slow: 30 us).
* THE ONE SIZE that sets I_F/ibias: XMpr's finger width (now 0.78 um; w = 75 x finger width,
* ng=75): I_F/ibias is inversely proportional to it, 1.3 % per 10 nm of finger width.
*
* Span (design review R15): the search found code 123..126 of 127 at the hot, 80 nA, wcs end
* (126 with sf MOS at 1.14 V) and 12 at the cold, 120 nA, bcs end with fs MOS (N0 = 66, I_u 2.1 nA),
* while sigma of the code was 2.5 % of I_F (`mirrors`, tt, 20 samples: I_F at a fixed code from
* the DAC and bias 2.84 %, of which the pin's diode against the DAC's copy 2.77 %). With the
* diode and copy sized for matching (below) the code's sigma is 1.24 % (the same run after), and
* the comparator's 0.48 % (`offset` at 0.60 V, before design review R26; 0.29 % at the replica's
* level now) adds in quadrature: 1.33 %, kept as the sizing's bound. The needed I_F runs from
* 0.64 to 1.53 of code 48's current (N0 = 56 cut); N0 = 56 units and I_u x 1.19 (2.13 -> 2.54
* nA, dac bench) put those two ends (the cal runs at fs/0 C/1.32 V/bcs/120 nA and sf/70 C/1.14 V/
* wcs/80 nA gave codes 10 and 110 at I_u 2.48 nA) about 9 sigma inside 0..127 (codes ~8 and ~106),
* with room for crossings beyond them. DAC supply at tt, code 48: 1.5*ibias + 183.5*I_u =
* 0.62 uA (dac bench; 0.62 before). The LSB is 1/(N0 + code) of I_F: 1.5 % at code 8, 0.61 %
* at code 106 (+-0.5 LSB after the half-unit cell: within +-0.8 % of the cut-off).
* `make crossings` (18 cal points incl. the sf/fs skew crossings, commit 9dfa463, the comparator
* with its current-limiting tail, drawn core extracted): codes 6..104, each at least 5.5 sigma
* from code 0 and 10.7 sigma from code 127 (sigma from `mirrors` at each point's code and
* `offset`, 0.29 % at the replica's level); `make hot-seeds` at the hot end: codes 100..110 over
* 8 seeds.
*
* Matching: unit W*L = 8 um^2, sigma(V_T) = 2.2/sqrt(8) = 0.78 mV, sigma(I_u)/I_u =
* 0.78 mV/(n*U_T = 34 mV) = 2.3 %; the worst step (63 -> 64) compares 64 units with 63:
* sigma(DNL) = sqrt(127) x 2.3 % = 0.26 LSB. Kit mismatch (mos_tt_mismatch), 8 fixed seeds:
* worst |DNL| over 128 codes 0.18..0.57 LSB (N0 = 66 cut; the steps do not depend on N0).
* Cells are repeated fingers of the unit (ng), and each cell's switches are the same number of
* unit switch fingers, so all units run at the same current density and drain voltage
* (systematic DNL 0.015 LSB).
* Half-unit cell (half): two units in series (one unit of double length), half the current. Its
* control is the logic's `half` output (high after done, low during a track-mode update, so that
* the update's trials compare at code + 1 and code exactly as the search did, design review R20).
*
* en low: the header XMhd opens (every unit and the reference off) and XMpd holds pr at vss,
* XMnoff pulls nbias to vss, the always-on block's switch opens; nref is already at vss (bias). Static CMOS inverters make the bits' complements.
* Supply at tt, code 48: 1.5*ibias (copy) + 183.5*I_u (units, steered or dumped) = 0.62 uA.
* Junction areas: ad=as=W*0.34u, pd=ps=2*(W/ng+0.34u).
.subckt cs_dac7 vdd vss nref en code6 code5 code4 code3 code2 code1 code0 half nbias
* inverters (static): enb, complements. NMOS W/L 0.15 (this kit's lv NMOS leaks nA at V_GS = 0
* at ff/70 C) and small W*L (its gate tunnels several nA/um^2 at vdd at ff/70 C)
XMi_enb_n enb en vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15 (off-leak), small W*L (gate tunnels)
XMi_enb_p enb en vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static complement only: small device
XMi_cb0_n cb0 code0 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15 (off-leak), small W*L (gate tunnels)
XMi_cb0_p cb0 code0 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static complement only: small device
XMi_cb1_n cb1 code1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15 (off-leak), small W*L (gate tunnels)
XMi_cb1_p cb1 code1 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static complement only: small device
XMi_cb2_n cb2 code2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15 (off-leak), small W*L (gate tunnels)
XMi_cb2_p cb2 code2 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static complement only: small device
XMi_cb3_n cb3 code3 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15 (off-leak), small W*L (gate tunnels)
XMi_cb3_p cb3 code3 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static complement only: small device
XMi_cb4_n cb4 code4 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15 (off-leak), small W*L (gate tunnels)
XMi_cb4_p cb4 code4 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static complement only: small device
XMi_cb5_n cb5 code5 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15 (off-leak), small W*L (gate tunnels)
XMi_cb5_p cb5 code5 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static complement only: small device
XMi_cb6_n cb6 code6 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15 (off-leak), small W*L (gate tunnels)
XMi_cb6_p cb6 code6 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static complement only: small device
XMi_halfb_n halfb half vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15 (off-leak), small W*L (gate tunnels)
XMi_halfb_p halfb half vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static complement only: small device
* NMOS copy of nref: three fingers of bias's two-finger self-cascoded diode -> 1.5*ibias. The top
* device (W/L 10) shields the bottom one, whose V_DS stays as in the diode: without it the
* copy's V_DS (0.9 V against the diode's 0.21 V) gave +27 % at tt, -1.9/+2.8 % over corners.
* The bottom finger 1u x 32u (R15; was 1u x 8u): the pin's diode against this copy was 2.77 % of
* I_F's sigma (mirrors, tt, 20 samples); four times the area and a quarter of the W/L (moderate
* inversion: lower gm/I) gave 1.06 % in the same run
XMcp y_cp nref vss vss sg13_lv_nmos w=3u l=32u ng=3 ad=1.02p as=1.02p pd=2.68u ps=2.68u  $ 3 fingers of the diode's 1u x 32u finger: 1.5*ibias; 96 um^2 for matching
XMcpc pr nref y_cp vss sg13_lv_nmos w=30u l=1u ng=3 ad=10.2p as=10.2p pd=20.68u ps=20.68u  $ 3 fingers W/L 10, as the diode's top: the bottom's V_DS as in the diode
* PMOS reference diode: 75 fingers of the unit's length; THE size that sets I_F/ibias (finger width)
XMpr pr pr vdu vdd sg13_lv_pmos w=58.5u l=8u ng=75 ad=19.89p as=19.89p pd=2.24u ps=2.24u  $ 75 fingers: width 0.78u sets I_F/ibias (I_u 2.55 nA at tt), 1.3 %/10 nm
* en low: the header opens (every unit and the reference off) and pr is held at vss, so at en's
* rise pr starts below its operating point, where the reference diode pulls it up with its full
* strong-inversion current (the replica start-up row: from vdd it slewed on 2*ibias alone)
XMhd vdu enb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ header of the whole array: ~1 uA at a few mV, shared by reference and units (no ratio error)
XMpd pr enb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pr to vss with en low; W/L 0.15: off-leakage out of the 1.5*ibias reference at 70 C
* always-on block: N0 = 56 unit fingers, one switch finger per unit (open when en is low)
XMu_n0 z_n0 pr vdu vdd sg13_lv_pmos w=56u l=8u ng=56 ad=19.04p as=19.04p pd=2.68u ps=2.68u  $ N0 = 56 units 1u x 8u (R15: span 0.55..1.73 of code 48)
XMo_n0 nbias enb z_n0 vdd sg13_lv_pmos w=56u l=0.5u ng=56 ad=19.04p as=19.04p pd=2.68u ps=2.68u  $ one 1u x 0.5u switch finger per unit
* binary cells: 2^b unit fingers; out switch (gate = complement) and dump switch (gate = bit),
* each 2^b unit switch fingers W=1u L=0.5u, so the current density and V_SD match in every cell
XMu_b6 z_b6 pr vdu vdd sg13_lv_pmos w=64u l=8u ng=64 ad=21.76p as=21.76p pd=2.68u ps=2.68u  $ bit 6: 64 units 1u x 8u, binary weight
XMo_b6 nbias cb6 z_b6 vdd sg13_lv_pmos w=64u l=0.5u ng=64 ad=21.76p as=21.76p pd=2.68u ps=2.68u  $ out: 64 switch fingers, one per unit
XMd_b6 vss code6 z_b6 vdd sg13_lv_pmos w=64u l=0.5u ng=64 ad=21.76p as=21.76p pd=2.68u ps=2.68u  $ dump = out switch: same drain V at any code
XMu_b5 z_b5 pr vdu vdd sg13_lv_pmos w=32u l=8u ng=32 ad=10.88p as=10.88p pd=2.68u ps=2.68u  $ bit 5: 32 units 1u x 8u, binary weight
XMo_b5 nbias cb5 z_b5 vdd sg13_lv_pmos w=32u l=0.5u ng=32 ad=10.88p as=10.88p pd=2.68u ps=2.68u  $ out: 32 switch fingers, one per unit
XMd_b5 vss code5 z_b5 vdd sg13_lv_pmos w=32u l=0.5u ng=32 ad=10.88p as=10.88p pd=2.68u ps=2.68u  $ dump = out switch: same drain V at any code
XMu_b4 z_b4 pr vdu vdd sg13_lv_pmos w=16u l=8u ng=16 ad=5.44p as=5.44p pd=2.68u ps=2.68u  $ bit 4: 16 units 1u x 8u, binary weight
XMo_b4 nbias cb4 z_b4 vdd sg13_lv_pmos w=16u l=0.5u ng=16 ad=5.44p as=5.44p pd=2.68u ps=2.68u  $ out: 16 switch fingers, one per unit
XMd_b4 vss code4 z_b4 vdd sg13_lv_pmos w=16u l=0.5u ng=16 ad=5.44p as=5.44p pd=2.68u ps=2.68u  $ dump = out switch: same drain V at any code
XMu_b3 z_b3 pr vdu vdd sg13_lv_pmos w=8u l=8u ng=8 ad=2.72p as=2.72p pd=2.68u ps=2.68u  $ bit 3: 8 units 1u x 8u, binary weight
XMo_b3 nbias cb3 z_b3 vdd sg13_lv_pmos w=8u l=0.5u ng=8 ad=2.72p as=2.72p pd=2.68u ps=2.68u  $ out: 8 switch fingers, one per unit
XMd_b3 vss code3 z_b3 vdd sg13_lv_pmos w=8u l=0.5u ng=8 ad=2.72p as=2.72p pd=2.68u ps=2.68u  $ dump = out switch: same drain V at any code
XMu_b2 z_b2 pr vdu vdd sg13_lv_pmos w=4u l=8u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ bit 2: 4 units 1u x 8u, binary weight
XMo_b2 nbias cb2 z_b2 vdd sg13_lv_pmos w=4u l=0.5u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ out: 4 switch fingers, one per unit
XMd_b2 vss code2 z_b2 vdd sg13_lv_pmos w=4u l=0.5u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u  $ dump = out switch: same drain V at any code
XMu_b1 z_b1 pr vdu vdd sg13_lv_pmos w=2u l=8u ng=2 ad=0.68p as=0.68p pd=2.68u ps=2.68u  $ bit 1: 2 units 1u x 8u, binary weight
XMo_b1 nbias cb1 z_b1 vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.68p as=0.68p pd=2.68u ps=2.68u  $ out: 2 switch fingers, one per unit
XMd_b1 vss code1 z_b1 vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.68p as=0.68p pd=2.68u ps=2.68u  $ dump = out switch: same drain V at any code
XMu_b0 z_b0 pr vdu vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ bit 0: 1 unit 1u x 8u, binary weight
XMo_b0 nbias cb0 z_b0 vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ out: one 1u x 0.5u switch finger
XMd_b0 vss code0 z_b0 vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ dump = out switch: same drain V at any code
* half-unit cell: two units in series (a unit of double length), steered by half
XMu_h1 z_h1 pr vdu vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ half unit: 2 units in series, half current
XMu_h2 z_h pr z_h1 vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ half unit: 2 units in series, half current
XMo_h nbias halfb z_h vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ one 1u x 0.5u switch finger, as every cell
XMd_h vss half z_h vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ one 1u x 0.5u switch finger, as every cell
* the nbias diode: ONE unit sink (project interface: every block mirrors it 1:1); W=2u L=16u,
* the W/L of the first cut's 1u x 8u at four times the area, as every unit sink (design review R12)
XMnb nbias nbias vss vss sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ first cut W/L at 4x area (design review R12)
* en low: nbias to vss (all followers off); W/L 0.15: its off-leakage would steal from I_F,
* small W*L: its gate tunnels when on (gate at vdd)
XMnoff nbias enb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15: no off-leak from I_F; small W*L
* estimated wire loads: pr spans the unit array, nbias runs to every block
Cw_pr pr vss 10f  $ estimated: pr spans the unit array
Cw_nbias nbias vss 10f  $ estimated: nbias runs to every block
.ends cs_dac7
