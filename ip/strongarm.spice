* strongarm: clocked comparator of the calibration (thetasf)
* Ports: vdd vss inp inn clk outp
* outp = 1 after a rising clk edge when v(inp) > v(inn), held by an SR latch until the next
* rising edge. clk is the search's strobe (0/vdd through an sg13g2 buffer cell).
* PMOS-input StrongARM: the inputs (vrk, vr1) sit at ~0.6 V at tt; with the tail at vdd the pair
* has V_SG ~ 0.5..0.7 V at vdd 1.14..1.32 V. clk low: tail off, every internal node reset to vss
* (no current path: 0 static current). clk high: the pair charges p1/p2, the PMOS cross pair
* M3/M4 passes it to the latch nodes x1/x2, the NMOS cross pair M5/M6 regenerates.
* inp > inn: M2 (on inn) conducts more, x2 rises first -> S of the NOR SR latch -> outp = 1.
* Offset: input pair W*L = 32 um^2 each, sigma(VT) = 2.2 mV*um/sqrt(32 um^2) = 0.39 mV each,
* 0.55 mV for the pair. Input-referred weights of a 5 mV VT shift (nominal models): pair 1.00,
* PMOS cross pair M3/M4 0.04, NMOS cross pair M5/M6 1.24: the NMOS pair decides while the
* input pair has hardly gained (x1/x2 start at vss), so M5/M6 are large (200 um^2 each, 0.49 mV
* at the input for the pair). Measured sigma(os) over 20 samples at tt: benches/comparator.sp
* (first cuts with M5/M6 at 2 and 8 um^2: 1.49 and 1.87..2.0 mV). Decision ~90 ns at tt (large
* M5/M6 on x1/x2), far inside the 1 us strobe.
.subckt strongarm vdd vss inp inn clk outp
* --- clock inverter (ckb: low while clk is high)
XPI ckb clk vdd vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic size (P twice N): ckb drives small gates
XNI ckb clk vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic size (P twice N): ckb drives small gates
* --- tail switch: wide, short, so the tail sits close to vdd while deciding. Its gate ckt is ckb
* delayed by two inverters, so the reset switches are off before the pair starts to charge p1/p2
XPI2 ck2 ckb vdd vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic size (P twice N): only the delay of two gates is wanted
XNI2 ck2 ckb vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic size (P twice N): only the delay of two gates is wanted
XPI3 ckt ck2 vdd vdd sg13_lv_pmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ logic size (P twice N): only the delay of two gates is wanted
XNI3 ckt ck2 vss vss sg13_lv_nmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic size (P twice N): only the delay of two gates is wanted
XMT tail ckt vdd vdd sg13_lv_pmos W=4u L=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ W/L 31: the tail sits close to vdd while deciding
* --- input pair: W*L = 32 um^2 each (offset), wells on vdd
XM1 p1 inp tail vdd sg13_lv_pmos W=16u L=2u ng=2 ad=5.44p as=5.44p pd=16.68u ps=16.68u  $ W*L 32 um^2: sigma(VT) 0.39 mV (offset)
XM2 p2 inn tail vdd sg13_lv_pmos W=16u L=2u ng=2 ad=5.44p as=5.44p pd=16.68u ps=16.68u  $ W*L 32 um^2: sigma(VT) 0.39 mV (offset)
* --- PMOS cross pair (cascode of the pair, regenerates); W=4u L=2u for matching (0.78 mV each,
* divided by the pair's gain at the decision)
XM3 x1 x2 p1 vdd sg13_lv_pmos W=4u L=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 4u x 2u: 0.78 mV each, enters at 0.04:1
XM4 x2 x1 p2 vdd sg13_lv_pmos W=4u L=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 4u x 2u: 0.78 mV each, enters at 0.04:1
* --- NMOS cross pair: it decides before the pair has gained (x1/x2 start at vss, so its VT
* mismatch enters the input at 1.24:1, measured with a 5 mV shift; M3/M4 enter at 0.04:1).
* W=20u L=10u: sigma(VT) = 3.9 mV*um/sqrt(200 um^2) = 0.28 mV, 0.49 mV at the input for the pair
XM5 x1 x2 vss vss sg13_lv_nmos W=20u L=10u ng=2 ad=6.8p as=6.8p pd=20.68u ps=20.68u  $ NMOS cross pair: enters at 1.24:1, so 200 um^2 (0.28 mV each)
XM6 x2 x1 vss vss sg13_lv_nmos W=20u L=10u ng=2 ad=6.8p as=6.8p pd=20.68u ps=20.68u  $ NMOS cross pair: enters at 1.24:1, so 200 um^2 (0.28 mV each)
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
