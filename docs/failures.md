# Design failures

Each design failure met while building thetasf: what failed, its cause, its fix, with the
figure and the run that showed it (schematic runs through `signoff sim`, block benches named).
Attempts at a limit that is still missed are recorded with their figures under "Open".

## sf_biquad

1. **Input common-mode window of the planned half.** The plan's half (PMOS follower, PMOS
   feedback device from vdd, one level-shifting follower) puts node A two V_SG below vdd, so
   both ends of the window move with vdd: about V_ICM <= 0.62 V at slow/0 C/1.14 V against
   V_ICM >= 0.78 V at fast/70 C/1.32 V (hand analysis, design review case 1). Fix: the
   flipped-voltage-follower loop closes through an NMOS feedback device M2 (gate on A, source
   on vss), so the lower limit is set from vss; window 0.23..0.58 V with 50 mV kept at every
   corner (`biquad_window`, schematic, tt/slow/fast and fast at 1.14 V).
2. **Q formula inverted in the first sizing.** Caps sized from Q = sqrt(Ca*gm2/(Cb*gm1)) (56
   units of Ca) gave Q = 1.26, 2.8 dB of peaking and f_-3dB = 141.7 kHz (`biquad_ac`, tt).
   Cause: for H = 1/(1 + s*Ca/gm1 + s^2*Ca*Cb/(gm1*gm2)), Q = sqrt(Cb*gm1/(Ca*gm2)). Fix:
   Ca = gm1/(w0*Q), 108 units.
3. **M2 could not be both in weak inversion and keep the sink at A saturated.** A
   weak-inversion NMOS at 250 nA has V_GS = 0.13 V at ff/70 C, below the unit sink's V_dsat
   (0.17 V). Long devices in moderate inversion kept the sink saturated but halved gm2 and gave
   147 uVrms input noise (1u/8u); 1u/1u and 2u/2u gave 98 and 92 uVrms but -4 and -20 mV of
   sink margin at ff/70 C/1.14 V. Fix: M2 as eight short (L = 0.2 um) segments in series:
   their halo threshold lifts V_GS to 0.35/0.43/0.26 V (tt/slow/fast) while the stack stays in
   weak inversion (n = 1.5); sink margin >= 89 mV, 96 uVrms at tt (`biquad_ac`,
   `biquad_window`).
4. **Q drifted over corners and supply.** The top sources carry 2*I_ref, and I2 = 2*I_ref - I1,
   which doubles a mirror error; the reference sink's drain sat at 0.7 V against 0.35 V at A
   (0.31 % of current per 10 mV): I2/I1 = 1.15..1.38, Q +3.4 % (slow), -5.4 % (fast), +-1.4 %
   over vdd. Fix: a cascode holds the reference sink's drain at V_A (biased from a replica of
   M2): Q = 0.714/0.715/0.700 at tt/slow/fast, +-0.2 % over vdd; cost 0.24 uA and 6 uVrms.
5. **Cascode headroom at ss/0 C/1.14 V** was 44 mV with W = 2 um mirror PMOS units. Fix:
   W = 3 um: 74 mV.
6. **The stopband floored at -32.5 dB (design review R14).** The follower's gate capacitance
   (0.21 pF at tt) carries the input to O against Cb + CA0: worst attenuation from 1 to 30 MHz
   32.4 dB below the DC gain (`stopband`, extracted, tt, code 52, on a81e6b8, before the
   fix). Fix: per side a neutraliser, a PMOS of M1's 8u x 2u finger with its gate on the other
   input and drain, source and well on this side's output. Attempts (`stopband`, schematic, tt,
   the code nearest 100 kHz): 2 fingers (16u) 40.3 dB, under-cancelled (floor 40.4 dB at
   10 MHz); 4 fingers (32u, M1's width) 37.0 dB, over-cancelled (at 1 MHz: M1's Cgd goes to A,
   not to O); 3 fingers (24u) 43.3 dB (at 1 MHz; >= 53.4 dB from 3 to 30 MHz), kept (branch
   wt-stopband). Drawn and extracted (0f38553): 43.1 / 42.4 / 43.5 dB at tt / slow / fast (1 to 100 MHz the same, the worst at
   1 MHz).
7. **The neutralisers raised Q.** `biquad_ac` (tt, 250 nA) went from Q 0.716 to 0.742 on the
   schematic (0.723 to 0.748 extracted): their gate adds about 0.19 pF to Cb, and the cancelled
   feedthrough had put a pair of zeros near 0.6 MHz that flattened |H| near f0. Fix: Cb less
   0.45 pF: Cg (1 unit to vss a side) and one Cd unit made shorted dummies: Q 0.721 (schematic,
   tt), 0.728 / 0.726 / 0.717 extracted at tt / slow / fast (0.723 / 0.723 / 0.710 before R14).
   The cut-off at a given I_F still rose about 2.3 % (the flattening is gone; it goes as
   gm1/Ca, which Cb does not set): `cal` (extracted sf_biquad, the circuit of 0f38553, branch
   wt-stopband) gave 101.59 / 103.32 / 102.47 kHz at tt / slow / fast (codes 52 / 83 / 37),
   against 99.27 / 101.10 / 99.98 kHz before. C_sc is left at 13 units: one unit is 7.7 % of the
   cut-off, and 12 would put tt near 93.8 kHz.

## cs_dac7 and bias

1. **NMOS unit current sources unusable at 2 nA.** At I_u ~ 2 nA a W=2u L=8u NMOS sits at
   V_GS = 60 mV (tt) and 14 mV (fast); its current at V_DS = 0.85 V was 1.65x (tt) and 4.0x
   (fast) the diode's (low V_T and strong DIBL). Fix: PMOS unit sources (V_SG ~ 0.3 V) with
   current steering.
2. **First DAC cut high and spread over corners**: I_F(48) = 329 nA against 247 nA designed,
   I_F/ibias -4.4 % (slow) and +2.3 % (fast) against tt. Cause: the NMOS copy of nref at
   V_DS = 0.9 V against the diode's 0.21 V (+27 % alone). Fix: self-cascoded diode and copy;
   the copy now reads +1.4 %, the corner spread -1.1/+1.4 % (`dac`).
3. **DAC supply over budget** (0.606 uA against 0.6 uA at tt), from failure 2. Fix:
   re-centring: 0.463 uA (`dac`, tt).
4. **DAC span short at N0 = 70**: span_hi = 1.645, below the 1.65 needed, because the reading
   sink is held at 0.4 V while nbias moves about 60 mV over the codes. Fix: N0 = 66, span
   0.590..1.668 (`dac`, tt).
5. **Power-down device leakage.** With en low the IP drew 10..13 nA at fast through the gate
   tunnelling of the nref pull-down (gate at vdd), which also stole 2.3 % of ibias at 70 C.
   Fix: W=0.3u L=2u: 7 nA. The DAC's PMOS switch gates still leak 30 nA at fast with en low
   (2.2 nA at tt); leakage only, left as it is.
6. **The DAC's range had no room for mismatch (design review R15).** The search used code
   123..126 of 127 at the hot, 80 nA, wcs end and 12 at the cold, 120 nA, bcs end with fs MOS
   (`make crossings` and the review's runs), while `mirrors` (tt, 20 fixed seeds, schematic,
   branch wt-dac before the change, with the DAC and bias terms added to the bench) gave the
   code a sigma of 2.50 % of I_F (code_pct: the DAC and bias at a fixed code, 2.84 %, against
   what sc_ref's copy and the replica ask for). Cause, named by the same run: the pin's diode
   (2 fingers 1u x 8u, 16 um^2, weak inversion) against the DAC's copy (4 fingers, 32 um^2),
   2.77 % of the 2.84 %; the PMOS reference against the units 0.30 %. (The bench's own ibias
   mirror adds 2.1 % to I_F in nA, id_na: the chip's mirror, not the IP's.) Fix: the diode's,
   the copy's and the vref copy's bottom fingers 1u x 32u (four times the area, a quarter of
   the W/L, moderate inversion), the copy three fingers (1.5*ibias) so that the wider span's
   units fit the DAC's supply: diode against copy 1.06 %, I_F at a fixed code 1.19 %, the code
   1.24 % (`mirrors`, the same 20 seeds); with the comparator's 0.48 % (`offset`) 1.33 %. The
   span: N0 66 -> 56, the unit 2.13 -> 2.54 nA (XMpr 75 fingers of 0.78 um): span 0.549..1.735
   (`dac`, tt), DAC supply 0.620 uA at code 48 (0.618 before). Attempt 1 (XMpr fingers 0.82 um,
   then 0.80 um, LSB 2.48 nA): `cal` at fs/0 C/1.32 V/bcs/120 nA code 10, 97.48 kHz, and at
   sf/70 C/1.14 V/wcs/80 nA code 110, 101.15 kHz (schematic, branch wt-dac): 10.9 sigma to code
   0 but 7.6 sigma to 127; the unit 2 % larger (0.78 um) centres both at about 9 sigma.
   Result (`make crossings XJ=2`, branch wt-dac, circuit of f82aca9, drawn core extracted, other
   blocks schematic; 18 cal points, `mirrors` with 20 fixed seeds at each point's own code,
   `offset` with 20 at tt): codes 9..107, the code's sigma 1.15..1.53 % of I_F (0.97..2.02
   codes), margins at least 9.3 sigma to code 0 (fs/0 C/1.32 V/bcs/120 nA, code 9) and 9.9 sigma
   to code 127 (sf/70 C/1.14 V/wcs/80 nA, code 107); every cut-off 97.94..102.17 kHz, the range
   flag 0 at every point. `make hot-seeds` (sf/70 C/1.14 V/wcs/80 nA, seeds 20001..20008): codes
   101..112 and 99.18..102.16 kHz for the 7 that simulated (seed 20004: the whole circuit, 6).

## sf_replica, sc_ref, strongarm

1. **First SC resistor topology**: C_sc's bottom plate on vss, its charge dumped into vref at
   phi2, hold capacitor to vss. vx - vref at the strobe was 181 mV against I_F*R_sc = 137 mV
   and the balance fell to 174 nA (`replica`, tt). Cause: vref's step at each dump and its decay
   through the rppd, which is not ratio-set. Fix: C_sc floats with its bottom plate on vref and
   phi2 shorts it; phi1 (C_sc on vx) opens at the rising clk edge, where the strobe samples; the
   hold capacitor runs from vx to vref.
2. **Dead time of the non-overlap generator** was 9 ns with L = 4 um delay inverters; L = 10 um
   gives about 40 ns.
3. **Comparator offset** 1.49 mV sigma at first (20 samples, tt); bigger pair and latch devices
   gave 1.87 mV and a later tail turn-off 2.03 mV. Cause, found by a 5 mV threshold shift on each
   pair: the NMOS cross pair enters the input at 1.24:1 (it decides before the input pair has
   gained), the PMOS cross pair at 0.04:1. Fix: NMOS cross pair 200 um^2 each: 0.660 mV sigma.
4. **Comparator at the slow corner**: the replica's outputs sat at 0.71 V (vref 0.33 V plus
   V_SG), where the PMOS input pair (V_SG = 1.14 - 0.71 V) no longer decided (`comparator` at
   slow, vcm = 0.71 V; 432 ns at 0.68 V). Fix: vref's rppd from 495 to 297 kOhm in `bias`, so
   vref is about 0.19 V with the returned I_F and the comparator's inputs about 0.5..0.57 V.

## The whole circuit (cal, tt)

1. **The calibration settled 27 % high**: code 81..84, f_-3dB = 125..127 kHz (`cal`, tt,
   schematic), while a static probe of the same circuit put the replica's balance near code 50.
   Cause: the StrongARM's kickback. When the strobe turns the tail on, the input pair kicks both
   inputs; vrk carries the 64-unit follower's source capacitance, vr1 almost none, so
   vrk - vr1 dipped by about 60 mV for 20 ns just as the latch decided: a +34 mV decision offset.
   (A first guess, that sc_ref's switching at the same clk edge disturbed the decision, was
   tested by delaying sc_ref's switch events by about 80 ns: code 84, no change; the delay is
   kept, so that no charge moves while the comparator decides.) Fix: MIM capacitors on both
   replica outputs (3.0 pF on vr1, 1.5 pF on vrk), which make the kick small and nearly common
   mode: code 56, 104.35 kHz.
2. **Cut-off 4.4 % high after the kickback fix** (code 56, 104.35 kHz, `cal`, tt). C_sc was
   centred on G from the replica bench, which leaves out the comparator and the whole loop's
   timing. Fix: C_sc 2.07 -> 1.97 pF (the 10u x 6.8u trim removed; 13 units), since the
   calibrated cut-off scales with C_sc.
3. **The -3 dB point could not be fitted as a plain biquad**: the multitone gains left 1.8..2.3 %
   residual against K/(1 + a1 s + a2 s^2), repeatable to 0.02 % between two halves of the window.
   Cause: the follower filter is not an ideal biquad; a rational fit finds a zero pair near
   630 kHz (feedforward through the followers' gate capacitances). Fix in meas/fc.py: a rational
   fit N/D with N of degree 2 and D of degree 3 (0.1 % residual; a biquad fits it exactly), the
   -3 dB point taken from the fitted magnitude.

4. **Replica start-up too slow** (row replica_startup, 40 us). Attempt 1: 44.8 us at tt (first
   cut, `startup`, schematic; the logic acting, the nodes read at every time point). Cause: the
   DAC's PMOS reference node carries the gates of ~300 unit fingers (~10 pF), starts at vdd (en
   low holds the units off) and slewed ~25 us on ibias/2; nbias settled ~40 us after en. The
   bench also read vx's SC ripple as unsettled (149.8 us once the run was lengthened). Fix:
   the bench reads each node once a clock at the strobe's phase, with en_cal 3 us after en and the
   code at 64, as the logic holds them through its wait; the DAC's reference carries 2*ibias
   (four copy fingers, 100 reference fingers, same I_u). Attempt 2: 31 us (tt), 18 us (fast),
   42 us at slow (full run): still missed at slow, listed in signoff/pending.
   Attempt 3 (met): the cause is the start from vdd, where only the 2*ibias copy pulls pr down.
   cs_dac7 now opens a header (one PMOS between vdd and the whole array, reference included,
   so the ratio is kept) and holds pr at vss while en is low; at en's rise pr starts below its
   operating point, where the reference diode pulls it up with its full strong-inversion
   current. 32 us at slow (`signoff sim ... startup --corner slow`, schematic; the filter's
   common mode 15 us); the drawn replica: 25 / 32 / 14 us at tt / slow / fast (`startup`,
   sf_replica extracted).

5. **`cal` stopped at a skew crossing (design review R16).** At fs MOS, 0 C, 1.32 V, bcs, 120 nA
   (crossing fs_cold_hv; a81e6b8's circuit, schematic): "Timestep too small; time =
   7.60614e-06, timestep = 1.25e-19: trouble with node ibias". The deck rerun by hand to 12 us
   with the pin's and the vref branch's nodes saved: en_cal rises at 7.504 us (the logic's third
   edge), XMcs closes, the copy's drain c1 swings from 0 to 0.97 V, and the pin jumps from
   0.2252 to 0.2472 V (+22 mV: about 1.9x the current in every copy of ibias, decaying over
   ~1 us); the run stopped 100 ns later, in that relaxation. One change at a time, chgtol=1e-13
   kept: the vref branch held on (XMcs and XMpu gates at vdd): no kick, runs to 12 us; 1 pF on
   the pin: runs; the branch's top device W=10u -> 1u x 0.5u: kick 3.5 mV, runs; ngspice's
   default charge floor: the same 22 mV kick, runs; a 10 ns maximum step: runs. Cause: en_cal's
   switch-on of the vref branch kicks the pin through the branch's top device's gate-drain
   capacitance (its gate is the pin, W = 10 um), on a node of ~0.3 pF of weak-inversion gate
   whose only restoring conductance is the diode's gm (~3 uS); with the charge floor at 1e-13
   the step control stepped over the fast part of that relaxation and Newton failed. Fix,
   in the circuit: the branch's top device 3u x 1u (kick 8.1 mV on the old diode; 1u x 0.5u took
   vref -8 %, 2u x 0.2u -15 %, short-channel effects, so L stays 1 um; 3u x 1u moves vref -2 %),
   and the pin's larger diode (failure 6 of cs_dac7 and bias: ~190 um^2 of gate): at fs_cold_hv
   the kick is ~2 mV over the pin's own start-up ramp (0.267 -> 0.274 V, it now settles ~2.3 us
   after en). chgtol=1e-13 (R13's mend) is kept. With the fix (branch wt-dac, schematic, chgtol=1e-13): `cal`
   at every skew crossing simulated and calibrated (sf and fs at 70 C/80 nA/wcs and 0 C/120 nA/
   bcs, 1.14 and 1.32 V: codes 99..107 and 9..13, 98.17..101.89 kHz), and the 8 CI samples at
   tt (seeds 1..8) all simulated (97.67..103.39 kHz, codes 39..49; nominal tt code 43,
   99.60 kHz, 2.28 uA).
6. **A mismatch draw stopped at a metastable decision (seed 20004, `make hot-seeds`).** `cal` at
   sf/70 C/1.14 V/wcs/80 nA with the 8 fixed seeds 20001..20008 (branch wt-dac, schematic,
   chgtol=1e-13): 7 simulated (codes 101..112, 99.18..102.16 kHz); seed 20004 stopped at
   244.651 us, "timestep too small ... cause unrecorded". Rerun by hand with the comparator's
   nodes saved: it is bit 1's strobe (the rising clk edge at 244.5 us); vrk - vr1 was 7.5 mV,
   near the comparator's threshold, the StrongARM's x1 and x2 sat together at ~0.35 V for ~40 ns
   (metastable) and the run stopped 150 ns after the edge as x2 regenerated through 0.8 V into
   the output latch. Not the pin's start-up (R16): the same class as design review R13's seed
   10007 (stopped 125 ns after a clk edge, 25 ns after the comparator's output rose). With
   ngspice's default charge floor the same deck runs: code 112, 101.61 kHz (hand rerun of the
   sample's deck); R13's seed 10007 needed 1e-13 to run. So neither floor alone simulates every
   draw. With reltol=1e-4 added to chgtol=1e-13 the hand rerun of seed 20004 also runs (code 112,
   101.61 kHz) in about 2.5 times the run time (13 against 5 minutes): not adopted, since it is
   untried on seed 10007 and the other draws and would push CI's time past its budget. Open: the
   option, or a circuit cause of the step collapse in the comparator's regeneration, that
   simulates every draw; `cal` keeps chgtol=1e-13.
7. **The calibrated cut-off rose 2.4 % with the neutralised biquad (design review R14).** With
   the neutralisers in and Cb re-centred for Q, C_sc unchanged (13 units), `cal` gave 101.59 /
   103.32 / 102.47 kHz at tt / slow / fast (branch wt-stopband at 9b88e86, sf_biquad and
   sf_replica extracted), against 99.27 / 101.10 / 99.98 kHz before: the biquad's -3 dB point at
   the balance's I_F moved, not the balance. Fix: C_sc x 1/1.024 (the cut-off scales with C_sc),
   12 units and a 10u x 6.9u trim. The first run of it (tt, the R14 biquad on the bias and DAC of
   a81e6b8, before the R16 mend) stopped at 116.58 us, "Timestep too small ... trouble with node
   ibias", mid-search, while slow and fast ran (100.80 kHz, code 79; 99.69 kHz, code 34): the
   same node as design review R16. On the merged design with the R16 mend (the pin's larger
   diode, the vref branch's 3u x 1u top device) the same C_sc runs at every corner: 100.05 /
   101.19 / 100.16 kHz, codes 41 / 63 / 31 (`cal`, design runs on the merge of branches
   wt-stopband and wt-dac with the trim).
8. **The nominal run at a skew crossing stopped (sf/70 C/1.14 V/wcs/80 nA).** On the merged
   design (R14 and R15/R16, C_sc trimmed) `make crossings` and the nominal run of the hot-end
   seeds stopped at 242.65 us, "Timestep too small ... trouble with node xip.xbias.xd" (the
   ibias diode's mid node), 150 ns after a clk edge, at sc_ref's switch events; the 8 seeds
   there (20001..20008, seed 20004 included) all ran. The deck rerun by hand, one change at a
   time: itl4=50 (more Newton iterations a step): stops at the same point; ngspice's default
   charge floor (1e-14): stops at 31.65 us (node xip.xbias.pv); chgtol 3e-14: runs; chgtol
   1e-13 with the largest step bounded at 20 ns: runs (code 103, t_cal 273.5 us, 49,962 time
   points against 66,325 at chgtol 3e-14). Cause: the
   step grows to tran's default bound of 100 ns after each clk edge and steps onto sc_ref's
   delayed switch events (80..150 ns after the edge) from afar; on the bias block's
   high-impedance nodes (the pin, the diode's mid node, the vref mirror's gate) Newton then
   fails at every smaller step. Fix: `cal` (and `filter`'s first pass) bound the step, keeping
   chgtol=1e-13. The bound's cost, from hand reruns of the CI run's tt deck on a machine with
   three runs at once: 406 s unbounded, 432 s at 20 ns (+6 %); the skew crossing's deck bounded
   at 50 ns also runs (431 s), so the bound is 50 ns. The clean-clone CI run with the 20 ns bound
   (6aee79d) took 26 min 23 s and 154.5 CPU-minutes against the 25 and 150 aimed at.
9. **The whole check took 25 min 58 s (design review R14..R18's issue aims at 25 minutes).**
   The clean-clone CI run on 4290968 (cal and filter's first pass at the 50 ns bound): exit 0,
   SIGNOFF PASS for thetasf, 148.5 CPU-minutes user and 1.1 system, 25 min 58 s on 8 cores.
   Cause: the `replica` bench's three runs started 15 minutes in, after every bench of the
   locked rows had started, and its slow run took 546 s, the last 9 minutes of the check nearly
   alone: its transient stepped at its 20 ns output step (ngspice's default bound is the smaller
   of the output step and a fiftieth of the run). Fix: the replica bench bounds the step at
   50 ns, as `cal` does. At slow, `signoff sim signoff/thetasf.toml replica --corner slow` on
   2839f84 (a machine with seven runs at once): 350 s, G at balance 3.7793 (3.7789 before),
   balance 241.29 nA (241.27), C_sc 2.11426 pF (the same), one sign change (the same).
   The clean-clone CI run on d9c0681 (with the bound): every row's figure in values.csv as on
   4290968; in the replica bench's own log G and the balance move only in their last printed
   digits (G 3.69103 against 3.69085 at tt); 142.5 CPU-minutes user and 1.0 system, 25 min 14 s,
   on a machine that also ran two helpers' runs (load average
   9 to 12 against 8 cores). The next clean-clone run, on 96d5851 (documentation only changed),
   with two design runs on the machine for its second half: the same figures, 21 min 19 s,
   126.7 CPU-minutes user and 0.9 system.

## The drawn core (layout/thetasf_core.py)

1. **First cut of the Ca columns** (p n n p ... one column each): the side coupling of the
   thick TopMetal1 plates gave 142 fF from ap to an and 147 fF from outp to outn (extraction).
   Fix: the columns grouped in threes and sixes with 4 um more at each p/n boundary: 39 and
   62 fF.
2. **sf_replica's first extraction left the vdd well and the substrate untied**: the 1u x 2u
   ntap1/ptap1 PCells draw their Metal1 0.12 um inside their Activ, which the stubs missed.
   Fix: the stubs start at the tap's middle.
3. **DRC M2.d (Metal2 minimum area)**, 8 hits on the Metal1-to-Metal3 via stacks of vx. Fix: a
   0.8 x 0.4 um Metal2 patch on each.
4. **The kit's KLayout LVS did not match** either cell while Magic/netgen did: the kit's deck
   reads the ntap1/ptap1 PCells' 'well' and 'sub!' labels as marks of a tap device between the
   tie and a well net of its own, so every bulk became an unnamed net. Fix: a tap is drawn as
   the PCell's shapes without those labels (a contact in both decks): `make lvs-klayout` PASS.
5. **Extraction lowers the cut-off** at a fixed I_F: biquad_ac at 250 nA (tt) 98.75 kHz
   extracted against 101.09 kHz on the schematic (Q 0.723 against 0.716): the MIM bottom
   plates' capacitance to the substrate (about 1.5 fF a unit) lands on the outputs (Cb), the
   plate coupling adds to Ca. C_sc is re-centred on the whole loop with the drawn core (below).
6. **The extracted netlists were slow to simulate**: Magic writes each finger as a device (the
   64-unit replica follower alone is 256 fingers); `cal` at tt did not finish in 30 minutes.
   Fix: layout/merge_fingers.py writes each device's parallel fingers as one instance (the
   kit's mismatch scales with the instance's W*L, so one draw has the group's spread), and both
   configurations simulate that netlist (`extracted`); signoff matches it to the schematic.

## Benches

1. **DC gain read +6.0 dB** at every corner in the first full run (`filter`, schematic): the
   bench's AC source drove each side with the full source voltage, so the differential input was
   twice the reference and gain and noise were referred to half of it (noise read 42..54 uVrms).
   Fix: the differential source drives the two sides with +-0.5 of it: -0.010 dB and
   85..107 uVrms.
2. **A settling time read from a comparison in a `let` line came out wrong** (`step`, -20 us):
   in ngspice's control language `>` redirects output to a file. Fix: `gt`.

3. **The replica bench measured 0.13 V away from the circuit's point** (design review R8): it
   made vref from a bench current into a bench rppd. Fix: vref from the IP's bias block at the
   corner's ibias (at tt vref 0.200 V, balance 235.6 nA, `replica`, schematic).
4. **Figures typed in from other benches** (design review R9): replica.sp counted C_sc's units
   by hand; offset.sp typed the loop's slope (121.5 mV). Fix: C_sc is its own subcircuit in
   sc_ref (sc_ref_csc), which the replica bench charges and measures (1.926 pF at tt); the
   offset bench takes the slope from the circuit's sf_replica in its own run. A clocked form of
   that (sf_replica and sc_ref at two I_F levels) read 128.74 mV and took 9 minutes a sample;
   the DC form, dV - d(dV)/d(ln I_F), reads 130.29 mV (+1.2 %) in seconds, and is the one kept.
5. **The replica bench timed out** (30 minutes, tt) with two more sc_ref instances in it for
   C_sc. Fix: C_sc alone (its subcircuit), and five I_F levels around the balance in place of
   nine.
6. **The core's DC gain bench missed a follower's well tied to vdd**: the differential gain
   moved only to -0.62 dB at tt (one half at 1/n, the other at 1). Fix: core_dc takes each
   half's gain alone and reports the lower one (-1.27 dB for that slip).
7. **The whole check took 54 minutes on 8 cores and 342 CPU-minutes** (clean-clone CI run on
   144b28e), against the 30 minutes and 200 CPU-minutes aimed at; on 2 cores it would have
   needed about 170 minutes, over CI's 120. Cause: 14 runs of the whole calibration circuit (3 corners, 8
   mismatch samples, `filter`'s first pass at 3 corners), each with ~90,000 time points, most of
   them at sc_ref's switch events (R13, below), and the core's configuration run before the whole
   circuit's. Fix: `cal` with chgtol=1e-13 (half the time points; R13), and `make signoff` runs
   the two configurations at once. The clean-clone CI run on 5d188aa: 26 min 5 s on 8 cores,
   141 CPU-minutes (user), with `make crossings` running three runs beside it for its first
   25 minutes; on f70217a, nothing else running: 19 min 18 s, 123 CPU-minutes.
8. **A clean-clone CI run with no PDK_ROOT in the environment stopped in the layout script**
   (`KeyError: 'PDK_ROOT'`, 23 s in, commit eb0aa79): the Makefile's defaults for PDK_ROOT and
   PYTHON_EXE were make variables that the recipes' processes did not see. Fix: both exported
   (f70217a); the same clean-clone run then passed.

## Simulation

- **"Timestep too small" (design review R13)**: the review saw it at 2 of 8 further seeds (at
  85 and 184 us). Of `make mc`'s seeds 10001..10008 (commit 335376d, drawn core extracted),
  seed 10007 stopped at 180.6 us, "trouble with node ibias". Rerun alone (commit 10d813d, the
  deck of `signoff sim ... cal --corner tt --samples 2 --seed 1` with its seed set to 10007): it
  stopped at 180.625 us with a last step of 1.25e-19 s, 125 ns after a rising clk edge (sc_ref's
  switch event, which comes ~80..125 ns after the edge) and 25 ns after the comparator's output
  rose. The circuit was searched first: the node named, ibias, carries ~0.9 pF of gate (the bias
  diode and its copies in bias and cs_dac7, a hand estimate from their W*L), not a node without
  capacitance; no stiff loop was found there. The time points of the tt run
  (commit 10d813d) sit in the 300 ns after each clk edge, ~300 per clock, with steps of
  0.1..2 ns at the switch events; 30 us runs with one option changed each gave 10,376 time
  points (accepted and rejected) at ngspice's defaults (method gear), 8,350 with reltol 2e-3, 7,499 with trap, 7,944
  with chgtol 3e-14, 5,174 with chgtol 1e-13, 1,824 with chgtol 1e-12, and 2,795 with sc_ref's
  clock held (the switch events are the load). chgtol is the floor of the charge against which
  each device's time-step error is measured (default 1e-14 C): the steps at the switch events
  were set by the charges of small device capacitances. Mend: `cal` runs with chgtol=1e-13.
  Seed 10007 then simulates (99.50 kHz, code 52); the tt run takes 45,245 accepted time points
  against 90,112; saved at full resolution, vrk - vr1 at each of the seven strobes of the tt run
  moves by 1..36 uV (an LSB is ~1.07 mV there), and slow and fast keep their codes (83, 37) and
  cut-offs (101.10, 99.98 kHz against 101.09, 99.99). At tt the last decision flips (code 53 ->
  52, 100.04 -> 99.27 kHz): at that strobe vrk - vr1 was 5.786 mV at the default floor and
  5.822 mV at 1e-13, on either side of the comparator's threshold (the decisions of the run put
  it between 5.79 and 5.82 mV), a flip of the quantiser's last step by 36 uV, not a move of the
  balance. No circuit change was made for it. `make mc` at fd0c296 (the README, section
  Mismatch): all 24 samples simulated; the CI run on 5d188aa: all 8 of its samples simulated.

## The model (model/thetasf_biquad.va, bench `model`)

Figures of the `model` bench (`signoff sim ... model` at tt / slow / fast, sf_biquad extracted,
cs_dac7 and bias schematic), worst |model - transistor| / transistor of the -3 dB point over
codes 0, 48, 64 and 127 (row model_agreement, 3 %):

1. **The header's equation alone** (gm = I/(n U_T), n read at code 64's current): 8.98 / 8.35 /
   9.42 %. Cause: gm/I falls as the code raises I_F (moderate inversion at the top codes). Fix:
   gm = I/(n U_T) * 2/(1 + sqrt(1 + 4 I/I_spec)), n and I_spec fitted to the devices' gate sweeps.
2. **With the inversion factor**: 5.46 / 5.06 / 5.95 %. Cause: the extracted capacitance at A
   and the unit sink's conductance at A, both left out. Fix: CA0 read from the netlist, gA from a
   run of the sink at the operating point.
3. **With CA0 and gA**: 3.96 / 3.70 / 4.29 %. Cause: the input feeds forward through M1's gate
   capacitance (about 0.18 pF to O). Fix: Cgs1 and Cgd1 from the device run.
4. **Final**: 1.18 / 1.40 / 1.05 %. The rest runs from -1.2 % at code 0 to +1.1 % at code 127:
   I1/I_F and I2/I_F are taken at code 64 and held, while they move with the code (k1 1.027 to
   1.011, k2 1.046 to 1.017 at tt).
5. **The planted fault asked for first was not caught**: the follower's length halved (L = 1 um
   in the schematic and the layout script, extraction matched) gave 1.15 / 1.25 / 1.13 %. The
   transistor cut-off moved (96.46 to 99.87 kHz at code 48, tt) but the model, fed by the
   netlist's own devices, moved with it (96.44 to 100.05 kHz), and M1's gds stays small in this
   kit's model (about 7.8 to 10 nS against gm1 7.4 uS). The fault planted instead ties the
   follower's wells to its drain (node A): 9.67 / 9.69 / 10.50 % (patched copy, `make pex`).

## The search logic (rtl/thetasf_sar.sv, bench `logic`)

1. **The search relied on its reset value** (design review R10). The logic bench's random-start
   case on the RTL before the repair: 973 of 2000 seeds (en high from the start) were off the
   reachable states after 2 edges, 494 raised done later than 276 edges, 1440 ended with a wrong
   code. Fix: the start code loaded through the wait, and every state off the reachable list put
   back to the reset state on the next edge (the RTL's header); the case then counts 0 of each.
2. **A bench bug in the first random-start case**: a random start whose done flop began high was
   counted as finished, which reported 966 failures on the repaired RTL. Fix (bench): done is
   counted from the first edge on.

## The logic's flow (flow/, bench `flow`)

1. **KLayout DRC density items**: the flow's DRC on the final GDS reports 15 items, all density
   or coverage rules (AFil, GFil, M1..M5 and TM1/TM2 density and fill), which judge the whole
   die or 800 um windows of an unfilled block; the flow's metal fill has no Activ or GatPoly
   layer, so it can't clear them. The bench prints their count and leaves them out of
   `violations`; listed as `flow_density` in the pending list, for the chip's fill.

## Clock gap mid-search (design review R11, `make clock-gap-run`, slow corner)

The clock held low for 5 clocks with 15 clocks of the bit's settling left after it (`cal`,
whole circuit, drawn core extracted; the CI figure at slow is code 83, 101.10 kHz):
1. In bit 6 (trial code 64, 19 LSB below the answer; gap from 70 us): code 83, 101.12 kHz.
2. In bit 2 (trial 84, 1 LSB above; gap from 197 us): code 83, 101.12 kHz.
3. In bit 1 (trial 82, 1 LSB below; gap from 229 us): **code 81, 99.90 kHz**: the bit was cleared
   wrongly, as the review predicted (the replica node, its SC resistor stopped, drifts towards
   "gm too high"). Not mended in the circuit: the datasheet requires the clock to run while
   calibrating and states this cost; the logic bench's clock-stop case shows that the logic itself
   keeps its count and its decided bits across a gap.

## Documentation and demo (design review R17, R18)

1. **`make demo` stopped at once in a fresh clone** (R17): "extracted of sf_biquad: there is no
   file build/pex/sf_biquad.spice". Cause: the target built the venv and the co-simulation
   library (`deps cosim`) but not the drawn core's extraction, which `cal` simulates
   (signoff/thetasf.toml takes sf_biquad and sf_replica from `make pex`'s netlists); a tree that
   had run `make check` or `make pex` before held them, so it passed there. Fix: `demo: deps
   cosim pex` (pex draws the core first), `cal` at tt into build/demo, then the result printed
   from the run's own post.log and run.log (done's time, the calibration time, the code, the
   cut-off, the supply current); a figure missing from them fails the target. Shown by a fresh
   clone of branch wt-docs at a4ddc25 run as `env -i PATH="$PATH" HOME=$(mktemp -d) make demo`
   (no PDK_ROOT, PYTHON_EXE or FLOW_HOME: the Makefile's defaults): it built the venv, the
   co-simulation library, the layout and its extraction, ran `cal` and printed done high at
   278.5 us (en at 5.0 us), calibration time 273.5 us, code 52, 99.27 kHz, 2.27 uA; exit 0,
   6 min 19 s elapsed on one core.
2. **What the datasheet left out** (R18; no limit involved, stated in the datasheet's power-up
   section, each figure with its run): the output is not valid until done (the trial codes of
   the `make demo` run above, 64 to 32 and back up to 52); the drift against the calibration's
   own temperature (the `model` bench's drift part now also freezes the codes found at 0 and
   70 C: -20.4 % at 70 C after a calibration at 0 C, +25.1 % at 0 C after one at 70 C, tt, on
   branch wt-docs at a4ddc25); the state while en is low (the new `en_low` bench, 13 s a
   corner); the logic's current after done (the flow's idle power report, below).
3. **The search logic draws 1.34..1.59 uA after done while clk runs**, outside the 2.27 uA of
   the supply-current row (the `flow` bench on branch wt-docs at a4ddc25: 1446 nW at 1.08 V,
   125 C; 2098 nW at 1.32 V, -40 C; inputs and flops static, clk at 1 MHz). Cause: 21 flops and
   their clock tree keep switching at 1 MHz with nothing left to do. Not mended here (an RTL
   change: a clock gate that closes at done); the datasheet states it and lets the chip stop
   clk after done. Listed under Open.
4. **With en low the IP still draws 171 nA at fast** (2.0 nA slow, 12.7 nA tt; `en_low`,
   branch wt-docs at a4ddc25, whole circuit, drawn core extracted), against 0 uA that the plan
   gives bias with en low: leakage, at fast mostly sc_ref (58.5 nA), the eleven logic-boundary
   buffers (42.4 nA) and cs_dac7 (34.7 nA), from a hand run of the same deck with each block on
   its own supply. Stated in the datasheet; not mended (no row judges it).

## Open (not yet mended)

- **G over corners** is 3.695 (tt), 3.780 (slow, +2.3 %) and 3.623 (fast, -1.9 %) against a
  +-0.5 % budget (`replica`, the clean-clone CI run of the comparator's level). The wide-switch
  comparator's kick on the replica's outputs offset most of it (99.27..101.27 kHz after
  calibration over the corners in the CI runs on 5d188aa and 0c8ec53); with the
  current-limiting tail it shows: 97.01 / 100.13 / 102.81 kHz at fast / tt / slow with C_sc
  centred between slow and fast (The comparator's level, 3). The likely cause, not yet
  separated from charge injection: the NMOS unit sinks of the PMOS copies of I_F in sf_replica
  and sc_ref sit at V_DS ~ 0.6 V while the nbias diode sits at 0.29 V (their currents read
  ~11 % above I_F). Proposed: cascode those sinks, then re-centre C_sc.
- **The cut-off's mismatch spread is above the 1.5 % aimed at** (design review R12, a design
  target, not a limit): 1.72 % over 32 fixed-seed samples at tt (the CI run on 5d188aa and
  `make mc` at fd0c296), 96.80..103.60 kHz, every sample within 90..110 kHz. The ranked
  contributors (`mirrors`: sc_ref's copy of I_F and the filter's sinks, 0.67 % each; the
  comparator 0.48 %, at 0.60 V then) give ~1.04 % in quadrature; the rest is not broken down by
  a run yet. With the current-limiting comparator (0.29 % at the replica's level): 1.00 % over
  CI's 8 samples and 0.53 % over the 8 hot-end seeds (`make hot-seeds` on 9dfa463); `make mc`
  not rerun.
- **The logic's clock after done** (design review R18 (d)): 1.34..1.59 uA at the flow's corners
  while clk runs after done (Documentation and demo, item 3), of which the reports' leakage is
  95 nW (fast) and 157 nW (slow): a clock gate that closes at done would remove most of the
  rest. An RTL change, not made with the datasheet.

## The track mode's first integration (design review R20; not on main)

1. **A mismatch draw stopped in the clean-clone CI run of the integrated track mode.** The track
   mode (logic with its clock gates, the IP's `half` pin, sc_ref's charge dummy on nbias, the
   `track` bench, the model's tracked drift) integrated on branch `track` at 00e4247: `.ci/run`
   on a clean clone exited 2. thetasf's spec check: 34 of 35 items passed; `fc_cal_mismatch`'s
   tt sample 8 stopped at 180.625 us, "Timestep too small ... trouble with node ibias" (the same
   time and node as design review R13's seed 10007 before its mend). Every other row was met,
   the `track` rows included (track_code_err 0, track_fc_err 0.029 %, track_disturb_uv 17.4,
   track_spur_dbc -139.0, track_idd_ua 0.100), and the four planted faults were caught. The
   same tree's `cal` at tt (no mismatch) ran: code 41, 100.12 kHz. Cause: not found yet; the
   change that reaches node ibias and nbias in that run is sc_ref's charge dummy (gate on
   nbias) and the logic's half line. The run also took 41 min 59 s and 178 CPU-minutes (user):
   the `track` bench (951.5 us simulated, about 20 CPU-minutes on one core) started 17 minutes
   in, after the locked rows' benches, and ran alone to the end. Main stays at the margins
   issue's state (96d5851, CI green); the track mode waits on branch `track` for the seed's
   cause and for a shorter track bench (for instance its fresh search as a run of its own beside
   the tracking run).

## The track mode, rebuilt on main (issue 13)

2. **Branch `track` did not survive the session**: only main lands at a stop, and the branch's
   commits (00e4247) were not kept with the machine. The track mode was built again on main's
   margins state: the logic with its clock gates, the IP's `half` pin, the model's tracking, and
   a shorter `track` bench (the tracking run and a fresh search as two runs at once, an .ac at
   the tracked code for the cut-off, in place of one serial run of 951.5 us with tones). sc_ref's
   charge dummy on nbias was not built again: without it this bench measures 50.2 uV of
   differential disturbance over three updates (design run on branch track-bench at 0200386,
   tt), below the row's 100 uV. The first integration's 127 uV before the dummy came from a
   different bench (its disturbance window and baseline are not kept), so the two are not
   compared here.
3. **The gated logic's first power report opened its own gates.** The flow's report set every
   register's duty to 0.5, so both gates' enables read as toggling and the logic's idle current
   came out at 3677 nA, above the ungated 1.59 uA. flow/corner_reports.tcl now sets every
   register to its value after done with track low (code 64), the complement where yosys built a
   set register from a reset-only flop with inverted data (code[6]), and the enables propagate
   closed: 447.5 nA at the larger corner (design run `signoff sim ... flow` on branch
   track-logic at 886af19).
4. **The whole check misses issue 13's time budget** (25 minutes on 8 cores, 150 CPU-minutes;
   `signoff/pending`, ci_time). Attempt 1, the `track` bench shortened to two runs at once (a
   tracking run of 600 us and a fresh search of 290 us, 21 CPU-minutes together, 13.5 minutes of
   wall for the longer): the clean-clone CI run on 77225ad took 40 min 26 s and 183.2
   CPU-minutes, with a design run of two to four ngspice processes on the machine; signoff
   started the bench 25 minutes in, after the locked rows' benches. Attempt 2, the bench's rows
   moved first among the project's rows: the CI run on 73b14f7 started it 26.5 minutes in (45 min
   28 s and 186.4 CPU-minutes in all, with `make demo` and design runs beside it), so the rows'
   place does not set when signoff starts a bench. What is left to try: the CPU that the
   check spends twice (the `filter` bench's first pass repeats `cal`'s search at each corner;
   the start-up bench runs in both configurations), and a tracking run with fewer updates.
5. **ci_time, attempt 3: the whole-circuit runs at ngspice's default trtol.** With the logic's
   XSPICE devices in the circuit ngspice lowers its truncation-error factor trtol from 7 to 1
   for the whole circuit (its log: "Reducing trtol to 1 for xspice 'A' devices"); those
   devices (the d_cosim library and its bridges) are digital and hold no analog state. `set
   xtrtol=7` keeps the default. Design runs (`signoff sim signoff/thetasf.toml BENCH --corner C
   --samples 0` on 19c67c1 with the change, transistors, the drawn core extracted):
   - `cal` at tt with the 50 ns bound: 21220 time points and 182 s of CPU against 46303 and
     422 s, every printed figure the same (code 41, 100.11 kHz, 273.5 us, 2.2489 uA).
   - Failed: `track` at slow with the 50 ns bound: its fresh search (the stepped bias from
     t = 0) stopped at 5.185 us, "timestep too small", node xib.pd (the fixture's ibias diode),
     where at trtol 1 it runs (code 66). The cause is the one of design review R16: with trtol
     at 7 the steps grow to the bound more often and step onto sc_ref's switch events from
     afar. With the bound at 20 ns it runs (code 66; 23336 points and 231 s against 41217 and
     366 s at trtol 1 and 50 ns, on a machine with five other runs).
   - Also at the 50 ns bound, `cal` at fast found code 30 (99.15 kHz) where trtol 1 found 31
     (100.22 kHz): one decision within the simulator's error of its threshold. At 20 ns it
     finds 31 (100.24 kHz).
   - So the bound is 20 ns with trtol at 7: `cal` at tt 41, 100.13 kHz, 2.2484 uA (227 s of
     CPU); at fast 31, 100.24 kHz (216 s); `track` at tt code error 0, 0.120 %, 50.11 uV,
     -139.9 dBc, 0.1086 uA (428 s of wall against 836 s in the CI run on 77225ad).
   - `track` at slow and fast (outside CI): the -2.5 % step moves the code by 3 LSB there
     (slow 63 -> 64 -> 65 -> 66 at the 20 ns bound, the fresh search 66; fast 30 -> 31 -> 32
     -> 33 at the 50 ns bound), and the tracking run of 600 us ends after the third update,
     which moved the code: the bench reports "not settled" there. At tt the step moves it
     2 LSB and the third update holds it.
   - The clean-clone CI run on 9c5475a (this change alone): exit 0, every verdict as before,
     20 min 16 s and 112.5 CPU-minutes with a helper's flow runs beside it; signoff started the
     track bench 10.75 minutes into the spec check (25 before). Every calibrated code as in the
     run on 77225ad except mismatch sample 5 (43, 97.41 kHz, then 44, 98.26 kHz), the cut-offs
     0.02 kHz higher. The run on 0c8ec53 (with the prescaler, item 6), nothing else on the
     machine: 20 min 48 s and 126.4 CPU-minutes, the same analog figures. Within the budget:
     ci_time is closed.
6. **The logic's current with track high** (`signoff/pending`, track_logic_current): 1562 nA
   against 447.5 nA with track low (the flow's power estimate, routed netlist with extracted
   wires, the larger of its corners; `signoff sim ... flow` on main at 19c67c1): the 12-bit
   period counter and track's synchroniser, 14 flops, clocked on every 1 MHz edge through the
   whole period. The counter became a ripple prescaler (rtl/thetasf_sar.sv; design runs of
   `signoff sim signoff/thetasf.toml flow` on branch logic-power). Attempt 1, the SDC's
   generated clocks at the stages' outputs: 1049.6 nA with track high, 493.6 nA idle, a hold
   slack of -2.794 ns and one fanout violation. Causes: each stage's toggle became a
   clock-as-data path between two generated clocks whose latencies the timer took apart, a
   pessimism that grew by a stage's delay at each stage; and the removal checks of the stages'
   reset against the stage clocks on the same edge (void: no stage is clocked on the edge that
   releases it) made the flow lay 22 delay cells on the reset net, whose leakage raised the idle
   figure. On the way, the stock CTS crashed (signal 11) on the stage clocks, and a generated
   clock whose -source was its own stage's clock pin hung the timer. Attempt 2, the clocks
   defined at the stages' clock pins and the removal check waived (flow/thetasf_sar.sdc), the
   CTS roots named (flow/config.mk): no violation, 1002.8 nA with track high, 458.1 nA idle; the
   period domain's four flops had been given a tree of three buffers (188 nW at fast). Attempt
   3, gclk_p driven by its clock gate without a tree: 894.4 nA with track high, 448.9 nA idle,
   setup slack 497.03 ns and hold slack 0.119 ns at the worse corners. The logic still adds
   0.45 uA with track high (the aim for the whole track mode: 0.2 uA): the four flops clocked on
   every edge (370 nW at fast) and the prescaler's later stages (139 nW). Left to try: track's
   synchroniser and prun clocked only around the updates (a change of when a fall of track
   between updates is seen). The clean-clone CI run on 0c8ec53 gives the same figures (894.4 nA,
   448.9 nA, setup 497.03 ns, hold 0.119 ns, logic failures 0).

## The comparator's level

Every run of this section: sf_biquad and sf_replica extracted where the bench holds them, the
comparator and the other undrawn blocks schematic, kit models.

1. **The comparator's offset was measured at a level its inputs never see.** `offset` and
   `comparator` held inn at 0.60 V, and the locked row offset_sigma is judged at tt alone. In the
   circuit the comparator's inputs (vrk, vr1) sit at the replica's level at balance: 0.488 /
   0.539 / 0.425 V at the last strobe of `cal` at tt / slow / fast (design runs with vr1 and vrk
   saved). The bench now takes that level from the circuit's replica in its own run (vr1 at the
   balance of the replica's DC form: 0.48 / 0.53 / 0.40 V then), and the project's row
   offset_sigma_corners holds the cut-off shift's sigma at tt, slow and fast. On that circuit
   (20 fixed seeds a corner, `signoff sim signoff/thetasf.toml offset --samples 20`, commit
   86e8681): offset sigma 5.29 mV at fast and 0.55 mV at slow, cut-off shift 3.40 % and 0.44 %
   (row 2 %, missed at fast); at tt sample 12 a near-threshold decision of the bisection stopped
   ngspice ("timestep too small" 113 ns after the strobe), and with trtol 1 (a design run) tt
   read 1.75 mV and 1.30 % (cmp_offset_sigma's 1.2 mV missed). Cause: the tail was a wide switch
   (W/L 31), so the input pair's V_SG was vdd less the level, 0.72 / 0.61 / 0.92 V: at fast the
   pair ran in strong inversion with a low gm/I, and the NMOS cross pair decided before the pair
   had gained, so its mismatch (200 um^2 devices) and the rest entered the input several times
   over.
2. **Attempt 1, the tail as a current limit** (design runs of the block alone: ideal inputs at
   the replica's level, clk and outp through the kit's buffer, the offset bench's bisection,
   seeds 1..10 or 1..20 a corner, offset sigma at tt / slow / fast). A narrow tail lets the tail
   node fall until the pair carries what the tail passes, so the pair's V_SG is set by the tail
   current: about 0.47 V at every corner 10 ns after the strobe. With the 200 um^2 cross pair:
   tail 0.5u x 4u or 0.5u x 10u gave no decision at tt within the strobe (the gates of M5/M6
   were too much to charge); 1u x 2u gave 0.37 / 0.32 / 0.71 mV and 1u x 1u 0.52 / 0.33 / 1.25
   mV, but decisions of 290..430 ns at 1 mV. With the pair's gain the cross pair could shrink:
   at 25 um^2 (5u x 5u) the tails 1u x 2u, 0.7u x 2u and 1u x 3u gave 0.42 / 0.35 / 0.60,
   0.39 / 0.34 / 0.53 and 0.38 / 0.34 / 0.52 mV with decisions under 110 ns; 1u x 3u was kept
   (the least at fast). In the offset bench (20 fixed seeds, the circuit's level): 0.39 / 0.35 /
   0.53 mV, cut-off shift 0.29 / 0.28 / 0.34 %; `comparator` at the levels: 57 / 77 / 48 ns
   (the wide switch: 82 / 95 / 84 ns), after deciding 83 / 95 / 212 nA (was 122 / 309 / 772 nA).
3. **Attempt 1 moved the calibrated cut-off.** With C_sc unchanged, `cal` read 96.33 / 99.72 /
   93.77 kHz, codes 37 / 61 / 25 (design runs): fast under 94 kHz. Cause: the wide switch's
   kick on the replica's outputs had been part of the loop's balance: within 20 ns of the last
   strobe vrk - vr1 fell by 7.4 mV at tt and 15.6 mV at fast, and their level rose by 22 and
   44 mV (vr1's 1-unit follower restores slowly); the kick grew towards fast and so offset most
   of G's spread over the corners (r3_g_spread, +2.4 / -2.0 %). The limited tail kicks 1.6 and
   3.4 mV. Fix: C_sc x 1.034, centred between slow and fast (the trim 10u x 6.9u became 10u x
   11.2u): 100.13 / 102.81 / 97.01 kHz, codes 41 / 65 / 28 (design runs; sc_ref's header).
4. **The bench's bisection** (commit 86e8681: twelve runs of two strobes a sample, the second at
   the trial input) first ran each trial from the operating point, where the SR latch often sat
   at its metastable middle (outp and qb 0.61 V, 18 uA through both NORs): the first decision
   read +-0.82 mV at tt with no mismatch, its sign set by the output buffer's load. A decision 0
   before each trial and the latch started at 0 (`.ic`) mended that (-0.04 mV). But the clean-
   clone CI run on 9dfa463 stopped at fast sample 15 ("timestep too small" 73 ns after the
   strobe, node xb.net1): ngspice can stop while the SR latch flips. In design runs of the
   bisection over 60 to 240 fixed-seed samples a setting, one sample in about 100 stopped so
   (about one flip in 600, each trial decided 1 flipping the latch): with ngspice's default
   tolerances, trtol 1, reltol 1e-5, the trapezoidal method, and chgtol 1e-13 (the `cal` mend of
   design review R13, which ran the five stopped trials but stopped two other samples of 240);
   backward Euler (maxord 1) ran 240. The stops came at trials far from the threshold too
   (3.1 and 12.5 mV), so they belong to the flip, not to a slow decision. Fix: the bench measures
   with the ramp again (60 decisions 0.1 mV apart over +-3 mV, one flip a run), which ran 240
   samples at the corners' levels without a stop before the mend's CI run (design runs: the
   ramp deck at 0.48 / 0.54 / 0.41 V, seeds of four draws), as did 120 of this bench (two draws,
   design runs) and the CI run's 60.
5. **The DC form's level against the loop's**: on the mended circuit the offset bench reads
   483.2 / 538.5 / 405.6 mV (nominal), `cal` 484.4 / 539.6 / 408.1 mV at the last strobe (design
   runs): 1.1..2.5 mV below, where the offset hardly depends on the level any more.
6. **en_low's supply current read 37 uA at tt** (6.9 uA at slow, 128 uA at fast) in the CI run
   on 9dfa463, against 12.7 nA before: that bench's transient starts from the operating point,
   and there the comparator's SR latch sat at its metastable middle (its output 0.61 V at tt),
   which a transient without noise keeps, with current through both NOR gates and the output
   buffer. The wide-switch comparator's operating point had landed on a state. Fix: the bench
   starts the latch at 0 (`.ic`; a latch powered up settles to either state, and neither draws
   current): 12.6 / 1.95 / 164 nA at tt / slow / fast (design runs).
7. **The clean-clone CI run on 9dfa463 failed the lock check**: the lock had gained rows of the
   drawn comparator, DAC, SC resistor and bias for thetasf_core and the whole macro's limits
   (thetasf_macro), which the project had not copied. Fix: both files copied exactly; the four
   rows, held open or not built while those blocks are schematics, and the macro stand in
   `signoff/pending`.
