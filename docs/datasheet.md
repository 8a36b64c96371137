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
clean clone of commit 7c22b70 (2026-12-25, 07:54 to 08:42 UTC, 8 cores), which ran `signoff run
signoff/solway.toml` and `signoff run signoff/transconductor.toml`; both ended in SIGNOFF PASS. A
later CI run on commit b003373 gave every row's values equal.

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
| outp, outn | out | common mode set by the PMOS followers | differential output into 2 pF a side; passband gain -8.27 dB at tt |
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
(15, 25, 25 and 7). Mismatch rows give the least and greatest of 30 samples at slow.

| row | limit | tt | slow | slow_hot | fast | source |
|---|---|---|---|---|---|---|
| -3 dB cutoff after trim, MHz | 4.085 to 4.515 | 4.261 | 4.242 | 4.330 | 4.228 | extracted |
| attenuation at 8.6 MHz, dB | at least 27 | 29.33 | 29.64 | 29.22 | 29.17 | extracted |
| THD, 300 mVpp at 1 MHz, % | at most 1.5 (stretch 0.5) | 0.437 | 0.553 | 0.701 | 0.527 | extracted |
| gain at 1 MHz against nominal, mismatch, dB | -1 to 1 | | -0.47 to +0.35 | | | extracted |
| untrimmed output offset, mismatch, mV | -40 to 40 | | -36.0 to +33.0 | | | extracted |
| common-mode loop phase margin, least, deg | at least 50 | 73.8 | 90.1 | 78.9 | 60.4 | extracted |
| test-mode start, us | at most 20 | 0.90 | 0.99 | 1.76 | 0.85 | extracted, with the counter |
| code / (32 x fc) | 0.96 to 1.04 | 0.968 | 0.987 | 0.967 | 0.968 | extracted, with the counter |
| supply power, normal mode, mW | at most 3.6 | 2.517 | | | | extracted |
| selectivity 1 MHz over 16 MHz, transient, dB | at least 40 | 53.38 | 58.88 | 59.08 | 45.97 | extracted |
| other loops' phase margin, least, deg | at least 50 | 61.7 | 58.4 | 62.7 | 62.3 | extracted |
| transconductance peaking, dB | at most 1 | 0 | 0 | 0 | 0 | extracted |
| power-up to operating point, us | at most 20 | 7.85 | 10.11 | 14.65 | 6.03 | extracted |
| model cutoff against transistors, % | at most 3 | 0.38 | 0.86 | 0.75 | 0.35 | model and extracted |
| output noise 0.1 to 4.3 MHz, uVrms | stretch, at most 150 | 438.2 | 330.7 | 404.7 | 460.2 | extracted, .noise |
| cutoff at code 16 (untrimmed), MHz | reported | 4.369 | 3.568 | 3.626 | 5.323 | extracted |

Noise and the stretch THD are missed (stretch rows gate nothing). Power-up at tt takes 7.25 us
at -20 C and 9.12 us at 85 C (extracted).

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
| fc at tt, MHz (model) | 2.953 | 3.261 | 3.599 | 3.972 | 4.277 | 4.383 | 4.739 | 5.123 | 5.537 | 5.871 |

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
3. Read code. The cutoff is fc = code / (32 x r) MHz with r = 0.97 (0.967 to 0.987 on
   transistors at the four corners, extracted). One count is 0.7 % of fc.
4. Lower tm_en; valid and code clear within two clk_ref cycles. Repeat with the next code and
   keep the code whose fc lies nearest 4.3 MHz.

A dead oscillator reads code 0 with valid high; a code of 4095 means osc ran above 128 MHz.
Over the trim range the model's ratio falls from 0.984 at code 0 to 0.958 at code 31 (make
records, tt parameters), because the cells' excess delay is a larger phase at a higher fc:
fit r against the code where the whole range is used.

| corner (trimmed code) | fc, MHz (extracted) | osc, MHz | code | ratio |
|---|---|---|---|---|
| tt (15) | 4.261 | 4.137 | 132 | 0.968 |
| slow (25) | 4.242 | 4.185 | 134 | 0.987 |
| slow_hot (25) | 4.330 | 4.190 | 134 | 0.967 |
| fast (7) | 4.228 | 4.090 | 131 | 0.968 |

![code against fc](code_fc.png)

## Linearity

THD at 1 MHz against the input level, model (tt parameters, code 15, the cells' third-order
term only; `make records`):

| input, mVpp differential | 100 | 200 | 300 | 450 | 600 | 800 | 1000 | 1200 |
|---|---|---|---|---|---|---|---|---|
| THD, % | 0.044 | 0.177 | 0.400 | 0.911 | 1.65 | 3.02 | 4.93 | 7.56 |

At 300 mVpp the transistors give 0.437 % at tt (extracted), the model 0.400 %. Above about
600 mVpp the cubic term no longer describes the cell, so the model's figures there are an
estimate.

![THD against level](thd_level.png)

## Power by block

Power bench at tt, code 16, normal mode, mean over 1 to 3 us of a transient (extracted):
2.517 mW in all.

| block | current, uA |
|---|---|
| twelve transconductors (eleven and the replica) | 1755.9 |
| out_buffer | 297.7 |
| test_comparator | 12.8 |
| neg_gm (off in normal mode) | 0.0002 |
| bias_gen (the rest) | 31.5 |

## Area

| part | area |
|---|---|
| transconductor, drawn (layout/transconductor.py) | 68.66 x 51.70 um = 3550 um2, twelve instances 42,600 um2 |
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
| G, uS | 51.53 | 56.43 | 56.05 | 46.82 |
| excess phase at 4.3 MHz, deg | 1.12 | 0.60 | 1.83 | 1.08 |
| output conductance, uS | 2.08 | 1.43 | 2.07 | 2.35 |
| cubic term, uA/V3 | 36.7 | 53.9 | 44.9 | 28.6 |
| C1 / C2 / C3, fF | 1254 / 3102 / 3812 | 1356 / 3383 / 4163 | 1344 / 3387 / 4167 | 1157 / 2812 / 3451 |
| buffer gain; pole, MHz | 0.969; 94.4 | 0.960; 81.4 | 0.964; 67.8 | 0.973; 110.2 |
| model cutoff, MHz (against the transistors') | 4.277 (4.261) | 4.279 (4.242) | 4.362 (4.330) | 4.243 (4.228) |
