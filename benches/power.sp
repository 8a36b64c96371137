* power bench: supply power in normal mode, from a transient (the specification states it at
* the typical corner). Middle trim code 16, no differential input, test mode off, 2 pF loads.
*   mw = -(mean supply current from 1 us to 3 us) * vdd, in mW
* and, from the same run (R2's per-block table), each block's mean current from vdd in uA,
* from the drain currents ([ids]) of the devices that take current from vdd:
*   ua_rails           vc1 and vc2 pass devices (bias_gen): the twelve transconductors' cells and
*                      feedforward, plus bias_gen's own 2 uA vx divider on vc1
*   ua_cells_vdd       the twelve transconductors' devices on vdd (regulated-cascode amplifier
*                      loads and mirrors, CMFB tails)
*   ua_transconductors ua_rails + ua_cells_vdd (eleven in the core and the replica)
*   ua_out_buffer      its two current sources
*   ua_comparator      tail, loads and output inverter
*   ua_neg_gm          tails, enable inverter and gate pull-up (off in normal mode)
*   ua_bias_gen        the rest: the total less all the above (bias_gen's references, lines,
*                      regulators and servo; the muxes' select inverters draw no DC current)
.include ../cells/transconductor.spice
.include ../cells/bias_gen.spice
.include ../cells/input_mux.spice
.include ../cells/neg_gm.spice
.include ../cells/test_comparator.spice
.include ../cells/out_buffer.spice
.include ../top/solway_core.spice
.include ../top/solway_filter.spice
.include harness.inc
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtm tm_en 0 0
vts tm_sw 0 0
vip sigp 0 {vcm_in}
vin sign 0 {vcm_in}
.control
set num_threads=1
set cells = ( xcore.xg_in xcore.xg_s xcore.xg21 xcore.xg12 xcore.xg32 xcore.xg23 xcore.xg43 xcore.xg34 xcore.xg54 xcore.xg45 xcore.xg_l xrep )
set celldev = ( xpa1a xpa2a xpo1a xpo2a xpa1b xpa2b xpo1b xpo2b xktp xktn )
save i(vsup) v(vdd) @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
foreach c $cells
  foreach m $celldev
    save @n.xdut.{$c}.{$m}.nsg13_lv_pmos[ids]
  end
end
save @n.xdut.xcore.xbuf.xmsp.nsg13_lv_pmos[ids] @n.xdut.xcore.xbuf.xmsn.nsg13_lv_pmos[ids]
foreach m xmt xm9 xm10 xip
  save @n.xdut.xcore.xcmp.{$m}.nsg13_lv_pmos[ids]
end
foreach m xmtx xmta xmtb xip xtgu
  save @n.xdut.xcore.xneg.{$m}.nsg13_lv_pmos[ids]
end
tran 5n 3u
let itot = -i(vsup)
let irail = @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids]
let icell = 0 * itot
foreach c $cells
  foreach m $celldev
    let icell = icell + @n.xdut.{$c}.{$m}.nsg13_lv_pmos[ids]
  end
end
let ibuf = @n.xdut.xcore.xbuf.xmsp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xbuf.xmsn.nsg13_lv_pmos[ids]
let icmp = 0 * itot
foreach m xmt xm9 xm10 xip
  let icmp = icmp + @n.xdut.xcore.xcmp.{$m}.nsg13_lv_pmos[ids]
end
let ineg = 0 * itot
foreach m xmtx xmta xmtb xip xtgu
  let ineg = ineg + @n.xdut.xcore.xneg.{$m}.nsg13_lv_pmos[ids]
end
meas tran isup avg itot from=1u to=3u
meas tran vsupply avg v(vdd) from=1u to=3u
meas tran a_rail avg irail from=1u to=3u
meas tran a_cell avg icell from=1u to=3u
meas tran a_buf avg ibuf from=1u to=3u
meas tran a_cmp avg icmp from=1u to=3u
meas tran a_neg avg ineg from=1u to=3u
let mw = isup * vsupply * 1000
let ua_rails = a_rail * 1e6
let ua_cells_vdd = a_cell * 1e6
let ua_transconductors = (a_rail + a_cell) * 1e6
let ua_out_buffer = a_buf * 1e6
let ua_comparator = a_cmp * 1e6
let ua_neg_gm = a_neg * 1e6
let ua_bias_gen = (isup - a_rail - a_cell - a_buf - a_cmp - a_neg) * 1e6
print mw
print ua_rails ua_cells_vdd ua_transconductors ua_out_buffer ua_comparator ua_neg_gm ua_bias_gen
.endc
.end
