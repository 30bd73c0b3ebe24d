offset: cut-off shift that the comparator's offset causes, at the replica's level, one mismatch sample a run
* fc_shift_pct = 100 * os_mv / slope_mv (signed), at the corner's balance of the loop.
* vcm_mv: the comparator's input level, taken in this run from the circuit: the replica (the
* circuit's sf_replica, vref from the IP's bias at the corner's ibias, a copy of I_F returned
* into vref as sc_ref returns its own) in its DC form, both followers' gates on vref, so vr1 =
* vref + V_SG(I_F); in the loop at balance vrk = vr1, so vr1 at the balance current is the level
* of both comparator inputs at the strobes. ibal_na: the DC form's balance, I_F*R_sc = dV(I_F),
* R_sc = 1/(f_clk*C_sc), C_sc sc_ref's own flying capacitor (its subcircuit sc_ref_csc, read by
* an .ac at 1 MHz in this run), dV = vr1 - vrk. The DC form leaves out the clocked loop's own
* terms (sc_ref's copy of I_F, the ripple at the strobe phase); vcm_mv reads a few mV below the
* level at the strobes of `cal` (failure notes, the comparator's level).
* os_mv: this sample's strongarm offset at vcm (clk 1 MHz through an sg13g2_buf_1, outp into the
* sg13g2_buf_1 that carries it to the logic): inn at vcm, inp ramped from -3 to +3 mV over 60
* decisions (0.1 mV apart), the input where outp first rises.
* slope_mv: the error slope at balance, d(vrk - vr1)/d(ln gm) (design review R9): vrk - vr1 =
* I_sc*R_sc - dV(I_F), and at balance I_sc*R_sc = dV, so d(vrk - vr1)/d(ln I_F) = dV -
* d(dV)/d(ln I_F), from I_F = ibal +-5 %, divided by d(ln gm)/d(ln I_F) of one filter follower
* (unit device, own well, gate 0.40 V, drain 0.25 V) from currents 5 % apart around ibal. This
* DC form leaves out the SC path's own change with I_F; the clocked loop (sf_replica and sc_ref
* at 245 and 257.25 nA, read at the strobe phase after each level settled) read 128.74 mV at tt
* against the DC form's 130.29 mV (+1.2 %; both schematic, design runs), at nine times the run
* time.
.include benches/fixture.spice
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
* --- comparator: strobe through its buffer, its decision into the buffer that carries it out
Vck ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XB clk ck0 vdd 0 sg13g2_buf_1
* inn at vcm (set in .control), inp = inn + Vp: -3 mV until 3 us, then a ramp to +3 mV at 63 us
* (0.1 mV a decision)
Vn inn 0 0
Vp inp inn pwl(0 -3m 3u -3m 63u 3m)
XCMP vdda 0 inp inn clk outp strongarm
XBO cmpo outp vdd 0 sg13g2_buf_1
* the SR latch holds a decision 0 at the start (its operating point can be its metastable middle,
* an equilibrium that a transient without noise keeps)
.ic v(outp)=0
* --- the replica (en_cal high), both followers' gates on vref (from the IP's bias at the corner's
* ibias); I_F from a unit-sink diode, swept; Fret returns a copy of I_F into vref, as sc_ref does
Vddc vddc 0 {vdd}
Iif0 vdd nbi 245n
Vsi nbi nbias 0
Fret vdd vref Vsi 1
XND nbias nbias 0 0 sg13_lv_nmos W=2u L=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xib vdd ibias tb_ibias iset={ibias}
Xbias vdd 0 ibias vdd vdd vref bias
XRP vddc 0 nbias vdd vref vref vr1 vrk sf_replica
* --- C_sc: sc_ref's own flying capacitor (its subcircuit sc_ref_csc, in sc_ref's file), driven by
* a 1 A ac current
.include ip/sc_ref.spice
XCs ct 0 sc_ref_csc
Ic 0 ct dc 0 ac 1
Rct ct 0 10G
* --- one filter follower for d(ln gm)/d(ln I_F), fed by a bench current
Iif vdd nb0 250n
Vsn nb0 sf 0
Vgf gf 0 0.40
Vdf df 0 0.25
XF df gf sf sf sg13_lv_pmos W=32u L=2u ng=4 ad=10.88p as=10.88p pd=16.68u ps=16.68u
.options method=gear reltol=1e-4 rshunt=1e12
.save v(inp) v(inn) v(outp) v(sf) i(Vsn) i(Vsi) v(vr1) v(vrk) v(vref) v(ct)
.control
set num_threads=1
* --- C_sc at 1 MHz: |v(ct)| = 1/(2 pi f C_sc)
ac lin 1 1meg 1meg
let csc = 1/(2*pi*1e6*mag(v(ct)))
let csc_pf = csc*1e12
echo "csc_pf = $&csc_pf"
set csc_s = "$&csc"
* --- the DC form's balance and the level there: tight tolerances (second differences below)
option reltol=1e-6 vntol=1e-9 abstol=1e-14
dc Iif0 100e-9 500e-9 4e-9
let csc = $csc_s
let err = i(Vsi)/(1e6*csc) - (v(vr1) - v(vrk))
meas dc ibal when err=0
meas dc vcm_v find v(vr1) at=ibal
meas dc vref_v find v(vref) at=ibal
let ibal_na = ibal*1e9
let vcm_mv = vcm_v*1000
let vref_mv = vref_v*1000
echo "ibal_na = $&ibal_na"
echo "vcm_mv = $&vcm_mv"
echo "vref_bal_mv = $&vref_mv"
set vcm_s = "$&vcm_v"
set ibal_s = "$&ibal"
* --- d(ln gm)/d(ln I_F) of one filter follower around ibal: three currents 5 % apart
let ifa = $ibal_s*0.95
let ifs = 0.05*ifa
let ifc = ifa + 2.5*ifs
dc Iif $&ifa $&ifc $&ifs
let cur = i(Vsn)
let sfv = v(sf)
let gma = (cur[1]-cur[0])/(sfv[1]-sfv[0])
let gmb = (cur[2]-cur[1])/(sfv[2]-sfv[1])
let dlngm_dlni = ln(gmb/gma)/ln(cur[2]/cur[1])
echo "dlngm_dlni = $&dlngm_dlni"
set dln_s = "$&dlngm_dlni"
* --- the loop's slope at balance: d(vrk - vr1)/d(ln I_F) = dV - d(dV)/d(ln I_F) from ibal +-5 %
let ila = $ibal_s*0.95
let ils = $ibal_s*0.05
let ilc = ila + 2.5*ils
dc Iif0 $&ila $&ilc $&ils
let dv = v(vr1) - v(vrk)
let cur = i(Vsi)
let dvdln = (dv[2] - dv[0])/ln(cur[2]/cur[0])
let loop_mv = (dv[1] - dvdln)*1000
let dv_mv = dv[1]*1000
echo "dv_mv = $&dv_mv"
echo "loop_slope_mv = $&loop_mv"
let slope_mv = loop_mv/$dln_s
echo "slope_mv = $&slope_mv"
set slope_s = "$&slope_mv"
* --- the comparator's offset at vcm: the ramp's input where outp first rises. The ramp flips the
* SR latch once a run; a flip is where ngspice can stop ("timestep too small": about one flip in
* 600 in design runs of a bisection, which flips it in every trial decided 1, at every tolerance
* tried; the failure notes, the comparator's level). A sample beyond +-3 mV finds no rise, and
* its run fails.
option reltol=1e-4 vntol=1e-6 abstol=1e-12
alter Vn dc = $vcm_s
tran 10n 64u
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
