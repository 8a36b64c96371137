# SOLWAY-LADDER datasheet

SOLWAY-LADDER is a fifth-order Butterworth Gm-C low-pass channel filter for a WCDMA receive
baseband in IHP SG13G2 on the 1.2 V core supply. Its -3 dB cutoff is 4.3 MHz, held within
+-5 % by a 5-bit static trim chosen once per die, and it drives a 2 pF ADC input on each output
pin. A test mode turns the first two integrators into an oscillator at the cutoff and reads it
as a 12-bit code, so that a production tester can set the trim.

The filter is the leapfrog realisation of a doubly terminated RLC ladder with eleven equal
transconductors (G = 50 uS per output terminal). Each is a four-transistor cell of matched
sg13_lv PMOS in triode whose drains are held equal by two regulated cascodes, so G = Kp (Vc2 -
Vc1) / 2 is set by a control voltage. A replica cell in bias_gen is servoed to an rppd
resistor, so G tracks 1/R, and the trim scales that ratio by k(code).

Every figure below names its source: **extracted** (the drawn transconductor extracted in all
twelve instances, the other blocks' schematics), **schematic**, or **model** (the real-number
model, model/solway_model.sv). Unless a line says otherwise, the run is `bash .ci/run` on a
clean clone of commit ff63635 (2026-12-25 23:26 to 2026-12-26 00:22 UTC, 8 cores), which ran
`signoff run signoff/solway.toml` and `signoff run signoff/transconductor.toml`; both ended in
SIGNOFF PASS.

## Block diagram

```
 inp/inn ──▶[input_mux]──▶ G_in ──▶ n1 ◀── G_s (its inputs from n1 through a mux)
                                    │▲         ◀──▶ neg_gm across n1 (test mode only)
                               G12 ▼│ G21
                                    n2 ◀── G32 (its inputs from n3 through a mux)
                               G23 ▼│▲
                                    n3 ── G34/G43 ── n4 ── G45/G54 ── n5 ◀── G_L (self)
                                                                      │
                                                         out_buffer ──▶ outp/outn (2 pF a side)
 test_comparator (n1) ──▶ osc ──▶ tm_counter ──▶ code[11:0], valid, tm_sw
 bias_gen + replica transconductor, trim[4:0] ──▶ vc1, vc2, vcm, vx, vbn, vbp
```

## Pins

| pin | direction | level or range | function |
|---|---|---|---|
| inp, inn | in | common mode 0.26 V, 300 mVpp differential for the THD figure | differential input, into G_in's gates through its mux |
| outp, outn | out | common mode set by the PMOS followers | differential output into 2 pF a side; passband gain -8.19 dB at tt, code 16 |
| trim4..trim0 | in | 0 or vdd, static | trim code, trim4 the most significant; 16 is untrimmed |
| tm_en | in | 0 or vdd | test enable: neg_gm on, and the counter's input |
| tm_sw | in | 0 or vdd | test switches, from the counter's output: vcm on G_in, G_s and G32 |
| osc | out | 0 to vdd | the comparator's square wave of n1, into the counter |
| vdd, vss | supply | 1.08 to 1.32 V | supply and ground |
| clk_ref | in (logic) | 8 MHz | the counter's reference |
| rst_n | in (logic) | active low | asynchronous reset of every flop |
| code[11:0], valid | out (logic) | | osc cycles in 256 clk_ref cycles, saturating at 4095; valid high once code is this measurement's |

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| process corners signed off | tt (1.2 V, 27 C); slow (ss, 1.08 V, -20 C, wcs passives); slow_hot (ss, 1.08 V, 85 C, wcs); fast (ff, 1.32 V, 85 C, bcs) |
| load | 2 pF a side (the ADC input) |
| input common mode | 0.26 V; the passband gain moves 0.13 dB at 0.21 or 0.31 V (schematic of the cell before it was drawn, tt) |
| trim | chosen once per die at 27 C and 1.2 V, then held over supply and temperature |

## Electrical characteristics

Rows of the specification with the figure at each corner. The trim code is each corner's own
(15, 25, 25 and 7) except where the code column says otherwise: the mismatch, power,
selectivity, power-up and noise rows are at code 16, the untrimmed cutoff of the last row
(3.6 MHz at slow, 5.3 MHz at fast), and the transconductance peaking and the regulated-cascode
loops at the gm bench's code, whose G lies nearest 50 uS scaled with the corner's MIM (15, 25,
26 and 8). Mismatch rows give the least and greatest of 30 samples at slow.

| row | limit | code | tt | slow | slow_hot | fast | source |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff after trim, MHz | 4.085 to 4.515 | own | 4.254 | 4.225 | 4.317 | 4.222 | extracted |
| attenuation at 8.6 MHz, dB | at least 27 | own | 29.50 | 30.16 | 29.43 | 29.31 | extracted |
| THD, 300 mVpp at 1 MHz, % | at most 1.5 (stretch 0.5) | own | 0.434 | 0.558 | 0.708 | 0.511 | extracted |
| gain at 1 MHz against nominal, mismatch, dB | -1 to 1 | 16 | | -0.76 to +0.26 | | | extracted |
| untrimmed output offset, mismatch, mV | -40 to 40 | 16 | | -32.3 to +33.1 | | | extracted |
| common-mode loop phase margin, least, deg | at least 50 | own | 60.2 | 71.2 | 64.6 | 52.0 | extracted |
| test-mode start, us | at most 20 | own | 0.90 | 0.95 | 1.75 | 0.85 | extracted, with the counter |
| code / (32 x fc) | 0.96 to 1.04 | own | 0.962 | 0.976 | 0.970 | 0.962 | extracted, with the counter |
| supply power, normal mode, mW | at most 3.6 | 16 | 2.535 | | | | extracted |
| selectivity 1 MHz over 16 MHz, transient, dB | at least 40 | 16 | 53.54 | 59.42 | 59.23 | 46.11 | extracted |
| other loops' phase margin, least, deg | at least 50 | gm's (cascodes); 0 and 31 (bias) | 61.6 | 58.3 | 62.7 | 62.2 | extracted |
| transconductance peaking, dB | at most 1 | gm's | 0 | 0 | 0 | 0 | extracted |
| power-up to operating point, us | at most 20 | 16 | 7.87 | 10.50 | 15.39 | 5.96 | extracted |
| model cutoff against transistors, % | at most 3 | own | 0.41 | 1.04 | 0.87 | 0.32 | model and extracted |
| output noise 0.1 to 4.3 MHz at code 16, uVrms | stretch, at most 150 | 16 | 437.9 | 334.2 | 403.0 | 460.1 | extracted, .noise |
| cutoff at code 16 (untrimmed), MHz | reported | 16 | 4.361 | 3.553 | 3.612 | 5.315 | extracted |

The common-mode margin is the least of twelve breaks of the five integrators' loops in the
whole filter: each node's whole loop broken at the sense-pair gates of its cells (both halves
driven alike, every other loop closed; the inner nodes, each between two neighbours, are the
least: node 3, and at slow node 2 by 0.01 deg), the shared path alone broken between cmo and cmi at each node, and the shared paths
of all five broken together in the same and in alternating signs.

Noise and the stretch THD are missed (stretch rows gate nothing). Power-up at tt takes 7.27 us
at -20 C and 9.13 us at 85 C (extracted).

![response after trim](response.png)

## Trim

The servo sets G R = k(code). k is a ratio of taps of one rppd string, geometric with
k(0) = 0.695, k(16) = 1 and k(31) = 1.310: steps of 2.30 % below code 16 and 1.82 % above
(scripts/bias_trim_gen.py). Measured on the replica in the whole filter (loops bench,
extracted): k(0) 0.6955 / 0.6953 / 0.6956 / 0.6950 and k(31) 1.310 / 1.312 / 1.309 / 1.306
(tt / slow / slow_hot / fast).

| code | 0 | 4 | 8 | 12 | 15 | 16 | 20 | 24 | 28 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|
| k (design) | 0.695 | 0.761 | 0.834 | 0.913 | 0.978 | 1.000 | 1.075 | 1.155 | 1.241 | 1.310 |
| fc at tt, MHz (model) | 2.952 | 3.258 | 3.596 | 3.968 | 4.271 | 4.377 | 4.731 | 5.114 | 5.527 | 5.859 |

The fc line is `make records` on the parameters of tt at code 15 (model/solway_model_tt.params),
the other codes scaling G by k only.

![k against code](trim_k.png)

## Test mode

With tm_en high the counter raises tm_sw after two clk_ref cycles: the muxes put vcm on G_in,
G_s and G32, so n1 and n2 form a resonator at the cutoff, and neg_gm starts it. The counter,
clocked by osc, counts over a window of 256 clk_ref cycles (32 us) that opens 160 cycles after
tm_sw, and latches code 8 cycles after the window closes.

Procedure for a tester:

1. Hold rst_n high, clk_ref at 8 MHz, trim at the code to try, the input at its common mode.
2. Raise tm_en. Wait for valid (53.25 us after tm_en, at most 60 us).
3. Read code. The cutoff is fc = code / (32 x r) MHz with r = 0.97 (0.962 to 0.976 on
   transistors at the four corners, extracted). One count is 0.7 % of fc.
4. Lower tm_en; valid and code clear within two clk_ref cycles. Repeat with the next code and
   keep the code whose fc lies nearest 4.3 MHz.

A dead oscillator reads code 0 with valid high; a code of 4095 means osc ran above 128 MHz.
Over the trim range the model's ratio falls from 0.985 at code 0 to 0.955 at code 31 (make
records, tt parameters), because the cells' excess delay is a larger phase at a higher fc:
fit r against the code where the whole range is used.

| corner (trimmed code) | fc, MHz (extracted) | osc, MHz | code | ratio |
|---|---|---|---|---|
| tt (15) | 4.254 | 4.124 | 131 | 0.962 |
| slow (25) | 4.225 | 4.141 | 132 | 0.976 |
| slow_hot (25) | 4.317 | 4.174 | 134 | 0.970 |
| fast (7) | 4.222 | 4.078 | 130 | 0.962 |

![code against fc](code_fc.png)

## Linearity

THD at 1 MHz against the input level, model (tt parameters, code 15, the cells' third-order
term only; `make records`):

| input, mVpp differential | 100 | 200 | 300 | 450 | 600 | 800 | 1000 | 1200 |
|---|---|---|---|---|---|---|---|---|
| THD, % | 0.044 | 0.177 | 0.399 | 0.908 | 1.64 | 3.01 | 4.91 | 7.54 |

At 300 mVpp the transistors give 0.434 % at tt (extracted), the model 0.399 %. Above about
600 mVpp the cubic term no longer describes the cell, so the model's figures there are an
estimate.

![THD against level](thd_level.png)

## Power by block

Power bench at tt, code 16, normal mode, mean over 1 to 3 us of a transient (extracted):
2.535 mW in all.

| block | current, uA |
|---|---|
| twelve transconductors (eleven and the replica) | 1770.6 |
| out_buffer | 297.7 |
| test_comparator | 12.8 |
| neg_gm (off in normal mode) | 0.0002 |
| bias_gen (the rest) | 31.5 |

## Area

| part | area |
|---|---|
| transconductor, drawn (layout/transconductor.py) | 70.74 x 51.70 um = 3657 um2, twelve instances 43,900 um2 |
| the five nodes' MIM halves (top/solway_core.spice) | 5,735 um2 of MIM |
| tm_counter, routed (flow/) | 216 cells, 3,654 um2 of cells, in a 141 um square die of the stock flow |
| bias_gen, muxes, neg_gm, comparator, buffer | not drawn |

![layout of the transconductor](transconductor_layout.png)

## The model

model/solway_model.sv is a real-number SystemVerilog model of the ladder, the buffer and the
test path: five node equations C_k dV_k/dt = sum of G V of the node's transconductors minus
g_k V_k, each transconductor with its G, a first-order excess delay, its offset and a cubic
term; the buffer's gain and pole; neg_gm's measured current against voltage; the comparator's
trip points. Its parameters are written by the model bench from block runs at the corner and
the trimmed code (extracted transconductor, on rails loaded by as many cells as the filter's):

| parameter | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| G, uS | 51.44 | 56.09 | 55.94 | 46.74 |
| excess phase at 4.3 MHz, deg | 1.10 | 0.55 | 1.80 | 1.04 |
| output conductance, uS | 2.00 | 1.13 | 1.97 | 2.29 |
| cubic term, uA/V3 | 36.6 | 53.7 | 44.8 | 28.4 |
| C1 / C2 / C3, fF | 1256 / 3104 / 3813 | 1358 / 3385 / 4165 | 1346 / 3389 / 4169 | 1159 / 2813 / 3453 |
| buffer gain; pole, MHz | 0.969; 94.4 | 0.960; 81.4 | 0.964; 67.8 | 0.973; 110.2 |
| model cutoff, MHz (against the transistors') | 4.271 (4.254) | 4.269 (4.225) | 4.355 (4.317) | 4.235 (4.222) |
