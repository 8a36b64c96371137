one-pole loop broken on a port net inside the sensing subcircuit (test case for loopgain.py)
* T(f) = 1m * 10k * 10 / (1 + jf/1kHz) * 1meg/(1meg + 1) = one_pole(f); the sensing halves
* ga and gb (each loaded by 2 Meg) take half of the gain each, so the loop is whole only when
* both are broken
.subckt sense n x gnd
ga gnd x n gnd 0.5m
rla n gnd 2meg
gb gnd x n gnd 0.5m
rlb n gnd 2meg
.ends sense
.subckt loop gnd
xs n x gnd sense
rx x gnd 10k
cx x gnd 15.9155n
e1 m gnd x gnd -10
rs m n 1
.ends loop
xl 0 loop
