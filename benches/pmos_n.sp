* pmos_n: slope factor n = I/(gm*U_T) of sf_biquad's follower unit device and of its M2
* M1: sg13_lv_pmos W=32u ng=4 L=2u, n-well tied to its source, V_SD = 0.35 V (its bias point in
*     sf_biquad: source 0.68 V, drain at node A 0.35 V), V_SG swept, n read at I = 250 nA.
* M2: 8 segments sg13_lv_nmos W=4u ng=4 L=0.2u in series, V_DS = 0.68 V, n read at 250 nA.
* gm is taken as I*d(ln I)/dV_G, so n = 1/(U_T*d(ln I)/dV_G); U_T = k*T/q at the run's temperature.
* Each meas target is preset to -1: a failed meas prints -1, not an old value.
Vs  s 0 0.7
Vd  d 0 0.35
Vsg s g 0.28
XM1 d g s s sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u
Vdn dn 0 0.68
Vgn gn 0 0.3
XM2a dn gn n1 0 sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u
XM2b n1 gn n2 0 sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u
XM2c n2 gn n3 0 sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u
XM2d n3 gn n4 0 sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u
XM2e n4 gn n5 0 sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u
XM2f n5 gn n6 0 sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u
XM2g n6 gn n7 0 sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u
XM2h n7 gn 0 0 sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u
* temperature of the run, for U_T
Bt tk 0 V = temper + 273.15
Rt tk 0 1meg
.control
set num_threads=1
* M1: V_SG sweep, 0.2 mV steps
dc Vsg 0.05 0.50 0.0002
let ut = 1.380649e-23*mean(v(tk))/1.602177e-19
let ut_mv = ut*1000
let ip = i(Vd)
let lnip = ln(abs(ip)+1e-18)
let slp = deriv(lnip)
let nvec = 1/(slp*ut+1e-30)
let m_vsg = -1
let m_n = -1
meas dc m_vsg find v-sweep when ip=250e-9
meas dc m_n find nvec when ip=250e-9
let n = m_n
let vsg_v = m_vsg
let gm1_us = 0.25/(n*ut)
echo "ut_mv = $&ut_mv"
echo "n = $&n"
echo "vsg_v = $&vsg_v"
echo "gm1_us = $&gm1_us"
* M2: V_GS sweep
dc Vgn 0.02 0.60 0.0002
let ut = 1.380649e-23*mean(v(tk))/1.602177e-19
let in = -i(Vdn)
let lnin = ln(abs(in)+1e-18)
let sln = deriv(lnin)
let nnvec = 1/(sln*ut+1e-30)
let m_vgs2 = -1
let m_n2 = -1
meas dc m_vgs2 find v-sweep when in=250e-9
meas dc m_n2 find nnvec when in=250e-9
let n_m2 = m_n2
let vgs_m2_v = m_vgs2
echo "n_m2 = $&n_m2"
echo "vgs_m2_v = $&vgs_m2_v"
.endc
.end
