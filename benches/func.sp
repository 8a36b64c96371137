* func bench: the whole circuit passes 1 MHz and stops 16 MHz (transient, 2 pF loads)
* selectivity_db = gain at 1 MHz minus gain at 16 MHz, each the ratio of the differential
* output amplitude (outp - outn) to the differential input amplitude at the filter's pins
* (inp - inn), from one transient with both tones present. Middle trim code 16, normal mode.
* Tones: 75 mV peak differential each (37.5 mV a side), 150 mV peak together (300 mVpp).
* Window: 2 us to 4 us, two periods of 1 MHz and 32 of 16 MHz, after the filter settles.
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
vip1 sigp mp 0 sin(0 0.0375 1meg)
vip2 mp 0 0 sin({vcm_in} 0.0375 16meg)
vin1 sign mn 0 sin(0 -0.0375 1meg)
vin2 mn 0 0 sin({vcm_in} -0.0375 16meg)
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
* 0.5 ns steps: the 16 MHz gain reads ~0.7 dB higher (selectivity lower) than with 0.25 ns,
* in half the time
tran 0.5n 4u 2u 0.5n
linearize
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let w1 = 2*pi*1e6*time
let w16 = 2*pi*16e6*time
let o1 = sqrt((2*mean(vo*cos(w1)))^2 + (2*mean(vo*sin(w1)))^2)
let i1 = sqrt((2*mean(vi*cos(w1)))^2 + (2*mean(vi*sin(w1)))^2)
let o16 = sqrt((2*mean(vo*cos(w16)))^2 + (2*mean(vo*sin(w16)))^2)
let i16 = sqrt((2*mean(vi*cos(w16)))^2 + (2*mean(vi*sin(w16)))^2)
let gain_1m_db = 20*log10(o1/i1)
let gain_16m_db = 20*log10(o16/i16)
let selectivity_db = gain_1m_db - gain_16m_db
print gain_1m_db gain_16m_db
print selectivity_db
.endc
.end
