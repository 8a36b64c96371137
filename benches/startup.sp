* startup bench: power-up of the whole filter, from a transient with no operating point (uic:
* every node starts at 0 V). The supply ramps from 0 to {vdd} in 2 us through 1 ohm of source
* impedance; the input's common-mode source (0.26 V) ramps with it and feeds each input through
* 100 ohm; trim pins at code 16 and the test pins low, each through 1 kohm from the supply or
* ground; 2 pF loads on the outputs.
* settle_us: time after the ramp's end (2 us) from which every one of these stays within 1 % of
* its value at the end of the run (40 us): vc1, vc2, dVc = vc2 - vc1, vcm, vx, vbn, vbo, vbp and
* the common modes (nkp + nkn)/2 of the five integrator nodes. The worst relative deviation of
* them all is formed point by point, and settle_us is its last crossing of 1 %, minus 2 us
* (at t = 0 every one is 100 % off, so the crossing exists in any run that completes).
* settle_us is printed only if every final value is plausible (> 0.1 V, dVc > 20 mV): a bias
* that never came up must fail, not settle at once. The other figures are the values at the
* end of the run, for the record.
.include ../cells/transconductor.spice
.include ../cells/bias_gen.spice
.include ../cells/input_mux.spice
.include ../cells/neg_gm.spice
.include ../cells/test_comparator.spice
.include ../cells/out_buffer.spice
.include ../top/solway_core.spice
.include ../top/solway_filter.spice

* supply: 0 to vdd in 2 us, 1 ohm source impedance
vramp vsrc 0 pwl(0 0 2u {vdd})
rsrc vsrc vdd 1
* input common mode from its own driver, ramping with the supply, 100 ohm a side
vcmi cmi 0 pwl(0 0 2u 0.26)
rsp inp cmi 100
rsn inn cmi 100
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 tm_en tm_sw osc vdd 0 solway_filter
xcloadp outp 0 cap_cmim w=36.4u l=36.4u
xcloadn outn 0 cap_cmim w=36.4u l=36.4u
* trim code 16 (trim4 = 1), test mode off
rt4 trim4 vdd 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
rte tm_en 0 1k
rts tm_sw 0 1k

.control
save v(xdut.vc1) v(xdut.vc2) v(xdut.vcm) v(xdut.vx) v(xdut.vbn) v(xdut.xbias.vbo) v(xdut.vbp)
save v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(xdut.xcore.n2p) v(xdut.xcore.n2n) v(xdut.xcore.n3p)
save v(xdut.xcore.n3n) v(xdut.xcore.n4p) v(xdut.xcore.n4n) v(xdut.xcore.n5p) v(xdut.xcore.n5n)
tran 10n 40u uic
let n = length(time)
let t_ramp = 2e-6
* each signal, its final value, and whether that is plausible (> 0.1 V; dVc > 20 mV)
let alive = 1
let s1 = v(xdut.vc1)
let s2 = v(xdut.vc2)
let s3 = v(xdut.vc2) - v(xdut.vc1)
let s4 = v(xdut.vcm)
let s5 = v(xdut.vx)
let s6 = v(xdut.vbn)
let s7 = v(xdut.xbias.vbo)
let s8 = v(xdut.vbp)
let s9 = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n)) / 2
let s10 = (v(xdut.xcore.n2p) + v(xdut.xcore.n2n)) / 2
let s11 = (v(xdut.xcore.n3p) + v(xdut.xcore.n3n)) / 2
let s12 = (v(xdut.xcore.n4p) + v(xdut.xcore.n4n)) / 2
let s13 = (v(xdut.xcore.n5p) + v(xdut.xcore.n5n)) / 2
let f1 = s1[n - 1]
let alive = alive * (f1 gt 0.1)
let f2 = s2[n - 1]
let alive = alive * (f2 gt 0.1)
let f3 = s3[n - 1]
let alive = alive * (f3 gt 0.02)
let f4 = s4[n - 1]
let alive = alive * (f4 gt 0.1)
let f5 = s5[n - 1]
let alive = alive * (f5 gt 0.1)
let f6 = s6[n - 1]
let alive = alive * (f6 gt 0.1)
let f7 = s7[n - 1]
let alive = alive * (f7 gt 0.1)
let f8 = s8[n - 1]
let alive = alive * (f8 gt 0.1)
let f9 = s9[n - 1]
let alive = alive * (f9 gt 0.1)
let f10 = s10[n - 1]
let alive = alive * (f10 gt 0.1)
let f11 = s11[n - 1]
let alive = alive * (f11 gt 0.1)
let f12 = s12[n - 1]
let alive = alive * (f12 gt 0.1)
let f13 = s13[n - 1]
let alive = alive * (f13 gt 0.1)
* worst relative deviation, point by point: max(a, b) = (a + b + |a - b|) / 2;
* divided by max(|final|, 1 mV), so a signal ending at 0 V gives no division error
let worst = 0 * time
let d = abs(s1 - f1) / ((abs(f1) + 1e-3 + abs(abs(f1) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s2 - f2) / ((abs(f2) + 1e-3 + abs(abs(f2) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s3 - f3) / ((abs(f3) + 1e-3 + abs(abs(f3) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s4 - f4) / ((abs(f4) + 1e-3 + abs(abs(f4) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s5 - f5) / ((abs(f5) + 1e-3 + abs(abs(f5) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s6 - f6) / ((abs(f6) + 1e-3 + abs(abs(f6) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s7 - f7) / ((abs(f7) + 1e-3 + abs(abs(f7) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s8 - f8) / ((abs(f8) + 1e-3 + abs(abs(f8) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s9 - f9) / ((abs(f9) + 1e-3 + abs(abs(f9) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s10 - f10) / ((abs(f10) + 1e-3 + abs(abs(f10) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s11 - f11) / ((abs(f11) + 1e-3 + abs(abs(f11) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s12 - f12) / ((abs(f12) + 1e-3 + abs(abs(f12) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
let d = abs(s13 - f13) / ((abs(f13) + 1e-3 + abs(abs(f13) - 1e-3)) / 2)
let worst = (worst + d + abs(worst - d)) / 2
meas tran t_in when worst=0.01 cross=last
let settle_us = (t_in - t_ramp) * 1e6
if alive gt 0.5
  echo "settle_us = $&settle_us"
else
  echo "startup failed: a bias line, rail or node common mode ended below its plausible level"
end
let vc1_v = f1
let vc2_v = f2
let dvc_mv = f3 * 1000
let vcm_v = f4
let vx_v = f5
let cm1_v = f9
let cm5_v = f13
echo "vc1_v = $&vc1_v"
echo "vc2_v = $&vc2_v"
echo "dvc_mv = $&dvc_mv"
echo "vcm_v = $&vcm_v"
echo "vx_v = $&vx_v"
echo "cm1_v = $&cm1_v"
echo "cm5_v = $&cm5_v"
.endc
.end
