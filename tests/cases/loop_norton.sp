current-driven break: a transconductor with 1 Meg output resistance into a 100 ohm load (test case for loopgain.py)
* T(f) = 1m * 10k / (1 + jf/1kHz) * 0.1 * (1Meg || 100 || 1/(j 2 pi f 318.31p))
*      = 99.990 / ((1 + jf/1kHz)(1 + jf/5.0005MHz))
.subckt norton gnd
g1 gnd x n gnd 1m
rx x gnd 10k
cx x gnd 15.9155n
* driver side: current gm3*v(x) drawn out of n, output resistance 1 Meg
g3 n gnd x gnd 0.1
rs n gnd 1meg
* load side: 100 ohm and 318.31 pF, sensed by g1
rl n gnd 100
cl n gnd 318.31p
.ends norton
xn 0 norton
