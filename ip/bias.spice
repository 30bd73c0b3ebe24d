* bias: ibias diode (the pin is the reference that cs_dac7 mirrors), power-down of the IP, and the vref branch for calibration
*
* ibias (100 nA tt, 80/120 nA slow/fast) is pushed into the pin by the chip's PMOS mirror and
* flows into the NMOS diode XMd/XMdc, whose gate and drain are the pin itself: the port ibias is
* the reference that cs_dac7 mirrors (its nref port; 0.27 V tt, 0.30 slow, 0.22 fast: bias_op).
* The diode is self-cascoded: bottom W=1u L=32u and top W=10u L=1u per finger, common gate. cs_dac7
* copies three fingers of its two (1.5*ibias). The top device holds the bottom one's V_DS in the
* diode and in every copy: a plain copy at V_DS 0.9 V against the diode's 0.21 V read +27 % (this
* kit's lv NMOS has strong DIBL even at L=8u) and moved -1.9/+2.8 % over corners (1u x 8u cut).
* Matching (design review R15): with 1u x 8u fingers the diode against the DAC's copy was 2.77 %
* of I_F's sigma (`mirrors`, tt, 20 fixed seeds), the largest term of the DAC's range; 1u x 32u
* (four times the area, a quarter of the W/L: moderate inversion, lower gm/I) gives 1.06 % in the
* same run. The pin is 45 mV higher for it (0.22 -> 0.27 V at tt) and carries ~190 um^2 of gate:
* it settles ~2.3 us after en (fs, 0 C, 120 nA) against 0.8 us before; replica start-up at slow
* 30 us (row 40 us).
*
* en low: XMoff shorts ibias to vss (the pin's current then flows there), so every mirror of
* ibias in the IP stops. en_cal low: the vref branch's NMOS copy is opened (XMcs) and its PMOS
* gate pulled to vdd (XMpu), so the branch draws 0 and the rppd pulls vref to vss.
* vref (en_cal high): one-finger copy (ibias/2) into a PMOS diode, mirrored 1:8 = 4*ibias into
* 6 x 49.5 kOhm rppd = 297 kOhm: 0.10 V at tt with nothing returned, ~0.19 V with the ~I_F
* that sc_ref returns into it (bias_op: 0.191 V tt, 0.179 slow, 0.196 fast).
* The branch's switch and the pin (design review R16): as en_cal closes XMcs, the copy's drain c1
* swings from vss to ~0.9 V, and the top device's gate-drain capacitance (gate = the pin) kicked
* the pin +22 mV (W=10u top: about 1.9x every copy of ibias for ~1 us, and the `cal` run at fs,
* 0 C, 1.32 V, bcs, 120 nA stopped there with "timestep too small", node ibias). The top device is
* 3u x 1u (its W/L 3 is still far above the bottom's 1/32): a third of the overlap; vref moves
* -2 % (tt) for it, and vref is only a level. A first cut of 495 kOhm put vref
* at 0.33 V with I_F returned, and the replica's outputs (vref + V_SG) at 0.71 V at the slow
* corner, where the PMOS-input comparator (V_SG = 1.14 - 0.71 V) no longer decided.
* Supply (benches/bias_op.sp, tt): en_cal high 0.45 uA; en high, en_cal low 0.2 nA (3 nA fast,
* leakage); en low 0.7 nA (7 nA fast: gate tunnelling of XMoff and the inverter, leakage).
*
* Noise of the kit's rppd (checked once, kit-notes): one 0.5u x 96u rppd alone, driven by an ac
* current source, gives 28.5 nV/rtHz at its node in .noise at tt, against sqrt(4kTR) = 28.6 nV/rtHz
* for 49.5 kOhm: the r3_cmc rppd model makes thermal noise; vref's 297 kOhm makes ~70 nV/rtHz.
*
* Junction areas: ad=as=W*0.34u, pd=ps=2*(W/ng+0.34u).
.subckt bias vdd vss ibias en en_cal vref
* en inverter (enb drives the ibias pull-down); long L: this kit's lv NMOS leaks nA at V_GS = 0 at
* ff/70 C when short
XMi1 enb en vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ L=4u: a short lv NMOS leaks nA at V_GS = 0 (ff/70 C)
XMi2 enb en vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ drives only the small gate of XMoff
* ibias diode, self-cascoded: 2 fingers of the DAC's copy device (bottom W=1u L=32u, top W=10u
* L=1u, common gate = the pin), 50 nA each. The top device (W/L 10) holds the bottom's V_DS
* here and in every copy, so a copy's drain voltage barely moves its current
XMd xd ibias vss vss sg13_lv_nmos w=2u l=32u ng=2 ad=0.68p as=0.68p pd=2.68u ps=2.68u  $ bottom: 2 fingers 1u x 32u, 50 nA each; 64 um^2 for matching (R15)
XMdc ibias ibias xd vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=20.68u ps=20.68u  $ top: 2 fingers W/L 10, bottom V_DS ~0.1 V
* power-down: en low shorts the pin (ibias) to vss. Small W*L: with en low its gate (at vdd) tunnels several
* nA/um^2 at ff/70 C (13 nA idle at fast with 0.5u x 4u); W/L 0.15 keeps its off-leakage out of ibias at 70 C
XMoff ibias enb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ W/L 0.15: off-leak out of ibias; small W*L: gate tunnels
* vref branch: one finger copy (ibias/2), switched by en_cal
XMc1 yc ibias vss vss sg13_lv_nmos w=1u l=32u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ one finger of the diode: ibias/2
XMc1c c1 ibias yc vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ top W/L 3, narrow: its drain swings ~0.9 V as en_cal closes XMcs, its Cgd kicks the pin (R16)
XMcs pv en_cal c1 vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ L=4u as XMi1: off with en_cal low, a short L leaks
* PMOS 1:8 mirror: diode 1 finger, output 8 equal fingers (accuracy irrelevant: vref is only a level)
XMpv pv pv vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ one finger: the 1 of the 1:8 mirror
XMpo vref pv vdd vdd sg13_lv_pmos w=8u l=4u ng=8 ad=2.72p as=2.72p pd=2.68u ps=2.68u  $ 8 diode fingers: 4*ibias (vref only a level)
* en_cal low: pull the PMOS gate to vdd so the 4*ibias output is off
XMpu pv en_cal vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ pv to vdd with en_cal low: a switch, small
* vref resistor: 6 equal rppd segments of 0.5u x 96u (about 49.5 kOhm each, 297 kOhm total)
XR1 vref r1 vss rppd w=0.5u l=96u  $ one of 6 equal segments ~49.5 kOhm: 297 kOhm sets vref ~0.19 V with I_F returned (tt)
XR2 r1 r2 vss rppd w=0.5u l=96u  $ one of 6 equal segments ~49.5 kOhm: 297 kOhm sets vref ~0.19 V with I_F returned (tt)
XR3 r2 r3 vss rppd w=0.5u l=96u  $ one of 6 equal segments ~49.5 kOhm: 297 kOhm sets vref ~0.19 V with I_F returned (tt)
XR4 r3 r4 vss rppd w=0.5u l=96u  $ one of 6 equal segments ~49.5 kOhm: 297 kOhm sets vref ~0.19 V with I_F returned (tt)
XR5 r4 r5 vss rppd w=0.5u l=96u  $ one of 6 equal segments ~49.5 kOhm: 297 kOhm sets vref ~0.19 V with I_F returned (tt)
XR6 r5 vss vss rppd w=0.5u l=96u  $ one of 6 equal segments ~49.5 kOhm: 297 kOhm sets vref ~0.19 V with I_F returned (tt)
* estimated wire load of vref (to sc_ref and sf_replica)
Cw_vref vref vss 5f  $ estimated: vref runs to sc_ref and sf_replica
.ends bias
