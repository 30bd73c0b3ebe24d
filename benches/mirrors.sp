mirrors: each copy of I_F over the nbias diode's current, for the mismatch ranking (design review R12)
* The IP's blocks at a fixed code (code 42, half high: about tt's calibrated state with N0 = 56), en and en_cal high,
* clk held low; the SC resistor's DC equivalent, a bench resistor rsc (1/(f_clk*C_sc), C_sc =
* 1.93 pF at tt) from vx to vref, so that sc_ref's copy of I_F, vx, vref and the replica sit near
* their balance. One .op a sample; run with `signoff sim crossings/thetasf_crossings.toml mirrors
* --corner tt --samples N --schematic` (the devices are read by name, which an extracted netlist
* renumbers): the sigmas of the figures rank the contributors (crossings/mirrors.py). Currents
* are the devices' own drain currents.
*
* The calibrated cut-off (see sf_replica and sc_ref): at balance
*   I_sc*R_sc = n*U_T*ln(64*I_r1/I_rK) + dVT(M1 - MK) + V_os(comparator)
* and f_c ~ gm1/Ca = I_1/(n*U_T*Ca), with I_1 = the filter follower's current (its sink at A).
* Hence, relative to nominal, each figure below is the contributor's share of f_c in % (the
* sigma over samples ignores the systematic part, 100*ln(x) ~ 100*dx/x):
*   fc_sink_pct   100*ln(mean of I_1p, I_1n over I_d)   filter sinks XMSp, XMSn (with the diode)
*   fc_sc_pct    -100*ln(I_sc/I_d)                       sc_ref's copy (XNS1..4 -> XPD1..4 -> XPO)
*   fc_rep_pct    100*ln(e_rep/(n*U_T*ln 64))            the replica's whole term e_rep =
*                                                        (vx - vref) - (vrk - vr1): copies and dVT
*                                                        (n = 1.287, the follower's, sf_biquad)
*   fc_repcopy_pct 100*ln(I_r1/I_rK)/ln(64)              the replica's two PMOS copies alone
*   fc_mirrors_pct  fc_sink_pct + fc_sc_pct + fc_rep_pct: the sum (the diode cancels in it)
* The filter's Q goes as sqrt(gm1/gm2) ~ sqrt(I_1/I_2), I_2 = 2*I_ref - I_1 (top sources XMT1, XMT2
* from XMPD and XMR); f_-3dB goes as f0*Q = gm1/Ca to first order, so I_2 moves Q, not f_c:
*   q_p_pct, q_n_pct  -50*ln(I_2/I_1) on each side;  i2_i1_p, i2_i1_n  the ratios themselves
* Ratios printed too: sink_p, sink_n, ref_top (XMR), sc_copy, rep1, repk (each over I_d).
* The DAC and bias (design review R15): I_F at the fixed code over the ibias pin's diode current,
* split into the NMOS copy of the pin's diode (bias XMd against cs_dac7's XMcp) and the PMOS
* reference against the unit sources (XMpr against the N0 + code + 1/2 units):
*   dac_copy_pct  100*ln(I_cp/I_diode) (I_cp over its nominal: the copy ratio's systematic part
*                 is left in, its sigma is the mismatch), dac_units_pct 100*ln(I_d/I_cp),
*   dac_if_pct    their sum, 100*ln(I_d/I_diode): I_F's share at a fixed code
*   code_pct      the code's shift in % of (N0 + code): the loop asks for fc_sc_pct + fc_rep_pct
*                 more I_F (sc_ref's copy and the replica set the balance), the DAC gives
*                 dac_if_pct more at each code: code_pct = fc_sc_pct + fc_rep_pct - dac_if_pct
.param code=42 rsc=518k vicm=0.40
.include benches/fixture.spice
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xib vddb ibias tb_ibias iset={ibias}
Ven en 0 {vdd}
Vencal en_cal 0 {vdd}
Vclk clk 0 0
* code bits from the parameter, half high (the half-LSB cell on)
Vc6 c6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vc5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0 c0 0 {vdd*(code - 2*floor(code/2))}
Vhalf half 0 {vdd}
Xbias vdd 0 ibias en en_cal vref bias
Xdac vdd 0 ibias en c6 c5 c4 c3 c2 c1 c0 half nbias cs_dac7
Vinp inp 0 {vicm}
Vinn inn 0 {vicm}
Xbq vdd 0 inp inn outp outn nbias sf_biquad
Xlp outp 0 tb_load
Xln outn 0 tb_load
Xrep vdd 0 nbias en_cal vx vref vr1 vrk sf_replica
Xsc vdd 0 clk en_cal nbias vref vx sc_ref
* the SC resistor's DC equivalent (bench element), with an ammeter
Rsc vx rs {rsc}
Vsc rs vref 0
* the temperature in kelvin, for U_T
Bt tk 0 V = temper + 273.15
Rt tk 0 1meg
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let id = @n.xdac.xmnb.nsg13_lv_nmos[ids]
let i1p = @n.xbq.xmsp.nsg13_lv_nmos[ids]
let i1n = @n.xbq.xmsn.nsg13_lv_nmos[ids]
let iref = @n.xbq.xmr.nsg13_lv_nmos[ids]
let i2p = @n.xbq.xm2pa.nsg13_lv_nmos[ids]
let i2n = @n.xbq.xm2na.nsg13_lv_nmos[ids]
let isc = abs(@n.xsc.xpo.nsg13_lv_pmos[ids])
let ir1 = abs(@n.xrep.xpo1.nsg13_lv_pmos[ids])
let irk = abs(@n.xrep.xpok.nsg13_lv_pmos[ids])
let ir = i(vsc)
let idio = @n.xbias.xmd.nsg13_lv_nmos[ids]
let icp = @n.xdac.xmcp.nsg13_lv_nmos[ids]
let ipr = abs(@n.xdac.xmpr.nsg13_lv_pmos[ids])
let id_na = id*1e9
let isc_chk = ir/isc
let sink_p = i1p/id
let sink_n = i1n/id
let ref_top = iref/id
let sc_copy = isc/id
let rep1 = ir1/id
let repk = irk/id
let i2_i1_p = i2p/i1p
let i2_i1_n = i2n/i1n
let erep = (v(vx) - v(vref)) - (v(vrk) - v(vr1))
let erep_mv = erep*1000
let fc_sink_pct = 100*ln((sink_p + sink_n)/2)
let fc_sc_pct = -100*ln(sc_copy)
let ut = 1.380649e-23*v(tk)/1.602177e-19
let fc_rep_pct = 100*ln(erep/(1.287*ut*ln(64)))
let fc_repcopy_pct = 100*ln(rep1/repk)/ln(64)
let fc_mirrors_pct = fc_sink_pct + fc_sc_pct + fc_rep_pct
let q_p_pct = -50*ln(i2_i1_p)
let dac_copy_pct = 100*ln(icp/idio)
let dac_units_pct = 100*ln(id/icp)
let dac_if_pct = 100*ln(id/idio)
let code_pct = fc_sc_pct + fc_rep_pct - dac_if_pct
let idio_na = idio*1e9
let ipr_icp = ipr/icp
let q_n_pct = -50*ln(i2_i1_n)
let vx_v = v(vx)
let vref_v = v(vref)
let vrd_mv = (v(vrk) - v(vr1))*1000
echo "id_na = $&id_na"
echo "isc_check = $&isc_chk"
echo "sink_p = $&sink_p"
echo "sink_n = $&sink_n"
echo "ref_top = $&ref_top"
echo "sc_copy = $&sc_copy"
echo "rep1 = $&rep1"
echo "repk = $&repk"
echo "i2_i1_p = $&i2_i1_p"
echo "i2_i1_n = $&i2_i1_n"
echo "erep_mv = $&erep_mv"
echo "vx_v = $&vx_v"
echo "vref_v = $&vref_v"
echo "vrk_minus_vr1_mv = $&vrd_mv"
echo "fc_sink_pct = $&fc_sink_pct"
echo "fc_sc_pct = $&fc_sc_pct"
echo "fc_rep_pct = $&fc_rep_pct"
echo "fc_repcopy_pct = $&fc_repcopy_pct"
echo "fc_mirrors_pct = $&fc_mirrors_pct"
echo "q_p_pct = $&q_p_pct"
echo "idio_na = $&idio_na"
echo "ipr_icp = $&ipr_icp"
echo "dac_copy_pct = $&dac_copy_pct"
echo "dac_units_pct = $&dac_units_pct"
echo "dac_if_pct = $&dac_if_pct"
echo "code_pct = $&code_pct"
echo "q_n_pct = $&q_n_pct"
.endc
.end
