* The whole filter as the benches drive it (included by the decks; scripts/benchlib.py holds
* the same lines for the command benches): supply from {vdd}; inputs through 100 ohm a side
* from a source at the common mode vcm_in = 0.26 V (nodes sigp, sign are the bench's); each
* output into the ADC's 2 pF (cap_cmim 36.4 um square). Trim pins and tm_en/tm_sw are the
* deck's.
.param vcm_in=0.26
vsup vdd 0 {vdd}
xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 tm_en tm_sw osc vdd 0 solway_filter
rsp inp sigp 100
rsn inn sign 100
xcloadp outp 0 cap_cmim w=36.4u l=36.4u
xcloadn outn 0 cap_cmim w=36.4u l=36.4u
