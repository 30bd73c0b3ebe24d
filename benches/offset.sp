offset: cut-off shift that the comparator's offset causes, one mismatch sample a run
* fc_shift_pct = 100 * os_mv / slope_mv (signed). os_mv: this sample's strongarm offset, found as
* in benches/comparator.sp (clk 1 MHz through an sg13g2_buf_1, inn at vcm, inp ramped -3..+3 mV
* over 60 decisions (0.1 mV apart), input where outp first rises; sigma_os is about 0.65 mV, so +-3 mV is
* beyond 4.5 sigma). slope_mv: the error slope at balance, d(vrk - vr1)/d(ln gm), taken in this
* run (design review R9) from the circuit's sf_replica, vref from the IP's bias at the corner's
* ibias: vrk - vr1 = I_sc*R_sc - dV(I_F), and at balance I_sc*R_sc = dV, so the loop's slope
* d(vrk - vr1)/d(ln I_F) is dV - d(dV)/d(ln I_F), dV = vr1 - vrk with both followers' gates on
* one node, from I_F = 245 nA +-5 % (around the balance; the replica bench prints it, if_bal_na).
* It is divided by d(ln gm)/d(ln I_F) of one filter follower (unit device, own well, gate 0.40 V,
* drain 0.25 V) from currents 5 % apart. This DC form leaves out the SC path's own change with
* I_F; the clocked loop (sf_replica and sc_ref at 245 and 257.25 nA, read at the strobe phase
* after each level settled) read 128.74 mV at tt against the DC form's 130.29 mV (+1.2 %; both
* schematic, design runs), at nine times the run time.
.include benches/fixture.spice
.param vcm=0.6
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
* --- comparator
Vck ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XB clk ck0 vdd 0 sg13g2_buf_1
Vn inn 0 {vcm}
Vp inp 0 pwl(0 {vcm-3m} 3u {vcm-3m} 63u {vcm+3m})
XCMP vdda 0 inp inn clk outp strongarm
* --- the replica (en_cal high), both followers' gates on vref (from the IP's bias at the corner's
* ibias, with a bench copy of I_F returned into it as sc_ref returns its own); I_F from a
* unit-sink diode, swept 245 nA +-5 %
Vddc vddc 0 {vdd}
Iif0 vdd nbias 245n
Iret vdd vref 245n
XND nbias nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xib vdd ibias tb_ibias iset={ibias}
Xbias vdd 0 ibias vdd vdd vref bias
XRP vddc 0 nbias vdd vref vref vr1 vrk sf_replica
* --- one filter follower for d(ln gm)/d(ln I_F), fed by a bench current
Iif vdd nb0 250n
Vsn nb0 sf 0
Vgf gf 0 0.40
Vdf df 0 0.25
XF df gf sf sf sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u
.options method=gear reltol=1e-4 rshunt=1e12
.save v(inp) v(inn) v(outp) v(sf) i(Vsn) v(vr1) v(vrk)
.control
set num_threads=1
* the follower at the loop's lower level (245 nA) and 5 % steps
let ifa = 245e-9
let ifs = 0.05*ifa
let ifc = ifa + 2.5*ifs
* three currents 5 % apart from the balance current (one dc sweep, one plot); tight tolerances,
* since gm's 5 % change is a second difference of the source voltage
option reltol=1e-6 vntol=1e-9 abstol=1e-14
dc Iif $&ifa $&ifc $&ifs
let cur = i(Vsn)
let sfv = v(sf)
* gm around the lower and the upper pair of points, then d(ln gm)/d(ln I_F)
let gma = (cur[1]-cur[0])/(sfv[1]-sfv[0])
let gmb = (cur[2]-cur[1])/(sfv[2]-sfv[1])
let dlngm_dlni = ln(gmb/gma)/ln(cur[2]/cur[1])
echo "dlngm_dlni = $&dlngm_dlni"
set dln_s = "$&dlngm_dlni"
* the loop's slope at balance: vrk - vr1 = I_sc*R_sc - dV(I_F), with I_sc*R_sc = dV at balance,
* so d(vrk - vr1)/d(ln I_F) = dV - d(dV)/d(ln I_F), dV = vr1 - vrk with both gates on one node
option reltol=1e-6 vntol=1e-9 abstol=1e-14
dc Iif0 232.75e-9 257.5e-9 12.25e-9
let dv = v(vr1) - v(vrk)
let dvdln = (dv[2] - dv[0])/ln(257.25/232.75)
let loop_mv = (dv[1] - dvdln)*1000
let dv_mv = dv[1]*1000
echo "dv_mv = $&dv_mv"
echo "loop_slope_mv = $&loop_mv"
let slope_mv = loop_mv/$dln_s
echo "slope_mv = $&slope_mv"
set slope_s = "$&slope_mv"
* --- the comparator's offset
option reltol=1e-4 vntol=1e-6 abstol=1e-12
tran 10n 65u
let vd = v(inp)-v(inn)
meas tran tflip when v(outp)=0.6 rise=1 from=3u to=64u
meas tran vflip find vd at=tflip
let os_mv = vflip*1000
echo "os_mv = $&os_mv"
let slope_mv = $slope_s
let fc_shift_pct = 100*os_mv/slope_mv
echo "fc_shift_pct = $&fc_shift_pct"
.endc
.end
