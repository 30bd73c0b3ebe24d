offset: cut-off shift that the comparator's offset causes, one mismatch sample a run
* fc_shift_pct = 100 * os_mv / slope_mv (signed). os_mv: this sample's strongarm offset, found as
* in benches/comparator.sp (clk 1 MHz through an sg13g2_buf_1, inn at vcm, inp ramped -6..+6 mV
* over 240 decisions, input where outp first rises). slope_mv: the error slope at balance,
* d(vrk - vr1)/d(ln gm): the whole loop's d(vrk - vr1)/d(ln I_F) at balance, typed in from
* benches/replica.sp at tt (121.5 mV), divided by d(ln gm)/d(ln I_F) of one filter follower (unit
* device, own well, gate 0.40 V, drain 0.25 V) measured here from currents 5 % apart. (A static
* estimate from sf_replica alone, both gates on one voltage, dV - d(dV)/d(ln I_F) = 130 mV at tt,
* leaves out the SC path's own change with I_F and reads ~7 % high; it also tripled the run time,
* so it is not in this deck.)
.param vcm=0.6
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
* --- comparator
Vck ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XB clk ck0 vdd 0 sg13g2_buf_1
Vn inn 0 {vcm}
Vp inp 0 pwl(0 {vcm-6m} 3u {vcm-6m} 243u {vcm+6m})
XCMP vdda 0 inp inn clk outp strongarm
* --- one filter follower for d(ln gm)/d(ln I_F), fed by a bench current at the balance current
Iif vdd nb0 250n
Vsn nb0 sf 0
Vgf gf 0 0.40
Vdf df 0 0.25
XF df gf sf sf sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u
.options method=gear reltol=1e-4 rshunt=1e12
.save v(inp) v(inn) v(outp) v(sf) i(Vsn)
.control
set num_threads=1
* balance current at tt from benches/replica.sp (if_bal_na), in A, and its 5 % steps
let ifa = 248.1e-9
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
* the whole loop's slope: d(vrk - vr1)/d(ln I_F) = 121.5 mV at balance, typed in from
* benches/replica.sp at tt (mv_per_lsb*118 = 1.0295 mV * 118), divided by this sample's
* d(ln gm)/d(ln I_F)
let slope_mv = 121.5/dlngm_dlni
echo "slope_mv = $&slope_mv"
set slope_s = "$&slope_mv"
* --- the comparator's offset
option reltol=1e-4 vntol=1e-6 abstol=1e-12
tran 10n 245u
let vd = v(inp)-v(inn)
meas tran tflip when v(outp)=0.6 rise=1 from=3u to=244u
meas tran vflip find vd at=tflip
let os_mv = vflip*1000
echo "os_mv = $&os_mv"
let slope_mv = $slope_s
let fc_shift_pct = 100*os_mv/slope_mv
echo "fc_shift_pct = $&fc_shift_pct"
.endc
.end
