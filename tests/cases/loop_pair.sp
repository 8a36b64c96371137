two equal one-pole loops side by side, each in its own instance (test case for loopgain.py)
.subckt onepole gnd
g1 gnd x n gnd 1m
rx x gnd 10k
cx x gnd 15.9155n
e1 m gnd x gnd -10
rs m n 1
rl n gnd 1meg
.ends onepole
xa 0 onepole
xb 0 onepole
