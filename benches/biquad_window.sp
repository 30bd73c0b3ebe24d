* biquad_window: input common-mode window of sf_biquad (first reference, section 2.4, written for this cell)
* .op at V_ICM and at V_ICM +- 50 mV (each side of a 200 mVpp differential input), I_F = if_na.
* For every device: V_DS margin over its saturation voltage, in mV. M1 works in weak inversion:
* margin = V_SD - 4*U_T. The NMOS sinks (sink at A, reference XMR), M2's top segment, the reference
* cascode XMC and the top PMOS sources: margin = |V_DS| - vdss (PSP's saturation voltage).
* The cell is read at its nets only (it may be the extracted netlist, whose devices have no
* schematic names): each vdss is that of a bench copy of the device (same model, W, L) whose
* terminals a second .op sets to the voltages that the first read on the cell's nets.
* Window: vicm_min = lowest V_ICM that keeps M1's margin >= 0 at the low input peak,
*         vicm_max = highest V_ICM that keeps the top source's margin >= 0 at the high input peak.
.param if_na=250
.param vicm=0.40
.param vsw=0.05
.csparam vicm={vicm}
.csparam vsw={vsw}
Vdd vdd 0 {vdd}
Iif 0 nb {if_na*1n}
XMD nb nb 0 0 sg13_lv_nmos W=2u L=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vp sp 0 {vicm}
Vn sn 0 {vicm}
Rsp sp inp 10k
Rsn sn inn 10k
Xdut vdd 0 inp inn outp outn nb sf_biquad
XCLp outp 0 cap_cmim w=18.2u l=18.2u
XCLn outn 0 cap_cmim w=18.2u l=18.2u
XGp 0 outp 0 0 sg13_lv_nmos W=2u L=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XGn 0 outn 0 0 sg13_lv_nmos W=2u L=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* bench copies for vdss: each terminal on a source that the control part sets
VcSg csg 0 0
VcSd csd 0 0
XcS csd csg 0 0 sg13_lv_nmos W=2u L=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
VcMg cmg 0 0
VcMd cmd 0 0
VcMs cms 0 0
XcM cmd cmg cms 0 sg13_lv_nmos W=4u L=0.2u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u
VcTg ctg 0 0
VcTd ctd 0 0
XcT ctd ctg vdd vdd sg13_lv_pmos W=3u L=10u ad=1.02p as=1.02p pd=6.68u ps=6.68u
VcRd crd 0 0
XcR crd nb 0 0 sg13_lv_nmos W=2u L=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
VcCg ccg 0 0
VcCd ccd 0 0
VcCs ccs 0 0
XcC ccd ccg ccs 0 sg13_lv_nmos W=4u L=1u ng=4 ad=1.36p as=1.36p pd=2.68u ps=2.68u
Bt tk 0 V = temper + 273.15
Rt tk 0 1meg
.control
set num_threads=1
let ut = 0
let k = 0
* three points: input at V_ICM, at V_ICM - vsw (side p low) and V_ICM + vsw (side p high)
foreach dv 0 -1 1
  let vpx = vicm + $dv*vsw
  let vnx = vicm - $dv*vsw
  alter Vp dc = $&vpx
  alter Vn dc = $&vnx
  op
  let vap = v(xdut.ap)
  let vnb = v(nb)
  let vop = v(outp)
  let vm1 = v(xdut.m2p1)
  let vpm = v(xdut.pm)
  let vxr = v(xdut.xr)
  let vcn = v(xdut.vcn)
  alter VcSg dc = $&vnb
  alter VcSd dc = $&vap
  alter VcMg dc = $&vap
  alter VcMd dc = $&vop
  alter VcMs dc = $&vm1
  alter VcTg dc = $&vpm
  alter VcTd dc = $&vop
  alter VcRd dc = $&vxr
  alter VcCg dc = $&vcn
  alter VcCd dc = $&vpm
  alter VcCs dc = $&vxr
  op
  let ut = 1.380649e-23*v(tk)/1.602177e-19
  let m1 = (v(outp) - v(xdut.ap) - 4*ut)*1000
  let vap = v(xdut.ap)
  let vop = v(outp)
  let vm1 = v(xdut.m2p1)
  let vpm = v(xdut.pm)
  let vxr = v(xdut.xr)
  let ms = (vap - @n.xcs.nsg13_lv_nmos[vdss])*1000
  let m2 = (vop - vm1 - @n.xcm.nsg13_lv_nmos[vdss])*1000
  let mt = (v(vdd) - vop - @n.xct.nsg13_lv_pmos[vdss])*1000
  let mr = (vxr - @n.xcr.nsg13_lv_nmos[vdss])*1000
  let mc = (vpm - vxr - @n.xcc.nsg13_lv_nmos[vdss])*1000
  let va = v(xdut.ap)
  let vo = v(outp)
  echo "RAW dv=$dv vo=$&vo va=$&va m1=$&m1 ms=$&ms m2=$&m2 mt=$&mt mr=$&mr mc=$&mc"
  if $dv = 0
    set va_v = "$&va"
    set vocm_v = "$&vo"
    set sink_margin_mv = "$&ms"
    set m2_margin_mv = "$&m2"
    set mirror_margin_mv = "$&mr"
    set casc_margin_mv = "$&mc"
  end
  if $dv = -1
    set m1_margin_mv = "$&m1"
    let lo = vicm - vsw - m1/1000
    set vicm_min_v = "$&lo"
  end
  if $dv = 1
    set top_margin_mv = "$&mt"
    let hi = vicm + vsw + mt/1000
    set vicm_max_v = "$&hi"
  end
end
echo "va_v = $va_v"
echo "vocm_v = $vocm_v"
echo "m1_margin_mv = $m1_margin_mv"
echo "top_margin_mv = $top_margin_mv"
echo "sink_margin_mv = $sink_margin_mv"
echo "m2_margin_mv = $m2_margin_mv"
echo "mirror_margin_mv = $mirror_margin_mv"
echo "casc_margin_mv = $casc_margin_mv"
echo "vicm_min_v = $vicm_min_v"
echo "vicm_max_v = $vicm_max_v"
.endc
.end
