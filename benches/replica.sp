replica: sf_replica + sc_ref at balance, sign change (R1), G at balance (R3), settling
* Bench sources (outside the blocks): nbias from a unit-sink NMOS diode (W=2u L=16u, the DAC's
* nbias diode) fed by a bench current; vref from the IP's own `bias` block at the corner's ibias
* (design review R8: a bench copy of vref sat ~0.13 V away from the circuit's point); clk 1 MHz,
* 2 ns edges, through an sg13g2_buf_1; en and en_cal high.
* Pass 1: I_F at 200/250/300 nA -> first estimate of the balance. Pass 2: five levels 1 LSB
* (I_F/118) apart around it, 30 us each (the search's bit time): vrk - vr1 at the strobe phase
* (2 ns after a rising clk edge), balance by interpolation (if_bal_na). Then I_F = if_bal, +1/8
* and back: settle_us = clocks until vrk - vr1 at the strobe phase stays within 0.1 LSB of its
* final value. G = gm*R_sc at balance: gm of one filter follower (unit device, own well, gate
* 0.40 V, drain 0.25 V, source fed by I_F) from +-2.5 % current steps; R_sc = 1/(f_clk*C_sc).
* C_sc is measured in this run (design review R9: no count typed in): sc_ref's own flying
* capacitor, its subcircuit sc_ref_csc, charged by 1 uA for 1 us.
.include benches/fixture.spice
.param if_na=250
.param sa=1 sb=0 ic=250n lsb={250n/118} ib=250n
Vdd vdd 0 {vdd}
* the blocks' own supply (idd_cal_ua: sf_replica + sc_ref while calibrating)
Vddc vddc 0 {vdd}
* --- nbias: bench unit-sink diode; pass 1 (sa) and pass 2 (sb) staircases
Ia vdd nbias pwl(0 {sa*200n} 40u {sa*200n} 40.01u {sa*250n} 70u {sa*250n} 70.01u {sa*300n})
Ib vdd nbias pwl(0 {sb*(ic-2*lsb)} 60u {sb*(ic-2*lsb)} 60.01u {sb*(ic-lsb)} 90u {sb*(ic-lsb)}
+ 90.01u {sb*ic} 120u {sb*ic} 120.01u {sb*(ic+lsb)} 150u {sb*(ic+lsb)}
+ 150.01u {sb*(ic+2*lsb)} 180u {sb*(ic+2*lsb)} 180.01u {sb*ib} 220u {sb*ib}
+ 220.01u {sb*ib*1.125} 260u {sb*ib*1.125} 260.01u {sb*ib} 300u {sb*ib})
XND nbias nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* --- vref: the IP's bias block at the corner's ibias (bench supply: not in idd_cal_ua)
Xib vdd ibias tb_ibias iset={ibias}
Xbias vdd 0 ibias en en vref bias
* --- clock and enable
Vck ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XB clk ck0 vdd 0 sg13g2_buf_1
Ven en 0 {vdd}
* --- devices under test
XSC vddc 0 clk en nbias vref vx sc_ref
XRP vddc 0 nbias en vx vref vr1 vrk sf_replica
* --- one filter follower for gm (unit device, own well tied to its source)
Ifol vdd sf 250n
Vgf gf 0 0.40
Vdf df 0 0.25
XF df gf sf sf sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u
* --- C_sc: sc_ref's own flying capacitor (its subcircuit sc_ref_csc), charged by 1 uA for 1 us
XCs ct 0 sc_ref_csc
Ic 0 ct pulse(0 1u 1u 1n 1n 1u 1)
Rct ct 0 10G
.options method=gear reltol=1e-4
.save v(vx) v(vref) v(vr1) v(vrk) v(ct) v(sf) i(vddc)
.control
set num_threads=1
* The largest step, 50 ns (tran's fourth argument; tran's step of 20 ns bounds it by
* default), as in cal: every switch edge of sc_ref and the clock is a breakpoint, and the
* measurements read at fixed times between the edges.
* ---------------- pass 1
tran 20n 100u 0 50n
let dvr = v(vrk)-v(vr1)
meas tran c1 find v(ct) at=1.2u
meas tran c2 find v(ct) at=1.8u
let csc_pf = 0.6e-12/(c2-c1)*1e12
set csc_s = "$&csc_pf"
echo "csc_pf = $&csc_pf"
meas tran d1 find dvr at=39.502u
meas tran d2 find dvr at=69.502u
meas tran d3 find dvr at=99.502u
echo "pass1_diff_mv = $&d1 $&d2 $&d3"
* linear estimate of the balance from the two nearest levels
let i0 = 250e-9 - d2*(50e-9/(d3-d2))
if d2 > 0
  let i0 = 250e-9 - d2*(50e-9/(d2-d1))
end
let i0_na = i0*1e9
echo "pass1_if_na = $&i0_na"
let lsbv = i0/118
set i0_s = "$&i0"
set lsb_s = "$&lsbv"
alterparam sa=0
alterparam sb=1
alterparam ic=$&i0
alterparam lsb=$&lsbv
alterparam ib=$&i0
reset
* ---------------- pass 2: five levels 1 LSB apart, then the settling steps
tran 20n 300u 0 50n
let dvr = v(vrk)-v(vr1)
let i0 = $i0_s
let lsbv = $lsb_s
let csc_pf = $csc_s
let dv = vector(5)
let iv = vector(5)
let k = 0
while k < 5
  let ts = 59.502e-6 + k*30e-6
  meas tran dd find dvr at=$&ts
  let dv[k] = dd*1000
  let iv[k] = (i0 + (k-2)*lsbv)*1e9
  let ik = iv[k]
  let dk = dv[k]
  echo "step $&k if_na $&ik vrk_minus_vr1_mv $&dk"
  let k = k + 1
end
* sign change between adjacent steps
let nchg = 0
let ibal = 0
let k = 0
while k < 4
  if dv[k]*dv[k+1] <= 0
    let nchg = nchg + 1
    let ibal = iv[k] - dv[k]*(iv[k+1]-iv[k])/(dv[k+1]-dv[k])
    let d_lo = dv[k]
    let d_hi = dv[k+1]
  end
  let k = k + 1
end
echo "sign_changes = $&nchg"
echo "diff_below_mv = $&d_lo"
echo "diff_above_mv = $&d_hi"
echo "if_bal_na = $&ibal"
let mv_per_lsb = (dv[4]-dv[0])/4
echo "mv_per_lsb = $&mv_per_lsb"
* error slope at balance, d(vrk - vr1)/d(ln I_F)
let slope_mv = mv_per_lsb*118*i0/(ibal*1e-9)
echo "slope_mv = $&slope_mv"
* ---------------- settling after +1/8 and -1/8 steps of I_F (steps at 220 us and 260 us)
let tol = 0.1*abs(mv_per_lsb)
meas tran fu find dvr at=259.502u
meas tran fd find dvr at=299.502u
let su = 0
let sd = 0
let k = 0
while k < 39
  let ts = 220.502e-6 + k*1e-6
  meas tran yu find dvr at=$&ts
  if abs(yu-fu)*1000 > tol
    let su = k + 1
  end
  let eu = (yu-fu)*1000
  let ts = 260.502e-6 + k*1e-6
  meas tran yd find dvr at=$&ts
  if abs(yd-fd)*1000 > tol
    let sd = k + 1
  end
  let ed = (yd-fd)*1000
  echo "clock $&k err_up_mv $&eu err_down_mv $&ed"
  let k = k + 1
end
echo "settle_up_us = $&su"
echo "settle_down_us = $&sd"
let settle_us = su
if sd > su
  let settle_us = sd
end
echo "settle_us = $&settle_us"
meas tran vx_bal find v(vx) at=219.502u
meas tran vref_bal find v(vref) at=219.502u
meas tran vr1_bal find v(vr1) at=219.502u
meas tran idd_cal avg i(vddc) from=190u to=220u
let idd_cal_ua = -idd_cal*1e6
echo "idd_cal_ua = $&idd_cal_ua"
let vxr_mv = (vx_bal-vref_bal)*1000
echo "vx_minus_vref_mv = $&vxr_mv"
let ir_mv = ibal*1e-9/(1e6*csc_pf*1e-12)*1000
echo "if_times_rsc_mv = $&ir_mv"
echo "vref_v = $&vref_bal"
echo "vr1_v = $&vr1_bal"
* ---------------- gm of one filter follower at the balance current (+-2.5 % steps, central difference, one dc sweep)
let ifm = ibal*0.975e-9
let ifs = ibal*0.025e-9
let ifp = ibal*1.03e-9
set ifs_s = "$&ifs"
option reltol=1e-6 vntol=1e-9 abstol=1e-15
dc Ifol $&ifm $&ifp $&ifs
let vsf = v(sf)
let gm_us = 2*$ifs_s/(vsf[2]-vsf[0])*1e6
echo "gm_us = $&gm_us"
let csc_pf = $csc_s
let r_sc = 1/(1e6*csc_pf*1e-12)
let g_bal = gm_us*1e-6*r_sc
echo "g_bal = $&g_bal"
let g_over_ln64 = g_bal/ln(64)
echo "g_over_ln64 = $&g_over_ln64"
set g_s = "$&g_bal"
.endc
.end
