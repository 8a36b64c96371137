gm bench: one loaded transconductor, |Gm(f)|, G per terminal, headroom figures
* The device under test xdut drives a node loaded as node 5 of the filter: a floating 1.144 pF
* (two antiparallel cap_cmim halves, 18.78 um square, as in solway_core), a self-connected
* transconductor xl sharing the node's common-mode net (the lossy termination, which also
* defines the node's DC differential level) and the input of a next transconductor xnx (whose
* own outputs drive a like node q, terminated by xq). Zero-volt sources vmp/vmn carry the DUT's
* output currents into the node, so Gm is measured into the floating load.
*
* INTERIM BIAS (bench-level, until bias_gen is used here): ideal 1 uA currents into the three
* reference diodes of the bias-line convention (vbn: NMOS 1/1 um; vbp: PMOS 2/1 um; vbo: NMOS
* self-cascode 0.4/2 + 4/0.5 um), ideal vcm = 0.26 V, and ideal rails: vc1 = vcm + |Vt1| + 185 mV
* (|Vt1| of xdut.xm1a at its operating point, body effect included: 75 mV gate swing + 80 mV
* Vsd1 + 30 mV), capped so that vc2 <= vdd; vx = vc1 - 80 mV; vc2 = vc1 + dVc, with dVc found
* by a bounded search (at most 12 steps) so that G = 50 uS x C/C_typ, where C is a cap_cmim
* measured here at this corner and C_typ = 0.53204 pF its value at cap_typ (measured with the
* kit's cornerCAP.lib): the trim makes G track the capacitors.
*
* Prints (all at this corner):
*   g_us              G per output terminal at 100 kHz, dI(outp)/d(vinp - vinn), uS
*   peak_db           rise of |Gm(f)| above its 100 kHz value, 100 kHz to 100 MHz
*   triode_margin_mv  least Vov - Vsd (Vov = Vsg - |Vt|) of the four cell devices over a DC
*                     sweep of the differential input to +-150 mV (75 mV a side)
*   sat_margin_mv     least Vds - Vdsat of the two cascodes and every device of their
*                     amplifiers over the same sweep
*   rail_ua_2f        larger of the vc1 and vc2 rail currents' 2 MHz components (peak, uA)
*                     for a 1 MHz, 150 mV-peak differential input
* and, as extra figures: dvc_mv, vc1_mv, vout_cm_mv (output common mode), dut_ua (the DUT's
* current from vdd, vc1 and vc2), cell_ua (from vc1 and vc2), gm_target_us.
.include cells/transconductor.spice

.param vcmv=0.26

* --- supplies and interim bias sources ---
vsup vdd 0 {vdd}
vcm vcm 0 {vcmv}
vc1 vc1 0 0.86
vc2 vc2 0 0.97
vx vx 0 0.78
ibn vdd vbn 1u
XDN vbn vbn 0 0 sg13_lv_nmos w=1u l=1u
ibp vbp 0 1u
XDP vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u
ibo vdd vbo 1u
XDO1 dso vbo 0 0 sg13_lv_nmos w=0.4u l=2u
XDO2 vbo vbo dso 0 sg13_lv_nmos w=4u l=0.5u

* --- the DUT's own supply ammeters ---
vmdd vdd vdd_d 0
vmc1 vc1 vc1_d 0
vmc2 vc2 vc2_d 0

* --- input: differential vd about vcm, through 100 ohm a side ---
vd d 0 dc 0 ac 1 sin(0 0.15 1meg)
eip sp vcm d 0 0.5
ein sn vcm d 0 -0.5
rsp sp inp 100
rsn sn inn 100

* --- DUT into node n, with its own common-mode net shared with the node's other cell ---
xdut inp inn outp outn cmn cmn vc1_d vc2_d vcm vx vbn vbo vbp vdd_d 0 transconductor
vmp outp np 0
vmn outn nn 0
xl np nn nn np cmn cmn vc1 vc2 vcm vx vbn vbo vbp vdd 0 transconductor
xnx np nn qp qn cmq cmq vc1 vc2 vcm vx vbn vbo vbp vdd 0 transconductor
xq qp qn qn qp cmq cmq vc1 vc2 vcm vx vbn vbo vbp vdd 0 transconductor
XCna np nn cap_cmim w=18.78u l=18.78u
XCnb nn np cap_cmim w=18.78u l=18.78u
XBna nn 0 cparasitic c=7.3f
XBnb np 0 cparasitic c=7.3f
XCqa qp qn cap_cmim w=18.78u l=18.78u
XCqb qn qp cap_cmim w=18.78u l=18.78u
XBqa qn 0 cparasitic c=7.3f
XBqb qp 0 cparasitic c=7.3f
XWnp np 0 cparasitic c=10f
XWnn nn 0 cparasitic c=10f
XWcn cmn 0 cparasitic c=5f

* --- capacitor corner: one MIM half, measured at 100 kHz ---
XCref cr 0 cap_cmim w=18.78u l=18.78u
vcr cr 0 dc 0 ac 1

.control
set num_threads=1
* search state lives in variables (a vector made by let belongs to the plot made last)
set dvc = 0.11
set vc1v = 0.86
set ok = 0
* --- bounded search: vc1 from |Vt1|, dVc from G ---
repeat 12
  let vc2v = $vc1v + $dvc
  let vxv = $vc1v - 0.08
  alter vc1 dc = $vc1v
  alter vc2 dc = $&vc2v
  alter vx dc = $&vxv
  op
  let vv = v(vdd)
  let vt = @n.xdut.xm1a.nsg13_lv_pmos[vth]
  set vddv = $&vv
  set vt1 = $&vt
  ac lin 1 100k 100k
  let gtar = 50e-6 * abs(i(vcr)) / (2 * pi * 1e5) / 0.53204e-12
  let gval = abs((i(vmp) - i(vmn)) / 2)
  let dvcn = $dvc * gtar / gval
  if dvcn > 0.3
    let dvcn = 0.3
  end
  let vc1n = 0.26 + $vt1 + 0.185
  if vc1n + dvcn > $vddv
    let vc1n = $vddv - dvcn
  end
  let err = abs(gval / gtar - 1)
  let move = abs(vc1n - $vc1v)
  set dvc = $&dvcn
  set vc1v = $&vc1n
  if err < 0.002 & move < 0.001
    set ok = 1
    break
  end
  destroy all
end
if $ok = 0
  echo "gm bench: the search for dVc did not converge in 12 steps; no figures"
  quit 1
end
* --- at the operating point found (the last step's sources, within 0.2% of the target) ---
op
let dvc_mv = 1000 * (v(vc2) - v(vc1))
let vc1_mv = 1000 * v(vc1)
let vout_cm_mv = 500 * (v(np) + v(nn))
let dut_ua = 1e6 * (i(vmdd) + i(vmc1) + i(vmc2))
let cell_ua = 1e6 * (i(vmc1) + i(vmc2))
echo "dvc_mv = $&dvc_mv"
echo "vc1_mv = $&vc1_mv"
echo "vout_cm_mv = $&vout_cm_mv"
echo "dut_ua = $&dut_ua"
echo "cell_ua = $&cell_ua"
* --- |Gm(f)| ---
ac dec 40 100k 100meg
let gm_target_us = 50 * abs(i(vcr)[0]) / (2 * pi * 1e5) / 0.53204e-12
let gmag = abs((i(vmp) - i(vmn)) / 2)
let g_us = 1e6 * gmag[0]
let peak_db = 20 * log10(vecmax(gmag) / gmag[0])
echo "gm_target_us = $&gm_target_us"
echo "g_us = $&g_us"
echo "peak_db = $&peak_db"
* --- headroom over the input sweep (device quantities: PSP's vgs, vds, vth, vdss, magnitudes) ---
foreach m xm1a xm2a xm1b xm2b xmca xmcb xpa1a xpa2a xpo1a xpo2a xpa1b xpa2b xpo1b xpo2b
  save @n.xdut.{$m}.nsg13_lv_pmos[vgs] @n.xdut.{$m}.nsg13_lv_pmos[vds] @n.xdut.{$m}.nsg13_lv_pmos[vth] @n.xdut.{$m}.nsg13_lv_pmos[vdss]
end
foreach m xma1a xma2a xmta xnma xnoa xma1b xma2b xmtb xnmb xnob
  save @n.xdut.{$m}.nsg13_lv_nmos[vds] @n.xdut.{$m}.nsg13_lv_nmos[vdss]
end
save vmc1#branch vmc2#branch
dc vd -0.15 0.15 0.01
let tri = 1
foreach m xm1a xm2a xm1b xm2b
  let mm = @n.xdut.{$m}.nsg13_lv_pmos[vgs] - @n.xdut.{$m}.nsg13_lv_pmos[vth] - @n.xdut.{$m}.nsg13_lv_pmos[vds]
  let tri = min(tri, vecmin(mm))
end
let sat = 1
foreach m xmca xmcb xpa1a xpa2a xpo1a xpo2a xpa1b xpa2b xpo1b xpo2b
  let mm = @n.xdut.{$m}.nsg13_lv_pmos[vds] - @n.xdut.{$m}.nsg13_lv_pmos[vdss]
  let sat = min(sat, vecmin(mm))
end
foreach m xma1a xma2a xmta xnma xnoa xma1b xma2b xmtb xnmb xnob
  let mm = @n.xdut.{$m}.nsg13_lv_nmos[vds] - @n.xdut.{$m}.nsg13_lv_nmos[vdss]
  let sat = min(sat, vecmin(mm))
end
let triode_margin_mv = 1000 * tri
let sat_margin_mv = 1000 * sat
echo "triode_margin_mv = $&triode_margin_mv"
echo "sat_margin_mv = $&sat_margin_mv"
* --- rail currents at 2f: 1 MHz, 150 mV peak differential, over the 3rd and 4th periods ---
tran 2n 4u
let w2 = 2 * pi * 2e6 * time
let c1 = i(vmc1) * cos(w2)
let s1 = i(vmc1) * sin(w2)
let c2 = i(vmc2) * cos(w2)
let s2 = i(vmc2) * sin(w2)
meas tran ic1 integ c1 from=2u to=4u
meas tran is1 integ s1 from=2u to=4u
meas tran ic2 integ c2 from=2u to=4u
meas tran is2 integ s2 from=2u to=4u
let a1 = sqrt(ic1^2 + is1^2) / 1u
let a2 = sqrt(ic2^2 + is2^2) / 1u
let rail_ua_2f = 1e6 * max(a1, a2)
echo "rail_ua_2f = $&rail_ua_2f"
.endc
.end
