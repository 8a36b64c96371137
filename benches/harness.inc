* the whole filter as every bench drives it: supply from {vdd}, inputs through 100 ohm a side
* from the bench's nodes sigp and sign at the common mode vcm_in, each output into the ADC's
* 2 pF (cap_cmim 36.4 um square); trim pins and tm_en, tm_sw are the bench's
.param vcm_in=0.26
vsup vdd 0 {vdd}
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 tm_en tm_sw osc vdd 0 solway_filter
rsp inp sigp 100
rsn inn sign 100
xcloadp outp 0 cap_cmim w=36.4u l=36.4u
xcloadn outn 0 cap_cmim w=36.4u l=36.4u
