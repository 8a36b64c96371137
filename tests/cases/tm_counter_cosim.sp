* tm_counter through ngspice's d_cosim (the library that `make logic` builds), as the testmode
* bench uses it: one input vector {osc, tm_en, rst_n, clk_ref} and one output vector
* {tm_sw, valid, code[11:0]}, each listed MSB first, through adc_bridge and dac_bridge.
* Two measurements: the first with osc running at the test's frequency, then tm_en low (all
* must clear), then a second one with osc stopped (a dead oscillator: code 0, valid 1).
* Placeholders filled by tests/test_tm_counter.py: {so} the library, {half} osc's half period.
vclk clk 0 pulse(0 1.2 0 1n 1n 61.5n 125n)
vrst rst 0 pwl(0 0 0.3u 0 0.301u 1.2)
ven en 0 pwl(0 0 1u 0 1.001u 1.2 62u 1.2 62.001u 0 66u 0 66.001u 1.2)
vosc oscr 0 pulse(0 1.2 0 0.1n 0.1n {half} {period})
* osc stops at 64 us (before the second measurement starts)
vgo go 0 pwl(0 1 64u 1 64.001u 0)
bosc osc 0 v=v(oscr)*v(go)
abin [osc en rst clk] [d_osc d_en d_rst d_clk] tm_adc
.model tm_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
acnt [d_osc d_en d_rst d_clk] [d_sw d_valid d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tm_logic
.model tm_logic d_cosim(simulation="{so}")
about [d_sw d_valid d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [tsw valid b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] tm_dac
.model tm_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.2n t_fall=0.2n)
.control
set num_threads=1
tran 2n 125u
let code = (v(b11)*2048+v(b10)*1024+v(b9)*512+v(b8)*256+v(b7)*128+v(b6)*64+v(b5)*32+v(b4)*16+v(b3)*8+v(b2)*4+v(b1)*2+v(b0))/1.2
meas tran code_reset find code at=0.2u
meas tran valid_reset find v(valid) at=0.2u
meas tran tsw_reset find v(tsw) at=0.2u
meas tran valid_wait find v(valid) at=50u
meas tran code_wait find code at=50u
meas tran code_first find code at=61u
meas tran valid_first find v(valid) at=61u
meas tran t_valid_first when v(valid)=0.6 rise=1
meas tran t_tsw when v(tsw)=0.6 rise=1
meas tran code_off find code at=65u
meas tran valid_off find v(valid) at=65u
meas tran tsw_off find v(tsw) at=65u
meas tran valid_second_wait find v(valid) at=110u
meas tran code_second find code at=124u
meas tran valid_second find v(valid) at=124u
.endc
.end
