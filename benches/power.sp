* power bench: supply power in normal mode, from a transient (the specification states it at
* the typical corner). Middle trim code 16, no differential input, test mode off, 2 pF loads.
* mw = -(mean supply current from 1 us to 3 us) * vdd, in mW.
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
.tran 5n 3u
.meas tran isup avg i(vsup) from=1u to=3u
.meas tran mw param='-isup*vdd*1000'
.end
