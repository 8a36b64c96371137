gm bench: one loaded transconductor on bias_gen's rails, |Gm(f)| and G per terminal
* The device under test drives a node loaded as node 5 of the filter: a floating 1.144 pF
* (two antiparallel cap_cmim halves), a self-connected transconductor xl on the node's
* common-mode net and the input of a next transconductor xnx, whose outputs drive a like node q
* terminated by xq. vmp and vmn carry the DUT's output currents into the node. Every bias line
* and rail comes from bias_gen with its replica, as in the filter, at the trim code of the
* parameters t4..t0 (scripts/gm.py picks the code whose G is nearest 50 uS x C/C_typ, C a
* cap_cmim measured at the corner against its typical 0.53204 pF, since the trim makes G track
* the capacitors).
.include ../cells/transconductor.spice
.include ../cells/bias_gen.spice

.param vcm_in=0.26 t4=1 t3=0 t2=0 t1=0 t0=0

* supply and bias
vsup vdd 0 {vdd}
xbias trim4 trim3 trim2 trim1 trim0 vc1 vc2 vcm vx vbn vbp rin_p rin_n rout_p rout_n vdd 0 bias_gen
xrep rin_p rin_n rout_p rout_n rep_cm rep_cm vc1 vc2 vcm vx vbn vbp vdd 0 transconductor
vtrim4 trim4 0 {vdd*t4}
vtrim3 trim3 0 {vdd*t3}
vtrim2 trim2 0 {vdd*t2}
vtrim1 trim1 0 {vdd*t1}
vtrim0 trim0 0 {vdd*t0}

* the DUT's own supply ammeters
vmdd vdd vdd_d 0
vmc1 vc1 vc1_d 0
vmc2 vc2 vc2_d 0

* input: differential vd about vcm_in, through 100 ohm a side
vci ci 0 {vcm_in}
vd d 0 dc 0 ac 1 sin(0 0.15 1meg)
eip sp ci d 0 0.5
ein sn ci d 0 -0.5
rsp sp inp 100
rsn sn inn 100

* DUT into node n, loads as the filter's last node
xdut inp inn outp outn cmn cmn vc1_d vc2_d vcm vx vbn vbp vdd_d 0 transconductor
vmp outp np 0
vmn outn nn 0
xl np nn nn np cmn cmn vc1 vc2 vcm vx vbn vbp vdd 0 transconductor
xnx np nn qp qn cmq cmq vc1 vc2 vcm vx vbn vbp vdd 0 transconductor
xq qp qn qn qp cmq cmq vc1 vc2 vcm vx vbn vbp vdd 0 transconductor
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

* capacitor corner: one MIM half, measured at 100 kHz
XCref cr 0 cap_cmim w=18.78u l=18.78u
vcr cr 0 dc 0 ac 1

.control
set num_threads=1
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
* |Gm(f)|, and the target from the capacitor corner
ac dec 40 100k 100meg
let gm_target_us = 50 * abs(i(vcr)[0]) / (2 * pi * 1e5) / 0.53204e-12
let gmag = abs((i(vmp) - i(vmn)) / 2)
let g_us = 1e6 * gmag[0]
let peak_db = 20 * log10(vecmax(gmag) / gmag[0])
echo "gm_target_us = $&gm_target_us"
echo "g_us = $&g_us"
echo "peak_db = $&peak_db"
* rail currents at 2f: 1 MHz, 150 mV peak differential, over the 3rd and 4th periods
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
