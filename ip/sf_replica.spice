* sf_replica: gm replica of the filter's follower for the calibration (thetasf)
* Ports: vdd vss nbias en_cal vx vref vr1 vrk
*
* Two PMOS source followers built from the filter's unit device (sg13_lv_pmos W=32u ng=4 L=2u),
* each follower in its own n-well with its bulk tied to its source, each biased by a PMOS copy of
* I_F: the 1-unit follower M1 with its gate on vref (the SC resistor's lower terminal), source vr1;
* the K = 64-unit follower MK1..MK64 (one well) with its gate on vx (the higher terminal), source vrk.
* At equal currents: vrk - vr1 = (vx - vref) - n*U_T*ln 64 = I_F*R_sc - dV (dV ~ 140 mV at tt).
* Balance (set by sc_ref's C_sc): G = gm*R_sc, measured by benches/replica.sp (replica plus one
* filter follower at balance, design review R3): G = 3.60 at tt (0.866*ln 64), C_sc centred on it
* in sc_ref. Besides the inversion level (~3 %), the PMOS copies of I_F here and in sc_ref run
* ~11 % above the nbias diode's current (unit sinks at V_DS ~ 0.6 V against 0.29 V); their ratio
* to the filter's sinks is the open item for G's spread over corners.
* Drains go to vss: V_SD ~ 0.6 V against ~0.43 V in the filter; in weak inversion gm/I hardly
* depends on V_SD (saturated above ~4 U_T); the bench's G includes the difference.
* The K group's gate (about 64 unit gates, mostly bootstrapped by its own well) sits on vx, whose
* hold capacitor (sc_ref) counts it in its settling (benches/replica.sp, settle_us).
* At balance vr1 = vrk, so both current sources see the same V_SD: their gds cancels.
* Supply while calibrating: 4*I_F (2*I_F in the PMOS diode, I_F per follower), ~1.0 uA at tt.
* en_cal low: the unit sinks are cut, the PMOS gate is pulled to vdd, vr1 and vrk are pulled to vss
* (0 current, outputs defined).
.subckt sf_replica vdd vss nbias en_cal vx vref vr1 vrk
* --- enable inverter (en_calb), logic sizes, 0 static current
XPI enb en_cal vdd vdd sg13_lv_pmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ enable inverter: logic size, 0 static current
XNI enb en_cal vss vss sg13_lv_nmos W=0.3u L=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ enable inverter: logic size, 0 static current
* --- PMOS copy of I_F: two unit sinks (the project's mirror unit, averages two draws) into a
* two-unit PMOS diode; each output is one PMOS unit, so each follower gets I_F.
* Sinks W=2u L=16u: the project's unit sink (the W/L of nbias's diode, four times the first cut's
* area for matching, design review R12).
XNS1 ds1 nbias vss vss sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit sink: nbias diode's W/L, 4x first cut's area (R12)
XNS2 ds2 nbias vss vss sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit sink: nbias diode's W/L, 4x first cut's area (R12)
* enable switches in the sinks' drains: small Ron against the sinks' ~0.3 V headroom
XNE1 pg en_cal ds1 vss sg13_lv_nmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ enable switch: small Ron vs the sinks' ~0.3 V headroom
XNE2 pg en_cal ds2 vss sg13_lv_nmos W=1u L=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ enable switch: small Ron vs the sinks' ~0.3 V headroom
* PMOS mirror unit W=2u L=10u: IC ~ 10 at 250 nA, gm/I ~ 8/V, sigma(VT) = 2.2mV*um/sqrt(20um^2)
* = 0.5 mV, i.e. ~0.4 % current mismatch; V_SG ~ 0.55 V leaves V_SD >= 0.45 V at 1.14 V.
XPD1 pg pg vdd vdd sg13_lv_pmos W=2u L=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ PMOS mirror unit (~0.4 % mismatch), one per sink
XPD2 pg pg vdd vdd sg13_lv_pmos W=2u L=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ PMOS mirror unit (~0.4 % mismatch), one per sink
* pull the PMOS gate to vdd when en_cal is low
XPU pg en_cal vdd vdd sg13_lv_pmos W=0.5u L=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ pulls pg to vdd with en_cal low: logic size, minimum L
XPO1 vr1 pg vdd vdd sg13_lv_pmos W=2u L=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ one mirror unit: I_F into the 1-unit follower (vr1)
XPOK vrk pg vdd vdd sg13_lv_pmos W=2u L=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ one mirror unit, as XPO1: I_F into the K-unit follower
* --- 1-unit follower (own well tied to its source)
XM1 vss vref vr1 vr1 sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ the filter's follower unit, own well at its source
* --- K = 64-unit follower: 64 repeated unit instances, one well tied to vrk
XMK1 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK2 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK3 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK4 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK5 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK6 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK7 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK8 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK9 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK10 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK11 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK12 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK13 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK14 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK15 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK16 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK17 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK18 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK19 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK20 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK21 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK22 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK23 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK24 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK25 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK26 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK27 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK28 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK29 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK30 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK31 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK32 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK33 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK34 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK35 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK36 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK37 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK38 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK39 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK40 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK41 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK42 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK43 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK44 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK45 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK46 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK47 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK48 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK49 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK50 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK51 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK52 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK53 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK54 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK55 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK56 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK57 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK58 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK59 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK60 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK61 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK62 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK63 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
XMK64 vss vx vrk vrk sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u  $ K unit (the filter's unit); 64 set dV = n*U_T*ln 64
* --- outputs defined with en_cal low (off while calibrating)
XNP1 vr1 enb vss vss sg13_lv_nmos W=0.3u L=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ output to vss with en_cal low: logic size
XNPK vrk enb vss vss sg13_lv_nmos W=0.3u L=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ output to vss with en_cal low: logic size
* --- output caps against the comparator's kickback: when the strobe turns the StrongARM's tail
* on, its input pair kicks both inputs; vrk carries the K-unit follower's large source and well
* capacitance, vr1 almost none, so the kick was differential (-60 mV on vrk - vr1 for ~20 ns,
* a +34 mV decision offset in the whole-circuit cal run). MIM on both outputs makes the kick
* small and nearly common-mode; it also filters the SC ripple equally on both sides.
XCO1_1 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_2 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_3 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_4 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_5 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_6 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_7 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_8 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_9 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_10 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_11 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_12 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_13 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_14 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_15 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_16 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_17 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_18 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_19 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCO1_20 vr1 vss cap_cmim w=10u l=10u  $ vr1 kickback cap unit: 10u x 10u MIM; 20 here, 10 on vrk (K group's own capacitance)
XCOK_1 vrk vss cap_cmim w=10u l=10u  $ vrk kickback cap unit: 10u x 10u MIM; 10 units, the K group adds its source and well
XCOK_2 vrk vss cap_cmim w=10u l=10u  $ vrk kickback cap unit: 10u x 10u MIM; 10 units, the K group adds its source and well
XCOK_3 vrk vss cap_cmim w=10u l=10u  $ vrk kickback cap unit: 10u x 10u MIM; 10 units, the K group adds its source and well
XCOK_4 vrk vss cap_cmim w=10u l=10u  $ vrk kickback cap unit: 10u x 10u MIM; 10 units, the K group adds its source and well
XCOK_5 vrk vss cap_cmim w=10u l=10u  $ vrk kickback cap unit: 10u x 10u MIM; 10 units, the K group adds its source and well
XCOK_6 vrk vss cap_cmim w=10u l=10u  $ vrk kickback cap unit: 10u x 10u MIM; 10 units, the K group adds its source and well
XCOK_7 vrk vss cap_cmim w=10u l=10u  $ vrk kickback cap unit: 10u x 10u MIM; 10 units, the K group adds its source and well
XCOK_8 vrk vss cap_cmim w=10u l=10u  $ vrk kickback cap unit: 10u x 10u MIM; 10 units, the K group adds its source and well
XCOK_9 vrk vss cap_cmim w=10u l=10u  $ vrk kickback cap unit: 10u x 10u MIM; 10 units, the K group adds its source and well
XCOK_10 vrk vss cap_cmim w=10u l=10u  $ vrk kickback cap unit: 10u x 10u MIM; 10 units, the K group adds its source and well
.ends sf_replica
