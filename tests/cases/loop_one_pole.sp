one-pole loop broken two levels down, at a voltage-driven point (test case for loopgain.py)
* T(f) = 10 * 1m * 10k / (1 + jf/1kHz) * 1Meg/(1Meg + 1) = 99.9999 / (1 + jf/1kHz)
* crossover 99.995 kHz, phase margin 90.573 deg
.subckt onepole gnd
* x = gm*R*v(n)/(1 + sRC): 1 mS into 10 k || 15.9155 nF (1 kHz)
g1 gnd x n gnd 1m
rx x gnd 10k
cx x gnd 15.9155n
* inverting driver of 1 ohm into the 1 Meg load
e1 m gnd x gnd -10
rs m n 1
rl n gnd 1meg
.ends onepole
.subckt outer gnd
xin gnd onepole
.ends outer
xtop 0 outer
