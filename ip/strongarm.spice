* strongarm: clocked comparator of the calibration (thetasf)
* Ports: vdd vss inp inn clk outp
* outp = 1 after a rising clk edge when v(inp) > v(inn), held by an SR latch until the next
* rising edge. clk is the search's strobe (0/vdd through an sg13g2 buffer cell).
* PMOS-input StrongARM. Its inputs (vrk, vr1) sit at the replica's level at balance, vref plus
* the 1-unit follower's V_SG: 0.48 V at tt, 0.54 V at slow, 0.41 V at fast (the `offset` bench's
* vcm_mv, which takes it from the circuit's replica; 0.40..0.54 V at the crossings of
* crossings/thetasf_crossings.toml). clk low: tail off, every internal node reset to vss (no
* current path). clk high: the pair charges p1/p2, the PMOS cross pair M3/M4 passes it to the
* latch nodes x1/x2, the NMOS cross pair M5/M6 regenerates.
* inp > inn: M2 (on inn) conducts more, x2 rises first -> S of the NOR SR latch -> outp = 1.
* The tail limits the current (W/L 1/3, in triode while deciding): the tail node falls until the
* pair carries what the tail passes, so the pair's V_SG is about 0.46..0.48 V at tt, slow and fast
* 10 ns after the strobe (nominal, the inputs at the replica's level; design runs of the block,
* schematic), where a wide switch as the tail would leave vdd less the input level, 0.72 / 0.61 /
* 0.92 V. The pair so integrates in moderate inversion, where gm/I is high: its gain to x1/x2
* before M5/M6 regenerate is high, and M5/M6's mismatch enters the input divided by it. (With the
* wide switch the pair ran in strong inversion at fast, M5/M6 decided before it had gained, and
* the offset grew as the input level fell: the failure notes, the comparator's level.)
* Offset: input pair W*L = 32 um^2 each, sigma(VT) = 2.2 mV*um/sqrt(32 um^2) = 0.39 mV each, the
* floor; M5/M6 25 um^2 each. `offset` bench (schematic, 20 fixed seeds, the replica's level):
* sigma 0.39 / 0.36 / 0.53 mV at tt / slow / fast. Decision (`comparator` bench, +-10 mV, clk at
* the pin to outp, the inputs at 0.48 / 0.53 / 0.40 V): 57 / 77 / 48 ns at tt / slow / fast;
* 106 ns at slow with the inputs at 0.60 V, 50 ns at fast at 0.35 V: far inside the 1 us strobe.
* The strobe's kick on vrk - vr1 (the replica's outputs) is a quarter of the wide switch's: -1.6 /
* -3.4 mV against -7.4 / -15.6 mV at tt / fast, 20 ns after the last strobe (`cal` with vr1 and
* vrk saved, sf_replica extracted, design runs), so the loop's balance moved and C_sc was
* re-centred for it (sc_ref's header).
.subckt strongarm vdd vss inp inn clk outp
* --- clock inverter (ckb: low while clk is high)
XPI ckb clk vdd vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic size (P twice N): ckb drives small gates
XNI ckb clk vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic size (P twice N): ckb drives small gates
* --- tail: a current-limiting switch (header). Its gate ckt is ckb delayed by two inverters, so
* the reset switches are off before the pair starts to charge p1/p2
XPI2 ck2 ckb vdd vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic size (P twice N): only the delay of two gates is wanted
XNI2 ck2 ckb vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic size (P twice N): only the delay of two gates is wanted
XPI3 ckt ck2 vdd vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic size (P twice N): only the delay of two gates is wanted
XNI3 ckt ck2 vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic size (P twice N): only the delay of two gates is wanted
XMT tail ckt vdd vdd sg13_lv_pmos W=1u L=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ W/L 1/3: limits the tail current, so the pair's V_SG (~0.47 V) is set by the current, not by the input level
* --- input pair: W*L = 32 um^2 each (offset), wells on vdd
XM1 p1 inp tail vdd sg13_lv_pmos W=16u L=2u ng=2 ad=5.44p as=5.44p pd=16.68u ps=16.68u  $ W*L 32 um^2: sigma(VT) 0.39 mV (offset)
XM2 p2 inn tail vdd sg13_lv_pmos W=16u L=2u ng=2 ad=5.44p as=5.44p pd=16.68u ps=16.68u  $ W*L 32 um^2: sigma(VT) 0.39 mV (offset)
* --- PMOS cross pair (cascode of the pair, regenerates); W=4u L=2u for matching (0.78 mV each,
* divided by the pair's gain at the decision)
XM3 x1 x2 p1 vdd sg13_lv_pmos W=4u L=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 4u x 2u: 0.78 mV each, divided by the pair's gain
XM4 x2 x1 p2 vdd sg13_lv_pmos W=4u L=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 4u x 2u: 0.78 mV each, divided by the pair's gain
* --- NMOS cross pair: it regenerates once the pair has gained (the tail above), so its VT
* mismatch enters the input divided by that gain. W=5u L=5u: sigma(VT) = 3.9 mV*um/sqrt(25 um^2)
* = 0.78 mV each, and a gate an eighth of the first cut's 200 um^2, which x1/x2 charge
XM5 x1 x2 vss vss sg13_lv_nmos W=5u L=5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ NMOS cross pair, 25 um^2: divided by the pair's gain; small gate, fast decision
XM6 x2 x1 vss vss sg13_lv_nmos W=5u L=5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ NMOS cross pair, 25 um^2: divided by the pair's gain; small gate, fast decision
* --- reset switches to vss while clk is low (minimum devices)
XR1 p1 ckb vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size: least load on the node
XR2 p2 ckb vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size: least load on the node
XR3 x1 ckb vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size: least load on the node
XR4 x2 ckb vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size: least load on the node
* --- SR latch of two NOR2 gates: q = NOR(x1, qb) = outp, qb = NOR(x2, q); x1 = x2 = 0 holds
XPA1 na1 x1 vdd vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic size: the latch only holds the decision
XPA2 outp qb na1 vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic size: the latch only holds the decision
XNA1 outp x1 vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic size: the latch only holds the decision
XNA2 outp qb vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic size: the latch only holds the decision
XPB1 nb1 x2 vdd vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic size: the latch only holds the decision
XPB2 qb outp nb1 vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic size: the latch only holds the decision
XNB1 qb x2 vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic size: the latch only holds the decision
XNB2 qb outp vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic size: the latch only holds the decision
* estimated wire loads: equal on both sides of the latch, so they add no offset
Cw_tail tail vss 5f  $ estimated wire load of the tail
Cw_p1 p1 vss 3f  $ estimated wire load, equal on both sides: no offset
Cw_p2 p2 vss 3f  $ estimated wire load, equal on both sides: no offset
Cw_x1 x1 vss 3f  $ estimated wire load, equal on both sides: no offset
Cw_x2 x2 vss 3f  $ estimated wire load, equal on both sides: no offset
Cw_outp outp vss 5f  $ estimated wire load of the output
.ends strongarm
