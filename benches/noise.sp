* noise bench: output noise of the whole filter from .noise, differential at outp - outn
* (after the buffer, 2 pF loads), integrated from 0.1 to 4.3 MHz. Middle trim code 16,
* normal mode; the 100 ohm source resistors make their own (small) noise.
* out_uvrms = sqrt of the integrated output noise power, in uV rms (ngspice's onoise_total).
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
vcmsrc mid 0 {vcm_in}
vdp sigp mid dc 0 ac 0.5
vdn mid sign dc 0 ac 0.5
.control
set num_threads=1
noise v(outp,outn) vdp dec 40 100k 4.3meg
setplot noise2
let out_uvrms = onoise_total*1e6
print out_uvrms
.endc
.end
