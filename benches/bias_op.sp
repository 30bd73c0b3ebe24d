* bias_op: bias supply currents in its three states, vref with returned current, nref
* ibias from a bench PMOS mirror (own supply vddb, so idd is the block's alone). One transient:
* 0-60 us en=1 en_cal=1 (calibrating), 60-110 us en=1 en_cal=0 (calibrated), 110-160 us en=0.
* A bench current (sc_ref's returned current) is pushed into vref: 250 nA from 0 to 20 us
* (vref_v), none from 20 to 40 us (vref_min_v), 400 nA from 40 us on (vref_max_v).

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Iref pdb 0 {ibias}
XPb pdb pdb vddb vddb sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPo ib pdb vddb vddb sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.param tr=2n
Ven en 0 dc {vdd} pwl(0 {vdd} 110u {vdd} {110u+tr} 0)
Vencal encal 0 dc {vdd} pwl(0 {vdd} 60u {vdd} {60u+tr} 0)
Iret 0 vref dc 250n pwl(0 250n 20u 250n {20u+tr} 0 40u 0 {40u+tr} 400n)
Xbias vdd 0 ib en encal vref bias
.options method=gear reltol=1e-4
.save i(vdd) v(vref) v(ib)

.control
set num_threads=1
tran 20n 160u 0 100n
let idd = -i(vdd)
meas tran idd_cal avg idd from=10u to=19.9u
meas tran idd_run avg idd from=100u to=109.9u
meas tran idd_off avg idd from=150u to=159.9u
meas tran vref_cal avg v(vref) from=10u to=19.9u
meas tran vref_min avg v(vref) from=30u to=39.9u
meas tran vref_max avg v(vref) from=50u to=59.9u
meas tran nref_run avg v(ib) from=100u to=109.9u
meas tran nref_off avg v(ib) from=150u to=159.9u
let idd_cal_ua = idd_cal*1e6
let idd_run_ua = idd_run*1e6
let idd_off_ua = idd_off*1e6
let nref_off_mv = nref_off*1e3
echo "idd_cal_ua = $&idd_cal_ua"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "vref_v = $&vref_cal"
echo "vref_min_v = $&vref_min"
echo "vref_max_v = $&vref_max"
echo "nref_v = $&nref_run"
echo "nref_off_mv = $&nref_off_mv"
.endc
.end
