* dac: cs_dac7 transfer, DNL, half-unit cell, settling and supply (design-review finding R5)
* ibias from a bench PMOS mirror (own supply vddb) into bias; I_F read in a bench unit sink
* (W=1u L=8u) mirroring nbias into a 0.4 V bench source; 8 bench unit sinks load nbias.

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
* bench PMOS mirror for ibias (1:1), fed by an ideal current
Iref pdb 0 {ibias}
XPb pdb pdb vddb vddb sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPo ib pdb vddb vddb sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Ven en 0 {vdd}
Vencal encal 0 0
Xbias vdd 0 ib en encal vref bias
* code bits and the half-LSB cell's control (half) from bench sources: DC for the .op sweep, PWL for the settling run
* (47 -> 48 at 30 us, 48 -> 63 at 60 us, 63 -> 64 at 90 us; 2 ns edges)
.param t1=30u t2=60u t3=90u tr=2n
Vc6 c6 0 dc 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
Vc5 c5 0 dc 0 pwl(0 {vdd} {t3} {vdd} {t3+tr} 0)
Vc4 c4 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vc3 c3 0 dc 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vc2 c2 0 dc 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vc1 c1 0 dc 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vc0 c0 0 dc 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vhalf half 0 dc 0
Xdac vdd 0 ib en c6 c5 c4 c3 c2 c1 c0 half nbias cs_dac7
* measuring unit sink into 0.4 V
XMm dm nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vm dm 0 0.4
* 8 bench unit sinks as the load of nbias (the other blocks' mirrors), drains at 0.4 V
Vld dl 0 0.4
XL1 dl nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL2 dl nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL3 dl nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL4 dl nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL5 dl nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL6 dl nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL7 dl nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL8 dl nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.options method=gear reltol=1e-4
.save i(vm) i(vdd) v(nbias) v(vdd)

.control
set num_threads=1
* ---- static transfer: one .op per code ----
op
let vh0 = v(vdd)
set vhs = "$&vh0"
setplot const
let vh = $vhs
let icode = vector(128)
let k = 0
repeat 128
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b4 = floor(k/16) - 2*floor(k/32)
  let b5 = floor(k/32) - 2*floor(k/64)
  let b6 = floor(k/64)
  let x = b0*vh
  alter vc0 dc = $&x
  let x = b1*vh
  alter vc1 dc = $&x
  let x = b2*vh
  alter vc2 dc = $&x
  let x = b3*vh
  alter vc3 dc = $&x
  let x = b4*vh
  alter vc4 dc = $&x
  let x = b5*vh
  alter vc5 dc = $&x
  let x = b6*vh
  alter vc6 dc = $&x
  op
  let icode[k] = -i(vm)
  let k = k + 1
end
* code 48 with half high (the half-LSB cell on, as after done)
setplot const
let i48d = vector(1)
alter vc6 dc = 0
alter vc5 dc = $&vh
alter vc4 dc = $&vh
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
let x = vh
alter vhalf dc = $&x
op
let i48d[0] = -i(vm)
alter vhalf dc = 0
setplot const
let i0 = icode[0]
let i48 = icode[48]
let i127 = icode[127]
let lsb = (i127 - i0)/127
let dnl = vector(127)
let k = 0
repeat 127
  let dnl[k] = abs((icode[k+1] - icode[k])/lsb - 1)
  let k = k + 1
end
let dnlmax = vecmax(dnl)
let i0_na = i0*1e9
let i48_na = i48*1e9
let i127_na = i127*1e9
let span_lo = i0/i48
let span_hi = i127/i48
let i48d_na = i48d*1e9
let lsb_na = lsb*1e9
let halfstep = (i48d - i48)/lsb
echo "i_code0_na = $&i0_na"
echo "i_code48_na = $&i48_na"
echo "i_code127_na = $&i127_na"
echo "span_lo = $&span_lo"
echo "span_hi = $&span_hi"
echo "i_code48_done_na = $&i48d_na"
echo "done_step_lsb = $&halfstep"
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnlmax"
* ---- settling: 47 -> 48 at 30 us, 63 -> 64 at 90 us (bits from the PWL sources) ----
* the transient's operating point takes the sources' dc values: set them to code 47
alter vc6 dc = 0
alter vc5 dc = $&vh
alter vc4 dc = 0
alter vc3 dc = $&vh
alter vc2 dc = $&vh
alter vc1 dc = $&vh
alter vc0 dc = $&vh
tran 20n 120u 0 50n
let im = -i(vm)
let idd = -i(vdd)
meas tran ifin48 avg im from=57u to=59.9u
meas tran ifin64 avg im from=117u to=119.9u
meas tran idd48 avg idd from=50u to=59.9u
let tol = 0.5*const.lsb
let bad1 = (abs(im - ifin48) gt tol) * (time gt 30u) * (time lt 59.9u)
let bad2 = (abs(im - ifin64) gt tol) * (time gt 90u) * (time lt 119.9u)
let ts1 = vecmax(bad1*time) - 30u
let ts2 = vecmax(bad2*time) - 90u
let ts1_us = ts1*1e6
let ts2_us = ts2*1e6
let settle = ts1_us
if ts2_us gt ts1_us
  let settle = ts2_us
end
let idd_ua = idd48*1e6
let chk48 = (ifin48 - const.i48)/const.lsb
echo "settle_47_48_us = $&ts1_us"
echo "settle_63_64_us = $&ts2_us"
echo "settle_us = $&settle"
echo "tran_vs_op_code48_lsb = $&chk48"
echo "idd_ua = $&idd_ua"
* ---- en low: no current, nbias at vss ----
alter ven dc = 0
tran 20n 20u 0 100n
let idd = -i(vdd)
meas tran iddoff avg idd from=15u to=19.9u
meas tran nboff avg v(nbias) from=15u to=19.9u
let idd_off_na = iddoff*1e9
let nbias_off_mv = nboff*1e3
echo "idd_off_na = $&idd_off_na"
echo "nbias_off_mv = $&nbias_off_mv"
.endc
.end
